# pass_finger: on-resistance

The cell: one sky130_fd_pr__pfet_g5v0d10v5 finger, W = 10 um, L = 0.5 um, nf = 1.
The bench: benches/pass_finger_ron.sp, one operating point a corner.
Source at {vdd} = 3.3 V, gate at 0 V, drain at {vdd} - 50 mV.
So |VGS| = 3.3 V and |VDS| = 50 mV at every corner.
Ron = |VDS| / |I(drain)|.
Two copies of the finger sit in the deck, each with its own drain source.
- ron_ohm: body at the source.
- ron_fbb_ohm: body 0.3 V below the source (0.3 V forward body bias, as in the paper).

## 1. Figures at tt 27 C

| figure | simulated | hand | simulated / hand |
|---|---|---|---|
| ron_ohm | 688.19 Ohm | 682.3 Ohm | 1.009 |
| ron_fbb_ohm | 657.24 Ohm | 645.4 Ohm | 1.018 |

Simulated: run A (below), corner tt_27, extracted netlist.
Hand: this page, from the model card at tt 27 C.

## 2. Hand calculation, tt 27 C

The card: phv_model.21 in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice.
Its bin: L 0.5 to 0.6 um, W 7 to 15 um; BSIM4 (level 54), mobmod 0, rdsmod 0, tnom 30 C.
At tt every corner switch of this device is 0 (continuous/parameters_fet_tt.spice).
A binned parameter is P = P0 + PL/Leff + PW/Weff + PP/(Leff Weff), lengths in metres (binunit 2).

Geometry and oxide:
- Leff = L - 2 lint = 0.5 um - 2 x 45.375 nm = 0.40925 um.
- Weff = W - 2 wint = 10 um - 2 x 12.277 nm = 9.9755 um.
- Weff / Leff = 24.375 (drawn: 20).
- Cox = 3.9 x 8.854e-12 F/m / toxe 11.75 nm = 2.939 fF/um2.

Binned card values:
- vth0 = -0.753132 - 0.27363 - 0.06714 + 0.08355 = -1.0104 V.
- u0 = 0.0110187 + 0.010146 + 0.004570 - 0.005687 = 0.02005 m2/Vs.
- ua = 2.160e-9 m/V; ub = 5.14e-19 m2/V2.
- k1 = 0.5980 V^0.5; k2 = 0.0385.
- ute = -1.372; kt1 = -0.6035 V.

Temperature, T/Tnom = 300.15 K / 303.15 K = 0.9901:
- u0 = 0.02005 x 0.9901^-1.372 = 0.02032 m2/Vs (203 cm2/Vs).
- |Vth| = 1.0104 V + 0.6035 V x 0.0099 = 1.0163 V.

Step 1, the linear-region formula, Ron = 1 / (u0 Cox (Weff/Leff) (|VGS| - |Vth|)):
- |VGS| - |Vth| = 3.3 V - 1.0163 V = 2.2837 V.
- Ron = 1 / (0.02032 x 2.939e-3 x 24.375 x 2.2837) = 300.8 Ohm.
- Simulated / hand = 688.19 / 300.8 = 2.29. The formula alone misses by more than 2.

Step 2, mobility degradation by the vertical field (mobmod 0):
- Eeff = (|VGS| - |Vth| + 2 |Vth|) / toxe = 4.316 V / 11.75 nm = 3.673e8 V/m.
- 1 + ua Eeff + ub Eeff^2 = 1 + 0.7913 + 0.0722 = 1.8636 (ua, ub at 27 C).
- ueff = 0.02032 / 1.8636 = 0.0109 m2/Vs.
- Ron = 300.8 Ohm x 1.8636 = 560.6 Ohm. Simulated / hand = 1.23.

Step 3, series resistance:
- rdsw = 788.47 Ohm um over Weff 9.9755 um = 79.04 Ohm (source and drain together, inside the device equation).
- Diffusion: rsh = 361 nf/W + 1489 = 1525.1 Ohm/sq; nrs = nrd = 0.14/W = 0.014 sq.
- That is 21.35 Ohm a side, 42.70 Ohm in all.
- nrs and nrd are the kit's defaults: neither the schematic nor the extraction sets them.
- Ron = 560.6 + 79.04 + 42.70 = 682.3 Ohm. Simulated / hand = 1.009.

