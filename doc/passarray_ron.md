# passarray: on-resistance

Revision, 2026-12-24, after run A below.
Run A found that the 290 nm met2 straps could not carry 10 mA at 4 or 16 fingers.
passarray::build now shares the pitch evenly between the two straps of a finger (525 nm each) and refuses an array whose straps or vias cannot carry its current (-imax, default 10 mA): at 10 mA that is N >= 14.
The library sizes are now 16, 32 and 64 fingers; passarray_4 is gone.
The sections after this one are run A's, with 290 nm straps and the sizes 4, 16 and 64; they stand as the record of the comparison.
The figures of the current rows:

| cell | Ron, array, tt 27 C | pass_finger Ron / N | array / (finger / N) | 15 corners |
|---|---|---|---|---|
| passarray_16 | 46.096 Ohm | 43.012 Ohm | 1.072 | 36.399 to 59.792 Ohm |
| passarray_32 | 23.143 Ohm | 21.506 Ohm | 1.076 | 18.294 to 29.991 Ohm |
| passarray_64 | 11.760 Ohm | 10.753 Ohm | 1.094 | 9.3347 to 15.184 Ohm |

Array: `signoff sim signoff/library.toml passarray_ron`, 2026-12-24, extracted netlists (rc), after the strap change.
Finger: pass_finger_ron at tt_27, 688.19 Ohm, divided by N by hand.
The wider straps moved Ron by under 0.2%: the straps were 0.2% of it (table below).

## Run A (290 nm straps)

The cells: passarray_4, passarray_16 and passarray_64, from `passarray::build N 10`.
Each is N pass_finger instances (pfet_g5v0d10v5, W = 10 um, L = 0.5 um) with met2 source and drain buses, an n-tap ring on B and a p-tap ring on VSS.
Extraction: parasitics = "rc" (signoff/library/passarray.toml), so the wiring's resistance is in the netlist.
The bench: benches/passarray_ron.sp, one operating point a corner for the three sizes.
Source at {vdd} = 3.3 V, gate at 0 V, each drain at {vdd} - 50 mV from its own source, body at the source, VSS at 0 V.
So |VGS| = 3.3 V and |VDS| = 50 mV at every corner: the conditions of pass_finger_ron.
Ron = |VDS| / |I(drain)|, port to port: fingers, contacts, straps and buses.
The deck prints one figure a size, ron_4_ohm, ron_16_ohm and ron_64_ohm: one deck instantiates all three cells, so the names must differ.

## Figures at tt 27 C

| cell | Ron, array | pass_finger Ron / N | difference | array / (finger / N) |
|---|---|---|---|---|
| passarray_4 | 184.385 Ohm | 172.0475 Ohm | 12.338 Ohm | 1.072 |
| passarray_16 | 46.1556 Ohm | 43.0119 Ohm | 3.144 Ohm | 1.073 |
| passarray_64 | 11.7745 Ohm | 10.7530 Ohm | 1.0215 Ohm | 1.095 |

Array: run A, corner tt_27, extracted netlists (rc).
Finger: pass_finger_ron's ron_ohm, 688.19 Ohm, run S2, corner tt_27, extracted netlist (c); divided by N by hand.
On the schematics (m = N, no wiring) the bench gives 172.047, 43.0118 and 10.753 Ohm (run S3): finger / N to 0.001%.
So the whole difference is the extracted wiring.

## The difference: what it is made of

The difference is not the bus alone.
It holds four parts, each split out of run A's extraction by the probe P1 (below):

| part | passarray_4 | passarray_16 | passarray_64 |
|---|---|---|---|
| licon: the diffusion contacts | 10.057 Ohm | 2.514 Ohm | 0.6286 Ohm |
| diffusion: device terminal to its contacts | 1.337 Ohm | 0.334 Ohm | 0.0836 Ohm |
| strap: li, mcon, met1, via1, met2 strap | 1.001 Ohm | 0.249 Ohm | 0.0623 Ohm |
| bus: the met2 source and drain buses | 0.0121 Ohm | 0.0637 Ohm | 0.2517 Ohm |
| wiring in all (P1) | 12.408 Ohm | 3.162 Ohm | 1.027 Ohm |
| difference (run A - run S2 / N) | 12.338 Ohm | 3.144 Ohm | 1.0215 Ohm |

P1 puts a 688.19 Ohm resistor in place of each channel, so its wiring sum is linear; it lies within 0.6% of the simulated difference.
The first three parts belong to the fingers and fall as 1/N.
The bus grows with the array's length.
At 4 and 16 fingers the contacts dominate; at 64 the bus is 25% of the wiring.

## Bus resistance

