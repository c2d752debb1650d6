*---------------------------------------------------------------
* mim_unit.spice --- one cap_mim_m3_1 plate, 10 x 10 um, the default
*---------------------------------------------------------------
.subckt mim_unit HIZ LOZ
XC1 HIZ LOZ sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
