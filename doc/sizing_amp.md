# Sizing: error amplifier

The error amplifier is a telescopic stage. An NMOS pair (ME1 on VFB, ME2 on
VREF) carries its tail current MET up through NMOS cascodes ME1C and ME2C,
gated at vcn, into a PMOS low-voltage cascode mirror (ME3 and ME4 with
cascodes ME3C and ME4C, gated at vbpc). The output is ME2C's and ME4C's
common drain, the pass gate PG, which drives passarray_60 directly. VFB
sits on the mirror's diode side, so PG rises with VFB. Every figure below
comes from sizing/amp.tcl, which writes the tables in sizing/amp/.

With the sizes of sizing/sizes.tcl as run (section 1), the amplifier meets
every requirement of this study: at least 60.59 dB of DC gain at all 15
corners, both VIN and 100 uA to 10 mA, a gate range of 0.977 V at VIN
3.3 V and 10 mA, and an input offset of 1.68 mV (1 sigma). Its own current
is 8.45 uA against the 5.5 uA of the quiescent budget, and its gain margin
at VIN 4.5 V is 0.59 dB. Section 6 recommends a tail of 8 units and a
cascode gate 0.3 V higher, which give 4.49 uA and at least 67.73 dB.

## 1. Topology and sizes

The devices and their currents at tt 27 C, VIN 3.3 V and 1 mA (run F,
sizing/amp/ops.csv) are listed in the table below. Every device is a
5 V kit device, one line a finger, W and L in um.

| device | type | W / L | fingers | current | role |
|---|---|---|---|---|---|
| ME1, ME2 | nfet_g5v0d10v5 | 4 / 4 | 8 a side | 3.97 uA | input pair |
| ME1C, ME2C | nfet_g5v0d10v5 | 4 / 2 | 8 a side | 3.97 uA | pair cascodes, gate vcn |
| MET | nfet_g5v0d10v5 | 4 / 4 | 16 | 7.93 uA | tail, 16 units from nbias |
| ME3, ME4 | pfet_g5v0d10v5 | 4 / 4 | 32 a side | 3.97 uA | mirror |
| ME3C, ME4C | pfet_g5v0d10v5 | 4 / 4 | 16 a side | 3.97 uA | mirror cascodes, gate vbpc |
| MBC | pfet_g5v0d10v5 | 4 / 4 | 1 | 0.52 uA | vbpc diode under RC |
| MNC | nfet_g5v0d10v5 | 4 / 4 | 1 | 0.52 uA | vbpc sink from nbias |

RC is one res_xhigh_po segment of 0.69 by 95.16 um (amp_rc_l_um), made by
sizing/make_sizes.tcl for 0.15 V at 0.5 uA, so ME3 and ME4 sit at
I RC + VSG(MBC) - VSG(ME4C) (0.20 V at tt 27 C). vcn is VREF (1 + RX / RB)
with one segment of RX over the four of RB, 1.5 V. The sizes read by the
runs are kept in sizing/amp/sizes.csv. Note that sizes.tcl changed while
this study ran (the tail went from 8 to 16 units and the pair's cascodes
were added), so the tables hold the sizes of 12:06 UTC that sizes.csv lists.

## 2. Operating points

The operating points of the amplifier's main devices at the three corners
of the gm/Id tables, VIN 3.3 V and 1 mA, are listed in the table below
(run F, sizing/amp/ops.csv). id is summed over fingers, id/W is over the
whole drawn width, and the margin is |vds| - |vdsat| of one finger.

