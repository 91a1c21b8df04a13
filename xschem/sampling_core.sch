v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling_core} -400 -420 0 0 0.5 0.5 {}
T {Cs, 4 units of 250 fF: gain Cs/Cf = 2} 0 -120 0 0 0.2 0.2 {}
T {Cf, 2 units: 0.5 pF sets the gain with Cs} 400 -120 0 0 0.2 0.2 {}
T {Ct, 2 units: test step VT x Ct/Cf} 600 -120 0 0 0.2 0.2 {}
T {top plate (PLUS) on the summing node, bottom plate on the driven side} 0 -90 0 0 0.2 0.2 {}
T {AZ switch 1/0.45: Ron about 2 k, 5 tau well inside one reset cycle} 900 -120 0 0 0.2 0.2 {}
T {20 dummy units ring the array in the layout, both plates on VSS} 0 330 0 0 0.2 0.2 {}
T {dummy 0.5/0.45, half width: takes back the half channel charge the switch leaves on the summing node} 900 -90 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=COL}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=INN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=INP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=CTB}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=AZ}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=AZ_B}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=COL}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=COL}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=COL}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=COL}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C5 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C6 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C7 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=CTB}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C8 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 700 30 0 0 {name=l16 sig_type=std_logic lab=CTB}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C9 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C10 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 100 230 0 0 {name=l20 sig_type=std_logic lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C11 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C12 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 230 0 0 {name=l24 sig_type=std_logic lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C13 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 230 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C14 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 500 230 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C15 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C16 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l31 sig_type=std_logic lab=INP}
C {lab_pin.sym} 700 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 0 0 0 {name=l34 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 920 30 0 1 {name=l35 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l37 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1080 0 0 0 {name=l38 sig_type=std_logic lab=AZ_B}
C {lab_pin.sym} 1120 30 0 1 {name=l39 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1120 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 200 0 0 {name=l42 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 920 230 0 1 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1080 200 0 0 {name=l46 sig_type=std_logic lab=AZ_B}
C {lab_pin.sym} 1120 230 0 1 {name=l47 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1120 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C17 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 430 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C18 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C19 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C20 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 430 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C21 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C22 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C23 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=C24 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C25 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 430 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C26 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 430 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C27 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 630 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=C28 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 630 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C29 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C30 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 630 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C31 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C32 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C33 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 630 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C34 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C35 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 630 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C36 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 630 0 0 {name=l88 sig_type=std_logic lab=VSS}
