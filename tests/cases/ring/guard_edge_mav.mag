magic
tech sky130A
timestamp 0
<< mvptap >>
rect 0 0 40 90
rect 0 110 40 200
rect 0 90 10 110
rect 30 90 40 110
<< mvptapc >>
rect 10 90 30 110
<< li >>
rect 0 0 40 200
<< labels >>
rlabel li 0 0 40 200 0 G
port 1 nsew
<< end >>
