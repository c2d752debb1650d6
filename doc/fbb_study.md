# Forward body bias of the pass array

The pass array's n-well (port B) sits below its source (VIN), which lowers
the fingers' |Vth| and so the width needed for the dropout. The price is
forward current. The p+ source strips (and, at VIN 3.3 V above 0.3 V of bias,
the drain strips) inject into the well, and the vertical PNP they form with
the well and the substrate sends most of that current into the substrate.
Row fbb_leakage (signoff/ldo.limits.toml) allows 100 nA at no load, counted
as the current out of the array's body plus the PNP's collector current.

The largest bias that keeps the worst total under 100 nA is 325, 300 and
275 mV for 16, 32 and 64 fingers. Every limit is set at ff 125 C, VIN 4.5 V.
The body is to be held at a voltage, at that bias less 20 mV, within
+/-20 mV at every corner (section 4). sizing/fbb.tcl makes every figure
here, and sizing::fbb::max_bias gives the largest bias for any finger count.

## 1. Bench

Each operating point holds one interior finger and one end finger of the
drawn array, each on its own body source, and the kit's two pnp_05v5 sizes.
The nodes are listed in the table below.

| node | voltage |
|---|---|
| source S | VIN, 3.3 or 4.5 V |
| gate G | VIN, so the finger is off |
| drain D | VOUT, 3.0 V |
| body B | VIN - bias, bias 0 to 700 mV |
| pnp emitter | S (source strips) or D (drain strips) |
| pnp base | VIN - bias |
| pnp collector | 0 V, the substrate |

The sweep runs at the 15 corners of sizing::corners (tt, ss, ff, sf and fs
at -40, 27 and 125 C). It steps 25 mV from 0 to 700 mV, then 5 mV between
two coarse points wherever 16 to 64 fingers total 30 to 300 nA at that
corner and VIN. Each corner and VIN is one ngspice run, with one operating
point a bias.

The junction geometry is read from Magic's extraction of passarray_16
(run X). A finger's source is the terminal on a net named S__. The array
has two kinds of finger, listed in the table below.

| finger | count in N | W, L | as | ps | ad | pd |
|---|---|---|---|---|---|---|
| interior | N - 2 | 10, 0.5 um | 1.4 um2 | 10.28 um | 1.4 um2 | 10.28 um |
| end | 2 | 10, 0.5 um | 1.4 um2 | 10.28 um | 2.65 um2 | 20.53 um |

The extractions of passarray_32 and passarray_64 in run X hold the same two
kinds at counts 30 and 2, and 62 and 2. They agree with cells/passarray_*.spice.
The total of N fingers is (N - 2) times the interior figure plus twice the
end figure. A finger of another width is not covered.

The counted currents are the following.

