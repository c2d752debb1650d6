# Sizing: level detectors

The undershoot and overshoot detectors watch VFB against VREF. Each is a
source-coupled pair with a replica at VREF, a PMOS mirror load driven from
the replica's side, and a second inverter whose output swings a kick
capacitor on the pass gate PG. The undershoot detector rests with VUNDER at
VIN and pulls PG down by a bounded charge when VFB falls about
n UT ln(8/5) below VREF. The overshoot detector is its mirror image. VOVER
rests at 0 and pushes PG up when VFB rises by the same amount.
sizing/detect.tcl makes every figure here from the sizes in sizing/sizes.tcl.
Every figure is from run D3 unless another run is named (section 8).

As sized, the detectors meet every check of the study at every corner and
VIN. The least inner margin of the window is 7.81 mV against the 5 mV
required, and the greatest outer margin is 42.2 mV against 50 mV. Both
detectors rest idle at all 90 closed-loop points, each first stage draws
1.229 uA or less, and the largest gain of a second stage at the settled
point is 0.0039 V/V against the 0.01 V/V allowed. One 15 x 15 um kick plate
moves the gate by less than its swing between 100 uA and 10 mA. The
resistor temperature stand-in was not applied, and by hand it would lift
the tail at ff_125 to 1.55 uA, over its 1.5 uA limit (section 5). Section 7
gives the changes made since run D2, which failed the window and the gain.

## 1. Circuit and sizes

The detector devices of circuit::core and their sizes (sizing/detect/sizes.csv)
are listed in the table below. The unit device is W 4 um, L 4 um and carries
0.5 uA.

| device | undershoot | overshoot | size | role |
|---|---|---|---|---|
| input | MU1 (gate VFB, drain au) | MO1 (gate VFB, drain ao) | 8 and 5 fingers, W 4 L 4 | VFB side of the pair |
| replica | MUR (gate VREF) | MOR (gate VREF) | 5 and 8 fingers, W 4 L 4 | VREF side of the pair |
| tail | MUT | MOT | 2 units (1 uA) | from nbias |
| mirror diode | MUD | MOD | 4 units | carries the replica's current |
| mirror load | MUL | MOL | 4 units | repeats it on au or ao |
| second stage NMOS | MUN over MUM, in series | MON | W 0.5 L 8 each (det_inv) | pull-down, gate au or ao |
| second stage PMOS | MUP | MOP | W 4 L 1 (det_pull) | pull-up, gate au or ao |
| release | MUS (VIN to MUP) | MOS (MON to VSS) | 2 units (1 uA) | limits the pull back to rest |
| kick | CKU | CKO | 1 plate, 15 x 15 um | VUNDER or VOVER to PG |

The first stage trips where the VFB side carries the mirrored replica
current. For the undershoot side 8 e^(x / n UT) = 5, so x = -n UT ln 1.6.
The tail current cancels from the trip, and only the mirror's ratio and the
pair's offset move it. au rests on the tail node, one pair VGS below VREF,
and not at 0 V. The undershoot pull-down is therefore two long devices in
series, to keep its leakage, and so VUNDER's gain at rest, down at 125 C.

## 2. Trip points

VFB is forced by a source and swept from VREF - 80 mV to VREF + 80 mV in
0.5 mV steps, then again in 0.02 mV steps over 1 mV either side of each
crossing. SENSE and VOUT are held at 3.0 V and PG at VIN - 1 V. PG reaches
no detector in dc. Each trip is VFB - VREF where the node crosses VIN / 2,
linear between the two points about it. A sweep that does not cross, or
crosses twice or the wrong way, fails the run. The fine trip must lie within
0.5 mV of the coarse one.

The trips at every corner and VIN are listed in the table below, in mV
(sizing/detect/trips.csv). VUNDER and VOVER are the outputs, au and ao the
first stages.

