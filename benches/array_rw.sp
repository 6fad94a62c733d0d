Array write and read back of a row-keyed pattern at full rails
* ------------------------------------------------------------------------------
* array_rw.sp    Row-keyed write and read of the array
* ------------------------------------------------------------------------------

.include ../spice/array.spice

.param tr     = 0.2n
.param period = 100n

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vclk_src clk_src  0  pulse(0 {vdd} 50n {tr} {tr} {period / 2 - tr} {period})
Xclk_buf clk_src  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Access sequence
* ------------------------------------------------------------------------------
* Access k (0 to 31) is captured at the rising edge 150 ns + k * 100 ns, and
* every input changes at the falling edge before it. ADDR counts k modulo 16,
* so accesses 0 to 15 write rows 0 to 15 and accesses 16 to 31 read them back
* in the same order. Row r is written with D[3:0] = r, D[7:4] = ~r,
* D[11:8] = ~r and D[15:12] = r. Every row is written before any is read, so
* two addresses that land on one row leave a wrong key behind, and reads in
* a row always differ from the read before, so a read that never fires is seen.
Va0_src   a0_src   0  pulse(0 {vdd} 200n {tr} {tr} {1 * period - tr} {2 * period})
Va1_src   a1_src   0  pulse(0 {vdd} 300n {tr} {tr} {2 * period - tr} {4 * period})
Va2_src   a2_src   0  pulse(0 {vdd} 500n {tr} {tr} {4 * period - tr} {8 * period})
Va3_src   a3_src   0  pulse(0 {vdd} 900n {tr} {tr} {8 * period - tr} {16 * period})
Vna0_src  na0_src  0  pulse({vdd} 0 200n {tr} {tr} {1 * period - tr} {2 * period})
Vna1_src  na1_src  0  pulse({vdd} 0 300n {tr} {tr} {2 * period - tr} {4 * period})
Vna2_src  na2_src  0  pulse({vdd} 0 500n {tr} {tr} {4 * period - tr} {8 * period})
Vna3_src  na3_src  0  pulse({vdd} 0 900n {tr} {tr} {8 * period - tr} {16 * period})
Vce_src   ce_src   0  pwl(0 0  100n 0 {100n + tr} {vdd}  3300n {vdd} {3300n + tr} 0)
Vwe_src   we_src   0  pwl(0 0  100n 0 {100n + tr} {vdd}  1700n {vdd} {1700n + tr} 0)

* mode pins, full rails
Vactive   active   0  {vdd}
Vidle     idle     0  0

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
Xce_buf      ce_src   0  0  vdd  vdd  ce      sky130_fd_sc_hd__buf_1
Xwe_buf      we_src   0  0  vdd  vdd  we      sky130_fd_sc_hd__buf_1
Xa0_buf      a0_src   0  0  vdd  vdd  a0      sky130_fd_sc_hd__buf_1
Xa1_buf      a1_src   0  0  vdd  vdd  a1      sky130_fd_sc_hd__buf_1
Xa2_buf      a2_src   0  0  vdd  vdd  a2      sky130_fd_sc_hd__buf_1
Xa3_buf      a3_src   0  0  vdd  vdd  a3      sky130_fd_sc_hd__buf_1
Xiso_buf     idle     0  0  vdd  vdd  iso     sky130_fd_sc_hd__buf_1
Xsw_on_buf   active   0  0  vdd  vdd  sw_on   sky130_fd_sc_hd__buf_1
Xreg_en_buf  idle     0  0  vdd  vdd  reg_en  sky130_fd_sc_hd__buf_1
Xd0_buf      a0_src   0  0  vdd  vdd  d0      sky130_fd_sc_hd__buf_1
Xd1_buf      a1_src   0  0  vdd  vdd  d1      sky130_fd_sc_hd__buf_1
Xd2_buf      a2_src   0  0  vdd  vdd  d2      sky130_fd_sc_hd__buf_1
Xd3_buf      a3_src   0  0  vdd  vdd  d3      sky130_fd_sc_hd__buf_1
Xd4_buf      na0_src  0  0  vdd  vdd  d4      sky130_fd_sc_hd__buf_1
Xd5_buf      na1_src  0  0  vdd  vdd  d5      sky130_fd_sc_hd__buf_1
Xd6_buf      na2_src  0  0  vdd  vdd  d6      sky130_fd_sc_hd__buf_1
Xd7_buf      na3_src  0  0  vdd  vdd  d7      sky130_fd_sc_hd__buf_1
Xd8_buf      na0_src  0  0  vdd  vdd  d8      sky130_fd_sc_hd__buf_1
Xd9_buf      na1_src  0  0  vdd  vdd  d9      sky130_fd_sc_hd__buf_1
Xd10_buf     na2_src  0  0  vdd  vdd  d10     sky130_fd_sc_hd__buf_1
Xd11_buf     na3_src  0  0  vdd  vdd  d11     sky130_fd_sc_hd__buf_1
Xd12_buf     a0_src   0  0  vdd  vdd  d12     sky130_fd_sc_hd__buf_1
Xd13_buf     a1_src   0  0  vdd  vdd  d13     sky130_fd_sc_hd__buf_1
Xd14_buf     a2_src   0  0  vdd  vdd  d14     sky130_fd_sc_hd__buf_1
Xd15_buf     a3_src   0  0  vdd  vdd  d15     sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Array and output loads
* ------------------------------------------------------------------------------
Xdut  vdd  0  clk  ce  we  iso  sw_on  reg_en  a0  a1  a2  a3
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+     vm  vsl  array

