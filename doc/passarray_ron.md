# passarray: pass array on shared diffusion

The pass array is N pass_finger cells (sky130_fd_pr__pfet_g5v0d10v5, W = 10 um
in the library, L = 0.5 um) in one row, every other finger mirrored, so that
neighbours share a source or a drain strip. It sits in an n-tap ring on the
body B and a p-tap ring on VSS, both drawn by ring::around. The library sizes
are passarray_16, passarray_32 and passarray_64, and passarray_60, the LDO's
size read from sizing/sizes.tcl (doc/pass_width.md), from
`passarray::build N 10` (layout/library/tile_passarray.tcl). N must be even,
from 2 to 256.

## 1. Construction

The fingers are placed at a pitch of 0.78 um, the distance from a finger's
source strip centre to its drain strip centre, read from the finger's saved
.mag by rostercells::cell_frame. A shared strip is 0.28 um wide between the
two gates (licon.11, the contact, licon.11). Drain strips end the row, so
every source strip is shared, because the body bias forward-biases the source
junction. The end strips are the finger's own, 0.265 um wide.

Each finger keeps its own n+ body tap above its diffusion. Its two tap
contacts stay between its own strip centres, so they keep licon.2 from a
neighbour's. The tap strips join into one, and the core's met1 body strip runs
out to the core's drawn edges, where ring::around straps it to the n ring.

Every strip carries the finger's met1 strip, a via1 column along it and a met2
strap 0.64 um wide over it. The straps land by via2 on two met3 buses laid
over the fingers: the source bus over the lower half (from the gate strip to
0.2 um below the middle of the strips) and the drain bus over the upper half
(up to the body strip), 0.4 um apart (met3.3d). No wiring lies outside the
fingers' own well, so the well is no larger than the fingers and their taps
need.

The ports of the array are listed in the table below.

| port | layer | what |
|---|---|---|
| D | met3 | drain bus, upper half of the fingers |
| G | met1 | gate strip below the fingers |
| S | met3 | source bus, lower half of the fingers |
| B | met1 | body strip above the fingers, strapped to the n ring |
| VSS | met1 | the p ring, labelled at two corners, touching no device |

## 2. Current limits

passarray::build sizes every cut, strap and bus for the load current IMAX
(-imax, default 10 mA) by the kit's DC average limits (technology LEF
sky130_fd_sc_hd__nom.tlef, Tj 90 C) with a margin of 2, and refuses an array
that falls short, naming the limit. A refused array leaves no file behind.
A source column and an inner drain column carry two fingers' current,
2 IMAX / N. A strap carries only what its column collects beyond its own
via2, because the contacts are spread evenly along the strip. At W = 10 um
that is 0.526 of the column's current.

Each limit and its use in passarray_16 at 10 mA are listed in the table below.

| item | kit limit | a column or bus holds | needed at N = 16, 10 mA |
|---|---|---|---|
| mcon | 0.36 mA a cut | 27 cuts (the finger's) | 7 |
| via1 | 0.29 mA a cut | 31 cuts | 9 |
| via2 | 0.48 mA a cut | 12 cuts | 6 |
| met2 strap | 2.8 mA/um | 0.64 um, 0.896 mA with the margin | 0.657 mA |
| met3 bus | 6.8 mA/um | 5.235 um (S), 5.39 um (D) | 2.945 um |

At 10 mA the strap sets the least array at N = 12, and the bus sets the least
width at W = 5.42 um for N = 16. With today's finger, via2 runs short before
via1 or mcon at every W and N, so those two checks cannot fail now.
They stay because the mcon count is read from the finger and would fall with
it. tests/test_tile_args.tcl holds a case on each side of the strap, bus and
via2 limits, of N, of W and of the odd count.

## 3. Area and junction

Area is the drawn bounding box of each cell, per um of gate width (N x 10 um).
The core is the fingers, taps and wiring, without rings. The kit's device is
sky130::sky130_fd_pr__pfet_g5v0d10v5_draw with its own defaults and w 10,
l 0.5, nf N, drawn by tools/bench_passarray_draw.tcl as a yardstick only. It
holds one n-tap guard ring. Before is the library at 8d01e78 (fingers on their
own diffusion at 1.33 um, met2 buses above and below).

The areas of runs C (after) and D (before) are listed in the table below, in
um2 per um.

| N | core, before | core, after | kit device | after / kit | with rings, before | with rings, after |
|---|---|---|---|---|---|---|
| 16 | 3.5145 | 0.9810 | 1.2103 | 0.81 | 5.9117 | 2.4490 |
| 32 | 3.4617 | 0.9376 | 1.1174 | 0.84 | 5.0071 | 1.9302 |
| 64 | 3.4352 | 0.9159 | 1.0710 | 0.86 | 4.7599 | 1.6709 |

The target, the core within 1.2 times the kit's area per um, is met at every
size (0.81 to 0.86). Before, the core took 2.9 to 3.2 times the kit's area.
With both rings the array takes 2.02, 1.73 and 1.56 times the kit's device,
because it has two rings (R17) against the kit's one.

Abutment boxes measure differently. The core's box (FIXED_BBOX, the drawn box
grown by half of the worst spacing to a foreign cell, nwell.8 among them) is
1.3082, 1.1743 and 1.1074 um2/um. The kit's generator writes a box inside its
own n-well, 1.0502, 0.9999 and 0.9747 um2/um. Box to box the ratio is 1.25,
1.17 and 1.14. The core's box against the kit's drawn area is 1.08, 1.05 and
1.03.

