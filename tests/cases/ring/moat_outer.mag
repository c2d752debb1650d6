magic
tech sky130A
timestamp 0
use moat moat_0
timestamp 0
transform 1 0 0 0 1 0
box -90 -90 390 390
<< end >>
