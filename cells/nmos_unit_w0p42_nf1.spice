* nmos_unit_w0p42_nf1: nmos_unit at its least size, W = 0.42 um, L = 0.5 um,
* one finger. The end dummies are dropped by LVS.
.subckt nmos_unit_w0p42_nf1 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1
.ends
