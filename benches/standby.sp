Zebret standby against retention current
* ------------------------------------------------------------------------------
* standby.sp    Supply current by block, standby and retention
* ------------------------------------------------------------------------------

.include ../spice/array.spice

* mode 1 sleeps into RETAIN, mode 0 holds SLEEP low at full rails
* clock 1 runs CLK at 10 MHz throughout, clock 0 stops it at 3 us
.param mode  = 1
.param clock = 0
.param vref  = 1.2
.param tr    = 200p

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* SLEEP rises at 320 ns and RETAIN is reached near 2.3 us. The clock stops at
* 3 us when clock = 0, and the currents are averaged over 5 to 7 us.
.param tsleep = 320n
.param tstop  = 3u
.param tfrom  = 5u
.param tto    = 7u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The macro is opened one level, so that every block draws through its own
* meter. The drivers have a supply of their own.
vsupply    vdd_src  0        {vdd}
rsupply    vdd_src  VDD      0.5
cdecap     VDD      0        100p
vdrivers   VIO      0        {vdd}
vreference vref_src 0        {vref}
rreference vref_src VREF     1k

vi_seq     VDD      vdd_seq     0
vi_bias    VDD      vdd_bias    0
vi_ladder  VDD      vdd_ladder  0
vi_footer  VDD      vdd_footer  0
vi_header  VDD      vdd_header  0
vi_array   VDD      vdd_array   0
vi_vm      vm_rail  vm_array    0
vi_vsl     vsl_array vsl_rail   0

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
vclock   clk_src 0 pulse(0 {vdd} 50n {tr} {tr} {50n - tr} 100n)
vclocken clk_en  0 pwl(0 {vdd} {tstop} {vdd} {tstop + tr} {clock * vdd})
xclkgate clk_src clk_en 0 0 VIO VIO clk_gated sky130_fd_sc_hd__and2_1
xclkbuf  clk_gated 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_1
vreset   rst_src 0 pwl(0 0 120n 0 {120n + tr} {vdd})
xrstbuf  rst_src 0 0 VIO VIO RST_N sky130_fd_sc_hd__buf_1
vsleep   sleep_src 0 pwl(0 0 {tsleep} 0 {tsleep + tr} {mode * vdd})
xslpbuf  sleep_src 0 0 VIO VIO SLEEP sky130_fd_sc_hd__buf_1

* access pins driven low, trim code 8 on both rails
xtie 0 0 VIO VIO tie_hi tie_lo sky130_fd_sc_hd__conb_1

* ------------------------------------------------------------------------------
* Macro, one level down
* ------------------------------------------------------------------------------
* Same blocks and nets as the zebret subcircuit.
xsequencer vdd_seq 0 CLK RST_N SLEEP iso reg_en sw_on READY sleep_sequencer

xbias   vdd_bias 0 reg_en vbn vbp bias_generator
xladder vdd_ladder 0 VREF tie_lo tie_lo tie_lo tie_hi tie_lo tie_lo tie_lo tie_hi
+       vref1 vref2 trim_ladder
xfooter vdd_footer 0 reg_en sw_on vbn vbp vref1 vsl_rail vsl_rail VSL footer_regulator
xheader vdd_header 0 reg_en sw_on vbn vbp vref2 vm_rail  vm_rail  VM  header_regulator

xarray vdd_array 0 CLK tie_lo tie_lo iso sw_on reg_en tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ vm_array vsl_array array

