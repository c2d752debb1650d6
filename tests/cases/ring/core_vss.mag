magic
tech sky130A
timestamp 0
<< metal1 >>
rect 20 20 280 60
rect 20 240 280 280
<< labels >>
rlabel metal1 20 20 280 60 0 VSS
port 1 nsew
rlabel metal1 20 240 280 280 0 D
port 2 nsew
<< end >>
