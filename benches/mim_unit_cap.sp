mim_unit capacitance: plate-to-plate capacitance from the AC current at one frequency
* Four plates, each with drivers of its own, in one AC run:
* X1 mim_unit (10 x 10 um), X2 the Miller plate (30 x 30 um),
* X3 the feed-forward plate (22.2 x 22.2 um), X4 the smallest plate (1 x 1 um).
* Top plate T: {vdd} DC with 1 V AC. Bottom plate B: to ground through a 0 V
* source, so its current is the T-to-B current alone; T's wiring to the
* substrate returns through ground, not through it.
* C = |I(B)| / (2 pi f |V(T)|). The kit's plate has no resistance, so f does not matter.
.param vdd = 3.3

VT1 t1 0 DC {vdd} AC 1
VB1 b1 0 0
X1 t1 b1 mim_unit

VT2 t2 0 DC {vdd} AC 1
VB2 b2 0 0
X2 t2 b2 mim_unit_w30_l30

VT3 t3 0 DC {vdd} AC 1
VB3 b3 0 0
X3 t3 b3 mim_unit_w22p2_l22p2

VT4 t4 0 DC {vdd} AC 1
VB4 b4 0 0
X4 t4 b4 mim_unit_w1_l1

.control
* One thread a ngspice run (budget rule).
set num_threads = 1
ac lin 1 1meg 1meg
let w = 2 * pi * real(frequency)
let cap_ff = mag(i(vb1)) / (w * mag(v(t1))) * 1e15
let cap_w30_l30_ff = mag(i(vb2)) / (w * mag(v(t2))) * 1e15
let cap_w22p2_l22p2_ff = mag(i(vb3)) / (w * mag(v(t3))) * 1e15
let cap_w1_l1_ff = mag(i(vb4)) / (w * mag(v(t4))) * 1e15
echo "cap_ff = $&cap_ff"
echo "cap_w30_l30_ff = $&cap_w30_l30_ff"
echo "cap_w22p2_l22p2_ff = $&cap_w22p2_l22p2_ff"
echo "cap_w1_l1_ff = $&cap_w1_l1_ff"
.endc
.end
