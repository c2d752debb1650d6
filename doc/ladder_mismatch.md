# ladder: the divider ratio, its mismatch and its current

The tiler: `ladder::divider SEGMENTS TAPS ?W? ?L? ?NAME?` in lib/rostercells/tile/ladder.tcl.
It puts SEGMENTS equal units of res_xhigh_po in series, with taps at whole unit counts from the bottom.
The library draws two examples (layout/library/tile_ladder.tcl):

| cell | units | W (um) | L a unit (um) | segments a unit | taps | ports | why |
|---|---|---|---|---|---|---|---|
| ladder_5 | 5 | 2.85 | 420 | 3 of 140 um | 2 | TOP BOT T2 SUB | the LDO's divider: 1.5 MOhm, 2.0 uA at 3.0 V, 12 mV budget |
| ladder_10 | 10 | 0.69 | 20 | 1 of 20 um | 2, 5, 8 | TOP BOT T2 T5 T8 SUB | three taps, on both edges; TOP on the lower edge |

The bench: benches/ladder_ratio.sp, one operating point a run.
SENSE = min(3.0 V, VIN) from an ideal regulator, VIN at {vdd}; ladder_5's TOP on SENSE, BOT and SUB at 0.
Figures: ratio = V(T2) / V(TOP); vout_err_mv = V(TOP) (0.4 / ratio - 1), the VOUT error when the loop holds V(T2) at VREF; i_ua, the current into TOP.

## The unit size

The LDO needs 2 uA at 3.0 V: 1.5 MOhm, 300 kOhm a unit.
The budget needs 3 sigma of VOUT within 12 mV, 0.4% of 3.0 V.
By the card, 3 sigma of VOUT / VOUT = 3 x 1.2247 x 4.64% / sqrt(body area in um2) for 5 units at this ratio (doc/xres_segment_res.md).
So the ladder needs at least 1,816 um2 of body.
At 1.5 MOhm the body area is about W x weff x 750 squares: 1,432 um2 at W 1.41 um, 5,972 um2 at W 2.85 um.
So W 2.85 um is the least kit width that meets both.
A unit of W 2.85 um is 419 um long; xres_segment stops at 200 um.
So the tiler cuts a unit longer than 200 um into k = ceil(L / 200 um) equal segments in series: L 420 um is 3 segments of 140 um.
ladder_5 holds 15 x 2.85 x 140 = 5,985 um2 of body (dummies not counted).

## Figures

### Mismatch, tt 27 C, VOUT error in mV

| figure | simulated | hand | simulated / hand |
|---|---|---|---|
| sigma of the ratio, 300 samples (run M) | 0.0711% | 0.0735% | 0.967 |
| 3 sigma of VOUT, 300 samples (run M) | 6.39 mV | 6.61 mV | 0.967 |
| 3 sigma of VOUT, 40 samples (run A, the row) | 5.04 mV | 6.61 mV | 0.762 |
| mean - 3 sigma .. mean + 3 sigma, 300 samples (run M) | -7.86 .. 4.92 mV | -8.04 .. 5.18 mV | |
| mean - 3 sigma .. mean + 3 sigma, 40 samples (run A, the row) | -6.70 .. 3.38 mV | -8.04 .. 5.18 mV | |
| sigma of the current, 300 samples (run M) | 0.0581% | 0.0600% | 0.969 |

The 300-sample figure is the comparison: its sigma has a standard error of 4.1% (1 / sqrt(2 x 299)); 0.967 is within one.
The 40 samples of the row (seeds 1 to 40) read 24% low: their sigma has a standard error of 11.3%, so this is 2.1 standard errors.
The row's margin is therefore read from the hand figure, not the 40 samples: 1.43 + 6.61 = 8.0 mV against 12 mV.
An error of 2 in sigma, in the hand or in the layout, reads 0.5 or 2 against these; half or twice the body area reads 1.41 or 0.71.

### Every corner, no mismatch (run A)

| corner | ratio | vout_err_mv | i_ua | hand ratio | hand i_ua |
|---|---|---|---|---|---|
| tt_27 | 0.400191 | -1.42975 | 1.99636 | 0.400191 | 1.99636 |
| tt_m40 | 0.400191 | -1.42978 | 1.99641 | 0.400191 | 1.99641 |
| tt_125 | 0.400191 | -1.42997 | 1.99667 | 0.400191 | 1.99667 |
| ss_m40 | 0.400191 | -1.42981 | 1.73604 | 0.400191 | 1.73604 |
| ss_27 | 0.400191 | -1.42977 | 1.73600 | 0.400191 | 1.73600 |
| ss_125 | 0.400191 | -1.42999 | 1.73626 | 0.400191 | 1.73626 |
| ff_m40 | 0.400191 | -1.42974 | 2.34866 | 0.400191 | 2.34866 |
| ff_27 | 0.400191 | -1.42971 | 2.34860 | 0.400191 | 2.34860 |
| ff_125 | 0.400191 | -1.42993 | 2.34897 | 0.400191 | 2.34897 |
| sf_m40, fs_m40 | 0.400191 | -1.42978 | 1.99641 | 0.400191 | 1.99641 |
| sf_27, fs_27 | 0.400191 | -1.42975 | 1.99636 | 0.400191 | 1.99636 |
| sf_125, fs_125 | 0.400191 | -1.42997 | 1.99667 | 0.400191 | 1.99667 |