- Junction: the pfet's body terminal current. This is the source and drain
  diodes of the model with the drawn areas and perimeters (never the
  model's default for zero areas, review R20), and any GIDL or impact
  ionisation the model adds. The source junction alone (ibs) is within
  0.2% of it at the points of section 6.
- PNP: the collector current of sky130_fd_pr__pnp_05v5_W0p68L0p68, as the
  combined library instances it (subcircuit `c b e`, the substrate tied to
  the collector inside), scaled by the emitter perimeter (section 5). The
  source strips are one emitter at VEB = bias and the drain strips another
  at VEB = bias - (VIN - 3.0 V). The collector current at zero bias is taken
  off before scaling. It is the model's collector to base leakage, which
  belongs to the well and not to the emitter (0.0497 nA at 125 C for the
  W0p68 device).
- Not counted: the source to drain current of the off finger. It flows into
  VOUT, not to ground (0.55 nA a finger at ff 125 C, 4.5 V and 325 mV).

ngspice's gmin is set to 1e-18 S in these decks. The default 1e-12 S across
every junction adds a few pA, which the PNP scaling multiplies and which
hides the cold corners. Currents below about 1e-17 A a device are at the
simulator's resolution (they show as small negative numbers at -40 C).

## 2. Leakage at the worst corner

The worst corner at every bias that matters is ff 125 C, VIN 4.5 V. VIN
3.3 V is within 0.5% of it at 300 mV. The table below gives that corner
per finger and for 16, 32 and 64 fingers, in nA (run F1,
sizing/fbb/detail.csv).

| bias | junction | PNP | interior total | end total | N = 16 | N = 32 | N = 64 |
|---|---|---|---|---|---|---|---|
| 0 mV | -0.00074 | 0 | -0.00074 | -0.0023 | -0.015 | -0.027 | -0.050 |
| 100 mV | 0.00477 | 0.00799 | 0.0128 | 0.0112 | 0.201 | 0.405 | 0.813 |
| 200 mV | 0.0515 | 0.144 | 0.195 | 0.194 | 3.12 | 6.25 | 12.5 |
| 250 mV | 0.153 | 0.595 | 0.747 | 0.746 | 12.0 | 23.9 | 47.8 |
| 275 mV | 0.262 | 1.21 | 1.47 | 1.47 | 23.5 | 47.0 | 94.0 |
| 300 mV | 0.448 | 2.45 | 2.90 | 2.90 | 46.4 | 92.8 | 186 |
| 325 mV | 0.765 | 4.98 | 5.74 | 5.74 | 91.9 | 184 | 368 |
| 350 mV | 1.31 | 10.1 | 11.4 | 11.4 | 183 | 365 | 730 |
| 400 mV | 3.81 | 41.6 | 45.4 | 45.4 | 727 | 1450 | 2910 |
| 500 mV | 32.3 | 699 | 732 | 732 | 11700 | 23400 | 46800 |
| 600 mV | 274 | 10300 | 10500 | 10500 | 169000 | 337000 | 675000 |
| 700 mV | 2320 | 80000 | 82300 | 82300 | 1.32e6 | 2.63e6 | 5.27e6 |

The PNP's collector current is 4.6 to 6.5 times the junction's own current
between 275 and 325 mV, so it sets the bias (review R17). Above 600 mV the unscaled W0p68
device nears its ikf of 33 uA, so the last two rows read low. The limit lies
far below that.

The other corners at 300 mV and 32 fingers are listed in the table below,
in nA, to show how far each lies from the worst.

| corner | VIN 3.3 V | VIN 4.5 V |
|---|---|---|
| ff_125 | 92.3 | 92.8 |
| fs_125 | 81.6 | 82.6 |
| tt_125 | 80.3 | 80.8 |
| sf_125 | 79.5 | 79.7 |
| ss_125 | 71.7 | 72.3 |
| ff_27 | 0.0127 | 0.0128 |
| tt_27 | 0.0113 | 0.0113 |
| ss_27 | 0.0102 | 0.0103 |
| any, -40 C | below 1e-6 | below 1e-6 |

At 27 C, 32 fingers reach 100 nA near 547 mV (ff_27, VIN 4.5 V), and at
-40 C they stay under 82 nA at 700 mV (ff_m40, VIN 4.5 V). The figure build/sizing/fbb/leakage.svg draws the
total of 32 fingers against bias at ff_125 and fs_27 (VIN 4.5 V), ss_125
and tt_27 (VIN 3.3 V) and fs_m40 (VIN 4.5 V), from run F1.

## 3. Largest bias against the finger count

The largest bias on the grid whose worst total over the 15 corners and both
VIN stays under 100 nA is listed in the table below (run F1,
sizing/fbb/pick.csv). Crossing is where the worst total meets 100 nA,
log-linear between that bias and the next. Slope is the bias change for
tenfold leakage at that corner near the limit.

| N | largest bias | worst total there | first bias over | its total | crossing | slope |
|---|---|---|---|---|---|---|
| 8 | 350 mV | 91.3 nA | 355 mV | 104.8 nA | 353.3 mV | 83.6 mV |
| 16 | 325 mV | 91.9 nA | 330 mV | 105.4 nA | 328.1 mV | 84.0 mV |
| 24 | 310 mV | 91.4 nA | 315 mV | 104.8 nA | 313.3 mV | 84.2 mV |
| 32 | 300 mV | 92.8 nA | 305 mV | 106.4 nA | 302.7 mV | 84.4 mV |
| 48 | 285 mV | 92.5 nA | 290 mV | 106.0 nA | 287.8 mV | 84.6 mV |
| 64 | 275 mV | 94.0 nA | 280 mV | 107.7 nA | 277.3 mV | 84.9 mV |
| 96 | 260 mV | 94.0 nA | 265 mV | 107.6 nA | 262.3 mV | 85.3 mV |
| 128 | 250 mV | 95.7 nA | 255 mV | 109.5 nA | 251.6 mV | 85.4 mV |
| 256 | 225 mV | 97.7 nA | 230 mV | 111.7 nA | 225.9 mV | 85.8 mV |

Every row's worst corner is ff_125 at VIN 4.5 V. The bias falls by about
25 mV each time N doubles, because the total doubles and the slope is
84 mV a decade. The paper's 2.8 V body at 3.3 V (500 mV of bias, its
section 2.2) would leak 11.6 uA through 16 fingers at ff_125, VIN 3.3 V.

