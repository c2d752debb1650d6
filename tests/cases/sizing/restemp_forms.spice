*---------------------------------------------------------------
* restemp_forms.spice --- every res_xhigh_po form the stand-in takes
*---------------------------------------------------------------
.subckt forms A B SUB
* kit wrappers, as cells/*.spice and Magic write them
XW1 A n1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=0.51 mult=1
XW2 n1 n2 SUB sky130_fd_pr__res_xhigh_po_0p69 l=95 mult=1
XW3 n2 n3 SUB sky130_fd_pr__res_xhigh_po_1p41 l=20 mult=1
XW4 n3 n4 SUB sky130_fd_pr__res_xhigh_po_2p85 l=140 mult=1
XW5 n4 n5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=2 mult=1
* the card itself, as the sizing decks write it
XB1 n5 n6 SUB sky130_fd_pr__res_xhigh_po w=0.69 l=95.16 mult=1
* no l: the card's default of 1 um
XB2 n6 n7 SUB sky130_fd_pr__res_xhigh_po w=0.69 mult=1
* continued, spaced and in capitals
XB3 n7 n8 SUB SKY130_FD_PR__RES_XHIGH_PO_0P69
+ L = 80.895 mult=1 $ body-bias resistor
XM1 n8 B SUB SUB sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
.ends forms
