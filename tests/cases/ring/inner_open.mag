magic
tech sky130A
timestamp 0
use core core_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 300 300
use guard_edge_nt b0
timestamp 0
transform 1 0 -50 0 1 -90
box 0 0 200 40
use guard_edge_nt t0
timestamp 0
transform 1 0 -50 0 1 350
box 0 0 200 40
use guard_edge_nt t1
timestamp 0
transform 1 0 150 0 1 350
box 0 0 200 40
use guard_edge_ntv l0
timestamp 0
transform 1 0 -90 0 1 -50
box 0 0 40 200
use guard_edge_ntv l1
timestamp 0
transform 1 0 -90 0 1 150
box 0 0 40 200
use guard_edge_ntv r0
timestamp 0
transform 1 0 350 0 1 -50
box 0 0 40 200
use guard_edge_ntv r1
timestamp 0
transform 1 0 350 0 1 150
box 0 0 40 200
use guard_corner_nt c0
timestamp 0
transform 1 0 -90 0 1 -90
box 0 0 40 40
use guard_corner_nt c1
timestamp 0
transform 1 0 350 0 1 -90
box 0 0 40 40
use guard_corner_nt c2
timestamp 0
transform 1 0 -90 0 1 350
box 0 0 40 40
use guard_corner_nt c3
timestamp 0
transform 1 0 350 0 1 350
box 0 0 40 40
<< end >>