The remaining 0.9% is the sum of terms the hand calculation leaves out.
Each is taken from the BSIM4 drain-current equation, with the model's own
|Vth| = 0.948 V and Vgsteff = 2.351 V at this bias (probe P1, below):
- Short-channel roll-off and DIBL lower |Vth| from 1.016 V to 0.948 V: -3.6% on the channel part.
- Charge-centroid oxide capacitance, Coxeff = 0.980 Cox: +2.1%.
- Vdseff smoothing (delta 0.01): 46.47 mV for 46.90 mV: +0.9%.
- Bulk charge, Abulk = 0.95: +0.9%.
- Velocity saturation, Esat Leff = 4.72 V: +1.0%.
- Gate-bias widening (dwg): -0.2%.

With all of them the current is 72.61 uA against the probe's 72.65 uA, and Ron 688.6 Ohm against 688.19 Ohm.
That last line uses the simulator's |Vth|; it checks the equation, it is not a second hand figure.
Probe P2 gives the VDS-dependent share directly: Ron without diffusion resistance is 645.76 Ohm at 50 mV and 634.73 Ohm at 1 mV (+1.7%).

The same hand chain at the other tt temperatures (simulated / hand):
- -40 C: 554.2 Ohm hand, 560.46 Ohm simulated, 1.011.
- 125 C: 856.1 Ohm hand, 861.93 Ohm simulated, 1.007.

## 3. Forward body bias

The source-to-n-well junction is forward biased by 0.3 V.
The depletion charge under the channel shrinks, so the gate needs less voltage to invert it: |Vth| falls.
With |VGS| fixed at 3.3 V the overdrive rises and Ron falls.

Hand, long-channel body effect, phis = 0.4 V + vt ln(ndep/ni) = 0.819 V:
- d|Vth| = k1 (sqrt(phis - 0.3) - sqrt(phis)) - k2 x 0.3 = -0.110 - 0.012 = -0.122 V.
- |Vth| = 0.894 V; overdrive 2.406 V (+5.3%).
- Eeff falls to 3.570e8 V/m; degradation 1.837.
- Ron_fbb = 524.5 + 78.26 + 42.70 = 645.4 Ohm, -5.4% against body at source.

Simulated, run A, tt_27: 657.24 Ohm, -4.5%.
The model's own |Vth| goes from 0.948 V to 0.848 V, -100 mV (probe P1).
The hand's -122 mV is larger: in a 0.41 um channel the source and drain share the depletion charge, so the body moves less of it.
The gain is small, 4.3% to 4.7% over the 15 corners, for two reasons:
- the overdrive is already 2.3 V, so 0.1 V is 4%;
- 122 Ohm of the 688 Ohm (18%) is series resistance that the body does not touch.

The cost is junction current.
At tt 125 C, 0.3 V forward, the body draws 1.9 nA (probe P3, ad = as = 2.65 um2 as extracted).
The drain-body part, 0.50 nA, is in the bench's drain current: 8e-6 of the 60.7 uA channel current.
The schematic now states the drawn junction geometry (as = ad = 2.65 um2, ps = pd = 20.53 um, typed out by cells/pass_schematics.tcl), as the extraction does.
On the schematic the bench gives 688.19 and 657.24 Ohm at tt 27 C (run S2 of doc/passarray_ron.md, 2026-12-24 07:03:48 UTC).

## 4. All 15 corners

From run A, extracted netlist (build/signoff/library/spec/values.csv).

| corner | ron_ohm (Ohm) | ron_fbb_ohm (Ohm) | change |
|---|---|---|---|
| tt_27 | 688.19 | 657.24 | -4.5% |
| tt_m40 | 560.46 | 535.51 | -4.5% |
| tt_125 | 861.93 | 823.50 | -4.5% |
| ss_m40 | 589.33 | 562.28 | -4.6% |
| ss_27 | 724.53 | 691.07 | -4.6% |
| ss_125 | 907.25 | 865.89 | -4.6% |
| ff_m40 | 533.12 | 510.11 | -4.3% |
| ff_27 | 653.61 | 624.99 | -4.4% |
| ff_125 | 818.50 | 782.82 | -4.4% |
| sf_m40 | 586.35 | 559.14 | -4.6% |
| sf_27 | 719.58 | 686.01 | -4.7% |
| sf_125 | 899.49 | 858.10 | -4.6% |
| fs_m40 | 536.81 | 513.83 | -4.3% |
| fs_27 | 659.34 | 630.70 | -4.3% |
| fs_125 | 827.15 | 791.36 | -4.3% |

ron_ohm: 533.12 Ohm (ff_m40) to 907.25 Ohm (ss_125).
ron_fbb_ohm: 510.11 Ohm (ff_m40) to 865.89 Ohm (ss_125).

