* passarray_32: 32 pass fingers (pfet_g5v0d10v5, W = 10 um, L = 0.5 um each) in
* parallel, in one n-well on the body B with an n-tap ring, and a p-tap ring
* on VSS (the substrate) outside. VSS touches no device: it is the guard.
.subckt passarray_32 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=32
.ends
