passarray on-resistance at |VGS| = vdd, |VDS| = 50 mV, body at the source
*---------------------------------------------------------------
* passarray_ron.sp --- on-resistance of the four pass arrays
*---------------------------------------------------------------
* pass_finger_ron's conditions. One deck holds the four sizes, so the
* figures carry the size in their names.
.param vdd = 3.3
.param vds = 0.05

VS s 0 {vdd}
VG g 0 0
* Each drain has its own source, so its current is that array's alone.
VD16 d16 0 {vdd - vds}
VD32 d32 0 {vdd - vds}
VD64 d64 0 {vdd - vds}
VD60 d60 0 {vdd - vds}

X16 d16 g s s 0 passarray_16
X32 d32 g s s 0 passarray_32
X64 d64 g s s 0 passarray_64
X60 d60 g s s 0 passarray_60

.control
* One thread a ngspice run (budget rule)
set num_threads = 1
op
* Port to port, so the buses are inside the figure
let ron_16_ohm = (v(s) - v(d16)) / abs(i(vd16))
let ron_32_ohm = (v(s) - v(d32)) / abs(i(vd32))
let ron_64_ohm = (v(s) - v(d64)) / abs(i(vd64))
let ron_60_ohm = (v(s) - v(d60)) / abs(i(vd60))
echo "ron_16_ohm = $&ron_16_ohm"
echo "ron_32_ohm = $&ron_32_ohm"
echo "ron_64_ohm = $&ron_64_ohm"
echo "ron_60_ohm = $&ron_60_ohm"
.endc
.end
