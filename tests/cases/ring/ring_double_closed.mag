magic
tech sky130A
timestamp 0
use core core_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 300 300
use guard_edge_t ib0
timestamp 0
transform 1 0 -50 0 1 -90
box 0 0 200 40
use guard_edge_t it0
timestamp 0
transform 1 0 -50 0 1 350
box 0 0 200 40
use guard_edge_tv il0
timestamp 0
transform 1 0 -90 0 1 -50
box 0 0 40 200
use guard_edge_tv ir0
timestamp 0
transform 1 0 350 0 1 -50
box 0 0 40 200
use guard_edge_t ib1
timestamp 0
transform 1 0 150 0 1 -90
box 0 0 200 40
use guard_edge_t it1
timestamp 0
transform 1 0 150 0 1 350
box 0 0 200 40
use guard_edge_tv il1
timestamp 0
transform 1 0 -90 0 1 150
box 0 0 40 200
use guard_edge_tv ir1
timestamp 0
transform 1 0 350 0 1 150
box 0 0 40 200
use guard_corner_t ic0
timestamp 0
transform 1 0 -90 0 1 -90
box 0 0 40 40
use guard_corner_t ic1
timestamp 0
transform 1 0 350 0 1 -90
box 0 0 40 40
use guard_corner_t ic2
timestamp 0
transform 1 0 -90 0 1 350
box 0 0 40 40
use guard_corner_t ic3
timestamp 0
transform 1 0 350 0 1 350
box 0 0 40 40
use guard_edge_t ob0
timestamp 0
transform 1 0 -150 0 1 -190
box 0 0 200 40
use guard_edge_t ot0
timestamp 0
transform 1 0 -150 0 1 450
box 0 0 200 40
use guard_edge_tv ol0
timestamp 0
transform 1 0 -190 0 1 -150
box 0 0 40 200
use guard_edge_tv or0
timestamp 0
transform 1 0 450 0 1 -150
box 0 0 40 200
use guard_edge_t ob1
timestamp 0
transform 1 0 50 0 1 -190
box 0 0 200 40
use guard_edge_t ot1
timestamp 0
transform 1 0 50 0 1 450
box 0 0 200 40
use guard_edge_tv ol1
timestamp 0
transform 1 0 -190 0 1 50
box 0 0 40 200
use guard_edge_tv or1
timestamp 0
transform 1 0 450 0 1 50
box 0 0 40 200
use guard_edge_t ob2
timestamp 0
transform 1 0 250 0 1 -190
box 0 0 200 40
use guard_edge_t ot2
timestamp 0
transform 1 0 250 0 1 450
box 0 0 200 40
use guard_edge_tv ol2
timestamp 0
transform 1 0 -190 0 1 250
box 0 0 40 200
use guard_edge_tv or2
timestamp 0
transform 1 0 450 0 1 250
box 0 0 40 200
use guard_corner_t oc0
timestamp 0
transform 1 0 -190 0 1 -190
box 0 0 40 40
use guard_corner_t oc1
timestamp 0
transform 1 0 450 0 1 -190
box 0 0 40 40
use guard_corner_t oc2
timestamp 0
transform 1 0 -190 0 1 450
box 0 0 40 40
use guard_corner_t oc3
timestamp 0
transform 1 0 450 0 1 450
box 0 0 40 40
<< end >>
