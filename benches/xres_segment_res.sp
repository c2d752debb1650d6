xres_segment resistance A to B at a DC current, SUB at 0, four library sizes
* Each segment has A at {vdd} and a current source of {ires} pulling B down,
* as a ladder unit carries it. The figure is (V(A) - V(B)) / {ires} in kOhm.
.param vdd = 3.3
.param ires = 2u

VA a 0 {vdd}
I1 b1 0 {ires}
I2 b2 0 {ires}
I3 b3 0 {ires}
I4 b4 0 {ires}

X1 a b1 0 xres_segment
X2 a b2 0 xres_segment_l20
X3 a b3 0 xres_segment_w0p35_l0p51
X4 a b4 0 xres_segment_w5p73_l2

.control
* One thread a ngspice run (budget rule).
set num_threads = 1
op
let res_kohm = (v(a) - v(b1)) / @i1[dc] / 1000
let res_l20_kohm = (v(a) - v(b2)) / @i2[dc] / 1000
let res_w0p35_l0p51_kohm = (v(a) - v(b3)) / @i3[dc] / 1000
let res_w5p73_l2_kohm = (v(a) - v(b4)) / @i4[dc] / 1000
echo "res_kohm = $&res_kohm"
echo "res_l20_kohm = $&res_l20_kohm"
echo "res_w0p35_l0p51_kohm = $&res_w0p35_l0p51_kohm"
echo "res_w5p73_l2_kohm = $&res_w5p73_l2_kohm"
.endc
.end
