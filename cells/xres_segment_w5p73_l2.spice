* xres_segment_w5p73_l2: xres_segment at the widest kit width, W = 5.73 um,
* L = 2 um. r0 on B and r1 on A, as Magic extracts it.
.subckt xres_segment_w5p73_l2 A B SUB
XR1 B A SUB sky130_fd_pr__res_xhigh_po_5p73 l=2 mult=1
.ends