Junction area and perimeter follow Magic's extraction: a strip's whole
outline, the gate edge too, with a strip between two gates split evenly
between them. The kit's strips are separate nets, so the tool colours them
along the row and calls the side without the end strips the source. The
figures of runs C and D per finger are listed in the table below.

| layout | source area | source perimeter | drain area | drain perimeter |
|---|---|---|---|---|
| before, every N | 2.65 um2 | 20.53 um | 2.65 um2 | 20.53 um |
| after, N = 16 | 1.40 um2 | 10.28 um | 1.5562 um2 | 11.561 um |
| after, N = 32 | 1.40 um2 | 10.28 um | 1.4781 um2 | 10.921 um |
| after, N = 64 | 1.40 um2 | 10.28 um | 1.4391 um2 | 10.600 um |
| kit, N = 16 | 1.45 um2 | 10.29 um | 1.6312 um2 | 11.576 um |
| kit, N = 32 | 1.45 um2 | 10.29 um | 1.5406 um2 | 10.933 um |
| kit, N = 64 | 1.45 um2 | 10.29 um | 1.4953 um2 | 10.612 um |

The source junction of a finger falls by 47% in area and 50% in perimeter, to
within 4% of the kit's device, whose strips are 0.29 um wide.

## 4. Junction geometry in the schematics

cells/pass_schematics.tcl types out cells/pass_finger.spice,
pass_finger_w0p42.spice and passarray_{16,32,64}.spice from the drawn layout
in build/mag (run it after `make layout`). It flattens each cell's diffusion
and gates, finds each finger's strips by its D and S labels and gives each
finger one device line with its own as, ad, ps and pd. No line uses m.

The devices of the array schematics are listed in the table below.

| fingers | as | ps | ad | pd | count |
|---|---|---|---|---|---|
| the two at the ends | 1.4 | 10.28 | 2.65 | 20.53 | 2 |
| every other | 1.4 | 10.28 | 1.4 | 10.28 | N - 2 |

pass_finger has as = ad = 2.65 um2 and ps = pd = 20.53 um, and
pass_finger_w0p42 has 0.1113 um2 and 1.37 um.
Run E compared them once with Magic's extraction of the drawn cells. Every
device's W, L, source and drain geometry agrees exactly, as a set, in all five
cells, and so do the totals a net (passarray_64: source 89.6 um2 and
657.92 um, drain 92.1 um2 and 678.42 um).

## 5. On-resistance

The bench, benches/passarray_ron.sp, holds the three sizes at pass_finger_ron's
conditions: source at {vdd} = 3.3 V, gate at 0 V, each drain 50 mV below the
source, body at the source, VSS at 0 V. Ron = |VDS| / |I(drain)|, port to
port, on the extracted netlists with parasitics rc, so the contacts, straps
and buses are in the figure.

The figures at tt 27 C are listed in the table below, beside pass_finger_ron's
688.19 Ohm (run B) divided by N by hand.