| corner | VIN (V) | VUNDER | VOVER | au | ao |
|---|---|---|---|---|---|
| tt_m40 | 3.3 | -18.250 | 19.352 | -18.327 | 20.318 |
| tt_m40 | 4.5 | -15.973 | 19.407 | -17.222 | 21.507 |
| tt_27 | 3.3 | -23.292 | 24.605 | -23.230 | 25.955 |
| tt_27 | 4.5 | -20.768 | 24.658 | -22.003 | 27.262 |
| tt_125 | 3.3 | -30.407 | 32.119 | -30.092 | 34.191 |
| tt_125 | 4.5 | -27.507 | 32.171 | -28.692 | 35.666 |
| ss_m40 | 3.3 | -18.313 | 19.348 | -18.361 | 20.253 |
| ss_m40 | 4.5 | -15.989 | 19.397 | -17.225 | 21.465 |
| ss_27 | 3.3 | -23.372 | 24.609 | -23.273 | 25.896 |
| ss_27 | 4.5 | -20.788 | 24.657 | -22.015 | 27.225 |
| ss_125 | 3.3 | -30.490 | 32.126 | -30.140 | 34.127 |
| ss_125 | 4.5 | -27.517 | 32.173 | -28.710 | 35.622 |
| ff_m40 | 3.3 | -18.252 | 19.402 | -18.346 | 20.418 |
| ff_m40 | 4.5 | -16.050 | 19.460 | -17.275 | 21.583 |
| ff_27 | 3.3 | -23.300 | 24.652 | -23.247 | 26.053 |
| ff_27 | 4.5 | -20.849 | 24.710 | -22.055 | 27.336 |
| ff_125 | 3.3 | -30.436 | 32.171 | -30.112 | 34.301 |
| ff_125 | 4.5 | -27.609 | 32.227 | -28.746 | 35.753 |
| sf_m40 | 3.3 | -18.172 | 19.275 | -18.413 | 20.051 |
| sf_m40 | 4.5 | -15.949 | 19.330 | -17.336 | 21.214 |
| sf_27 | 3.3 | -23.204 | 24.513 | -23.321 | 25.647 |
| sf_27 | 4.5 | -20.728 | 24.567 | -22.130 | 26.919 |
| sf_125 | 3.3 | -30.310 | 32.015 | -30.210 | 33.820 |
| sf_125 | 4.5 | -27.468 | 32.067 | -28.860 | 35.247 |
| fs_m40 | 3.3 | -18.311 | 19.431 | -18.237 | 20.593 |
| fs_m40 | 4.5 | -15.989 | 19.485 | -17.092 | 21.819 |
| fs_27 | 3.3 | -23.372 | 24.699 | -23.136 | 26.273 |
| fs_27 | 4.5 | -20.788 | 24.752 | -21.858 | 27.629 |
| fs_125 | 3.3 | -30.494 | 32.228 | -29.967 | 34.578 |
| fs_125 | 4.5 | -27.509 | 32.276 | -28.498 | 36.119 |

The trips follow temperature, as n UT does, and hardly the process. With
the weak NMOS of the second stages, VUNDER switches within 0.53 mV of au at
VIN 3.3 V (either side of it) and 1.0 to 1.4 mV closer to VREF than au at
4.5 V. VOVER switches 0.8 to 3.8 mV closer to VREF than ao. The undershoot
output at VIN 4.5 V and -40 C holds the smallest trip, and it sets the
inner margin (section 4).

### 2.1 Hand check

At the trip each side of the pair carries half of the 1 uA tail. The VFB
side of the undershoot pair carries 0.5 uA over 8 fingers, which is
0.156 uA for a 10 um finger of L 4 um. The nfet gm/Id table at tt 27 C
(Sizing: gm/Id tables of the 5 V devices, section 2) gives 18.34 per V at
0.116 uA and 18.38 per V at 0.183 uA, so 18.37 per V there. Then

    n  = 1 / (UT x gm/Id) = 1 / (0.025865 V x 18.37 / V) = 2.105
    x  = n UT ln 1.6 = 2.105 x 25.865 mV x 0.4700 = 25.6 mV

The simulated first-stage trips at tt_27, VIN 3.3 V are -23.2 mV (au) and
+26.0 mV (ao), 0.91 and 1.01 times the hand figure, with the signs the
circuit demands. The table is taken with the body at the source. The pair's
body is at VSS, which lowers n, and the simulated trips give n UT = 49.4 and
55.2 mV (n = 1.91 and 2.14, sizing/detect/mismatch.csv column nut).
tests/test_sizing_detect.tcl repeats the tt_27 run and holds both
first-stage trips within 15% of 2.10 x 25.865 mV x ln(8/5) = 25.5 mV.

## 3. Mismatch

Each sample is the whole core with the kit's mismatch on (sizing::corner
with seeds 1 to 40), swept as in section 2. The spread of the output trips
is listed in the table below, in mV (sizing/detect/mismatch.csv). Mirror
is the part of each sample's trip that its mirror ratio m (MUL / MUD or
MOL / MOD, measured at VFB = VREF + 80 mV where both sides carry about
0.5 uA) explains, n UT ln m. Rest is what remains.

| set | side | nominal | mean | sigma | 3 sigma | n UT | mirror sigma | rest sigma |
|---|---|---|---|---|---|---|---|---|
| tt_m40, 3.3 V | under | -18.250 | -18.327 | 2.081 | 6.243 | 38.993 | 1.697 | 1.056 |
| tt_m40, 3.3 V | over | 19.352 | 19.658 | 2.166 | 6.498 | 43.229 | 1.817 | 1.255 |
| tt_27, 3.3 V | under | -23.292 | -23.380 | 2.204 | 6.613 | 49.425 | 1.824 | 1.059 |
| tt_27, 3.3 V | over | 24.605 | 24.942 | 2.273 | 6.818 | 55.222 | 1.963 | 1.258 |
| tt_125, 3.3 V | under | -30.407 | -30.506 | 2.310 | 6.930 | 64.025 | 1.916 | 1.069 |
| tt_125, 3.3 V | over | 32.119 | 32.483 | 2.362 | 7.086 | 72.747 | 2.092 | 1.266 |
| tt_27, 4.5 V | under | -20.768 | -20.856 | 2.192 | 6.577 | 46.815 | 1.715 | 1.074 |
| tt_27, 4.5 V | over | 24.658 | 24.994 | 2.269 | 6.808 | 58.003 | 2.040 | 1.269 |

VIN moves the 3 sigma by less than 0.04 mV. The sample means lie 0.08 to
0.10 mV (under) and 0.31 to 0.36 mV (over) outward of the nominal trips,
so the nominal trip with 3 sigma about it is the figure the window uses.

