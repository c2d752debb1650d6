magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -180 40 40 120
rect 560 40 780 120
<< viali >>
rect -160 60 -120 100
rect 720 60 760 100
use core_vss core_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 600 600
use guard_edge_m b0
timestamp 0
transform 1 0 -100 0 1 -180
box 0 0 400 80
use guard_edge_m b1
timestamp 0
transform 1 0 300 0 1 -180
box 0 0 400 80
use guard_edge_m t0
timestamp 0
transform 1 0 -100 0 1 700
box 0 0 400 80
use guard_edge_m t1
timestamp 0
transform 1 0 300 0 1 700
box 0 0 400 80
use guard_edge_mv l0
timestamp 0
transform 1 0 -180 0 1 -100
box 0 0 80 400
use guard_edge_mv l1
timestamp 0
transform 1 0 -180 0 1 300
box 0 0 80 400
use guard_edge_mv r0
timestamp 0
transform 1 0 700 0 1 -100
box 0 0 80 400
use guard_edge_mv r1
timestamp 0
transform 1 0 700 0 1 300
box 0 0 80 400
use guard_corner_m c0
timestamp 0
transform 1 0 -180 0 1 -180
box 0 0 80 80
use guard_corner_m c1
timestamp 0
transform 1 0 700 0 1 -180
box 0 0 80 80
use guard_corner_m c2
timestamp 0
transform 1 0 -180 0 1 700
box 0 0 80 80
use guard_corner_m c3
timestamp 0
transform 1 0 700 0 1 700
box 0 0 80 80
<< labels >>
rlabel metal1 40 40 560 120 0 VSS
port 1 nsew
rlabel metal1 40 480 560 560 0 D
port 2 nsew
rlabel locali -180 -180 -100 -100 0 VSS
<< end >>