xq0load  Q0  0 0 VIO VIO q0_out  sky130_fd_sc_hd__buf_1
xq1load  Q1  0 0 VIO VIO q1_out  sky130_fd_sc_hd__buf_1
xq2load  Q2  0 0 VIO VIO q2_out  sky130_fd_sc_hd__buf_1
xq3load  Q3  0 0 VIO VIO q3_out  sky130_fd_sc_hd__buf_1
xq4load  Q4  0 0 VIO VIO q4_out  sky130_fd_sc_hd__buf_1
xq5load  Q5  0 0 VIO VIO q5_out  sky130_fd_sc_hd__buf_1
xq6load  Q6  0 0 VIO VIO q6_out  sky130_fd_sc_hd__buf_1
xq7load  Q7  0 0 VIO VIO q7_out  sky130_fd_sc_hd__buf_1
xq8load  Q8  0 0 VIO VIO q8_out  sky130_fd_sc_hd__buf_1
xq9load  Q9  0 0 VIO VIO q9_out  sky130_fd_sc_hd__buf_1
xq10load Q10 0 0 VIO VIO q10_out sky130_fd_sc_hd__buf_1
xq11load Q11 0 0 VIO VIO q11_out sky130_fd_sc_hd__buf_1
xq12load Q12 0 0 VIO VIO q12_out sky130_fd_sc_hd__buf_1
xq13load Q13 0 0 VIO VIO q13_out sky130_fd_sc_hd__buf_1
xq14load Q14 0 0 VIO VIO q14_out sky130_fd_sc_hd__buf_1
xq15load Q15 0 0 VIO VIO q15_out sky130_fd_sc_hd__buf_1

* pins of the trim multiplexer beyond VM and VSL
cvmpin  VM  0 5p
cvslpin VSL 0 5p

.csparam tfrom_at = {tfrom}
.csparam tto_at   = {tto}

.save v(VDD) v(vm_rail) v(vsl_rail) i(vsupply) i(vreference)
+ i(vi_seq) i(vi_bias) i(vi_ladder) i(vi_footer) i(vi_header) i(vi_array) i(vi_vm) i(vi_vsl)
+ @r.xarray.xswitches.xbleed0.x0.rbody[i]

.tran 2n 7u

.control
run

* ------------------------------------------------------------------------------
* Totals
* ------------------------------------------------------------------------------
meas tran ivdd  avg i(vsupply)    from=$&tfrom_at to=$&tto_at
meas tran ivref avg i(vreference) from=$&tfrom_at to=$&tto_at
let ivdd_ua  = -ivdd * 1e6
let ivref_ua = -ivref * 1e6
let idd_ua   = ivdd_ua + ivref_ua

* ------------------------------------------------------------------------------
* Split by block
* ------------------------------------------------------------------------------
* The header's meter carries its own bias and the whole VM rail current, so the
* rail current into the array is taken off it. The bleed sits inside the array
* and is read from its first resistor.
meas tran iseq    avg i(vi_seq)    from=$&tfrom_at to=$&tto_at
meas tran ibias   avg i(vi_bias)   from=$&tfrom_at to=$&tto_at
meas tran iladder avg i(vi_ladder) from=$&tfrom_at to=$&tto_at
meas tran ifooter avg i(vi_footer) from=$&tfrom_at to=$&tto_at
meas tran iheader avg i(vi_header) from=$&tfrom_at to=$&tto_at
meas tran iarray  avg i(vi_array)  from=$&tfrom_at to=$&tto_at
meas tran ivm     avg i(vi_vm)     from=$&tfrom_at to=$&tto_at
meas tran ibleed  avg @r.xarray.xswitches.xbleed0.x0.rbody[i] from=$&tfrom_at to=$&tto_at
let sequencer_ua  = iseq * 1e6
let bias_ua       = ibias * 1e6
let ladder_vdd_ua = iladder * 1e6
let ladder_vref_ua = ivref_ua
let footer_ota_ua = ifooter * 1e6
let header_ota_ua = (iheader - ivm) * 1e6
let bleed_ua      = abs(ibleed) * 1e6
let cells_ua      = (ivm - abs(ibleed)) * 1e6
let periphery_ua  = iarray * 1e6

* ------------------------------------------------------------------------------
* Rails while measured
* ------------------------------------------------------------------------------
meas tran vm_avg  avg v(vm_rail)  from=$&tfrom_at to=$&tto_at
meas tran vsl_avg avg v(vsl_rail) from=$&tfrom_at to=$&tto_at
let bias_mv = (vm_avg - vsl_avg) * 1000
print idd_ua ivdd_ua ivref_ua bias_mv
print sequencer_ua bias_ua ladder_vdd_ua ladder_vref_ua footer_ota_ua header_ota_ua
print bleed_ua cells_ua periphery_ua
.endc

.end
