* continued lines, suffixes and exponents
.subckt cont D G S
+ B
X0 D G S B sg13_lv_nmos
+ w=1.5e-6 l=130n ng=1
+ as=0.5p ad=0.6p ps=2u pd=2.2u
* between the two fingers
X1 D G S B sg13_lv_nmos w=3u l=0.13u ng=2
* inside a continued line
+ as=1e-12 ad=1.2e-12 ps=4e-6 pd=4.4e-6
C1 D B 2.5e-15
.ends cont
