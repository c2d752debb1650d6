# Mirror and centroid tilers

## 1. Design

Two tilers draw the library's matched groups from nmos_unit and pmos_unit cells.
`mirror::interdigitated KIND UNITS RATIO ?NAME?` (lib/rostercells/tile/mirror.tcl) draws a 1:K current mirror in one row.
`centroid::pair KIND UNITS ?ROWS...? ?-name NAME?` (lib/rostercells/tile/centroid.tcl) draws a common-centroid differential pair.
Both read a unit's ports and drawn box from its saved .mag through `rostercells::cell_frame`.
The units are pitched by their drawn box and the MV diffusion gap, not by the abutment box, since the dummy fingers of neighbours are meant to sit at that gap.

The examples are drawn by layout/library/tile_match.tcl, and their schematics are in cells/.
Every unit is W = 4 um and L = 4 um a finger (16 um2 a finger).
In the table below, fingers count the active fingers of each side, and the area is the drawn box.

| cell | call | rows, D = dummy unit | fingers A / B | drawn box |
|---|---|---|---|---|
| mirror_n1x1 | `mirror::interdigitated n {4 4 2} 1` | D A B D | 2 / 2 | 74.78 x 7.105 um |
| mirror_n1x4 | `mirror::interdigitated n {4 4 2} 4` | D B B A B B D | 2 / 8 | 131.09 x 7.105 um |
| mirror_p1x2 | `mirror::interdigitated p {4 4 2} 2` | D B A B D | 2 / 4 | 94.21 x 7.435 um |
| centroid_n2x2 | `centroid::pair n {4 4 2}` | AB over BA | 4 / 4 | 80.70 x 23.36 um |
| centroid_p2x2 | `centroid::pair p {4 4 4}` | AB over BA | 8 / 8 | 115.60 x 24.68 um |
| centroid_n4x4 | `centroid::pair n {4 4 2} ABBA BAAB ABBA BAAB` | 4 rows | 16 / 16 | 118.24 x 35.24 um |
| centroid_p4x4 | `centroid::pair p {4 4 4} ABBA BAAB ABBA BAAB` | 4 rows | 32 / 32 | 170.26 x 37.22 um |

Each pair has a dummy unit at each row end and a dummy row above and below.
Each mirror has a dummy unit at each end.
The p pairs have 4 fingers a unit against the n pairs' 2, because the kit's pfet AVT is 12 mV um against 8.2 mV um.

The schematics list one device line a finger, not one line with m = N.
ngspice draws one mismatch value for an instance and all its m copies, so with m the schematic's offset would not shrink with the finger count (run C0, section 9).

### 1.1 Centroid pair wiring

Each active row of a pair carries five met3 buses over its diffusion.
The gate buses lie next to the units' gate strips, the drain buses next to their drain bars, and S lies between the two groups.
No gate bus runs beside a drain bus, and S, the pair's common source, shields one group from the other.
Each unit has three met2 straps, and each strap runs only from its via1 or drain bar to its own bus.
So no gate strap crosses a drain bus, and no drain strap crosses a gate bus.

The bus slots of the first two active rows are listed below, counted from the units' gate side.

| active row | slot 0 | slot 1 | slot 2 | slot 3 | slot 4 |
|---|---|---|---|---|---|
| 1, 3, ... (upright) | GA | GB | S | DB | DA |
| 2, 4, ... (upside down) | GB | GA | S | DA | DB |

A and B trade slots from one row to the next, and every other row is placed upside down (Magic orientation v).
Rows therefore meet gate side to gate side or tap side to tap side, and a bus of one row faces only GA-to-GB or DA-to-DB across the gap to the next.
The buses join on met2 lines beside the array, outward G, S, D, with A's lines on the left and B's on the right.
A gate or drain bus reaches only its own side's lines, and S reaches both.
A met1 tap line outside each side's lines joins the rows' tap strips, and B is labelled on the left one.
With an even number of rows each side's wiring is the mirror image of the other's, and Magic extracts the same capacitance for every A net as for its B counterpart (section 2).

Rows are packed at the same clearance as before, so the channels of upside-down rows sit off the upright rows' pitch (by 0.56 um for these n units), and a mask shift moves the two ways differently.
The tiler therefore refuses ROWS whose upright rows hold more A than B units, or fewer, in addition to its count and centroid checks.
Every example, and every pattern of rows that each hold as many A as B, passes.

## 2. Wiring capacitance