| corner | device | id | gm/Id | id/W | gm/gds | vds | vdsat | margin |
|---|---|---|---|---|---|---|---|---|
| tt_27 | ME2 | 3.97 uA | 15.01 /V | 124 nA/um | 74.1 | 0.258 V | 0.101 V | 0.157 V |
| tt_27 | ME2C | 3.97 uA | 18.09 /V | 124 nA/um | 1152 | 1.753 V | 0.075 V | 1.678 V |
| tt_27 | ME4 | 3.97 uA | 16.05 /V | 31 nA/um | 106 | 0.201 V | 0.091 V | 0.110 V |
| tt_27 | ME4C | 3.97 uA | 13.94 /V | 62 nA/um | 435 | 0.852 V | 0.120 V | 0.733 V |
| tt_27 | MET | 7.93 uA | 14.55 /V | 124 nA/um | 57.1 | 0.237 V | 0.098 V | 0.139 V |
| ss_125 | ME2 | 3.51 uA | 11.91 /V | 110 nA/um | 48.3 | 0.260 V | 0.124 V | 0.135 V |
| ss_125 | ME4 | 3.51 uA | 13.11 /V | 27 nA/um | 72.4 | 0.208 V | 0.108 V | 0.099 V |
| ff_m40 | ME2 | 4.60 uA | 18.11 /V | 144 nA/um | 101 | 0.257 V | 0.085 V | 0.172 V |
| ff_m40 | ME4 | 4.60 uA | 18.50 /V | 36 nA/um | 129 | 0.197 V | 0.079 V | 0.118 V |

The pair's and the mirror's gm/Id is compared with the gm/Id tables of
sizing/gmid/ at the same id/W in the table below (sizing/amp/gmid.csv).
The tables were read at their L = 4 um rows, which were added while this
study ran, at |VDS| 1.5 V with the body at the source.

| corner | device | id/W | gm/Id, run F | gm/Id, table | difference |
|---|---|---|---|---|---|
| tt_27 | ME2 | 124 nA/um | 15.01 /V | 14.91 /V | +0.6% |
| tt_27 | ME4 | 31 nA/um | 16.05 /V | 16.17 /V | -0.8% |
| ss_125 | ME2 | 110 nA/um | 11.91 /V | 11.82 /V | +0.8% |
| ss_125 | ME4 | 27 nA/um | 13.11 /V | 13.24 /V | -1.0% |
| ff_m40 | ME2 | 144 nA/um | 18.11 /V | 18.06 /V | +0.3% |
| ff_m40 | ME4 | 36 nA/um | 18.50 /V | 18.63 /V | -0.7% |

## 3. Gate range

### 3.1 Closed loop at both ends

Each corner, VIN (3.3 and 4.5 V) and load (0, 100 uA, 1 mA and 10 mA) is
one closed-loop operating point from circuit::loop_deck (SENSE on VOUT,
100 pF, a resistive load). Every run passes the loop deck's own check
(VFB within 50 mV of VREF, supply current 0 to 100 uA beyond the load) and
this study's (the same current window). Over the 120 points (run F,
sizing/amp/loop.csv) VOUT is 2.99826 to 3.00164 V and VFB - VREF is -0.12
to 1.23 mV. Two points needed the loop deck's third op method (ff_m40 and
sf_m40, VIN 4.5 V, no load).

The two ends that design review R4 names, and the lowest gate over the
corners (sf_125), are listed in the table below with the saturation margin
of the devices on PG and below it.

| point | PG | ME2 | ME2C | ME4 | ME4C |
|---|---|---|---|---|---|
| high: ff_125, VIN 4.5 V, 100 uA | 3.893 V | 0.135 V | 3.193 V | 0.098 V | 0.231 V |
| low: ss_125, VIN 3.3 V, 10 mA | 1.395 V | 0.134 V | 0.733 V | 0.101 V | 1.556 V |
| lowest: sf_125, VIN 3.3 V, 10 mA | 1.376 V | 0.141 V | 0.650 V | 0.097 V | 1.565 V |

Every output device is saturated at both ends. The highest gate over the
corners is needed with no load at fs_125, VIN 4.5 V (4.241 V). There ME4C
has left saturation (margin -0.103 V, and -0.063 V at ff_125), the gain is
lower, and VFB sits 1.23 mV above VREF (3.1 mV at VOUT). No load is outside
the gain requirement, but the point uses 3 mV of the output error budget's
10 mV for systematic error.

