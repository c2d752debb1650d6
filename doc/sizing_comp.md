# Sizing: compensation

The LDO is compensated as a two-stage Miller amplifier. The Miller capacitor CC is 4 mim plates of 20 x 20 um from the pass gate PG to VOUT, and the feed-forward capacitor CFF is 1 plate of the same size across the upper 3/5 of the divider, from SENSE to VFB.
With the 100 pF load and the kick plates of the detectors on PG, the hand model gives a least phase margin of 58.81 deg over the 15 corners, VIN 3.3 and 4.5 V and loads of 100 uA, 1 mA and 10 mA, at ff_m40, VIN 4.5 V, 100 uA (run C2).
The ac loop gain of the whole sizing circuit at that point gives 63.25 deg.
Every figure on this page is from run C2 (section 9) unless another run is named.
sizing/comp.tcl makes every figure on this page from closed-loop operating points and writes them to sizing/comp/.

## 1. Plates

The chosen plates, written to sizing/comp/choice.csv by run C2, are listed in the table below.

| variable | value | meaning |
|---|---|---|
| cap_w_um | 20 | plate width, um |
| cap_l_um | 20 | plate length, um |
| miller_plates | 4 | plates of CC, PG to VOUT (3.25 pF at tt) |
| ff_plates | 1 | plates of CFF, SENSE to VFB (0.81 pF at tt) |

A plate is 812.0 fF at tt, 715.9 fF at ff (low cap) and larger at ss.
A whole number of 20 x 20 um plates fits the need, so the plate size was not changed.
sizing/sizes.tcl already holds these counts, and run C2 on the present detector sizes keeps the choice of run C.

## 2. Small-signal model

### 2.1 Stages

Stage 1 is the telescopic error amplifier. Its transconductance gm1 is that of ME1, the pair's VFB side.
Its output conductance at PG is that of the two cascoded branches, each gds(cascode) gds(device) / (gm + gmbs + gds of the cascode + gds of the device), for ME2C over ME2 and ME4C over ME4.
C1 is every capacitance on PG but CC, as listed below.
- The pass array's gate to source and body, cgg + cgd + cgso + cgbo summed over its 60 fingers (cgd is the intrinsic derivative dQg/dVd, which is negative, so this sum leaves out the gate-drain part).
- The drains of ME2C and ME4C, each cgdo - cgd + capbd.
- The two kick plates (kick_plates of 15 x 15 um on each detector, from VUNDER and VOVER), taken whole to ground.

Stage 2 is the pass array. gm2 is its gm, and Ro2 is its ro in parallel with the whole divider and the load resistor of the closed-loop bench (3.0 V over the load current).
C2 is the 100 pF load, the pass drains' junction capbd and half of the top string's substrate capacitance.
The pass gate-drain capacitance (cgdo - cgd, 0.13 pF at light load and 0.29 pF at tt, 3.3 V, 10 mA) is added to the Miller plates.
The pass body sits on VBODY, which is held to VIN, so gmbs2 is listed but has no part in the loop.

The parameter names were read with `show` on one pass finger and one core finger (probe P1). BSIM4 there reports cgdo and cgso as the overlap capacitances apart from cgg, and cgg, cgd, cgs and cgb as the intrinsic charge derivatives.

### 2.2 Divider

The divider is 9 segments above VFB (Rt, about 1.2 MOhm) and 6 below (Rb, about 0.8 MOhm). Each segment of res_xhigh_po carries half its substrate capacitance at either end, 55.8 fF a segment at tt, so the top string holds Ct = 502 fF and the bottom one Cb = 335 fF.
Rt and Rb are read as voltage over current from the operating point.
For the hand model the top string is a first-order pi network, Ct/2 at each end and -Ct/6 across it. The input capacitance Cin at VFB is the gates of ME1, MU1 and MO1 (cgg and their overlaps) with Ct/2 and Cb/2.

### 2.3 Formulas

Every figure is in Hz. With CC the Miller plates plus the pass gate-drain term, C1 with the kick plates and CFF the feed-forward plates less Ct/6, the hand model is as follows.

