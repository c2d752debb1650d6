* mim_unit_w30_l4: one cap_mim_m3_1 plate, W = 30 um, L = 4 um, as drawn by
* layout/library/leaf_mim.tcl. A long narrow plate: W and L differ.
* Ports T B: T the top plate (met4), B the bottom plate (met3).
.subckt mim_unit_w30_l4 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=30 L=4 m=1
.ends
