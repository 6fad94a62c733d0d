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

* One replica subcircuit for each device type: four ideal buffers from the
* real device's nets, then the kit device with the drawn layout's diffusion
* (0.29 um long on each side).
.subckt probe_nfet_01v8 d g s b w=1 l=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xr rd rg rs rb sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w}
+ pd={2*w + 0.58} ps={2*w + 0.58}
.ends

.subckt probe_pfet_01v8_lvt d g s b w=1 l=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xr rd rg rs rb sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w}
+ pd={2*w + 0.58} ps={2*w + 0.58}
.ends

.subckt probe_pfet_01v8 d g s b w=1 l=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xr rd rg rs rb sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w}
+ pd={2*w + 0.58} ps={2*w + 0.58}
.ends

.subckt probe_nfet_01v8_lvt d g s b w=1 l=1
ed rd 0 d 0 1
eg rg 0 g 0 1
es rs 0 s 0 1
eb rb 0 b 0 1
xr rd rg rs rb sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w}
+ pd={2*w + 0.58} ps={2*w + 0.58}
.ends

* probe           drain             gate              source            body type           size
* header
xprobe_hdr_t1  xreg.xheader.tsw  xreg.vbn          VSS               VSS  probe_nfet_01v8     w=2 l=2
xprobe_hdr_i1  xreg.xheader.nd   sense_vm          xreg.xheader.tail VSS  probe_nfet_01v8     w=16 l=1
xprobe_hdr_i2  xreg.xheader.gp   xreg.vref2        xreg.xheader.tail VSS  probe_nfet_01v8     w=16 l=1
xprobe_hdr_m1  xreg.xheader.nd   xreg.xheader.nd   VDD               VDD  probe_pfet_01v8_lvt w=16 l=4
xprobe_hdr_m2  xreg.xheader.gp   xreg.xheader.nd   VDD               VDD  probe_pfet_01v8_lvt w=16 l=4
xprobe_hdr_p1  vm                xreg.xheader.gp   VDD               VDD  probe_pfet_01v8     w=4.5 l=0.25

* footer
xprobe_ftr_t1  xreg.xfooter.tsw  xreg.vbp          VDD               VDD  probe_pfet_01v8     w=2 l=2
xprobe_ftr_i1  xreg.xfooter.nd   sense_vsl         xreg.xfooter.tail VDD  probe_pfet_01v8_lvt w=1 l=8
xprobe_ftr_i2  xreg.xfooter.gp   xreg.vref1        xreg.xfooter.tail VDD  probe_pfet_01v8_lvt w=1 l=8
xprobe_ftr_m1  xreg.xfooter.nd   xreg.xfooter.nd   VSS               VSS  probe_nfet_01v8_lvt w=2 l=4
xprobe_ftr_m2  xreg.xfooter.gp   xreg.xfooter.nd   VSS               VSS  probe_nfet_01v8_lvt w=2 l=4
xprobe_ftr_p1  vsl               xreg.xfooter.gp   VSS               VSS  probe_nfet_01v8     w=4 l=0.15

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
let hdr_t1_margin_mv = 1000*(abs(v(xreg.xheader.tsw)[last] - v(VSS)[last]) - abs(@m.xprobe_hdr_t1.xr.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_t1_margin_mv = $&hdr_t1_margin_mv"
let hdr_i1_margin_mv = 1000*(abs(v(xreg.xheader.nd)[last] - v(xreg.xheader.tail)[last]) - abs(@m.xprobe_hdr_i1.xr.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_i1_margin_mv = $&hdr_i1_margin_mv"
let hdr_i2_margin_mv = 1000*(abs(v(xreg.xheader.gp)[last] - v(xreg.xheader.tail)[last]) - abs(@m.xprobe_hdr_i2.xr.msky130_fd_pr__nfet_01v8[vdsat]))
echo "hdr_i2_margin_mv = $&hdr_i2_margin_mv"
let hdr_m1_margin_mv = 1000*(abs(v(xreg.xheader.nd)[last] - v(VDD)[last]) - abs(@m.xprobe_hdr_m1.xr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "hdr_m1_margin_mv = $&hdr_m1_margin_mv"
let hdr_m2_margin_mv = 1000*(abs(v(xreg.xheader.gp)[last] - v(VDD)[last]) - abs(@m.xprobe_hdr_m2.xr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "hdr_m2_margin_mv = $&hdr_m2_margin_mv"
let hdr_p1_margin_mv = 1000*(abs(v(vm)[last] - v(VDD)[last]) - abs(@m.xprobe_hdr_p1.xr.msky130_fd_pr__pfet_01v8[vdsat]))
echo "hdr_p1_margin_mv = $&hdr_p1_margin_mv"
let ftr_t1_margin_mv = 1000*(abs(v(xreg.xfooter.tsw)[last] - v(VDD)[last]) - abs(@m.xprobe_ftr_t1.xr.msky130_fd_pr__pfet_01v8[vdsat]))
echo "ftr_t1_margin_mv = $&ftr_t1_margin_mv"
let ftr_i1_margin_mv = 1000*(abs(v(xreg.xfooter.nd)[last] - v(xreg.xfooter.tail)[last]) - abs(@m.xprobe_ftr_i1.xr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i1_margin_mv = $&ftr_i1_margin_mv"
let ftr_i2_margin_mv = 1000*(abs(v(xreg.xfooter.gp)[last] - v(xreg.xfooter.tail)[last]) - abs(@m.xprobe_ftr_i2.xr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "ftr_i2_margin_mv = $&ftr_i2_margin_mv"
let ftr_m1_margin_mv = 1000*(abs(v(xreg.xfooter.nd)[last] - v(VSS)[last]) - abs(@m.xprobe_ftr_m1.xr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m1_margin_mv = $&ftr_m1_margin_mv"
let ftr_m2_margin_mv = 1000*(abs(v(xreg.xfooter.gp)[last] - v(VSS)[last]) - abs(@m.xprobe_ftr_m2.xr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "ftr_m2_margin_mv = $&ftr_m2_margin_mv"
let ftr_p1_margin_mv = 1000*(abs(v(vsl)[last] - v(VSS)[last]) - abs(@m.xprobe_ftr_p1.xr.msky130_fd_pr__nfet_01v8[vdsat]))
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
