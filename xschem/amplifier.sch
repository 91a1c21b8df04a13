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
C {iopin.sym} -400 80 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 110 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=5u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail source, 3 top-source units: 30 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=TAILS}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail cascode} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M3 l=0.4u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 430 0 1 {name=l11 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 320 400 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {input pair: area for offset, weak inversion for gm at 15 uA} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M4 l=0.4u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 400 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 430 0 1 {name=l15 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 620 400 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M5 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {top sources 10 uA, long and in strong inversion} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M6 l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M7 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l25 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 880 200 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 230 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS cascodes} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M8 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M9 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 400 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 430 0 1 {name=l35 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 920 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NMOS cascodes in deep weak inversion} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M10 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 430 0 1 {name=l39 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 650 0 0 {name=M11 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l41 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 880 650 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 680 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sinks 25 uA: fixed half on VBN, half steered by CMG, 400 um2 per side for offset} 840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 650 0 0 {name=M12 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 620 0 1 {name=l45 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1080 650 0 0 {name=l46 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 1120 680 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 650 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 650 0 0 {name=M13 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 620 0 1 {name=l49 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1280 650 0 0 {name=l50 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 1320 680 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 650 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 650 0 0 {name=M14 l=1u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 1 {name=l53 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1480 650 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 680 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 650 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1800 30 0 0 {name=l58 sig_type=std_logic lab=CMC}
T {sense caps 200 fF} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1900 30 0 0 {name=l60 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 1800 250 0 0 {name=C3 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l61 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1800 280 0 0 {name=l62 sig_type=std_logic lab=CTLP}
T {refresh caps 50 fF} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 250 0 0 {name=C4 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 220 0 0 {name=l63 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1900 280 0 0 {name=l64 sig_type=std_logic lab=CTLN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l65 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2080 0 0 0 {name=l66 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 2120 30 0 1 {name=l67 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {CMR2: refresh caps from VCM to VCMB} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l69 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 2280 0 0 0 {name=l70 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 2320 30 0 1 {name=l71 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 2320 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l73 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 2480 0 0 0 {name=l74 sig_type=std_logic lab=CMR2_B}
C {lab_pin.sym} 2520 30 0 1 {name=l75 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 2520 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {half-width dummy} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l77 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2080 250 0 0 {name=l78 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 2120 280 0 1 {name=l79 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 250 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 250 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=l81 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 2280 250 0 0 {name=l82 sig_type=std_logic lab=CMR2}
C {lab_pin.sym} 2320 280 0 1 {name=l83 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 2320 250 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 250 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 220 0 1 {name=l85 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 2480 250 0 0 {name=l86 sig_type=std_logic lab=CMR2_B}
C {lab_pin.sym} 2520 280 0 1 {name=l87 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 2520 250 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l89 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 2080 500 0 0 {name=l90 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 2120 530 0 1 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2120 500 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {CMR1: refresh caps across the sense caps} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l93 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2280 500 0 0 {name=l94 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 2320 530 0 1 {name=l95 sig_type=std_logic lab=CTLP}
C {lab_pin.sym} 2320 500 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 1 {name=l97 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2480 500 0 0 {name=l98 sig_type=std_logic lab=CMR1_B}
C {lab_pin.sym} 2520 530 0 1 {name=l99 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2520 500 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {half-width dummy} 2440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l101 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2080 750 0 0 {name=l102 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 2120 780 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2120 750 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 750 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 720 0 1 {name=l105 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2280 750 0 0 {name=l106 sig_type=std_logic lab=CMR1}
C {lab_pin.sym} 2320 780 0 1 {name=l107 sig_type=std_logic lab=CTLN}
C {lab_pin.sym} 2320 750 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 750 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 720 0 1 {name=l109 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2480 750 0 0 {name=l110 sig_type=std_logic lab=CMR1_B}
C {lab_pin.sym} 2520 780 0 1 {name=l111 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2520 750 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2780 0 0 0 {name=l114 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 2820 30 0 1 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2820 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {clamp: outputs to VCM, CMC to VCMB} 2740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l117 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2980 0 0 0 {name=l118 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 3020 30 0 1 {name=l119 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 0 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 250 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l121 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2780 250 0 0 {name=l122 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 2820 280 0 1 {name=l123 sig_type=std_logic lab=VCMB}
C {lab_pin.sym} 2820 250 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 250 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l125 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2980 250 0 0 {name=l126 sig_type=std_logic lab=CLAMP_B}
C {lab_pin.sym} 3020 280 0 1 {name=l127 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 3020 250 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {half-width dummy} 2940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=R1 w=1e-6 l=3.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l129 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2800 530 0 0 {name=l130 sig_type=std_logic lab=CMG}
T {1 k gate resistor: keeps switch kicks off the sinks and breaks the CM loop for the stability testbench} 2740 550 0 0 0.2 0.2 {}
