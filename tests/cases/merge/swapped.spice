* one finger turned round
.subckt pair D G S B
X0 D G S B sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=6.4u l=2u pre_layout=0
X1 S G D B sg13_hv_nmos ad=5p pd=11u as=7p ps=13u w=6.4u l=2u pre_layout=0
.ends pair
