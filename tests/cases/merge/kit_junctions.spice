* one finger without areas, which the kit computes
.subckt bare D G S B
X0 D G S B sg13_hv_nmos w=2u l=0.45u
X1 D G S B sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.45u
.ends bare
