*---------------------------------------------------------------
* circuit_port_order.spice --- pass array with its ports reordered
*---------------------------------------------------------------
.subckt passarray_2 G D S B VSS
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1
.ends
