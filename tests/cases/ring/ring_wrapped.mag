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
use moat moat_0
timestamp 0
transform 1 0 0 0 1 0
box -90 -90 390 390
<< labels >>
rlabel metal1 20 20 280 60 0 VSS
port 1 nsew
rlabel metal1 20 240 280 280 0 D
port 2 nsew
rlabel locali -90 -90 -50 -50 0 VSS
<< end >>
