Zebret retention bench
* ------------------------------------------------------------------------------
* retention.sp    Write, regulated sleep over supply steps, read back
* ------------------------------------------------------------------------------

.include ../spice/zebret.spice

.param pattern = 0
.param vref    = 1.2
.param vio     = 1.8
.param tr      = 200p

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* CLK rises at 50 ns + k * 100 ns. Rows 0 to 15 are written on the edges from
* 250 ns to 1750 ns, and the last write lands on the edge where ISOLATE starts.
* ADDR, D, CE and WE change exactly at falling edges. The clock stops once
* RETAIN is reached, and VDD steps between 1.62 V and 1.98 V with 1 us edges.
* SLEEP falls with the clock stopped, the clock restarts, and rows 0 to 15 are
* read at the corner's vdd on the edges from 14650 ns.
.param tsleep  = 1520n
.param tstop   = 3520n
.param twake   = 13470n
.param trun    = 13520n
.param tsettle = 13440n
.param tread   = 14650n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply vdd_src 0 pwl(0 1.8 4u 1.8 5u 1.98 6u 1.98 7u 1.62 8u 1.62 9u 1.98 10u 1.98
+ 11u 1.62 12u 1.62 13u {vdd})
rsupply vdd_src VDD 0.5
cdecap  VDD 0 100p
vreference vref_src 0 {vref}
rreference vref_src VREF 1k

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
* Free clock in the write and read windows only, so that the sources are quiet
* in sleep and the time step follows the rails there. The second train keeps
* the phase of the first.
vclock   clk_read 0        pulse(0 {vio} 50n      {tr} {tr} {50n - tr} 100n 35)
vclock2  clk_free clk_read pulse(0 {vio} 13550n   {tr} {tr} {50n - tr} 100n 28)
vclocken clk_en   0 pwl(0 {vio} {tstop} {vio} {tstop + tr} 0 {trun} 0 {trun + tr} {vio})
xclkgate clk_free clk_en 0 0 VDD VDD clk_gated sky130_fd_sc_hd__and2_1
xclkbuf  clk_gated 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_1

vreset rst_src 0 pwl(0 0 120n 0 {120n + tr} {vio})
xrstbuf rst_src 0 0 VDD VDD RST_N sky130_fd_sc_hd__buf_1

vsleep sleep_src 0 pwl(0 0 {tsleep} 0 {tsleep + tr} {vio} {twake} {vio} {twake + tr} 0)
xslpbuf sleep_src 0 0 VDD VDD SLEEP sky130_fd_sc_hd__buf_1

vce ce_src 0 pwl(0 0 200n 0 {200n + tr} {vio} 1800n {vio} {1800n + tr} 0
+ {tread - 50n} 0 {tread - 50n + tr} {vio} {tread + 1550n} {vio} {tread + 1550n + tr} 0)
xcebuf ce_src 0 0 VDD VDD CE sky130_fd_sc_hd__buf_1
vwe we_src 0 pwl(0 0 200n 0 {200n + tr} {vio} 1800n {vio} {1800n + tr} 0)
xwebuf we_src 0 0 VDD VDD WE sky130_fd_sc_hd__buf_1

* address counter, one row a cycle, in the write and read windows
va0  a0_write 0        pulse(0 {vio} 300n   {tr} {tr} {100n - tr} 200n  8)
va0r a0_src   a0_write pulse(0 {vio} 14500n {tr} {tr} {100n - tr} 200n  9)
va1  a1_write 0        pulse(0 {vio} 400n   {tr} {tr} {200n - tr} 400n  4)
va1r a1_src   a1_write pulse(0 {vio} 14400n {tr} {tr} {200n - tr} 400n  5)
va2  a2_write 0        pulse(0 {vio} 600n   {tr} {tr} {400n - tr} 800n  2)
va2r a2_src   a2_write pulse(0 {vio} 14200n {tr} {tr} {400n - tr} 800n  3)
va3  a3_write 0        pulse(0 {vio} 1000n  {tr} {tr} {800n - tr} 1600n 1)
va3r a3_src   a3_write pulse(0 {vio} 15400n {tr} {tr} {800n - tr} 1600n 1)
xa0buf a0_src 0 0 VDD VDD A0 sky130_fd_sc_hd__buf_1
xa1buf a1_src 0 0 VDD VDD A1 sky130_fd_sc_hd__buf_1
xa2buf a2_src 0 0 VDD VDD A2 sky130_fd_sc_hd__buf_1
xa3buf a3_src 0 0 VDD VDD A3 sky130_fd_sc_hd__buf_1

