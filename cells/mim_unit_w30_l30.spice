*---------------------------------------------------------------
* mim_unit_w30_l30.spice --- the Miller plate, 30 x 30 um, the largest
*---------------------------------------------------------------
.subckt mim_unit_w30_l30 HIZ LOZ
XC1 HIZ LOZ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
.ends
