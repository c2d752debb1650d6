*---------------------------------------------------------------
* sizing_run_include.sp --- an included deck that does not exist
*---------------------------------------------------------------
.include @CASES@/sizing_run_absent.sp
V1 a 0 1
R1 a 0 1k
.control
op
echo "@ v = $&v(a)"
.endc
.end
