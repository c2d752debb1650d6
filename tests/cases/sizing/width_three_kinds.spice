*---------------------------------------------------------------
* width_three_kinds.spice --- A pass array with a third kind of finger
*---------------------------------------------------------------
.subckt passarray_4 D G S B VSS
XM1   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 as=1.4 ad=2.65 ps=10.28 pd=20.53
XM2   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 as=1.4 ad=1.4 ps=10.28 pd=10.28
XM3   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 as=2.65 ad=1.4 ps=20.53 pd=10.28
XM4   D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 as=1.4 ad=2.65 ps=10.28 pd=20.53
.ends
