* xres_segment_l20: xres_segment with W = 0.69 um, L = 20 um.
* r0 on B and r1 on A, as Magic extracts it.
.subckt xres_segment_l20 A B SUB
XR1 B A SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
.ends