### 3.1 Pelgrom check

With the kit's AVT of 8.2 mV um (nfet) and 12 mV um (pfet), a W 4 L 4
finger has sigma(VT) = 2.05 mV (nfet) and 3.0 mV (pfet).

- Pair, 8 against 5 fingers: 2.05 mV x sqrt(1/8 + 1/5) = 1.17 mV. The rest
  sigma is 1.06 to 1.07 mV (under) and 1.26 to 1.27 mV (over) at every set.
- Mirror, 4 against 4 pfet units: sigma(dVT) = 3.0 mV x sqrt(1/4 + 1/4) =
  2.12 mV. Each side carries 0.125 uA a finger, 0.313 uA for a 10 um
  finger, where the pfet table at L 4 um and tt 27 C gives gm/Id = 16.2 per V.
  So sigma(m) = 16.2 x 2.12 mV = 3.43%, and the trip moves by
  n UT x 3.43% = 54.4 mV x 0.0343 = 1.87 mV. The mirror sigma at tt_27,
  VIN 3.3 V is 1.82 mV (under) and 1.96 mV (over), which is sigma(m) =
  3.69% and 3.55% with the simulated n UT.
- Both: sqrt(1.17^2 + 1.87^2) = 2.20 mV, so 3 sigma is 6.61 mV against 6.61
  and 6.82 mV simulated at tt_27, VIN 3.3 V.

The tail's error does not enter, because the load copies the replica and
not a fixed current. In the first load, a fixed 0.5 uA from pb (run D0,
section 7), the tail and master mirrors moved the trip with sigma 6.0 to
7.2 mV, about three times as much.

## 4. Window

At each corner and VIN the window takes the trip of section 2, the settle
(the greatest |VFB - VREF| of the closed-loop operating points at 0, 100 uA
and 10 mA) and a shift. The shift is the RSS of the detector's 3 sigma
(the greater of the sample sets at the nearest temperature) and the error
amplifier's 3 sigma offset at VFB. That offset is 5.032 mV, three times the
sigma of the 40 samples in sizing/amp/offset.csv. The limits, at VFB, are
the following.

- inner = |trip| - shift - settle, at least 5 mV, so the detector never
  fires at a settled point
- outer = |trip| + shift + settle, at most 50 mV (125 mV at VOUT, under
  the 150 mV of the undershoot and overshoot rows)

The margins are listed in the table below, in mV (sizing/detect/window.csv).
Settle is the same for both sides.

| corner | VIN (V) | settle | under inner | under outer | over inner | over outer |
|---|---|---|---|---|---|---|
| tt_m40 | 3.3 | 0.009 | 10.223 | 26.278 | 11.125 | 27.580 |
| tt_m40 | 4.5 | 0.109 | 7.846 | 24.100 | 11.080 | 27.735 |
| tt_27 | 3.3 | 0.018 | 14.964 | 31.620 | 16.114 | 33.097 |
| tt_27 | 4.5 | 0.193 | 12.265 | 29.271 | 15.991 | 33.325 |
| tt_125 | 3.3 | 0.059 | 21.784 | 39.031 | 23.369 | 40.869 |
| tt_125 | 4.5 | 0.471 | 18.471 | 36.542 | 23.009 | 41.334 |
| ss_m40 | 3.3 | 0.009 | 10.285 | 26.341 | 11.120 | 27.576 |
| ss_m40 | 4.5 | 0.093 | 7.878 | 24.101 | 11.085 | 27.709 |
| ss_27 | 3.3 | 0.018 | 15.044 | 31.701 | 16.116 | 33.101 |
| ss_27 | 4.5 | 0.168 | 12.309 | 29.266 | 16.015 | 33.299 |
| ss_125 | 3.3 | 0.048 | 21.878 | 39.102 | 23.387 | 40.865 |
| ss_125 | 4.5 | 0.375 | 18.578 | 36.456 | 23.107 | 41.239 |
| ff_m40 | 3.3 | 0.009 | 10.224 | 26.279 | 11.175 | 27.630 |
| ff_m40 | 4.5 | 0.127 | 7.904 | 24.196 | 11.114 | 27.806 |
| ff_27 | 3.3 | 0.017 | 14.973 | 31.628 | 16.161 | 33.143 |
| ff_27 | 4.5 | 0.223 | 12.316 | 29.382 | 16.013 | 33.407 |
| ff_125 | 3.3 | 0.137 | 21.736 | 39.137 | 23.344 | 40.999 |
| ff_125 | 4.5 | 0.744 | 18.301 | 36.917 | 22.791 | 41.662 |
| sf_m40 | 3.3 | 0.009 | 10.144 | 26.200 | 11.047 | 27.503 |
| sf_m40 | 4.5 | 0.071 | 7.859 | 24.039 | 11.040 | 27.620 |
| sf_27 | 3.3 | 0.018 | 14.876 | 31.533 | 16.021 | 33.006 |
| sf_27 | 4.5 | 0.128 | 12.290 | 29.167 | 15.964 | 33.169 |
| sf_125 | 3.3 | 0.048 | 21.698 | 38.922 | 23.276 | 40.754 |
| sf_125 | 4.5 | 0.285 | 18.619 | 36.318 | 23.091 | 41.043 |
| fs_m40 | 3.3 | 0.009 | 10.284 | 26.338 | 11.204 | 27.659 |
| fs_m40 | 4.5 | 0.161 | **7.810** | 24.169 | 11.106 | 27.865 |
| fs_27 | 3.3 | 0.017 | 15.045 | 31.700 | 16.208 | 33.190 |
| fs_27 | 4.5 | 0.282 | 12.196 | 29.380 | 15.996 | 33.508 |
| fs_125 | 3.3 | 0.307 | 21.623 | 39.365 | 23.230 | 41.226 |
| fs_125 | 4.5 | 1.234 | 17.711 | 37.307 | 22.350 | **42.201** |

