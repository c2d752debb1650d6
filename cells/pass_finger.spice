* pass_finger: one pfet_g5v0d10v5 finger, W = 10 um, L = 0.5 um, as drawn by
* layout/library.tcl. Ports D G S B; B is the finger's own n-well tap.
.subckt pass_finger D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
.ends
