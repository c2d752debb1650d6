# rostercells: abutment boxes and cell pairs

## 1. Abutment box

Every cell, leaf or tiled, is saved with an abutment box in Magic's
FIXED_BBOX property. The box is the drawn box grown so that each layer
keeps half of its largest spacing to a shape of another cell inside it, and
a tiled cell's box also holds every subcell's box. Two cells placed box to
box therefore keep every spacing between them, since s_A / 2 + s_B / 2 is at
least the spacing s_AB of any two layers. The half-spacings are one table in
lib/rostercells/rules.tcl, each row named by its kit rule. A layer type the
table does not hold stops the box computation with an error.

Three rows go past Magic's own DRC section, because signoff also runs the
KLayout deck on the GDS that Magic writes. The deck's capm.2b asks 1.48 um
between MIM plates. Magic's GDS grows the hvi, nsdm, psdm and npc layers
past the drawn shapes, so two cells can clash in a narrow window of
spacings. Magic widens a resistor's rpm by 260 nm a side. These growths were
measured in Magic's GDS and hold for MV taps and diffusions at least 410 nm
wide, the narrowest the library draws.

Magic 8.3.629 does not take an instance's box from FIXED_BBOX, so the
tilers read it from the .mag through rostercells::cell_frame, the one
reader of a placed cell (abutment box, drawn box, ports and subcells). The
ring, ladder, pass-array and matched tilers read their leaf cells through
it. rostercells::check_box compares a saved box with the one its layers
need, and tests/test_frame.tcl runs it on every built cell.

The growth of a few cells is given in the table below, in nm.

| cell | left | bottom | right | top |
|---|---|---|---|---|
| nmos_unit | 565 | 330 | 565 | 565 |
| pmos_unit, pass_finger | 1000 | 875 | 1000 | 1000 |
| mim_unit | 670 | 670 | 670 | 670 |
| xres_segment | 565 | 565 | 425 | 565 |
| ring_pmos_unit | 1000 | 1000 | 1000 | 1000 |
| passarray_16 | 565 | 565 | 565 | 565 |
| mirror_n1x1 | 565 | 140 | 565 | 140 |
| centroid_n2x2 | 140 | 565 | 140 | 565 |
| ladder_10 | 525 | 140 | 425 | 140 |

## 2. Cell pairs

layout/pairs.tcl, run by `make layout`, places ten kinds box to box: the
leaf cells pass_finger, nmos_unit, pmos_unit, mim_unit and xres_segment_l20,
and one example of each tiler, ring_pmos_unit, passarray_16, mirror_n1x1,
centroid_n2x2 and ladder_10. Each kind sits beside each kind, itself
included, side by side (pair_A_B_h) and stacked (pair_A_B_v). Three more
pairs hold the turns the tilers use: pass_finger beside its left-right
mirror, right sides and left sides facing, and xres_segment_l20 beside an
upside-down copy. That makes 113 pair cells. The guard pieces are left out,
because signoff's lvs refuses their device-less schematics.

The same script types each pair's schematic into cells/pair_*.spice and
lists the pairs in signoff/library/pairs.toml. The two cells' substrate
ports (nmos B, xres SUB, the pass array's VSS, the matched cells' B and the
ladder's SUB) become one port SUB, since the substrate is one net, and every
other port, n-well bodies included, is kept apart. tests/test_frame.tcl
fails when the committed files differ from what the script writes.

The results are given in the table below.

| placement | Magic full DRC | signoff drc | lvs | pex |
|---|---|---|---|---|
| at the drawn box | 55 of 113 fail | not run | not run | not run |
| at the abutment box | 0 of 113 fail | 113 pass | 113 pass | 113 pass |

At the drawn box the rules hit most were diff/tap.11 and diff/tap.20 (23
pairs each), li.3 (21), met1.2 (19), poly.5 (10), poly.9 and nwell.8 (9
each), with capm.2a and capm.11 among the rest. The drawn-box placements were
run by the helper that wrote the script, in Magic in batch. The abutment
runs are `make test` of issue 10 (2026-12-24, ended 08:34 UTC, 8 cores): signoff
drc took 148 s, lvs and pex 29 s each.

## 3. Limits

The pairs add about 2.5 minutes of wall time on 8 cores to `make test`,
almost all of it one Magic DRC pass over signoff's flattened layout of the
library. The list of kinds is the lever if CI time runs short. Signoff's
DRC log prints "Cell flat_layout boundary was redefined" many times, because
Magic writes each box into the GDS as the boundary layer; the whole layout
is still checked.
