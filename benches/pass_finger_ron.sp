pass_finger on-resistance at |VGS| = vdd, |VDS| = 50 mV, body at the source and 0.3 V forward
* Two copies of the finger, one operating point for both figures.
* X1: body at the source. X2: body vfbb below the source (forward body bias).
* Source at vdd, gate at 0, drain at vdd - vds: |VGS| = vdd, |VDS| = vds.
.param vdd = 3.3
.param vds = 0.05
.param vfbb = 0.3

VS s 0 {vdd}
VG g 0 0
* Each drain has its own source, so its current is that finger's alone.
VD1 d1 0 {vdd - vds}
VD2 d2 0 {vdd - vds}
VB2 b2 0 {vdd - vfbb}

X1 d1 g s s pass_finger
X2 d2 g s b2 pass_finger

.control
* One thread a ngspice run (budget rule).
set num_threads = 1
op
* Ron = |VDS| / |I(drain)|, from the node voltages so no number is repeated here.
let ron_ohm = (v(s) - v(d1)) / abs(i(vd1))
let ron_fbb_ohm = (v(s) - v(d2)) / abs(i(vd2))
echo "ron_ohm = $&ron_ohm"
echo "ron_fbb_ohm = $&ron_fbb_ohm"
.endc
.end
