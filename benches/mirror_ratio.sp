mirror ratio error: output current against K times the reference, output drain at the reference's voltage
* Three mirrors, each with its own reference and its own output clamp, in
* one operating point:
* X1 mirror_n1x1 (K = 1), X2 mirror_n1x4 (K = 4), X3 mirror_p1x2 (K = 2).
* n mirrors: S = B = 0; the reference current {iref} from {vdd} into DA, G = DA.
* p mirror: S = B = {vdd}; {iref} out of DA to ground, G = DA.
* The output drain DB is held at V(DA) by a unity voltage-controlled source
* through a 0 V ammeter, so both sides see one VDS: the figure is matching
* alone, with no channel-length modulation in it.
* err_pct = 100 (I(DB) / (K I(DA)) - 1); both currents through 0 V ammeters.
* {iref} = 2 uA, the current a side of the LDO's error amplifier.
.param vdd = 3.3
.param iref = 2u

VDD vdd 0 {vdd}

* mirror_n1x1
I1 vdd r1 {iref}
VR1 r1 da1 0
X1 da1 db1 da1 0 0 mirror_n1x1
E1 e1 0 da1 0 1
VO1 e1 db1 0

* mirror_n1x4
I2 vdd r2 {iref}
VR2 r2 da2 0
X2 da2 db2 da2 0 0 mirror_n1x4
E2 e2 0 da2 0 1
VO2 e2 db2 0

* mirror_p1x2: currents flow out of the drains, so the ammeters turn round.
VR3 da3 r3 0
I3 r3 0 {iref}
X3 da3 db3 da3 vdd vdd mirror_p1x2
E3 e3 0 da3 0 1
VO3 db3 e3 0

.control
* One thread a ngspice run (budget rule).
set num_threads = 1
op
let n1x1_err_pct = 100 * (i(vo1) / (1 * i(vr1)) - 1)
let n1x4_err_pct = 100 * (i(vo2) / (4 * i(vr2)) - 1)
let p1x2_err_pct = 100 * (i(vo3) / (2 * i(vr3)) - 1)
echo "n1x1_err_pct = $&n1x1_err_pct"
echo "n1x4_err_pct = $&n1x4_err_pct"
echo "p1x2_err_pct = $&p1x2_err_pct"
.endc
.end