* checkerboard data, inverted by pattern = 1
vdeven deven_src 0 pulse({pattern * vio} {(1 - pattern) * vio} 300n {tr} {tr} {100n - tr} 200n 8)
vdodd  dodd_src  0 pulse({(1 - pattern) * vio} {pattern * vio} 300n {tr} {tr} {100n - tr} 200n 8)
xd0buf  deven_src 0 0 VDD VDD D0  sky130_fd_sc_hd__buf_1
xd1buf  dodd_src  0 0 VDD VDD D1  sky130_fd_sc_hd__buf_1
xd2buf  deven_src 0 0 VDD VDD D2  sky130_fd_sc_hd__buf_1
xd3buf  dodd_src  0 0 VDD VDD D3  sky130_fd_sc_hd__buf_1
xd4buf  deven_src 0 0 VDD VDD D4  sky130_fd_sc_hd__buf_1
xd5buf  dodd_src  0 0 VDD VDD D5  sky130_fd_sc_hd__buf_1
xd6buf  deven_src 0 0 VDD VDD D6  sky130_fd_sc_hd__buf_1
xd7buf  dodd_src  0 0 VDD VDD D7  sky130_fd_sc_hd__buf_1
xd8buf  deven_src 0 0 VDD VDD D8  sky130_fd_sc_hd__buf_1
xd9buf  dodd_src  0 0 VDD VDD D9  sky130_fd_sc_hd__buf_1
xd10buf deven_src 0 0 VDD VDD D10 sky130_fd_sc_hd__buf_1
xd11buf dodd_src  0 0 VDD VDD D11 sky130_fd_sc_hd__buf_1
xd12buf deven_src 0 0 VDD VDD D12 sky130_fd_sc_hd__buf_1
xd13buf dodd_src  0 0 VDD VDD D13 sky130_fd_sc_hd__buf_1
xd14buf deven_src 0 0 VDD VDD D14 sky130_fd_sc_hd__buf_1
xd15buf dodd_src  0 0 VDD VDD D15 sky130_fd_sc_hd__buf_1

* trim code 8 on both rails from tie cells
xtiesl 0 0 VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1

* ------------------------------------------------------------------------------
* Macro and output loads
* ------------------------------------------------------------------------------
xdut VDD 0 VREF CLK RST_N SLEEP READY CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ tie_lo tie_lo tie_lo tie_hi tie_lo tie_lo tie_lo tie_hi VM VSL zebret

xq0load  Q0  0 0 VDD VDD q0_out  sky130_fd_sc_hd__buf_1
xq1load  Q1  0 0 VDD VDD q1_out  sky130_fd_sc_hd__buf_1
xq2load  Q2  0 0 VDD VDD q2_out  sky130_fd_sc_hd__buf_1
xq3load  Q3  0 0 VDD VDD q3_out  sky130_fd_sc_hd__buf_1
xq4load  Q4  0 0 VDD VDD q4_out  sky130_fd_sc_hd__buf_1
xq5load  Q5  0 0 VDD VDD q5_out  sky130_fd_sc_hd__buf_1
xq6load  Q6  0 0 VDD VDD q6_out  sky130_fd_sc_hd__buf_1
xq7load  Q7  0 0 VDD VDD q7_out  sky130_fd_sc_hd__buf_1
xq8load  Q8  0 0 VDD VDD q8_out  sky130_fd_sc_hd__buf_1
xq9load  Q9  0 0 VDD VDD q9_out  sky130_fd_sc_hd__buf_1
xq10load Q10 0 0 VDD VDD q10_out sky130_fd_sc_hd__buf_1
xq11load Q11 0 0 VDD VDD q11_out sky130_fd_sc_hd__buf_1
xq12load Q12 0 0 VDD VDD q12_out sky130_fd_sc_hd__buf_1
xq13load Q13 0 0 VDD VDD q13_out sky130_fd_sc_hd__buf_1
xq14load Q14 0 0 VDD VDD q14_out sky130_fd_sc_hd__buf_1
xq15load Q15 0 0 VDD VDD q15_out sky130_fd_sc_hd__buf_1

* pins of the trim multiplexer beyond VM and VSL
cvmpin  VM  0 5p
cvslpin VSL 0 5p

* timeline for the checks below
.csparam pattern_at = {pattern}
.csparam twake_at   = {twake}
.csparam tsettle_at = {tsettle}
.csparam tread_at   = {tread}

