* pmos_unit_w5_nf8: pmos_unit with W = 5 um, L = 0.5 um, 8 fingers.
* The end dummies are dropped by LVS.
.subckt pmos_unit_w5_nf8 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=8
.ends