### 3.2 Reach with the loop broken

The reach runs drive VFB from VREF 50 mV above and then 50 mV below it,
with SENSE and VOUT held at 3.0 V by sources and the pass array on PG.
The top is compared with the greatest closed-loop gate at no load and at
100 uA, the bottom with the gate at 10 mA. Review R3 asks for at least
0.5 V between the gate at 10 mA, VIN 3.3 V, and the bottom. The results are
listed in the table below (run F, sizing/amp/range.csv).

| corner | top, 4.5 V | needed, 4.5 V | margin, 4.5 V | margin, 3.3 V | bottom, 3.3 V | needed at 10 mA | range (R3) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 4.469 V | 3.722 V | 0.747 V | 0.781 V | 0.187 V | 1.628 V | 1.441 V |
| tt_27 | 4.454 V | 3.892 V | 0.562 V | 0.598 V | 0.257 V | 1.585 V | 1.328 V |
| tt_125 | 4.431 V | 4.143 V | 0.288 V | 0.328 V | 0.362 V | 1.497 V | 1.135 V |
| ss_m40 | 4.472 V | 3.671 V | 0.800 V | 0.832 V | 0.173 V | 1.553 V | 1.381 V |
| ss_27 | 4.457 V | 3.843 V | 0.614 V | 0.649 V | 0.243 V | 1.500 V | 1.258 V |
| ss_125 | 4.435 V | 4.097 V | 0.339 V | 0.377 V | 0.348 V | 1.395 V | 1.047 V |
| ff_m40 | 4.466 V | 3.773 V | 0.693 V | 0.728 V | 0.201 V | 1.702 V | 1.501 V |
| ff_27 | 4.449 V | 3.940 V | 0.509 V | 0.547 V | 0.271 V | 1.669 V | 1.398 V |
| ff_125 | 4.424 V | 4.188 V | 0.236 V | 0.278 V | 0.376 V | 1.599 V | 1.223 V |
| sf_m40 | 4.469 V | 3.624 V | 0.844 V | 0.878 V | 0.223 V | 1.519 V | 1.295 V |
| sf_27 | 4.454 V | 3.794 V | 0.660 V | 0.696 V | 0.294 V | 1.471 V | 1.178 V |
| sf_125 | 4.430 V | 4.044 V | 0.386 V | 0.426 V | 0.399 V | 1.376 V | 0.977 V |
| fs_m40 | 4.470 V | 3.820 V | 0.650 V | 0.683 V | 0.151 V | 1.737 V | 1.586 V |
| fs_27 | 4.454 V | 3.990 V | 0.464 V | 0.501 V | 0.220 V | 1.699 V | 1.479 V |
| fs_125 | 4.431 V | 4.241 V | 0.190 V | 0.230 V | 0.325 V | 1.619 V | 1.294 V |

The top reaches above the needed gate at every corner by at least 0.190 V
(fs_125, VIN 4.5 V). The range at 10 mA is at least 0.977 V (sf_125), so
R3 is met at every corner. At the top the reach is set by ME4C leaving
saturation, so a gate within about 0.2 V of that top is held with less gain.

## 4. DC gain

The gain is measured with the loop broken. VFB is VREF + delta, and delta
is set by a behavioural servo, delta = (target - PG), so that PG lands on
a target. Two targets 10 mV apart are placed around the closed-loop gate
of each corner, VIN and load, and the gain is dPG / d(delta). VOUT and
SENSE are held at 3.0 V by sources, and the pass array stays on PG. The
servo reaches VFB through a 1 GOhm, 1 F low pass, so an ac run at 0.1 Hz
at the same point gives the small-signal gain with the servo open. It
agrees with the servo within 0.01 dB at all 90 points. A rerun of the worst
deck with reltol 1e-7 (run T) printed the same values to six digits.

The gain at every corner (run F, sizing/amp/gain.csv) is listed in the
table below, in dB.

