# mim_unit: plate capacitance

The cell: one sky130_fd_pr__cap_mim_m3_1 plate, W x L, drawn by hand (lib/rostercells/leaf/mim_unit.tcl).
Bottom plate on met3, top plate on met4 over one via3 field.
The bench: benches/mim_unit_cap.sp, one AC point at 1 MHz a corner.
Each plate has drivers of its own in the same run:
- T at {vdd} = 3.3 V DC with 1 V AC;
- B to ground through a 0 V source, which reads the T-to-B current alone.

C = |I(B)| / (2 pi f |V(T)|).
T's wiring to the substrate returns through ground, not through B's source, so it is not in the figure.

| cell | W x L | figure | use |
|---|---|---|---|
| mim_unit | 10 x 10 um | cap_ff | the default size |
| mim_unit_w30_l30 | 30 x 30 um | cap_w30_l30_ff | the LDO's Miller plate |
| mim_unit_w22p2_l22p2 | 22.2 x 22.2 um | cap_w22p2_l22p2_ff | the divider's feed-forward plate |
| mim_unit_w1_l1 | 1 x 1 um | cap_w1_l1_ff | the smallest plate |

mim_unit_w30_l4 is in the library for DRC and LVS (W and L differ); the bench does not measure it.

The side range is 1 to 30 um:
- 1 um: capm.1, the minimum capm width (Magic's sky130A.tech; KLayout's sky130A_mr.drc).
- 30 um: the kit's Magic device generator, wmax and lmax (sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_defaults).
  No periphery rule sets a maximum. The model sets no range.

30 x 30 um is the largest plate: 1.82 pF at tt.
A Miller capacitor above that is two units in parallel (3.6 pF).

## Figures at tt 27 C

| cell | simulated | hand | simulated / hand | simulated - hand | extracted T-B wiring |
|---|---|---|---|---|---|
| mim_unit | 214.973 fF | 206.045 fF | 1.0433 | 8.928 fF | 8.928 fF |
| mim_unit_w30_l30 | 1895.27 fF | 1818.045 fF | 1.0425 | 77.22 fF | 77.22 fF |
| mim_unit_w22p2_l22p2 | 1041.64 fF | 999.045 fF | 1.0426 | 42.59 fF | 42.59 fF |
| mim_unit_w1_l1 | 2.77263 fF | 2.645 fF | 1.0483 | 0.1276 fF | 0.1276 fF |

Simulated: run A (below), corner tt_27, extracted netlist.
Hand: this page, from the model's area and edge terms at tt.
The whole gap is the wiring capacitance that Magic extracts between T and B (Cw0 in the extracted netlist).
The schematic netlist, which has no wiring, gives the hand figures to the last digit printed
(`signoff sim ... --schematic`, below: 206.04, 1818, 999.04, 2.645 fF).

## Hand calculation, tt 27 C

The model: sky130_fd_pr__cap_mim_m3_1 in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice.
It is one ideal capacitor, W and L in um:
- wc = W + dw, lc = L + dw;
- C = Ca x wc x lc (mismatch off: MC_MM_SWITCH = 0).

At tt (continuous/parameters_cap_nom.spice, corner_factor 1, process terms off):
- Ca = sw_cap_mim_ca = 2.0 fF/um2;
- dw = sw_cap_mim_dw = 0.15 um.

Expanded into area and perimeter terms:
- C = Ca W L + (Ca dw / 2) x 2 (W + L) + Ca dw^2.
- Area capacitance: Ca = 2.0 fF/um2.
- Perimeter capacitance: Ca dw / 2 = 0.15 fF per um of plate edge.
- Corner term: Ca dw^2 = 0.045 fF.

| cell | area term | perimeter term | corner | C hand |
|---|---|---|---|---|
| mim_unit, 10 x 10 um | 2.0 x 100 = 200.0 fF | 0.15 x 40 = 6.0 fF | 0.045 fF | 206.045 fF |
| mim_unit_w30_l30, 30 x 30 um | 2.0 x 900 = 1800.0 fF | 0.15 x 120 = 18.0 fF | 0.045 fF | 1818.045 fF |
| mim_unit_w22p2_l22p2, 22.2 x 22.2 um | 2.0 x 492.84 = 985.68 fF | 0.15 x 88.8 = 13.32 fF | 0.045 fF | 999.045 fF |
| mim_unit_w1_l1, 1 x 1 um | 2.0 fF | 0.15 x 4 = 0.6 fF | 0.045 fF | 2.645 fF |

