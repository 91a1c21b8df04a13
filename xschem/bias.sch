v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -370 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 -340 0 0 {name=p3 lab=VBPC}
C {opin.sym} -400 -310 0 0 {name=p4 lab=VBNC}
C {opin.sym} -400 -280 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -250 0 0 {name=p6 lab=VCMB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=PD}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=PD_B}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IREF 10 uA in, wide-swing diode; cascode at the amplifier cascodes' density} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {mirror at 0.25 uA/sq keeps the IREF node light, so the bias restarts fast after power-down} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {VBP: wide-swing PMOS diode, 8 uA in 2 fingers of the 2/5 source unit} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M4 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l13 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 280 250 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 280 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 250 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M5 l=1u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 500 0 0 {name=l18 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 530 0 1 {name=l19 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 320 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l21 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 280 750 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 780 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {8 uA branches mirrored from IREF, fast enough to settle within the wake count} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M7 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {VBPC: long diode, 0.55 to 0.7 V above the cascodes' VSG, just over the sources' saturation voltage} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M8 l=1u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 500 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 620 530 0 1 {name=l31 sig_type=std_logic lab=NBPC}
C {lab_pin.sym} 620 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=M9 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l33 sig_type=std_logic lab=NBPC}
C {lab_pin.sym} 580 750 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 780 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M10 l=5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=PBNC}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M11 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l41 sig_type=std_logic lab=PBNC}
C {lab_pin.sym} 880 250 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 280 0 1 {name=l43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M12 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l45 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 500 0 0 {name=l46 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 530 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {VBNC: diode at 21 times the cascodes' density, so the folding node sits 0.12 to 0.17 V up, in step with UT} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M14 l=5u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 30 0 1 {name=l51 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {VBN: wide-swing NMOS diode} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M15 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l53 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 1180 250 0 0 {name=l54 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 280 0 1 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 250 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M16 l=1u w=256u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 500 0 0 {name=l58 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 530 0 1 {name=l59 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1220 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {cascode at the amplifier cascodes' density, so NBN copies the folding node} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M17 l=2u w=128u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l61 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1180 750 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 780 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {four sink units at 16 uA, so VBN settles within the wake count} 1140 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M18 l=5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 30 0 1 {name=l67 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1520 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {VCMB: wide-swing NMOS diode on its own branch, the gate level that balances the sinks} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M19 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l69 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1480 250 0 0 {name=l70 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 280 0 1 {name=l71 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1520 250 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=M20 l=1u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l73 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1480 500 0 0 {name=l74 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 530 0 1 {name=l75 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 1520 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=M21 l=2u w=64u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l77 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 1480 750 0 0 {name=l78 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1520 780 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {two sink units at 8 uA, built as the VBN diode} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M22 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l82 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 2120 30 0 1 {name=l83 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {power-down: PMOS lines to VDD} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=M23 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 0 0 0 {name=l86 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 2320 30 0 1 {name=l87 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2320 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l89 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2080 500 0 0 {name=l90 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2120 530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {NMOS lines and IREF to VSS} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l93 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2280 500 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2320 530 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 500 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2480 500 0 0 {name=l98 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2520 530 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 500 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 500 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l101 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 2680 500 0 0 {name=l102 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2720 530 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 500 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 500 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 500 0 0 {name=l106 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2920 530 0 1 {name=l107 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2920 500 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {start-up: lifts VBNC while IREF sits high, off once IREF falls below VBNC} 2840 550 0 0 0.2 0.2 {}
