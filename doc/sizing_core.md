# Sizing: the LDO core

The LDO core is every block but the pass array: the bias, a telescopic error
amplifier, the undershoot and overshoot detectors, the body-bias generator,
the divider and the Miller, feed-forward and kick capacitors. Every device
is a 5 V thick-oxide transistor, res_xhigh_po segment or cap_mim_m3_1 plate
of the kit, and every current is a whole number of the 0.5 uA unit that
VREF across RB sets. sizing/make_sizes.tcl writes every size into
sizing/sizes.tcl from its design table and the studies' choice files, and
sizing/lib/circuit.tcl writes the sizing netlist from sizes.tcl, one line a
finger. The schematic of record, cells/ldo.spice, follows in the next issue.

The block studies each have their own report: Sizing: error amplifier,
Sizing: compensation, Sizing: undershoot and overshoot detectors, and Sizing:
bias, body-bias generator, divider and quiescent current. This page gives
the design, the sizes, the closed-loop operating points and the budgets
filled in.

## 1. Design

The blocks, the currents they draw from VIN at tt 27 C, VIN 3.3 V and no
load (run S2 of the bias report) and their budget of the plan's section 6
are listed in the table below.

| block | circuit | current | budget |
|---|---|---|---|
| bias | VREF held across RB (4 segments, 1.2 MOhm) by a small amplifier whose tail is VREF across a degenerated device, so there is no zero-current state and no start-up branch; MP0 the PMOS master, MPN and MNB the NMOS master | 1.887 uA | 3 uA |
| error amplifier | NMOS pair with NMOS cascodes at vcn = VREF (1 + RX / RB), PMOS low-voltage cascode mirror whose cascode gate sits one unit current times RC (0.15 V) below VIN less a VSG; tail 16 units | 8.452 uA | 5.5 uA |
| detectors | each a pair sharing a 2-unit tail, VFB side against a replica at VREF sized 8:5, with a mirror load from the replica; a second stage drives VUNDER (rests at VIN) or VOVER (rests at 0), which kicks PG through one 15 x 15 um plate | 2.009 uA | 4.5 uA |
| body-bias generator | RF from VIN to VBODY, sunk by a copy of MB5 on its own copy of RX and RB, so VIN - VBODY = VREF RF / (RB + RX) times RB's share | 0.999 uA | 1 uA |
| divider | 15 segments of W 2.85 um from SENSE, VFB at 2/5 | 1.499 uA | 1.5 uA |

In all, 14.85 uA is drawn at tt 27 C, VIN 3.3 V. The error amplifier takes
8.45 uA against its 5.5 uA line of the split,
because its tail was doubled for slew on the load step (section 7). The
detectors and the bias take less than their lines, and the total holds the
30 uA limit at every corner (section 5).

The pass array is passarray_60 of Sizing I: 60 fingers of W 10 um,
L 0.5 um, body 0.235 V to 0.275 V below the source.

## 2. Sizes

The sizes below are those of sizing/sizes.tcl as committed with this page.
Lengths and widths are in um; counts are fingers a side, segments or
plates.

| block | size | value |
|---|---|---|
| units | mirror unit W x L, current | 4 x 4, 0.5 uA |
| bias | RB, RX, tail resistor RT (segments of W 0.69, L 95.16) | 4, 1, 2 |
| bias | MB5 and MP0 fingers; amplifier pair and mirror fingers | 2; 1 |
| error amplifier | pair ME1, ME2 (W 4, L 4) | 8 |
| error amplifier | NMOS cascodes ME1C, ME2C (W 4, L 2) | 8 |
| error amplifier | mirror ME3, ME4 (W 4, L 4) | 32 |
| error amplifier | PMOS cascodes ME3C, ME4C (W 4, L 4) | 16 |
| error amplifier | tail MET (units); RC (L 95.16) | 16; 1 segment |
| detectors | pair, VFB side : replica (W 4, L 4) | 8 : 5 undershoot, 5 : 8 overshoot |
| detectors | tail; mirror load; release current (units) | 2; 4; 2 |
| detectors | second stage NMOS (W 0.5, L 8, two in series on the undershoot side); PMOS (W 4, L 1) | 1 |
| body-bias generator | RF (W 0.69, L 80.895); sink (copy of MB5) | 1 segment; 2 |
| divider | segments (W 2.85, L 186.325) above, below VFB | 9, 6 |
| capacitors | Miller CC, feed-forward CFF (20 x 20 um plates) | 4, 1 |
| capacitors | kick CKU, CKO (15 x 15 um plates) | 1 each |

## 3. Operating points

