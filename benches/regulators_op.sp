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
* Replica probes
* ------------------------------------------------------------------------------
* Replicas are used because the extraction renumbers the regulators' devices
* (X0, X1, ...), so a device's own vdsat can't be read by name, while its nets
* keep their schematic names. Each replica is a kit device of the same type and
* size as the one it copies (header_regulator.spice, footer_regulator.spice),
* its four terminals driven by ideal voltage-controlled sources from the real
* device's nets, so it draws nothing from the circuit and sits at the same
* bias. Its vdsat is read from the replica (the deck's own instance keeps its
* name) and vds from the real nets. Ports of the loops are named by the nets
* of the level above (xreg.vbn, xreg.vref2, sense_vm, VDD, ...).
* The layout draws the header's xi1, xi2 and xm2 as two 8 um fingers on the
* same four nets; a 16 um replica reads a vdsat within 0.4 mV of a finger's,
* and the higher one. Under mismatch each replica would draw its own sample,
* so the margins are those of runs without mismatch.

* each probe: drain, gate, source and body from the real nets, then the replica
* header
ehdr_t1_d  rhdr_t1_d  0  xreg.xheader.tsw   0  1
ehdr_t1_g  rhdr_t1_g  0  xreg.vbn           0  1
ehdr_t1_s  rhdr_t1_s  0  VSS                0  1
ehdr_t1_b  rhdr_t1_b  0  VSS                0  1
xprobe_hdr_t1 rhdr_t1_d rhdr_t1_g rhdr_t1_s rhdr_t1_b sky130_fd_pr__nfet_01v8
+ w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

ehdr_i1_d  rhdr_i1_d  0  xreg.xheader.nd    0  1
ehdr_i1_g  rhdr_i1_g  0  sense_vm           0  1
ehdr_i1_s  rhdr_i1_s  0  xreg.xheader.tail  0  1
ehdr_i1_b  rhdr_i1_b  0  VSS                0  1
xprobe_hdr_i1 rhdr_i1_d rhdr_i1_g rhdr_i1_s rhdr_i1_b sky130_fd_pr__nfet_01v8
+ w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

ehdr_i2_d  rhdr_i2_d  0  xreg.xheader.gp    0  1
ehdr_i2_g  rhdr_i2_g  0  xreg.vref2         0  1
ehdr_i2_s  rhdr_i2_s  0  xreg.xheader.tail  0  1
ehdr_i2_b  rhdr_i2_b  0  VSS                0  1
xprobe_hdr_i2 rhdr_i2_d rhdr_i2_g rhdr_i2_s rhdr_i2_b sky130_fd_pr__nfet_01v8
+ w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

ehdr_m1_d  rhdr_m1_d  0  xreg.xheader.nd    0  1
ehdr_m1_g  rhdr_m1_g  0  xreg.xheader.nd    0  1
ehdr_m1_s  rhdr_m1_s  0  VDD                0  1
ehdr_m1_b  rhdr_m1_b  0  VDD                0  1
xprobe_hdr_m1 rhdr_m1_d rhdr_m1_g rhdr_m1_s rhdr_m1_b sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

ehdr_m2_d  rhdr_m2_d  0  xreg.xheader.gp    0  1
ehdr_m2_g  rhdr_m2_g  0  xreg.xheader.nd    0  1
ehdr_m2_s  rhdr_m2_s  0  VDD                0  1
ehdr_m2_b  rhdr_m2_b  0  VDD                0  1
xprobe_hdr_m2 rhdr_m2_d rhdr_m2_g rhdr_m2_s rhdr_m2_b sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

ehdr_p1_d  rhdr_p1_d  0  vm                 0  1
ehdr_p1_g  rhdr_p1_g  0  xreg.xheader.gp    0  1
ehdr_p1_s  rhdr_p1_s  0  VDD                0  1
ehdr_p1_b  rhdr_p1_b  0  VDD                0  1
xprobe_hdr_p1 rhdr_p1_d rhdr_p1_g rhdr_p1_s rhdr_p1_b sky130_fd_pr__pfet_01v8
+ w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58

* footer
eftr_t1_d  rftr_t1_d  0  xreg.xfooter.tsw   0  1
eftr_t1_g  rftr_t1_g  0  xreg.vbp           0  1
eftr_t1_s  rftr_t1_s  0  VDD                0  1
eftr_t1_b  rftr_t1_b  0  VDD                0  1
xprobe_ftr_t1 rftr_t1_d rftr_t1_g rftr_t1_s rftr_t1_b sky130_fd_pr__pfet_01v8
+ w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

eftr_i1_d  rftr_i1_d  0  xreg.xfooter.nd    0  1
eftr_i1_g  rftr_i1_g  0  sense_vsl          0  1
eftr_i1_s  rftr_i1_s  0  xreg.xfooter.tail  0  1
eftr_i1_b  rftr_i1_b  0  VDD                0  1
xprobe_ftr_i1 rftr_i1_d rftr_i1_g rftr_i1_s rftr_i1_b sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

eftr_i2_d  rftr_i2_d  0  xreg.xfooter.gp    0  1
eftr_i2_g  rftr_i2_g  0  xreg.vref1         0  1
eftr_i2_s  rftr_i2_s  0  xreg.xfooter.tail  0  1
eftr_i2_b  rftr_i2_b  0  VDD                0  1
xprobe_ftr_i2 rftr_i2_d rftr_i2_g rftr_i2_s rftr_i2_b sky130_fd_pr__pfet_01v8_lvt
+ w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

