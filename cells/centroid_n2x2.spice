* centroid_n2x2: nfet_g5v0d10v5 common-centroid pair from centroid::pair, as
* drawn by layout/library/tile_match.tcl. Unit W = 4 um, L = 4 um, 2 fingers;
* rows AB over BA, 2 units a side; tail S shared. A dummy unit at each row
* end and a dummy row above and below have every terminal on B, as do each
* unit's end dummy fingers, and LVS drops them.
* One line a finger, not m = N: ngspice draws one mismatch value for an
* instance and all its m copies, so with m the schematic's offset would
* not shrink with the finger count. One line a finger draws one value a
* finger, as the extracted layout does; LVS merges them as parallel.
.subckt centroid_n2x2 DA DB GA GB S B
XMA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA3 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMA4 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB1 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB3 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
XMB4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
.ends
