* xres_segment: one res_xhigh_po segment, W = 0.69 um, L = 95 um, as drawn
* by layout/library/leaf_xres.tcl: about 300 kOhm, one unit of a 5-unit
* 1.5 MOhm ladder. Ports A B SUB; SUB is the segment's own substrate tap.
* r0 on B and r1 on A, as Magic extracts it.
.subckt xres_segment A B SUB
XR1 B A SUB sky130_fd_pr__res_xhigh_po_0p69 l=95 mult=1
.ends