All 60 rows pass. The least inner margin is fs_m40, VIN 4.5 V, undershoot,
at 7.810 mV, and the five -40 C corners at VIN 4.5 V all lie within
7.81 to 7.91 mV. The greatest outer margin is fs_125, VIN 4.5 V, overshoot,
at 42.201 mV, 7.8 mV inside its limit. The two rows work out as

    shift = sqrt(6.243^2 + 5.032^2) = sqrt(38.98 + 25.32) = 8.019 mV
    inner = 15.989 - 8.019 - 0.161 = 7.809 mV
    shift = sqrt(7.086^2 + 5.032^2) = sqrt(50.21 + 25.32) = 8.691 mV
    outer = 32.276 + 8.691 + 1.234 = 42.201 mV

The table's 7.810 mV comes from the unrounded settle. The window now has
about 2.8 mV to spare at the cold inner edge and 7.8 mV at the hot outer
edge.

## 5. Rest

Every figure in this section comes from the closed-loop operating points of
circuit::loop_deck at 0, 100 uA and 10 mA. Each point must pass
circuit::converged (VFB within 10 mV of VREF, 0 to 40 uA beyond the load)
and give 0 to 100 uA beyond the load, or the run fails. All 90 passed as
written, with 12.6 to 18.2 uA beyond the load. Four of them held only on
one of loop_deck's own op fallbacks (tt_m40 at 4.5 V and 10 mA, tt_125 and
ss_125 at 4.5 V and 100 uA, sf_m40 at 4.5 V and no load). The gain is
(V(+0.5 mV) - V(-0.5 mV)) / 1 mV with the loop broken, in the open-loop
deck of section 2 with VFB forced about its settled value.

The rest at every corner and VIN, taking the worst of the three loads, is
listed in the table below (sizing/detect/rest.csv). Tail is the greater of
MUT and MOT. MUN and MOP are the currents of the off device of each second
stage, MUN being the upper of the undershoot's series pair. Checks covers
VUNDER at least 0.9 VIN, VOVER at most 0.1 VIN, both tails at most 1.5 uA
and both gains under 0.01 V/V.

