* centroid_n4x4: nfet_g5v0d10v5 common-centroid pair from centroid::pair, as
* drawn by layout/library/tile_match.tcl. Unit W = 4 um, L = 4 um, 2 fingers;
* rows ABBA, BAAB, ABBA, BAAB, 8 units a side; tail S shared. The dummy units
* around the array and each unit's end dummy fingers have every terminal on
* B, and LVS drops them.
* One line a finger, not m = N: ngspice draws one mismatch value for an
* instance and all its m copies, so with m the schematic's offset would
* not shrink with the finger count. One line a finger draws one value a
* finger, as the extracted layout does; LVS merges them as parallel.
.subckt centroid_n4x4 DA DB GA GB S B
XMA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA3 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA4 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA5 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA6 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA7 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA8 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA9 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA10 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA11 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA12 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA13 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA14 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA15 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA16 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB1 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB3 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB5 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB6 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB7 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB8 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB9 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB10 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB11 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB12 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB13 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB14 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB15 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB16 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
.ends