By hand, from the drawn bus and the kit's values:
- met2 sheet resistance 0.125 Ohm/sq (Magic's sky130A.tech, extract section, `resist (allm2)/metal2 125` mOhm/sq; the technology LEF sky130_fd_sc_hd__nom.tlef gives RPERSQ 0.125).
- via1 4.5 Ohm a via (sky130A.tech `contact m2c 4500` mOhm; the LEF gives RESISTANCE 4.50).
- Bus width Wb = 7.145 um (passarray.tcl: 2 x 10 mA / 2.8 mA/um, up to the 5 nm grid).
- Bus length Lb = (N - 1) x 1.33 um + 1.07 um, from the first source strip to the last drain strip: 5.06, 21.02 and 84.86 um.
- The port sits at the bus's centre: Magic's resistance extraction places it at the label's centre (flat.res.ext of run A: (42.41, -4.17) um for passarray_64's S, the centre of its bus).
- The fingers draw equal currents spread along the bus. Fed at its centre, each half carries I/2 falling to 0 over Lb/2. The mean drop at the fingers is I x 0.125 Ohm x Lb / (12 Wb).
- Two buses, source and drain: R_bus = 0.125 Ohm x Lb / (6 Wb).

| cell | R_bus by hand | R_bus in the extraction (P1) | extraction / hand |
|---|---|---|---|
| passarray_4 | 0.0148 Ohm | 0.0121 Ohm | 0.82 |
| passarray_16 | 0.0613 Ohm | 0.0637 Ohm | 1.04 |
| passarray_64 | 0.2474 Ohm | 0.2517 Ohm | 1.02 |

The 1-D hand figure leaves out the spread across the bus's 7.145 um width; at 4 fingers the bus is shorter than it is wide.

By difference of the simulations alone, at 64 fingers:
- the fingers' share of the difference at N = 4 is 4 x 12.338 Ohm = 49.35 Ohm a finger (its bus, 0.012 Ohm, is left in);
- at N = 64 that share is 49.35 / 64 = 0.771 Ohm;
- the rest of the 1.0215 Ohm difference is the bus: 0.250 Ohm.

So the bus of passarray_64 is 0.247 Ohm by hand, 0.250 Ohm by difference and 0.252 Ohm in the extraction.
The via1 share is small: 31 vias a strap give 4.5 / 31 = 0.145 Ohm a strap, 0.290 Ohm a finger, 0.0045 Ohm over 64 fingers.

## The fingers' wiring, by hand

Per strap of one finger (W = 10 um), from the kit's values and the drawn counts:
- licon to p+ diffusion: 585 Ohm a contact (sky130A.tech `contact mvpdc 585000` mOhm); 29 contacts; 20.17 Ohm.
- mcon: 9.3 Ohm a contact (sky130A.tech 9300 mOhm; LEF 9.30); 27 contacts; 0.344 Ohm.
- via1: 4.5 Ohm a via; 31 vias; 0.145 Ohm.
- met1 strip and met2 strap in parallel along the 10 um strip, 0.29 um each, current fed along it and taken out at one end: 0.0625 Ohm/sq x 34.5 sq / 3 = 0.718 Ohm.
- met2 stub to the bus: 0.6 um (source) and 0.74 um (drain), 0.29 um wide: 0.259 and 0.319 Ohm.

| part, over N | hand, 4 | P1, 4 | hand, 64 | P1, 64 |
|---|---|---|---|---|
| licon (2 x 20.17 Ohm a finger) | 10.086 Ohm | 10.057 Ohm | 0.6303 Ohm | 0.6286 Ohm |
| strap (2.99 Ohm a finger) | 0.748 Ohm | 1.001 Ohm | 0.0468 Ohm | 0.0623 Ohm |

The strap by hand is 25% low: it leaves out the li between each licon and its nearest mcon (the two pitches, 0.34 and 0.36 um, do not line up).
The diffusion part is Magic's own: it joins each device terminal to its contact column through 0.14 um of diffusion at 191 Ohm/sq over 10 um, 2.67 Ohm a side.

The contacts may be counted twice.
The model card already holds a source and drain series resistance: rsh x nrs = 1525.1 Ohm/sq x 0.014 sq = 21.35 Ohm a side (doc/pass_finger_ron.md, step 3).
The extraction adds licon and diffusion, 22.84 Ohm a side, on top.
If the card's rsh already holds the contacts, the extracted Ron is high by 6.2% (passarray_4) to 6.0% (passarray_64).
This page does not settle it: the kit's SPICE resistor parameters (continuous/parameters_res_nom.spice) hold sw_rcn, 182 Ohm, and sw_rcp1, 145 Ohm, and no licon-to-p+ value to compare with.

## All 15 corners

From run A, extracted netlists (build/signoff/library/spec/values.csv). Difference: array - pass_finger Ron / N at the same corner (run S2).

