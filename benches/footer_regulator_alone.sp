Zebret footer regulator alone, VSL under its bleed load
* ------------------------------------------------------------------------------
* footer_regulator_alone.sp    VSL regulation of the footer leaf
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply  vdd_in   0      {vdd}
rsupply  vdd_in   VDD    10
vss      VSS      0      0
vref     vref_in  0      {vref}
rref     vref_in  VREF   1k

* vref1 at a quarter of VREF, from four equal units
xrv1 VREF  vd1   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv2 vd1   vd2   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv3 vd2   vref1 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv4 vref1 VSS   VSS sky130_fd_pr__res_high_po_0p35 l=20

* ------------------------------------------------------------------------------
* Bias units
* ------------------------------------------------------------------------------
* Each diode takes about one 250 nA unit from a long poly resistor.
xbias_p  vbp  vbp  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias_p vbp  VSS  VSS  sky130_fd_pr__res_high_po_0p35 l=3900
xbias_n  vbn  vbn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias_n VDD  vbn  VSS  sky130_fd_pr__res_high_po_0p35 l=3900

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
ven      en_in    0    pwl(0 0 1u 0 1.1u {vdd})
vsw      sw_in    0    0
xbuf_en  en_in    VSS  VSS VDD VDD reg_en sky130_fd_sc_hd__buf_2
xbuf_sw  sw_in    VSS  VSS VDD VDD sw_on  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Block and its rail
* ------------------------------------------------------------------------------
xdut VDD VSS reg_en sw_on vbn vbp vref1 vsl vsl vsl_pin footer_regulator

* bleed of 400 kohm from the VM target, a divider of VDD at 0.61
xrtop  VDD   vm_target VSS sky130_fd_pr__res_high_po_0p35 l=14
xrbot  vm_target VSS   VSS sky130_fd_pr__res_high_po_0p35 l=22
xbleed vm_target vsl   VSS sky130_fd_pr__res_high_po_0p35 l=398
crail  vsl      VSS    1.5p
cpad   vsl_pin  VSS    20p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vsl) v(vm_target) v(vref1)
tran 10n 40u
meas tran vsl_avg avg v(vsl) from=35u to=40u
let vsl_mv = vsl_avg*1000
echo "vsl_mv = $&vsl_mv"
.endc

.end