The pass-width sizing calls

    source sizing/fbb.tcl
    sizing::fbb::max_bias N          ;# largest bias in V, 0.3 for N = 32
    sizing::fbb::hold N ?TOL_MV?     ;# dict nominal_v low_v high_v, TOL 20 mV

Both read sizing/fbb/leakage.csv and fail on a missing corner or a
malformed row. Below N = 8 the pick falls on the 25 mV grid and is
conservative by up to that much. The bias to size the width with is low_v,
the least a held body may sit at (section 4.1).

## 4. Holding the bias

### 4.1 Body held at a voltage

A generator that holds the body at VIN minus a set bias must keep that bias
within a tolerance at every corner, VIN and body current. At ff_125 the
leakage grows tenfold for 84 mV, not 60 mV (the room-temperature figure is
62 mV at tt_27, VIN 3.3 V). So each 10 mV over the largest bias multiplies
the worst total by 1.32 and 30 mV by 2.3. The nominal bias is the largest
bias less the tolerance, and the width must be sized at the nominal less
the tolerance.

With a tolerance of +/-20 mV, the biases and the worst totals are listed in
the table below (run F1, sizing::fbb::hold).

| N | nominal | least (size the width here) | greatest | worst at nominal | worst at least | worst at greatest |
|---|---|---|---|---|---|---|
| 16 | 305 mV | 285 mV | 325 mV | 53.2 nA | 30.8 nA | 91.9 nA |
| 32 | 280 mV | 260 mV | 300 mV | 53.9 nA | 31.3 nA | 92.8 nA |
| 64 | 255 mV | 235 mV | 275 mV | 54.7 nA | 31.9 nA | 94.0 nA |

The tolerance covers the generator's reference and ratio errors, its
mismatch and its load regulation at up to 100 nA of body current, at all
15 corners. A generator that holds only +/-30 mV must be set 10 mV lower
again.

### 4.2 Body fed from a current sink

A sink of fixed current on the well lets the body fall until the well
delivers that current, so the bias adapts to each corner. The well current
is the PNP's base current. The pfet's own junction current is left out of
that balance because both cards model the same p+ to n-well junction.
Leaving it out lets the body settle lower and leak more, so the figures are
never low. The collector current is not bounded by the sink. It is beta
times the base current, and the pnp card's beta rises at fs, where the
n-well's sheet resistance is high (sw_nw_rs_mult 1.9).

The largest sink that keeps every total under 100 nA is listed in the table
below (run F1, sizing/fbb/sink.csv). Least and greatest are the biases the
sink settles at over the 30 corners and VIN, on the grid at or below.

| N | sink | set by | worst total | least bias (corner) | greatest bias (corner) |
|---|---|---|---|---|---|
| 16 | 2.53 nA | fs_125, 4.5 V | 93.4 nA | 295 mV (sf_125, 3.3 V) | 675 mV (ss_m40, 3.3 V) |
| 32 | 2.78 nA | fs_125, 4.5 V | 94.6 nA | 275 mV (sf_125, 3.3 V) | 660 mV (ss_m40, 3.3 V) |
| 64 | 3.12 nA | fs_125, 4.5 V | 96.1 nA | 250 mV (sf_125, 3.3 V) | 625 mV (tt_m40, 3.3 V) |

The total is 31 to 37 times the sink at fs_125, so the sink bounds the
leakage only through the PNP's beta.

### 4.3 Choice

The body will be held at a voltage, at max_bias less 20 mV, within
+/-20 mV. The sink was not chosen for the following reasons.

- It must be a current of 2.5 to 3 nA, held within a few tens of percent
  at 125 C. The array's own n-well to substrate leakage is of that size at
  125 C. Scaled by well area from the W3p40 model's zero-bias collector
  current (0.145 nA for a 5.17 um square well), it comes to about 0.9, 1.6
  and 3.2 nA for 16, 32 and 64 fingers. That leakage adds to the sink, so
  the hot corners would settle lower and leak up to twice as much.
- Its bound is not by construction. The total is beta times the sink, and
  beta moves with the n-well corner.
