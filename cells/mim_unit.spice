* mim_unit: one cap_mim_m3_1 plate, W = 10 um, L = 10 um, as drawn by
* layout/library/leaf_mim.tcl. The default size.
* Ports T B: T the top plate (met4), B the bottom plate (met3).
.subckt mim_unit T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
