*---------------------------------------------------------------
* mim_unit_w30_l4.spice --- a long narrow plate, 30 x 4 um
*---------------------------------------------------------------
.subckt mim_unit_w30_l4 HIZ LOZ
XC1 HIZ LOZ sky130_fd_pr__cap_mim_m3_1 W=30 L=4 m=1
.ends
