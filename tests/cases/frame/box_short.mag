magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 50
<< labels >>
rlabel metal1 0 0 100 50 0 A
port 1 nsew
<< properties >>
string FIXED_BBOX -28 -28 127 78
<< end >>
