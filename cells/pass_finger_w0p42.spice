* pass_finger_w0p42: pass_finger at its least width, W = 0.42 um, L = 0.5 um.
.subckt pass_finger_w0p42 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1
.ends
