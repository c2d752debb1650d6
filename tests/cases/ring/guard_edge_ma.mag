magic
tech sky130A
timestamp 0
<< mvptap >>
rect 0 0 200 10
rect 0 30 200 40
rect 0 10 90 30
rect 110 10 200 30
<< mvptapc >>
rect 90 10 110 30
<< li >>
rect 0 0 200 40
<< labels >>
rlabel li 0 0 200 40 0 G
port 1 nsew
<< end >>
