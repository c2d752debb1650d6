*---------------------------------------------------------------
* sizing_run_nocontrol.sp --- a deck with no .control section
*---------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.op
.end