| corner | 3.3 V, 100 uA | 3.3 V, 1 mA | 3.3 V, 10 mA | 4.5 V, 100 uA | 4.5 V, 1 mA | 4.5 V, 10 mA |
|---|---|---|---|---|---|---|
| tt_m40 | 94.55 | 94.98 | 94.90 | 71.25 | 74.76 | 84.93 |
| tt_27 | 90.60 | 91.31 | 91.08 | 68.02 | 72.04 | 83.37 |
| tt_125 | 83.37 | 85.23 | 85.11 | 63.79 | 68.56 | 80.83 |
| ss_m40 | 95.07 | 95.39 | 95.05 | 72.50 | 76.10 | 86.61 |
| ss_27 | 91.28 | 91.80 | 91.15 | 69.25 | 73.37 | 85.05 |
| ss_125 | 84.61 | 85.99 | 84.99 | 65.04 | 69.90 | 82.46 |
| ff_m40 | 93.81 | 94.39 | 94.58 | 69.91 | 73.31 | 83.10 |
| ff_27 | 89.67 | 90.59 | 90.78 | 66.71 | 70.61 | 81.52 |
| ff_125 | 81.58 | 84.14 | 84.91 | 62.40 | 67.10 | 79.00 |
| sf_m40 | 95.01 | 95.23 | 94.79 | 74.82 | 78.61 | 88.99 |
| sf_27 | 91.26 | 91.66 | 90.86 | 71.53 | 75.83 | 87.22 |
| sf_125 | 84.63 | 85.83 | 84.56 | 67.16 | 72.22 | 84.14 |
| fs_m40 | 93.77 | 94.61 | 94.97 | 67.95 | 71.19 | 80.75 |
| fs_27 | 89.57 | 90.80 | 91.17 | 64.80 | 68.50 | 79.26 |
| fs_125 | 81.30 | 84.39 | 85.35 | 60.59 | 65.11 | 77.03 |

The gain is at least 60 dB at every point, with 0.59 dB to spare at
fs_125, VIN 4.5 V, 100 uA.

### 4.1 Hand check

The gain is gm(ME2) over the conductance at PG. Each side contributes its
cascode's output conductance, gds(top) gds(bottom) / (gm + gmbs + gds of
the top + gds of the bottom). The two devices on PG also contribute the
slope of their impact-ionization current (isub of the kit's model), which
BSIM4 leaves out of gds. That slope is read from the two servo points as
d(isub) / d(PG). At tt 27 C, VIN 3.3 V, 1 mA the arithmetic is as follows:

- NMOS side: 62.27 nS x 803.0 nS / (71.74 + 23.55 + 0.06 + 0.80 uS) = 0.520 nS.
- PMOS side: 127.2 nS x 600.4 nS / (55.31 + 16.76 + 0.13 + 0.60 uS) = 1.049 nS.
- Impact ionization: (1.1504 - 1.0294 pA) / 10 mV = 0.012 nS.
- Gain: 59.52 uS / 1.581 nS = 37,650, 91.52 dB. The servo gives 0.01 V /
  272.05 nV = 36,757, 91.31 dB, and the ac run 36,775.

At the worst point, fs_125, VIN 4.5 V, 100 uA, ME2C stands at 3.40 V and
its substrate current dominates:

- NMOS side: 36.83 nS x 1067.4 nS / (56.62 + 18.74 + 0.04 + 1.07 uS) = 0.514 nS.
- PMOS side: 294.6 nS x 709.4 nS / (47.53 + 14.17 + 0.29 + 0.71 uS) = 3.333 nS.
- Impact ionization: (13.284 - 12.889 nA) / 9.99 mV = 39.59 nS.
- Gain: 47.12 uS / 43.44 nS = 1,085, 60.71 dB. The servo gives 9.99 mV /
  9.338 uV = 1,070, 60.59 dB.

The hand figure is within 0.23 dB of the servo at all 90 points (columns
hand_db, g_n_nS, g_p_nS and g_impact_nS of gain.csv). Without the impact
term the worst point would read 82 dB, so the gain at VIN 4.5 V rests on
the kit's isub model of ME2C at 3 to 3.6 V of VDS.

## 5. Offset

The input offset is the delta that brings PG to its nominal closed-loop
gate (2.24697 V) at tt 27 C, VIN 3.3 V, 1 mA, in 40 mismatch samples
(sizing::corner tt_27 SEED, seeds 1 to 40). The kit's mismatch is switched
on for every device of the core, so the bias, the detectors and the
resistors vary too. The results (run F, sizing/amp/offset.csv and
offset_summary.csv) are listed in the table below.

| figure | value |
|---|---|
| samples | 40 |
| mean | 0.273 mV |
| sigma | 1.677 mV |
| least, greatest | -3.435 mV, 3.689 mV |
| offset without mismatch | 0.0001 mV |
| 3 sigma x 2.5 at VOUT | 12.58 mV (budget 25 mV) |

The Pelgrom figure uses the kit's AVT per device (sw_mm_vth0: 8.2 mV um
for nfet_g5v0d10v5, 12 mV um for pfet_g5v0d10v5), sigma(Vth) = AVT /
sqrt(W L) a finger, averaged over the fingers of a side:

- Pair: 8.2 / 4 = 2.05 mV a finger, / sqrt(8) = 0.725 mV a side,
  x sqrt(2) = 1.025 mV.
- Mirror: 12 / 4 = 3.0 mV a finger, / sqrt(32) = 0.530 mV a side,
  x sqrt(2) = 0.750 mV, referred to the input by gm(ME4) / gm(ME2) =
  63.65 / 59.52 uS, 0.802 mV.
- Total: sqrt(1.025^2 + 0.802^2) = 1.302 mV.

The simulated sigma is 29% above the Pelgrom figure. The sample sigma of 40
draws is itself uncertain by about 11% (one standard error), so each
sample was also figured by hand from its own mean thresholds, vth(ME1) -
vth(ME2) + gm(ME4) / gm(ME2) (|vth(ME4)| - |vth(ME3)|) (column hand_mv).
That figure has a spread of 1.663 mV, and the simulated offset differs from
it by 0.039 mV rms, so the pair and mirror explain the offset, and the
difference from 1.302 mV is the draw. Probe A confirmed the building block:
over 320 single fingers of W 4 um, L 4 um the kit gives 2.051 mV (nfet) and
3.117 mV (pfet).

## 6. Changes tried and recommended sizes

Each change below was run over the same 15 corners, both VIN and all loads
(run F, sizing/amp/attempts.csv, and the tables attempts/LABEL_gain.csv and
LABEL_range.csv). The amplifier's own current is MET's and MNC's at tt 27 C,
VIN 3.3 V, no load, and iq is the whole LDO's supply current with no load,
greatest over the corners.

| label | change | worst gain | points under 60 dB | top margin | range at 10 mA | high-end saturation | own current | iq |
|---|---|---|---|---|---|---|---|---|
| base | sizes.tcl | 60.59 dB | 0 | 0.190 V | 0.977 V | 0.098 V | 8.45 uA | 18.30 uA |
| ncasl4 | amp_ncas_l_um 4 | 59.36 dB | 1 | 0.188 V | 0.966 V | 0.098 V | 8.45 uA | 18.30 uA |
| vcn2 | bias_cas_segments 2 | 65.59 dB | 0 | 0.192 V | 0.979 V | 0.098 V | 8.42 uA | 18.27 uA |
| tail8 | amp_tail_n 8 | 62.56 dB | 0 | 0.214 V | 0.959 V | 0.167 V | 4.51 uA | 39.82 uA (see 8) |
| tail8vcn2 | amp_tail_n 8, bias_cas_segments 2 | 67.73 dB | 0 | 0.215 V | 0.960 V | 0.167 V | 4.49 uA | 13.42 uA |

