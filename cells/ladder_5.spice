* ladder_5: the LDO's feedback divider, as drawn by layout/library/tile_ladder.tcl
* (ladder::divider 5 2 2.85 420). 5 units of res_xhigh_po, W = 2.85 um,
* L = 420 um, each 3 segments of l = 140 um in series: about 1.5 MOhm,
* 2.0 uA at 3.0 V. T2 is 2 units above BOT: VFB = 0.4 SENSE.
* Ports TOP BOT T2 SUB. Node nJ is the top of segment J.
* Magic puts r0 on a drawn segment's upper head: odd segments stand upright
* (r0 r1 = top bottom), even ones upside down (r0 r1 = bottom top), and the
* lines say the same, so that the card's substrate term sees the same node
* here as in the extraction. The two end dummies have A and B on SUB and are
* dropped by LVS, so they are not listed here.
.subckt ladder_5 TOP BOT T2 SUB
* unit 1
XR1  n1  BOT SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR2  n1  n2  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR3  n3  n2  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
* unit 2
XR4  n3  n4  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR5  n5  n4  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR6  n5  T2  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
* unit 3
XR7  n7  T2  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR8  n7  n8  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR9  n9  n8  SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
* unit 4
XR10 n9  n10 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR11 n11 n10 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR12 n11 n12 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
* unit 5
XR13 n13 n12 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR14 n13 n14 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XR15 TOP n14 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
.ends
