mim_unit capacitance: plate-to-plate capacitance from the AC current at one frequency
*---------------------------------------------------------------
* mim_unit_cap.sp --- plate capacitance of four mim_unit sizes
*---------------------------------------------------------------
* Each LOZ returns to ground through its own 0 V source, which reads the
* HIZ-to-LOZ current alone; HIZ's wiring to the substrate returns through
* ground instead. C = |I(LOZ)| / (2 pi f |V(HIZ)|), and the kit's plate has
* no resistance, so f does not matter.
.param vdd = 3.3

* mim_unit, 10 x 10 um
VH1 hiz1 0 DC {vdd} AC 1
VL1 loz1 0 0
X1 hiz1 loz1 mim_unit

* Miller plate, 30 x 30 um
VH2 hiz2 0 DC {vdd} AC 1
VL2 loz2 0 0
X2 hiz2 loz2 mim_unit_w30_l30

* Feed-forward plate, 22.2 x 22.2 um
VH3 hiz3 0 DC {vdd} AC 1
VL3 loz3 0 0
X3 hiz3 loz3 mim_unit_w22p2_l22p2

* Smallest plate, 1 x 1 um
VH4 hiz4 0 DC {vdd} AC 1
VL4 loz4 0 0
X4 hiz4 loz4 mim_unit_w1_l1

.control
* One thread a ngspice run (budget rule)
set num_threads = 1
ac lin 1 1meg 1meg
let w = 2 * pi * real(frequency)
let cap_ff = mag(i(vl1)) / (w * mag(v(hiz1))) * 1e15
let cap_w30_l30_ff = mag(i(vl2)) / (w * mag(v(hiz2))) * 1e15
let cap_w22p2_l22p2_ff = mag(i(vl3)) / (w * mag(v(hiz3))) * 1e15
let cap_w1_l1_ff = mag(i(vl4)) / (w * mag(v(hiz4))) * 1e15
echo "cap_ff = $&cap_ff"
echo "cap_w30_l30_ff = $&cap_w30_l30_ff"
echo "cap_w22p2_l22p2_ff = $&cap_w22p2_l22p2_ff"
echo "cap_w1_l1_ff = $&cap_w1_l1_ff"
.endc
.end