| cell | before (run D2) | after (run B) | finger / N | after / (finger / N) | after / before |
|---|---|---|---|---|---|
| passarray_16 | 46.096 Ohm | 48.480 Ohm | 43.012 Ohm | 1.127 | 1.052 |
| passarray_32 | 23.143 Ohm | 24.311 Ohm | 21.506 Ohm | 1.130 | 1.050 |
| passarray_64 | 11.760 Ohm | 12.223 Ohm | 10.753 Ohm | 1.137 | 1.039 |

On the schematics, with no wiring, the bench gives 43.0118, 21.5059 and
10.753 Ohm (run S1), finger / N to 0.001%, so the whole difference is the
extracted wiring.

The bench now holds passarray_60 as well. Its figure at tt 27 C (run R60) is
listed in the table below.

| cell | after (run R60) | finger / N | after / (finger / N) |
|---|---|---|---|
| passarray_60 | 13.027 Ohm | 11.470 Ohm | 1.136 |

Probe P1 splits that wiring into its parts, listed in the table below for
after (run B's extraction) and before (run D2's).

| part | 16, before | 16, after | 32, before | 32, after | 64, before | 64, after |
|---|---|---|---|---|---|---|
| licon | 2.514 | 4.863 | 1.257 | 2.473 | 0.6286 | 1.2467 |
| diffusion | 0.334 | 0.334 | 0.167 | 0.167 | 0.0836 | 0.0836 |
| metal | 0.253 | 0.295 | 0.222 | 0.178 | 0.299 | 0.147 |
| wiring (P1) | 3.102 | 5.496 | 1.646 | 2.819 | 1.012 | 1.477 |
| array - finger / N | 3.084 | 5.468 | 1.637 | 2.805 | 1.007 | 1.470 |

All in Ohm. P1 puts 688.19 Ohm in place of each channel, so its sum is
linear. It lies within 0.6% of the simulated difference.

The contacts explain the rise. A shared strip's 29 contacts now serve two
fingers, so each finger has half as many. A column of 29 contacts is
585 Ohm / 29 = 20.17 Ohm (sky130A.tech `contact mvpdc 585000` mOhm). Its N/2
source columns each carry two fingers' current, and of its N/2 + 1 drain
columns the two at the ends carry one. By hand the contacts come to
(4N - 2) x 20.17 Ohm / N^2: 4.885, 2.482 and 1.251 Ohm, against P1's 4.863,
2.473 and 1.247 Ohm. Before they were 2 x 20.17 Ohm / N.

The diffusion part is Magic's own, 2.67 Ohm a device terminal, as before.
The met3 buses are small. Fed at the label's centre, with the current spread
evenly along a bus of length Lb = 0.78 um x N + 0.64 um, both buses come to
0.047 Ohm/sq x Lb / 12 x (1 / 5.235 um + 1 / 5.39 um): 0.019, 0.038 and
0.075 Ohm. The met2 buses of before were 0.064 Ohm at 16 fingers and
0.252 Ohm at 64 (probe P1 of the earlier version of this page, with 290 nm
straps). The rest of the metal part (li, mcon, met1, via1, the straps,
via2) is about 4.5 Ohm / N. Magic's resistance netlist names no layer, so P1
does not split the buses out.

The contacts may be counted twice. The model card already holds rsh x nrs =
21.35 Ohm a side (doc/pass_finger_ron.md, step 3), and the extraction adds the
contacts on top. They are now 10.0% (16) to 10.2% (64) of Ron, so if the
card's rsh already holds them the extracted Ron is high by up to that.

## 6. All 15 corners

The 15 corners of run B are listed in the table below. Difference: array -
pass_finger Ron / N at the same corner, both from run B.

