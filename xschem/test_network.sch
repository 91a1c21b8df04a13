v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_network} -400 -420 0 0 0.5 0.5 {}
T {Ron below from a DC probe of the schematic at tt, ss and ff, gates at VDD} -60 370 0 0 0.2 0.2 {}
T {CTB switches 2/0.45, 0.7 to 0.85 k: tau 0.4 ns on Ct 0.5 pF, so 0.01% (9.2 tau) takes under 4 ns of a 50 ns cycle} -60 400 0 0 0.2 0.2 {}
T {all three the same width so CTB carries the same junction load in every state} -60 430 0 0 0.2 0.2 {}
T {bus switches 10/0.45: Ron 200 ohm or less over 0.3 to 0.9 V at every corner, so the 2 pF wire adds about 0.5 ns to the amplifier settling} -60 460 0 0 0.2 0.2 {}
T {not wider, because about half of its 50 fC channel charge lands on OUTP or OUTN when it opens (only on leaving test mode)} -60 490 0 0 0.2 0.2 {}
T {precharge 1/0.45, 1.7 to 1.9 k: tau 3.7 ns or less on 2 pF, 13 tau in the one-cycle precharge} -60 520 0 0 0.2 0.2 {}
T {COL to VREF 2/0.45, 0.75 to 0.95 k: tau 1.9 ns on 1 pF of wire plus Cs, settled long before the end of a reset phase} -60 550 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=CTB}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=COL}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=TBUSP}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=TBUSN}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=VCM}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=VT1}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=VT2}
C {ipin.sym} -400 0 0 0 {name=p11 lab=TGND}
C {ipin.sym} -400 30 0 0 {name=p12 lab=TV1}
C {ipin.sym} -400 60 0 0 {name=p13 lab=TV2}
C {ipin.sym} -400 90 0 0 {name=p14 lab=TBUS}
C {ipin.sym} -400 120 0 0 {name=p15 lab=TPRE}
C {iopin.sym} -400 150 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=CTB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TGND}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=TV1}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VT1}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=TV2}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=VT2}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=TBUS}
C {lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=TBUSP}
C {lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=TBUS}
C {lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=TBUSN}
C {lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 sig_type=std_logic lab=TBUSP}
C {lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=TPRE}
C {lab_pin.sym} 20 280 0 1 {name=l23 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l25 sig_type=std_logic lab=TBUSN}
C {lab_pin.sym} 180 250 0 0 {name=l26 sig_type=std_logic lab=TPRE}
C {lab_pin.sym} 220 280 0 1 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l29 sig_type=std_logic lab=COL}
C {lab_pin.sym} 680 250 0 0 {name=l30 sig_type=std_logic lab=TBUS}
C {lab_pin.sym} 720 280 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 720 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
