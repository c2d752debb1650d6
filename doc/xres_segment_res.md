# xres_segment: resistance

The cell: one sky130_fd_pr__res_xhigh_po segment (2 kOhm/sq p+ poly), a kit width W and body length L.
It is drawn by hand in lib/rostercells/leaf/xres_segment.tcl (see "The layout", below).
The library draws four sizes (layout/library/leaf_xres.tcl):

| cell | W (um) | L (um) | why |
|---|---|---|---|
| xres_segment | 0.69 | 95 | the default: about 300 kOhm, one unit of a 5-unit 1.5 MOhm ladder |
| xres_segment_l20 | 0.69 | 20 | a shorter segment |
| xres_segment_w0p35_l0p51 | 0.35 | 0.51 | the least size |
| xres_segment_w5p73_l2 | 5.73 | 2 | the widest kit width |

The bench: benches/xres_segment_res.sp, one operating point a corner.
All four cells sit in the one deck.
Each has A at {vdd} = 3.3 V, SUB at 0, and a 2 uA current source pulling B down (the ladder's current).
R = (V(A) - V(B)) / 2 uA, printed in kOhm.

## Figures at tt 27 C

| cell | simulated | hand | simulated / hand |
|---|---|---|---|
| xres_segment | 299.151 kOhm | 297.68 kOhm | 1.0049 |
| xres_segment_l20 | 62.9774 kOhm | 62.668 kOhm | 1.0049 |
| xres_segment_w0p35_l0p51 | 3.54289 kOhm | 3.5265 kOhm | 1.0046 |
| xres_segment_w5p73_l2 | 0.73598 kOhm | 0.73261 kOhm | 1.0046 |

Simulated: run A (below), corner tt_27, extracted netlist.
Hand: this page, from the kit's card at tt 27 C, every term the card has.
The 0.46 to 0.49% gap is one term: ngspice drops the body's temperature coefficients (next sections).
Without that term the hand figure is 299.153 kOhm for xres_segment: simulated / hand = 0.99999.

## Hand calculation, tt 27 C, xres_segment

The card: subcircuit sky130_fd_pr__res_xhigh_po in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice.
The kit's sky130_fd_pr__res_xhigh_po_0p69 (combined/rescap/sky130_fd_pr__model__res.model.spice) calls it with w = 0.69.
Sheet resistance: sw_sky130_fd_pr__res_xhigh_po_rs = 2000 Ohm/sq at tt (continuous/parameters_res_nom.spice).
The card's terms, lengths in um:
- weff = w - 0.056 + 2 sw_polycd; leff = l - 0.0592.
- For w < 0.69 um, current crowding: the width in both terms is weff - 0.0672 (0.69 - w).
- Body: rbody0 = rs leff / weff.
- Each end (head, with its contact): rhead0 = 188.2 / (weff + 1.41) Ohm.
- Body temperature: tc1 = -1.47e-3 - 5e-7 rs per K, tc2 = 2.7e-6 per K2, tnom 25 C.
- Head temperature: tc1 = -4.3e-4 per K, tc2 = -1.3e-5 per K2, tnom 25 C.
- Body voltage terms: one on V(t1, t2) and one on the substrate, v(sub, r1).

Step 1, sheet resistance, width correction and ends:
- weff = 0.69 - 0.056 = 0.634 um (sw_polycd = 0 at tt).
- leff = 95 - 0.0592 = 94.9408 um: 149.75 squares.
- Body: 2000 x 149.75 = 299,497.8 Ohm.
- Ends: 188.2 / (0.634 + 1.41) = 92.074 Ohm each, 184.15 Ohm for two.
- R = 299.682 kOhm. Simulated / hand = 0.9982.

Step 2, temperature, 27 C against tnom 25 C:
- Body: 1 - 2.47e-3 x 2 + 2.7e-6 x 4 = 0.995071.
- Ends: 1 - 4.3e-4 x 2 - 1.3e-5 x 4 = 0.999088.
- R = 298,021.4 + 183.98 = 298.205 kOhm. Simulated / hand = 1.0032.

Step 3, voltage terms on the body:
- Substrate: Magic puts the kit's r1 on A, so v(sub, r1) = -3.3 V.
- Factor (1.2 + 0.04126 tanh(0.008697 (-6.6 + 39.86))) / (1.2 + 0.04126 tanh(0.008697 x 39.86)) = 1.211613 / 1.213755 = 0.998235.
- Across the body: 0.599 V; Efac = 0.011594 per um; factor 0.999995.
- R = 297.678 kOhm. Simulated / hand = 1.0049.

The gap: ngspice does not apply the body's tc1 and tc2.
The card's body is `rbody t1 t2 resbody r = {... v(t1,t2) ... v(sub,r1) ...}`.
A resistor whose value names a node voltage becomes a behavioural source in ngspice, and the model's tc1 and tc2 are lost.
Probe P2 shows it: the same model on a fixed 1 kOhm gives 1171.96, 995.07 and 780.00 Ohm at -40, 27 and 125 C; on 1 kOhm written with a v() term, 1000 Ohm at all three.
Probe P1 shows that ngspice honours tnom = 25 C on a plain resistor model, so it is not the tnom.
The kit knows this: google/skywater-pdk issue 169, "ngspice does not apply tc1, tc2 to resistors with equation for r" (open).
The ends have no v() term, so their temperature terms stay.
Steps 1 and 3 without step 2's body factor: 299,497.8 x 0.998235 x 0.999995 + 183.98 = 299.153 kOhm. Simulated / hand = 0.99999.

The same chain for the other sizes (kOhm):

| cell | body, step 1 | ends, step 1 | step 1 | step 3 (all terms) | without body tc | simulated |
|---|---|---|---|---|---|---|
| xres_segment_l20 | 62.9047 | 0.1841 | 63.0889 | 62.668 | 62.977 | 62.9774 |
| xres_segment_w0p35_l0p51 | 3.3251 | 0.2239 | 3.5490 | 3.5265 | 3.5429 | 3.54289 |
| xres_segment_w5p73_l2 | 0.6841 | 0.0531 | 0.7372 | 0.73261 | 0.73598 | 0.73598 |

At W = 0.35 um the crowding term takes the width from 0.294 to 0.2712 um.
At L = 0.51 um the ends are 6% of the segment; at 95 um, 0.06%.

## Temperature: the card and the simulator

The simulated resistance does not move with temperature except through the ends.
xres_segment: 299.147, 299.151 and 299.12 kOhm at tt -40, 27 and 125 C (run A).
By the card's coefficients the body would move by about -25% from 27 C to 125 C (hand, not simulated):

| corner | simulated (kOhm) | card with body tc, hand (kOhm) | 5-unit ladder at 3.0 V, hand |
|---|---|---|---|
| tt_27 | 299.151 | 297.7 | 2.02 uA |
| tt_m40 | 299.147 | 350.6 | 1.71 uA |
| tt_125 | 299.12 | 233.3 | 2.57 uA |
| ss_m40 | 344.013 | 406.5 | 1.48 uA |
| ss_125 | 343.983 | 263.2 | 2.28 uA |
| ff_m40 | 254.279 | 295.5 | 2.03 uA |
| ff_125 | 254.256 | 202.2 | 2.97 uA |

So every LDO simulation in this kit sees a ladder current that is flat over temperature.
By the card it is 1.48 to 2.97 uA, against the divider's 2 uA in the quiescent budget.
The ratio VFB / SENSE does not move: every unit carries the same factor.

## All 15 corners

From run A, extracted netlist (build/signoff/library/spec/values.csv), kOhm.

| corner | xres_segment | xres_segment_l20 | xres_segment_w0p35_l0p51 | xres_segment_w5p73_l2 |
|---|---|---|---|---|
| tt_27 | 299.151 | 62.9774 | 3.54289 | 0.73598 |
| tt_m40 | 299.147 | 62.9726 | 3.53705 | 0.734595 |
| tt_125 | 299.12 | 62.9457 | 3.50436 | 0.726836 |
| ss_m40 | 344.013 | 72.4139 | 4.06216 | 0.843492 |
| ss_27 | 344.019 | 72.4193 | 4.06873 | 0.84505 |
| ss_125 | 343.983 | 72.3837 | 4.02538 | 0.834763 |
| ff_m40 | 254.279 | 53.5312 | 3.01194 | 0.625698 |
| ff_27 | 254.284 | 53.5354 | 3.01705 | 0.62691 |
| ff_125 | 254.256 | 53.5077 | 2.98333 | 0.618909 |
| sf_m40 | 299.147 | 62.9726 | 3.53705 | 0.734595 |
| sf_27 | 299.151 | 62.9774 | 3.54289 | 0.73598 |
| sf_125 | 299.12 | 62.9457 | 3.50436 | 0.726836 |
| fs_m40 | 299.147 | 62.9726 | 3.53705 | 0.734595 |
| fs_27 | 299.151 | 62.9774 | 3.54289 | 0.73598 |
| fs_125 | 299.12 | 62.9457 | 3.50436 | 0.726836 |

The spread is the kit's resistor corner alone:
- ss (res high): rs 2300 Ohm/sq, ends x 1.125 (parameters_res_high.spice): +15.0% at xres_segment.
- ff (res low): rs 1700 Ohm/sq, ends x 0.875: -15.0%.
- sf and fs use the nominal resistor file, so they equal tt.
- The poly CD corner does nothing here: the card adds sw_polycd, given in metres (+-5.5e-9), to a width in um.
- Temperature moves only the ends: at 125 C -1.1% at xres_segment_w0p35_l0p51, -0.01% at xres_segment.

The hand chain gives every corner of xres_segment within 0.001% once the body tc is left out (ss_27: 344.021 hand, 344.019 simulated).

## Bounds

One row a cell in signoff/library/xres_segment.toml, at every corner, on the extracted netlist.
Each bound is run A's 15-corner extreme, widened by 5%, rounded outward to 3 digits.

| row | figure | min (kOhm) | max (kOhm) |
|---|---|---|---|
| xres_segment_res | res_kohm | 241 (0.95 x 254.26) | 362 (1.05 x 344.02) |
| xres_segment_l20_res | res_l20_kohm | 50.8 (0.95 x 53.508) | 76.1 (1.05 x 72.419) |
| xres_segment_w0p35_l0p51_res | res_w0p35_l0p51_kohm | 2.83 (0.95 x 2.9833) | 4.28 (1.05 x 4.0687) |
| xres_segment_w5p73_l2_res | res_w5p73_l2_kohm | 0.587 (0.95 x 0.61891) | 0.888 (1.05 x 0.84505) |

Why 5%:
- The extraction carries capacitance only. The heads' mcon (9.3 Ohm each, 6 to 96 in parallel a head), li and met1 add under 2 Ohm a head: at most 0.1% of a cell.
- Model and simulator releases move a figure like this by a few percent.
- A factor of 2 fails at every corner: W 0.35 for 0.69 um is x 2.34, W 1.41 for 0.69 um is x 0.47, a doubled or halved L, a lost head.

The bounds hold only while ngspice drops the body's tc.
If a kit or ngspice release applies it, ss_m40 reads about 406.5 kOhm (max 362) and ff_125 about 202.2 kOhm (min 241) (table above).
The rows then fail, and the bounds are to be set again from that run.

## Mismatch

The card: body sigma = 4.64% / sqrt(W L), W and L in um; each end 6.3% / sqrt(W).
Hand, xres_segment: 4.64% / sqrt(65.55) = 0.573% (the ends: 10 Ohm, 0.003%).
Run M, 300 samples at tt 27 C: 294.30 to 303.84 kOhm, sigma 1.62 kOhm = 0.54%.
The other sizes agree as well: xres_segment_l20 1.22% simulated, 1.25% hand.

A note for the ladder (hand, not simulated):
- VFB = 2 of 5 units; sigma(ratio) / ratio = sqrt(30) / 25 / 0.4 x sigma(unit) = 0.548 sigma(unit).
- With xres_segment as the unit: 0.30%, so 3 sigma at VOUT = 3.0 V is 27 mV (run M's sigma), 28 mV (hand).
- The budget for divider ratio mismatch is 12 mV, 3 sigma.
- 3 sigma of VOUT / VOUT = 3 x 1.2247 x 4.64% / sqrt(total body area in um2), for any number of units at this ratio.
- 12 mV needs at least 1,820 um2 of body in the ladder; xres_segment x 5 has 328 um2.
- 1.5 MOhm of W 2.85 um segments (about 2,100 um of body, 5,970 um2): 6.6 mV.
- 1.5 MOhm of W 1.41 um segments (about 1,020 um of body, 1,430 um2): 13.5 mV.
- The substrate term is systematic: a unit 0.3 V above SUB reads 0.016% low, one 2.7 V above it 0.144% low.
  Over a 0 to 3.0 V ladder that moves VOUT by about -1.4 mV.

## The layout

- Body: Magic type uhrpoly, W by L - 0.16 um, upright.
- Magic extracts l as the drawn uhrpoly plus 0.16 um (sky130A.tech, extract section), as the kit's generator draws it (l_delta -0.08 a side).
- So L is the kit's l: the schematic states it, Magic extracts it, LVS agrees.
- Magic's type xhrpoly is the 300 Ohm/sq res_high_po; uhrpoly (alias xpres) is res_xhigh_po.
- Heads: Magic type xpc, W by 2.16 um at each end (licon.1c 2.0 um slot, li.5 0.08 um beyond it each side); Magic writes the 0.19 um licon slots.
- mcon in rows over each head, met1 over the head: A below, B above.
- SUB: a thick-oxide p+ tap strip (mvpsd, 0.41 um) up the left side, poly.9 (0.48 um) from the resistor, with licon, li, mcon and a 0.29 um met1 strip.
- Ports A B SUB, labelled on met1; Magic extracts the kit's r0 on B and r1 on A, and the schematics say the same.
- L: 0.51 to 200 um. The kit's least l is 0.5 um, but then the drawn body is 0.34 um, and Magic's uhrpoly width rule (0.35 um, "P+ poly.1a") fails: so 0.51 um.
- 200 um is the project's bound: at W 0.35 um that is 1.47 MOhm, the whole ladder in one segment.
- xres_segment_pitch W gives the least side-by-side pitch: W + 1.37 um (the next tap poly.9 from this resistor).
  Magic merges the neighbours' resistor implants (URPM) in its GDS.
  Three segments at that pitch, W 0.35, 0.69 and 5.73 um, pass drc (scratch run S); at 5 nm less, W 5.73 um fails poly.9.

## Runs

Run A, the corner table, the simulated tt 27 C figures and the rows:
`signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24 04:44:13 UTC, signoff 1.6c, ngspice-45, Magic 8.3.629, all 15 corners.
Inputs: benches/xres_segment_res.sp sha256 a5e2ce07..., build/mag/xres_segment.mag sha256 fe57574d....
drc, lvs and pex pass for all four xres_segment cells; the four rows pass at 15 of 15 corners.
The groups drc, lvs and pex stay open on the other cells' pending rows; spec passes.
Earlier runs the same day (04:42 UTC) with the same bench and cells gave the same values.
Run B, the same command at 04:45:29 UTC after a comment change in signoff/library/xres_segment.toml: the same values and verdicts.

Run M, mismatch: `signoff sim signoff/library.toml xres_segment_res --corner tt_27 --samples 300`, 2026-12-24 04:43:42 UTC.

Run S, scratch layouts in build/scratch (not kept): `signoff run build/scratch/scratch.toml --only drc` and `--only lvs`, 2026-12-24 04:43 UTC.
Cells: W 1.41 and 2.85 um at L 3 um, W 0.69 um at L 200 um, W 0.35 and 5.73 um at L 0.51 um, and three segments side by side at the pitch for W 0.35, 0.69 and 5.73 um.
All pass drc; the single segments pass lvs, with l extracted as drawn plus 0.16 um.

Probes, `ngspice -b` with num_threads = 1 and ngbehavior = hsa (as signoff sets), 2026-12-24 04:41 UTC, in build/probe (not kept):
- P1: a plain resistor, model tc1 = -2.47e-3, tc2 = 2.7e-6, tnom = 25, at -40, 25, 27 and 125 C: 1171.96, 1000.00, 995.07, 780.00 Ohm.
- P2: the same model, r = {1000} and r = {1000 (1 + 0 abs(v(b)))}: the first as P1, the second 1000 Ohm at every temperature.

Other runs the same day: `signoff extract signoff/library.toml` for the four cells, and `signoff sim signoff/library.toml xres_segment_res`, 15 corners: the same values as run A.
The hand calculation is arithmetic on the card's numbers, done with python3 as a calculator; every input and step is on this page.

## Not run

- Resistance extraction of the cell: the heads' met1, li and mcon are not in the figures.
- The other sign-off groups (lock, lef, rebuilt, goals, faults): run A was --only drc,lvs,pex,spec.
- Mismatch at any corner but tt 27 C; no row holds a mismatch figure.
- The resistance at other currents or with A or B away from the bench's voltages (the V(A, B) term is 5 ppm at 0.6 V; the substrate term is 0.18% at 3.3 V).
- The ladder itself, its taps and its mismatch: the ladder note above is hand arithmetic.
- Noise and the body's capacitance to the substrate (in the card, not measured).
