v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -370 0 0 {name=p2 lab=Q}
C {opin.sym} -400 -340 0 0 {name=p3 lab=Q_B}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=Q_WAIT}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=Q_B_WAIT}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=SET}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=CLEAR}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=ENABLE}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VDDL}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {input inverter at VDDL, drives only M4} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wide: little overdrive from a 0.87 V input} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=HV}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=IN_B}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M17 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=COMMON}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cuts both pull-downs while the safe state is forced; 2 x M3 costs 0.4 ns at 0.87 V} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=HV}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak latch: flips in 7 ns at ss, -20 C, VDDL 0.87 V} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=HV}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {safe state: Q high} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 sig_type=std_logic lab=HV}
C {lab_pin.sym} -20 250 0 0 {name=l34 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 20 280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {safe state: Q low} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l38 sig_type=std_logic lab=Q_WAIT}
C {lab_pin.sym} 320 280 0 1 {name=l39 sig_type=std_logic lab=Q_PULL}
C {lab_pin.sym} 320 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {Q = NOR(HV_B, Q_WAIT)} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l41 sig_type=std_logic lab=Q_PULL}
C {lab_pin.sym} 580 250 0 0 {name=l42 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 620 280 0 1 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 250 0 0 {name=l46 sig_type=std_logic lab=HV_B}
C {lab_pin.sym} 920 280 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {strong pull-downs keep the NOR threshold near 1 V} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l49 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 250 0 0 {name=l50 sig_type=std_logic lab=Q_WAIT}
C {lab_pin.sym} 1220 280 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l54 sig_type=std_logic lab=Q_B_WAIT}
C {lab_pin.sym} 1520 280 0 1 {name=l55 sig_type=std_logic lab=Q_B_PULL}
C {lab_pin.sym} 1520 250 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {Q_B = NOR(HV, Q_B_WAIT)} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=M14 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l57 sig_type=std_logic lab=Q_B_PULL}
C {lab_pin.sym} 1780 250 0 0 {name=l58 sig_type=std_logic lab=HV}
C {lab_pin.sym} 1820 280 0 1 {name=l59 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 1820 250 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=M15 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l61 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 2080 250 0 0 {name=l62 sig_type=std_logic lab=HV}
C {lab_pin.sym} 2120 280 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M16 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 sig_type=std_logic lab=Q_B}
C {lab_pin.sym} -20 500 0 0 {name=l66 sig_type=std_logic lab=Q_B_WAIT}
C {lab_pin.sym} 20 530 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {With Q_WAIT tied to Q_B and Q_B_WAIT to Q, each output rises only once the other has fallen below about 1 V,} -60 1000 0 0 0.2 0.2 {}
T {so a dummy switch on Q_B never closes before its main switch on Q opens, and the reverse. With both tied to VSS the gates are plain inverters.} -60 1030 0 0 0.2 0.2 {}
T {SET and CLEAR come from the VDDL-good detector: the stage ties one of them to HOLD and the other to VSS, and ENABLE to HOLD_B.} -60 1060 0 0 0.2 0.2 {}
T {ENABLE low disconnects the input pull-downs, so a sequencer output that is still at 0.7 V cannot fight the forced state.} -60 1090 0 0 0.2 0.2 {}
T {sized for the TBUS load: 22 um of switch gates (about 60 fF) plus 20 fF of wire on each output} -60 1120 0 0 0.2 0.2 {}
