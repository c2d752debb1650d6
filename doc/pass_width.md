# Sizing: pass device width

The LDO's pass device is passarray_60: 60 pass fingers of 10 um at L = 0.5 um,
600 um of gate width in one row on shared diffusion, with the met3 buses and
rings of doc/passarray_ron.md. At VIN 3.3 V and 10 mA it drops at most
193.00 mV at the worst of the 15 corners with its gate at 0.5 V and its body
0.235 V below the source (run W2). sizing/pass_width.tcl finds the count, and
sizing/make_sizes.tcl writes it to sizing/sizes.tcl, which the layout and the
schematics read.

## 1. Sizes

The values written to sizing/sizes.tcl by run M2 are listed in the table below.

| variable | value | meaning |
|---|---|---|
| pass_fingers | 60 | finger count, even because alternate fingers are mirrored |
| pass_w_um | 10 | finger width, um |
| pass_l_um | 0.5 | finger length, um |
| pass_fbb_v | 0.235 | least body bias below the source that the width is sized for, V |
| pass_fbb_provisional | 0 | the bias is the body-bias study's, not provisional |

The bias is the least one the body generator will hold, not its target.
The body-bias study gives 0.275 V as the largest safe bias for 60 fingers
and holds the body at 0.255 V within 20 mV (sizing::fbb::hold 60), so the
width is sized at the low end, 0.235 V. Sixty fingers still meet 200 mV
with the body only 0.1 V below the source (198.09 mV), so the generator's
tolerance does not move the count.

## 2. Conditions

Every figure is one ngspice operating point at one of the 15 corners of
sizing::corners, with the source port S at VIN = 3.3 V, 10 mA drawn from the
drain port D by a current source, and the body B at S or held below it. The
dropout is V(S) - V(D), port to port, so the buses are inside it.

The gate sits at the error amplifier's low end. The amplifier is not designed
yet, so both 0.3 V and 0.5 V are run. Design review R4 found an NMOS input
stage bottoming near 0.46 V at ss 125 C, so the count is chosen at 0.5 V.

The gate range of R3 is read from a second circuit at each point. The drain
again carries 10 mA, and a voltage-controlled source of gain 10^4 drives the
gate from V(D) - 3.0 V, so the gate settles where the array holds VOUT at
3.0 V. VIN - VOUT is then 299.8 to 299.9 mV (gate.csv, vsd_mv).

## 3. Model of the array and the drawn arrays

The sweep runs every even count from 40 to 100, and only drawn cells can be
extracted, so the sweep uses a model of the array. It has the drawn array's
two kinds of finger, read from cells/passarray_16.spice: the two end fingers
own a drain strip (ad = 2.65 um2, pd = 20.53 um) and every other finger shares
both strips (as = ad = 1.4 um2, ps = pd = 10.28 um). In the model the N - 2
inner fingers share every node, so they are one kit device line with
m = N - 2. Probe P found the same dropout and gate, to 6 digits, as 58
separate lines at N = 60. Written line by line, one sweep deck (31 counts,
about 6,500 device lines) held 5 GB and had not ended after 12 minutes
(probe P0), where the m form takes about 2 s.

The wiring is a resistor R(N) / 2 on each side of the fingers. R(N) is the
rc-extracted Ron of passarray_16, 32 and 64 less that of their schematics
(run B of doc/passarray_ron.md, 5.468, 2.805 and 1.470 Ohm), fitted exactly by
R = a / N + b / N^2 + c N. The fitted terms and the hand figures of
doc/passarray_ron.md (section 5) are listed in the table below.

| term | fit | by hand | what |
|---|---|---|---|
| a | 89.91 Ohm | 90.5 Ohm | contact columns (4 x 20.17 Ohm), diffusion (5.34 Ohm), metal (about 4.5 Ohm) |
| b | -43.59 Ohm | -40.34 Ohm | the two end drain columns, which carry one finger each |
| c | 1.185 mOhm | 1.15 mOhm | the two met3 buses, growing with the row |

