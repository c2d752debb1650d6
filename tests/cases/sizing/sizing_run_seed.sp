*---------------------------------------------------------------
* sizing_run_seed.sp --- a random parameter under the corner's fixed seed
*---------------------------------------------------------------
.param r = agauss(0, 1, 1)
V1 a 0 1
R1 a 0 {1k*(1+0.1*r)}
.control
op
let i1 = -i(V1)
echo "@ i = $&i1"
.endc
.end