| corner | ron_4_ohm | difference | ron_16_ohm | difference | ron_64_ohm | difference |
|---|---|---|---|---|---|---|
| tt_27 | 184.385 | 12.34 | 46.1556 | 3.144 | 11.7745 | 1.022 |
| tt_m40 | 152.433 | 12.32 | 38.1674 | 3.138 | 9.77685 | 1.020 |
| tt_125 | 227.841 | 12.36 | 57.0195 | 3.149 | 14.491 | 1.023 |
| ss_m40 | 159.65 | 12.32 | 39.9717 | 3.139 | 10.228 | 1.020 |
| ss_27 | 193.472 | 12.34 | 48.4273 | 3.144 | 12.3424 | 1.022 |
| ss_125 | 239.17 | 12.36 | 59.8518 | 3.149 | 15.1991 | 1.023 |
| ff_m40 | 145.597 | 12.32 | 36.4585 | 3.138 | 9.34957 | 1.020 |
| ff_27 | 175.738 | 12.34 | 43.9939 | 3.144 | 11.234 | 1.021 |
| ff_125 | 216.983 | 12.36 | 54.3051 | 3.149 | 13.8123 | 1.023 |
| sf_m40 | 158.904 | 12.32 | 39.7852 | 3.138 | 10.1814 | 1.020 |
| sf_27 | 192.233 | 12.34 | 48.1174 | 3.144 | 12.265 | 1.022 |
| sf_125 | 237.231 | 12.36 | 59.3672 | 3.149 | 15.0779 | 1.023 |
| fs_m40 | 146.518 | 12.32 | 36.6887 | 3.138 | 9.40714 | 1.020 |
| fs_27 | 177.172 | 12.34 | 44.3524 | 3.144 | 11.3236 | 1.021 |
| fs_125 | 219.144 | 12.36 | 54.8455 | 3.149 | 13.9474 | 1.023 |

All in Ohm.
ron_4_ohm: 145.597 Ohm (ff_m40) to 239.17 Ohm (ss_125).
ron_16_ohm: 36.4585 Ohm (ff_m40) to 59.8518 Ohm (ss_125).
ron_64_ohm: 9.34957 Ohm (ff_m40) to 15.1991 Ohm (ss_125).
The spread follows the finger's: temperature sets most of it, process about 5% either way.
The difference is the same at every corner to 0.3%: the extraction is one, at Magic's nominal values.
Its resistors carry no temperature coefficient and do not follow the res = high and low corners.

## Bounds

Rows in signoff/library/passarray.toml, at every corner, on the extracted netlists (rc).
Each bound is the 15-corner extreme of run A widened by 10%, rounded outward to 3 significant figures.

| row | figure | min | max |
|---|---|---|---|
| passarray_4_ron | ron_4_ohm | 131 Ohm (0.9 x 145.597) | 264 Ohm (1.1 x 239.17) |
| passarray_16_ron | ron_16_ohm | 32.8 Ohm (0.9 x 36.4585) | 65.9 Ohm (1.1 x 59.8518) |
| passarray_64_ron | ron_64_ohm | 8.41 Ohm (0.9 x 9.34957) | 16.8 Ohm (1.1 x 15.1991) |

Why 10%:
- The wiring does not follow temperature. The kit's met2 tc1 is 3.16e-3 /K (models_resistors.spice); on the metal share of passarray_64 (bus and strap, 0.31 Ohm) that is +0.1 Ohm at 125 C, +0.6% of Ron.
- The wiring does not follow the res corner. At res = high the kit raises met2 to 0.143 Ohm/sq and via1 to 11.85 Ohm: under +0.5% of Ron.
- The contacts may be counted twice (above): up to 6.2% high.
- Model and simulator releases move a figure like this by a few percent.
- A factor of 2 still fails, at every corner and both ways: half the fingers gives about 2 x 145.597 = 291 Ohm at 4 fingers (max 264), 72.9 Ohm at 16 (max 65.9), 18.7 Ohm at 64 (max 16.8); twice the fingers gives about 119.6, 29.9 and 7.60 Ohm at most (min 131, 32.8, 8.41). A doubled L fails the same way.

## Straps and current density

A strap, 0.29 um of met2, carries one finger's share of the load from its strip to the bus.
The kit's limit (technology LEF, met2 DCCURRENTDENSITY AVERAGE 2.8 mA/um at Tj 90 C) is 0.81 mA on 0.29 um; with passarray.tcl's margin of 2, 0.41 mA.
At 10 mA a strap carries 2.5 mA in passarray_4, 0.63 mA in passarray_16 and 0.16 mA in passarray_64.
passarray::build checks the via1 count on each strap for 10 mA; it does not check the strap's width.
The 10 mA rule on the straps holds from N = 13 fingers at the kit's limit, from N = 25 with the margin of 2.