The pair's wiring was measured from Magic's extraction (signoff's extraction, "c", coupling capacitance between nets) before and after the bus change.
Before, the band was GA DA S DB GB in every row, so each gate bus ran beside its own drain bus, and every strap crossed the whole band.
The table below gives the gate-to-drain capacitance of each side and the source-to-gate capacitance, in fF.

| cell | run | GA-DA | GB-DB | S-GA | S-GB | S-GB / S-GA - 1 | GA-DB | GB-DA |
|---|---|---|---|---|---|---|---|---|
| centroid_n2x2 | B0 | 19.997 | 19.943 | 3.745 | 4.035 | +7.7% | 0.660 | 0.739 |
| centroid_n2x2 | A2 | 2.197 | 2.197 | 11.681 | 11.681 | 0.0% | 0.494 | 0.494 |
| centroid_n4x4 | B0 | 61.868 | 61.648 | 15.095 | 16.097 | +6.6% | 2.559 | 2.869 |
| centroid_n4x4 | A2 | 8.526 | 8.526 | 37.591 | 37.591 | 0.0% | 1.918 | 1.918 |
| centroid_p2x2 | B0 | 29.858 | 30.068 | 6.447 | 6.942 | +7.7% | 1.138 | 1.555 |
| centroid_p2x2 | A2 | 4.646 | 4.646 | 18.117 | 18.117 | 0.0% | 0.895 | 0.895 |
| centroid_p4x4 | B0 | 93.808 | 94.608 | 25.968 | 27.737 | +6.8% | 4.719 | 6.349 |
| centroid_p4x4 | A2 | 18.328 | 18.328 | 59.480 | 59.480 | 0.0% | 3.660 | 3.660 |

In run A2 every A figure equals its B counterpart to the six digits that Magic prints.
The figures to the body B differ by less than 0.05% (centroid_n4x4: B-GA 39.163 fF, B-GB 39.172 fF).

What remains from gate to drain is the units' own.
A unit extracted alone (run U) holds 0.727 fF from D to G (n, 2 fingers) and 1.743 fF (p, 4 fingers), from its met1 columns beside the poly gates.
centroid_n4x4 shows 0.533 fF a unit and centroid_p4x4 1.146 fF, less than a unit alone, as the buses above shield part of it.

S now runs beside a gate bus in every row, so S-G has grown, and the two gate buses run side by side.
The total wiring on GA in centroid_n4x4 is about the same, 147.5 fF before and 150.8 fF after (sum of every coupling to GA).
Seen from the gate, only the gate-to-drain part is multiplied by the stage's gain.

The drawn boxes grew by 0.5% to 1.1%, from the second tap line (0.7 um of width) and 35 nm of height.

## 3. The kit's mismatch model

The model files are under $PDK_ROOT/sky130A/libs.tech/combined:
- continuous/models_fet.spice, subckt sky130_fd_pr__nfet_g5v0d10v5 (line 15382) and sky130_fd_pr__pfet_g5v0d10v5 (line 36917), with `delvto = {... + sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)}`;
- continuous/models_global.spice, line 65, `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03` ("5V Nmos VT, data 11.6/sqrt(2)");
- line 71, `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02` ("5V Pmos VT, estimated, was zero");
- sky130.lib.spice, where MC_MM_SWITCH = 1 only in the *_mm sections and mismatch_factor = 1. signoff loads tt_mm for a row's samples, with `.option seed` 1 to 40.

The model varies vth0 alone, through delvto.
The deltox and mulu0 lines of both subckts are commented out, so there is no current-factor (beta) or oxide mismatch for these devices.

l and w are in um (each run's log reads "option SCALE: Scale is set to 1e-06"), and mult = 1, since neither the extraction nor the schematics set it.
Magic writes each finger as its own device, so each finger draws its own value.
AVT is per device, 8.2 mV um (n) and 12 mV um (p). Between two devices it is sqrt(2) times that, 11.6 mV um for the nfet, the kit's data figure.

## 4. Hand calculation

Pelgrom gives sigma(Vth) = AVT / sqrt(W L) for one finger of W L:
- n, 8.2 mV um / 4 um = 2.05 mV;
- p, 12 mV um / 4 um = 3.00 mV.

N fingers of one side in parallel at one current shift by the mean of their Vth, sigma_f / sqrt(N).
The pair's input offset, Vos = Vth_A - Vth_B, then has sigma(Vos) = sigma_f sqrt(1/N_A + 1/N_B).
A mirror's ratio error, e = I_B / (K I_A) - 1, with both sides at one current density and one VDS, is e = (gm/Id) (Vth_A - Vth_B), so sigma(e) = (gm/Id) sigma_f sqrt(1/N_A + 1/N_B).
gm/Id is the one simulated input, 12.02 /V (n mirror) and 8.28 /V (p mirror) with the reference diode at 2 uA (probe P1).

The hand figures are listed below.

| cell | sigma_f | sqrt(1/N_A + 1/N_B) | sigma(dVth) | hand sigma | hand 3 sigma |
|---|---|---|---|---|---|
| mirror_n1x1 | 2.05 mV | 1.000 | 2.050 mV | 12.02 /V x 2.050 mV = 2.46% | 7.39% |
| mirror_n1x4 | 2.05 mV | 0.791 | 1.621 mV | 12.02 /V x 1.621 mV = 1.95% | 5.84% |
| mirror_p1x2 | 3.00 mV | 0.866 | 2.598 mV | 8.28 /V x 2.598 mV = 2.15% | 6.45% |
| centroid_n2x2 | 2.05 mV | 0.707 | 1.450 mV | 1.450 mV | 4.35 mV |
| centroid_n4x4 | 2.05 mV | 0.354 | 0.725 mV | 0.725 mV | 2.17 mV |
| centroid_p2x2 | 3.00 mV | 0.500 | 1.500 mV | 1.500 mV | 4.50 mV |
| centroid_p4x4 | 3.00 mV | 0.250 | 0.750 mV | 0.750 mV | 2.25 mV |

## 5. Simulated against hand

The simulated sigmas below are from extracted netlists at tt 27 C, as sigma = (upper - lower) / 6 of a row's mean +- 3 sigma.
The mirrors' figures come from runs A and S, and the pairs' from runs A2 and S2 (section 9). The mirror cells are unchanged between them.

| cell | 40 samples, mean | 40 samples, sigma | / hand | 300 samples, mean | 300 samples, sigma | / hand |
|---|---|---|---|---|---|---|
| mirror_n1x1 | -0.487% | 2.263% | 0.92 | -0.232% | 2.489% | 1.01 |
| mirror_n1x4 | +0.147% | 2.165% | 1.11 | -0.036% | 2.022% | 1.04 |
| mirror_p1x2 | +0.679% | 2.545% | 1.18 | +0.015% | 2.285% | 1.06 |
| centroid_n2x2 | -0.264 mV | 1.399 mV | 0.97 | +0.053 mV | 1.411 mV | 0.97 |
| centroid_n4x4 | -0.097 mV | 0.625 mV | 0.86 | +0.021 mV | 0.689 mV | 0.95 |
| centroid_p2x2 | +0.354 mV | 1.473 mV | 0.98 | -0.068 mV | 1.498 mV | 1.00 |
| centroid_p4x4 | -0.003 mV | 0.754 mV | 1.01 | -0.068 mV | 0.758 mV | 1.01 |

A sigma from n samples has a standard error of about 1 / sqrt(2 (n - 1)), 11% at 40 samples and 4.1% at 300.
The 40-sample ratios, 0.86 to 1.18, lie within 1.6 standard errors of 1, and the 300-sample ratios, 0.95 to 1.06, within 1.5.
A factor of 2 would show, since a side drawn with half its fingers, or one draw shared by m copies, gives sqrt(2) or more.
The one-draw-for-m case did show in run C0, where schematics with m = N gave 3.44, 2.36, 4.37 and 5.00 mV (n2x2, n4x4, p2x2, p4x4), against 2.90 mV (n) and 4.24 mV (p) for one draw a side, whatever N.
With one line a finger (run C) the schematics give 1.43, 0.62, 1.65 and 0.72 mV, and 2.76%, 1.73% and 2.10% for the mirrors, within sampling of the hand figures.

## 6. Rows and their figures

The mismatch rows hold mean +- 3 sigma of 40 samples at tt 27 C. Run A2 gave the figures below.

| row | lower | upper | bound |
|---|---|---|---|
| mirror_n1x1_ratio_mc | -7.277% | +6.303% | +-11% |
| mirror_n1x4_ratio_mc | -6.349% | +6.643% | +-11% |
| mirror_p1x2_ratio_mc | -6.956% | +8.314% | +-11% |
| centroid_n2x2_offset_mc | -4.462 mV | +3.934 mV | +-6 mV |
| centroid_n4x4_offset_mc | -1.974 mV | +1.779 mV | +-6 mV |
| centroid_p2x2_offset_mc | -4.064 mV | +4.772 mV | +-6 mV |
| centroid_p4x4_offset_mc | -2.267 mV | +2.260 mV | +-6 mV |

The systematic rows run without mismatch at all 15 corners. Run A2 gave the figures below.

| row | least | most | bound |
|---|---|---|---|
| mirror_n1x1_ratio | -9.4e-10% (ss_125) | +7.9e-10% | +-1.4% |
| mirror_n1x4_ratio | -1.4e-9% | +1.7e-9% (tt_27) | +-1.4% |
| mirror_p1x2_ratio | -9.4e-10% (ff_m40) | +7.9e-10% | +-1.4% |
| centroid_n2x2_offset | -4.3e-9 mV | +8.2e-9 mV (ss_27) | +-1 mV |
| centroid_n4x4_offset | -4.7e-8 mV (tt_125) | +3.3e-8 mV | +-1 mV |
| centroid_p2x2_offset | -4.1e-9 mV (ff_27) | +2.5e-9 mV | +-1 mV |
| centroid_p4x4_offset | -2.2e-8 mV (tt_27) | +1.2e-8 mV | +-1 mV |

The systematic figures are zero to the solver's precision at every corner.
The extracted A and B sides are the same devices, finger for finger, with the same w, l and mix of ad, as, pd and ps.
The kit's models use no layout-dependent stress here (sa = sb = sd = 0), and the extraction is "c", with no wire resistance.
These rows therefore check the wiring and the unit count (a unit on the wrong side, a lost finger), not a gradient.
The kit has no gradient model, so the common centroid is there for silicon, and no simulation here shows it.

## 7. Bounds

Every bound is the project's own, from the LDO's output error budget (architecture, section 6, review R10).

For mismatch at 3 sigma:
- the error amplifier's offset times 2.5 (VOUT = 2.5 VFB) must stay within 25 mV at VOUT, which is 10 mV 3 sigma at the pair's input, mirror load included;
- this is split in root-sum-square, 6 mV for the pair and 8 mV for the mirror load (6^2 + 8^2 = 10^2);
- the pair rows hold mean +- 3 sigma within +-6 mV;
- a mirror's ratio error e moves the pair's input by e Id/gm, and every pair example has gm/Id >= 14 /V at 2 uA a side (probe P1: 15.19, 18.76, 14.00 and 18.72 /V for n2x2, n4x4, p2x2 and p4x4);
- the mirror rows hold mean +- 3 sigma within 8 mV x 14 /V = 11%;
- the 1:4 and 1:2 mirrors are held to the load's bound, because a ratio error in a load converts to offset the same way.

For systematic error over corners:
- 10 mV at VOUT is 4 mV at the input, for all systematic error;
- the pair takes 1 mV, so its rows hold +-1 mV;
- the mirror takes 1 mV, 1 mV x 14 /V = 1.4%, so its rows hold +-1.4%;
- the other 2 mV are left to the amplifier's finite gain and its bias.

In run A2 the worst pair, centroid_p2x2, stands at 4.77 mV of 6, and the worst mirror, mirror_p1x2, at 8.31% of 11%.
With 40 samples a 3-sigma figure moves by about 11% from one draw to another (run S2 puts centroid_p2x2 at 4.56 mV).
The bounds in signoff/library/match.toml are unchanged by the bus change.

## 8. Operating points

Probe P1 gave the operating points below, at tt 27 C on the extracted cells.
- The n mirror's reference at 2 uA sits at V(DA) = 0.918 V, and the p mirror at VSG = 1.228 V.
- With the n pairs' gates at 1.2 V and 2 uA a side, the common source sits at 0.238 V (n2x2) and 0.297 V (n4x4).
- The p pairs' common source sits at 2.524 V (p2x2) and 2.456 V (p4x4).

P1 ran on the pairs as drawn before the bus change (run A's cells).
An operating point does not see wiring capacitance, which is all that the bus change moved, so P1 was not repeated.
At VREF = 1.2 V an n pair of these units leaves 0.24 to 0.30 V for its tail at tt 27 C, and less at a slow, cold corner.

## 9. Runs

The runs below were made on this machine on 2026-12-24, with signoff 1.6c, ngspice-45 and Magic 8.3.629.

Run A2 is this change's sign-off run.
`make layout` ran at 07:08:09 UTC on a copy of the working tree (main at 8d01e78 with this change and the other open library changes), then `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 07:08:17 to 07:11:38 UTC.
Its results for these cells are as follows.
- drc: no violation in any of the seven.
- lvs: 4 to 64 devices and 5 or 6 ports match in each.
- pex: wiring 137.9, 428.4, 479.7 and 1288 fF (centroid_n2x2, n4x4, p2x2, p4x4), and 20.16, 57.78 and 99.31 fF (mirror_n1x1, n1x4, p1x2).
- spec: the 14 rows above met. pair_offset and mirror_ratio ran at 15 corners and 40 fixed-seed samples each.
- Its verdict is PARTIAL (--only), with lvs open only on the guard pieces of signoff/pending.

Run B0 is the extraction before the bus change.
`git archive 8d01e78` was unpacked into a scratch folder and built with `make layout`, then `signoff extract signoff/library.toml centroid_n2x2 centroid_n4x4 centroid_p2x2 centroid_p4x4`, 07:11:44 UTC.
The capacitances of section 2 come from its build/extracted netlists and from run A2's build/signoff/library/netlists, summed over each pair of nets by a short python3 script (not kept).

Run S2 is `signoff sim signoff/library.toml pair_offset --samples 300`, 07:11:42 to 07:12:49 UTC, on run A2's layout.
Its means and sigmas are from the row figures it prints (mean +- 3 sigma).

Run U is a scratch extraction of nmos_unit_w4_l4_nf2 and pmos_unit_w4_l4_nf4 alone, at 06:59:23 UTC, with `signoff extract` on a scratch copy whose library.toml listed them beside schematics typed for the purpose. Neither was kept.

Run V is a scratch sign-off of other centroid sizes, drawn by centroid::pair and checked by `signoff run ... --only drc,lvs`, ending at 07:04:36 UTC, with schematics typed by a short script (not kept).
The sizes were n {0.42 0.5 1} AB BA, p {0.42 0.5 1} ABBA BAAB, n {10 2 5} AB BA, p {2 1 3} with three rows ABBA BAAB ABBA, n {1 1 2} AA BB BB AA, n {0.42 0.5 1} in 8 rows, and p {2 20 1} AB BA.
All seven were drc and lvs clean.

The drawn boxes of section 1 were read from run A2's .mag files with `rostercells::cell_frame` in tclsh, and those before the change from run B0's.
The refactor that moved the tilers to `rostercells::cell_frame` was checked on its own at 07:16 UTC. The working tree was built with the old centroid.tcl, and build/mag was compared with run B0's, with timestamps and the abutment-box property (FIXED_BBOX, from the parallel abutment-box change) stripped. Every mirror, centroid and unit cell was the same.

The earlier runs below are at commit 23e60c0 and remain valid for the cells that they name.
- Run A, `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 05:01:46 to 05:02:06 UTC. Its mirror figures equal run A2's to every printed digit, since the mirror cells did not change.
- Run S, `signoff sim signoff/library.toml mirror_ratio --samples 300`, 05:02:06 UTC. Its mirror means and sigmas are from the 300 run logs.
- Run C, `signoff sim signoff/library.toml mirror_ratio --schematic --samples 40`, then pair_offset, 05:03:29 UTC, on the committed schematics, one line a finger.
- Run C0, the same commands at 04:59:52 UTC on a first version of the schematics with one line a side and m = N. Those schematics were not committed, so the run is not repeatable. Its mirror figures were 4.13%, 2.84% and 3.69% sigma.
- Probe P1, `ngspice -b` on one deck with one thread, 05:03:32 UTC, on the tt lines that signoff writes and run A's extracted cells. gm/Id of a mirror came from the reference current at 2.02 and 1.98 uA (0.02 / dV(DA)), and of a pair from GB - GA at +0.5 and -0.5 mV (d(IB - IA) / 1 mV / 2 uA). The deck was a scratch file and is not kept.

The hand calculation is arithmetic on the numbers on this page (python3 as a calculator).

The rows add 110 ngspice runs to a signoff run, one operating point each:
- mirror_ratio, 15 corners and 40 samples, about 0.7 s of CPU each;
- pair_offset, 15 corners and 40 samples, about 3.9 s of CPU each (four pairs and their offset loops).

## 10. Not run

- The lock, lef, rebuilt, goals and faults groups, since run A2 was --only drc,lvs,pex,spec.
- Mismatch away from tt 27 C, because signoff draws a row's samples at the typical corner only.
- Gradients, as the kit has no gradient model.
- Beta and oxide mismatch, as the kit varies only vth0 for these devices.
- Resistance extraction ("rc").
- The amplifier as a whole (pair and mirror load together), since the 10 mV budget is checked as two shares.
- A mirror's ratio error with unequal drain voltages, because the bench holds DB at V(DA).
- Probe P1 on the pairs after the bus change.
- A pair with an odd number of rows in the wiring comparison. Its two sides are not mirror images, and none of the examples has one.