The worst gain of every set is at fs_125, VIN 4.5 V, 100 uA, where ME2C's
impact ionization sets it. A longer ME2C raises its VGS and so its VDS, and
loses 1.2 dB. Two segments of RX lift vcn from 1.5 to 1.8 V, so ME2C
stands 0.3 V less and ME2 0.2 V more (in tail8vcn2, 0.38 V of margin
against 0.13 V), for 5 dB more gain. The range at 10 mA hardly moves
(0.979 against 0.977 V). A tail of 8 units halves the
amplifier's current, which brings it inside the budget's 5.5 uA and raises
the pair's gm/Id (17.4 against 15.0 /V at tt 27 C).

The recommended sizes are amp_tail_n = 8 (from 16) and bias_cas_segments =
2 (from 1), with every other size as in section 1. Their results (label
tail8vcn2) are listed in the table below.

| figure | value | limit |
|---|---|---|
| worst gain | 67.73 dB at fs_125, VIN 4.5 V, 100 uA | 60 dB |
| top margin | 0.215 V at fs_125, VIN 4.5 V | above 0 |
| range at 10 mA, VIN 3.3 V | 0.960 V at sf_125 | 0.5 V |
| ff_125, VIN 4.5 V, 100 uA: ME2, ME4, ME4C margins | 0.388, 0.167, 0.223 V | above 0 |
| sf_125, VIN 3.3 V, 10 mA: ME2, ME2C margins | 0.391, 0.403 V | above 0 |
| VOUT, 120 closed-loop points | 2.99843 to 3.00016 V | |
| VFB - VREF, 120 closed-loop points | -0.05 to 0.64 mV | |
| offset sigma, 40 samples | 1.244 mV (Pelgrom 1.278 mV) | |
| 3 sigma x 2.5 at VOUT | 9.33 mV | 25 mV |
| own current, tt 27 C | 4.49 uA | 5.5 uA |
| LDO iq at no load | 9.20 to 13.42 uA | 30 uA |

The gain at every corner with the recommended sizes is listed in the table
below, in dB (attempts/tail8vcn2_gain.csv).

| corner | 3.3 V, 100 uA | 3.3 V, 1 mA | 3.3 V, 10 mA | 4.5 V, 100 uA | 4.5 V, 1 mA | 4.5 V, 10 mA |
|---|---|---|---|---|---|---|
| tt_m40 | 100.27 | 100.62 | 100.89 | 79.04 | 83.10 | 94.18 |
| tt_27 | 97.71 | 98.37 | 98.69 | 75.78 | 80.49 | 93.07 |
| tt_125 | 91.79 | 93.72 | 94.58 | 71.51 | 77.16 | 91.02 |
| ss_m40 | 100.35 | 100.65 | 100.73 | 80.30 | 84.45 | 95.59 |
| ss_27 | 97.99 | 98.48 | 98.49 | 77.02 | 81.85 | 94.49 |
| ss_125 | 92.63 | 94.12 | 94.08 | 72.77 | 78.52 | 92.36 |
| ff_m40 | 100.03 | 100.48 | 100.96 | 77.71 | 81.68 | 92.59 |
| ff_27 | 97.31 | 98.14 | 98.80 | 74.47 | 79.05 | 91.45 |
| ff_125 | 90.52 | 93.19 | 94.82 | 70.13 | 75.70 | 89.44 |
| sf_m40 | 100.67 | 100.94 | 100.90 | 83.22 | 87.52 | 97.90 |
| sf_27 | 98.26 | 98.69 | 98.43 | 79.90 | 84.91 | 96.59 |
| sf_125 | 93.02 | 94.32 | 93.58 | 75.50 | 81.46 | 94.02 |
| fs_m40 | 99.57 | 100.14 | 100.69 | 75.16 | 78.92 | 89.78 |
| fs_27 | 96.87 | 97.87 | 98.69 | 71.97 | 76.31 | 88.72 |
| fs_125 | 89.69 | 92.93 | 94.92 | 67.73 | 73.07 | 87.02 |

