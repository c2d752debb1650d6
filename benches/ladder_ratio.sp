ladder_5 divider ratio and current with its top at VOUT = 3.0 V
* The LDO holds SENSE at {vsense} from VIN; here an ideal regulator does it,
* SENSE = min({vsense}, VIN), with VIN at {vdd}. BOT and SUB at 0.
* ratio = V(T2) / V(TOP), against 2 of 5 units = 0.4.
* vout_err_mv: the loop sets V(T2) = VREF = 0.4 {vsense}, so VOUT moves by
* {vsense} (0.4 / ratio - 1), in mV.
* i_ua: the current into TOP, in uA.
.param vdd = 3.3
.param vsense = 3.0

VIN vin 0 {vdd}
BSENSE sense 0 v = min(vsense, v(vin))
VTOP sense top 0
X1 top 0 vfb 0 ladder_5

.control
* One thread a ngspice run (budget rule).
set num_threads = 1
op
let ratio = v(vfb) / v(top)
let vout_err_mv = v(top) * (0.4 / ratio - 1) * 1000
let i_ua = i(vtop) * 1e6
echo "ratio = $&ratio"
echo "vout_err_mv = $&vout_err_mv"
echo "i_ua = $&i_ua"
.endc
.end