At N = 60 the fit gives 1.5575 Ohm. passarray_60 was drawn after the fit and
is not in it. Its extracted Ron less pass_finger's Ron / 60 is 1.555 to
1.560 Ohm over the 15 corners (run S).

The model is checked against every drawn array, each as signoff extracts it
(`signoff extract`, parasitics rc), in the same decks. The largest
differences over the 15 corners and six biases of run W are listed in the
table below.

| cell | dropout, gate 0.3 V | dropout, gate 0.5 V | gate for VOUT 3.0 V |
|---|---|---|---|
| passarray_16 | 1.07 mV (448 to 875 mV) | 1.61 mV (487 to 1013 mV) | not run (the loop runs from 40 fingers up) |
| passarray_32 | 0.21 mV | 0.23 mV | not run |
| passarray_64 | 0.09 mV | 0.09 mV | 0.4 mV |
| passarray_60 | 0.09 mV | 0.10 mV | 0.5 mV |

The extracted array is the weaker in every case: its dropout is higher and
the gate it needs is lower. The model is close enough to choose a count,
because two fingers more or less move the worst dropout by 6 to 9 mV.

## 4. Dropout against finger count

ss_125 is the worst corner of every entry below. The worst dropout with the
gate at 0.3 V, in mV, for the body at the source (0) and at each bias below
it, is listed in the table below (run W, sizing/pass_width/dropout.csv).

| N | 0 | 0.1 V | 0.2 V | 0.27 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|---|
| 48 | 238.20 | 234.23 | 230.12 | 227.12 | 225.80 | 221.19 |
| 50 | 228.02 | 224.25 | 220.33 | 217.48 | 216.22 | 211.84 |
| 52 | 218.69 | 215.09 | 211.35 | 208.63 | 207.43 | 203.25 |
| 54 | 210.10 | 206.66 | 203.08 | 200.48 | **199.34** | **195.34** |
| 56 | 202.17 | **198.87** | **195.45** | **192.95** | 191.86 | 188.03 |
| 58 | **194.82** | 191.65 | 188.37 | 185.98 | 184.92 | 181.25 |
| 60 | 187.99 | 184.95 | 181.79 | 179.49 | 178.48 | 174.95 |
| 62 | 181.63 | 178.70 | 175.66 | 173.45 | 172.48 | 169.08 |
| 64 | 175.69 | 172.87 | 169.94 | 167.81 | 166.87 | 163.60 |
| 66 | 170.14 | 167.41 | 164.59 | 162.53 | 161.62 | 158.46 |
| 68 | 164.92 | 162.29 | 159.56 | 157.57 | 156.70 | 153.65 |
| 70 | 160.03 | 157.48 | 154.84 | 152.92 | 152.07 | 149.12 |
| 72 | 155.42 | 152.96 | 150.40 | 148.53 | 147.71 | 144.85 |

The same with the gate at 0.5 V is listed in the table below.

| N | 0 | 0.1 V | 0.2 V | 0.27 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|---|
| 48 | 256.43 | 251.66 | 246.73 | 243.16 | 241.59 | 236.14 |
| 50 | 245.31 | 240.78 | 236.10 | 232.70 | 231.21 | 226.03 |
| 52 | 235.12 | 230.81 | 226.35 | 223.12 | 221.70 | 216.76 |
| 54 | 225.76 | 221.65 | 217.39 | 214.30 | 212.94 | 208.23 |
| 56 | 217.13 | 213.19 | 209.12 | 206.16 | 204.86 | 200.35 |
| 58 | 209.13 | 205.36 | 201.46 | **198.62** | **197.38** | **193.06** |
| 60 | 201.72 | **198.09** | **194.35** | 191.63 | 190.43 | 186.28 |
| 62 | **194.82** | 191.33 | 187.73 | 185.11 | 183.96 | 179.97 |
| 64 | 188.38 | 185.02 | 181.55 | 179.03 | 177.92 | 174.08 |
| 66 | 182.36 | 179.12 | 175.77 | 173.34 | 172.27 | 168.57 |
| 68 | 176.71 | 173.59 | 170.36 | 168.01 | 166.98 | 163.40 |
| 70 | 171.42 | 168.39 | 165.27 | 163.00 | 162.00 | 158.54 |
| 72 | 166.43 | 163.51 | 160.48 | 158.28 | 157.32 | 153.97 |

