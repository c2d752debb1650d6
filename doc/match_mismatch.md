# Mirror and centroid tilers: mismatch

The tilers: `mirror::interdigitated KIND UNITS RATIO ?NAME?` (lib/rostercells/tile/mirror.tcl) and `centroid::pair KIND UNITS ?ROWS...? ?-name NAME?` (lib/rostercells/tile/centroid.tcl).
The examples: layout/library/tile_match.tcl, schematics in cells/.
The benches: benches/mirror_ratio.sp and benches/pair_offset.sp, one operating point a run.
The rows: signoff/library/match.toml.

## The cells

Every unit is W = 4 um, L = 4 um a finger: 16 um2 a finger.
"Fingers" counts the active fingers of each side; dummies are left out.

| cell | call | row(s), D = dummy unit | fingers A / B | area |
|---|---|---|---|---|
| mirror_n1x1 | `mirror::interdigitated n {4 4 2} 1` | D A B D | 2 / 2 | 533.94 um2 |
| mirror_n1x4 | `mirror::interdigitated n {4 4 2} 4` | D B B A B B D | 2 / 8 | 934.02 um2 |
| mirror_p1x2 | `mirror::interdigitated p {4 4 2} 2` | D B A B D | 2 / 4 | 700.45 um2 |
| centroid_n2x2 | `centroid::pair n {4 4 2}` | AB over BA | 4 / 4 | 1884.8 um2 |
| centroid_p2x2 | `centroid::pair p {4 4 4}` | AB over BA | 8 / 8 | 2837.5 um2 |
| centroid_n4x4 | `centroid::pair n {4 4 2} ABBA BAAB ABBA BAAB` | 4 rows | 16 / 16 | 4165.6 um2 |
| centroid_p4x4 | `centroid::pair p {4 4 4} ABBA BAAB ABBA BAAB` | 4 rows | 32 / 32 | 6313.6 um2 |

Each pair has a dummy unit at each row end and a dummy row above and below.
Each mirror has a dummy unit at each end.
The p pairs have 4 fingers a unit against the n pairs' 2: the kit's pfet AVT is 12 mV um against 8.2 mV um.
Areas are from run A (below).

The schematics list one device line a finger, not one line with m = N.
ngspice draws one mismatch value for an instance and all its m copies.
With m the schematic's offset does not shrink with the finger count (run C0, below).

## The kit's mismatch model

Model files: $PDK_ROOT/sky130A/libs.tech/combined.

- continuous/models_fet.spice, subckt sky130_fd_pr__nfet_g5v0d10v5 (line 15382) and sky130_fd_pr__pfet_g5v0d10v5 (line 36917):
  `delvto = {... + sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)}`.
- continuous/models_global.spice, line 65: `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03` ("5V Nmos VT, data 11.6/sqrt(2)").
- Line 71: `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02` ("5V Pmos VT, estimated, was zero").
- sky130.lib.spice: MC_MM_SWITCH = 1 only in the *_mm sections; mismatch_factor = 1. signoff loads tt_mm for a row's samples, with `.option seed` 1 to 40.

What it varies: vth0 alone, through delvto.
The deltox and mulu0 lines of both subckts are commented out.
There is no current-factor (beta) or oxide mismatch for these devices.

Units and draws:
- l and w are in um (the runs set scale 1e-6: "option SCALE: Scale is set to 1e-06" in each log).
- mult = 1: neither the extraction nor the schematics set it.
- Magic writes each finger as its own device, so each finger draws its own value.
- AVT is per device: 8.2 mV um (n), 12 mV um (p).
  Between two devices it is sqrt(2) times that: 11.6 mV um (n), the kit's data figure.

## Hand calculation

Pelgrom, one finger of W L: sigma(Vth) = AVT / sqrt(W L).
- n: 8.2 mV um / 4 um = 2.05 mV.
- p: 12 mV um / 4 um = 3.00 mV.

