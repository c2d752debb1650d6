magic
tech sky130A
timestamp 0
<< mvpsubdiff >>
rect 0 0 40 90
rect 0 110 40 200
rect 0 90 10 110
rect 30 90 40 110
<< mvpsubdiffcont >>
rect 10 90 30 110
<< locali >>
rect 0 0 40 200
<< labels >>
rlabel locali 0 0 40 200 0 G
port 1 nsew
<< end >>