Temperature sets most of the spread: -40 C to 125 C raises Ron by 54% at tt.
Mobility falls (ute = -1.37) faster than |Vth| falls (kt1 = -0.60 V).
Process moves Ron by about 5% either way.
The kit moves this pfet at a corner only through vth0 and the poly and active CD:
- delvto = sw_vth0 x 1.205 at W 10 L 0.5: ss -48 mV, ff +48 mV, sf -96 mV, fs +96 mV (a negative delvto raises |Vth|);
- ss: Leff +11 nm, Weff -45 nm; ff the reverse.
The mobility and oxide corner lines (mulu0, deltox) are commented out in the kit's subcircuit, so u0 and toxe do not move.
In this kit the sf file raises this pfet's |Vth|: at sf the pfet is slow (719.58 Ohm at 27 C, tt 688.19 Ohm).

## 5. Bounds

Both rows in signoff/library.toml, at every corner, on the extracted netlist.
Each bound is the 15-corner extreme of run A widened by 10%, rounded outward to 5 Ohm.

| row | figure | min | max |
|---|---|---|---|
| pass_finger_ron | ron_ohm | 475 Ohm (0.9 x 533.12) | 1000 Ohm (1.1 x 907.25) |
| pass_finger_ron_fbb | ron_fbb_ohm | 455 Ohm (0.9 x 510.11) | 955 Ohm (1.1 x 865.89) |

Why 10%:
- The extraction carries capacitance only. The contacts, diffusion and met1 add about 46 Ohm a finger (7% at tt 27 C) that the figure does not hold: the rc extraction of the pass arrays found it later (doc/passarray_ron.md). An earlier version of this page said "a few Ohm"; that was wrong.
- Model and simulator releases move a figure like this by a few percent.
- A factor of 2 still fails both ways: a lost half finger, a doubled L, a gate not fully on, two fingers in parallel.

## 6. Runs

Run A, the corner table and the simulated tt 27 C figures:
`signoff run signoff/library.toml --only spec`, 2026-12-24 04:34:53 UTC, signoff 1.6c, ngspice-45, all 15 corners.
Two earlier runs the same day (04:30, 04:34:00 UTC) gave the same values; they differ only in comments of the deck and of signoff/library.toml.
Inputs: benches/pass_finger_ron.sp sha256 f395c0fe..., build/mag/pass_finger.mag sha256 0add7a0d....
Both rows met at 15 of 15 corners.
The spec group itself fails on one item: the pending row library:spec:* no longer fails, so it must be removed from signoff/pending.
Run B of doc/passarray_ron.md (`signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24 07:02:48 UTC) gave the same 30 values, after the body tap's cuts were moved between the finger's strip centres (two cuts for three) and the schematic gained its junction geometry.
drc, lvs and pex passed for pass_finger and pass_finger_w0p42 in that run.

Other signoff runs, same date:
- `signoff sim signoff/library.toml pass_finger_ron --corner tt_27`, and the same with `--schematic`: 688.19 and 657.24 Ohm both.
- `signoff sim signoff/library.toml pass_finger_ron`, extracted, 15 corners: the same values as run A.
- `signoff sim signoff/library.toml pass_finger_ron --schematic`, 15 corners: within 0.01 Ohm of run A.

Scratch probes, not kept (build/ is not committed), same date.
Each is `ngspice -b` on one deck, one thread, with the tt model lines that signoff writes, the kit device instanced directly:
- P1, tt 27 C: the device's vth, vgsteff, vdseff, id for body at source and 0.3 V forward; a copy with nrs = nrd = 0.
- P2, tt 27 C: nrs = nrd = 0 at |VDS| = 50 mV and 1 mV.
- P3, tt 125 C: 0.3 V forward body bias, ad = as = 2.65 um2, pd = ps = 20.53 um; body and junction currents.

The hand calculation is arithmetic on the card's numbers, done with python3 as a calculator; every input and step is on this page.

ngspice runs: 32 by signoff sim, 45 by three signoff runs, 3 probes; one operating point each.

## 7. Not run

- Mismatch: the rows have no samples.
- Resistance extraction of the cell: the met1 strips and contacts are not in the figures.
- The other sign-off groups (lock, drc, lvs, pex, lef, rebuilt, goals, faults): run A was --only spec.
- Ron away from |VDS| = 50 mV, or with the gate below {vdd}.
- The hand calculation at the ss, ff, sf and fs corners.
