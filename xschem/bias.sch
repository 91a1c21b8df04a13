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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IREF 10 uA in, wide-swing diode at sink and cascode density} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {VBP: wide-swing PMOS diode, 4 uA} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=PBP}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 450 0 0 {name=M5 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 450 0 0 {name=l18 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 480 0 1 {name=l19 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 320 450 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=M6 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l21 sig_type=std_logic lab=NBP}
C {lab_pin.sym} 280 700 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 730 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {VBPC: long diode sets the top-source drain margin} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=M8 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l29 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 450 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 620 480 0 1 {name=l31 sig_type=std_logic lab=NBPC}
C {lab_pin.sym} 620 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=M9 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l33 sig_type=std_logic lab=NBPC}
C {lab_pin.sym} 580 700 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 620 730 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M10 l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l39 sig_type=std_logic lab=PBNC}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {VBNC: self-cascode, bottom at sink density} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l41 sig_type=std_logic lab=PBNC}
C {lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 230 0 1 {name=l43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=M12 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l45 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 450 0 0 {name=l46 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 480 0 1 {name=l47 sig_type=std_logic lab=NBNC}
C {lab_pin.sym} 920 450 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=M13 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l49 sig_type=std_logic lab=NBNC}
C {lab_pin.sym} 880 700 0 0 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 730 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M14 l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 30 0 1 {name=l55 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 1220 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {VBN: wide-swing NMOS diode} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M15 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 230 0 1 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=M16 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 450 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 480 0 1 {name=l63 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1220 450 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=M17 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l65 sig_type=std_logic lab=NBN}
C {lab_pin.sym} 1180 700 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 730 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M18 l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 30 0 1 {name=l71 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1520 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {VCMB: same as VBN, own branch} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l73 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 1480 200 0 0 {name=l74 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 230 0 1 {name=l75 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1520 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 450 0 0 {name=M20 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=l77 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1480 450 0 0 {name=l78 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 480 0 1 {name=l79 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 1520 450 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=M21 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l81 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 1480 700 0 0 {name=l82 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 1520 730 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M22 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l86 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1820 30 0 1 {name=l87 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {power-down: PMOS lines to VDD} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M23 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l90 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 2020 30 0 1 {name=l91 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2020 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 450 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l93 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1780 450 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 480 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {NMOS lines and IREF to VSS} 1740 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 450 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l97 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1980 450 0 0 {name=l98 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 480 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 450 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 450 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 420 0 1 {name=l101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2180 450 0 0 {name=l102 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2220 480 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 450 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 450 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l105 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 2380 450 0 0 {name=l106 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2420 480 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 450 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 450 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 420 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 450 0 0 {name=l110 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2620 480 0 1 {name=l111 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2620 450 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {start-up: lifts VBNC while IREF sits high, off once IREF falls below VBNC} 2540 500 0 0 0.2 0.2 {}
