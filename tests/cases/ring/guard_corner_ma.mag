magic
tech sky130A
timestamp 0
<< mvptap >>
rect 0 0 40 10
rect 0 30 40 40
rect 0 10 10 30
rect 30 10 40 30
<< mvptapc >>
rect 10 10 30 30
<< li >>
rect 0 0 40 40
<< labels >>
rlabel li 0 0 40 40 0 G
port 1 nsew
<< end >>
