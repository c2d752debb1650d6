magic
tech sky130A
timestamp 0
<< mvpsubdiff >>
rect 0 0 10 20
<< end >>
