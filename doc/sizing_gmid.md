# Sizing: gm/Id tables of the 5 V devices

Every later size (error amplifier, mirrors, detectors) is read from these
tables. They hold the operating point of one sky130_fd_pr__nfet_g5v0d10v5 and
one sky130_fd_pr__pfet_g5v0d10v5, W = 10 um, nf = 1, at L = 0.5, 1, 2 and
4 um, swept in gate voltage at a fixed drain voltage. L = 4 um is the length
of the error amplifier's pair and mirrors and of the detector pairs.
sizing/gmid.tcl writes the decks, runs them through sizing/lib/ngspice.tcl
and writes the CSV files in sizing/gmid/, which are committed with it.

## 1. Bias and device

The device is instanced as `XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=L nf=1`
(pfet alike), with the corner's model lines as signoff writes them.

| item | nfet | pfet |
|---|---|---|
| source, body | 0 V | 0 V |
| drain | +1.5 V | -1.5 V |
| gate sweep | 0 to 3.3 V, 25 mV steps | 0 to -3.3 V, 25 mV steps |
| points a length | 133 | 133 |
| W, nf | 10 um, 1 | 10 um, 1 |
| L | 0.5, 1, 2, 4 um | 0.5, 1, 2, 4 um |

The pfet's rows hold magnitudes (|vgs|, |id|, |vth|, |vdsat|), so both tables
read alike. vgs is the applied voltage. The model adds source and drain
diffusion resistance (nrs = nrd = 0.014 by the kit's default), so the
internal vgs is a few mV lower at high current.

The operating point is read from ngspice's instance parameters,
`@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]` and likewise id, gds, cgg, cgso,
cgdo, cgbo, vth and vdsat. The names were checked with `show` and `showmod` on
one run (probe N, section 8).

## 2. Columns

Each table has one row a length and gate voltage, with these columns.

| column | unit | meaning |
|---|---|---|
| l_um | um | drawn length |
| vgs_V | V | applied gate-source voltage |
| id_A | A | drain current |
| gm_id_per_V | 1/V | gm / id |
| id_w_A_per_um | A/um | id / W, W = 10 um drawn |
| gm_gds | | intrinsic gain gm / gds |
| ft_Hz | Hz | gm / (2 pi cgg_F) |
| vth_V | V | the model's threshold at the point (DIBL included) |
| vdsat_V | V | the model's saturation voltage |
| cgg_F | F | cgg + cgso + cgdo + cgbo |

ngspice's cgg of BSIM4 is the intrinsic gate capacitance only. The overlap
capacitances (cgso, cgdo, about 3 fF each at W = 10 um) are added, so ft is
the frequency at which the current gain falls to one. With cgg alone ft would
read about 1.7 times too high at L = 0.5 um in strong inversion. Probe C
(section 8) measured the gate capacitance with an ac source at four gate
voltages (nfet, L = 0.5 um, tt 27 C): cgg + cgso + cgdo matched it within
0.4% at every one, and cgg alone was 57% of it at vgs = 1.0 V.

The files are listed below. Each file's first line says that it is generated,
by what, and at which corner.

| file | content |
|---|---|
| sizing/gmid/nfet_tt_27.csv | nfet sweep, tt 27 C |
| sizing/gmid/nfet_ss_125.csv | nfet sweep, ss 125 C |
| sizing/gmid/nfet_ff_m40.csv | nfet sweep, ff -40 C |
| sizing/gmid/pfet_tt_27.csv | pfet sweep, tt 27 C |
| sizing/gmid/pfet_ss_125.csv | pfet sweep, ss 125 C |
| sizing/gmid/pfet_ff_m40.csv | pfet sweep, ff -40 C |
| sizing/gmid/corners.csv | figures at gm/Id 10 and 15 for every device, length and corner (120 rows) |

## 3. Figures at gm/Id 10 and 15

The table below gives, from sizing/gmid/corners.csv, the peak gm/Id and the
figures at gm/Id = 10 and 15 per V at tt 27 C and at the two bounding
corners. The crossing is taken on the strong-inversion side of the peak, by
linear interpolation between sweep points (id/W and ft in log).

| device | L (um) | corner | peak gm/Id (1/V) | id/W at 10 (A/um) | id/W at 15 (A/um) | vgs at 10 (V) | vth at 10 (V) | gm/gds at 10 | ft at 10 (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| nfet | 0.5 | tt_27  | 18.17 | 5.72e-06 | 1.54e-06    | 0.946 | 0.836 | 36.0   | 6.32e+09 |
| nfet | 0.5 | ss_125 | 13.65 | 2.78e-06 | not reached | 0.843 | 0.770 | 35.7   | 3.18e+09 |
| nfet | 0.5 | ff_m40 | 23.50 | 8.98e-06 | 3.77e-06    | 0.983 | 0.864 | 35.4   | 9.65e+09 |
| nfet | 1   | tt_27  | 18.73 | 2.06e-06 | 6.37e-07    | 0.970 | 0.815 | 300    | 1.28e+09 |
| nfet | 1   | ss_125 | 14.16 | 1.05e-06 | not reached | 0.850 | 0.729 | 305    | 6.73e+08 |
| nfet | 1   | ff_m40 | 23.99 | 3.27e-06 | 1.31e-06    | 1.031 | 0.863 | 297    | 2.00e+09 |
| nfet | 2   | tt_27  | 18.66 | 8.15e-07 | 2.41e-07    | 0.959 | 0.798 | 1205   | 2.69e+08 |
| nfet | 2   | ss_125 | 14.08 | 4.10e-07 | not reached | 0.827 | 0.703 | 1214   | 1.39e+08 |
| nfet | 2   | ff_m40 | 23.98 | 1.32e-06 | 5.08e-07    | 1.029 | 0.854 | 1193   | 4.29e+08 |
| nfet | 4   | tt_27  | 18.38 | 4.22e-07 | 1.21e-07    | 0.961 | 0.800 | 1223   | 7.46e+07 |
| nfet | 4   | ss_125 | 13.91 | 2.11e-07 | not reached | 0.817 | 0.695 | 1219   | 3.85e+07 |
| nfet | 4   | ff_m40 | 23.65 | 6.84e-07 | 2.58e-07    | 1.041 | 0.865 | 1215   | 1.19e+08 |
| pfet | 0.5 | tt_27  | 20.84 | 1.94e-06 | 4.90e-07    | 1.098 | 0.932 | 39.2   | 2.74e+09 |
| pfet | 0.5 | ss_125 | 15.83 | 1.17e-06 | 1.40e-08    | 0.957 | 0.787 | 42.0   | 1.72e+09 |
| pfet | 0.5 | ff_m40 | 26.26 | 2.74e-06 | 9.40e-07    | 1.171 | 1.012 | 36.3   | 3.71e+09 |
| pfet | 1   | tt_27  | 21.14 | 8.88e-07 | 2.63e-07    | 1.187 | 0.990 | 148    | 7.10e+08 |
| pfet | 1   | ss_125 | 15.99 | 5.48e-07 | 2.78e-08    | 1.036 | 0.829 | 158    | 4.58e+08 |
| pfet | 1   | ff_m40 | 26.98 | 1.23e-06 | 4.70e-07    | 1.270 | 1.087 | 139    | 9.44e+08 |
| pfet | 2   | tt_27  | 21.64 | 3.11e-07 | 7.87e-08    | 1.177 | 1.024 | 202    | 1.39e+08 |
| pfet | 2   | ss_125 | 16.92 | 2.02e-07 | 1.96e-08    | 1.029 | 0.884 | 204    | 9.56e+07 |
| pfet | 2   | ff_m40 | 26.39 | 4.52e-07 | 1.44e-07    | 1.269 | 1.107 | 200    | 1.90e+08 |
| pfet | 4   | tt_27  | 19.65 | 1.68e-07 | 4.58e-08    | 1.198 | 1.009 | 475    | 3.87e+07 |
| pfet | 4   | ss_125 | 15.07 | 1.05e-07 | 1.46e-09    | 1.061 | 0.867 | 465    | 2.54e+07 |
| pfet | 4   | ff_m40 | 24.54 | 2.32e-07 | 8.23e-08    | 1.274 | 1.094 | 461    | 5.12e+07 |

At tt 27 C gm/Id runs from 0.46 per V (nfet) and 0.52 per V (pfet), both at
L = 0.5 um and |vgs| = 3.3 V, to its
peak of 18.2 to 18.7 per V (nfet) and 19.6 to 21.6 per V (pfet). The peak
implies a subthreshold slope factor n = 1 / (UT x peak) of about 2.1 for the
nfet and 1.8 to 2.0 for the pfet, so neither device reaches the 25 to 30 per V
that a thin-oxide device gives at room temperature.

Two consequences for sizing:
- gm/Id = 15 is out of reach for the nfet at 125 C, at every process corner
  and every length (peak 13.6 to 14.2 per V). A stage that must hold its
  gm/Id over temperature should be sized at 10 or below.
- The pfet reaches 15 at 125 C only just below its peak (15.0 to 17.1 per V),
  where id/W has fallen 4 to 35 times below its 27 C value (L = 2 and 0.5 um).
  At L = 4 um it falls about 30 times, to 1.5 nA/um, just above the floor of
  1 nA/um. The pfet's figure at 15 is no usable bound at 125 C either.

The gain gm/gds rises about eightfold from L = 0.5 um to 1 um for the nfet
(36 to 300 at gm/Id 10) and fourfold for the pfet (39 to 148). The nfet's
L = 0.5 um bin has a much stronger output conductance than its 1 um bin.

Doubling the length from 2 to 4 um pays off for the pfet only. At gm/Id 10
and tt 27 C the pfet's gm/gds rises 2.35 times (202 to 475), while the nfet's
rises 1.5% (1205 to 1223). At the bounding corners the nfet moves from 1214
to 1219 (ss_125) and from 1193 to 1215 (ff_m40). For the nfet, 4 um halves
id/W (8.15e-07 to 4.22e-07 A/um) and buys matching area, not gain.
The pfet's id/W falls 1.85 times (3.11e-07 to 1.68e-07 A/um). ft at
gm/Id 10 falls 3.6 times for both devices (nfet 269 to 74.6 MHz, pfet 139 to
38.7 MHz). The peak gm/Id falls with the longer length, slightly for the nfet
(18.66 to 18.38 per V) and by 9% for the pfet (21.64 to 19.65 per V), which
gives the pfet at 4 um the lowest peak of its four lengths.

ngspice takes a length at a bin's upper edge into that bin, so L = 2 um uses
the cards for 1 to 2 um (nhv_model.18, phv_model.18) and L = 4 um those for
2 to 4 um (nhv_model.17, phv_model.17). Probe K ran both devices at L = 3.99,
4 and 4.01 um, the last in the 4 to 8 um bin, at vgs 0.96 V (nfet) and
|vgs| 1.2 V (pfet), tt 27 C. id and gm/gds moved by at most 0.3% across the
bin edge, so a device drawn at 4 um sits on no step of the model. Why the
nfet's gain does not grow past 2 um was not traced to a card parameter.

Below about 1 nA/um the long devices' gm/Id rises again as vgs goes to 0 (to
27 per V for the nfet at L = 2 um and 34 per V at L = 4 um, tt 27 C). No
circuit of the LDO biases a device there, so the peak and every crossing are
taken among points of id/W of at least 1 nA/um.

## 4. Corners that bound the tables

All 15 corners were run (corners.csv). The corners at the ends of each
figure are listed below, as printed by run G2.

| figure | nfet low | nfet high | pfet low | pfet high |
|---|---|---|---|---|
| peak gm/Id | any process at 125 C (within 0.8%) | any process at -40 C (within 0.8%) | any process at 125 C (within 1.4%) | any process at -40 C (within 3.2%) |
| id/W at gm/Id 10 | ss_125 | ff_m40 | ss_125 (sf_125 0.06% lower at L = 2 um, 0.21% at 4 um) | ff_m40 (fs_m40 0.2% higher at L = 2 um, 0.72% at 4 um) |
| id/W at gm/Id 15 | ss_27 (125 C not reached) | ff_m40 | sf_125, ff_125 or ss_125 (near the peak) | ff_m40 (fs_m40 0.83% higher at L = 4 um) |

Temperature sets the peak: UT grows from 20 mV to 34 mV between -40 and
125 C and the slope factor hardly moves. Process moves the peak by at most
3.2% (pfet, L = 2 um, -40 C). id/W at a given gm/Id is lowest at ss 125 C (mobility falls with
temperature and the slow corner lowers it further) and highest at ff -40 C.
The tables are therefore kept at tt_27, ss_125 and ff_m40. sizing/gmid.tcl
stops with an error if ss_125 or ff_m40 misses the 15-corner extreme of the
peak or of id/W at gm/Id 10 by more than 2%. The widest miss is the pfet's
peak at L = 0.5 um, -40 C: ss_m40 at 26.69 per V against ff_m40's 26.26 per V
(1.6%). At L = 4 um the widest is again the pfet's peak at -40 C: tt_m40 at
24.85 per V against ff_m40's 24.54 per V (1.25%).

## 5. Hand check

The point: nfet, L = 2 um, tt 27 C, vgs = 1.3 V, VDS = 1.5 V. The table
(nfet_tt_27.csv) gives id = 61.635 uA, gm/Id = 3.6934 per V, cgg_F = 48.895 fF
and ft = 741 MHz. A long device in strong inversion was chosen so that the
square law applies.

The card: nhv_model.18 (L 1 to 2 um, W 7 to 15 um), BSIM4 level 54, mobmod 0,
tnom 30 C, binunit 2. At tt every corner switch is 0. A binned parameter is
P = P0 + PL/Leff + PW/Weff + PP/(Leff Weff), lengths in metres.

Geometry and oxide:
- Leff = 2 um - 2 x 76.507 nm = 1.84699 um; Weff = 10 um - 2 x 21.346 nm = 9.95731 um (the probe's leff and weff are the same).
- Weff / Leff = 5.3911.
- Cox = 3.9 x 8.854e-12 F/m / 11.6 nm = 2.9768 fF/um2.

Binned card values, at 27 C (T/Tnom - 1 = -0.009896):
- vth0 = 0.78936 V; kt1 = -0.37273 V; Vth = 0.78936 + 0.37273 x 0.009896 = 0.79304 V.
- u0 = 0.042591 m2/Vs; with ute = -1.2986, u0 = 0.043145 m2/Vs at 27 C.
- ua = -1.7616e-10 m/V and ub = 1.8575e-18 m2/V2 at 27 C.
- vsat = 108201 m/s at 27 C; a0 = 1.2502; ags = 0.1761.
- Vov = 1.3 - 0.79304 = 0.5070 V.

Steps, each adding one effect to the last:

| step | id (uA) | gm/Id (1/V) | simulated / hand, id | simulated / hand, gm/Id |
|---|---|---|---|---|
| 1. square law, id = u0 Cox (W/L) Vov^2 / 2, gm/Id = 2 / Vov | 88.97 | 3.945 | 0.693 | 0.936 |
| 2. mobility, 1 + ua Eeff + ub Eeff^2 = 1.0287 at Eeff = (Vov + 2 Vth) / toxe = 1.804e8 V/m | 86.49 | 3.904 | 0.713 | 0.946 |
| 3. bulk charge, Abulk = 1.512 | 57.21 | 3.904 | 1.077 | 0.946 |
| 4. velocity saturation, Esat Leff = 2 vsat Leff / ueff = 9.53 V, divide by 1 + Vov / (Abulk Esat Leff) = 1.035 | 55.27 | 3.837 | 1.115 | 0.963 |

Step 3 uses Abulk = 1 + k1 / (2 sqrt(phis)) x (a0 Leff / (Leff + 2 sqrt(xj Xdep)) - ags Vov (Leff / (Leff + 2 sqrt(xj Xdep)))^2 + b0 / Weff),
with phis = 0.4 V + UT ln(ndep / ni) = 0.821 V and Xdep = 79.0 nm.
In step 2 gm/Id falls by (ua + 2 ub Eeff) / (toxe (1 + ua Eeff + ub Eeff^2)) = 0.041 per V.

The gate capacitance in saturation, with the same Abulk, is
Cox Weff Leff (1 - 1 / (3 Abulk)) = 42.68 fF intrinsic, and 48.95 fF with the
probe's cgso + cgdo (6.27 fF). The table gives 48.895 fF: 0.999 of the hand.
ft by hand is gm / (2 pi Cgg) = 689 MHz with step 4's gm, against 741 MHz
(1.075).

The simulated figures are 1.115 (id), 0.963 (gm/Id) and 0.999 (Cgg) times
the hand's. Each is far inside a factor of 2, so the check catches a halved
width, a doubled length or a lost overlap capacitance. The remaining 11.5% in
id was not traced term by term. The model's own vdsat (0.3617 V) implies
Abulk = 1.473 rather than 1.512, which alone would bring the ratio to 1.087.
The model's vth at this point is 0.7978 V, 4.7 mV above the hand value, which
moves it the other way.

The rows at L = 4 um were compared with single operating points and with
the scaling of a long device (probe K). An `op` run at L = 4 um, tt 27 C,
printed the table rows' figures to all five digits: at vgs = 0.95 V the nfet
gives id = 3.7887 uA, gm/Id = 10.439 per V and gm/gds = 1267, and at
|vgs| = 1.2 V the pfet gives 1.7263 uA, 9.898 per V and 472.4. At a fixed vgs
a long device's id scales as 1 / Leff and its intrinsic cgg as Leff. The
probe's Leff is 3.84699 um at L = 4 um and 1.84699 um at L = 2 um for the
nfet, so the hand ratio is 3.84699 / 1.84699 = 2.083. The nfet's id at
vgs = 0.95 V falls from 7.4827 to 3.7887 uA, a ratio of 1.975 (0.948 of the
hand), and its cgg rises from 41.90 to 83.58 fF, a ratio of 1.995 (0.958).
The pfet's Leff is 3.90925 and 1.90925 um (hand ratio 2.048), and its id at
|vgs| = 1.2 V falls from 3.8768 to 1.7263 uA, a ratio of 2.246 (1.097). A
row written under the wrong length would be off by a factor near 2.

The arithmetic was done with python3 as a calculator; every input and step
is on this page.

## 6. Plots

`make plots` writes eight SVG files into build/plots/ from the committed
tables: nothing on this machine (no gnuplot, no matplotlib) draws plots, so
sizing/lib/plot.tcl writes SVG directly. Solid lines are tt 27 C, dashed
lines the bounding corners, one colour a length.

| figure | file | content |
|---|---|---|
| 1 | build/plots/nfet_gmid_vgs.svg | nfet gm/Id against vgs |
| 2 | build/plots/nfet_idw.svg | nfet id/W against gm/Id, log |
| 3 | build/plots/nfet_gain.svg | nfet gm/gds against gm/Id, log |
| 4 | build/plots/nfet_ft.svg | nfet ft against gm/Id, log |
| 5 | build/plots/pfet_gmid_vgs.svg | pfet gm/Id against vgs |
| 6 | build/plots/pfet_idw.svg | pfet id/W against gm/Id, log |
| 7 | build/plots/pfet_gain.svg | pfet gm/gds against gm/Id, log |
| 8 | build/plots/pfet_ft.svg | pfet ft against gm/Id, log |

Every figure is drawn by run P2 from the tables of run G2 (section 8).
Curves against gm/Id start at the peak of section 3 and run towards strong
inversion.

## 7. Runs and failures

sizing/lib/ngspice.tcl runs a list of decks on a fixed number of workers,
each worker in its own folder, its decks one after another. Every run is one
ngspice thread: OMP_NUM_THREADS=1 in the environment and
`set num_threads = 1` in the deck's .control section. The runner puts the
line in after `.control` when a deck leaves it out, and refuses a deck that
asks for more threads, because ngspice starts two threads when the deck does
not say otherwise. HOME is the run folder, so a user's .spiceinit cannot
change a run. The corner header sets `.option seed=1`.

Values are read from lines `@ KEY = NUMBER` that the decks print with echo.
The following fail, naming the deck (tests/test_sizing_run.tcl):

| case | error names |
|---|---|
| a value line that does not parse (empty, nan, inf, 1e400, hex, units, a list) | deck and line |
| a key printed twice | deck and line |
| a key not printed | deck and key |
| ngspice exits non-zero, an included file is missing, a subcircuit is unknown | deck, exit code, ngspice's error line |
| exit 0 with an `Error` line, a singular matrix, an aborted or non-converged analysis | deck and the line |
| a run past its time limit | deck, "timed out" |
| a corner outside the 15, a process such as nokit, a kit root without sky130A | the corner, process or folder |
| ngspice not on PATH | the missing program |

The same decks on one worker and on two give the same values, and a random
parameter reads the same in every run.

## 8. Runs

Run G2, the committed tables:
`tclsh sizing/gmid.tcl tables -workers 2` (`make gmid` on 2 workers),
2026-12-24 11:19:53 UTC, ngspice-45, 120 runs (2 devices, 4 lengths,
15 corners), one dc sweep of 133 points each, 2 workers on 8 cores, 20.5 s of
ngspice wall time and 23.4 s for the command. Other sessions were running on
the machine. Its rows at L = 0.5, 1 and 2 um are identical, line for line, to
those of run G1.

Run G1, the earlier tables at three lengths: `make gmid`,
2026-12-24 10:03:16 UTC, 90 runs, 4 workers, 8.8 s of ngspice wall time.

Runs C1 to C4 compare the committed tables with a fresh run in
build/sizing/gmid_check. Every one matched all 7 tables line for line.

| run | command | time (UTC) | tables | ngspice runs | workers | ngspice wall | command wall | CPU (user + sys) |
|---|---|---|---|---|---|---|---|---|
| C1 | `make check-gmid` | 10:03:42 | G1 | 90 | 4 | not recorded | 10.7 s | not recorded |
| C2 | `tclsh sizing/gmid.tcl check -workers 2` | 11:19:32 | G1 | 90 | 2 | 16.7 s | 18.7 s | 34.7 s |
| C3 | `tclsh sizing/gmid.tcl check -workers 2` | 11:20:52 | G2 | 120 | 2 | 24.8 s | 27.7 s | 51.6 s |
| C4 | `tclsh sizing/gmid.tcl check -workers 2` | 11:26:57 | G2 | 120 | 2 | 32.0 s | 36.8 s | 50.7 s |

Run S repeated the table runs of both length lists back to back, twice each,
at 2 workers (`gmid::tables` with the length list set, into
build/sizing/h5_probe/), from 11:21:30 UTC with a load average of 2.2 to 3.4.
The three lengths took 17.4 and 17.7 s of ngspice wall (19.6 and 20.2 s for
the command), the four lengths 24.7 and 25.4 s (29.6 and 28.7 s). The four
lengths' tables were identical to those of run G2.

The 30 runs at L = 4 um add about 8 to 10 s to `make check-gmid` on
2 workers and 17 s of CPU. Run C4 shows how much the wall time depends on
the other sessions: its CPU time matched run C3's, its wall was 9 s longer. `make check-gmid` itself, on the script's default
of 4 workers, was not timed with four lengths.

Run P2: `make plots`, 2026-12-24 11:26:36 UTC, reading the tables of run G2.
Run P1 (10:03:53 UTC) drew the plots of run G1.

Benchmark B, 2026-12-24 09:23 UTC, on this machine (8 cores), the 90 runs of
the three-length tables with
`tclsh sizing/gmid.tcl tables build/sizing/bench_wN -workers N`.
Wall is the time of sizing::run_all; the tables written were identical for
every N.

| workers | ngspice wall | command wall | CPU (user + sys) |
|---|---|---|---|
| 1 | 33.8 s | 35.4 s | 35.4 s |
| 2 | 16.4 s | 18.6 s | 34.3 s |
| 4 | 8.9 s | 10.6 s | 35.0 s |
| 8 | 4.5 s | 6.5 s | 31.8 s |

One run takes about 0.39 s of CPU, more than half of it reading the kit's
model files (0.43 s a run in run C3, the table writing included).
On CI's 2 cores `make check-gmid` is expected to take about 28 s, after the
27.7 s of run C3 on 2 workers.

`make test` runs check-gmid (120 ngspice runs) and tests/test_sizing_run.tcl
(16 ngspice runs, about 3 s). tests/test_sizing_gmid.tcl runs no ngspice.

Scratch probes, not kept (build/ is not committed), 2026-12-24, `ngspice -b`
on one deck, one thread, tt 27 C header of sizing::corner_header:
- N: `show` and `showmod` of one nfet and one pfet (L = 0.5 um, |vgs| 1.0 and 1.5 V), for the parameter names and the pfet's signs (ngspice reports the pfet's id, vth, vdsat and vgs as positive).
- C: nfet, L = 0.5 um, vgs 0, 1.0, 1.5 and 3.3 V: the gate capacitance from an ac source at 1 MHz against cgg, cgso and cgdo.
- H: nfet, L = 2 um, vgs = 1.3 V: the card values and the op figures of the hand check.
- T: 200 nfets in one dc sweep, with OMP_NUM_THREADS=1: the process held 2 threads without `set num_threads = 1` in its .control, and 1 thread with it.
- K, 11:20 to 11:26 UTC: the table's deck turned into an `op` at a fixed gate voltage, tt 27 C. `show` and `showmod` at L = 2 and 4 um (vgs 0.95 V, |vgs| 1.2 V) for the bins, Leff and the figures of section 5; gm, gds and id at L = 2, 3.99, 4 and 4.01 um (vgs 0.96 V, |vgs| 1.2 V) for the bin edge of section 3.

## 9. Not run

- Mismatch: the tables are at process corners only.
- VDS other than 1.5 V, and body bias other than zero.
- Widths other than 10 um and nf above 1; the tables assume id scales with W.
- Noise.
- The hand check at any corner other than tt 27 C, and for the pfet. At L = 4 um only the scaling against L = 2 um of section 5 was done.
- Lengths between the four listed, other than the probe at 3.99 and 4.01 um.
- Corners with res and cap other than those of the list: they do not move a FET.
