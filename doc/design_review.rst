Second review of the plan: cases and answers
=============================================

Cases from the second review of the plan (an issue filed by a person). Each
was found by reading the plan and the specification; nothing was simulated
by the reviewer. Each entry says what the case is, whether it held for the
plan, and what the project did.

Case 1. Detector trip points are not judged under mismatch
----------------------------------------------------------

The case. Each detector's trip point must lie in a window of about 40 mV of
VFB (150 mV at VOUT is 60 mV at VFB). The plan sizes the trip points at the
15 corners and both VIN, without mismatch. Mismatch in the small starved
inverter and its replica can move the trip point by about 25 mV. One way,
VUNDER is partly on at rest: M5 and M6 pull VOUT up and add gain to the
loop, and vout_mc (90 mV window) does not see it. The other way, the
detector trips late and the undershoot can pass 150 mV. Only vout_mc runs
mismatch samples, so detectors_idle, undershoot and overshoot would pass
while a share of chips fails.

Held for the plan: yes, by reading. The plan's sizing step (Sizing, item 5)
names corners and VIN only, and the locked rows detectors_idle, undershoot
and overshoot have no samples.

State: not built yet. The detectors, the sizing study and the benches do not
exist. The rule is now part of the detectors' description:

- Sizing places each trip point inside its window with the 3 sigma mismatch
  shift of the starved inverter and its replica added, at all 15 corners and
  both VIN. The 3 sigma shift comes from fixed-seed mismatch samples of the
  detector alone, compared once with a Pelgrom hand calculation.
- detectors_idle, undershoot and overshoot are also run on 40 fixed-seed
  mismatch samples, as rows of the project's configuration
  (detectors_idle_mc, undershoot_mc, overshoot_mc), once the detectors and
  their benches exist.

Until then the case stands on signoff/pending, in the reasons of the rows
ldo:spec:detectors_idle, ldo:spec:undershoot and ldo:spec:overshoot, and in
the comment above the detectors' place in signoff/ldo.toml. No simulation of
this case was run: there is no detector to simulate.