| corner | VIN (V) | tail (uA) | MUN (nA) | MOP (nA) | dVUNDER/dVFB | dVOVER/dVFB | VUNDER / VIN | VOVER (V) | checks |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 3.3 | 0.993 | 0.000001 | 4e-11 | 3e-8 | 2e-7 | 1.00000 | 3.3e-7 | pass |
| tt_m40 | 4.5 | 1.022 | 0.000001 | 4e-11 | 3e-8 | 2e-8 | 1.00000 | 4.0e-7 | pass |
| tt_27 | 3.3 | 1.005 | 0.0013 | 5.5e-7 | 4.8e-6 | 2e-7 | 1.00000 | 4.3e-7 | pass |
| tt_27 | 4.5 | 1.032 | 0.0015 | 6.3e-7 | 6.7e-6 | 3e-8 | 1.00000 | 5.1e-7 | pass |
| tt_125 | 3.3 | 1.019 | 0.413 | 0.0021 | 0.00080 | 6.8e-6 | 0.99998 | 1.1e-6 | pass |
| tt_125 | 4.5 | 1.044 | 0.443 | 0.0024 | 0.0010 | 6.7e-6 | 0.99999 | 1.1e-6 | pass |
| ss_m40 | 3.3 | 0.860 | 0.0000002 | 1e-11 | 3e-8 | 3e-7 | 1.00000 | 3.7e-7 | pass |
| ss_m40 | 4.5 | 0.887 | 0.0000003 | 1e-11 | 3e-8 | 2e-8 | 1.00000 | 4.5e-7 | pass |
| ss_27 | 3.3 | 0.872 | 0.00043 | 1.9e-7 | 1.8e-6 | 3e-7 | 1.00000 | 4.8e-7 | pass |
| ss_27 | 4.5 | 0.896 | 0.00050 | 2.1e-7 | 2.5e-6 | 3e-8 | 1.00000 | 5.7e-7 | pass |
| ss_125 | 3.3 | 0.885 | 0.222 | 0.00094 | 0.00049 | 3.0e-6 | 0.99999 | 9.5e-7 | pass |
| ss_125 | 4.5 | 0.907 | 0.239 | 0.0010 | 0.00062 | 2.5e-6 | 0.99999 | 1.0e-6 | pass |
| ff_m40 | 3.3 | 1.171 | 0.000005 | 1.5e-10 | 4e-8 | 2e-7 | 1.00000 | 3.0e-7 | pass |
| ff_m40 | 4.5 | 1.205 | 0.000006 | 1.7e-10 | 4e-8 | 1e-8 | 1.00000 | 3.6e-7 | pass |
| ff_27 | 3.3 | 1.184 | 0.0039 | 1.6e-6 | 1.2e-5 | 2e-7 | 1.00000 | 3.8e-7 | pass |
| ff_27 | 4.5 | 1.215 | 0.0044 | 1.9e-6 | 1.6e-5 | 2e-8 | 1.00000 | 4.5e-7 | pass |
| ff_125 | 3.3 | 1.199 | 0.751 | 0.0049 | 0.0013 | 1.5e-5 | 0.99998 | 1.4e-6 | pass |
| ff_125 | 4.5 | **1.229** | 0.802 | 0.0055 | 0.0016 | 1.5e-5 | 0.99998 | 1.4e-6 | pass |
| sf_m40 | 3.3 | 0.998 | 0.00004 | 3e-12 | 2e-7 | 2e-7 | 1.00000 | 3.3e-7 | pass |
| sf_m40 | 4.5 | 1.028 | 0.00006 | 3e-12 | 3e-7 | 2e-8 | 1.00000 | 3.9e-7 | pass |
| sf_27 | 3.3 | 1.008 | 0.016 | 7.7e-8 | 4.5e-5 | 2e-7 | 1.00000 | 4.2e-7 | pass |
| sf_27 | 4.5 | 1.036 | 0.018 | 8.7e-8 | 6.0e-5 | 3e-8 | 1.00000 | 5.0e-7 | pass |
| sf_125 | 3.3 | 1.020 | 1.77 | 0.00048 | 0.0032 | 1.4e-6 | 0.99994 | 7.6e-7 | pass |
| sf_125 | 4.5 | 1.046 | **1.88** | 0.00054 | **0.0039** | 1.3e-6 | 0.99995 | 8.3e-7 | pass |
| fs_m40 | 3.3 | 0.984 | 0.00000001 | 4.7e-10 | 2e-8 | 2e-7 | 1.00000 | 3.4e-7 | pass |
| fs_m40 | 4.5 | 1.014 | 0.00000002 | 5.5e-10 | 3e-8 | 4e-8 | 1.00000 | 4.0e-7 | pass |
| fs_27 | 3.3 | 1.000 | 0.000075 | 3.9e-6 | 2.8e-7 | 2e-7 | 1.00000 | 4.4e-7 | pass |
| fs_27 | 4.5 | 1.028 | 0.000087 | 4.5e-6 | 3.9e-7 | 1e-8 | 1.00000 | 5.2e-7 | pass |
| fs_125 | 3.3 | 1.016 | 0.081 | 0.0094 | 0.00018 | 3.1e-5 | 1.00000 | 2.4e-6 | pass |
| fs_125 | 4.5 | 1.042 | 0.089 | **0.0107** | 0.00023 | 3.2e-5 | 1.00000 | 2.4e-6 | pass |

Both detectors are idle at all 90 points (row detectors_idle), and every
first stage draws at most 1.229 uA (MOT at ff_125, VIN 4.5 V), under
1.5 uA. The tail is 2 units, 2 x 0.5 uA = 1.0 uA by hand, against 1.004 uA
at tt_27, VIN 3.3 V. The undershoot pull-down leaks at most 1.88 nA
(sf_125, VIN 4.5 V), and the largest dVUNDER/dVFB is 0.0039 V/V at the same
point. VUNDER stays within 0.006% of VIN. The overshoot side has a gain of
at most 3.2e-5 V/V, and MOP carries at most 0.011 nA.

The leak was checked by hand against the device ratios. In subthreshold
the leak scales with W/L at the same gate voltage, and two equal devices in
series act about as one of twice the length. D2's single W 4 L 1 device
leaked 238 nA at sf_125, VIN 4.5 V, so W 0.5 L 16 should leak
238 nA x (0.5 / 16) / (4 / 1) = 1.86 nA, against 1.88 nA simulated. Trial
T2, with one W 0.5 L 8 device, gave 3.6 nA at sf_125 against
238 / 64 = 3.7 nA by the same rule.

Two cross-checks of the gain were made. VUNDER in the open-loop deck at the
settled VFB agrees with the closed-loop VUNDER to 10 uV, the last printed
digit, at all 90 points (column vunder_open_v). A least-squares line
through the 20 points of the coarse sweep of section 2 within 5 mV of the
settled VFB at 100 uA gives 0.0032 V/V at sf_125, VIN 3.3 V (0.0032 by the
1 mV step), 0.0039 V/V at sf_125, 4.5 V (0.0039) and 0.0017 V/V at
ff_125, 4.5 V (0.0016). The sweep prints VUNDER to 10 uV, so below about
0.001 V/V (tt_125) the line cannot resolve the gain.

The resistor-set tail of ff_125 is simulated without the resistor
temperature coefficient that ngspice leaves out (1.258 at 125 C, review R22).
With it the tail would be 1.229 x 1.258 = 1.546 uA, over 1.5 uA. This
figure is by hand, and the stand-in for row sizing:restemp was not run here.

## 6. Kick charge

A trip swings VUNDER (or VOVER) by about VIN, which moves PG by

    dPG = VIN x Ck / (Ck + C_PG)

