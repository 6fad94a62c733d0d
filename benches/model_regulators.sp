* ------------------------------------------------------------------------------
* model_regulators.sp    Regulators and bleed in sleep for the model bench
* ------------------------------------------------------------------------------
* The model bench takes the rails' code steps, line and supply ripple from
* operating points of this circuit, and alters vbench, vtrim_sl, vtrim_vm and
* iload in place. The array is left out, because an operating point of the
* array can settle its cells at q = qb. Its leakage is far below the bleed, and
* its rail capacitance would only filter the ripple, so the ripple gain found
* here is the larger one. The model bench checks the center against the
* array's own transient.

.include ../spice/regulators.spice

vbench   VDD      0     {vdd} ac 0
vss      VSS      0     0
vref     vref_in  0     {vref}
rref     vref_in  VREF  1k

xtie     VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1
xbuf_en  tie_hi  VSS VSS VDD VDD reg_en  sky130_fd_sc_hd__buf_2
xbuf_sw  tie_lo  VSS VSS VDD VDD sw_on   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------
vtrim_sl code_sl 0 8
vtrim_vm code_vm 0 8
bsl0 sl0_in 0 v = v(VDD) * (floor(v(code_sl)/1) - 2*floor(v(code_sl)/2))
bsl1 sl1_in 0 v = v(VDD) * (floor(v(code_sl)/2) - 2*floor(v(code_sl)/4))
bsl2 sl2_in 0 v = v(VDD) * (floor(v(code_sl)/4) - 2*floor(v(code_sl)/8))
bsl3 sl3_in 0 v = v(VDD) * (floor(v(code_sl)/8) - 2*floor(v(code_sl)/16))
bvm0 vm0_in 0 v = v(VDD) * (floor(v(code_vm)/1) - 2*floor(v(code_vm)/2))
bvm1 vm1_in 0 v = v(VDD) * (floor(v(code_vm)/2) - 2*floor(v(code_vm)/4))
bvm2 vm2_in 0 v = v(VDD) * (floor(v(code_vm)/4) - 2*floor(v(code_vm)/8))
bvm3 vm3_in 0 v = v(VDD) * (floor(v(code_vm)/8) - 2*floor(v(code_vm)/16))
xbuf_sl0 sl0_in VSS VSS VDD VDD trim_sl0 sky130_fd_sc_hd__buf_2
xbuf_sl1 sl1_in VSS VSS VDD VDD trim_sl1 sky130_fd_sc_hd__buf_2
xbuf_sl2 sl2_in VSS VSS VDD VDD trim_sl2 sky130_fd_sc_hd__buf_2
xbuf_sl3 sl3_in VSS VSS VDD VDD trim_sl3 sky130_fd_sc_hd__buf_2
xbuf_vm0 vm0_in VSS VSS VDD VDD trim_vm0 sky130_fd_sc_hd__buf_2
xbuf_vm1 vm1_in VSS VSS VDD VDD trim_vm1 sky130_fd_sc_hd__buf_2
xbuf_vm2 vm2_in VSS VSS VDD VDD trim_vm2 sky130_fd_sc_hd__buf_2
xbuf_vm3 vm3_in VSS VSS VDD VDD trim_vm3 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Regulators, bleed and load
* ------------------------------------------------------------------------------
xreg VDD VSS VREF reg_en sw_on trim_sl0 trim_sl1 trim_sl2 trim_sl3
+    trim_vm0 trim_vm1 trim_vm2 trim_vm3 vsl vm vsl vm vsl_pin vm_pin regulators

xswitch VDD VSS sw_on reg_en vm vsl sleep_switches

cvmp  vm_pin  VSS 20p  $ test pad
cvslp vsl_pin VSS 20p  $ test pad

* extra array leakage
iload vm vsl 0

.nodeset v(vm)=1.1 v(vsl)=0.3 v(vm_pin)=1.1 v(vsl_pin)=0.3
