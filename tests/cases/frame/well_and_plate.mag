magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 0 400 200
<< metal3 >>
rect 500 -40 700 100
<< mimcap >>
rect 528 -12 672 72
<< properties >>
string FIXED_BBOX -200 -200 834 400
<< end >>
