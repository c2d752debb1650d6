magic
tech sky130A
timestamp 0
<< mvpsubdiff >>
rect 150 -90 350 -50
<< metal1 >>
rect 0 0 300 300
<< end >>