N fingers of one side in parallel at one current: the side's Vth shift is the mean of theirs, sigma_f / sqrt(N).

Pair input offset, Vos = Vth_A - Vth_B:
- sigma(Vos) = sigma_f sqrt(1/N_A + 1/N_B).

Mirror ratio error, e = I_B / (K I_A) - 1, both sides at one current density and one VDS:
- e = (gm/Id) (Vth_A - Vth_B), so sigma(e) = (gm/Id) sigma_f sqrt(1/N_A + 1/N_B).
- gm/Id is the one simulated input: probe P1 gives 12.02 /V (n mirror) and 8.28 /V (p mirror), reference diode at 2 uA.

| cell | sigma_f | sqrt(1/N_A + 1/N_B) | sigma(dVth) | hand sigma | hand 3 sigma |
|---|---|---|---|---|---|
| mirror_n1x1 | 2.05 mV | 1.000 | 2.050 mV | 12.02 /V x 2.050 mV = 2.46% | 7.39% |
| mirror_n1x4 | 2.05 mV | 0.791 | 1.621 mV | 12.02 /V x 1.621 mV = 1.95% | 5.84% |
| mirror_p1x2 | 3.00 mV | 0.866 | 2.598 mV | 8.28 /V x 2.598 mV = 2.15% | 6.45% |
| centroid_n2x2 | 2.05 mV | 0.707 | 1.450 mV | 1.450 mV | 4.35 mV |
| centroid_n4x4 | 2.05 mV | 0.354 | 0.725 mV | 0.725 mV | 2.17 mV |
| centroid_p2x2 | 3.00 mV | 0.500 | 1.500 mV | 1.500 mV | 4.50 mV |
| centroid_p4x4 | 3.00 mV | 0.250 | 0.750 mV | 0.750 mV | 2.25 mV |

## Simulated against hand

