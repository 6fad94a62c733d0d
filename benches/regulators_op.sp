Zebret regulator headroom at the operating point
* ------------------------------------------------------------------------------
* regulators_op.sp    Saturation margins of the loop devices
* ------------------------------------------------------------------------------

.include rails.inc

vdd      VDD       0    {vdd}
vjoin_f  sense_vsl vsl  0
vjoin_h  sense_vm  vm   0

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
* The loops settle from the written array, because an operating point can
* leave its cells at q = qb. The margins are those of the last time point.
option method=gear
tran 0.1u 12u 0 0.5u uic
.endc

.include ../build/spice/array_unresolved.inc

.control
let kelvin_k = v(kelvin)[length(v(kelvin)) - 1]
let floor_mv = 1000*(4*1.380649e-23*kelvin_k/1.602177e-19) + 50
echo "floor_mv = $&floor_mv"
let vm_v  = v(vm)[length(v(vm)) - 1]
let vsl_v = v(vsl)[length(v(vsl)) - 1]
echo "vm_v = $&vm_v"
echo "vsl_v = $&vsl_v"

* margin of each device above its saturation voltage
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
let ftr_t1_margin_mv = 1000*(abs(@m.xreg.xfooter.xt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreg.xfooter.xt1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ftr_t1_margin_mv = $&ftr_t1_margin_mv"
let ftr_i1_margin_mv = 1000*(abs(@m.xreg.xfooter.xi1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xi1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i1_margin_mv = $&ftr_i1_margin_mv"
let ftr_i2_margin_mv = 1000*(abs(@m.xreg.xfooter.xi2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xi2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i2_margin_mv = $&ftr_i2_margin_mv"
let ftr_m1_margin_mv = 1000*(abs(@m.xreg.xfooter.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m1_margin_mv = $&ftr_m1_margin_mv"
let ftr_m2_margin_mv = 1000*(abs(@m.xreg.xfooter.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreg.xfooter.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m2_margin_mv = $&ftr_m2_margin_mv"
let ftr_p1_margin_mv = 1000*(abs(@m.xreg.xfooter.xp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreg.xfooter.xp1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "ftr_p1_margin_mv = $&ftr_p1_margin_mv"

* least margin above the floor
* The mirror diodes xm1 and xm1a are left out, because a diode's margin is its
* threshold and says nothing of headroom.
let least = hdr_t1_margin_mv
let least = least * (hdr_i1_margin_mv ge least) + hdr_i1_margin_mv * (hdr_i1_margin_mv lt least)
let least = least * (hdr_i2_margin_mv ge least) + hdr_i2_margin_mv * (hdr_i2_margin_mv lt least)
let least = least * (hdr_m2_margin_mv ge least) + hdr_m2_margin_mv * (hdr_m2_margin_mv lt least)
let least = least * (hdr_p1_margin_mv ge least) + hdr_p1_margin_mv * (hdr_p1_margin_mv lt least)
let least = least * (ftr_t1_margin_mv ge least) + ftr_t1_margin_mv * (ftr_t1_margin_mv lt least)
let least = least * (ftr_i1_margin_mv ge least) + ftr_i1_margin_mv * (ftr_i1_margin_mv lt least)
let least = least * (ftr_i2_margin_mv ge least) + ftr_i2_margin_mv * (ftr_i2_margin_mv lt least)
let least = least * (ftr_m2_margin_mv ge least) + ftr_m2_margin_mv * (ftr_m2_margin_mv lt least)
let least = least * (ftr_p1_margin_mv ge least) + ftr_p1_margin_mv * (ftr_p1_margin_mv lt least)
let least_margin_mv = least - floor_mv
echo "least_margin_mv = $&least_margin_mv"
.endc

.end
