* unit, extracted by Magic
.subckt unit DP GP SP BP
X0 DP GP SP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
X1 SP GP DP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
Cw0 BP DP 3.39379e-15
X2 DP GP SP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
X3 DP GP SP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
X4 SP GP DP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=3.1892p ps=19.44u w=9.38u l=0.8u pre_layout=0
Cw1 BP GP 1.08615e-14
X5 SP GP DP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
X6 DP GP SP BP sg13_hv_pmos ad=3.1892p pd=19.44u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
X7 SP GP DP BP sg13_hv_pmos ad=1.7822p pd=9.76u as=1.7822p ps=9.76u w=9.38u l=0.8u pre_layout=0
Cw2 BP SP 6.0903e-16
Cw3 DP GP 4.06005e-15
Cw4 DP SP 6.69843e-15
Cw5 GP SP 4.06005e-15
.ends unit
