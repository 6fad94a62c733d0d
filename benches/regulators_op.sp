Zebret regulator headroom at the operating point
* ------------------------------------------------------------------------------
* regulators_op.sp    Saturation margins of the loop devices
* ------------------------------------------------------------------------------

.include ../spice/regulators.spice
.include ../spice/bitcell_array.spice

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

* temperature in kelvin, for the margin floor
bkelvin kelvin 0 v = temper + 273.15

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Margins are read from the device models through the kit wrappers, so this
* testbench needs the schematic netlist (signoff sim --schematic once the
* regulators are drawn). The floor that every margin must clear is printed
* beside them.
.control
op
let floor_mv = 1000*(4*1.380649e-23*v(kelvin)/1.602177e-19) + 50
echo "floor_mv = $&floor_mv"
let vm_v  = v(vm)
let vsl_v = v(vsl)
echo "vm_v = $&vm_v"
echo "vsl_v = $&vsl_v"

* header loop
let hdr_t1_margin_mv = 1000*(abs(@m.xreg.xheader.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreg.xheader.xt1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_t1_margin_mv = $&hdr_t1_margin_mv"
let hdr_i1_margin_mv = 1000*(abs(@m.xreg.xheader.xi1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreg.xheader.xi1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_i1_margin_mv = $&hdr_i1_margin_mv"
let hdr_i2_margin_mv = 1000*(abs(@m.xreg.xheader.xi2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreg.xheader.xi2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_i2_margin_mv = $&hdr_i2_margin_mv"
let hdr_m1_margin_mv = 1000*(abs(@m.xreg.xheader.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xheader.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "hdr_m1_margin_mv = $&hdr_m1_margin_mv"
let hdr_m2_margin_mv = 1000*(abs(@m.xreg.xheader.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xheader.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "hdr_m2_margin_mv = $&hdr_m2_margin_mv"
let hdr_p1_margin_mv = 1000*(abs(@m.xreg.xheader.xp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreg.xheader.xp1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "hdr_p1_margin_mv = $&hdr_p1_margin_mv"

* footer loop
let ftr_t1_margin_mv = 1000*(abs(@m.xreg.xfooter.xt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreg.xfooter.xt1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ftr_t1_margin_mv = $&ftr_t1_margin_mv"
let ftr_i1_margin_mv = 1000*(abs(@m.xreg.xfooter.xi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i1_margin_mv = $&ftr_i1_margin_mv"
let ftr_i2_margin_mv = 1000*(abs(@m.xreg.xfooter.xi2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xi2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i2_margin_mv = $&ftr_i2_margin_mv"
let ftr_m1_margin_mv = 1000*(abs(@m.xreg.xfooter.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m1_margin_mv = $&ftr_m1_margin_mv"
let ftr_m2_margin_mv = 1000*(abs(@m.xreg.xfooter.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m2_margin_mv = $&ftr_m2_margin_mv"
let ftr_p1_margin_mv = 1000*(abs(@m.xreg.xfooter.xp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreg.xfooter.xp1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ftr_p1_margin_mv = $&ftr_p1_margin_mv"
.endc

.end