| figure | formula |
|---|---|
| A0 | gm1 Ro1 gm2 Ro2 beta0, beta0 = Rb / (Rt + Rb) = 0.4 |
| b1 | Ro1 (C1 + CC) + Ro2 (C2 + CC) + gm2 Ro1 Ro2 CC |
| b2 | Ro1 Ro2 (C1 C2 + CC (C1 + C2)) |
| dominant pole p1 | 1 / (2 pi b1) |
| second pole p2 | b1 / (2 pi b2), near gm2 CC / (2 pi (C1 C2 + CC (C1 + C2))) |
| right-half-plane zero | gm2 / (2 pi CC) |
| feed-forward zero zff | 1 / (2 pi Rt CFF) |
| feed-forward pole pff | 1 / (2 pi (Rt \|\| Rb)(CFF + Cin)) |

The loop gain T is A0 times the zeros over the poles, and the unity-gain frequency fu and the phase margin are read where |T| crosses 1 on a grid of 50 points a decade from 1 mHz, the phase unwrapped from there.
Every crossing counts and the least margin is kept.

The check model of section 6 solves the same two nodes whole, T = beta gm1 (gm2 - sCC) / (Y1 Y2 + sCC (Y1 + Y2 + gm2)), where Y1 and Y2 are the admittances at PG and VOUT.
It differs from the hand model in three ways.
- Each kick plate reaches ground through its resting detector, the inverter device and the release device in triode in series (rku, MUP and MUS, 90 kOhm at tt 27 C, and rko, MON and MOS, 130 kOhm).
- beta is the drawn ladder solved segment by segment, with CFF, not the first-order pi.
- The detector drains au and ao move against VFB, so MU1 and MO1 add their gate-drain capacitance times the drain gain gm / (gds + gds of the load) to VFB (0.25 pF at tt 27 C, 0.38 pF at ff_m40).

## 3. Operating points

Every point is one closed-loop operating point of ldo_sizing from circuit::loop_deck, with its op fallbacks, and circuit::converged fails any point that is not regulating.
All 120 points (15 corners, two VIN, 0, 100 uA, 1 mA and 10 mA) converged in run C2.
The figures at the two points compared by the ac loop are listed in the table below (sizing/comp/points.csv).

| figure | tt_27, 3.3 V, 1 mA | ff_m40, 4.5 V, 100 uA |
|---|---|---|
| gm1 | 59.52 uS | 85.09 uS |
| Ro1 | 637 MOhm | 681 MOhm |
| C1 without plates | 0.609 pF | 0.525 pF |
| gm2 | 9.33 mS | 2.04 mS |
| Ro2 | 967 Ohm | 12.3 kOhm |
| C2 | 100.40 pF | 100.31 pF |
| pass gate-drain | 0.131 pF | 0.130 pF |
| Rt, Rb | 1.1995, 0.8003 MOhm | 1.0196, 0.6803 MOhm |
| Cin | 1.261 pF | 1.201 pF |
| plate, kick plate | 812.0, 459.0 fF | 715.9, 403.4 fF |

At VIN 3.3 V and 10 mA the pass array is in triode, and gm2 Ro2 falls to 0.48 at tt 27 C.
A0 is then 76.9 dB at tt 27 C, and the loop crosses at 252 kHz.

## 4. Poles and zeros

The poles and zeros at the chosen plates are listed in the table below for the worst point of each load and for tt 27 C at VIN 3.3 V (run C2, sizing/comp/poles.csv, which holds all 120 points).
The no-load rows are printed only.

