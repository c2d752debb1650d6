*---------------------------------------------------------------
* mim_unit_w22p2_l22p2.spice --- the divider's feed-forward plate, 22.2 x 22.2 um
*---------------------------------------------------------------
.subckt mim_unit_w22p2_l22p2 HIZ LOZ
XC1 HIZ LOZ sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 m=1
.ends
