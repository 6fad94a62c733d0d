Zebret regulator loop stability
* ------------------------------------------------------------------------------
* stability.sp    Phase margin of both rail loops
* ------------------------------------------------------------------------------

.include rails.inc

.param iload = 0

vdd VDD 0 {vdd}

* ------------------------------------------------------------------------------
* Loop probes and load
* ------------------------------------------------------------------------------
* Each loop is broken between its rail and its sense port by a probe that
* injects a voltage (vinj) or a current (iinj), after Middlebrook.

vinj_f  sense_vsl vsl  dc 0 ac 0
iinj_f  0         vsl  dc 0 ac 0
vinj_h  sense_vm  vm   dc 0 ac 0
iinj_h  0         vm   dc 0 ac 0

iextra vm vsl dc {iload}


* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The analyses run in the order op1, ac1 to ac4, and the vectors are named by
* those plots.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), where Tv = -v(rail)/v(sense) under voltage
* injection and Ti is the ratio of the currents into the rail side and into
* the sense side under current injection.
.control
* Gmin stepping can end at the unstable middle of the written cells, and
* source stepping fails at ss, so the operating point is taken by a transient
* from the written state. The cell count below shows which state it found.
* From the initial conditions of the rails, 8 us in steps of up to 100 ns
* give the phase margins of a 30 us settle within 0.2 degrees at tt.
option gminsteps=0 srcsteps=0
optran 1 0 0 100n 8u 0
op
let footer_ota_out_v  = v(xreg.xfooter.gp)
let footer_pass_vds_v = v(vsl)
let header_ota_out_v  = v(xreg.xheader.gp)
let header_pass_vds_v = v(VDD) - v(vm)
let vm_v  = v(vm)
let vsl_v = v(vsl)
echo "footer_ota_out_v = $&footer_ota_out_v"
echo "footer_pass_vds_v = $&footer_pass_vds_v"
echo "header_ota_out_v = $&header_ota_out_v"
echo "header_pass_vds_v = $&header_pass_vds_v"
echo "vm_v = $&vm_v"
echo "vsl_v = $&vsl_v"
.endc

.include ../build/spice/array_unresolved_op.inc

.control

* footer loop
alter @vinj_f[acmag] = 1
ac dec 40 1k 1g
let tv_f = -v(vsl)/v(sense_vsl)
alter @vinj_f[acmag] = 0
alter @iinj_f[acmag] = 1
ac dec 40 1k 1g
let isense_f = -i(vinj_f)
let ti_f = (1 - isense_f)/isense_f
let t_f = (ac1.tv_f*ti_f - 1)/(ac1.tv_f + ti_f + 2)
let t_f_db = db(t_f)
let t_f_ph = 180/pi*cph(t_f)
meas ac footer_ugf when t_f_db = 0 fall=1
meas ac footer_phase find t_f_ph at=footer_ugf
let footer_pm_deg = 180 + footer_phase
let footer_ugf_mhz = footer_ugf/1e6
echo "footer_pm_deg = $&footer_pm_deg"
echo "footer_ugf_mhz = $&footer_ugf_mhz"
alter @iinj_f[acmag] = 0

* header loop
alter @vinj_h[acmag] = 1
ac dec 40 1k 1g
let tv_h = -v(vm)/v(sense_vm)
alter @vinj_h[acmag] = 0
alter @iinj_h[acmag] = 1
ac dec 40 1k 1g
let isense_h = -i(vinj_h)
let ti_h = (1 - isense_h)/isense_h
let t_h = (ac3.tv_h*ti_h - 1)/(ac3.tv_h + ti_h + 2)
let t_h_db = db(t_h)
let t_h_ph = 180/pi*cph(t_h)
meas ac header_ugf when t_h_db = 0 fall=1
meas ac header_phase find t_h_ph at=header_ugf
let header_pm_deg = 180 + header_phase
let header_ugf_mhz = header_ugf/1e6
echo "header_pm_deg = $&header_pm_deg"
echo "header_ugf_mhz = $&header_ugf_mhz"
.endc

.end
