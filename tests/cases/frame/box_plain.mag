magic
tech sky130A
timestamp 1
<< metal1 >>
rect 0 0 50 25
<< labels >>
rlabel metal1 0 0 50 25 0 A
port 1 nsew
<< properties >>
string FIXED_BBOX -14 -14 64 39
<< end >>