.save v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11)
+ v(Q12) v(Q13) v(Q14) v(Q15) v(xdut.vm_rail) v(xdut.vsl_rail) v(xdut.sw_on) v(xdut.iso) v(VDD)

.tran 2n 16300n

.control
run
set wr_singlescale
set wr_vecnames
wrdata rails.txt v(VDD) v(xdut.vm_rail) v(xdut.vsl_rail)

* ------------------------------------------------------------------------------
* Cell bias in sleep
* ------------------------------------------------------------------------------
let bias = v(xdut.vm_rail) - v(xdut.vsl_rail)
meas tran tisolate when v(xdut.iso)=0.9 rise=1
meas tran trelease when v(xdut.sw_on)=0.9 fall=1
meas tran bias_lowest min bias from=$&trelease to=$&twake_at
meas tran bias_before_wake find bias at=$&tsettle_at
let bias_min_mv = bias_lowest * 1000
let isolate_ns = tisolate * 1e9
let release_ns = trelease * 1e9
let bias_settled_mv = bias_before_wake * 1000

* ------------------------------------------------------------------------------
* Cell bias on the supply edges
* ------------------------------------------------------------------------------
* Plateaus are read just before each edge. The falling edges at 6 and 10 us and
* the rising edge at 8 us are each watched for 1.5 us from their start.
meas tran bias_high find bias at=5.95u
meas tran bias_low  find bias at=7.95u
meas tran bias_fall1 min bias from=6u to=7.5u
meas tran bias_fall2 min bias from=10u to=11.5u
meas tran bias_rise  max bias from=8u to=9.5u
let plateau_high_mv = bias_high * 1000
let plateau_low_mv  = bias_low * 1000
let edge_min_mv     = 1000 * (bias_fall1 + bias_fall2 - abs(bias_fall1 - bias_fall2)) / 2
let edge_max_mv     = bias_rise * 1000
let edge_dip_mv     = plateau_high_mv - edge_min_mv
let edge_rise_mv    = edge_max_mv - plateau_low_mv

* ------------------------------------------------------------------------------
* Read-back check
* ------------------------------------------------------------------------------
* Q of row r is sampled 45 ns after the falling edge that fires the sense
* amplifiers. Bit j of row r holds (r + j + pattern) mod 2.
let p = pattern_at
let vhalf = v(VDD)[length(v(VDD)) - 1] / 2
let wrong = 0
let r = 0
while r < 16
  let t = tread_at + 95e-9 + r * 100e-9
  let even = r + p - 2 * floor((r + p) / 2)
  let odd = 1 - even
  meas tran q0s  find v(Q0)  at=$&t
  meas tran q1s  find v(Q1)  at=$&t
  meas tran q2s  find v(Q2)  at=$&t
  meas tran q3s  find v(Q3)  at=$&t
  meas tran q4s  find v(Q4)  at=$&t
  meas tran q5s  find v(Q5)  at=$&t
  meas tran q6s  find v(Q6)  at=$&t
  meas tran q7s  find v(Q7)  at=$&t
  meas tran q8s  find v(Q8)  at=$&t
  meas tran q9s  find v(Q9)  at=$&t
  meas tran q10s find v(Q10) at=$&t
  meas tran q11s find v(Q11) at=$&t
  meas tran q12s find v(Q12) at=$&t
  meas tran q13s find v(Q13) at=$&t
  meas tran q14s find v(Q14) at=$&t
  meas tran q15s find v(Q15) at=$&t
  let wrong = wrong + ((q0s gt vhalf) ne even) + ((q1s gt vhalf) ne odd)
  let wrong = wrong + ((q2s gt vhalf) ne even) + ((q3s gt vhalf) ne odd)
  let wrong = wrong + ((q4s gt vhalf) ne even) + ((q5s gt vhalf) ne odd)
  let wrong = wrong + ((q6s gt vhalf) ne even) + ((q7s gt vhalf) ne odd)
  let wrong = wrong + ((q8s gt vhalf) ne even) + ((q9s gt vhalf) ne odd)
  let wrong = wrong + ((q10s gt vhalf) ne even) + ((q11s gt vhalf) ne odd)
  let wrong = wrong + ((q12s gt vhalf) ne even) + ((q13s gt vhalf) ne odd)
  let wrong = wrong + ((q14s gt vhalf) ne even) + ((q15s gt vhalf) ne odd)
  let r = r + 1
end
let bit_errors = wrong
print bit_errors bias_min_mv bias_settled_mv isolate_ns release_ns
print plateau_high_mv plateau_low_mv edge_min_mv edge_max_mv edge_dip_mv edge_rise_mv
.endc

.end
