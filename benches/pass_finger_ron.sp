pass_finger on-resistance at |VGS| = vdd, |VDS| = 50 mV, body at the source and 0.3 V forward
*---------------------------------------------------------------
* pass_finger_ron.sp --- on-resistance of one pass finger
*---------------------------------------------------------------
.param vdd = 3.3
.param vds = 0.05
.param vfbb = 0.3

VS s 0 {vdd}
VG g 0 0
* Each drain has its own source, so its current is that finger's alone.
VD1 d1 0 {vdd - vds}
VD2 d2 0 {vdd - vds}
VB2 b2 0 {vdd - vfbb}

* Body at the source, and vfbb below it
X1 d1 g s s pass_finger
X2 d2 g s b2 pass_finger

.control
* One thread a ngspice run (budget rule)
set num_threads = 1
op
let ron_ohm = (v(s) - v(d1)) / abs(i(vd1))
let ron_fbb_ohm = (v(s) - v(d2)) / abs(i(vd2))
echo "ron_ohm = $&ron_ohm"
echo "ron_fbb_ohm = $&ron_fbb_ohm"
.endc
.end
