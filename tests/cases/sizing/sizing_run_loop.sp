*---------------------------------------------------------------
* sizing_run_loop.sp --- a run that never ends
*---------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
let i = 0
while 1
  let i = i + 1
end
.endc
.end