| point | A0 | p1 | fu | p2 | RHP zero | zff | pff | margin |
|---|---|---|---|---|---|---|---|---|
| ff_m40, 4.5 V, 100 uA (worst) | 115.3 dB | 2.94 Hz | 1.314 MHz | 2.35 MHz | 108 MHz | 241 kHz | 211 kHz | 58.81 deg |
| ff_m40, 4.5 V, 1 mA (worst) | 113.4 dB | 3.58 Hz | 1.469 MHz | 14.2 MHz | 654 MHz | 241 kHz | 211 kHz | 82.81 deg |
| ff_27, 3.3 V, 10 mA (worst) | 77.2 dB | 48.9 Hz | 0.328 MHz | 57.3 MHz | 703 MHz | 241 kHz | 213 kHz | 86.33 deg |
| tt_27, 3.3 V, 100 uA | 107.1 dB | 4.52 Hz | 0.868 MHz | 2.01 MHz | 79.0 MHz | 182 kHz | 167 kHz | 64.99 deg |
| tt_27, 3.3 V, 1 mA | 102.7 dB | 7.05 Hz | 0.885 MHz | 11.7 MHz | 440 MHz | 182 kHz | 167 kHz | 84.60 deg |
| tt_27, 3.3 V, 10 mA | 76.9 dB | 38.1 Hz | 0.252 MHz | 57.3 MHz | 590 MHz | 182 kHz | 167 kHz | 87.35 deg |
| tt_27, 3.3 V, 0 A | 106.2 dB | 5.10 Hz | 0.183 MHz | 34.3 kHz | 1.33 MHz | 182 kHz | 167 kHz | 0.24 deg |
| ff_27, 4.5 V, 0 A (least at no load) | 107.4 dB | 5.91 Hz | 0.224 MHz | 39.1 kHz | 1.77 MHz | 241 kHz | 213 kHz | -0.85 deg |

The margin is least at 100 uA in every corner, where p2 is lowest. ff is the worst process, because gm1 is highest there and CC lowest, so fu moves up towards p2.
Over the 90 sized points the margin runs from 58.81 to 88.77 deg, and fu at 100 uA from 578 kHz to 1.314 MHz.

## 5. Choice and margin

The sweep takes every count from 1 to 12 Miller plates and 1 to 8 feed-forward plates, and keeps for each the least margin over the 90 sized points.
The picker takes the least total count whose least margin is at least 55 deg, then among those the highest least fu at 100 uA.
The smallest counts are listed in the table below (run C2, sizing/comp/sweep.csv).

| Miller | FF | least margin | least fu at 100 uA | meets 55 deg |
|---|---|---|---|---|
| 3 | 1 | 51.98 deg | 722 kHz | no |
| 3 | 2 | 45.64 deg | 987 kHz | no |
| 4 | 1 | 58.81 deg | 578 kHz | yes, chosen |
| 4 | 2 | 52.73 deg | 809 kHz | no |
| 5 | 1 | 63.67 deg | 479 kHz | yes |
| 5 | 2 | 58.29 deg | 680 kHz | yes |

Every least margin falls at 100 uA and VIN 4.5 V, at ff_m40, except 7 to 11 Miller plates with one feed-forward plate, where it falls at ff_125.
Feed-forward plates lower the margin here. The loop is limited by p2 at 100 uA, and CFF lifts beta above pff towards CFF / (CFF + Cin), which moves fu up towards p2.
One plate is the least the review finding R5 asks for, and it nearly makes the divider a compensated attenuator. Rt CFF (0.874 us at tt, with the -Ct/6 term) is close to (Rt || Rb)(CFF + Cin) (0.955 us), so zff lies 4% to 14% above pff at every point and the divider's own pole, which R5 found near the crossover, is largely cancelled.
The wider detector pairs of the present sizes add 0.12 pF to Cin, which moved pff down from 178 kHz (run C) to 167 kHz at tt.
Faster settling at 100 uA costs plates. For example 5 Miller and 2 feed-forward plates give 680 kHz at 58.29 deg.

## 6. Check against the ac loop

The ac loop gain of ldo_sizing was simulated once at the chosen plates at three points, tt_27 at VIN 3.3 V and 1 mA, the worst point of section 5, and tt_27 at VIN 3.3 V with no load.
The loop is broken between VOUT and SENSE by a 0 V source, and T is found from two injections in one ngspice run, a voltage in that source and then a current into VOUT, as T = (TV TI - 1) / (TV + TI + 2).
The source carries no dc, so the dc point is the op deck's. Each ac run prints its operating point, which must pass circuit::converged and match the op deck's VOUT and PG within 1 mV.
The results are listed in the table below (run C2, sizing/comp/ac.csv).

