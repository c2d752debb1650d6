# rostercells: review table

One row for each finding of the design review of the plan (R1 to R10): the
finding in a line, the test or run that answers it, the build step that
makes it (the plan's build order), and its state. "Not built" means no part
of the answer exists yet; the item stands on signoff/pending.

| id | finding | answered by | step | state |
|---|---|---|---|---|
| R1 | A plain inverter detector draws 13 to 28 uA and its trip point leaves a 40 mV window over corners. | Starved, VREF-referred detectors; sizing of trip points at 15 corners, both VIN, with 3 sigma mismatch (second review, case 1); row detectors_idle. | 5, 6 | not built; row configured in signoff/ldo.toml, pending |
| R2 | Phase margin read from wrapped phase passes an unstable loop. | Loop meas proc: phase unwrapped upward from 10 Hz, sense and gain checked at 10 Hz, least margin over all crossings; self-tests with a three-pole loop of negative margin, a swapped sign and three crossings. | 6 | not built |
| R3 | The pass device sized at the 300 mV limit has no gate range at VIN 3.3 V. | sizing:pass_width at 150 to 200 mV dropout at the worst corner, with 0.5 V of gate range left; fault pass_half run as soon as the layout exists. | 5, 7 | not built; pending |
| R4 | The error amplifier cannot span the pass gate's range. | Sizing check of both ends of the gate range at all corners (high end VIN 4.5 V, ff 125 C, 100 uA; low end VIN 3.3 V, ss 125 C, 10 mA); DC gain at least 60 dB. | 5 | not built |
| R5 | The divider pole sits near the crossover. | A feed-forward mim_unit across the upper ladder, in the loop bench. | 6 | not built |
| R6 | The start-up bench begins from an impossible state with an ideal sink. | Start-up bench loads VOUT with 30 kOhm and 300 Ohm. | 6 | not built; row startup configured, pending |
| R7 | The iq row cannot see current taken from VREF. | Row vref_load (at most 100 nA from VREF), configured in signoff/ldo.toml. | 6 | row configured; dc bench not built, pending |
| R8 | The undershoot_open fault floats the gates it cuts. | The patch ties the driven gates off; a dc run under the patch is recorded here. | 7 | not built; fault configured, pending |
| R9 | CI time may pass its limit. | Count of ngspice runs and minutes of `make test` recorded by every issue (below). | all | recorded for issue 2 |
| R10 | The output error budget had no margin. | DC gain at least 60 dB at every corner in sizing; 25 mV of the 90 mV left unallocated; rows vout and vout_mc. | 5 | not built |

## R9: runs and minutes of `make test`

Each line is one `make test` on a clean build/ on this machine. The count of
ngspice runs is the count of simulation runs signoff reports in its two runs.

| issue | cores | ngspice runs | minutes of make test |
|---|---|---|---|
| 2 | 8 | 15 (signoff spec: pass_finger_ron at 15 corners; ldo has no bench yet) | 0.12 (7 s, `time make test`, 2026-12-24) |

## Characterisation against hand calculation

### pass_finger on-resistance (issue 2)

Bench benches/pass_finger_ron.sp: |VGS| = 3.3 V, |VDS| = 50 mV, W = 10 um,
L = 0.5 um. Full working in doc/pass_finger_ron.md.

| figure, tt 27 C | simulated (extracted) | hand, from the model card | ratio |
|---|---|---|---|
| ron_ohm, body at source | 688.19 Ohm | 682.3 Ohm | 1.009 |
| ron_fbb_ohm, body 0.3 V below source | 657.24 Ohm | 645.4 Ohm | 1.018 |

The hand figure is the linear-region equation with mobility degradation
(ua, ub) and series resistance (rdsw, and diffusion from the kit's default
nrs, nrd). The plain equation alone gives 300.8 Ohm, 2.29 times low: the
degradation and series terms are not optional at 2.3 V of overdrive.
Simulated: `signoff run signoff/library.toml --only spec`, 2026-12-24 04:34:53 UTC.
The row bounds (15-corner spread widened by 10%) are in signoff/library.toml.
A factor of 2 in either direction fails them.
