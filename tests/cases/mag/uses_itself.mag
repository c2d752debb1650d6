magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 20 10
use uses_itself a
timestamp 0
transform 1 0 100 0 1 0
box 0 0 20 10
<< end >>
