*---------------------------------------------------------------
* sizing_run_silent.sp --- a run that prints no value
*---------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
