* xres_segment_w0p35_l0p51: xres_segment at its least size, W = 0.35 um,
* L = 0.51 um. r0 on B and r1 on A, as Magic extracts it.
.subckt xres_segment_w0p35_l0p51 A B SUB
XR1 B A SUB sky130_fd_pr__res_xhigh_po_0p35 l=0.51 mult=1
.ends
