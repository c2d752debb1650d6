magic
tech sky130A
timestamp 0
<< mvnsubdiff >>
rect 0 0 200 40
<< end >>
