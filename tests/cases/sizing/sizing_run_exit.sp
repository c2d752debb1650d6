*---------------------------------------------------------------
* sizing_run_exit.sp --- ngspice leaves with exit code 3
*---------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
echo "@ v = $&v(a)"
quit 3
.endc
.end
