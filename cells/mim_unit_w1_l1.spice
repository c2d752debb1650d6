*---------------------------------------------------------------
* mim_unit_w1_l1.spice --- one cap_mim_m3_1 plate, 1 x 1 um, the smallest
*---------------------------------------------------------------
.subckt mim_unit_w1_l1 HIZ LOZ
XC1 HIZ LOZ sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
.ends