Xq0_load   q0   0  0  vdd  vdd  q0_out   sky130_fd_sc_hd__buf_1
Xq1_load   q1   0  0  vdd  vdd  q1_out   sky130_fd_sc_hd__buf_1
Xq2_load   q2   0  0  vdd  vdd  q2_out   sky130_fd_sc_hd__buf_1
Xq3_load   q3   0  0  vdd  vdd  q3_out   sky130_fd_sc_hd__buf_1
Xq4_load   q4   0  0  vdd  vdd  q4_out   sky130_fd_sc_hd__buf_1
Xq5_load   q5   0  0  vdd  vdd  q5_out   sky130_fd_sc_hd__buf_1
Xq6_load   q6   0  0  vdd  vdd  q6_out   sky130_fd_sc_hd__buf_1
Xq7_load   q7   0  0  vdd  vdd  q7_out   sky130_fd_sc_hd__buf_1
Xq8_load   q8   0  0  vdd  vdd  q8_out   sky130_fd_sc_hd__buf_1
Xq9_load   q9   0  0  vdd  vdd  q9_out   sky130_fd_sc_hd__buf_1
Xq10_load  q10  0  0  vdd  vdd  q10_out  sky130_fd_sc_hd__buf_1
Xq11_load  q11  0  0  vdd  vdd  q11_out  sky130_fd_sc_hd__buf_1
Xq12_load  q12  0  0  vdd  vdd  q12_out  sky130_fd_sc_hd__buf_1
Xq13_load  q13  0  0  vdd  vdd  q13_out  sky130_fd_sc_hd__buf_1
Xq14_load  q14  0  0  vdd  vdd  q14_out  sky130_fd_sc_hd__buf_1
Xq15_load  q15  0  0  vdd  vdd  q15_out  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Run and checks
* ------------------------------------------------------------------------------
.control
save v(vdd) v(vm) v(vsl) v(xdut.wl6)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* The step is left to the error control with a 2 ns cap, which follows every
* clock edge. The checks resample on a 1 ns grid afterwards.
tran 1n 3360n 0 2n
linearize
let step      = 1e-9
let supply    = v(vdd)[10]
let threshold = supply / 2

* read-back
* Q of read k is sampled 45 ns after the falling edge that fires it. Column c
* of row r expects bit (c mod 4) of r, inverted in columns 4 to 11.
compose weight   values 1 2 4 8 1 2 4 8 1 2 4 8 1 2 4 8
compose inverted values 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
let bit_errors  = 0
let read_errors = 0
let row = 0
while row < 16
  let index = floor((245e-9 + (16 + row) * 100e-9) / step + 0.5)
  let row_errors = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let key_bit    = floor(row / weight[$column]) - 2 * floor(row / (2 * weight[$column]))
    let expect     = abs(key_bit - inverted[$column])
    let level      = v(q$column)[index]
    let row_errors = row_errors + abs((level gt threshold) - expect)
  end
  let bit_errors  = bit_errors + row_errors
  let read_errors = read_errors + (row_errors gt 0)
  let row = row + 1
end

* row 6 wordline while row 5 is read and ADDR moves on to 6
let stray_wordline_mv = 1000 * vecmax(v(xdut.wl6)[2250,2348])

* rail drop, after the first clock edge
let vm_drop_max_mv  = 1000 * (supply - vecmin(v(vm)[60,3350]))
let vsl_rise_max_mv = 1000 * vecmax(v(vsl)[60,3350])

print bit_errors read_errors stray_wordline_mv vm_drop_max_mv vsl_rise_max_mv
.endc

.end