C_PG is the pass array's gate capacitance (cgg + cgso + cgdo + cgbo summed
over its 60 fingers at the operating point), the Miller plates, the other
detector's kick plates and the amplifier's output (cgdo + capbd + cdd of
ME2C and ME4C). The array's capacitance is the lesser of its values at
100 uA and 10 mA, so dPG is the greater. The swing is PG at 100 uA less PG
at 10 mA. The figures at every corner and VIN, for the one plate chosen,
are listed in the table below (sizing/detect/kick.csv). Release is
Ck x VIN over the release current, 2 units through MUS at the unit current
that MPN carries. The overshoot's release through MOS is within 2 ns of it
at every row.

| corner | VIN (V) | swing (V) | kick plate (pF) | Miller (pF) | array (pF) | amplifier (pF) | C_PG (pF) | dPG (V) | dPG / swing | release (us) | largest Ck (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 3.3 | 0.6737 | 0.4590 | 3.2482 | 0.6199 | 0.0389 | 4.3661 | 0.3139 | 0.466 | 1.478 | 1.2849 |
| tt_m40 | 4.5 | 0.5115 | 0.4590 | 3.2482 | 0.6066 | 0.0385 | 4.3523 | 0.4293 | 0.839 | 1.958 | 0.5567 |
| tt_27 | 3.3 | 0.8373 | 0.4590 | 3.2482 | 0.6270 | 0.0395 | 4.3737 | 0.3135 | 0.374 | 1.476 | 1.2875 |
| tt_27 | 4.5 | 0.5894 | 0.4590 | 3.2482 | 0.6149 | 0.0391 | 4.3612 | 0.4285 | 0.727 | 1.960 | 0.5579 |
| tt_125 | 3.3 | 1.1010 | 0.4590 | 3.2482 | 0.6334 | 0.0411 | 4.3817 | 0.3129 | 0.284 | 1.471 | 1.2901 |
| tt_125 | 4.5 | 0.6928 | 0.4590 | 3.2482 | 0.6222 | 0.0412 | 4.3706 | 0.4277 | 0.617 | 1.957 | 0.5593 |
| ss_m40 | 3.3 | 0.6936 | 0.5183 | 3.6560 | 0.6115 | 0.0391 | 4.8249 | 0.3201 | 0.462 | 1.921 | 1.4163 |
| ss_m40 | 4.5 | 0.5230 | 0.5183 | 3.6560 | 0.5978 | 0.0386 | 4.8106 | 0.4377 | 0.837 | 2.541 | 0.6137 |
| ss_27 | 3.3 | 0.8676 | 0.5183 | 3.6560 | 0.6184 | 0.0397 | 4.8323 | 0.3196 | 0.368 | 1.918 | 1.4188 |
| ss_27 | 4.5 | 0.6031 | 0.5183 | 3.6560 | 0.6060 | 0.0392 | 4.8194 | 0.4369 | 0.724 | 2.545 | 0.6150 |
| ss_125 | 3.3 | 1.1495 | 0.5183 | 3.6560 | 0.6246 | 0.0409 | 4.8397 | 0.3192 | 0.278 | 1.911 | 1.4212 |
| ss_125 | 4.5 | 0.7096 | 0.5183 | 3.6560 | 0.6131 | 0.0407 | 4.8280 | 0.4362 | 0.615 | 2.541 | 0.6162 |
| ff_m40 | 3.3 | 0.6547 | 0.4034 | 2.8637 | 0.6293 | 0.0387 | 3.9351 | 0.3069 | 0.469 | 1.104 | 1.1615 |
| ff_m40 | 4.5 | 0.5003 | 0.4034 | 2.8637 | 0.6164 | 0.0383 | 3.9218 | 0.4197 | 0.839 | 1.463 | 0.5031 |
| ff_27 | 3.3 | 0.8082 | 0.4034 | 2.8637 | 0.6364 | 0.0393 | 3.9429 | 0.3063 | 0.379 | 1.103 | 1.1641 |
| ff_27 | 4.5 | 0.5759 | 0.4034 | 2.8637 | 0.6247 | 0.0390 | 3.9309 | 0.4189 | 0.727 | 1.465 | 0.5044 |
| ff_125 | 3.3 | 1.0541 | 0.4034 | 2.8637 | 0.6431 | 0.0415 | 3.9518 | 0.3057 | 0.290 | 1.099 | 1.1670 |
| ff_125 | 4.5 | 0.6761 | 0.4034 | 2.8637 | 0.6322 | 0.0423 | 3.9416 | 0.4178 | 0.618 | 1.463 | 0.5059 |
| sf_m40 | 3.3 | 0.6851 | 0.4590 | 3.2482 | 0.6201 | 0.0391 | 4.3665 | 0.3139 | 0.458 | 1.480 | 1.2851 |
| sf_m40 | 4.5 | 0.5174 | 0.4590 | 3.2482 | 0.6070 | 0.0387 | 4.3529 | 0.4293 | 0.830 | 1.960 | 0.5568 |
| sf_27 | 3.3 | 0.8531 | 0.4590 | 3.2482 | 0.6271 | 0.0397 | 4.3740 | 0.3134 | 0.367 | 1.478 | 1.2875 |
| sf_27 | 4.5 | 0.5961 | 0.4590 | 3.2482 | 0.6151 | 0.0393 | 4.3617 | 0.4285 | 0.719 | 1.963 | 0.5580 |
| sf_125 | 3.3 | 1.1238 | 0.4590 | 3.2482 | 0.6335 | 0.0408 | 4.3816 | 0.3129 | 0.278 | 1.473 | 1.2900 |
| sf_125 | 4.5 | 0.7004 | 0.4590 | 3.2482 | 0.6224 | 0.0407 | 4.3703 | 0.4277 | 0.611 | 1.960 | 0.5592 |
| fs_m40 | 3.3 | 0.6625 | 0.4590 | 3.2482 | 0.6198 | 0.0385 | 4.3655 | 0.3140 | 0.474 | 1.477 | 1.2848 |
| fs_m40 | 4.5 | 0.5059 | 0.4590 | 3.2482 | 0.6063 | 0.0380 | 4.3516 | 0.4294 | 0.849 | 1.955 | 0.5566 |
| fs_27 | 3.3 | 0.8216 | 0.4590 | 3.2482 | 0.6269 | 0.0392 | 4.3733 | 0.3135 | 0.382 | 1.475 | 1.2873 |
| fs_27 | 4.5 | 0.5828 | 0.4590 | 3.2482 | 0.6147 | 0.0389 | 4.3607 | 0.4286 | 0.735 | 1.957 | 0.5579 |
| fs_125 | 3.3 | 1.0782 | 0.4590 | 3.2482 | 0.6333 | 0.0421 | 4.3826 | 0.3129 | 0.290 | 1.469 | 1.2904 |
| fs_125 | 4.5 | 0.6851 | 0.4590 | 3.2482 | 0.6220 | 0.0433 | 4.3724 | 0.4276 | 0.624 | 1.954 | 0.5595 |

The plate count is the largest whose greatest dPG at VIN 4.5 V over the
corners stays under the least swing at VIN 4.5 V (sizing/detect/plates.csv).
The counts tried are listed in the table below.

| kick_plates | greatest dPG at 4.5 V | least swing at 4.5 V | under it |
|---|---|---|---|
| 1 | 0.4377 V (ss_m40) | 0.5003 V (ff_m40) | yes |
| 2 | 0.7328 V | 0.5003 V | no |

kick_plates is therefore 1, of 15 x 15 um (sizing/detect/choice.csv). At
VIN 3.3 V one kick moves the gate 0.28 to 0.47 of its swing, and at 4.5 V
0.61 to 0.85 of it. The kick capacitor may grow to 0.503 pF at the low
capacitance corner (ff_m40, where one plate is 0.403 pF), so the drawn plate
has 25% of room there. Releasing the kick takes 1.1 to 2.5 us, the longest
at ss with VIN 4.5 V. By hand, 0.459 pF x 4.5 V / (2 x 0.5 uA) = 2.07 us at
tt, against 1.960 us at tt_27, VIN 4.5 V, where the unit current is
0.527 uA.

### 6.1 Checks

The kick plate at tt is 2.0 fF/um2 x (15 + 0.15)^2 um2 = 0.4590 pF by the
kit's card (area coefficient and its 0.15 um growth of each side), as the
operating points give. The step was also run as a transient of the pass
array with the Miller and kick plates, PG held at its operating point
through 1 GOhm, VOUT, VIN and the body on sources, and the far side of the
kick plate ramped over 20 ns (sizing/detect/check.csv). The amplifier's
output is left out of both figures. The comparison is listed in the table
below.

| corner | VIN (V) | from | edge | transient | formula | ratio |
|---|---|---|---|---|---|---|
| ss_m40 | 4.5 | 100 uA | VUNDER falls | 0.4325 V | 0.4408 V | 0.981 |
| ss_m40 | 4.5 | 10 mA | VOVER rises | 0.4299 V | 0.4255 V | 1.010 |
| tt_27 | 4.5 | 100 uA | VUNDER falls | 0.4249 V | 0.4321 V | 0.983 |
| tt_27 | 4.5 | 10 mA | VOVER rises | 0.4206 V | 0.4167 V | 1.010 |

The formula uses the capacitance at the starting point. A fall from 100 uA
moves into more inversion, where cgg grows, so the transient is 2% lower.
A rise from 10 mA moves the other way, so it is 1% higher than the formula
at that point, and stays under the figure from the 100 uA capacitance that
the table above uses.

The gate voltages were compared with two other runs. The amplifier study's
closed-loop table (sizing/amp/loop.csv) gives the same PG and VFB - VREF to
the digits it prints (3.6566 V at tt_27, VIN 4.5 V, 100 uA, and 0.060
against 0.064 mV). The pass-width study's servo bench (Sizing: pass device
width, section 2) needs 1.2825 V at 0.2 V of body bias and 1.3272 V at 0.3 V
for 10 mA at sf_125, VIN 3.3 V, so 1.306 V at the 0.252 V of body bias
that the amplifier study's table gives at that point. The loop gives
1.3759 V, 5% higher, because the servo bench includes the array's wiring
resistance and the loop's schematic does not.