The edge adds 3% at 10 x 10 um, 1% at 30 x 30 um and 32% at 1 x 1 um.
The kit's Magic generator quotes cperi 0.19 fF/um (sky130A.tcl) for its display.
The model gives 0.15 fF/um; the hand uses the model's.

The model has no temperature term and no voltage term.
So the figure is the same at -40, 27 and 125 C, and the {vdd} bias does not move it.

## The gap: extracted wiring between the plates

The extracted netlist (build/signoff/library/netlists/mim_unit.spice, run A) holds:
- X0 T B sky130_fd_pr__cap_mim_m3_1 w=10 l=10;
- Cw0 B T 8.928 fF;
- Cw1 B substrate 3.055 fF; Cw2 T substrate 1.400 fF (not in the figure: see the bench).

Cw0 fits one rule in all four sizes:
- 84.03 aF/um2 over the met4 area, (W - 0.15)(L - 0.15): the tech file's met4-over-met3 overlap (defaultoverlap allm4 allm3, sky130A.tech);
- plus 19.68 aF per um of met4 edge, 2 (W + L - 0.3).
- 10 x 10 um: 8.153 + 0.775 = 8.928 fF. 30 x 30 um: 74.87 + 2.35 = 77.22 fF.

The area part counts met4 over met3 where the capm plate, on the T net, lies between them.
So most of Cw0 is likely not in silicon: the hand figure is closer to the real plate.
The bounds below accept either.
The 19.68 aF/um edge term is a fit to the four netlists, not taken from the tech file.

Ratio: simulated / hand = 1.043 (1.048 at 1 x 1 um).
A factor of 2 would show as 2.0 or 0.5; the gap is 4%.

## All 15 corners

From run A, extracted netlist (build/signoff/library/spec/values.csv).
The kit's cap corner sets the figure; process letters for the transistors do not:
- ss corners: cap high (parameters_cap_high.spice): Ca = 2.23 fF/um2, dw = 0.245 um.
- ff corners: cap low (parameters_cap_low.spice): Ca = 1.78 fF/um2, dw = 0.055 um.
- tt, sf, fs: nominal, as at tt 27 C.

| corners | cap_ff | cap_w30_l30_ff | cap_w22p2_l22p2_ff | cap_w1_l1_ff |
|---|---|---|---|---|
| tt, sf, fs at -40, 27, 125 C | 214.973 | 1895.27 | 1041.64 | 2.77263 |
| ss at -40, 27, 125 C | 242.989 | 2117.14 | 1166.02 | 3.58419 |
| ff at -40, 27, 125 C | 188.892 | 1685.10 | 924.199 | 2.10881 |
| spread against tt | -12.1% / +13.0% | -11.1% / +11.7% | -11.3% / +11.9% | -23.9% / +29.3% |

The same hand rule gives each corner (hand + Cw0, in fF):
- 10 x 10 um: ss 2.23 x 10.245^2 = 234.061, + 8.928 = 242.989; ff 1.78 x 10.055^2 = 179.963, + 8.928 = 188.892.
- 30 x 30 um: ss 2039.915 + 77.22 = 2117.14; ff 1607.879 + 77.22 = 1685.10.
- 22.2 x 22.2 um: ss 1123.425 + 42.59 = 1166.02; ff 881.607 + 42.59 = 924.20.
- 1 x 1 um: ss 3.4566 + 0.1276 = 3.5842; ff 1.9812 + 0.1276 = 2.1088.
All agree with the simulator to the digits printed.

The 1 um plate moves most: its edge, where dw acts, is a quarter of its capacitance (0.645 of 2.645 fF).

## Bounds

The rows, in signoff/library/mim_unit.toml, at every corner, on the extracted netlist.
Each bound is the 15-corner extreme widened by 10%, rounded outward to 5 fF (0.05 fF for the 1 um plate).
The extremes came from `signoff sim signoff/library.toml mim_unit_cap` (extracted, 15 corners); run A gave the same values.

