magic
tech sky130A
timestamp 0
<< metal1 >>
rect -400 -400 700 700
<< end >>
