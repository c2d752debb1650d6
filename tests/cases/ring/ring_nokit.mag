magic
tech nokit
timestamp 0
use core core_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 300 300
use guard_edge_t b0
timestamp 0
transform 1 0 -50 0 1 -90
box 0 0 200 40
use guard_edge_t b1
timestamp 0
transform 1 0 150 0 1 -90
box 0 0 200 40
use guard_edge_t t0
timestamp 0
transform 1 0 -50 0 1 350
box 0 0 200 40
use guard_edge_t t1
timestamp 0
transform 1 0 150 0 1 350
box 0 0 200 40
use guard_edge_tv l0
timestamp 0
transform 1 0 -90 0 1 -50
box 0 0 40 200
use guard_edge_tv l1
timestamp 0
transform 1 0 -90 0 1 150
box 0 0 40 200
use guard_edge_tv r0
timestamp 0
transform 1 0 350 0 1 -50
box 0 0 40 200
use guard_edge_tv r1
timestamp 0
transform 1 0 350 0 1 150
box 0 0 40 200
use guard_corner_t c0
timestamp 0
transform 1 0 -90 0 1 -90
box 0 0 40 40
use guard_corner_t c1
timestamp 0
transform 1 0 350 0 1 -90
box 0 0 40 40
use guard_corner_t c2
timestamp 0
transform 1 0 -90 0 1 350
box 0 0 40 40
use guard_corner_t c3
timestamp 0
transform 1 0 350 0 1 350
box 0 0 40 40
<< end >>