sizing/core.tcl runs the whole sizing netlist in closed loop (SENSE on
VOUT, 100 pF, a resistive load drawing the current at 3.0 V) at the 15
corners, VIN 3.3 and 4.5 V and 0, 100 uA and 10 mA, and writes
sizing/core/op.csv (run K1, section 8). Each point passes
circuit::converged: VFB within 10 mV of VREF, and VIN giving the load plus
0 to 40 uA.

The points that bound the design are listed in the table below.

| point | VOUT | VFB - VREF | PG | VIN - PG | VIN - VBODY |
|---|---|---|---|---|---|
| tt_27, 3.3 V, 100 uA | 2.99857 V | 0.01 mV | 2.4223 V | 0.878 V | 0.2545 V |
| tt_27, 3.3 V, 10 mA | 2.99852 V | -0.02 mV | 1.5850 V | 1.715 V | 0.2545 V |
| high end: ff_125, 4.5 V, 100 uA | 2.99892 V | 0.15 mV | 3.8928 V | 0.607 V | 0.2530 V |
| low end: sf_125, 3.3 V, 10 mA | 2.99844 V | -0.05 mV | 1.3759 V | 1.924 V | 0.2523 V |
| low end: ss_125, 3.3 V, 10 mA | 2.99844 V | -0.05 mV | 1.3948 V | 1.905 V | 0.2519 V |
| no load: fs_125, 4.5 V | 3.00164 V | 1.23 mV | 4.2413 V | 0.259 V | 0.2527 V |

Over all 90 points VOUT lies between 2.99826 V and 3.00164 V, VIN - VBODY
between 0.2517 V and 0.2550 V, VUNDER at VIN and VOVER at 0 V. At no load
and 125 C the amplifier's top end reaches only VIN - 0.26 V, where ME4C
leaves saturation, so VOUT sits up to 1.6 mV high there; no row is set at
that point but detectors_idle, whose overshoot trip lies at least 22 mV of
VFB away (Sizing: undershoot and overshoot detectors, section 4).

## 4. The error amplifier's figures

The error amplifier report (run F) gives the figures below, at the sizes
above.

| figure | result | requirement |
|---|---|---|
| DC gain, least over 15 corners, VIN 3.3 and 4.5 V, 100 uA to 10 mA | 60.59 dB (fs_125, 4.5 V, 100 uA) | 60 dB |
| gate range left at 10 mA, VIN 3.3 V | 0.977 V (sf_125) | 0.5 V (R3) |
| high end: ff_125, 4.5 V, 100 uA | PG 3.893 V, output devices saturated by 0.098 V or more | saturated |
| offset, 40 samples at tt 27 C | sigma 1.677 mV; 3 sigma x 2.5 = 12.58 mV at VOUT | 25 mV |
| offset by Pelgrom | sigma 1.302 mV | |

The gain's margin is thin at 125 C and VIN 4.5 V, where the kit's
impact-ionization current in ME2C sets the output conductance. The same
report shows 65.59 dB with RX of two segments (vcn 1.8 V) at no other cost;
that change was not taken here because every other study would have to be
rerun, and it is left to the schematic issue.

## 5. Budgets

### 5.1 Output error

The output error budget of the plan's section 6, with the figures of this
issue, is listed in the table below.

| term | budget at VOUT | figure | run |
|---|---|---|---|
| divider ratio mismatch, 3 sigma | 12 mV | 6.04 mV | S2 |
| error amplifier offset, 3 sigma x 2.5 | 25 mV | 12.58 mV | F |
| systematic over corners | 10 mV | 1.74 mV (fs_125, 4.5 V, 10 mA) | K1 |
| line, 3.3 to 4.5 V at 100 uA or 10 mA | 10 mV | 0.40 mV (fs_125, 100 uA) | K1 |
| load, 100 uA to 10 mA | 8 mV | 0.74 mV (fs_125, 4.5 V) | K1 |

sizing/core/budget.csv holds the last three, computed from op.csv. The
systematic term is the greatest |VOUT - 3.0 V| at 100 uA and 10 mA.

### 5.2 Quiescent current

The bias report gives the split at every corner. Its totals at no load
are summarised in the table below (run S2).

| case | greatest current from VIN | corner | limit |
|---|---|---|---|
| 15 corners, VIN 3.3 and 4.5 V, as ngspice simulates | 18.20 uA | ff_125, 4.5 V | 30 uA |
| the same with the resistor-temperature stand-in at -40 and 125 C | 22.74 uA | ff_125, 4.5 V | 30 uA |
| tt 27 C, VIN 3.3 V | 14.85 uA | | |

The plan's aim of 22 uA at ff 125 C with low resistors is missed by
0.74 uA, all of it the error amplifier's doubled tail: each tail unit
draws 0.76 uA there. The limit of the row iq, 30 uA, holds with 7.3 uA
to spare.

### 5.3 Body bias

