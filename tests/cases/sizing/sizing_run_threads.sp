*---------------------------------------------------------------
* sizing_run_threads.sp --- a deck that asks for four threads
*---------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
set num_threads = 4
op
echo "@ v = $&v(a)"
.endc
.end
