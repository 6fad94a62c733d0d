Zebret header regulator alone, VM under its bleed load
* ------------------------------------------------------------------------------
* header_regulator_alone.sp    VM regulation of the header leaf
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply  vdd_in   0      {vdd}
rsupply  vdd_in   VDD    10
vss      VSS      0      0
vref     vref_in  0      {vref}
rref     vref_in  VREF   1k

* vref2 at eleven twelfths of VREF, from twelve equal units
xrv1  VREF  vref2 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv2  vref2 vd2   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv3  vd2   vd3   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv4  vd3   vd4   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv5  vd4   vd5   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv6  vd5   vd6   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv7  vd6   vd7   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv8  vd7   vd8   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv9  vd8   vd9   VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv10 vd9   vd10  VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv11 vd10  vd11  VSS sky130_fd_pr__res_high_po_0p35 l=20
xrv12 vd11  VSS   VSS sky130_fd_pr__res_high_po_0p35 l=20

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
xdut VDD VSS reg_en sw_on vbn vbp vref2 vm vm vm_pin header_regulator

* bleed of 400 kohm to the VSL target, a divider of VDD at one sixth
xrtop  VDD        vsl_target VSS sky130_fd_pr__res_high_po_0p35 l=25
xrbot  vsl_target VSS        VSS sky130_fd_pr__res_high_po_0p35 l=5
xbleed vm         vsl_target VSS sky130_fd_pr__res_high_po_0p35 l=398
crail  vm      VSS    1.5p
cpad   vm_pin  VSS    20p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vm) v(vsl_target) v(vref2)
tran 10n 40u
meas tran vm_avg avg v(vm) from=35u to=40u
let vm_mv = vm_avg*1000
echo "vm_mv = $&vm_mv"
.endc

.end