- The bias spreads from 250 to 675 mV over the corners, so the loop and the
  detectors see a pass device whose |Vth| and body capacitance change with
  the corner. At VIN 3.3 V the drain junction is then forward-biased by up
  to 375 mV as well.
- After VIN falls, the well sits above the source until the sink discharges
  it. With the well taken as 0.5 pF (an estimate for 32 fingers, gate over
  channel and the source and drain junctions), a 1.2 V fall takes
  0.5 pF x 1.2 V / 3 nA, or 200 us. During that time the finger's |Vth| is
  raised.

At the hot corners, where the width is set, the held body gives 260 mV for
32 fingers against the sink's 275 mV. The 15 mV difference costs little
width. The held body's leakage rises 1.32 times for each 10 mV of error,
while the sink's rises in proportion to its current error. The held body
therefore needs the tighter generator, and the tolerance above is its
specification.

## 5. PNP scaling

The kit gives the vertical PNP at two emitter sizes, W0p68L0p68
(0.4624 um2, 2.72 um) and W3p40L3p40 (11.56 um2, 13.6 um). A finger's source
emitter has 1.4 um2 and 10.28 um (the gate edges included, as extracted).
Three rules scale the small device's collector current to another emitter,
listed in the table below.

| rule | factor for W3p40 | factor for the finger |
|---|---|---|
| area | 25 | 3.028 |
| perimeter | 5 | 3.779 |
| split (js and jsw of the pfet card, 47.6% area) | 14.52 | 3.422 |

Each rule's prediction of the W3p40 collector current from the W0p68 one was
compared with the W3p40 model at all 15 corners, VIN 3.3 V, and VEB = 400,
500 and 600 mV, with the zero-bias currents taken off (run F1,
sizing/fbb/pnp_scaling.csv). The ranges are listed in the table below.

| quantity | least | greatest |
|---|---|---|
| W3p40 / W0p68, models | 6.85 | 10.98 |
| area rule / W3p40 model | 2.28 | 3.65 |
| perimeter rule / W3p40 model | 0.455 | 0.730 |
| split rule / W3p40 model | 1.32 | 2.12 |
| finger factor fitted to both sizes | 3.555 | 3.710 |

Sample rows at tt are listed in the table below.

| corner | VEB | W0p68 | W3p40 | ratio | area rule | perimeter rule | split rule | fitted finger factor |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 500 mV | 3.52e-5 nA | 2.70e-4 nA | 7.67 | 3.26 | 0.652 | 1.89 | 3.679 |
| tt_27 | 500 mV | 0.116 nA | 0.983 nA | 8.48 | 2.95 | 0.590 | 1.71 | 3.649 |
| tt_125 | 400 mV | 9.26 nA | 86.3 nA | 9.32 | 2.68 | 0.537 | 1.56 | 3.617 |
| tt_125 | 500 mV | 156 nA | 1540 nA | 9.87 | 2.53 | 0.507 | 1.47 | 3.596 |

No single rule predicts the large device. The two cards differ in nf (1.028
against 1.001), xti (1.1 against 5.0) and eg (1.2 against 1.125 eV), so
their ratio moves from 6.9 to 11 with bias and temperature. The large device
lies between the perimeter and split rules. An area and a perimeter density
fitted to both sizes at each point give the finger 3.56 to 3.71 times the
small device. The count uses the perimeter rule, 3.779, which is 2% to 6%
above that fit and is the largest of the three rules for the finger. The
finger's emitter is close to the small device in shape (area over perimeter
0.136 against 0.170 um), so the rules differ by 25% at most for it.

The two kit cards also disagree with the pfet card. At ff_125 and 325 mV the
PNP's emitter current (collector plus base) is 5.2 nA a finger against the
pfet junction's 0.77 nA, so the pnp card's junction is far stronger than
the pfet card's. The row's count (junction plus collector) is 5.74 nA, 10%
above the PNP's own emitter current.

## 6. Hand check of one junction

The pfet card's bin for W = 10 um, L = 0.5 um (phv_model.21) gives
jss = 2.1483e-5 A/m2, jsws = 4.02e-12 A/m, jswgs = 0, njs = 1.3632,
xtis = 10, tnom = 30 C, permod = 1 and dwc = 0. With permod 1, BSIM4 takes
the gate edge (Weff = 10 um) off the perimeter, so the sidewall is
10.28 - 10 = 0.28 um. The kit's sky130_fd_pr__diode_pd2nw_11v0 card holds
the same js and jsw.