## 7. Design changes since run D2

Run D2, on the earlier sizes, failed two checks.

- The inner margin of the undershoot trip was 3.1 to 3.2 mV at -40 C and
  VIN 4.5 V against the 5 mV required. The trips grow with temperature, so
  the hot outer margin had 12.5 mV to spare while the cold inner margin
  lacked 1.9 mV.
- The undershoot second stage had gain at the settled point at every 125 C
  corner and at sf 27 C, up to 2.10 V/V at sf_125. Its single W 4 L 1
  pull-down leaked 238 nA there with its gate at au, which rests on the
  tail node, and VUNDER then followed au through the pull-up that MUS
  starves.

The design's answer is listed in the table below, and run D3 passes both
checks with it.

| size or device | D2 | D3 | reason |
|---|---|---|---|
| det_wide_n | 6 | 8 | wider trips, ln(8/5) against ln(6/4), 16% more, to clear the inner margin at -40 C |
| det_narrow_n | 4 | 5 | with det_wide_n, keeps the outer margin at 125 C |
| undershoot pull-down | MUN alone | MUN over MUM in series, gate au | halves the leak again at the same size |
| det_inv_w_um, det_inv_l_um (MUN, MUM, MON) | 4, 1 | 0.5, 8 | leak 64 times less by W/L |
| det_pull_w_um, det_pull_l_um (MUP, MOP) | 4, 1 (det_inv) | 4, 1 | the PMOS keep their D2 size on keys of their own |
| det_release_n | 1 | 2 | halves the pull-up's resistance and the release time |
| kick_plates | 1 | 1 | section 6 |

