Zebret regulator loop stability
* ------------------------------------------------------------------------------
* stability.sp    Phase margin of both rail loops
* ------------------------------------------------------------------------------

.include ../spice/regulators.spice
.include ../spice/bitcell_array.spice

.param trim_sl = 8
.param trim_vm = 8
.param iload  = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd      VDD      0     {vdd}
vss      VSS      0     0
vref     vref_in  0     {vref}
rref     vref_in  VREF  1k

* ------------------------------------------------------------------------------
* Static controls through kit buffers
* ------------------------------------------------------------------------------
eregen   en_in    0  VDD 0 1
eswon    swon_in  0  VDD 0 0
ewl      wl_in    0  VDD 0 0
epchg    pchg_in  0  VDD 0 0
xbuf_en   en_in    VSS VSS VDD VDD reg_en  sky130_fd_sc_hd__buf_2
xbuf_sw   swon_in  VSS VSS VDD VDD sw_on   sky130_fd_sc_hd__buf_2
xbuf_wl   wl_in    VSS VSS VDD VDD wl      sky130_fd_sc_hd__buf_2
xbuf_pchg pchg_in  VSS VSS VDD VDD pchg_b  sky130_fd_sc_hd__buf_2

* trim codes
esl0 sl0_in 0 VDD 0 {floor(trim_sl/1) - 2*floor(trim_sl/2)}
esl1 sl1_in 0 VDD 0 {floor(trim_sl/2) - 2*floor(trim_sl/4)}
esl2 sl2_in 0 VDD 0 {floor(trim_sl/4) - 2*floor(trim_sl/8)}
esl3 sl3_in 0 VDD 0 {floor(trim_sl/8) - 2*floor(trim_sl/16)}
evm0 vm0_in 0 VDD 0 {floor(trim_vm/1) - 2*floor(trim_vm/2)}
evm1 vm1_in 0 VDD 0 {floor(trim_vm/2) - 2*floor(trim_vm/4)}
evm2 vm2_in 0 VDD 0 {floor(trim_vm/4) - 2*floor(trim_vm/8)}
evm3 vm3_in 0 VDD 0 {floor(trim_vm/8) - 2*floor(trim_vm/16)}
xbuf_sl0 sl0_in VSS VSS VDD VDD trim_sl0 sky130_fd_sc_hd__buf_2
xbuf_sl1 sl1_in VSS VSS VDD VDD trim_sl1 sky130_fd_sc_hd__buf_2
xbuf_sl2 sl2_in VSS VSS VDD VDD trim_sl2 sky130_fd_sc_hd__buf_2
xbuf_sl3 sl3_in VSS VSS VDD VDD trim_sl3 sky130_fd_sc_hd__buf_2
xbuf_vm0 vm0_in VSS VSS VDD VDD trim_vm0 sky130_fd_sc_hd__buf_2
xbuf_vm1 vm1_in VSS VSS VDD VDD trim_vm1 sky130_fd_sc_hd__buf_2
xbuf_vm2 vm2_in VSS VSS VDD VDD trim_vm2 sky130_fd_sc_hd__buf_2
xbuf_vm3 vm3_in VSS VSS VDD VDD trim_vm3 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Regulators, array and switches
* ------------------------------------------------------------------------------
* Each loop is broken between its rail and its sense port by a probe that
* injects a voltage (vinj) or a current (iinj), after Middlebrook.
xreg VDD VSS VREF reg_en sw_on trim_sl0 trim_sl1 trim_sl2 trim_sl3
+    trim_vm0 trim_vm1 trim_vm2 trim_vm3 sense_vsl sense_vm vsl vm vsl_pin vm_pin regulators

vinj_f  sense_vsl vsl  dc 0 ac 0
iinj_f  0         vsl  dc 0 ac 0
vinj_h  sense_vm  vm   dc 0 ac 0
iinj_h  0         vm   dc 0 ac 0

xarray VDD VSS pchg_b
+      wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+      blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+      vm vsl bitcell_array

xswitch VDD VSS sw_on reg_en vm vsl sleep_switches

iextra vm vsl dc {iload}

cvmp  vm_pin  VSS 20p  $ test pad
cvslp vsl_pin VSS 20p  $ test pad

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The analyses run in the order op1, ac1 to ac4, and the vectors are named by
* those plots.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), where Tv = -v(rail)/v(sense) under voltage
* injection and Ti is the ratio of the currents into the rail side and into
* the sense side under current injection.
.control
save v(vm) v(vsl) v(sense_vm) v(sense_vsl) i(vinj_f) i(vinj_h)
+    v(xreg.xfooter.gp) v(xreg.xheader.gp) v(VDD)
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
