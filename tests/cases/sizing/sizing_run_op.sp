*---------------------------------------------------------------
* sizing_run_op.sp --- nfet_g5v0d10v5 operating point
*---------------------------------------------------------------
.param vg = @VG@
XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
Vd d 0 1.5
Vg g 0 {vg}
.control
op
let gm = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let vth = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "@ gm = $&gm"
echo "@ id = $&id"
echo "@ vth = $&vth"
.endc
.end
