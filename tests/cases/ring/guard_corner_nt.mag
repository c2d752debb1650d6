magic
tech sky130A
timestamp 0
<< mvnsubdiff >>
rect 0 0 40 40
<< end >>
