* ladder_10: 10 units of res_xhigh_po, W = 0.69 um, L = 20 um, one segment
* each, as drawn by layout/library/tile_ladder.tcl
* (ladder::divider 10 {2 5 8} 0.69 20). Taps T2, T5 and T8 are 2, 5 and 8
* units above BOT. Ports TOP BOT T2 T5 T8 SUB. Node nJ is the top of segment J.
* Magic puts r0 on a drawn segment's upper head: odd segments stand upright
* (r0 r1 = top bottom), even ones upside down (r0 r1 = bottom top), and the
* lines say the same. The two end dummies have A and B on SUB and are
* dropped by LVS, so they are not listed here.
.subckt ladder_10 TOP BOT T2 T5 T8 SUB
XR1  n1  BOT SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR2  n1  T2  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR3  n3  T2  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR4  n3  n4  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR5  T5  n4  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR6  T5  n6  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR7  n7  n6  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR8  n7  T8  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR9  n9  T8  SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
XR10 n9  TOP SUB sky130_fd_pr__res_xhigh_po_0p69 l=20 mult=1
.ends