Bold marks the least count at or under 200 mV. The full tables, 40 to 100
fingers, are in dropout.csv.

## 5. Chosen count

The picker takes the least even count whose worst dropout is at most 200 mV
and fails when that count lands under 150 mV or no count meets 200 mV. Its
picks are listed in the table below (run W, sizing/pass_width/choice.csv).

| gate | bias | N | width | worst dropout |
|---|---|---|---|---|
| 0.3 V | 0 | 58 | 580 um | 194.82 mV |
| 0.3 V | 0.1 V | 56 | 560 um | 198.87 mV |
| 0.3 V | 0.2 V | 56 | 560 um | 195.45 mV |
| 0.3 V | 0.27 V | 56 | 560 um | 192.95 mV |
| 0.3 V | 0.3 V | 54 | 540 um | 199.34 mV |
| 0.3 V | 0.4 V | 54 | 540 um | 195.34 mV |
| 0.5 V | 0 | 62 | 620 um | 194.82 mV |
| 0.5 V | 0.1 V | 60 | 600 um | 198.09 mV |
| 0.5 V | 0.2 V | 60 | 600 um | 194.35 mV |
| 0.5 V | 0.27 V | 58 | 580 um | 198.62 mV |
| 0.5 V | 0.3 V | 58 | 580 um | 197.38 mV |
| 0.5 V | 0.4 V | 58 | 580 um | 193.06 mV |

N = 60 is the pick at 0.5 V for every bias from 0.1 V to about 0.23 V (58
fingers cross 200 mV there, by interpolation between 0.2 and 0.27 V), so the
bias generator's tolerance does not move it. At 0.27 V the pick is 58 with
1.38 mV to spare, which a bias about 35 mV low would lose. Probe B put the
crossing closer: 58 fingers give 200.05 mV at 0.235 V and 199.85 mV at
0.24 V (gate 0.5 V, ss_125). A pick of 58 near there would meet the target
by less than the model's 0.1 mV difference from the extraction, so the width
was first sized at a provisional 0.2 V and is now sized at 0.235 V, the
least bias of the hold window (run W2: 193.00 mV). With 60 fingers the
worst dropout is 174.95 to 198.09 mV over both gates and every bias from
0.1 V up, inside the 150 to 200 mV window. With the body at the source it is
201.72 mV at 0.5 V, so a tied body would need 62.

## 6. Width saved against the paper

Each bias's saving against the body at the source, at the same gate and the
same 200 mV target, is listed in the table below. Whole counts step by 2, so
the saving is also given at the width where the worst dropout is exactly
200 mV (linear in 1/N between the two counts around it). The shift in |Vth| is
that of one inner finger at ss_125, gate 0.5 V and 10 mA / 60 (probe V).

| bias | gate 0.3 V, counts | gate 0.3 V, at 200 mV | gate 0.5 V, counts | gate 0.5 V, at 200 mV | shift in \|Vth\| |
|---|---|---|---|---|---|
| 0.1 V | 3.45% | 1.54% | 3.23% | 1.69% | not probed |
| 0.2 V | 3.45% | 3.15% | 3.23% | 3.45% | -66 mV |
| 0.27 V | 3.45% | 4.33% | 6.45% | 4.73% | -91 mV |
| 0.3 V | 6.90% | 4.85% | 6.45% | 5.29% | not probed |
| 0.4 V | 6.90% | 6.66% | 6.45% | 7.26% | not probed |

The paper reports 33.9% of pass-device area saved, with its body at 2.8 V
(0.5 V below a 3.3 V source) at 25 nA of leakage. Here the saving is 3.5% at
the sizing bias of 0.2 V and 4.7% at 0.27 V, because of the following:
- The gate is 2.8 to 3.0 V below the source, about 2.0 V over |Vth| (0.80 V
  at ss_125 with the body at the source, probe V). A shift of 66 to 91 mV is
  3 to 5% of that overdrive, and the channel's conductance rises by about as
  much. For a third less width the conductance must rise by half, which at a
  91 mV shift needs an overdrive of about 0.18 V, a device near threshold
  that would leave the gate no range (section 7).