| corner | ron_16_ohm | difference | ron_32_ohm | difference | ron_64_ohm | difference |
|---|---|---|---|---|---|---|
| tt_27 | 48.480 | 5.468 | 24.311 | 2.805 | 12.223 | 1.470 |
| tt_m40 | 40.488 | 5.459 | 20.314 | 2.800 | 10.225 | 1.467 |
| tt_125 | 59.348 | 5.477 | 29.744 | 2.809 | 14.940 | 1.472 |
| ss_m40 | 42.292 | 5.459 | 21.217 | 2.800 | 10.676 | 1.468 |
| ss_27 | 50.752 | 5.469 | 25.446 | 2.805 | 12.791 | 1.470 |
| ss_125 | 62.180 | 5.477 | 31.161 | 2.809 | 15.648 | 1.472 |
| ff_m40 | 38.779 | 5.459 | 19.460 | 2.800 | 9.7974 | 1.467 |
| ff_27 | 46.318 | 5.468 | 23.230 | 2.804 | 11.682 | 1.470 |
| ff_125 | 56.633 | 5.477 | 28.387 | 2.809 | 14.261 | 1.472 |
| sf_m40 | 42.106 | 5.459 | 21.124 | 2.800 | 10.629 | 1.467 |
| sf_27 | 50.442 | 5.469 | 25.292 | 2.805 | 12.713 | 1.470 |
| sf_125 | 61.696 | 5.478 | 30.918 | 2.809 | 15.527 | 1.472 |
| fs_m40 | 39.009 | 5.459 | 19.575 | 2.800 | 9.8550 | 1.467 |
| fs_27 | 46.677 | 5.468 | 23.409 | 2.804 | 11.772 | 1.470 |
| fs_125 | 57.174 | 5.477 | 28.657 | 2.809 | 14.396 | 1.472 |

All in Ohm. Against before (run D2) at the same corner the array is 3.1% to
6.5% higher.

The 15 corners of passarray_60 (run R60) are listed in the table below, with
the difference to pass_finger's Ron / 60 at the same corner (run S60).

| corner | ron_60_ohm | difference |
|---|---|---|
| tt_27 | 13.027 | 1.557 |
| tt_m40 | 10.896 | 1.555 |
| tt_125 | 15.925 | 1.560 |
| ss_m40 | 11.377 | 1.555 |
| ss_27 | 13.633 | 1.557 |
| ss_125 | 16.680 | 1.560 |
| ff_m40 | 10.440 | 1.555 |
| ff_27 | 12.451 | 1.557 |
| ff_125 | 15.201 | 1.559 |
| sf_m40 | 11.327 | 1.555 |
| sf_27 | 13.550 | 1.557 |
| sf_125 | 16.551 | 1.560 |
| fs_m40 | 10.502 | 1.555 |
| fs_27 | 12.546 | 1.557 |
| fs_125 | 15.345 | 1.559 |

All in Ohm. The difference is the same at every corner to 0.4%, because the
extraction is one, at Magic's nominal values, with no temperature coefficient
and no res corner on the wiring.

## 7. Bounds

The rows in signoff/library/passarray.toml check ron_16_ohm, ron_32_ohm and
ron_64_ohm at every corner, on the extracted netlists (rc). Their bounds were
derived from the separate-diffusion array's 15-corner spread (signoff sim,
2026-12-24, after the straps were widened, repeated as run D2) widened by 10%
and rounded outward to 3 significant figures. Every bound still holds for the
shared-diffusion array, so none is changed.

The bounds and the margins left by run B are listed in the table below.

| row | min | max | run B spread | below max |
|---|---|---|---|---|
| passarray_16_ron | 32.7 Ohm | 65.8 Ohm | 38.779 to 62.180 Ohm | 5.8% |
| passarray_32_ron | 16.4 Ohm | 33.0 Ohm | 19.460 to 31.161 Ohm | 5.9% |
| passarray_64_ron | 8.40 Ohm | 16.8 Ohm | 9.7974 to 15.648 Ohm | 7.4% |
| passarray_60_ron | 9.39 Ohm | 18.4 Ohm | 10.4401 to 16.6804 Ohm (run R60) | 9.3% |

passarray_60's bounds are its own spread in run R60, widened by 10% and
rounded outward to 3 significant figures.

A factor of 2 still fails at every corner both ways. Half the fingers gives at
least 77.6, 38.9 and 19.6 Ohm (max 65.8, 33.0, 16.8). Twice the fingers gives
at most 31.1, 15.6 and 7.82 Ohm (min 32.7, 16.4, 8.40).

## 8. Drawing time

