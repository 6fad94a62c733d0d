Zebret line regulation of the cell bias
* ------------------------------------------------------------------------------
* line.sp    Cell bias over the supply range
* ------------------------------------------------------------------------------

.include rails.inc

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------
* The array starts from its written state and settles for 15 us at 1.62 V. The
* supply then ramps to 1.98 V over 40 us, about 50 times slower than the header
* loop, so the ramp reads as a DC sweep.
vdd VDD 0 pwl(0 1.62 15u 1.62 55u 1.98 60u 1.98)

vjoin_f sense_vsl vsl 0
vjoin_h sense_vm  vm  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings from step to step on the
* rails at this step size. Steps are held to 0.1 us, because with 0.5 us steps
* gear left 128 cells at their metastable point at ss, 125 C and 1.62 V.
.control
option method=gear
tran 0.1u 60u 0 0.1u uic
let bias = v(vm) - v(vsl)
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(VDD) bias
meas tran bias_max max bias from=15u to=60u
meas tran bias_min min bias from=15u to=60u
meas tran bias_start find bias at=15u
meas tran bias_settling find bias at=12u
let vm_error = abs(v(vm) - v(xreg.vref2))
let vsl_error = abs(v(vsl) - v(xreg.vref1))
meas tran vm_error_max max vm_error from=15u to=60u
meas tran vsl_error_max max vsl_error from=15u to=60u
let vm_error_uv = vm_error_max*1e6
let vsl_error_uv = vsl_error_max*1e6
echo "vm_error_uv = $&vm_error_uv"
echo "vsl_error_uv = $&vsl_error_uv"
let bias_delta_mv = (bias_max - bias_min)*1000
let bias_mean_mv = (bias_max + bias_min)*500
let settling_uv = abs(bias_start - bias_settling)*1e6
let bias_delta_uv = bias_delta_mv*1000
echo "bias_delta_mv = $&bias_delta_mv"
echo "bias_delta_uv = $&bias_delta_uv"
echo "bias_mean_mv = $&bias_mean_mv"
echo "settling_uv = $&settling_uv"
.endc

.include ../build/spice/array_unresolved.inc

.end
