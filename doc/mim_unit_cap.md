# mim_unit: plate capacitance

## 1. Design

mim_unit is one sky130_fd_pr__cap_mim_m3_1 plate of W x L, drawn by hand (lib/rostercells/leaf/mim_unit.tcl).
The bottom plate is met3, and the top plate is met4 over one via3 field.
A met3 access strip runs along the left side of the plate for the bottom plate's connection.

The pins name the node that each plate must go to, as listed below.

| pin | port | plate | layer | goes to |
|---|---|---|---|---|
| HIZ | 1 | top | met4, over the via3 field | the high-impedance node (the pass gate side of a Miller capacitor) |
| LOZ | 2 | bottom | met3, labelled on the access strip | the low-impedance node (VOUT for a Miller capacitor) |

The bottom plate has the larger parasitic to the substrate, 3.24 fF against 1.37 fF for the top plate at 10 x 10 um (run A2).
On the low-impedance node that parasitic costs little.
LVS takes a MIM's top plate first, so HIZ is port 1.

### 1.1 Access strip

The access strip is 1.345 um of met3 left of the plate edge, of which the first 0.14 um is the plate's capm.3 enclosure.
It was 0.44 um (capm.3 plus the met3.1 minimum width) before this change.
The strip is sized for the plate as a Miller capacitor.
The plate's current is C dV/dt, microamps in normal operation (1.82 pF at 1 V/us is 1.8 uA).
No node of the LDO is driven by more than its load current, so IMAX = 10 mA bounds it.
A capacitor carries no average current, so that bound is judged by the kit's met3 RMS limit, 14.9 mA/um at Tj 90 C (technology LEF, ACCURRENTDENSITY RMS), with the library's margin of 2 for 125 C (as in the pass array).
That gives 10 mA x 2 / 14.9 mA/um = 1.342 um, or 1.345 um on the 5 nm grid.

Three columns of via2 fit in the strip clear of the plate (capm.8).
At the kit's 0.48 mA a via2 (DC average, Tj 90 C) with the same margin, 10 mA needs 42 via2, which the three columns hold along any plate of L = 5.25 um or more.

### 1.2 Sizes

The side range is 1 to 30 um.
- 1 um is capm.1, the minimum capm width (Magic's sky130A.tech, KLayout's sky130A_mr.drc).
- 30 um is the kit's Magic device generator's wmax and lmax (sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_defaults). No periphery rule sets a maximum, and the model sets no range.

30 x 30 um is the largest plate, 1.82 pF at tt.
A Miller capacitor above that is two units in parallel (3.6 pF).

The library's sizes are drawn by layout/library/leaf_mim.tcl and measured by the bench as follows.

| cell | W x L | figure | use |
|---|---|---|---|
| mim_unit | 10 x 10 um | cap_ff | the default size |
| mim_unit_w30_l30 | 30 x 30 um | cap_w30_l30_ff | the LDO's Miller plate |
| mim_unit_w22p2_l22p2 | 22.2 x 22.2 um | cap_w22p2_l22p2_ff | the divider's feed-forward plate |
| mim_unit_w1_l1 | 1 x 1 um | cap_w1_l1_ff | the smallest plate |

mim_unit_w30_l4 is in the library for DRC and LVS, where it keeps W and L apart. The bench does not measure it.

## 2. Bench

benches/mim_unit_cap.sp runs one AC point at 1 MHz a corner, with every plate on drivers of its own.
HIZ sits at {vdd} = 3.3 V DC with 1 V AC.
LOZ returns to ground through a 0 V source, which reads the HIZ-to-LOZ current alone.
HIZ's wiring to the substrate returns through ground, not through that source, so it is not in the figure.
C = |I(LOZ)| / (2 pi f |V(HIZ)|).

## 3. Figures at tt 27 C

The simulated figures below are from run A2 at tt_27 on the extracted netlists.

| cell | simulated | hand | simulated / hand | simulated - hand | extracted HIZ-LOZ wiring |
|---|---|---|---|---|---|
| mim_unit | 215.177 fF | 206.045 fF | 1.0443 | 9.132 fF | 9.132 fF |
| mim_unit_w30_l30 | 1895.88 fF | 1818.045 fF | 1.0428 | 77.84 fF | 77.84 fF |
| mim_unit_w22p2_l22p2 | 1042.09 fF | 999.045 fF | 1.0431 | 43.05 fF | 43.05 fF |
| mim_unit_w1_l1 | 2.7902 fF | 2.645 fF | 1.0549 | 0.1452 fF | 0.1452 fF |

The hand figures are from the model's area and edge terms at tt (section 4).
The whole gap is the wiring capacitance that Magic extracts between HIZ and LOZ (Cw0 in the extracted netlist, section 5).
The schematic netlist, which has no wiring, gives the hand figures to the last digit printed (run H: 206.04, 1818, 999.04 and 2.645 fF).

## 4. Hand calculation, tt 27 C