tools/bench_passarray_draw.tcl also times a 100-finger array of 10 um and the
kit's generator at nf 100, each with its save. It is a benchmark, not a test.
On this machine (nproc 8, load average 7.4 with other sessions running) run C
gave 3500 ms for `passarray::build 100 10` and 395 ms for the kit's generator.
Run D gave 2422 ms for the array of 8d01e78 under the same load. Most of the
tiler's time is ring::around reading the core's met1 through every finger's
.mag (1.17 s of 1.59 s in probe P2, a build before abutment boxes were
written).

## 9. Runs

Run B, the figures after, the corner table and the rows:
`signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24
07:02:48 to 07:03:41 UTC, signoff 1.6c, ngspice-45, all 15 corners, after
`make layout` and `tclsh cells/pass_schematics.tcl`. Inputs:
benches/passarray_ron.sp sha256 e2198579..., pass_finger_ron.sp 250186f3...,
build/mag/passarray_16.mag 520eb352..., passarray_32.mag b37b3545...,
passarray_64.mag 35b3562c..., pass_finger.mag ba2fa396... Verdict PARTIAL
(--only). drc, lvs and pex pass for pass_finger, pass_finger_w0p42 and the
three arrays (pex with 504, 1243 and 3121 resistors of wiring), and spec
passes 31 of 31 rows, each pass array row at 15 of 15 corners. lvs stands
OPEN on the six guard pieces only (their row in signoff/pending).

Runs of passarray_60, after `make layout` and `tclsh cells/pass_schematics.tcl`
with sizing/sizes.tcl at 60 fingers:
- R60, 10:03:04: `signoff sim signoff/library.toml passarray_ron`, 15 corners, before its row was written.
- S60, 10:03:38 to 10:06:36: `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`. drc, lvs and pex pass for passarray_60 (2866 resistors of wiring), and spec passes 32 of 32 rows, passarray_60_ron at 15 of 15 corners, 10.4401 to 16.68 Ohm.

Other runs, same date, in /work/main unless named:
- S1, 07:03:47: `signoff sim signoff/library.toml passarray_ron --corner tt_27 --schematic`.
- S2, 07:03:48: `signoff sim signoff/library.toml pass_finger_ron --corner tt_27 --schematic`: 688.19 and 657.24 Ohm.
- S3, 07:03:49: `signoff sim signoff/library.toml passarray_ron --corner tt_27`: the values of run B.
- P1, 07:03:44: `tclsh tools/passarray_wiring_split.tcl N 688.19` for N = 16, 32 and 64 on run B's extraction.
- E, 07:04:06: `signoff extract signoff/library.toml pass_finger pass_finger_w0p42 passarray_16 passarray_32 passarray_64`, compared with the schematics by a python3 scratch script (not kept).
- C, 07:04:17: `timeout 600 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/bench_passarray_draw.tcl`.
- D, 07:04:29: the same tool in a copy of 8d01e78 (`git archive HEAD`, `make layout`), the tool copied in.
- D2, in that copy: `signoff run signoff/library.toml --only pex` (07:04:44), `signoff sim signoff/library.toml passarray_ron` (07:05:05, 15 corners, 46.0961, 23.1426 and 11.7596 Ohm at tt_27), and P1 on its extraction (07:05:30).
- P2: a scratch Magic script timing ring::around and finish inside one `passarray::build 100 10`, before abutment boxes were written (not kept).

The hand figures are arithmetic on the values named on this page, done with
python3 as a calculator. ngspice runs: 30 by run B (2 benches, 15 corners),
3 by S1 to S3, 15 by D2, 6 by the two P1 probes, one operating point each.

## 10. Not run

- Mismatch: the rows have no samples.
- Forward body bias on the arrays, and the junction leakage with the new
  areas: only pass_finger has a ron_fbb_ohm row.
- Ron away from |VDS| = 50 mV, with the gate above 0 V, or at 10 mA.
- A second extraction at the res corners or with temperature coefficients on
  the wiring.
- The other sign-off groups (lock, lef, rebuilt, goals, faults): run B was
  --only drc,lvs,pex,spec.
- KLayout's DRC of the arrays outside the library sizes. The argument tests
  only draw them, and Magic's DRC of four of their cores (N = 2, 4, 16 and 256
  at W = 1.14 to 10 um) was a scratch check.
