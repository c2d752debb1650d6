magic
tech sky130A
timestamp 0
<< metal1 >>
rect -90 20 20 60
rect 280 20 390 60
<< viali >>
rect -80 30 -60 50
rect 360 30 380 50
use core_vss core_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 300 300
use guard_edge_m b0
timestamp 0
transform 1 0 -50 0 1 -90
box 0 0 200 40
use guard_edge_m b1
timestamp 0
transform 1 0 150 0 1 -90
box 0 0 200 40
use guard_edge_m t0
timestamp 0
transform 1 0 -50 0 1 350
box 0 0 200 40
use guard_edge_m t1
timestamp 0
transform 1 0 150 0 1 350
box 0 0 200 40
use guard_edge_mv l0
timestamp 0
transform 1 0 -90 0 1 -50
box 0 0 40 200
use guard_edge_mv l1
timestamp 0
transform 1 0 -90 0 1 150
box 0 0 40 200
use guard_edge_mv r0
timestamp 0
transform 1 0 350 0 1 -50
box 0 0 40 200
use guard_edge_mv r1
timestamp 0
transform 1 0 350 0 1 150
box 0 0 40 200
use guard_corner_m c0
timestamp 0
transform 1 0 -90 0 1 -90
box 0 0 40 40
use guard_corner_m c1
timestamp 0
transform 1 0 350 0 1 -90
box 0 0 40 40
use guard_corner_m c2
timestamp 0
transform 1 0 -90 0 1 350
box 0 0 40 40
use guard_corner_m c3
timestamp 0
transform 1 0 350 0 1 350
box 0 0 40 40
<< labels >>
rlabel metal1 20 20 280 60 0 VSS
port 1 nsew
rlabel metal1 20 240 280 280 0 D
port 2 nsew
rlabel nolayer -90 -90 -50 -50 0 VSS
<< end >>
