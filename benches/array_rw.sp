Array write and read back at full rails
* ------------------------------------------------------------------------------
* array_rw.sp    Checkerboard write and read of the array
* ------------------------------------------------------------------------------

.include ../spice/array.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vclk_src clk_src  0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Xclk_buf clk_src  0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Access sequence
* ------------------------------------------------------------------------------
* One access a cycle, captured at the rising edge 100m + 50 ns. Every input
* changes exactly at the falling edge, together with CLK.
*
*   cycle   1     2     3     4      5     6     7     8
*   access  W0 A  W5 A  W6 B  W15 B  R0    R5    R6    R15
*   cycle   9     10    11    12     13    14    15    16
*   access  W0 B  W5 B  W6 A  W15 A  R0    R5    R6    R15
*
* Pattern A puts 0 on even columns and 1 on odd ones, B is its inverse. Rows 5
* and 6 hold opposite data and are read back to back, so a read of row 5 that
* leaked into row 6 at the address change shows up in the next read.
Vce_src     ce_src     0  pwl(0 0  100n 0 100.2n {vdd}  1700n {vdd} 1700.2n 0)
Vwe_src     we_src     0  pwl(0 0  100n 0 100.2n {vdd}  500n {vdd} 500.2n 0  900n 0 900.2n {vdd}  1300n {vdd} 1300.2n 0)
Va0_src     a0_src     0  pwl(0 0  200n 0 200.2n {vdd}  300n {vdd} 300.2n 0  400n 0 400.2n {vdd}  500n {vdd} 500.2n 0
+                              600n 0 600.2n {vdd}  700n {vdd} 700.2n 0  800n 0 800.2n {vdd}  900n {vdd} 900.2n 0
+                              1000n 0 1000.2n {vdd}  1100n {vdd} 1100.2n 0  1200n 0 1200.2n {vdd}  1300n {vdd} 1300.2n 0
+                              1400n 0 1400.2n {vdd}  1500n {vdd} 1500.2n 0  1600n 0 1600.2n {vdd})
Va1_src     a1_src     0  pwl(0 0  300n 0 300.2n {vdd}  500n {vdd} 500.2n 0  700n 0 700.2n {vdd}  900n {vdd} 900.2n 0
+                              1100n 0 1100.2n {vdd}  1300n {vdd} 1300.2n 0  1500n 0 1500.2n {vdd})
Va2_src     a2_src     0  pwl(0 0  200n 0 200.2n {vdd}  500n {vdd} 500.2n 0  600n 0 600.2n {vdd}  900n {vdd} 900.2n 0
+                              1000n 0 1000.2n {vdd}  1300n {vdd} 1300.2n 0  1400n 0 1400.2n {vdd})
Va3_src     a3_src     0  pwl(0 0  400n 0 400.2n {vdd}  500n {vdd} 500.2n 0  800n 0 800.2n {vdd}  900n {vdd} 900.2n 0
+                              1200n 0 1200.2n {vdd}  1300n {vdd} 1300.2n 0  1600n 0 1600.2n {vdd})
Vdeven_src  deven_src  0  pwl(0 0  300n 0 300.2n {vdd}  1100n {vdd} 1100.2n 0)
Vdodd_src   dodd_src   0  pwl(0 {vdd}  300n {vdd} 300.2n 0  1100n 0 1100.2n {vdd})

