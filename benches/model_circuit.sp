* ------------------------------------------------------------------------------
* model_circuit.sp    Regulators, array and switches for the model bench
* ------------------------------------------------------------------------------
* The model bench loads this circuit with the corner's header and cells, and
* replaces the PWL sources vswon and vregen with its own timeline. The circuit
* starts in sleep from the written array, as the trim circuit does.

.include ../spice/regulators.spice
.include ../spice/bitcell_array.spice
.include ../build/spice/array_written.inc

* ------------------------------------------------------------------------------
* Supply, reference and controls
* ------------------------------------------------------------------------------
vbench   VDD      0     {vdd}
vss      VSS      0     0
vref     vref_in  0     {vref}
rref     vref_in  VREF  1k

vregen   regen_lvl 0    pwl(0 1 1 1)
vswon    swon_lvl  0    pwl(0 0 1 0)
bregen   en_in     0    v = v(VDD) * v(regen_lvl)
bswon    swon_in   0    v = v(VDD) * v(swon_lvl)
ewl      wl_in     0    VDD 0 0
epchg    pchg_in   0    VDD 0 0
xbuf_en   en_in    VSS VSS VDD VDD reg_en  sky130_fd_sc_hd__buf_2
xbuf_sw   swon_in  VSS VSS VDD VDD sw_on   sky130_fd_sc_hd__buf_2
xbuf_wl   wl_in    VSS VSS VDD VDD wl      sky130_fd_sc_hd__buf_2
xbuf_pchg pchg_in  VSS VSS VDD VDD pchg_b  sky130_fd_sc_hd__buf_2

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
* Regulators, array, switches and load
* ------------------------------------------------------------------------------
xreg VDD VSS VREF reg_en sw_on trim_sl0 trim_sl1 trim_sl2 trim_sl3
+    trim_vm0 trim_vm1 trim_vm2 trim_vm3 vsl vm vsl vm vsl_pin vm_pin regulators

xarray VDD VSS pchg_b
+      wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+      blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+      vm vsl bitcell_array

xswitch VDD VSS sw_on reg_en vm vsl sleep_switches

cvmp  vm_pin  VSS 20p  $ test pad
cvslp vsl_pin VSS 20p  $ test pad

* Rails, pins, bias and bitlines start near their working values, so that a
* transient from the written state settles in a few microseconds without
* kicking the weaker cells toward their metastable point.
.ic      v(vm)=1.1 v(vsl)=0.3 v(vm_pin)=1.1 v(vsl_pin)=0.3
.ic      v(reg_en)={vdd} v(pchg_b)=0 v(xreg.vbn)=0.55 v(xreg.vbp)={vdd - 0.65}
.ic      v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd} v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd} v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.ic      v(xreg.xheader.gp)={vdd - 0.75} v(xreg.xheader.cz)={vdd - 0.75} v(xreg.xheader.nd)={vdd - 0.5}
.ic      v(xreg.xheader.tail)=0.49 v(xreg.xfooter.gp)=0.5 v(xreg.xfooter.cz)=0.5
.ic      v(xreg.xfooter.nd)=0.42 v(xreg.xfooter.tail)=1.04
.ic      v(VDD)={vdd} v(en_in)={vdd} v(VREF)={vref} v(vref_in)={vref} v(xreg.vref1)=0.3 v(xreg.vref2)=1.1
.ic      v(xbuf_sw.a_27_47#)={vdd} v(sw_on)=0 v(xswitch.sw_on_b)={vdd} v(xswitch.foot_g)=0
.ic      v(xbuf_wl.a_27_47#)={vdd} v(wl)=0 v(xbuf_pchg.a_27_47#)={vdd}
.nodeset v(vm)=1.1 v(vsl)=0.3 v(vm_pin)=1.1 v(vsl_pin)=0.3
