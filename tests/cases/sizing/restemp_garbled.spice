*---------------------------------------------------------------
* restemp_garbled.spice --- a res_xhigh_po line the stand-in cannot read
*---------------------------------------------------------------
XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=95 mult=1
XR2 b c 0 sky130_fd_pr__res_xhigh_po_0p69 l={lseg} mult=1
