magic
tech sky130A
timestamp 0
use array_piece a
array 3 0 50 0 0 0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 20
use array_piece b
array 0 2 50 1 0 100
timestamp 0
transform 1 0 0 0 1 1000
box 0 0 10 20
use array_piece c
array 2 0 50 0 0 0
timestamp 0
transform 0 1 3000 -1 0 0
box 0 0 10 20
use array_piece d
array 0 2 50 0 0 0
timestamp 0
transform -1 0 5000 0 1 0
box 0 0 10 20
use array_piece e
array 0 0 0 2 0 70
timestamp 0
transform 0 -1 7000 1 0 0
box 0 0 10 20
<< end >>