The saturation current at tnom is

    Is(tnom) = 1.4e-12 m2 x 2.1483e-5 + 0.28e-6 m x 4.02e-12
             = 3.0076e-17 + 1.126e-18 = 3.1201e-17 A

and at T it is scaled by exp((Eg0/Vt0 - Eg/Vt + xtis ln(T/tnom)) / njs), with
Eg = 1.16 - 7.02e-4 T^2 / (T + 1108) eV and Vt = kT/q. At 27 C (T = 300.15 K,
tnom = 303.15 K) Eg0 = 1.11428 eV, Eg = 1.11509 eV, Vt0 = 26.124 mV,
Vt = 25.865 mV, and the factor is 0.6646, so Is = 2.0738e-17 A. At 500 mV,

    I = 2.0738e-17 x (exp(0.5 / (1.3632 x 0.025865)) - 1)
      = 2.0738e-17 x 1.4408e6 = 2.988e-11 A = 0.02988 nA

against the model's ibs of 0.029892 nA for the interior finger at tt_27,
VIN 3.3 V (run F1, sizing/fbb/junction.csv), 0.04% apart. The same
arithmetic gives the figures in the table below (model: ibs of that run).

| corner | bias | hand | model | model / hand |
|---|---|---|---|---|
| tt_27 | 300 mV | 1.0277e-4 nA | 1.0279e-4 nA | 1.0002 |
| tt_27 | 500 mV | 0.029880 nA | 0.029892 nA | 1.0004 |
| tt_125 | 300 mV | 0.44827 nA | 0.44846 nA | 1.0004 |
| tt_125 | 500 mV | 32.311 nA | 32.327 nA | 1.0005 |
| tt_m40 | 500 mV | 1.7080e-5 nA | 1.7085e-5 nA | 1.0003 |

Had the gate edge been counted as sidewall, the perimeter term would be
4.13e-17 A and the current 2.3 times as large. tests/test_sizing_fbb.tcl
repeats the 27 C, 500 mV point in a run of its own, to 1%.

## 7. Runs and speed

The runs behind every figure are listed below, all on 2026-12-24 (UTC),
ngspice-45, on this machine (nproc 8, load average about 1 from other
sessions).

- X, 09:17:49 to 09:18:00: in a copy of HEAD 74e8e6c (`git archive`),
  `make layout` (5.8 s), then
  `signoff extract signoff/library.toml passarray_16 passarray_32 passarray_64`
  (5.7 s). Its passarray_16 devices are line for line those of
  build/extracted/passarray_16.spice in the work tree.
- F1, 10:17:56 to 10:18:02: `tclsh sizing/fbb.tcl -workers 4 -extracted
  <copy>/build/extracted/passarray_16.spice`. It wrote every CSV in
  sizing/fbb/ and build/sizing/fbb/leakage.svg.
- B1 and B2, 10:17:34 and 10:17:53: the same command with 1 and 8 workers.
  The CSV files of B2 and F1 are byte for byte the same.
- T, 10:18:02: `tclsh tests/run.tcl fbb`, 17 passed, 0 failed, with one
  ngspice run, in 0.4 s.

A study is 60 ngspice runs (30 coarse and 30 fine, one thread each) and
1394 operating points. Its wall times are listed in the table below.
This is a benchmark, not a test.

| workers | coarse pass | fine pass | whole study, with the writing |
|---|---|---|---|
| 1 (B1) | 9.99 s | 8.49 s | 18.65 s |
| 4 (F1) | 2.67 s | 2.27 s | 5.07 s |
| 8 (B2) | 1.65 s | 1.43 s | 3.26 s |

Each run spends most of its 0.3 s loading the kit's models, so the study is
bound by runs, not by operating points.

The hand figures of sections 5 and 6 are arithmetic on the values named
there, done with python3 as a calculator.

## 8. Not run

- The LDO's fbb bench and a body-bias generator: neither exists yet
  (signoff/pending, ldo:spec:fbb_leakage).
- The n-well to substrate leakage of the array as drawn. The kit's combined
  library has no n-well to substrate diode, and the figures in section 4.3
  are scaled from the pnp card.
- Mismatch and Monte Carlo. The rows have no samples.
- Fingers of another width than 10 um. The per-finger figures hold only for
  the drawn finger.
- The sink's transient behaviour, and the loop with either holding method.
- A second extraction at other process corners. The junction areas are
  drawn values, the same at every corner.
