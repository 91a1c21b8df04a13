v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=VCMB}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VBP}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=VBN}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=CMR1}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=CMR1_B}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=CMR2}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=CMR2_B}
C {ipin.sym} -400 20 0 0 {name=p15 lab=CLAMP}
C {ipin.sym} -400 50 0 0 {name=p16 lab=CLAMP_B}
C {iopin.sym} -400 80 0 0 {name=p17 lab=CMC}
C {ipin.sym} -400 110 0 0 {name=p18 lab=CMG}
C {iopin.sym} -400 140 0 0 {name=p19 lab=VDD}
C {iopin.sym} -400 170 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=5u w=36u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail 72 uA: 18 fingers of the 2/5 bias unit, so narrow-width effects match; long and in strong inversion} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M2 l=1u w=144u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail cascode at the top cascodes' 0.5 uA/sq, so TAILS sits at the bias replica's drain level} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M5 l=5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {top sources 8 uA, 2 fingers of the bias unit, set the up-slew; kept small because the sinks' ro at the low output sets the gain} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M6 l=5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M7 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l17 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 880 250 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 280 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 250 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS cascodes at 0.5 uA/sq as in the bias diode branches} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M8 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l21 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1180 250 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 280 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=M3a l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 550 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 580 0 1 {name=l27 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 20 550 0 1 {name=l28 sig_type=std_logic lab=TAIL}
T {input pair: 4 units of 75/0.8 per side, L of 0.8 um where a pair of the hv PMOS mismatches 0.47 mV (pair runs); 0.5 pF of gate keeps beta up} -60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M4a l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 830 0 1 {name=l31 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 550 0 0 {name=M3b l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 550 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 580 0 1 {name=l35 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 320 550 0 1 {name=l36 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M4b l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 800 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 830 0 1 {name=l39 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 320 800 0 1 {name=l40 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 550 0 0 {name=M3c l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 550 0 0 {name=l42 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 580 0 1 {name=l43 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 620 550 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M4c l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 800 0 0 {name=l46 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 830 0 1 {name=l47 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 620 800 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 550 0 0 {name=M3d l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 550 0 0 {name=l50 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 580 0 1 {name=l51 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 920 550 0 1 {name=l52 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=M4d l=0.8u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 800 0 0 {name=l54 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 830 0 1 {name=l55 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 920 800 0 1 {name=l56 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 550 0 0 {name=M9 l=1u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 550 0 0 {name=l58 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 580 0 1 {name=l59 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1520 550 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {NMOS cascodes 8 uA at 0.0625 uA/sq, deep weak inversion; L 1 um keeps the folding node light} 1440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 550 0 0 {name=M10 l=1u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1780 550 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1820 580 0 1 {name=l63 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1820 550 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M11a l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l65 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} -20 1100 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1130 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {sinks 44 uA a side, 11 units of 32/2 at 4 uA, 8 on VBN; L 2 um for ro at a 0.14 V drain and for matching, yet a VBN line that settles in the wake count} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1350 0 0 {name=M14a l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l69 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -20 1350 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1380 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=M11b l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l73 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 280 1100 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 1130 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1350 0 0 {name=M14b l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l77 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 280 1350 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 1380 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1350 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=M11c l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l81 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 580 1100 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1350 0 0 {name=M14c l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l85 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 580 1350 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1380 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1350 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=M11d l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l89 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 880 1100 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 1130 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1350 0 0 {name=M14d l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l93 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 880 1350 0 0 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 1380 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1350 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=M11e l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l97 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1180 1100 0 0 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1130 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1350 0 0 {name=M14e l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l101 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1180 1350 0 0 {name=l102 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1380 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1350 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=M11f l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l105 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1480 1100 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 1130 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1350 0 0 {name=M14f l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 1 {name=l109 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1480 1350 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 1380 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1350 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=M11g l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l113 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1780 1100 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 1130 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1100 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1350 0 0 {name=M14g l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 0 1 {name=l117 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1780 1350 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 1380 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1350 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1100 0 0 {name=M11h l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l121 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 2080 1100 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 1130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1350 0 0 {name=M14h l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1320 0 1 {name=l125 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 2080 1350 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 1380 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1350 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1100 0 0 {name=M12c l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l129 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 2380 1100 0 0 {name=l130 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 2420 1130 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1100 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1350 0 0 {name=M13c l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1320 0 1 {name=l133 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 2380 1350 0 0 {name=l134 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 2420 1380 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1350 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1100 0 0 {name=M12a l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1070 0 1 {name=l137 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 2680 1100 0 0 {name=l138 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 2720 1130 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {3 units a side steered by CMG; VCMB is built as VBN, so the sinks balance with CMG at VCMB. With 2 the high output of an over-range row reached 1.323 V at fast (over-range bench), 1.310 V with 3} 2640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1350 0 0 {name=M13a l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1320 0 1 {name=l141 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 2680 1350 0 0 {name=l142 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 2720 1380 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1350 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1100 0 0 {name=M12b l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l145 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 2980 1100 0 0 {name=l146 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 3020 1130 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1100 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1350 0 0 {name=M13b l=2u w=32u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1320 0 1 {name=l149 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 2980 1350 0 0 {name=l150 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 3020 1380 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1350 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l153 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2700 30 0 0 {name=l154 sig_type=std_logic lab=CMC}
T {sense caps 200 fF} 2640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l155 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2800 30 0 0 {name=l156 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 2700 250 0 0 {name=C3 model=cap_cmim w=8.13e-6 l=8.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 220 0 0 {name=l157 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2700 280 0 0 {name=l158 sig_type=std_logic lab=CTLP}
T {refresh caps 100 fF on 0.6/0.45 switches, so a switch kick moves the stored VCM - VCMB a quarter as much as 50 fF on 1/0.45 does} 2640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 250 0 0 {name=C4 model=cap_cmim w=8.13e-6 l=8.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 220 0 0 {name=l159 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2800 280 0 0 {name=l160 sig_type=std_logic lab=CTLN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M15 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l161 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2980 0 0 0 {name=l162 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 3020 30 0 1 {name=l163 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 0 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {CMR2: refresh caps from VCM to VCMB} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=M16 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l165 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 3180 0 0 0 {name=l166 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 3220 30 0 1 {name=l167 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 3220 0 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l169 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 3380 0 0 0 {name=l170 sig_type=std_logic lab=CMR2_B}
C {lab_pin.sym} 3420 30 0 1 {name=l171 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 3420 0 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {half-width dummy} 3340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=M31 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l173 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 3580 0 0 0 {name=l174 sig_type=std_logic lab=CMR2_B}
C {lab_pin.sym} 3620 30 0 1 {name=l175 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 3620 0 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {half-width dummy: the refresh charge is taken as CMR2 opens, so both plates need one} 3540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 250 0 0 {name=M18 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l177 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2980 250 0 0 {name=l178 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 3020 280 0 1 {name=l179 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 250 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 250 0 0 {name=M19 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 220 0 1 {name=l181 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 3180 250 0 0 {name=l182 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 3220 280 0 1 {name=l183 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 3220 250 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 250 0 0 {name=M20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 220 0 1 {name=l185 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 3380 250 0 0 {name=l186 sig_type=std_logic lab=CMR2_B}
C {lab_pin.sym} 3420 280 0 1 {name=l187 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 3420 250 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 250 0 0 {name=M32 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 220 0 1 {name=l189 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 3580 250 0 0 {name=l190 sig_type=std_logic lab=CMR2_B}
C {lab_pin.sym} 3620 280 0 1 {name=l191 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 3620 250 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 500 0 0 {name=M21 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l193 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2980 500 0 0 {name=l194 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 3020 530 0 1 {name=l195 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3020 500 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {CMR1: refresh caps across the sense caps} 2940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 500 0 0 {name=M22 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l197 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3180 500 0 0 {name=l198 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 3220 530 0 1 {name=l199 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 3220 500 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 500 0 0 {name=M23 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 470 0 1 {name=l201 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3380 500 0 0 {name=l202 sig_type=std_logic lab=CMR1_B}
C {lab_pin.sym} 3420 530 0 1 {name=l203 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3420 500 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {dummies 0.4/0.45 on CMC, wider than half: the held common mode at fast sat 8.5, 5.8 and 3.2 mV low with 0.2, 0.3 and 0.4 um (sim bench)} 3340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 750 0 0 {name=M24 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l205 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2980 750 0 0 {name=l206 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 3020 780 0 1 {name=l207 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3020 750 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 750 0 0 {name=M25 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 720 0 1 {name=l209 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3180 750 0 0 {name=l210 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 3220 780 0 1 {name=l211 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 3220 750 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 750 0 0 {name=M26 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 720 0 1 {name=l213 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3380 750 0 0 {name=l214 sig_type=std_logic lab=CMR1_B}
C {lab_pin.sym} 3420 780 0 1 {name=l215 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3420 750 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 0 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l217 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3780 0 0 0 {name=l218 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 3820 30 0 1 {name=l219 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3820 0 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {clamp: outputs to VCM, CMC to VCMB} 3740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 0 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l221 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3980 0 0 0 {name=l222 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 4020 30 0 1 {name=l223 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4020 0 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 250 0 0 {name=M29 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 220 0 1 {name=l225 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3780 250 0 0 {name=l226 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 3820 280 0 1 {name=l227 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 3820 250 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 250 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 220 0 1 {name=l229 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3980 250 0 0 {name=l230 sig_type=std_logic lab=CLAMP_B}
C {lab_pin.sym} 4020 280 0 1 {name=l231 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 4020 250 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {half-width dummy} 3940 300 0 0 0.2 0.2 {}
T {CMC and CMG are joined in the stage. The stability testbench breaks the common-mode loop between them.} -400 200 0 0 0.2 0.2 {}
