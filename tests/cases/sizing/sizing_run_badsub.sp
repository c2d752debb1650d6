*---------------------------------------------------------------
* sizing_run_badsub.sp --- a subcircuit no file defines
*---------------------------------------------------------------
V1 a 0 1
X1 a 0 nokit_resistor
.control
op
echo "@ v = $&v(a)"
.endc
.end