The ratio does not move over the corners: every segment carries the same sheet and head factors.
The current moves with the kit's sheet corner alone (ss 2300, ff 1700 Ohm/sq): -13.0% and +17.6%.
Temperature moves only the heads (ngspice drops the body's tc: doc/xres_segment_res.md): +0.016% at 125 C.
By the card with the body tc, ff 125 C would draw about 2.95 uA (hand: 2.349 uA x 254.26 / 202.2, the simulated and with-tc xres_segment at ff 125 C in doc/xres_segment_res.md).

## Hand calculation

The card: subcircuit sky130_fd_pr__res_xhigh_po in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice.
The kit's sky130_fd_pr__res_xhigh_po_2p85 calls it with w = 2.85.
The same terms as doc/xres_segment_res.md; lengths in um.

Nominal, tt 27 C, one segment (W 2.85, l 140):
- weff = 2.85 - 0.056 = 2.794 um; leff = 140 - 0.0592 = 139.9408 um.
- Body: 2000 x 139.9408 / 2.794 = 100,172.4 Ohm.
- Each head: 188.2 / (2.794 + 1.41) = 44.767 Ohm; at 27 C (tc1 -4.3e-4, tc2 -1.3e-5, tnom 25 C): 44.726 Ohm.
- 15 segments without the substrate term: 1,503,927 Ohm, 1.99478 uA at 3.0 V.

The substrate term: the body is multiplied by f = (1.2 + 0.04126 tanh(0.008697 (-2 V + 39.86))) / 1.213755, V the voltage of the segment's r1.
Magic puts r1 on the lower head of each drawn segment: A of the upright (odd) segments, B of the upside-down (even) ones.
f is 1.0000 for segment 1 (r1 at 0 V) and 0.998505 for segment 15 (r1 at 2.8 V); mean 0.999206.
The 6 segments below T2 average 0.999683, the 9 above 0.998888: the upper part reads lower.
Solved for the node voltages (eight digits in 30 passes): Rt = 1,502,734 Ohm, I = 1.99636 uA, ratio = 0.400191, VOUT error -1.4297 mV.
The V(t1, t2) term: 0.2 V across a segment, factor 1 - 3.6e-7: left out.
ss and ff: rs 2300 and 1700 Ohm/sq, heads x 1.125 and x 0.875 (parameters_res_high.spice, parameters_res_low.spice); sf and fs use the nominal file.

Mismatch, tt 27 C:
- The card: body x (1 + 4.64% x agauss(0, 1, 1) / sqrt(w l mult)), w and l as drawn (the kit's w and l).
- One segment: 4.64% / sqrt(2.85 x 140) = 0.2323% (232.7 Ohm).
- Each head: 6.3% / sqrt(2.85) = 3.73% of 44.7 Ohm = 1.67 Ohm; two a segment add 0.005% to the segment's variance: left out.
- The ratio r = Rb / Rt, Rb the 6 segments below T2, Rt all 15.
  d ln r / d ln Ri = 1/6 - 1/15 = 0.1 below T2, -1/15 above.
  sigma(r) / r = 0.2323% x sqrt(6 x 0.1^2 + 9 x (1/15)^2) = 0.2323% x sqrt(0.1) = 0.0735%.
- The same by units: 0.5477 x sigma(unit) = 0.5477 x 0.2323% / sqrt(3) = 0.0735%.
- VOUT = VREF / r, so sigma(VOUT) / VOUT = sigma(r) / r: 3 sigma = 3 x 0.0735% x 3000 mV = 6.61 mV.
- The current: sigma(Rt) / Rt = 0.2323% / sqrt(15) = 0.0600%.
- mean +- 3 sigma: -1.43 +- 6.61 = -8.04 .. 5.18 mV.

The hand calculation is arithmetic on the card's numbers, done with python3 as a calculator; every input and step is on this page.

## Rows and bounds

In signoff/library/ladder.toml, on the extracted netlist of ladder_5.

| row | figure | bound | where the bound comes from |
|---|---|---|---|
| ladder_5_ratio_mc | vout_err_mv, 40 samples, 3sigma | -12 to 12 mV | the LDO's error budget: divider ratio mismatch 12 mV at 3 sigma |
| ladder_5_ratio | ratio, 15 corners | 0.39974 to 0.40026 | the project's: 2 mV of VOUT, a fifth of the 10 mV "systematic over corners" budget line, for the divider |
| ladder_5_current | i_ua, 15 corners | 1.64 to 2.47 uA | the divider's 2 uA quiescent line at tt; run A's corner spread 1.7360 to 2.3490 uA widened by 5% and rounded outward, as the xres_segment rows |

signoff's statistic "3sigma" judges mean - 3 sigma and mean + 3 sigma of the samples against min and max.
The mean holds the systematic -1.43 mV, so ladder_5_ratio_mc is stricter than the budget line by that much.
The ratio bound: VREF / ratio within 3.0 V +- 2 mV is 0.4 x 3.0 / 3.002 = 0.399734 to 0.4 x 3.0 / 2.998 = 0.400267, rounded inward.
What each row catches:
- ladder_5_ratio_mc: units of W 0.69 um (27 mV, doc/xres_segment_res.md) or W 1.41 um (13.5 mV at 1.5 MOhm, hand).
- ladder_5_ratio: a tap at another count (3 of 5 is 0.6); a doubled substrate term (-2.9 mV).
- ladder_5_current: units of W 1.41 um (1.0 uA); 2 segments a unit for 3 (3.0 uA); a lost unit (2.5 uA).
- The current bound holds only while ngspice drops the body's tc; with it, ff 125 C reads about 2.95 uA and the row is to be set again.

Each signoff run adds 55 ngspice operating points for these rows: ladder_ratio at 15 corners and 40 mismatch samples at tt 27 C.
At about 0.4 s of CPU each, about 22 s of CPU.

## The layout

- Columns side by side at xres_segment_pitch (W + 1.37 um: 4.22 um at W 2.85 um).
- Column 0 and the last column are dummies; columns 1 to SEGMENTS x k are the active segments, BOT at column 1.
- Odd columns stand upright (A below), even ones upside down (placed with orientation v at y = the body length, so both span the same y).
- B of column c meets A of column c + 1 by a met1 bridge, 0.5 um wide, above the pair when c is odd, below when c is even.
  The bridge runs met1.2 (0.14 um) past the end of the next column's tap strip, which runs almost the height of the segment.
- TOP and BOT are taken out to the bridges' edge; each tap Tk is labelled on the bridge after unit k.
- Dummies: each has A and B on its own tap strip, so it is a resistor with both ends on SUB.
  LVS drops it (shorted dummies are dropped), as it drops nmos_unit's dummies; the schematic lists the active segments only and stays the circuit.
  Tied to SUB, a dummy carries no current and sits at the substrate's potential like the ends of the ladder below it.
- SUB: via1 on every column's tap strip over the lower head (4 a strip at W 2.85 um), one met2 strap across the array, labelled SUB.
- ladder_5: 71.7 x 145.3 um, 10,416 um2 (run A, area_um2). ladder_10: 626.5 um2.

LVS compares the tap position: in run W, a schematic with T2 after 9 segments (3 units) for 6 fails ("XR1 ... L=1260 in the schematic and L=840 in the layout").

## Runs

Run A, the corner table, the 40-sample figures and the rows:
`signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24 04:54:28 UTC, signoff 1.6c, ngspice-45, Magic 8.3.629.
drc, lvs and pex pass for ladder_5 and ladder_10; the three rows pass; spec passes (14 of 14 items).
drc, lvs and pex stay open on the mirror and centroid examples (not built: signoff/pending) and lvs on the guard pieces (tool: row).
An earlier run at 04:52:15 UTC, before the documents and a comment in ladder.tcl were written, gave the same values and verdicts.

Run M, mismatch: `signoff sim signoff/library.toml ladder_ratio --corner tt_27 --samples 300`, 2026-12-24 04:53:11 UTC.
Statistics of the 300 runs' logs (build/signoff/library.sim.ladder_ratio/spec/ladder_ratio/tt_27_sample_*/run.log) with python3: mean, sample standard deviation (n - 1).
A scratch copy of the same run at 04:50:57 UTC (build/scratch, not kept) gave the same values.

Run W, wrong tap: `signoff run build/scratch/wrongtap.toml --only lvs`, 2026-12-24 04:50 UTC (build/scratch, not kept): ladder_5 against a schematic with T2 at 3 units fails.

Run S, shapes: `signoff run build/scratch/shapes.toml --only drc -v`, 2026-12-24 04:53 UTC (build/scratch, not kept).
Cells from tests/test_ladder_args.tcl's ok cases: W 5.73 um; W 0.35 um with 2 units; L 200.01 um (2 segments a unit); taps at every count of 5; L 1000 um (5 segments a unit); the default (ladder_5's size). All pass drc.

`tclsh tests/run.tcl`: 176 passed, 0 failed (35 of them tests/test_ladder_args.tcl), 2026-12-24 04:54 UTC.
`make layout` builds ladder_5 and ladder_10 into build/mag, with their segments xres_segment_w2p85_l140 and xres_segment_w0p69_l20.

## Not run

- LVS of the tiler's other shapes (run S is drc only): only ladder_5 and ladder_10 have schematics.
- Characterisation of ladder_10: drc, lvs and pex only; no bench measures it.
- Mismatch at any corner but tt 27 C.
- Gradients across the array: the card's mismatch is random only; a linear gradient across ladder_5's 72 um would move the ratio, and the units are not interleaved.
- Wire resistance: the extraction is "c"; the bridges (0.5 um of met1) and the heads' contacts are not in the figures.
- The ratio at other SENSE voltages; the substrate term scales with it (-1.43 mV at 3.0 V).
- The LDO's loop with this ladder: the pole at the tap (review R5) and the feed-forward mim_unit.
- Noise and the ladder's capacitance to the substrate beyond the extracted 55 fF of wiring.
