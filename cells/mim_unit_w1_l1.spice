* mim_unit_w1_l1: one cap_mim_m3_1 plate, W = 1 um, L = 1 um, as drawn by
* layout/library/leaf_mim.tcl. The smallest plate.
* Ports T B: T the top plate (met4), B the bottom plate (met3).
.subckt mim_unit_w1_l1 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
.ends