Three trials led to these sizes, each passed to the study with -set, never
in sizes.tcl (section 8). T1 (det_inv 1 x 4) left 10.6 nA and 0.077 V/V at
sf_125. T2 (det_inv 0.5 x 8, det_release_n 2) left 3.6 nA and 0.033 V/V.
T3 added det_wide_n 8 and det_narrow_n 5, met the window everywhere, but
still failed the gain at 8 of 90 points (ff_125 at 3.3 V and sf_125), at
most 0.027 V/V. No size of a single pull-down device in the trials cleared
the gain, which is why the undershoot pull-down became two devices in
series. In D3 the gain at sf_125 is 0.0039 V/V, seven times less than T3.

## 8. Runs

Every run used ngspice-45 through sizing::run_all, one thread a deck. The
runs behind the figures are listed below.

- D3: `tclsh sizing/detect.tcl -workers 5`, finished 14:40 UTC, 474 decks
  on 5 workers, none needing a later attempt, 178.7 + 130.6 + 5.1 s. It
  wrote every CSV in sizing/detect/, and every table on this page is from
  it.
- Gain line: a short Tcl script (not kept) that fits VUNDER over the coarse
  sweeps of D3 in build/sizing/detect/trip/ (section 5).
- Test: `tclsh tests/run.tcl detect` on the sizes of D3, 36 passed, 0
  failed, with one ngspice run (section 2.1).
- D2: the same command on 2 workers on the earlier sizes (det_wide_n 6,
  det_narrow_n 4, one W 4 L 1 inverter device a side, det_release_n 1),
  474 decks, 11 min. Its tables were overwritten by D3, and section 7 cites
  its two failures.
- D0: the same command on the earlier circuit, whose loads were fixed
  0.5 uA units from pb. Its tables were overwritten, and section 3 cites
  only its spread.
- T1: `tclsh sizing/detect.tcl -workers 2 -corners ff_125,sf_125,sf_27
  -seeds 2 -set det_inv_w_um=1 -set det_inv_l_um=4 -out
  build/sizing/detect/trial_inv`.
- T2: `tclsh sizing/detect.tcl -workers 2 -corners ff_125,sf_125,fs_125
  -seeds 2 -set det_inv_w_um=0.5 -set det_inv_l_um=8 -set det_release_n=2
  -out build/sizing/detect/trial_inv2`.
- T3: `tclsh sizing/detect.tcl -workers 2 -set det_wide_n=8 -set
  det_narrow_n=5 -set det_inv_w_um=0.5 -set det_inv_l_um=8 -set
  det_release_n=2 -out build/sizing/detect/trial_b`, 474 decks, one later
  attempt.

T1 to T3 ran on the single-device pull-down, and T1 and T2 before the loop
deck gained its op fallbacks and before the amplifier's offset table
changed. Every other hand figure is arithmetic on the values named beside
it.

A deck whose run is voided, or a closed-loop point that fails the checks of
section 5, is run again with another start. Without the start on the bias
nodes, with 200 source steps, with both, and with spice3 gmin stepping are
tried in turn, and the deck fails after the last. D3 needed none of them.

## 9. Not run

- The absence of a limit cycle is not shown here. It needs transients of
  the loop at 0, 100 uA and 10 mA with the trips shifted by 3 sigma, which
  are run on the schematic in a later issue.
- No transient of a detector: the first stage's delay, the kick's edge and
  the release were not simulated. The second stages' NMOS are now W 0.5
  L 8, so their drive, and with it the kick's edge, is much weaker than in
  D2. The release time above is Ck VIN / I.
- The resistor temperature stand-in (row sizing:restemp) was not applied.
  Section 5 gives the hand estimate for the tail.
- Mismatch only at tt, at -40, 27 and 125 C and VIN 3.3 V, and at 27 C and
  VIN 4.5 V. Other corners take the 3 sigma of the set at the nearest
  temperature.
