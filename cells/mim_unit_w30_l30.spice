* mim_unit_w30_l30: one cap_mim_m3_1 plate, W = 30 um, L = 30 um, as drawn by
* layout/library/leaf_mim.tcl. The LDO's Miller plate, the largest side.
* Ports T B: T the top plate (met4), B the bottom plate (met3).
.subckt mim_unit_w30_l30 T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
.ends
