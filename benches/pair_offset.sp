pair input offset: the gate difference that makes the two drain currents equal
* Four pairs, each with its own tail, drain clamps and offset loop, in one
* operating point: X1 centroid_n2x2, X2 centroid_n4x4, X3 centroid_p2x2,
* X4 centroid_p4x4.
* n pairs: tail {itail} from S to ground, B = 0, both drains held at
* {vdd} - {vdload} (where a p mirror's diode holds them).
* p pairs: tail {itail} from {vdd} into S, B = {vdd}, both drains held at
* {vdload} (an n mirror's diode).
* GA is at {vcm} (VREF). A behavioural source sets GB = {vcm} +- {kfb} (IA - IB),
* the sign that raises IB when IA is the larger: a loop with gain {kfb} gm
* (about 3000) that settles where IA = IB, to 1 part in 3000. A tanh holds
* GB within {vclamp} of {vcm}: unclamped, one sample of 40 settled with GB
* at 44 V, where the off side's gate-induced drain current stood in for IB.
* offset_mv = 1000 (V(GB) - V(GA)).
* {itail} = 4 uA: 2 uA a side, as in the LDO's error amplifier.
.param vdd = 3.3
.param vcm = 1.2
.param itail = 4u
.param vdload = 1.2
.param kfb = 1e8
.param vclamp = 0.25

VDD vdd 0 {vdd}

* centroid_n2x2: drain currents flow into the drains, out of the clamps'
* + ends, so IA = -i(VDA).
VGA1 ga1 0 {vcm}
VDA1 da1 0 {vdd - vdload}
VDB1 db1 0 {vdd - vdload}
I1 s1 0 {itail}
X1 da1 db1 ga1 gb1 s1 0 centroid_n2x2
BGB1 gb1 0 V = {vcm} + {vclamp} * tanh({kfb} * (i(vdb1) - i(vda1)) / {vclamp})

* centroid_n4x4
VGA2 ga2 0 {vcm}
VDA2 da2 0 {vdd - vdload}
VDB2 db2 0 {vdd - vdload}
I2 s2 0 {itail}
X2 da2 db2 ga2 gb2 s2 0 centroid_n4x4
BGB2 gb2 0 V = {vcm} + {vclamp} * tanh({kfb} * (i(vdb2) - i(vda2)) / {vclamp})

* centroid_p2x2: drain currents flow out of the drains into the clamps'
* + ends, so IA = i(VDA), and a higher GB lowers IB.
VGA3 ga3 0 {vcm}
VDA3 da3 0 {vdload}
VDB3 db3 0 {vdload}
I3 vdd s3 {itail}
X3 da3 db3 ga3 gb3 s3 vdd centroid_p2x2
BGB3 gb3 0 V = {vcm} - {vclamp} * tanh({kfb} * (i(vda3) - i(vdb3)) / {vclamp})

* centroid_p4x4
VGA4 ga4 0 {vcm}
VDA4 da4 0 {vdload}
VDB4 db4 0 {vdload}
I4 vdd s4 {itail}
X4 da4 db4 ga4 gb4 s4 vdd centroid_p4x4
BGB4 gb4 0 V = {vcm} - {vclamp} * tanh({kfb} * (i(vda4) - i(vdb4)) / {vclamp})

.control
* One thread a ngspice run (budget rule).
set num_threads = 1
op
let n2x2_offset_mv = 1000 * (v(gb1) - v(ga1))
let n4x4_offset_mv = 1000 * (v(gb2) - v(ga2))
let p2x2_offset_mv = 1000 * (v(gb3) - v(ga3))
let p4x4_offset_mv = 1000 * (v(gb4) - v(ga4))
echo "n2x2_offset_mv = $&n2x2_offset_mv"
echo "n4x4_offset_mv = $&n4x4_offset_mv"
echo "p2x2_offset_mv = $&p2x2_offset_mv"
echo "p4x4_offset_mv = $&p4x4_offset_mv"
.endc
.end
