# The LDO schematic: dc, dropout and loop

The LDO of record is cells/ldo.spice: the capacitor-less regulator of the
Sizing reports, one line a finger, written from sizing/sizes.tcl by
cells/ldo_schematic.tcl. Its dc, dropout and loop benches are judged by
signoff on the schematic. Every binding row of those benches (vout, vout_mc,
dropout, iq, line_reg, phase_margin, vref_load, detectors_idle and
detectors_idle_mc) is met at every corner and mismatch sample. The stretch
row pm_no_load is missed: with no load but the divider the loop has about
0 deg of margin (section 6). Undershoot and overshoot fail on this
schematic, at the typical corner too, because the detectors act too late to
hold VOUT's extreme. Line and load regulation are 0.40 mV and 0.74 mV at
worst, against the paper's measured 13 mV (3.3 to 4.5 V) and 16 mV (100 uA
to 200 mA), which are context only.

## 1. Schematic

The top cell ldo has the ports VIN, VSS, VREF, VOUT and SENSE. Each block is
a subcircuit named after the library tile it will be drawn from, or after
the group of tiles where it takes several, and the top cell's nets VFB, PG,
VBODY, VUNDER and VOVER can be probed by a bench as v(xdut.vfb) and so on.
The subcircuits are listed in the table below.

| subcircuit | drawn from | ports | devices |
|---|---|---|---|
| passarray_60 | passarray::build 60 10 (cells/passarray_60.spice, as extracted) | D G S B VSS | 60 pfet fingers W 10 L 0.5 |
| ldo_bias | nmos_unit and pmos_unit tiles, xres_segment ladder | VIN VSS VREF nbias pb vcn nb | 11 fingers, 7 segments |
| ldo_amp | centroid pair and cascodes, interdigitated PMOS mirror | VIN VSS VREF VFB PG vcn nbias | 146 fingers, 1 segment |
| ldo_under | centroid pair, mirror load, starved inverter | VIN VSS VREF VFB nbias pb VUNDER | 28 fingers |
| ldo_over | centroid pair, mirror load, starved inverter | VIN VSS VREF VFB nbias VOVER | 27 fingers |
| ldo_fbb | xres_segment and an nmos_unit sink | VIN VSS nb VBODY | 2 fingers, 6 segments |
| ladder_5_l558p975 | ladder::divider 5 2 2.85 558.975 | TOP BOT T2 SUB | 15 segments W 2.85 L 186.325 |
| mim_unit_w20_l20 | mim_unit 20 x 20 um | HIZ LOZ | 4 Miller plates (PG to VOUT), 1 feed-forward plate (VFB to SENSE) |
| mim_unit_w15_l15 | mim_unit 15 x 15 um | HIZ LOZ | 1 kick plate each detector (PG to VUNDER, PG to VOVER) |

Every MOS line carries the junction geometry (as, ad, ps, pd) of a mos_unit
finger, and every resistor is a kit-width device (res_xhigh_po_0p69 or
_2p85), as Magic extracts them; the sizing decks write the same resistors
as the generic card with w, which is the same model. The high-impedance net
of each plate is on its top plate. The bias has no start-up branch: its
amplifier's tail is VREF across a degenerated device (MBT, in triode at
55 mV), so there is no zero-current state to leave, and every dc run below
found the regulating point.

## 2. Benches

Each bench is a plain ngspice deck that instantiates ldo as XDUT, feeds
VIN from {vdd}, holds VREF at 1.2 V and puts 100 pF and an ideal sink of
{iload} on VOUT. Their figures are listed in the table below.

| bench | what it runs | figures |
|---|---|---|
| dc | op at vdd and iload; the other of VIN 3.3 and 4.5 V; 100 uA and 10 mA at vdd | vout, iq_ua, iref_na, detectors_idle, vfbb_mv, line_mv, load_mv |
| dropout | VIN ramped from 4.0 V down at 1 mV/us, sampled every 2 mV, 10 mA | dropout_mv (benches/meas/dropout.tcl) |
| loop | two-injection probe between VOUT and SENSE, two ac runs from 0.1 Hz | pm_deg, gm_db, ugf_mhz (benches/meas/loop.tcl) |

