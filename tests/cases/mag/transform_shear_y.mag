magic
tech sky130A
timestamp 0
use array_piece a
timestamp 0
transform 1 0 0 1 0 0
box 0 0 10 20
<< end >>