VIN - VBODY holds 251.7 mV to 255.0 mV over the 15 corners, both VIN and
all loads, and 244.9 mV to 261.8 mV with the 3 sigma of 40 mismatch
samples added (6.8 mV), inside the hold window of 235 mV to 275 mV from
the body-bias study (run S2).

## 6. Compensation and detectors

The compensation report gives the Miller and feed-forward plates and their
phase margin; the detector report gives the trip points with their 3 sigma
shift at every corner and VIN, the rest currents and the kick. Both are
summarised in the table below.

| figure | result | requirement | run |
|---|---|---|---|
| least phase margin, hand model, 100 uA to 10 mA | 58.81 deg (ff_m40, 4.5 V, 100 uA) | 55 deg | C2 |
| the same point, ac loop of the sizing netlist | 63.25 deg, 1.12 MHz | | C2 |
| tt 27 C, 3.3 V, no load, ac loop | 0.74 deg, 178 kHz | printed only (pm_no_load) | C2 |
| undershoot trip, VFB - VREF, over 15 corners and both VIN | -30.5 mV to -15.9 mV | inside the window | D3 |
| overshoot trip, VFB - VREF | 19.3 mV to 32.3 mV | inside the window | D3 |
| inner window margin, least | 7.81 mV at VFB (fs_m40, 4.5 V, undershoot) | 5 mV | D3 |
| outer window margin, greatest | 42.2 mV at VFB (fs_125, 4.5 V, overshoot) | 50 mV | D3 |
| first-stage rest current, greatest | 1.229 uA | 1.5 uA | D3 |
| gain at rest, greatest | 0.0039 V/V (sf_125) | 0.01 V/V | D3 |
| kick step at VIN 4.5 V | 0.438 V under the least swing of 0.500 V | under the swing | D3 |

At no load the pass device's gm falls to 19 to 42 uS, its pole to 23 to
50 kHz, under the crossing, and the loop has next to no margin. The row
pm_no_load is a stretch row, but a loop with no margin rings on every
disturbance at light load, so the schematic issue must give the pass device
a standing current or change the compensation before the load-step and
start-up rows are judged. No plate count mends it (Sizing: compensation,
section 8).

## 7. What changed during sizing

The first netlist of this issue (run K0, section 8) failed at several
points, and each change below answers one of them.

| seen | change | run after |
|---|---|---|
| A five-transistor amplifier with an LV cascode mirror gave 42.6 dB at ff 125 C: ME3, ME4 in triode at 0.15 V | mirror widened to 32 fingers (weak inversion) | E |
| 0.1 uA of impact-ionization current from the 2 um PMOS cascode into PG at ff 125 C, 10 mA (probe P1) | PMOS cascodes at L 4 um | E |
| load error 2 mV at 125 C from the pair's own output conductance | NMOS cascodes on the pair, gate at VREF (1 + RX / RB) | F |
| detector trips moved by 18 mV (3 sigma) with a load mirrored from the unit current | the load mirrored from a replica at VREF | D2 |
| inner window margin 3.1 mV at -40 C | pair 8:5 for ln 1.6 | D3 |
| VUNDER's gain at rest up to 2.1 V/V at 125 C from the pull-down's leakage | two weak pull-downs in series, strong pull-up | D3 |
| body bias 3 sigma 42.6 mV from two unit mirrors | the sink a copy of MB5 on its own resistors | S2 |
| closed-loop ops converging on false points (VFB at -4.7 kV, KCL broken) | loop_deck tries rshunt, source stepping and a transient op in turn, and circuit::converged rejects what is left | K1 |
| EA tail of 4 uA: first load-step runs on the sizing netlist gave 200 mV of undershoot at tt 27 C | tail 8 uA (16 units); undershoot still fails with it | not a row yet |

The load-step runs behind the last line were made with a scratch deck that
is not kept; they are a pointer for the next issue, not a figure of this
one.

## 8. Runs

- K1: `tclsh sizing/core.tcl -workers 4`, 14:52 UTC, 90 operating points;
  sizing/core/op.csv and budget.csv.
- K0: the same netlist drawn by hand at 11:10 UTC in a scratch script, 90
  operating points, before the changes of section 7.
- F, E: the error amplifier report's runs.
- C2: the compensation report's run.
- D2, D3: the detector report's runs.
- S1, S2: the bias report's runs.
- P1: a scratch probe of the impact-ionization current (isub) of ME4C at
  ff 125 C, 100 uA and 10 mA, with the PMOS cascodes at L 2 and 4 um.

## 9. Not run

- No transient of the whole LDO is part of this issue; the load step,
  start-up, loop gain and PSRR are simulated on the schematic next.
- The sizing netlist has no layout parasitics.
- Mismatch of the whole core at corners other than tt was not run.