The model is sky130_fd_pr__cap_mim_m3_1 in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice.
It is one ideal capacitor, with W and L in um, wc = W + dw, lc = L + dw, and C = Ca x wc x lc (mismatch off, MC_MM_SWITCH = 0).
At tt (continuous/parameters_cap_nom.spice, corner_factor 1, process terms off), Ca = sw_cap_mim_ca = 2.0 fF/um2 and dw = sw_cap_mim_dw = 0.15 um.

Expanded into area and perimeter terms, C = Ca W L + (Ca dw / 2) x 2 (W + L) + Ca dw^2:
- the area capacitance is Ca = 2.0 fF/um2;
- the perimeter capacitance is Ca dw / 2 = 0.15 fF per um of plate edge;
- the corner term is Ca dw^2 = 0.045 fF.

The terms of each size are listed below.

| cell | area term | perimeter term | corner | C hand |
|---|---|---|---|---|
| mim_unit, 10 x 10 um | 2.0 x 100 = 200.0 fF | 0.15 x 40 = 6.0 fF | 0.045 fF | 206.045 fF |
| mim_unit_w30_l30, 30 x 30 um | 2.0 x 900 = 1800.0 fF | 0.15 x 120 = 18.0 fF | 0.045 fF | 1818.045 fF |
| mim_unit_w22p2_l22p2, 22.2 x 22.2 um | 2.0 x 492.84 = 985.68 fF | 0.15 x 88.8 = 13.32 fF | 0.045 fF | 999.045 fF |
| mim_unit_w1_l1, 1 x 1 um | 2.0 fF | 0.15 x 4 = 0.6 fF | 0.045 fF | 2.645 fF |

The edge adds 3% at 10 x 10 um, 1% at 30 x 30 um and 32% at 1 x 1 um.
The kit's Magic generator quotes cperi 0.19 fF/um (sky130A.tcl) for its display, but the model gives 0.15 fF/um, and the hand uses the model's.
The model has no temperature term and no voltage term, so the figure is the same at -40, 27 and 125 C, and the {vdd} bias does not move it.

## 5. Extracted wiring between the plates

Run A2's extracted netlist of mim_unit (build/signoff/library/netlists/mim_unit.spice) holds these elements:
- X0 HIZ LOZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10;
- Cw0 HIZ LOZ 9.132 fF;
- Cw1 HIZ substrate 1.366 fF and Cw2 LOZ substrate 3.245 fF, which are not in the figure (section 2).

Cw0 fits one rule in all five sizes, in um:
- 84.03 aF/um2 over the met4 area, (W - 0.15)(L - 0.15), the tech file's met4-over-met3 overlap (defaultoverlap allm4 allm3, sky130A.tech);
- 19.68 aF per um of met4 edge, 2 (W + L - 0.3);
- 20.68 aF per um of the met4 edge that faces the access strip, L - 0.15.

For 10 x 10 um that is 8.153 + 0.775 + 0.204 = 9.132 fF, and for 30 x 30 um 74.87 + 2.35 + 0.62 = 77.84 fF.
The third term is the access strip's, and it is new with the wider strip.
Run B0 (the 0.44 um strip) gave 8.928, 77.22, 42.59 and 0.1276 fF, and the increase divided by L - 0.15 is 20.68 aF/um in every size, mim_unit_w30_l4 included.
The edge terms are fits to these netlists, not taken from the tech file.

The area part counts met4 over met3 where the capm plate, on the HIZ net, lies between them.
Most of Cw0 is therefore likely not in silicon, and the hand figure is closer to the real plate.
The bounds accept either.

Simulated / hand is 1.043 to 1.044 for the three larger plates, and 1.055 at 1 x 1 um.
A factor of 2 would show as 2.0 or 0.5, while the gap is 4% to 5.5%.

## 6. All 15 corners

The figures of run A2 at every corner, on the extracted netlists, are listed below (build/signoff/library/spec/values.csv).
The kit's cap corner sets the figure, and the process letters for the transistors do not:
- ss corners take cap high (parameters_cap_high.spice), Ca = 2.23 fF/um2 and dw = 0.245 um;
- ff corners take cap low (parameters_cap_low.spice), Ca = 1.78 fF/um2 and dw = 0.055 um;
- tt, sf and fs are nominal, as at tt 27 C.

| corners | cap_ff | cap_w30_l30_ff | cap_w22p2_l22p2_ff | cap_w1_l1_ff |
|---|---|---|---|---|
| tt, sf, fs at -40, 27, 125 C | 215.177 | 1895.88 | 1042.09 | 2.7902 |
| ss at -40, 27, 125 C | 243.193 | 2117.75 | 1166.47 | 3.60176 |
| ff at -40, 27, 125 C | 189.095 | 1685.72 | 924.655 | 2.12638 |
| spread against tt | -12.1% / +13.0% | -11.1% / +11.7% | -11.3% / +11.9% | -23.8% / +29.1% |

