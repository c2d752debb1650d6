* mirror_n1x4: 1:4 nfet_g5v0d10v5 mirror from mirror::interdigitated, as
* drawn by layout/library/tile_match.tcl. Unit W = 4 um, L = 4 um, 2 fingers;
* row (dummy) B B A B B (dummy). The dummy units and each unit's end dummy
* fingers have every terminal on B and are dropped by LVS.
* One line a finger, not m = N: ngspice draws one mismatch value for an
* instance and all its m copies, so with m the schematic's offset would
* not shrink with the finger count. One line a finger draws one value a
* finger, as the extracted layout does; LVS merges them as parallel.
.subckt mirror_n1x4 DA DB G S B
XMA1 DA G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA2 DA G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB1 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB2 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB3 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB4 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB5 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB6 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB7 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB8 DB G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
.ends
