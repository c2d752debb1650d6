# rostercells: guard rings and the ring check

## 1. Ring pieces

A ring is drawn from four guard pieces: guard_edge_p and guard_corner_p (p+
substrate taps) and guard_edge_n and guard_corner_n (n+ taps in n-well), with
0.36 um edges for short sides. Each piece is tap, li and met1 over its whole
area, with one port G. The pieces pass signoff's drc and pex. Their lvs is
open on a tool row of signoff/pending, because signoff's lvs refuses a
schematic with no device and a tap piece holds none. `make check-taps`
stands in: Magic's extraction against the schematic, same ports and no
device, with its own cases in tests/test_wires.tcl.

## 2. The ring tiler

`ring::around CELL KIND` places the pieces in a closed ring around any
cell's box, edges mirrored and turned by 90 and 270 degrees, and writes one
cell holding the guarded cell and the ring. A p ring taps the substrate. An
n ring's well fills the whole inside, so it ties the well of the p-type
group it guards.

A ring reaches its net through metal, never through the well or the
substrate alone. When the ring's net is a port of the guarded cell, each
met1 label of that port is extended in met1 from both ends to the ring.
A strap is drawn only where the guarded cell holds no other met1 within
met1.2 of it, and fewer than two clear straps stop the call before anything
is written. A net that is new to the cell is the ring's own metal, labelled
at two opposite corners. The library's ringed cells carry the straps below.

| cell | ring | net | straps | labels on the ring |
|---|---|---|---|---|
| ring_nmos_unit | p | B | 2, the B strip left and right | B, 2 corners |
| ring_pmos_unit | n | B | 2, the B strip left and right | B, 2 corners |
| ring_pmos_unit_np | p around ring_pmos_unit | VSS | none, the ring is the net | VSS, 2 corners |
| passarray_N_nring | n | B | 2, the core's B strip left and right | B, 2 corners |
| passarray_N | p around passarray_N_nring | VSS | none, the ring is the net | VSS, 2 corners |

## 3. The ring check

`make check-rings` runs lib/rostercells/check/ring.tcl on every ringed cell
of build/mag. It reads the whole hierarchy and fails on a missing or
unreadable .mag (the guarded cells included), an unparsed line, a layer
that the kit's tech file does not name, a cell that uses itself, and a
transform other than the eight that Magic accepts. The kit's tech file is
read at run time. A ring is the set of guard pieces placed in one cell, at
any depth, and a cell holding only ring material belongs to the cell that
places it. Each ring is judged by the rules in the table below.

| rule | passes when |
|---|---|
| closed | each group of touching ring taps of one kind leaves the whole box of the guarded cells in a region cut off from the outside; pieces touching only at a corner leave it open |
| own taps | only the ring pieces' taps count, never those of the guarded cells |
| labelled | the ring's metal holds a label of the cell that places it |
| one net | every label on the ring's metal has one text |
| joined | every label and guarded port of that text lies on the ring's metal |

Arrays are read with their indices in either order. Element k of a use
lies k separations from the first index, in the child's frame, as Magic
places it. tests/test_mag_reader.tcl compares the reader with Magic's own
flattening of such arrays on every run, and checks that Magic refuses the
transforms the reader refuses.

The cases are in tests/cases/ring and run in `make test`
(tests/test_ring_check.tcl). Each limit has a case on either side of it: a
5 nm gap fails and a 0 nm butt joint passes, a ring through the guarded
cell fails, and a closed inner ring cannot hide an open outer ring in the
same cell. The library-level case of the fault ring_edge_removed (one edge
piece deleted from ring_nmos_unit by tests/faults/ring_edge_removed_library.patch)
is applied to a copy of the project by tests/test_ring_fault.tcl, and `make
check-rings` must fail there on ring_nmos_unit.

## 4. Metal join against extraction

The check's joined rule was compared once with Magic's extraction.
tools/ring_strap_probe.tcl flattens a ringed cell, erases every tap, so
that the well and substrate join nothing, puts one label on the middle of
the ring's bottom edge and one on the guarded cell's B strip, and
extracts. The table below gives the runs of 2026-12-24 on
ring_nmos_unit, ring_pmos_unit and passarray_16_nring.

| build | extraction of the two labels | ring check |
|---|---|---|
| commit 5d66a17, no straps | two nodes, 19 to 608 aF between them | ring has no label: fails |
| issue 9, straps | one node (an equiv line) in each cell | joined in metal to B: passes |

## 5. Limits of the check

The following are known and not tested as cases.

- A label counts as on the ring's metal when its rectangle touches any
  rectangle of that metal. A label spanning two nets counts for both.
- Alias names that stand for several types (allm1) are refused, although
  Magic accepts them.
- Connect rules whose two sides differ (glass to metrdl) are not followed,
  so a strap through glass would fail the check.
- A wrapper that places a non-guard cell beside its pieces is read as the
  ring's parent, and that cell as the guarded cell.
- Non-Manhattan (tri) paint is an unparsed line and fails the check.
- The strap clearance in the tiler uses met1.2 (140 nm) only, not the wider
  spacing next to met1 wider than 3 um. Signoff's drc passes on every
  library cell.
