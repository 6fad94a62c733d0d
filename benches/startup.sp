Zebret bias start-up from regulator enable
* ------------------------------------------------------------------------------
* startup.sp    Bias start-up time after reg_en
* ------------------------------------------------------------------------------

.include ../spice/regulators.spice

.param trim_sl = 8
.param trim_vm = 8

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd      VDD      0     {vdd}
vss      VSS      0     0
vref     vref_in  0     {vref}
rref     vref_in  VREF  1k

* ------------------------------------------------------------------------------
* Sequence through kit buffers
* ------------------------------------------------------------------------------
* The macro enters SETTLE: reg_en rises at 1 us with the switches closed, and
* the switches open at 3 us as in RETAIN. The rails are read 16 us later,
* because the 20 pF pads hold VM up for up to 10 us after release at 1.98 V,
* until the bleed has drained them through the 100 kohm pin resistors.
ven      en_in    0  pwl(0 0 1u 0 1.1u {vdd})
vswon    swon_in  0  pwl(0 {vdd} 3u {vdd} 3.1u 0)
xbuf_en  en_in    VSS VSS VDD VDD reg_en sky130_fd_sc_hd__buf_2
xbuf_sw  swon_in  VSS VSS VDD VDD sw_on  sky130_fd_sc_hd__buf_2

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
* Regulators, switches and rail load
* ------------------------------------------------------------------------------
xreg VDD VSS VREF reg_en sw_on trim_sl0 trim_sl1 trim_sl2 trim_sl3
+    trim_vm0 trim_vm1 trim_vm2 trim_vm3 vsl vm vsl vm vsl_pin vm_pin regulators

xswitch VDD VSS sw_on reg_en vm vsl sleep_switches

cvm   vm      VSS  1.5p  $ estimated rail load, array and wiring
cvsl  vsl     VSS  1.5p  $ estimated rail load, array and wiring
cvmp  vm_pin  VSS  20p   $ test pad
cvslp vsl_pin VSS  20p   $ test pad

.save v(reg_en) v(vm) v(vsl) v(xreg.xbias.nsrc)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The unit current is read as the drop across the beta multiplier's resistor,
* and start-up is judged against an absolute 45 mV (about 80 % of the least
* drop, at -40 C), so that a reference stuck near zero cannot pass.
.control
tran 2n 20u
meas tran t_enable when v(reg_en)=0.9 rise=1
meas tran t_start when v(xreg.xbias.nsrc)=45m rise=1 from=1u
meas tran drop_final avg v(xreg.xbias.nsrc) from=19u to=20u
meas tran vm_final avg v(vm) from=19u to=20u
meas tran vsl_final avg v(vsl) from=19u to=20u
let start_us = (t_start - t_enable)*1e6
let reference_mv = drop_final*1000
let vm_final_mv = vm_final*1000
let vsl_final_mv = vsl_final*1000
echo "start_us = $&start_us"
echo "reference_mv = $&reference_mv"
echo "vm_final_mv = $&vm_final_mv"
echo "vsl_final_mv = $&vsl_final_mv"
.endc

.end
