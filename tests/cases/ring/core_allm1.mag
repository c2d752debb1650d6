magic
tech sky130A
timestamp 0
<< allm1 >>
rect 0 0 300 300
<< end >>
