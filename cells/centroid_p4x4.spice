* centroid_p4x4: pfet_g5v0d10v5 common-centroid pair from centroid::pair, as
* drawn by layout/library/tile_match.tcl, in one n-well on B. Unit W = 4 um,
* L = 4 um, 4 fingers; rows ABBA, BAAB, ABBA, BAAB, 8 units a side; tail S
* shared. The dummy units around the array and each unit's end dummy fingers
* have every terminal on B, and LVS drops them.
* One line a finger, not m = N: ngspice draws one mismatch value for an
* instance and all its m copies, so with m the schematic's offset would
* not shrink with the finger count. One line a finger draws one value a
* finger, as the extracted layout does; LVS merges them as parallel.
.subckt centroid_p4x4 DA DB GA GB S B
XMA1 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA3 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA4 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA5 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA6 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA7 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA8 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA9 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA10 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA11 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA12 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA13 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA14 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA15 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA16 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA17 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA18 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA19 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA20 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA21 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA22 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA23 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA24 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA25 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA26 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA27 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA28 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA29 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA30 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA31 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMA32 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB1 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB2 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB3 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB4 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB5 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB6 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB7 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB8 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB9 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB10 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB11 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB12 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB13 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB14 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB15 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB16 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB17 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB18 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB19 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB20 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB21 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB22 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB23 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB24 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB25 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB26 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB27 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB28 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB29 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB30 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB31 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMB32 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
.ends
