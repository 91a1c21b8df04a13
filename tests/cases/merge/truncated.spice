* unit, extracted by Magic
.subckt unit DP GP SP BP
X0 DP GP SP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
X1 SP GP DP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
Cw0 BP DP 3.39379e-15
X2 DP GP SP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
