# rostercells: review table

One row for each finding of the design review of the plan (R1 to R10): the
finding in a line, the test or run that answers it, the build step that
makes it (the plan's build order), and its state. "Not built" means no part
of the answer exists yet; the item stands on signoff/pending.

| id | finding | answered by | step | state |
|---|---|---|---|---|
| R1 | A plain inverter detector draws 13 to 28 uA and its trip point leaves a 40 mV window over corners. | Starved, VREF-referred detectors; sizing of trip points at 15 corners, both VIN, with 3 sigma mismatch (second review, case 1); row detectors_idle. | 5, 6 | not built; row configured in signoff/ldo.toml, pending |
| R2 | Phase margin read from wrapped phase passes an unstable loop. | Loop meas proc: phase unwrapped upward from 10 Hz, sense and gain checked at 10 Hz, least margin over all crossings; self-tests with a three-pole loop of negative margin, a swapped sign and three crossings. | 6 | not built |
| R3 | The pass device sized at the 300 mV limit has no gate range at VIN 3.3 V. | sizing:pass_width at 150 to 200 mV dropout at the worst corner, with 0.5 V of gate range left; fault pass_half run as soon as the layout exists. | 5, 7 | not built; pending |
| R4 | The error amplifier cannot span the pass gate's range. | Sizing check of both ends of the gate range at all corners (high end VIN 4.5 V, ff 125 C, 100 uA; low end VIN 3.3 V, ss 125 C, 10 mA); DC gain at least 60 dB. | 5 | not built |
| R5 | The divider pole sits near the crossover. | A feed-forward mim_unit across the upper ladder, in the loop bench. | 6 | not built |
| R6 | The start-up bench begins from an impossible state with an ideal sink. | Start-up bench loads VOUT with 30 kOhm and 300 Ohm. | 6 | not built; row startup configured, pending |
| R7 | The iq row cannot see current taken from VREF. | Row vref_load (at most 100 nA from VREF), configured in signoff/ldo.toml. | 6 | row configured; dc bench not built, pending |
| R8 | The undershoot_open fault floats the gates it cuts. | The patch ties the driven gates off; a dc run under the patch is recorded here. | 7 | not built; fault configured, pending |
| R9 | CI time may pass its limit. | Count of ngspice runs and minutes of `make test` recorded by every issue (below). | all | recorded for issue 2 |
| R10 | The output error budget had no margin. | DC gain at least 60 dB at every corner in sizing; 25 mV of the 90 mV left unallocated; rows vout and vout_mc. | 5 | not built |

## R9: runs and minutes of `make test`

Each line is one `make test` on a clean build/ on this machine. The count of
ngspice runs is the count of simulation runs signoff reports in its two runs.

| issue | cores | ngspice runs | minutes of make test |
|---|---|---|---|
| 2 | 8 | 15 (signoff spec: pass_finger_ron at 15 corners; ldo has no bench yet) | 0.12 (7 s, `time make test`, 2026-12-24) |
| 3 | 8 | 45 (pass_finger_ron, mim_unit_cap, xres_segment_res at 15 corners each) | 0.28 (17 s, `time make test` on an empty build/, 2026-12-24) |
| 4 | 8 | 60 (the above and passarray_ron at 15 corners) | 0.50 (30 s, `time make test` on an empty build/, 2026-12-24) |
| 5 | 8 | 225 (the above; ladder_ratio, mirror_ratio, pair_offset at 15 corners and 40 mismatch samples each) | 0.78 (47 s wall, 3.1 min of CPU, `time make test` on an empty build/, 2026-12-24) |

## Characterisation against hand calculation

### pass_finger on-resistance (issue 2)

Bench benches/pass_finger_ron.sp: |VGS| = 3.3 V, |VDS| = 50 mV, W = 10 um,
L = 0.5 um. Full working in doc/pass_finger_ron.md.

| figure, tt 27 C | simulated (extracted) | hand, from the model card | ratio |
|---|---|---|---|
| ron_ohm, body at source | 688.19 Ohm | 682.3 Ohm | 1.009 |
| ron_fbb_ohm, body 0.3 V below source | 657.24 Ohm | 645.4 Ohm | 1.018 |

The hand figure is the linear-region equation with mobility degradation
(ua, ub) and series resistance (rdsw, and diffusion from the kit's default
nrs, nrd). The plain equation alone gives 300.8 Ohm, 2.29 times low: the
degradation and series terms are not optional at 2.3 V of overdrive.
Simulated: `signoff run signoff/library.toml --only spec`, 2026-12-24 04:34:53 UTC.
The row bounds (15-corner spread widened by 10%) are in signoff/library.toml.
A factor of 2 in either direction fails them.

### mim_unit capacitance (issue 3)

Bench benches/mim_unit_cap.sp: AC at 1 MHz, top plate at {vdd} DC. Full
working in doc/mim_unit_cap.md. Hand figure: the kit's cap_mim_m3_1 model,
C = Ca (W + dw)(L + dw), Ca = 2.0 fF/um2, dw = 0.15 um.

| cell, tt 27 C | simulated (extracted) | hand | ratio |
|---|---|---|---|
| mim_unit, 10 x 10 um | 214.97 fF | 206.05 fF | 1.043 |
| mim_unit_w30_l30 (Miller) | 1895.27 fF | 1818.05 fF | 1.043 |
| mim_unit_w22p2_l22p2 (feed-forward) | 1041.64 fF | 999.05 fF | 1.043 |
| mim_unit_w1_l1 | 2.773 fF | 2.645 fF | 1.048 |

The 4% gap is the met4-over-met3 wiring capacitance that Magic extracts
between the plates' wiring. Run: `signoff run signoff/library.toml --only
drc,lvs,pex,spec -v`, 2026-12-24 04:43:08 UTC, in the mim_unit worktree.
Only the cap corners move the figure (ss high, ff low); the model has no
temperature term.

### xres_segment resistance (issue 3)

Bench benches/xres_segment_res.sp: 2 uA from A to B, SUB at 0. Full working
in doc/xres_segment_res.md. Hand figure: the kit's res_xhigh_po card, 2000
Ohm/sq, width and length corrections, end resistance, every term.

| cell, tt 27 C | simulated (extracted) | hand | ratio |
|---|---|---|---|
| xres_segment, 0.69 x 95 um | 299.15 kOhm | 297.68 kOhm | 1.0049 |
| xres_segment_l20 | 62.98 kOhm | 62.67 kOhm | 1.0049 |
| xres_segment_w0p35_l0p51 | 3.543 kOhm | 3.527 kOhm | 1.0046 |
| xres_segment_w5p73_l2 | 0.736 kOhm | 0.733 kOhm | 1.0046 |

Run: `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`,
2026-12-24 04:44:13 UTC, in the xres_segment worktree.
The 0.5% gap is one term: ngspice leaves out the temperature coefficients of
the resistor body (the body's value depends on node voltages). So -40 C and
125 C simulate like 27 C. By the kit's coefficients the real 15-corner range
of xres_segment is about 202 to 407 kOhm (hand, not simulated), against
254 to 344 kOhm simulated. The divider's ratio is not moved by a common
coefficient, but its current is: a 5-unit ladder would draw 1.5 to 3.0 uA.
This stays open for the LDO's divider budget.

Mismatch at tt 27 C, 300 samples (`signoff sim ... --samples 300`): sigma
0.54% a segment, against 0.573% by hand. A ladder of W 0.69 um units misses
the 12 mV (3 sigma) divider budget by about 2 (hand: 27 mV); meeting it
takes about 1,820 um2 of resistor body (W 2.85 um units give 6.6 mV, hand).
The ladder tiler is sized from this.

### Guard ring pieces (issue 3)

guard_edge_p, guard_corner_p, guard_edge_n, guard_corner_n and two 0.36 um
edges pass signoff's drc and pex. Their lvs is open on a tool row of
signoff/pending: signoff's lvs refuses a schematic with no device, and a tap
piece holds none. The stand-in is `make check-taps`: Magic's extraction
(`signoff extract`) against the schematic, same ports and no device, with
its own tests in tests/test_wires.tcl.

### Guard rings and the ring-continuity check (issue 4)

`ring::around CELL KIND` draws a closed ring of guard edge and corner cells
around any cell (edges mirrored and turned by 90 and 270 degrees). Examples
ring_pmos_unit (n ring), ring_nmos_unit (p ring) and ring_pmos_unit_np (a p
ring around ring_pmos_unit) pass signoff's drc, lvs and pex.
The ring-continuity check, lib/rostercells/check/ring.tcl, runs in `make
check-rings` on every ringed cell of build/mag, with tests on 14
hand-written fixtures (tests/test_ring_check.tcl). The library-level case
of the fault ring_edge_removed (tests/faults/ring_edge_removed_library.patch:
one edge cell deleted from ring_nmos_unit) is applied to a copy of the
project by tests/test_ring_fault.tcl, where `make check-rings` fails on
ring_nmos_unit and passes without the patch. The LDO's own ring_edge_removed
fault stays pending until the LDO layout exists.

### passarray on-resistance against pass_finger / N (issue 4)

Bench benches/passarray_ron.sp, the conditions of pass_finger_ron, extracted
with parasitics rc. Full working in doc/passarray_ron.md.

| cell, tt 27 C | array | pass_finger / N | ratio |
|---|---|---|---|
| passarray_16 | 46.096 Ohm | 43.012 Ohm | 1.072 |
| passarray_32 | 23.143 Ohm | 21.506 Ohm | 1.076 |
| passarray_64 | 11.760 Ohm | 10.753 Ohm | 1.094 |

Run: `signoff sim signoff/library.toml passarray_ron`, 2026-12-24. The
difference is the extracted wiring; most of it is the diffusion contacts
(585 Ohm a contact in Magic's tech). The bus resistance of passarray_64 is
0.247 Ohm by hand (met2 0.125 Ohm/sq, port at the bus centre) and 0.252 Ohm in
the extraction (run A of doc/passarray_ron.md, 290 nm straps). Whether the
rc extraction counts the contacts a second time beside the model's own
series resistance (up to 6% of Ron) is not settled.

The first draft's 290 nm straps carried up to 2.5 mA at 4 fingers against
0.41 mA allowed (met2 2.8 mA/um, margin 2): found in the characterisation
run. passarray::build now shares the pitch evenly between the straps (525 nm)
and refuses an array its straps or vias cannot carry (N >= 14 at 10 mA);
tests/test_tile_args.tcl holds the cases at and just past both limits.

Drawing time, one run (doc/passarray_ron.md, 2026-12-24 04:48:19 UTC, 8
cores): `passarray::build 100 10` 597 ms against the kit's Magic generator
drawing one 100-finger pfet_g5v0d10v5 of 1000 um, 227 ms: 2.6 times slower.
The tiler draws more (straps, buses, two rings, 8 cells); two repeats gave
2.4 and 3.6 under other load. The kit's generator is measured only there.

### Ladder ratio mismatch (issue 5)

ladder_5: 5 units of res_xhigh_po, W 2.85 um, L 420 um (3 segments of 140
um each), tap T2; 1.5 MOhm, 2.0 uA at 3.0 V. Bench benches/ladder_ratio.sp.
Full working in doc/ladder_mismatch.md.

| figure, tt 27 C | simulated | hand | ratio |
|---|---|---|---|
| 3 sigma VOUT error from mismatch, 300 samples | 6.39 mV | 6.61 mV | 0.967 |
| the same, the row's 40 samples | 5.04 mV | 6.61 mV | 0.762 |
| ratio, no mismatch, every corner | 0.400191 | 0.400191 | 1.000 |

Hand: Pelgrom, 4.64% / sqrt(W L) a segment (the kit's res_xhigh_po
mismatch term). Runs: `signoff sim signoff/library.toml ladder_ratio
--corner tt_27 --samples 300` and `signoff run signoff/library.toml --only
drc,lvs,pex,spec -v`, 2026-12-24 04:52 UTC. The 40-sample set reads low by
2.1 standard errors; the margin is judged from the hand figure: 1.43 mV
systematic plus 6.61 mV against the 12 mV divider budget. W 0.69 units would
miss it (about 27 mV); W 1.41 units reach 13.5 mV (hand).
Bounds: 3 sigma within 12 mV (the budget's divider line); the ratio within 2
mV of VOUT at every corner, a fifth of the 10 mV systematic line, which this
project gives the divider (its own choice, not the plan's).

### Mirror ratio and pair offset (issue 5)

Every finger W 4 um, L 4 um. Mirrors: one row D A B ... D (dummy units at
the ends, all terminals on B). Pairs: AB over BA (2x2) or ABBA BAAB ABBA BAAB
(4x4), with a dummy row above and below. Benches benches/mirror_ratio.sp and
benches/pair_offset.sp. Full working in doc/match_mismatch.md.

| cell | sigma by hand (Pelgrom) | 300 samples | ratio | 40 samples (the row) |
|---|---|---|---|---|
| mirror_n1x1 | 2.46 % | 2.49 % | 1.01 | 2.26 % |
| mirror_n1x4 | 1.95 % | 2.02 % | 1.04 | 2.17 % |
| mirror_p1x2 | 2.15 % | 2.29 % | 1.06 | 2.55 % |
| centroid_n2x2 | 1.45 mV | 1.40 mV | 0.97 | 1.30 mV |
| centroid_n4x4 | 0.725 mV | 0.735 mV | 1.01 | 0.668 mV |
| centroid_p2x2 | 1.50 mV | 1.52 mV | 1.01 | 1.64 mV |
| centroid_p4x4 | 0.75 mV | 0.745 mV | 0.99 | 0.76 mV |

Hand: the kit varies vth0 only, 8.2 mV um (n) and 12 mV um (p) a device
(models_global.spice); the mirrors' hand figures take gm/Id from one
operating-point probe. Runs: `signoff sim ... --samples 300` and `signoff
run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24 05:01:46 UTC.
Bounds, from the output error budget (amplifier offset 3 sigma times 2.5
within 25 mV at VOUT, so 10 mV at the input), split root-sum-square: pair
within 6 mV, mirror within 11 % (8 mV at gm/Id 14 /V); systematic 1 mV and
1.4 %. Without mismatch the corner rows read zero to solver precision: the A
and B sides extract alike and the kit has no gradient model, so those rows
check the wiring and the unit count only.

Found on the way, for the LDO:
- ngspice draws one mismatch value for an instance and all its m copies, so
  a schematic with m = N does not average. The matched cells' schematics list
  one device a finger. The LDO's schematic must do the same for vout_mc to
  mean anything.
- With the gates at 1.2 V the n pairs' common source sits at 0.24 V (2x2)
  and 0.30 V (4x4) at tt 27 C: little room for a tail source, less at ss
  -40 C. This goes to the error amplifier's sizing (R4).