Simulated sigma, extracted netlists, tt 27 C.
Run A: the rows' 40 samples (seeds 1 to 40). sigma = (upper - lower) / 6 of the row's mean +- 3 sigma.
Run S: 300 samples (seeds 1 to 300; the first 40 are run A's).

| cell | run A mean | run A sigma | A / hand | run S mean | run S sigma | S / hand |
|---|---|---|---|---|---|---|
| mirror_n1x1 | -0.487% | 2.263% | 0.92 | -0.232% | 2.489% | 1.01 |
| mirror_n1x4 | +0.147% | 2.165% | 1.11 | -0.036% | 2.022% | 1.04 |
| mirror_p1x2 | +0.679% | 2.545% | 1.18 | +0.015% | 2.285% | 1.06 |
| centroid_n2x2 | +0.056 mV | 1.297 mV | 0.89 | +0.138 mV | 1.402 mV | 0.97 |
| centroid_n4x4 | -0.024 mV | 0.668 mV | 0.92 | +0.047 mV | 0.735 mV | 1.01 |
| centroid_p2x2 | -0.500 mV | 1.636 mV | 1.09 | -0.083 mV | 1.519 mV | 1.01 |
| centroid_p4x4 | +0.062 mV | 0.759 mV | 1.01 | +0.010 mV | 0.745 mV | 0.99 |

A sigma from n samples has a standard error of about 1 / sqrt(2 (n - 1)): 11% at 40, 4.1% at 300.
Run A's ratios, 0.89 to 1.18, lie within 1.6 standard errors of 1.
Run S's, 0.97 to 1.06, within 1.5.
A factor of 2 would show: a side drawn with half its fingers, or one draw shared by m copies, gives sqrt(2) or more.
The one-draw-for-m case did show, in run C0: with m = N schematics the pairs gave sigma 3.44, 2.36, 4.37 and 5.00 mV (n2x2, n4x4, p2x2, p4x4), against 2.90 mV (n) and 4.24 mV (p) for one draw a side, whatever N.
With one line a finger (run C) the schematics give 1.43, 0.62, 1.65 and 0.72 mV, and 2.76%, 1.73% and 2.10% for the mirrors: within sampling of the hand figures.

## The rows and their figures

Run A, mean +- 3 sigma of 40 samples at tt 27 C:

| row | lower | upper | bound |
|---|---|---|---|
| mirror_n1x1_ratio_mc | -7.277% | +6.303% | +-11% |
| mirror_n1x4_ratio_mc | -6.349% | +6.643% | +-11% |
| mirror_p1x2_ratio_mc | -6.956% | +8.314% | +-11% |
| centroid_n2x2_offset_mc | -3.835 mV | +3.948 mV | +-6 mV |
| centroid_n4x4_offset_mc | -2.028 mV | +1.980 mV | +-6 mV |
| centroid_p2x2_offset_mc | -5.407 mV | +4.407 mV | +-6 mV |
| centroid_p4x4_offset_mc | -2.214 mV | +2.338 mV | +-6 mV |

Run A, no mismatch, 15 corners (systematic):

| row | least | most | bound |
|---|---|---|---|
| mirror_n1x1_ratio | -9.4e-10% (ss_125) | +7.9e-10% | +-1.4% |
| mirror_n1x4_ratio | -1.4e-9% | +1.7e-9% (tt_27) | +-1.4% |
| mirror_p1x2_ratio | -9.4e-10% (ff_m40) | +7.9e-10% | +-1.4% |
| centroid_n2x2_offset | -4.3e-9 mV | +8.2e-9 mV (ss_27) | +-1 mV |
| centroid_n4x4_offset | -3.9e-8 mV | +4.6e-8 mV (ff_27) | +-1 mV |
| centroid_p2x2_offset | -1.8e-9 mV | +3.8e-9 mV (sf_125) | +-1 mV |
| centroid_p4x4_offset | -4.2e-8 mV (ff_125) | +2.6e-8 mV | +-1 mV |

The systematic figures are zero to the solver's precision, at every corner.
The extracted A and B sides are the same devices, finger for finger: the same w, l and the same mix of ad, as, pd, ps.
The kit's models use no layout-dependent stress here (sa = sb = sd = 0), and the extraction is "c": no wire resistance.
So these rows check the wiring and the unit count (a unit on the wrong side, a lost finger), not a gradient.
The kit has no gradient model; the common centroid is there for silicon, and no simulation here shows it.

## Bounds

Every bound is the project's own, from the LDO's output error budget (architecture, section 6, review R10).

Mismatch, 3 sigma:
- Error amplifier offset x 2.5 (VOUT = 2.5 VFB) within 25 mV at VOUT: 10 mV 3 sigma at the pair's input, mirror load included.
- Split in root-sum-square: 6 mV for the pair, 8 mV for the mirror load (6^2 + 8^2 = 10^2).
- Pair rows: mean +- 3 sigma within +-6 mV.
- A mirror's ratio error e moves the pair's input by e Id/gm. Every pair example has gm/Id >= 14 /V at 2 uA a side (probe P1: 15.19, 18.76, 14.00, 18.72 /V for n2x2, n4x4, p2x2, p4x4).
- Mirror rows: 8 mV x 14 /V = 11%, mean +- 3 sigma within +-11%.
- The 1:4 and 1:2 mirrors are held to the load's bound: a ratio error in a load converts to offset the same way.

Systematic, over corners:
- 10 mV at VOUT, 4 mV at the input, for all systematic error.
- The pair takes 1 mV: rows within +-1 mV.
- The mirror takes 1 mV: 1 mV x 14 /V = 1.4%, rows within +-1.4%.
- The other 2 mV are left to the amplifier's finite gain and its bias.

Margins in run A: the worst pair, centroid_p2x2, at 5.41 mV of 6; the worst mirror, mirror_p1x2, at 8.31% of 11%.
With 40 samples a 3-sigma figure moves by about 11% from draw to draw (run S puts centroid_p2x2 at 4.64 mV).

## Operating points

From probe P1, tt 27 C, extracted cells:
- n mirror reference at 2 uA: V(DA) = 0.918 V. p mirror: VSG = 1.228 V.
- n pairs, gates at 1.2 V, 2 uA a side: common source at 0.238 V (n2x2) and 0.297 V (n4x4).
- p pairs: common source at 2.524 V (p2x2) and 2.456 V (p4x4).

For sizing: at VREF = 1.2 V an n pair of these units leaves 0.24 to 0.30 V for its tail at tt 27 C, less at a slow cold corner.

## Runs

All on this machine, 2026-12-24, signoff 1.6c, ngspice-45, at commit 23e60c0 (the tilers, cells, benches and rows; this page came after).

Run A: `make layout`, then `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 05:01:46 to 05:02:06 UTC.
- drc, lvs, pex pass for all seven mirror_* and centroid_* cells ("no violation"; 4 to 64 devices and 5 or 6 ports match).
- spec: 21 of 21 rows met, the 14 above among them.
- drc, lvs and pex are OPEN for other cells (ladder_5, passarray_16, ring_pmos_unit, xres_segment, the guard pieces' lvs), all on signoff/pending.
- Inputs: benches/mirror_ratio.sp sha256 25088d33037d..., benches/pair_offset.sp sha256 11edf1202bf7....

Run S: `signoff sim signoff/library.toml mirror_ratio --samples 300`, then the same for pair_offset, 05:02:06 to 05:03:22 UTC. Extracted netlists.
Means and sigmas read from the 600 run logs (build/signoff/library.sim.*/spec/*/tt_27_sample_*/run.log).

Run C: `signoff sim signoff/library.toml mirror_ratio --schematic --samples 40`, then pair_offset, at 05:03:29 UTC. The committed schematics, one line a finger.

Run C0: the same pair_offset and mirror_ratio commands at 04:59:52 UTC, on a first version of the schematics with one line a side and m = N. Those schematics were not committed; the run is not repeatable from the commit. Mirror figures of C0: 4.13%, 2.84%, 3.69% sigma.

Probe P1: `ngspice -b` on one deck, one thread, 05:03:32 UTC: the tt lines that signoff writes, the extracted cells of run A.
- gm/Id of a mirror: the reference current at 2.02 and 1.98 uA, gm/Id = 0.02 / dV(DA).
- gm/Id of a pair: GB - GA at +0.5 and -0.5 mV, gm/Id = d(IB - IA) / 1 mV / 2 uA.
- The deck was a scratch file under build/ and is not kept.

The hand calculation is arithmetic on the numbers on this page (python3 as a calculator).

ngspice runs that the rows add to a signoff run: 110, one operating point each.
- mirror_ratio: 15 corners + 40 samples = 55; about 0.7 s of CPU each.
- pair_offset: 15 corners + 40 samples = 55; about 3.9 s of CPU each (four pairs and their offset loops).
- About 4.2 min of CPU in all; run A's spec group took 19 s on 8 cores.

## Not run

- The lock, lef, rebuilt, goals and faults groups: run A was --only drc,lvs,pex,spec.
- Mismatch away from tt 27 C: signoff draws a row's samples at the typical corner only.
- Gradients: the kit has no gradient model.
- Beta and oxide mismatch: the kit varies only vth0 for these devices.
- Resistance extraction ("rc").
- The amplifier as a whole (pair and mirror load together): the 10 mV budget is checked as two shares.
- A mirror's ratio error with unequal drain voltages: the bench holds DB at V(DA).
- signoff drc and lvs on other tiler sizes. A scratch run (not kept) drew seven others (W 0.42 to 10 um, L 0.5 to 2 um, 1 to 5 fingers, 1:1 to 1:5, rows AB/BA, ABBA, ABBA/BAAB): drc and lvs clean in signoff.
