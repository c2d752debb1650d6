*---------------------------------------------------------------
* sizing_run_novector.sp --- a value of a vector that does not exist
*---------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
echo "@ v = $&nosuch"
.endc
.end
