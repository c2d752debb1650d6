* nmos_unit_l4_nf3: nmos_unit with W = 1 um, L = 4 um, 3 fingers (an odd count
* ends on a drain). The end dummies are dropped by LVS.
.subckt nmos_unit_l4_nf3 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 m=3
.ends
