rostercells: design review table
================================

1. Scope
--------

The plan was reviewed in three rounds (findings R1 to R26) and once more by
a second review of the plan (case 1). The table in section 2 carries every
finding with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. A finding whose part is not built
yet names its row in signoff/pending, which CI prints.

The first round gave no severities. For R1 to R10 the severity is the
project's own reading: high where a signed-off block could fail on silicon
or a check could pass a broken design, medium where a figure or the CI time
is at risk.

2. Findings
-----------

The table lists each finding in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain inverter detectors draw 13 to 28 uA each, and their trip points
       leave the 40 mV window of VFB over corners and VIN.
     - high
     - First inverter current-starved (1.5 uA at most at rest), trip point
       referred to VREF by a replica; trip points sized at 15 corners and
       both VIN; binding row detectors_idle.
     - Sizing II (issue 12): replica-referenced pairs at 1 uA, trips with
       3 sigma inside their window at 15 corners and both VIN, both idle
       at every settled sizing point (Sizing: undershoot and overshoot
       detectors, run D3); on the schematic detectors_idle is met at all
       90 points (The LDO schematic, run D1; make check-schematic); the
       layout is not drawn yet: ldo:spec:detectors_idle.
   * - R2
     - Phase margin read from wrapped phase passes a three-pole loop whose
       true margin is -19.4 deg.
     - high
     - Phase unwrapped upward from 0.1 Hz; gain and sense checked there;
       least margin over every crossing; stand-ins with negative margin, a
       swapped sign and three crossings.
     - benches/meas/loop.tcl with the four stand-ins and synthetic files
       (Benches: self-test on stand-ins, sections 1 to 3;
       test_meas_loop.tcl); phase_margin met on the schematic, at least
       58.7 deg (The LDO schematic, run L1); the layout is not drawn yet:
       ldo:spec:phase_margin.
   * - R3
     - A pass device sized at the 300 mV dropout limit has its gate on the
       low rail at VIN 3.3 V, 10 mA, and a loop gain below 1.
     - high
     - Array sized for 150 to 200 mV of dropout at the worst corner, buses
       included, with 0.5 V of gate range left; pass_half run as soon as
       the layout exists.
     - The pass-width report (Sizing: pass device width), issue 11: 60
       fingers, 193.0 mV at the worst corner, at least 0.70 V of gate range
       left; not built yet: ldo:faults:pass_half.
   * - R4
     - A PMOS-input amplifier tops out near 2 V, where the pass device
       conducts 54 to 75 mA at VIN 4.5 V, 100 uA.
     - high
     - Both ends of the gate range checked in sizing at the corners that
       bound them; DC gain at least 60 dB at every corner.
     - Sizing II (issue 12): a telescopic amplifier holds PG at 3.89 V
       (ff 125 C, 4.5 V, 100 uA) and 1.38 V (sf 125 C, 3.3 V, 10 mA), gain
       at least 60.59 dB (Sizing: error amplifier, run F); on the
       schematic dropout is at most 185.2 mV and line regulation at most
       0.40 mV (The LDO schematic, runs P1 and D1); the layout is not drawn
       yet: ldo:spec:dropout, ldo:spec:line_reg.
   * - R5
     - The divider's pole near 1.2 MHz sits beside the 1.4 MHz crossover
       and costs about 49 deg.
     - high
     - Feed-forward mim_unit plates across the ladder's upper part, present
       in the loop bench.
     - Sizing II (issue 12): 4 Miller and 1 feed-forward plates, least
       hand margin at least 55 deg, compared once with an ac loop
       (Sizing: compensation); the loop bench with the feed-forward plate
       gives at least 58.7 deg at 100 uA, 1 mA and 10 mA (The LDO
       schematic, run L1); the layout is not drawn yet:
       ldo:spec:phase_margin.
   * - R6
     - An ideal sink on VOUT with VIN at 0 drives VOUT to -46 V at the
       start-up operating point.
     - medium
     - The start-up bench loads VOUT with 30 kOhm and 300 Ohm.
     - Not built yet: ldo:spec:startup.
   * - R7
     - A bias drawn from VREF is invisible to the iq row.
     - medium
     - Binding row vref_load, at most 100 nA from VREF.
     - Row in signoff/ldo.toml; the dc bench reads the current through
       VREF, held by its stand-in at 5 nA (Benches: self-test on stand-ins,
       section 7); 0 nA on the schematic, which takes only gates from VREF
       (The LDO schematic, run D1); the layout is not drawn yet:
       ldo:spec:vref_load.
   * - R8
     - undershoot_open floats the gates it cuts, so the fault fails by a DC
       shift or by non-convergence.
     - medium
     - The patch ties the cut gates to their off level; a dc run under the
       patch is recorded.
     - Not built yet: ldo:faults:undershoot_open.
   * - R9
     - About 880 ngspice runs and 105 extracted transients may pass CI's
       60 minutes on 2 cores.
     - medium
     - One signoff run a configuration in make test; each bench simulates
       only its window; every issue records its runs and minutes.
     - The CI-time table (CI time, section 2), issues 2 to 5 and 9.
   * - R10
     - The five error terms added to exactly 90 mV, and a 40 dB amplifier
       gave 20 to 26 mV of line error near dropout.
     - medium
     - DC gain at least 60 dB; 25 mV of the budget left unallocated.
     - Library rows of the ladder, mirror and pair mismatch, bounded from
       the budget (issue 5); the budget filled in by Sizing II (Sizing: the
       LDO core, section 5); on the schematic VOUT is 2.9983 to 2.9990 V
       at the corners and 2.9879 to 3.0087 V in the 40 samples of vout_mc
       (The LDO schematic, run D1); the layout is not drawn yet: ldo:spec:vout,
       ldo:spec:vout_mc.
   * - R11
     - Detectors that pull the pass gate to a rail make VOUT cycle (0.32 us
       cycle, 419 mV undershoot at tt 27 C, VIN 3.3 V).
     - high
     - Each detector delivers a bounded charge or a proportional boost from
       VFB; no limit cycle at 0, 100 uA and 10 mA at every corner with a
       3 sigma trip shift.
     - Sizing II (issue 12): each detector kicks PG through one plate, a
       bounded charge under the gate swing, with a slow release (Sizing:
       undershoot and overshoot detectors, section 6); VOUT keeps
       oscillating with no load, and undershoot and overshoot fail on the
       schematic: ldo:spec:undershoot, ldo:spec:ripple.
   * - R12
     - A cycling VOUT (37 pulses in 10 us) passes undershoot, overshoot,
       phase margin and detectors_idle.
     - high
     - Binding rows ripple and rebound and their mismatch rows, brought in
       by the relock of issue 9; a cycling relay stand-in in the self-tests.
     - Not built yet: ldo:spec:ripple, ldo:spec:rebound,
       ldo:spec:ripple_mc, benches:selftest.
   * - R13
     - ngspice applies no temperature coefficient to the res_xhigh_po body,
       so resistor-set currents read 1.28 times low at 125 C.
     - high
     - Tool row with an own stand-in that scales every body by the card's
       polynomial; quiescent budget with the factor.
     - The simulator's behaviour is shown in the xres_segment resistance
       report (Temperature); the stand-in sizing/lib/restemp.tcl, built and
       run on the bias study (Sizing: bias, body-bias generator, divider and
       quiescent current); sizing:restemp stays a tool row.
   * - R14
     - About 94 min of CPU before extraction; the plan named 120 minutes
       against the statement's 60.
     - medium
     - The 120 is deleted; mismatch transients at VIN 3.3 V only; the layout
       step times one extracted load step first.
     - Not built yet: ``ldo:pex:*``; the CI-time table.
   * - R15
     - Without the undershoot detector the loop still passes at 125 C by a
       few mV; no fault covers the overshoot detector.
     - medium
     - Each fault runs on the schematic as soon as its part exists; a fault
       not caught is a listed miss; the project's own fault overshoot_open
       is in signoff/ldo.toml.
     - Not built yet: ldo:faults:undershoot_open,
       ldo:faults:overshoot_open.
   * - R16
     - Rings of passarray_*, ring_nmos_unit and ring_pmos_unit reach their
       net only through the well or substrate.
     - high
     - ring::around and passarray::build strap each ring to its net in
       metal at two or more places and label it; the ring check requires
       the ring's metal to join its labelled net.
     - tests/test_ring_check.tcl (cases in tests/cases/ring), make
       check-rings, signoff drc, lvs and pex of ring_* and passarray_*, and
       the tap-erased extraction of the guard rings report (Metal join
       against extraction), issue 9.
   * - R17
     - The forward-biased pass well's vertical PNP injects into the
       substrate behind one thin guard.
     - high
     - Double guard around the pass array (two-row p-ring on VSS, n-well
       ring on VIN); the PNP's collector current counted in the study and
       in fbb_leakage.
     - The body-bias study counts the PNP's collector current (4.6 to 6.5
       times the junction's near the limit), issue 11; the double guard and
       the fbb bench are not built yet: ldo:spec:fbb_leakage.
   * - R18
     - 20 of 40 box-to-box placements of library cells fail Magic's DRC.
     - high
     - Every cell carries an abutment box; a script places every pair both
       ways and signoff judges them.
     - Abutment boxes (FIXED_BBOX) on every cell and 113 pair cells judged
       by signoff drc, lvs and pex: the abutment boxes and cell pairs
       report, issue 10.
   * - R19
     - Each pass finger sits on its own diffusion: twice the source junction
       and area, and the buses inside the well.
     - medium
     - Alternate fingers mirrored onto shared diffusion, own body taps kept,
       buses out of the well.
     - passarray_* on shared diffusion, 0.81 to 0.86 times the kit
       device's area per um and half the source junction: the passarray
       on-resistance report, issue 10.
   * - R20
     - Schematics without as, ad, ps and pd give leakage wrong by orders of
       magnitude.
     - medium
     - Junction geometry on every device in a leakage path; the study uses
       the extracted geometry.
     - Pass finger and pass array schematics carry as, ad, ps and pd from
       the drawn geometry, compared with Magic's extraction (issue 10); not
       the body-bias study reads the extracted geometry (issue 11).
   * - R21
     - The sense check at 10 Hz fails a stable loop of 104 dB DC gain.
     - high
     - Sense check and unwrapping start at 0.1 Hz; the locked row says so.
     - Locked phase_margin row (relock of issue 9); the loop bench sweeps
       from 0.1 Hz and loop.tcl checks gain and sense there, with a stand-in
       of each case (Benches: self-test on stand-ins); the layout is not
       drawn yet: ldo:spec:phase_margin.
   * - R22
     - The quiescent budget left out the low-resistance corner: 1.48 times
       the current at ff 125 C.
     - high
     - Budget set at that corner; the stand-in uses each corner's sheet
       resistance.
     - Sizing II (issue 12): at most 22.7 uA with the stand-in at ff 125 C
       (Sizing: the LDO core, section 5.2); the dc bench gives at most
       18.2 uA with the models alone (The LDO schematic, run D1) and is not
       yet rerun with the stand-in: sizing:restemp, ldo:spec:iq.
   * - R23
     - Two substrate-tapped cells extract one substrate net where a typed
       pair schematic has two ports.
     - high
     - The pair script joins the substrate taps into one port and keeps
       every other port apart.
     - Pair schematics join the substrate ports in one port SUB and keep
       every other port apart; 113 pairs pass lvs (issue 10).
   * - R24
     - The mismatch transient rows ran at tt 27 C, away from their thin
       case at 125 C.
     - medium
     - undershoot_mc, overshoot_mc and ripple_mc at tt 125 C;
       detectors_idle_mc at tt -40 C and tt 125 C.
     - Locked rows (relock of issue 9); detectors_idle_mc met on the
       schematic at both corners (The LDO schematic, run D1; the layout is
       not drawn yet: ldo:spec:detectors_idle_mc); not built yet:
       ldo:spec:undershoot_mc, ldo:spec:overshoot_mc, ldo:spec:ripple_mc.
   * - R25
     - About 130 load-step runs cost 46 min of CPU before the other benches.
     - medium
     - A transient fault may point at a narrow own row of the same figure;
       the layout step times one extracted load step first.
     - Not built yet: ``ldo:faults:*``; the CI-time table.
   * - R26
     - The resistor stand-in covered dc and loop only; at -40 C the
       undershoot margins are a few mV.
     - medium
     - The stand-in also reruns load_step and startup at -40 and 125 C.
     - The stand-in takes any netlist (restemp::scale); the benches it must
       rerun are not built yet: sizing:restemp.
   * - Case 1
     - Mismatch of about 25 mV moves a detector's trip point out of its
       40 mV window, and only vout_mc ran mismatch samples.
     - high
     - Trip points sized with the 3 sigma mismatch shift; detectors_idle,
       undershoot and overshoot also run on 40 fixed-seed samples.
     - Locked rows (relock of issue 9); trips with 3 sigma of 40 samples
       (6 to 7 mV) inside the window, least inner margin 7.8 mV (Sizing:
       undershoot and overshoot detectors, run D3); detectors_idle_mc met
       on the schematic in all 40 samples at tt -40 C and tt 125 C (The LDO
       schematic, run D1); the layout is not drawn yet:
       ldo:spec:detectors_idle_mc; not built yet: ldo:spec:undershoot_mc,
       ldo:spec:overshoot_mc.

3. Case 1 in full
-----------------

Each detector's trip point must lie in a window of about 40 mV of VFB. The
plan sized the trip points at the 15 corners and both VIN, without
mismatch, and mismatch in the starved inverter and its replica can move a
trip point by about 25 mV. One way, VUNDER is partly on at rest and adds
gain to the loop, which vout_mc does not see. The other way, the detector
trips late and the undershoot can pass 150 mV. The case was found by
reading the plan and the locked rows. Nothing was simulated, because no
detector exists yet.
