magic
tech sky130A
timestamp 0
<< mvpsubdiff >>
rect 0 140 300 160
<< mvnsubdiff >>
rect 0 100 300 120
<< metal1 >>
rect 0 0 300 300
<< end >>
