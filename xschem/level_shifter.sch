v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter} -400 -420 0 0 0.5 0.5 {}
T {input inverter, sg13_lv at VDDL: drives only the gate of M4} -60 120 0 0 0.2 0.2 {}
T {pull-downs 4/0.45 against latch PMOS 0.5/1: at ss, VDD 3.6 V, -20 C the shifter still flips within 2.9 ns with VDDL at 0.98 V (schematic, level_shifter bench)} -60 150 0 0 0.2 0.2 {}
T {latch PMOS L 1u and no longer, because a weaker latch delays the slow node and skews Q against Q_B} -60 180 0 0 0.2 0.2 {}
T {output inverters skewed (PMOS 0.7/0.4, NMOS 3/0.45): every rising output comes from the fast latch node} -60 210 0 0 0.2 0.2 {}
T {and every falling one from the slow node, so the weak PMOS lines the two edges up (50% points within 0.2 ns at the TBUS load and 0.3 ns at the AZ load, schematic, level_shifter bench at every corner)} -60 240 0 0 0.2 0.2 {}
T {sized for the TBUS load: 22 um of switch gates (about 60 fF) plus 20 fF of wire on each output} -60 270 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=Q}
C {opin.sym} -400 -240 0 0 {name=p3 lab=Q_B}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l9 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 230 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 270 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l13 sig_type=std_logic lab=HV}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 470 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -150 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -150 0 0 {name=l18 sig_type=std_logic lab=HV}
C {lab_pin.sym} 270 -120 0 1 {name=l19 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 270 -150 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -150 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -180 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -150 0 0 {name=l22 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 470 -120 0 1 {name=l23 sig_type=std_logic lab=HV}
C {lab_pin.sym} 470 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=M7 l=0.4u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -150 0 0 {name=l26 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 720 -120 0 1 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M8 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 720 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=M9 l=0.4u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l34 sig_type=std_logic lab=HV}
C {lab_pin.sym} 920 -120 0 1 {name=l35 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 920 -150 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=HV}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
