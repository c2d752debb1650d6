* mim_unit_w22p2_l22p2: one cap_mim_m3_1 plate, W = 22.2 um, L = 22.2 um, as drawn by
* layout/library/leaf_mim.tcl. The divider's feed-forward plate, about 1 pF.
* Ports T B: T the top plate (met4), B the bottom plate (met3).
.subckt mim_unit_w22p2_l22p2 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 m=1
.ends
