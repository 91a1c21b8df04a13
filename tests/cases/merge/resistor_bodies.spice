* two resistor segments whose bodies Magic extracts as nodes of their own
.subckt chain A B VSS
X0 A MID VSS rhigh l=30u w=0.5u
X1 MID B VSS rhigh l=30u w=0.5u
X2 A A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
C0 body_0 VSS 2.5f
C1 body_1 VSS 2.5f
C2 body_0 body_1 0.76f
C3 body_0 MID 19a
C4 A VSS 1f
C5 HANG VSS 1f
Rfloat0 body_0 0 1e15
Rfloat1 body_1 0 1e15
.ends chain
