magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 300 300
use loop_a a0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 300 300
<< end >>
