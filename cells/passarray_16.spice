*---------------------------------------------------------------
* passarray_16.spice --- 16 pass fingers with n and p rings
*---------------------------------------------------------------
* 16 fingers of pfet_g5v0d10v5 (W 10 um, L 0.5 um) in parallel, in one
* n-well. The n-tap ring is strapped in met1 to the fingers' B strip at both
* ends. The p-tap ring outside is the port VSS in its own metal and touches
* no device because it is the guard, tied to the substrate.
.subckt passarray_16 D G S B VSS
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=16
.ends
