* a device with its bulk lost
.subckt short D G S B
X0 D G S sg13_hv_nmos ad=1.216p pd=6.78u as=1.216p ps=6.78u w=6.4u l=2u pre_layout=0
.ends short