iq_ua is the current into VIN less the load, so at no load it is the
quiescent current of the row; iref_na is the magnitude of the current
through VREF. The line and load ops are run on the nominal circuit only: no
row takes them over mismatch samples, and a sample (the kit's MC_MM_SWITCH
on) skips them.

The operating point of this circuit is hard for ngspice. The kit's
res_xhigh_po card is a resistor whose value falls with the voltage across
it and turns negative beyond about 1.3 kV a segment, so a Newton search
that carries a divider or bias resistor to kilovolts can land on a false
root (VFB at -3.1 kV, or VBODY at +162 kV) or overflow ("out of range for
^", which voids a signoff run). At tt 27 C with a plain op, 39 of 250 runs
were voided by such errors and more landed on false roots. Each bench
therefore damps Newton steps to 10 V (option nodedamping), starts with gmin
stepping (noopiter) and checks the point it found: VFB within 10 mV of
VREF, VIN - VBODY between -1 and 2 V and the VIN current beyond the load
between -1 and 500 uA. A failed point is redone by source stepping, and a
point that still fails prints no figure. In run D1, 6 of 790 runs took the
source-stepping fallback and none failed. The stand-ins of the report
Benches: self-test on stand-ins hold each bench's figures to hand answers,
and its checks just inside and just past their bounds.

## 3. Operating points

The operating points at tt 27 C, VIN 3.3 V are in sizing/op_table/ldo_op.md,
a device group a row at 100 uA and 10 mA (run O1, tclsh sizing/op_table.tcl).
The key nets from that run are listed in the table below.

| net | 100 uA | 10 mA |
|---|---|---|
| VOUT (V) | 2.99857 | 2.99852 |
| VFB (V) | 1.20001 | 1.19998 |
| PG (V) | 2.42226 | 1.58464 |
| VBODY (V) | 3.04554 | 3.04554 |
| VUNDER (V) | 3.30000 | 3.30000 |
| VOVER (V) | 0.00000 | 0.00000 |
| VIN current (uA) | 114.847 | 10014.800 |

The currents drawn from VIN by each block in run O1 are listed in the table
below, beside the split of the plan at tt 27 C.

| block | current (uA) | split (uA) |
|---|---|---|
| bias (MB3, MB4, MP0, MPN) | 1.887 | 3 |
| error amplifier (ME3, ME4, MBC) | 8.452 | 5.5 |
| detectors (MUD, MUL, MOD, MOL and the release paths) | 2.009 | 4.5 |
| body-bias generator (RF) | 0.999 | 1 |
| divider | 1.499 | 1.5 |
| in all | 14.847 | 15.5 |

Every amplifier device is saturated and in strong inversion, the least
margin being ME3 and ME4 at 0.11 V over vdsat. The pass device is saturated
at 100 uA (16 mV over threshold) and in triode at 10 mA and VIN 3.3 V (vds
0.294 V against vdsat 0.53 V), which is why the loop's crossover falls to
0.26 MHz there (section 4.3). The detectors' second stages carry pA at rest,
with VUNDER at VIN and VOVER at 0.

## 4. Results at the corners

The worst figure of each row over the 15 corners is listed in the table
below, with the run that gave it (section 7). The tables of the
subsections were written by tools/sim_tables.tcl from the runs' logs, and
that of section 5 was copied from run D1's mismatch lines by a script that
was not kept.

| row | limit | worst on the schematic | where | run |
|---|---|---|---|---|
| vout | 2.91 to 3.09 V | 2.998263 V (all 2.9983 to 2.9990 V) | fs_125, 10 mA, 4.5 V | D1 |
| iq | 30 uA | 18.20 uA | ff_125, 4.5 V | D1 |
| line_reg | 20 mV | 0.401 mV | fs_125, 100 uA | D1 |
| load_reg (stretch) | 25 mV | 0.738 mV | fs_125, 4.5 V | D1 |
| vref_load | 100 nA | 0 nA | every point | D1 |
| detectors_idle | 1 | 1 | all 90 points | D1 |
| dropout | 300 mV | 185.16 mV | sf_125 | P1 |
| phase_margin | 45 deg | 58.73 deg | ff_125, 100 uA, 4.5 V | L1 |
| gain_margin (printed) | | 21.33 dB | fs_m40, 100 uA, 4.5 V | L1 |
| pm_no_load (stretch) | 45 deg | -0.88 deg | ff_m40, 4.5 V | L1 |

The kit's models give the gate no current, so vref_load reads 0 nA: the
block takes nothing but gates from VREF (ME2, MUR, MOR, MB1, MBT). The
quiescent current at ff 125 C is the models' figure; with the
resistor-temperature stand-in of Sizing: bias it was 22.7 uA in the sizing
netlist, which this bench has not yet been rerun with (signoff/pending,
sizing:restemp).

### 4.1 VOUT, quiescent current, line and load

VOUT at each corner and point is listed in the table below (V, run D1).

| corner | iload=100u vdd=3.3 | iload=100u vdd=4.5 | iload=10m vdd=3.3 | iload=10m vdd=4.5 |
|---|---|---|---|---|
| tt_27 | 2.9986 | 2.9987 | 2.9985 | 2.9984 |
| tt_m40 | 2.9986 | 2.9987 | 2.9985 | 2.9985 |
| tt_125 | 2.9986 | 2.9988 | 2.9984 | 2.9984 |
| ss_m40 | 2.9986 | 2.9986 | 2.9985 | 2.9985 |
| ss_27 | 2.9986 | 2.9987 | 2.9985 | 2.9984 |
| ss_125 | 2.9986 | 2.9988 | 2.9984 | 2.9984 |
| ff_m40 | 2.9986 | 2.9987 | 2.9985 | 2.9985 |
| ff_27 | 2.9986 | 2.9988 | 2.9985 | 2.9984 |
| ff_125 | 2.9986 | 2.9989 | 2.9984 | 2.9983 |
| sf_m40 | 2.9986 | 2.9986 | 2.9985 | 2.9985 |
| sf_27 | 2.9986 | 2.9987 | 2.9985 | 2.9985 |
| sf_125 | 2.9986 | 2.9987 | 2.9984 | 2.9984 |
| fs_m40 | 2.9986 | 2.9987 | 2.9985 | 2.9985 |
| fs_27 | 2.9986 | 2.9988 | 2.9985 | 2.9984 |
| fs_125 | 2.9986 | 2.999 | 2.9984 | 2.9983 |

The quiescent current at no load is listed in the table below (uA, run D1).

| corner | iload=0 vdd=3.3 | iload=0 vdd=4.5 |
|---|---|---|
| tt_27 | 14.847 | 15.183 |
| tt_m40 | 14.605 | 14.961 |
| tt_125 | 15.13 | 15.458 |
| ss_m40 | 12.642 | 12.956 |
| ss_27 | 12.874 | 13.172 |
| ss_125 | 13.134 | 13.423 |
| ff_m40 | 17.243 | 17.652 |
| ff_27 | 17.502 | 17.89 |
| ff_125 | 17.82 | 18.2 |
| sf_m40 | 14.767 | 15.119 |
| sf_27 | 14.962 | 15.292 |
| sf_125 | 15.217 | 15.535 |
| fs_m40 | 14.359 | 14.715 |
| fs_27 | 14.695 | 15.039 |
| fs_125 | 15.033 | 15.375 |

Line regulation, |VOUT(4.5 V) - VOUT(3.3 V)| at one load, is listed in the
table below (mV, run D1; paper, context only: 13 mV).

| corner | iload=100u | iload=10m |
|---|---|---|
| tt_27 | 0.14828 | 0.07603 |
| tt_m40 | 0.09614 | 0.05417 |
| tt_125 | 0.25629 | 0.09535 |
| ss_m40 | 0.07623 | 0.05143 |
| ss_27 | 0.11863 | 0.07078 |
| ss_125 | 0.20698 | 0.08438 |
| ff_m40 | 0.12181 | 0.05597 |
| ff_27 | 0.18641 | 0.07987 |
| ff_125 | 0.32003 | 0.10319 |
| sf_m40 | 0.05701 | 0.0292 |
| sf_27 | 0.08908 | 0.03706 |
| sf_125 | 0.15695 | 0.02943 |
| fs_m40 | 0.15395 | 0.08808 |
| fs_27 | 0.23542 | 0.12941 |
| fs_125 | 0.40139 | 0.18502 |

Load regulation, |VOUT(100 uA) - VOUT(10 mA)| at one VIN, is listed in the
table below (mV, run D1; paper, context only: 16 mV from 100 uA to 200 mA).

| corner | vdd=3.3 | vdd=4.5 |
|---|---|---|
| tt_27 | 0.05657 | 0.28088 |
| tt_m40 | 0.02987 | 0.18018 |
| tt_125 | 0.14558 | 0.49722 |
| ss_m40 | 0.0298 | 0.15746 |
| ss_27 | 0.05648 | 0.24589 |
| ss_125 | 0.1439 | 0.43526 |
| ff_m40 | 0.03063 | 0.20841 |
| ff_27 | 0.05823 | 0.32451 |
| ff_125 | 0.15319 | 0.57641 |
| sf_m40 | 0.02992 | 0.11613 |
| sf_27 | 0.05656 | 0.1827 |
| sf_125 | 0.14421 | 0.33059 |
| fs_m40 | 0.0301 | 0.27213 |
| fs_27 | 0.05747 | 0.4223 |
| fs_125 | 0.15129 | 0.7377 |

The body bias VIN - VBODY at no load is listed in the table below (mV, run
D1); it lies within the 235 to 275 mV of Sizing: body bias at every corner.

| corner | iload=0 vdd=3.3 | iload=0 vdd=4.5 |
|---|---|---|
| tt_27 | 254.46 | 254.97 |
| tt_m40 | 254.42 | 254.89 |
| tt_125 | 252.09 | 252.66 |
| ss_m40 | 254.39 | 254.88 |
| ss_27 | 254.44 | 254.96 |
| ss_125 | 251.72 | 252.3 |
| ff_m40 | 254.44 | 254.9 |
| ff_27 | 254.48 | 254.98 |
| ff_125 | 252.46 | 253.02 |
| sf_m40 | 254.44 | 254.87 |
| sf_27 | 254.48 | 254.95 |
| sf_125 | 252.09 | 252.63 |
| fs_m40 | 254.4 | 254.91 |
| fs_27 | 254.45 | 255 |
| fs_125 | 252.09 | 252.7 |

### 4.2 Dropout

The dropout at 10 mA is listed in the table below (mV, run P1). The pass
array was sized for 193 mV at the worst corner with its gate at 0.5 V
(Sizing: pass device width); the regulating loop reaches 185.16 mV.

| corner | iload=10m |
|---|---|
| tt_27 | 133.82 |
| tt_m40 | 106.51 |
| tt_125 | 172.59 |
| ss_m40 | 112.11 |
| ss_27 | 141.05 |
| ss_125 | 182.17 |
| ff_m40 | 101.18 |
| ff_27 | 126.84 |
| ff_125 | 163.38 |
| sf_m40 | 114.47 |
| sf_27 | 143.82 |
| sf_125 | 185.16 |
| fs_m40 | 99.69 |
| fs_27 | 125.13 |
| fs_125 | 161.64 |

### 4.3 Loop

The phase margin at each corner and load is listed in the table below (deg,
run L1).

| corner | iload=100u vdd=3.3 | iload=100u vdd=4.5 | iload=1m vdd=3.3 | iload=1m vdd=4.5 | iload=10m vdd=3.3 | iload=10m vdd=4.5 |
|---|---|---|---|---|---|---|
| tt_27 | 65.84 | 65.52 | 82.09 | 82.79 | 85.56 | 85.45 |
| tt_m40 | 67.04 | 67.25 | 82.71 | 83.85 | 86.08 | 86.58 |
| tt_125 | 64.44 | 63.68 | 81.7 | 81.99 | 86.25 | 84.69 |
| ss_m40 | 70.93 | 71.15 | 84.57 | 85.66 | 87.44 | 87.98 |
| ss_27 | 69.81 | 69.53 | 83.99 | 84.66 | 87.01 | 86.9 |
| ss_125 | 68.55 | 67.86 | 83.65 | 83.93 | 87.63 | 86.19 |
| ff_m40 | 62.34 | 62.55 | 80.42 | 81.59 | 84.52 | 84.87 |
| ff_27 | 61.08 | 60.74 | 79.8 | 80.51 | 83.97 | 83.73 |
| ff_125 | 59.55 | 58.73 | 79.39 | 79.67 | 84.74 | 82.94 |
| sf_m40 | 66.92 | 67.08 | 82.69 | 83.81 | 86.11 | 86.58 |
| sf_27 | 65.75 | 65.42 | 82.08 | 82.77 | 85.63 | 85.45 |
| sf_125 | 64.32 | 63.58 | 81.65 | 81.96 | 86.35 | 84.67 |
| fs_m40 | 67.23 | 67.5 | 82.73 | 83.9 | 86.01 | 86.57 |
| fs_27 | 65.96 | 65.67 | 82.12 | 82.82 | 85.48 | 85.45 |
| fs_125 | 64.58 | 63.8 | 81.77 | 82.05 | 86.15 | 84.72 |

The gain margin is listed in the table below (dB, run L1).

| corner | iload=100u vdd=3.3 | iload=100u vdd=4.5 | iload=1m vdd=3.3 | iload=1m vdd=4.5 | iload=10m vdd=3.3 | iload=10m vdd=4.5 |
|---|---|---|---|---|---|---|
| tt_27 | 22.42 | 22.15 | 26.72 | 26.24 | 51.36 | 42.31 |
| tt_m40 | 21.71 | 21.42 | 24.9 | 24.48 | 49.39 | 42.91 |
| tt_125 | 23.33 | 23.08 | 43.22 | 42.62 | 53.68 | 41.52 |
| ss_m40 | 21.73 | 21.43 | 25.7 | 25.31 | 50.21 | 43.43 |
| ss_27 | 22.44 | 22.16 | 27.7 | 27.24 | 52.23 | 42.83 |
| ss_125 | 23.37 | 23.09 | 43.42 | 42.83 | 54.56 | 42.03 |
| ff_m40 | 21.81 | 21.53 | 24.05 | 23.6 | 48.64 | 42.46 |
| ff_27 | 22.5 | 22.26 | 25.68 | 25.18 | 50.54 | 41.85 |
| ff_125 | 23.35 | 23.14 | 30.86 | 30.01 | 52.85 | 41.08 |
| sf_m40 | 21.85 | 21.54 | 25.42 | 25.03 | 49.04 | 42.36 |
| sf_27 | 22.58 | 22.3 | 27.66 | 27.26 | 51.02 | 41.76 |
| sf_125 | 23.43 | 23.17 | 42.86 | 42.24 | 53.54 | 41.2 |
| fs_m40 | 21.61 | 21.33 | 24.53 | 24.09 | 49.7 | 43.42 |
| fs_27 | 22.28 | 22.02 | 26.03 | 25.51 | 51.71 | 42.87 |
| fs_125 | 23.2 | 22.97 | 30.76 | 29.87 | 53.94 | 41.97 |

The unity-gain frequency is listed in the table below (MHz, run L1). At
10 mA and VIN 3.3 V the pass device is in triode, its gain falls and the
crossover moves down to 0.11 to 0.54 MHz.

| corner | iload=100u vdd=3.3 | iload=100u vdd=4.5 | iload=1m vdd=3.3 | iload=1m vdd=4.5 | iload=10m vdd=3.3 | iload=10m vdd=4.5 |
|---|---|---|---|---|---|---|
| tt_27 | 0.78871 | 0.81345 | 0.83561 | 0.90338 | 0.26062 | 0.87126 |
| tt_m40 | 0.94627 | 0.96836 | 1.0042 | 1.0716 | 0.42637 | 1.0436 |
| tt_125 | 0.6357 | 0.65981 | 0.67144 | 0.73728 | 0.14583 | 0.70285 |
| ss_m40 | 0.81079 | 0.83153 | 0.84545 | 0.90357 | 0.33978 | 0.87835 |
| ss_27 | 0.67398 | 0.6968 | 0.70115 | 0.75937 | 0.20534 | 0.73089 |
| ss_125 | 0.54193 | 0.56389 | 0.56075 | 0.61736 | 0.11325 | 0.5871 |
| ff_m40 | 1.1156 | 1.1392 | 1.2122 | 1.2917 | 0.54347 | 1.2611 |
| ff_27 | 0.93278 | 0.95961 | 1.0127 | 1.093 | 0.33655 | 1.0569 |
| ff_125 | 0.75351 | 0.77977 | 0.81763 | 0.89563 | 0.19125 | 0.85633 |
| sf_m40 | 0.95805 | 0.98161 | 1.0176 | 1.0879 | 0.42282 | 1.0596 |
| sf_27 | 0.79602 | 0.82151 | 0.8439 | 0.91345 | 0.25729 | 0.88069 |
| sf_125 | 0.64119 | 0.66565 | 0.67773 | 0.74497 | 0.14376 | 0.70961 |
| fs_m40 | 0.92806 | 0.94829 | 0.98312 | 1.0466 | 0.42649 | 1.019 |
| fs_27 | 0.77909 | 0.80299 | 0.8245 | 0.89014 | 0.26316 | 0.85863 |
| fs_125 | 0.62952 | 0.65325 | 0.66433 | 0.72883 | 0.14784 | 0.69519 |

## 5. Mismatch

vout_mc holds VOUT in 40 fixed-seed samples at tt 27 C, and
detectors_idle_mc holds both detectors idle in 40 samples at tt -40 C and
tt 125 C. The spread of each point's samples is listed in the table below
(run D1). Over every sample of the table VOUT lies between 2.9878 V and
3.0098 V, and over those of vout_mc (tt 27 C) between 2.9879 and 3.0087 V.
The 3 sigma spread of 40 samples, 12.2 to 12.4 mV, lies below the sizing
estimate of the amplifier's offset (12.58 mV, Sizing: error amplifier) and
the divider's ratio (6.04 mV, Sizing: bias) taken together, 14.0 mV.

| corner | point | vout (V) | sigma (V) | detectors_idle | vfbb_mv |
|---|---|---|---|---|---|
| tt_27 | iload=100u vdd=3.3 | 2.988..3.0085 | 0.00408 | 1 | 251.8..259.53 |
| tt_27 | iload=100u vdd=4.5 | 2.9882..3.0087 | 0.00408 | 1 | 252.3..260.05 |
| tt_27 | iload=10m vdd=3.3 | 2.988..3.0085 | 0.00408 | 1 | 251.8..259.53 |
| tt_27 | iload=10m vdd=4.5 | 2.9879..3.0084 | 0.00408 | 1 | 252.3..260.05 |
| tt_m40 | iload=0 vdd=3.3 | 2.988..3.0084 | 0.00402 | 1 | 251.75..259.45 |
| tt_m40 | iload=0 vdd=4.5 | 2.9883..3.0086 | 0.00403 | 1 | 252.21..259.93 |
| tt_m40 | iload=100u vdd=3.3 | 2.988..3.0084 | 0.00402 | 1 | 251.75..259.45 |
| tt_m40 | iload=100u vdd=4.5 | 2.9881..3.0085 | 0.00403 | 1 | 252.21..259.93 |
| tt_m40 | iload=10m vdd=3.3 | 2.988..3.0083 | 0.00402 | 1 | 251.75..259.45 |
| tt_m40 | iload=10m vdd=4.5 | 2.9879..3.0083 | 0.00402 | 1 | 252.21..259.93 |
| tt_125 | iload=0 vdd=3.3 | 2.9882..3.0088 | 0.00414 | 1 | 249.59..256.88 |
| tt_125 | iload=0 vdd=4.5 | 2.9892..3.0098 | 0.00414 | 1 | 250.15..257.45 |
| tt_125 | iload=100u vdd=3.3 | 2.988..3.0087 | 0.00414 | 1 | 249.59..256.88 |
| tt_125 | iload=100u vdd=4.5 | 2.9883..3.009 | 0.00414 | 1 | 250.16..257.46 |
| tt_125 | iload=10m vdd=3.3 | 2.9879..3.0086 | 0.00414 | 1 | 249.75..257.07 |
| tt_125 | iload=10m vdd=4.5 | 2.9878..3.0085 | 0.00414 | 1 | 250.32..257.65 |

## 6. The loop with no load

With no load the pass device carries only the divider's 1.5 uA. By hand its
transconductance in weak inversion is 1.5 uA / (1.3 x 25.9 mV) = 45 uS,
which with the 100 pF on VOUT places the output pole near 71 kHz, below the
loop's crossover of 0.12 to 0.26 MHz at no load (run L1), and the margin is
-0.9 to 9.7 deg. At 100 uA the pass transconductance is 1.68 mS (run O1),
the pole moves above the crossover and the margin is at least 58.7 deg. A
standing current that places the pole at a 0.2 MHz crossover needs
2 pi x 0.2 MHz x 100 pF = 126 uS, 4.2 uA in weak inversion, and more as the
crossover moves up with it. At ff 125 C, where resistor-set currents are
1.48 times their tt 27 C value, 6 to 15 uA more would take the 22.7 uA of
the resistor-temperature stand-in to 29 to 38 uA, at or past the 30 uA
limit. A loop whose amplifier current follows the load would keep the
crossover below the pole instead. Neither is built: pm_no_load is a stretch
row, no binding row runs the loop at no load, and the dc rows at no load
(iq, vref_load, detectors_idle) are operating points, which the loop's
margin does not move. The no-load case stays a known weakness of this
schematic. With no load VOUT does not settle and keeps oscillating, at the
typical corner among others, so the load must be at least 100 uA.

## 7. Runs

The runs that gave the figures of this report are listed in the table
below. Each ran on the tree committed with this report, on 2026-12-24, with
8 cores.

| run | command | runs | CPU |
|---|---|---|---|
| D1 | signoff sim signoff/ldo.toml dc --schematic | 790 | 23.0 min (3.2 min wall) |
| P1 | signoff sim signoff/ldo.toml dropout --schematic | 15 | with L1: 6.3 min (0.9 min wall) |
| L1 | signoff sim signoff/ldo.toml loop --schematic | 120 | with P1 |
| O1 | tclsh sizing/op_table.tcl | 2 | 2 s |

make check-schematic runs D1, P1 and L1 again in CI and fails unless every
binding row of the three benches is met on the schematic
(tools/schematic_rows.tcl). signoff run itself judges no figure of these
rows until the layout exists, because it simulates a cell whose
configuration names a layout from the extraction only; the rows stay in
signoff/pending with their figures on the schematic.
