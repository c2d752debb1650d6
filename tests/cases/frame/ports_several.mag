magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 20
rect 0 80 100 100
rect 40 20 60 80
<< metal2 >>
rect 0 0 20 100
<< labels >>
rlabel metal1 0 0 100 20 0 B
port 2 nsew
rlabel metal2 0 0 20 100 0 A
port 1 nsew
rlabel metal1 0 80 100 100 0 B
port 2 nsew
rlabel metal1 40 20 60 80 0 B
port 2 nsew
<< properties >>
string FIXED_BBOX -28 -28 128 128
<< end >>