eftr_m1_d  rftr_m1_d  0  xreg.xfooter.nd    0  1
eftr_m1_g  rftr_m1_g  0  xreg.xfooter.nd    0  1
eftr_m1_s  rftr_m1_s  0  VSS                0  1
eftr_m1_b  rftr_m1_b  0  VSS                0  1
xprobe_ftr_m1 rftr_m1_d rftr_m1_g rftr_m1_s rftr_m1_b sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

eftr_m2_d  rftr_m2_d  0  xreg.xfooter.gp    0  1
eftr_m2_g  rftr_m2_g  0  xreg.xfooter.nd    0  1
eftr_m2_s  rftr_m2_s  0  VSS                0  1
eftr_m2_b  rftr_m2_b  0  VSS                0  1
xprobe_ftr_m2 rftr_m2_d rftr_m2_g rftr_m2_s rftr_m2_b sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

eftr_p1_d  rftr_p1_d  0  vsl                0  1
eftr_p1_g  rftr_p1_g  0  xreg.xfooter.gp    0  1
eftr_p1_s  rftr_p1_s  0  VSS                0  1
eftr_p1_b  rftr_p1_b  0  VSS                0  1
xprobe_ftr_p1 rftr_p1_d rftr_p1_g rftr_p1_s rftr_p1_b sky130_fd_pr__nfet_01v8
+ w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The margins run on the schematic and on the extracted regulators alike. The
* floor that every margin must clear is printed beside them.
.control
* The loops settle from the written array, because an operating point can
* leave its cells at q = qb. The margins are those of the last time point.
option method=gear
tran 0.1u 12u 0 0.5u uic
.endc

.include ../build/spice/array_unresolved.inc

.control
let last = length(v(kelvin)) - 1
let kelvin_k = v(kelvin)[last]
let floor_mv = 1000*(4*1.380649e-23*kelvin_k/1.602177e-19) + 50
echo "floor_mv = $&floor_mv"
let vm_v  = v(vm)[last]
let vsl_v = v(vsl)[last]
echo "vm_v = $&vm_v"
echo "vsl_v = $&vsl_v"

* margin of each device above its saturation voltage: vds from the real nets,
* vdsat from the replica at the last time point
let hdr_t1_margin_mv = 1000*(abs(v(xreg.xheader.tsw)[last] - v(VSS)[last]) - abs(@m.xprobe_hdr_t1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_t1_margin_mv = $&hdr_t1_margin_mv"
let hdr_i1_margin_mv = 1000*(abs(v(xreg.xheader.nd)[last] - v(xreg.xheader.tail)[last]) - abs(@m.xprobe_hdr_i1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_i1_margin_mv = $&hdr_i1_margin_mv"
let hdr_i2_margin_mv = 1000*(abs(v(xreg.xheader.gp)[last] - v(xreg.xheader.tail)[last]) - abs(@m.xprobe_hdr_i2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_i2_margin_mv = $&hdr_i2_margin_mv"
let hdr_m1_margin_mv = 1000*(abs(v(xreg.xheader.nd)[last] - v(VDD)[last]) - abs(@m.xprobe_hdr_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "hdr_m1_margin_mv = $&hdr_m1_margin_mv"
let hdr_m2_margin_mv = 1000*(abs(v(xreg.xheader.gp)[last] - v(VDD)[last]) - abs(@m.xprobe_hdr_m2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "hdr_m2_margin_mv = $&hdr_m2_margin_mv"
let hdr_p1_margin_mv = 1000*(abs(v(vm)[last] - v(VDD)[last]) - abs(@m.xprobe_hdr_p1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "hdr_p1_margin_mv = $&hdr_p1_margin_mv"
let ftr_t1_margin_mv = 1000*(abs(v(xreg.xfooter.tsw)[last] - v(VDD)[last]) - abs(@m.xprobe_ftr_t1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ftr_t1_margin_mv = $&ftr_t1_margin_mv"
let ftr_i1_margin_mv = 1000*(abs(v(xreg.xfooter.nd)[last] - v(xreg.xfooter.tail)[last]) - abs(@m.xprobe_ftr_i1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i1_margin_mv = $&ftr_i1_margin_mv"
let ftr_i2_margin_mv = 1000*(abs(v(xreg.xfooter.gp)[last] - v(xreg.xfooter.tail)[last]) - abs(@m.xprobe_ftr_i2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i2_margin_mv = $&ftr_i2_margin_mv"
let ftr_m1_margin_mv = 1000*(abs(v(xreg.xfooter.nd)[last] - v(VSS)[last]) - abs(@m.xprobe_ftr_m1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m1_margin_mv = $&ftr_m1_margin_mv"
let ftr_m2_margin_mv = 1000*(abs(v(xreg.xfooter.gp)[last] - v(VSS)[last]) - abs(@m.xprobe_ftr_m2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m2_margin_mv = $&ftr_m2_margin_mv"
let ftr_p1_margin_mv = 1000*(abs(v(vsl)[last] - v(VSS)[last]) - abs(@m.xprobe_ftr_p1.msky130_fd_pr__nfet_01v8[vdsat]))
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