The same hand rule gives each corner as hand + Cw0, in fF:
- 10 x 10 um, ss 2.23 x 10.245^2 = 234.061, + 9.132 = 243.193; ff 1.78 x 10.055^2 = 179.963, + 9.132 = 189.095;
- 30 x 30 um, ss 2039.915 + 77.840 = 2117.755; ff 1607.879 + 77.840 = 1685.719;
- 22.2 x 22.2 um, ss 1123.425 + 43.047 = 1166.472; ff 881.607 + 43.047 = 924.654;
- 1 x 1 um, ss 3.4566 + 0.1452 = 3.6018; ff 1.9812 + 0.1452 = 2.1264.

All agree with the simulator to the digits printed.
The 1 um plate moves most, because its edge, where dw acts, is a quarter of its capacitance (0.645 of 2.645 fF).

## 7. Bounds

The rows in signoff/library/mim_unit.toml hold at every corner, on the extracted netlist.
Each bound was set as the 15-corner extreme of run A (below, with the 0.44 um strip) widened by 10% and rounded outward to 5 fF (0.05 fF for the 1 um plate).
The plate itself did not change with the access strip, so the bounds were not re-derived.
The bounds and run A2's extremes are listed below.

| row | figure | min | max | run A2 |
|---|---|---|---|---|
| mim_unit_cap | cap_ff | 170 fF (0.9 x 188.892) | 270 fF (1.1 x 242.989) | 189.095 to 243.193 fF |
| mim_unit_cap_miller | cap_w30_l30_ff | 1515 fF (0.9 x 1685.10) | 2330 fF (1.1 x 2117.14) | 1685.72 to 2117.75 fF |
| mim_unit_cap_feedforward | cap_w22p2_l22p2_ff | 830 fF (0.9 x 924.199) | 1285 fF (1.1 x 1166.02) | 924.655 to 1166.47 fF |
| mim_unit_cap_min | cap_w1_l1_ff | 1.85 fF (0.9 x 2.10881) | 3.95 fF (1.1 x 3.58419) | 2.12638 to 3.60176 fF |

The 10% margin covers the following:
- the HIZ-LOZ wiring, 3.7% to 5.2% of each tt and ss figure, which is mostly an extraction artefact (section 5). An extraction that drops it moves every figure down by that much, and the ff schematic figures (179.96, 1607.9, 881.61 and 1.9812 fF, run H) stay inside.
- the kit's process spread of dw, 24 nm a sigma, which is 0.5% at 10 um and 4% at 1 um. Mismatch (sw_mm_cmim) is 0.05% at 10 x 10 um.
- model and simulator releases, with the same margin as pass_finger's rows.

A factor of 2 still fails both ways: a plate of half or twice the area, two plates in parallel, or a lost via3 field (HIZ open).
A swap of sizes fails too, as the feed-forward plate (924 to 1166 fF) is outside the Miller row (1515 to 2330 fF).

## 8. Runs

The runs below were made on this machine on 2026-12-24, with signoff 1.6c, ngspice-45 and Magic 8.3.629.

Run A2 is this change's sign-off run: `make layout` at 07:08:09 UTC on a copy of the working tree (main at 8d01e78 with this change and the other open library changes), then `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 07:08:17 to 07:11:38 UTC.
Its results for the mim_unit cells are as follows.
- drc: no violation in mim_unit, mim_unit_w30_l30, mim_unit_w22p2_l22p2, mim_unit_w1_l1 and mim_unit_w30_l4.
- lvs: 1 device and 2 ports match in each of the five.
- pex: wiring 13.74, 98.84, 56.48, 0.6111 and 17.85 fF (same order).
- spec: the four rows above met at 15 of 15 corners.
- Its verdict is PARTIAL (--only), with lvs open only on the guard pieces of signoff/pending.

Run H is `signoff sim signoff/library.toml mim_unit_cap --schematic`, 15 corners, 07:14:04 UTC, on run A2's tree.
It gave 206.04, 1818, 999.04 and 2.645 fF at tt, 234.06, 2039.9, 1123.4 and 3.4566 fF at ss, and 179.96, 1607.9, 881.61 and 1.9812 fF at ff.

Run B0 is `signoff extract signoff/library.toml mim_unit mim_unit_w30_l30 mim_unit_w22p2_l22p2 mim_unit_w1_l1 mim_unit_w30_l4` on main at 8d01e78 (0.44 um strip), built in a scratch folder, 07:05:00 UTC.

Run A is the earlier sign-off run at 04:43:08 UTC that set the bounds, with the 0.44 um strip and ports T and B.
Its 15-corner extremes are the figures in the bounds' brackets (section 7).

tests/test_mim_args.tcl checks the pins and the strip width (`tclsh tests/run.tcl`).
The hand calculation and the Cw0 fit are arithmetic on the numbers above, done with python3 as a calculator.

## 9. Not run

- Mismatch, since the rows have no samples.
- Resistance extraction. The plate, strip and via3 resistance are not in the figures, and at 1 MHz they would not show.
- The plate at other frequencies, its series resistance and its self-resonance.
- mim_unit_w30_l4 in the bench.
- The lock, lef, rebuilt, goals and faults groups.
- A second extraction to test whether the met4-over-met3 term belongs in the figure.
- The access strip's current, which no bench drives. Its width follows from the bound of section 1.1 alone.
