* pmos_unit: pfet_g5v0d10v5 unit, W = 2 um, L = 1 um, 2 fingers, as drawn by
* layout/library.tcl, in its own n-well tapped to B. The two end dummies have
* gate, source and drain on B and are dropped by LVS, so they are not listed.
.subckt pmos_unit D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 m=2
.ends
