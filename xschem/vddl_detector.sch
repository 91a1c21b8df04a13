v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddl_detector} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VDDL}
C {opin.sym} -400 -370 0 0 {name=p2 lab=HOLD}
C {opin.sym} -400 -340 0 0 {name=p3 lab=HOLD_B}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, weak inversion} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=NRES}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4 x M1: 44 mV across R1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=1.2e-3 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=NRES}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {3.5 Mohm: 12 nA a branch at 27 C} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {long: high output resistance, so the currents hold over VDD} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=START}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {start-up: feeds M1 until START rises} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M6 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=START}
C {lab_pin.sym} 1820 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {charges C1 once the bias runs} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l27 sig_type=std_logic lab=START}
C {lab_pin.sym} 2100 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds START low through a VDD ramp, against its 7 fF of wiring to PBIAS and VDD} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l30 sig_type=std_logic lab=START}
C {lab_pin.sym} 20 280 0 1 {name=l31 sig_type=std_logic lab=START_B}
C {lab_pin.sym} 20 250 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l33 sig_type=std_logic lab=START_B}
C {lab_pin.sym} 280 250 0 0 {name=l34 sig_type=std_logic lab=START}
C {lab_pin.sym} 320 280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=M9 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 250 0 0 {name=l38 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 280 0 1 {name=l39 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 620 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {wide: START_B follows VDD from 0.8 V} -60 300 0 0 0.2 0.2 {}
T {6 nA into Q1} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 900 250 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 920 280 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 220 0 1 {name=l43 sig_type=std_logic lab=EMITTER}
T {VEB 0.63 V at 27 C, -2 mV/K} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M10 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l45 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1220 280 0 1 {name=l46 sig_type=std_logic lab=STEP}
C {lab_pin.sym} 1220 250 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {25 nA: M11 and M12 share it} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M11 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l48 sig_type=std_logic lab=STEP}
C {lab_pin.sym} 1480 250 0 0 {name=l49 sig_type=std_logic lab=EMITTER}
C {lab_pin.sym} 1520 280 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l51 sig_type=std_logic lab=STEP}
T {narrow and long: moderate inversion adds a super-PTAT part} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=M12 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l52 sig_type=std_logic lab=STEP}
C {lab_pin.sym} 1780 250 0 0 {name=l53 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1820 280 0 1 {name=l54 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1820 250 0 1 {name=l55 sig_type=std_logic lab=STEP}
T {400 x the density of M11: about 0.28 V step at 27 C} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l56 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2080 250 0 0 {name=l57 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2120 280 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {12 nA through M12} 2040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M14 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l61 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 530 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 500 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {24 nA tail, to slew SENSE and its wiring} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M15 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l64 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 500 0 0 {name=l65 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 530 0 1 {name=l66 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 320 500 0 1 {name=l67 sig_type=std_logic lab=TAIL}
T {pair in its own well: no body effect} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=M16 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l68 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 500 0 0 {name=l69 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 620 530 0 1 {name=l70 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 500 0 1 {name=l71 sig_type=std_logic lab=TAIL}
T {3 x the W/L of M15: sets the release near 0.93 V at 27 C} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M17 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l72 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 880 500 0 0 {name=l73 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 920 530 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M18 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l76 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1180 500 0 0 {name=l77 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1220 530 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=M19 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l80 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 1480 500 0 0 {name=l81 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1520 530 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {2 x M18 once released: 50 to 70 mV of hysteresis} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=M20 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l84 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1780 500 0 0 {name=l85 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 1820 530 0 1 {name=l86 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 1820 500 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=M21 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l88 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 2080 500 0 0 {name=l89 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2120 530 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {SENSE swings only 0 to 1.6 V} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M22 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l93 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 780 0 1 {name=l94 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 20 750 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {12 nA load, to slew GOOD and its wiring} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=M23 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l96 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 280 750 0 0 {name=l97 sig_type=std_logic lab=START_B}
C {lab_pin.sym} 320 780 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {no release before the bias has run} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C2 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 1 {name=l100 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 600 780 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {keeps GOOD low through a VDD ramp} 540 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=l103 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 920 780 0 1 {name=l104 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 920 750 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {pulls HOLD up from a VDD of 0.8 V, before a switch can conduct} 840 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M25 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l106 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1180 750 0 0 {name=l107 sig_type=std_logic lab=GOOD}
C {lab_pin.sym} 1220 780 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=M26 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 750 0 0 {name=l111 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1520 780 0 1 {name=l112 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 1520 750 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {drives the ENABLE gates of ten shifters, about 100 fF} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l114 sig_type=std_logic lab=HOLD_B}
C {lab_pin.sym} 1780 750 0 0 {name=l115 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1820 780 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {HOLD stays high until VDDL passes VEB of Q1, plus the step from M11 to M12, plus the offset of the pair M15 and M16.} -60 1250 0 0 0.2 0.2 {}
T {Both steps are ratios of like PMOS devices, so their threshold cancels, and VEB moves only 1 mV between the corners.} -60 1280 0 0 0.2 0.2 {}
T {Release 0.88 to 0.98 V and 0.12 uA at fast over the corners and crossings (vddl_detector bench).} -60 1310 0 0 0.2 0.2 {}