Halving the tail cuts the pair's gm from 59.5 to 34.7 uS at tt 27 C and
halves the current that can slew PG (8 to 4 uA), so the compensation must be figured
again with these sizes. bias_cas_segments belongs to the bias block, whose
own checks must be rerun with RX doubled. Neither was done here.

A tail of 8 with a pair of 16 fingers a side (run E6) gave 68.34 dB, only
0.6 dB more for twice the pair's area, and is not recommended.

An earlier core, with ME2 on PG and no pair cascodes, PMOS cascodes of
L = 2 um and a 16-unit tail on an 8-finger mirror, was run in E1 and E2. Its
worst gain was 42.6 dB (ff_125, VIN 3.3 V, 10 mA). ME3 and ME4 stood at
0.114 V against a vdsat of 0.17 V, and the 2 um PMOS cascode's impact
ionization added up to 278 nS at PG at the fast corners (E1). The present core's
4 um PMOS cascodes and NMOS pair cascodes remove both.

## 7. Runs

- F: `tclsh sizing/amp.tcl -workers 2` from the project's root, 13:40:49 to
  14:04:31 UTC, on sizes.tcl of 12:06 and circuit.tcl of 12:47. It ran 1,282
  ngspice decks on 2 workers, one thread each (1,422 s wall, 42.3 min of
  user CPU): for each of the five size sets 120 closed-loop, 30 reach and
  90 servo decks, 40 mismatch samples for base and tail8vcn2, and 2 servo
  decks of ncasl4 rerun with the first of the loop deck's fallback op
  methods after their first point broke the current check. It wrote every CSV file in sizing/amp/,
  and every table on this page is from it.
- F0: the same command, 13:15 to 13:38 UTC, before the per-sample hand
  offset was added. Its figures equal F's.
- E1 to E6: a scratch script (not kept) calling sizing::amp::study on size
  changes, 11:30 to 13:12 UTC, on the circuit.tcl and sizes.tcl of their
  time. E1 and E2 ran the earlier core of section 6 (E1 stopped on a sign
  error in the script's impact term, fixed before E2). E3 ran changes
  of the pair's length and width on a core in change (not used). E4 ran
  base, E5 ncasl4, vcn2 and pair16, E6 tail8, tail8vcn2 and tail8vcn2pair16.
  pair16 (amp_pair_n 16) stopped at ff_27, VIN 4.5 V, no load, where ngspice
  printed "Error: ... out of range for ^" during gmin stepping, which voids
  the run.
- T: the worst servo deck of F (fs_125, VIN 4.5 V, 100 uA) rerun by hand
  with reltol 1e-7 instead of 1e-5.
- A: a scratch deck (not kept) of eight W 4 um, L 4 um fingers of each
  device type at tt 27 C, 40 seeds, printing vth.
- K: the loop deck of tt_27, VIN 4.5 V, no load, as circuit.tcl wrote it at
  about 11:25, rerun with gmin stepping allowed. With gminsteps=0 its op had put
  VFB at -4669 V with 7.5 mA from VIN and no error, which this study's
  current check caught.

## 8. Not run and open points

- The gain with no load, where ME4C leaves saturation at fs_125 and ff_125,
  VIN 4.5 V (section 3.1).
- The offset at other corners, VIN or loads, and mismatch in the loop.
- The resistors at temperature: RC, RX and RB read their 27 C values at
  -40 and 125 C (pending row sizing:restemp).
- Compensation and the bias block with the recommended sizes (section 6).
- With tail8 alone, the loop deck's second op method returned a point at
  ss_m40, VIN 3.3 V, no load, with VOUT at 3.0108 V and 39.8 uA of supply
  current. It passes the loop deck's check (VFB within 50 mV, 0 to 100 uA),
  so that check can admit a point that does not regulate.
- The gain at VIN 4.5 V depends on the kit's impact-ionization model of
  ME2C, which no measurement here confirms.
