Zebret trim ladder alone, tap voltages at three codes
* ------------------------------------------------------------------------------
* trim_ladder_alone.sp    Trim ladder taps against their ratios of VREF
* ------------------------------------------------------------------------------

.param code = 0

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply  vdd_in   0     {vdd}
rsupply  vdd_in   VDD   10
vss      VSS      0     0
vref     vref_in  0     {vref}
rref     vref_in  VREF  1k

* ------------------------------------------------------------------------------
* Trim codes through kit buffers, the same code on both trees
* ------------------------------------------------------------------------------
eb0 b0_in 0 VDD 0 {floor(code/1) - 2*floor(code/2)}
eb1 b1_in 0 VDD 0 {floor(code/2) - 2*floor(code/4)}
eb2 b2_in 0 VDD 0 {floor(code/4) - 2*floor(code/8)}
eb3 b3_in 0 VDD 0 {floor(code/8) - 2*floor(code/16)}
xbuf0 b0_in VSS VSS VDD VDD bit0 sky130_fd_sc_hd__buf_2
xbuf1 b1_in VSS VSS VDD VDD bit1 sky130_fd_sc_hd__buf_2
xbuf2 b2_in VSS VSS VDD VDD bit2 sky130_fd_sc_hd__buf_2
xbuf3 b3_in VSS VSS VDD VDD bit3 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Block, loaded by the OTA input pairs' gates
* ------------------------------------------------------------------------------
xdut VDD VSS VREF bit0 bit1 bit2 bit3 bit0 bit1 bit2 bit3 vref1 vref2 trim_ladder

xota_1 ota_1 vref1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota_2 ota_2 vref2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rota_1 VDD ota_1 100k
rota_2 ota_2 VSS 100k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* vref1 is tap 52 + code and vref2 tap 212 + code of 240, measured against
* VREF at the pin.
.control
set num_threads=1
op
alterparam code = 8
reset
op
alterparam code = 15
reset
op
let vref1_code0_mv  = op1.vref1*1000
let vref1_code8_mv  = op2.vref1*1000
let vref1_code15_mv = op3.vref1*1000
let vref2_code0_mv  = op1.vref2*1000
let vref2_code8_mv  = op2.vref2*1000
let vref2_code15_mv = op3.vref2*1000
let error_1 = abs(op1.vref1 - op1.vref*52/240)
let error_2 = abs(op2.vref1 - op2.vref*60/240)
let error_3 = abs(op3.vref1 - op3.vref*67/240)
let error_4 = abs(op1.vref2 - op1.vref*212/240)
let error_5 = abs(op2.vref2 - op2.vref*220/240)
let error_6 = abs(op3.vref2 - op3.vref*227/240)
let worst = max(max(max(error_1, error_2), max(error_3, error_4)), max(error_5, error_6))
let tap_error_uv = worst*1e6
echo "vref1_code0_mv = $&vref1_code0_mv"
echo "vref1_code8_mv = $&vref1_code8_mv"
echo "vref1_code15_mv = $&vref1_code15_mv"
echo "vref2_code0_mv = $&vref2_code0_mv"
echo "vref2_code8_mv = $&vref2_code8_mv"
echo "vref2_code15_mv = $&vref2_code15_mv"
echo "tap_error_uv = $&tap_error_uv"
.endc

.end
