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
vdd      VDD      0  {vdd}
vref     vref_in  0  {vref}
rref     vref_in  VREF  1k

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
ven      en_in    0  pwl(0 0 1u 0 1.1u {vdd})
eswon    swon_in  0  VSS 0 1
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

vss VSS 0 0

* ------------------------------------------------------------------------------
* Regulators and rail load
* ------------------------------------------------------------------------------
xreg VDD VSS VREF reg_en sw_on trim_sl0 trim_sl1 trim_sl2 trim_sl3
+    trim_vm0 trim_vm1 trim_vm2 trim_vm3 vsl vm vsl vm vsl_pin vm_pin regulators

* bleed, 4 x 100 kohm as in the array
xbleed1 vm     bleed1 VSS sky130_fd_pr__res_high_po_0p35 l=99.54
xbleed2 bleed1 bleed2 VSS sky130_fd_pr__res_high_po_0p35 l=99.54
xbleed3 bleed2 bleed3 VSS sky130_fd_pr__res_high_po_0p35 l=99.54
xbleed4 bleed3 vsl    VSS sky130_fd_pr__res_high_po_0p35 l=99.54

cvm   vm      VSS  1.5p  $ estimated rail load, array and wiring
cvsl  vsl     VSS  1.5p  $ estimated rail load, array and wiring

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The bias current is read as the drop across the beta multiplier's resistor,
* which carries one unit current.
.control
save v(xreg.xbias.nsrc) v(reg_en) v(vm) v(vsl)
tran 2n 6u
meas tran ibias_final avg v(xreg.xbias.nsrc) from=5u to=6u
meas tran t_enable when v(reg_en)=0.9 rise=1
let threshold = 0.9*ibias_final
meas tran t_start when v(xreg.xbias.nsrc)=threshold rise=1
let start_us = (t_start - t_enable)*1e6
meas tran vm_final avg v(vm) from=5u to=6u
meas tran vsl_final avg v(vsl) from=5u to=6u
echo "start_us = $&start_us"
.endc

.end