## Runs

Run A, the corner table, the array figures and the rows:
`signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24 04:48:46 UTC, signoff 1.6c, ngspice-45, all 15 corners.
Inputs: benches/passarray_ron.sp sha256 3a75c26e..., build/mag/passarray_4.mag 29128544..., passarray_16.mag 574bea5f..., passarray_64.mag d1ee90ac... (from `make layout`, 04:42 UTC).
Verdict PARTIAL (--only). spec: PASS, 6 of 6 rows, each met at 15 of 15 corners.
drc, lvs, pex: passarray_4, passarray_16 and passarray_64 pass; pex with 62, 488 and 2726 resistors of wiring.
The groups stand OPEN on other cells, all on signoff/pending (mim_unit, xres_segment, guard pieces, mirror, centroid, ladder).

Other runs, same date:
- S1: `signoff sim signoff/library.toml passarray_ron`, 04:45:59 UTC, 15 corners, extracted: the same values as run A.
- S2: `signoff sim signoff/library.toml pass_finger_ron`, right after S1, 15 corners, extracted: ron_ohm 688.19 Ohm at tt_27, the values of doc/pass_finger_ron.md.
- S3: `signoff sim signoff/library.toml passarray_ron --corner tt_27 --schematic`, 04:49:54 UTC: 172.047, 43.0118 and 10.753 Ohm.
- Before the rows were written: `signoff run signoff/library.toml --only drc,lvs,pex -v`, about 04:44 UTC: the three cells passed drc, lvs and pex (rc).

Probe P1, the split of the wiring, 04:49:43 UTC, on run A's extraction:
`tclsh tools/passarray_wiring_split.tcl N 688.19` for N = 4, 16 and 64.
It reads build/signoff/library/cells/passarray_N/rc (flat.spice, the full network before signoff reduces it, and flat.res.ext for the node positions), puts 688.19 Ohm in place of each channel, drives 1 V from S to D in ngspice (one operating point, one thread), and sums I^2 R over each class of resistor.

The hand figures are arithmetic on the values named on this page, done with python3 as a calculator.

ngspice runs: 30 by run A (2 benches, 15 corners), 1 by an earlier tt_27 trial of passarray_ron, 30 by S1 and S2, 2 by S3 (run twice), 6 by P1 (run twice, same figures); one operating point each.

## Not run

- Mismatch: the rows have no samples.
- Forward body bias on the arrays: only pass_finger has a ron_fbb_ohm row.
- Ron away from |VDS| = 50 mV, with the gate above 0 V, or at 10 mA.
- A second extraction at the res corners or with temperature coefficients on the wiring.
- The hand split at corners other than tt 27 C.
- The other sign-off groups (lock, lef, rebuilt, goals, faults): run A was --only drc,lvs,pex,spec.

## Drawing time

A benchmark, not a test; not in `make test`.
`timeout 600 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/bench_passarray_draw.tcl`
2026-12-24 04:48:19 UTC; this machine: nproc 8, AMD EPYC, x86_64, load average 1.6 (other sessions running); Magic 8.3 revision 629, Tcl 8.6.16.
Both draw a 100-finger pfet_g5v0d10v5 of 1000 um in all, timed with Tcl's `clock milliseconds` (in Magic, `orig_clock milliseconds`: Magic renames Tcl's clock).

| what | time |
|---|---|
| `passarray::build 100 10`: 100 fingers of 10 um, straps with 6200 via1, buses, n-tap and p-tap rings; 8 .mag files written | 597 ms |
| kit generator `sky130::sky130_fd_pr__pfet_g5v0d10v5_draw`, its defaults with w 10, l 0.5, nf 100: painted into one cell | 224 ms |
| the same, with the cell saved | 227 ms |

Ratio, library tiler / kit generator (with save): 597 / 227 = 2.6.
Two more runs right after gave 559 / 231 ms (2.4) and 831 / 234 ms (3.6): the tiler's time moves with the machine's load, the generator's by 3%.

The two do not draw the same thing:
- The kit's cell is 81.3 um x 13.0 um: 100 gates on shared diffusion (0.8 um pitch), one n-tap guard ring, source and drain contacts not joined.
- passarray::build's is 140.8 um x 32.8 um: fingers on their own diffusion (1.33 um pitch), each with its body tap, the met2 straps and buses, two rings.
- A scratch extraction of both cells after the runs (Magic, `extract all` and `ext2spice lvs` on build/bench_draw) gives 100 devices of W = 10 um, L = 0.5 um in each: the kit's as 100 devices with their own source and drain nets, the tiler's as 100 fingers on D, S and the body and gate strips.
The kit's generator was measured here only; the library never uses it.
