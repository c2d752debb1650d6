magic
tech sky130A
magscale 1 2
timestamp 1
<< pdiff >>
rect 0 0 100 50
<< properties >>
string FIXED_BBOX -100 -100 200 150
<< end >>
