*---------------------------------------------------------------
* fbb_four.spice --- four fingers as Magic names their nets, one turned
*---------------------------------------------------------------
.subckt passarray_4 D G S B VSS
X0 S__a G__a D__a B__a sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=2.65 ps=20.53 w=10 l=0.5
X1 D__b G__b S__b B__b sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X2 S__c G__c D__c B__c sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X3 D__d G__d S__d B__d sky130_fd_pr__pfet_g5v0d10v5 ad=2.65 pd=20.53 as=1.4 ps=10.28 w=10 l=0.5
.ends