| point | A0 hand | T at 0.1 Hz, ac | fu hand | fu check | fu ac | margin hand | margin check | margin ac |
|---|---|---|---|---|---|---|---|---|
| tt_27, 3.3 V, 1 mA | 102.73 dB | 102.45 dB | 885 kHz | 813 kHz | 803 kHz | 84.60 deg | 87.52 deg | 82.63 deg |
| ff_m40, 4.5 V, 100 uA | 115.31 dB | 89.96 dB | 1.314 MHz | 1.144 MHz | 1.124 MHz | 58.81 deg | 63.85 deg | 63.25 deg |
| tt_27, 3.3 V, 0 A | 106.15 dB | 104.70 dB | 183 kHz | 178 kHz | 178 kHz | 0.24 deg | -0.83 deg | 0.74 deg |

The script fails unless the check model's fu is within 0.8 to 1.25 times the ac figure and its margin within 8 deg of it. All three agree, within 1.8% in fu and 4.9 deg in margin.
A factor of 2 in any capacitance or transconductance moves fu by a factor of 2 or moves p2 past fu, and a feed-forward zero of the wrong sign would turn its 78 deg of lead at the worst point (atan(1.144 MHz / 241 kHz), at the check model's fu) into lag, so either would fail the check.

The hand model is the pessimistic one where it matters.
At the worst point it gives 4.4 deg less than the ac loop, because its kick plates go whole to ground. In the ac loop they sit behind 68 and 78 kOhm of resting detector at ff_m40, and their corners (1 / (2 pi x 67.9 kOhm x 403 fF) = 5.8 MHz and 5.1 MHz) lie close enough above fu to take back part of C1.
Its fu is 3% to 17% above the ac figure, because the detector drains' Miller capacitance at VFB lowers beta near fu. A probe at the worst point on an earlier amplifier (probe P2) found au moving 2.6 times and ao 4.0 times against VFB at 1 MHz.
At tt 27 C and 1 mA, where p2 is far above fu, the hand margin is 2.0 deg above the ac figure. The ac loop loses that phase to poles neither model holds, such as the mirror node x1 and the cascode nodes.

A0 agrees at tt 27 C and 3.3 V, but at ff_m40 and 4.5 V the ac loop gives 25 dB less than gds predicts.
On an earlier amplifier (probe P2) the current measured in each branch at PG was twice what gds gave, and the impact-ionization current of the drain (isub) accounts for that. That cause was not isolated on the present amplifier.
A0 sets p1 and not fu, so the margin does not depend on it.

## 7. Hand checks

The plate is sky130_fd_pr__cap_mim_m3_1 at tt, Ca (W + dw)(L + dw) with Ca = 2.0 fF/um2 and dw = 0.15 um (mim_unit: plate capacitance, section 4). That gives 2.0 x 20.15 x 20.15 = 812.0 fF for the 20 um plate and 2.0 x 15.15 x 15.15 = 459.0 fF for the 15 um kick plate, and the simulator gives 812.045 and 459.04 fF.

A divider segment (W 2.85 um, L 186.325 um) has a body of 2000 Ohm/sq x (186.325 - 0.0592) / (2.85 - 0.056) = 133,333 Ohm and two heads of 44.77 Ohm at tt.
Nine segments make 9 x (133,333 + 89.5) = 1.2008 MOhm, and the operating point gives Rt = 1.1995 MOhm, 0.1% less, from the body's voltage and substrate terms.
Its substrate capacitance is 0.106 fF/um2 x 2.794 um x (186.325 + 2.08) um = 55.80 fF, and the simulator gives 55.799 fF.

fu at tt_27, VIN 3.3 V, 1 mA (section 4) was worked by hand from the figures of section 3.
CC = 4 x 0.81204 + 0.13092 = 3.3791 pF, C1 = 0.60882 + 2 x 0.45904 = 1.5269 pF and CFF = 0.81204 - 0.50219 / 6 = 0.72834 pF.
zff = 1 / (2 pi x 1.1995 M x 0.72834 p) = 182.2 kHz and pff = 1 / (2 pi x 0.48004 M x (0.72834 + 1.2606) p) = 166.7 kHz, so beta above them is 0.4002 x 166.7 / 182.2 = 0.3662.
b1 = 637.41 M x 4.9060 p + 966.74 x 103.78 p + 9.3325 m x 637.41 M x 966.74 x 3.3791 p = 3.127 m + 0.0001 m + 19.432 m = 22.560 ms.
fu = 59.523 u x 9.3325 m x 637.41 M x 966.74 x 0.3662 / (2 pi x 22.560 m) = 884 kHz, against 885 kHz from the model's grid.
The simple figure beta gm1 / (2 pi CC) = 1.027 MHz is 16% higher, because gm2 Ro2 is only 9.0 here and the Ro1 (C1 + CC) term of b1 is not small.

## 8. No load

With no load the pass array carries only the divider's 1.5 uA, gm2 falls to 19 to 42 uS and p2 to 23 to 50 kHz, well under fu.
The hand margin at 0 A is -0.85 to 8.4 deg over the 30 points, so the hand model finds some no-load points unstable. The ac loop gives 0.74 deg at tt_27, VIN 3.3 V, and the check model -0.83 deg there.
The stretch row pm_no_load (45 deg) is not met by these plates or by any count of the sweep, which holds only the sized loads.
Meeting it needs either a standing current in the pass array, of the order of the 100 uA at which the margin is 59 deg, or a loop whose fu falls with the load. Either is a change to the topology or to the quiescent budget, not to the plates.

## 9. Runs

- C2: `tclsh sizing/comp.tcl -workers 2`, 2026-12-24, finished 14:58:40 UTC, on the working tree with the detector sizes of run D3 of the detector study (det_wide_n 8, det_narrow_n 5, the undershoot pull-down as two devices in series) and the telescopic amplifier of sizing/lib/circuit.tcl. It ran 123 ngspice runs in build/sizing/comp/ (120 operating points and 3 ac loops), one thread each on 2 workers, 246.0 s wall, with ngspice-45, and ended with status 0. Every table on this page and every CSV file in sizing/comp/ is from it.
- C: the same command, 14:10:20 to 14:13:42 UTC, on the earlier detector sizes (det_wide_n 6, det_narrow_n 4). It picked the same plates at 58.11 deg and 606 kHz, and section 5 cites its pff. Its tables were overwritten by C2.
- C0 to C4: the same command during the study on earlier states of the circuit and of the script, not kept. The run on the five-transistor amplifier also picked 4 Miller and 1 feed-forward plate, at 55.16 deg, and those counts went into sizing/sizes.tcl before run C.
- P1: a scratch deck (not kept) of tt_27, VIN 3.3 V, 1 mA, with `show` on pass finger xm2 and core finger xme1_1, and prints of the divider's head current and the plates' capacitance, to find the names read here.
- P2: scratch copies (not kept) of C1's ac deck at ff_m40, VIN 4.5 V, 100 uA, on the five-transistor amplifier. SENSE was held by 1 GH and 1 F, 1 A of ac was injected into PG and 0 V sources were placed in each branch at PG. It gave Ro1 = 5.7 MOhm against 11.8 MOhm from gds, and the detector drain gains of section 6.
- T: `tclsh tests/run.tcl sizing_comp` after run C2, 29 passed, 0 failed (one case runs an op deck and compares it with points.csv).

## 10. Not run

- Extraction. The 55 deg target leaves 10 deg for the wiring of the extracted LDO, which was not checked.
- Mismatch samples, and the detectors tripped. The check model holds only resting detectors.
- The ac loop at any point but the three of section 6, and the gain margin.
- Loads between 0 and 100 uA, so the least load that meets 45 deg is not known.
- Plate sizes other than 20 x 20 um.
- The rows at -40 and 125 C with the resistor temperature stand-in. Rt and Rb there move zff and pff together, so the cancellation of section 5 should hold, but that was not run.
