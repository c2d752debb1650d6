*---------------------------------------------------------------
* restemp_none.spice --- a netlist with no res_xhigh_po
*---------------------------------------------------------------
XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
R1 d vdd 10k