* mode pins, full rails
Vactive     active     0  {vdd}
Vidle       idle       0  0

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
Xce_buf      ce_src     0  0  vdd  vdd  ce      sky130_fd_sc_hd__buf_1
Xwe_buf      we_src     0  0  vdd  vdd  we      sky130_fd_sc_hd__buf_1
Xa0_buf      a0_src     0  0  vdd  vdd  a0      sky130_fd_sc_hd__buf_1
Xa1_buf      a1_src     0  0  vdd  vdd  a1      sky130_fd_sc_hd__buf_1
Xa2_buf      a2_src     0  0  vdd  vdd  a2      sky130_fd_sc_hd__buf_1
Xa3_buf      a3_src     0  0  vdd  vdd  a3      sky130_fd_sc_hd__buf_1
Xiso_buf     idle       0  0  vdd  vdd  iso     sky130_fd_sc_hd__buf_1
Xsw_on_buf   active     0  0  vdd  vdd  sw_on   sky130_fd_sc_hd__buf_1
Xreg_en_buf  idle       0  0  vdd  vdd  reg_en  sky130_fd_sc_hd__buf_1
Xd0_buf      deven_src  0  0  vdd  vdd  d0      sky130_fd_sc_hd__buf_1
Xd1_buf      dodd_src   0  0  vdd  vdd  d1      sky130_fd_sc_hd__buf_1
Xd2_buf      deven_src  0  0  vdd  vdd  d2      sky130_fd_sc_hd__buf_1
Xd3_buf      dodd_src   0  0  vdd  vdd  d3      sky130_fd_sc_hd__buf_1
Xd4_buf      deven_src  0  0  vdd  vdd  d4      sky130_fd_sc_hd__buf_1
Xd5_buf      dodd_src   0  0  vdd  vdd  d5      sky130_fd_sc_hd__buf_1
Xd6_buf      deven_src  0  0  vdd  vdd  d6      sky130_fd_sc_hd__buf_1
Xd7_buf      dodd_src   0  0  vdd  vdd  d7      sky130_fd_sc_hd__buf_1
Xd8_buf      deven_src  0  0  vdd  vdd  d8      sky130_fd_sc_hd__buf_1
Xd9_buf      dodd_src   0  0  vdd  vdd  d9      sky130_fd_sc_hd__buf_1
Xd10_buf     deven_src  0  0  vdd  vdd  d10     sky130_fd_sc_hd__buf_1
Xd11_buf     dodd_src   0  0  vdd  vdd  d11     sky130_fd_sc_hd__buf_1
Xd12_buf     deven_src  0  0  vdd  vdd  d12     sky130_fd_sc_hd__buf_1
Xd13_buf     dodd_src   0  0  vdd  vdd  d13     sky130_fd_sc_hd__buf_1
Xd14_buf     deven_src  0  0  vdd  vdd  d14     sky130_fd_sc_hd__buf_1
Xd15_buf     dodd_src   0  0  vdd  vdd  d15     sky130_fd_sc_hd__buf_1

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
tran 0.1n 1760n

* resample on a 0.1 ns grid, so that a time maps to an index
linearize
let step      = 0.1n
let supply    = v(vdd)[100]
let threshold = supply / 2

* read-back
* Q is sampled 45 ns after the falling edge that fires each read. parity is
* the expected bit of column 0, and the columns alternate from there.
compose sample_at values 645n 745n 845n 945n 1445n 1545n 1645n 1745n
compose parity    values 0    0    1    1    1     1     0     0
compose next_row  values 0    0    1    0    0     0     1     0
let bit_errors      = 0
let next_row_errors = 0
let n = 0
while n < length(sample_at)
  let index  = floor(sample_at[n] / step + 0.5)
  let expect = parity[n]
  let read_errors = 0
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level       = v(q$column)[index]
    let read_errors = read_errors + abs((level gt threshold) - expect)
    let expect      = 1 - expect
  end
  let bit_errors      = bit_errors + read_errors
  let next_row_errors = next_row_errors + read_errors * next_row[n]
  let n = n + 1
end

* row 6 wordline while row 5 is read and the address moves on
let stray_first       = vecmax(v(xdut.wl6)[7000,7480])
let stray_second      = vecmax(v(xdut.wl6)[15000,15480])
let second_larger     = stray_second gt stray_first
let stray_wordline_mv = 1000 * (stray_first + second_larger * (stray_second - stray_first))

* rail drop, after the first clock edge
let vm_drop_max_mv  = 1000 * (supply - vecmin(v(vm)[600,17600]))
let vm_drop_min_mv  = 1000 * (supply - vecmax(v(vm)[600,17600]))
let vsl_drop_max_mv = 1000 * vecmax(v(vsl)[600,17600])
let vsl_drop_min_mv = 1000 * vecmin(v(vsl)[600,17600])

print bit_errors next_row_errors stray_wordline_mv
print vm_drop_min_mv vm_drop_max_mv vsl_drop_min_mv vsl_drop_max_mv
.endc

.end
