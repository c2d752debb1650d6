*---------------------------------------------------------------
* width_short_finger.spice --- A pass array whose fingers are 5 um wide
*---------------------------------------------------------------
.subckt passarray_4 D G S B VSS
XM1   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 as=0.7 ad=1.325 ps=5.28 pd=10.53
XM2   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 as=0.7 ad=0.7 ps=5.28 pd=5.28
XM3   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 as=0.7 ad=0.7 ps=5.28 pd=5.28
XM4   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 as=0.7 ad=1.325 ps=5.28 pd=10.53
.ends
