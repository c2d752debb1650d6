magic
tech sky130A
timestamp 0
<< metal1 >>
rect 0 0 300 300
<< nolayer >>
rect 0 0 10 10
<< end >>