| row | figure | min | max |
|---|---|---|---|
| mim_unit_cap | cap_ff | 170 fF (0.9 x 188.892) | 270 fF (1.1 x 242.989) |
| mim_unit_cap_miller | cap_w30_l30_ff | 1515 fF (0.9 x 1685.10) | 2330 fF (1.1 x 2117.14) |
| mim_unit_cap_feedforward | cap_w22p2_l22p2_ff | 830 fF (0.9 x 924.199) | 1285 fF (1.1 x 1166.02) |
| mim_unit_cap_min | cap_w1_l1_ff | 1.85 fF (0.9 x 2.10881) | 3.95 fF (1.1 x 3.58419) |

Why 10%:
- The T-B wiring, 3.6% to 4.8% of each figure, is mostly an extraction artefact (above). An extraction that drops it moves every figure down by that much; the ff schematic figures (179.96, 1607.9, 881.6, 1.981 fF) stay inside.
- The kit's process spread of dw is 24 nm a sigma: 0.5% at 10 um, 4% at 1 um. Mismatch (sw_mm_cmim) is 0.05% at 10 x 10 um.
- Model and simulator releases.
- The same margin as pass_finger's rows.

A factor of 2 still fails both ways: a plate of half or twice the area, two plates in parallel, a lost via3 field (T open).
A swap of sizes fails too: the feed-forward plate (924 to 1166 fF) is outside the Miller row (1515 to 2330 fF).

## Runs

Run A, the corner table, the simulated tt 27 C figures and the wiring:
`signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 2026-12-24 04:43:08 UTC, signoff 1.6c, ngspice-45, Magic 8.3.629, all 15 corners.
Inputs: benches/mim_unit_cap.sp sha256 1098e4ae..., the .mag files of `make layout` run just before.
Its results for the mim_unit cells:
- drc: no violation in mim_unit, mim_unit_w30_l30, mim_unit_w22p2_l22p2, mim_unit_w1_l1, mim_unit_w30_l4.
- lvs: 1 device and 2 ports match in each of the five.
- pex: wiring 13.38, 97.91, 55.77, 0.508, 17.66 fF (same order).
- spec: the four rows above met at 15 of 15 corners; the pass_finger rows met too (7 of 7 items).
- Its verdict is PARTIAL (--only). drc, lvs and pex stand OPEN on cells that are not built yet (pending).

Other runs, same date:
- `signoff extract signoff/library.toml mim_unit mim_unit_w30_l4 mim_unit_w1_l1`: how Magic names the device (w is the x side, l the y side; T first).
- `signoff run signoff/library.toml --only drc,lvs,pex -v` before the rows were written, and `--only drc,lvs,pex,spec -v` once before run A: the same items and values.
- `signoff sim signoff/library.toml mim_unit_cap --corner tt_27`: first an ngspice error (indexing a one-point vector), then the values of run A after the deck was mended.
- `signoff sim signoff/library.toml mim_unit_cap`, extracted, 15 corners: the values of run A.
- `signoff sim signoff/library.toml mim_unit_cap --schematic`, 15 corners, 2026-12-24 04:42 UTC: 206.04, 1818, 999.04, 2.645 fF at tt; 234.06, 2039.9, 1123.4, 3.4566 fF at ss; 179.96, 1607.9, 881.61, 1.9812 fF at ff.
- `tclsh tests/run.tcl`: 46 passed, 0 failed (19 of them in tests/test_mim_args.tcl).

The hand calculation and the Cw0 fit are arithmetic on the numbers above, done with python3 as a calculator.
ngspice runs: 32 by signoff sim, 30 by the two spec runs; one AC point each, four plates a run.

## Not run

- Mismatch: the rows have no samples.
- Resistance extraction: the plate and via3 resistance are not in the figures; at 1 MHz they would not show.
- The plate at other frequencies, or its series resistance and self-resonance.
- mim_unit_w30_l4 in the bench.
- The other sign-off groups (lock, lef, rebuilt, goals, faults).
- A second extraction to test whether the met4-over-met3 term belongs in the figure.
