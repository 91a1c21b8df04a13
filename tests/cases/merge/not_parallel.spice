* pairs that differ in one respect each
.subckt apart D G1 G2 S B1 B2
X0 D G1 S B1 sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=1u pre_layout=0
X1 D G2 S B1 sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=1u pre_layout=0
X2 D G1 S B1 sg13_hv_pmos ad=1p pd=3u as=1p ps=3u w=1u l=0.8u pre_layout=0
X3 D G1 S B1 sg13_hv_pmos ad=1p pd=3u as=1p ps=3u w=1u l=1.6u pre_layout=0
X4 S G2 D B1 sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.13u pre_layout=0
X5 D G2 S B2 sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=0.13u pre_layout=0
C0 D S 1f
.ends apart
