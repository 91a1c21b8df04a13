* The cells of bench startup
* bias
.subckt bias IREF VBP VBPC VBNC VBN VCMB PD PD_B VDD VSS
.ends