- The series resistance does not change with the body. It is rdsw, the
  diffusion and the contacts of the model card (about 18% of a finger's Ron,
  doc/pass_finger_ron.md) and the wiring (12% of passarray_60's Ron at
  tt 27 C).
- The bias stops near 0.27 V, where the worst leakage of 60 fingers over
  the 15 corners and both VIN reaches 100 nA (at ff_125, VIN 4.5 V, in the
  body-bias study as read for run W). Even 0.4 V saves only 7.3%.

The paper does not state the gate drive, the corner or the load at which its
two pass devices were compared, so no single reason can be checked against it.
The saving here is in gate width. The array's area with its rings falls by
less, because the rings do not shrink with the count.

## 7. Gate range (design review R3)

R3 requires the gate that holds VOUT = 3.0 V at VIN 3.3 V and 10 mA to sit at
least 0.5 V above the amplifier's low end at every corner. The gate that
passarray_60 needs, as extracted, is listed in the table below for the body at
the source and at the two biases (run W, sizing/pass_width/check.csv).

| corner | body at source | 0.2 V | 0.27 V |
|---|---|---|---|
| tt_m40 | 1.5094 V | 1.5756 V | 1.6010 V |
| tt_27 | 1.4464 V | 1.5178 V | 1.5453 V |
| tt_125 | 1.3253 V | 1.4054 V | 1.4363 V |
| ss_m40 | 1.4320 V | 1.4992 V | 1.5250 V |
| ss_27 | 1.3575 V | 1.4301 V | 1.4581 V |
| ss_125 | 1.2168 V | 1.2983 V | 1.3297 V |
| ff_m40 | 1.5864 V | 1.6515 V | 1.6764 V |
| ff_27 | 1.5346 V | 1.6046 V | 1.6316 V |
| ff_125 | 1.4327 V | 1.5113 V | 1.5421 V |
| sf_m40 | 1.3990 V | 1.4653 V | 1.4908 V |
| sf_27 | 1.3309 V | 1.4024 V | 1.4300 V |
| sf_125 | 1.2018 V | 1.2820 V | 1.3129 V |
| fs_m40 | 1.6196 V | 1.6856 V | 1.7110 V |
| fs_27 | 1.5618 V | 1.6330 V | 1.6604 V |
| fs_125 | 1.4489 V | 1.5289 V | 1.5621 V |

The least gate is at sf_125 in every column, where this kit gives the pfet its
highest |Vth|. At the dropout point, with 2.8 V of gate drive, ss_125 is worst
instead, because there the longer channel and mobility weigh more than |Vth|.
The range left at the worst corner is listed in the table below.

| low end | body at source | 0.2 V | 0.27 V | R3 (0.5 V) |
|---|---|---|---|---|
| 0.3 V | 0.9018 V | 0.9820 V | 1.0129 V | met |
| 0.5 V | 0.7018 V | 0.7820 V | 0.8129 V | met |

R3 is met at every corner, both low ends and every bias, with at least
0.20 V to spare. Every pick of section 5 meets it too (choice.csv, r3).

## 8. Library example

passarray_60 is drawn by `passarray::build 60 10` in
layout/library/tile_passarray.tcl, which reads the count from sizes.tcl, and
its schematic is typed by cells/pass_schematics.tcl (60 device lines, no m).
It is listed in signoff/library.toml and extracted with parasitics rc
(signoff/library/passarray.toml). The results of run S are listed in the
table below.

| check | result |
|---|---|
| drc | no violation |
| lvs | 60 devices and 5 ports match |
| pex | 358.6 fF and 2866 resistors of wiring |
| spec, passarray_60_ron | 10.4401 to 16.68 Ohm, met at 15 of 15 corners |
| area | 1116.2 um2 with both rings (1.86 um2 per um of width) |
| make check-rings | p ring closed and joined to VSS, n ring closed and joined to B |

