Zebret trim ladder, VREF current off and on and tap settling after reg_en
* ------------------------------------------------------------------------------
* trim_ladder_enable.sp    Ladder disable current and tap settling
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply  vdd_in   0     {vdd}
rsupply  vdd_in   VDD   10
vss      VSS      0     0
vref     vref_in  0     {vref}
rref     vref_in  VREF  1k

* ------------------------------------------------------------------------------
* Enable through a kit buffer, code 8 on both trees
* ------------------------------------------------------------------------------
ven      en_in    0     pwl(0 0 2u 0 2.0002u {vdd})
xbuf_en  en_in VSS VSS VDD VDD reg_en sky130_fd_sc_hd__buf_2
xdut VDD VSS VREF reg_en VSS VSS VSS VDD VSS VSS VSS VDD vref1 vref2 trim_ladder

xota_1 ota_1 vref1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_2 ota_2 vref2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rota_1 VDD ota_1 100k
rota_2 ota_2 VSS 100k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* reg_en rises at 2 us. A tap counts as settled once it stays within 1 mV, a
* fifth of the trim step, of its value 10 us later.
.control
set num_threads=1
save v(vref1) v(vref2) v(reg_en) i(vref)
tran 2n 12u 0 10n
meas tran iref_off avg i(vref) from=1.5u to=2u
meas tran iref_on  avg i(vref) from=11u to=12u
meas tran vref1_end find v(vref1) at=12u
meas tran vref2_end find v(vref2) at=12u
meas tran en_rise when v(reg_en)=0.8 rise=1
let error_1 = abs(v(vref1) - vref1_end)
let error_2 = abs(v(vref2) - vref2_end)
meas tran settle_1 when error_1=1m fall=last
meas tran settle_2 when error_2=1m fall=last
let vref_off_na = abs(iref_off)*1e9
let vref_on_ua  = abs(iref_on)*1e6
let tap_settle_ns = (max(settle_1, settle_2) - en_rise)*1e9
let vref1_mv = vref1_end*1000
let vref2_mv = vref2_end*1000
echo "vref_off_na = $&vref_off_na"
echo "vref_on_ua = $&vref_on_ua"
echo "tap_settle_ns = $&tap_settle_ns"
echo "vref1_mv = $&vref1_mv"
echo "vref2_mv = $&vref2_mv"
.endc

.end
