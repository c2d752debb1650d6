magic
tech sky130A
magscale 1 2
timestamp 1
<< metal2 >>
rect 0 0 40 40
use box_scaled  child_0
timestamp 1
transform -1 0 1000 0 1 0
box 0 0 100 50
<< properties >>
string FIXED_BBOX -28 -28 1028 78
<< end >>