The Ron row's bounds are run R's 15-corner spread, 10.4401 (ff_m40) to
16.6804 Ohm (ss_125), widened by 10% and rounded outward to 3 significant
figures: 9.39 to 18.4 Ohm. Half the fingers reads at least about 20.7 Ohm and
twice the fingers at most about 8.5 Ohm (the channel part scaled, the wiring
by the fit), so either fails at every corner.

## 9. Runs

- W: `tclsh sizing/pass_width.tcl -workers 8 -bias 0.27`, 2026-12-24
  10:11:09 to 10:13:02 UTC, after `make layout` and
  `tclsh cells/pass_schematics.tcl`. It extracts the four drawn arrays with
  `signoff extract`, then runs 180 ngspice decks in build/sizing/width/runs:
  90 sweep decks (15 corners, six biases, 31 counts, three circuits a count)
  and 90 check decks (the four drawn arrays and their models), one operating
  point each. Every table on this page and the CSV files in
  sizing/pass_width/ are from it.
- W0: the same command at 10:08:16, with the two kinds of deck alternated in
  the job list. Its CSV files are identical to W's.
- M: `tclsh sizing/make_sizes.tcl`, 10:19:13 (provisional 0.2 V).
- W2: `tclsh sizing/pass_width.tcl -workers 8 -bias 0.235`, 2026-12-24
  10:25 to 10:27 UTC, 180 runs, 98.5 s of ngspice wall on 8 workers (load
  5.8). It writes the committed CSV files.
- M2: `tclsh sizing/make_sizes.tcl -bias 0.235`, after W2.
- R: `signoff sim signoff/library.toml passarray_ron`, 10:03:04, 15 corners,
  for the bounds.
- S: `signoff run signoff/library.toml --only drc,lvs,pex,spec -v`, 10:03:38
  to 10:06:36. Verdict PARTIAL (--only). drc, pex and spec pass (151, 151 and
  32 of 32 items). lvs stands OPEN on the six guard pieces only, under their
  row in signoff/pending.
- K: `make check-rings` after S, 11 ringed cells, all pass.
- V: a scratch ngspice deck, one inner finger at ss_125, gate 0.5 V,
  10 mA / 60, body at 0, 0.2 and 0.27 V below the source, printing the
  device's vth (not kept).
- B: a scratch script (not kept) running the sweep decks of 58 and 60
  fingers at 0.235 and 0.24 V of bias, 30 runs, 10:24:31.
- P0: the first form of one sweep deck (ss_125, 0.3 V of bias), every
  finger on its own line, stopped after 12 minutes (not kept).
- P: a scratch copy of one sweep deck (ss_125, 0.3 V of bias) with model_60
  written both ways, 60 device lines and one line with m = 58 (not kept).

The run count and time of W as a benchmark are listed in the table below.
Other sessions were running, with the load average at 2.56 when W started and
5.86 when it ended.

| item | value |
|---|---|
| ngspice runs | 180, one thread each |
| workers | 8, on nproc 8 |
| wall, ngspice | 102.2 s |
| wall, whole script | 113 s (extraction of four arrays included) |
| CPU | 685 s user, 60 s system |
| per deck (W0) | sweep 2.2 s, check 5.8 s on average |

W0 took 134.5 s of ngspice wall for the same runs. With the kinds alternated,
run_all's round-robin deal gave every check deck to four of the eight
workers, so W lists each kind together.

## 10. Not run

- The error amplifier's simulated low end: 0.3 and 0.5 V stand in for it.
- VIN 4.5 V, loads under 10 mA and the high end of the gate range (R4).
- Mismatch between fingers, and self-heating at 10 mA.
- A second extraction at the res corners or with temperature coefficients on
  the wiring (as in doc/passarray_ron.md).
- The array's area at the tied-body count (passarray_62 is not drawn).
- The other sign-off groups (lock, lef, rebuilt, goals, faults).
