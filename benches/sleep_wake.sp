Zebret sleep current and wake bench
* ------------------------------------------------------------------------------
* sleep_wake.sp    Sleep supply current and rail recovery on wake
* ------------------------------------------------------------------------------

.include ../spice/zebret.spice

.param vref    = 1.2
.param tr      = 200p

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* SLEEP rises at 320 ns and RETAIN is reached near 2.3 us. The current is
* averaged over 5 to 7 us with CLK running at 10 MHz, and SLEEP falls at 7.5 us.
* ADDR and D sit at mid-supply from 1 to 7.3 us, as a bus left floating in
* sleep would.
.param tsleep  = 320n
.param tfloat  = 1u
.param tdrive  = 7300n
.param tfrom   = 5u
.param tto     = 7u
.param twake   = 7500n
.param tsettle = 7450n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The drivers have a supply of their own, so that only the macro's current is
* measured.
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 0.5
cdecap  VDD 0 100p
vdrivers VIO 0 {vdd}
vreference vref_src 0 {vref}
rreference vref_src VREF 1k

* ------------------------------------------------------------------------------
* Stimulus through kit buffers
* ------------------------------------------------------------------------------
vclock  clk_src 0 pulse(0 {vdd} 50n {tr} {tr} {50n - tr} 100n)
xclkbuf clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_1
vreset  rst_src 0 pwl(0 0 120n 0 {120n + tr} {vdd})
xrstbuf rst_src 0 0 VIO VIO RST_N sky130_fd_sc_hd__buf_1
vsleep  sleep_src 0 pwl(0 0 {tsleep} 0 {tsleep + tr} {vdd} {twake} {vdd} {twake + tr} 0)
xslpbuf sleep_src 0 0 VIO VIO SLEEP sky130_fd_sc_hd__buf_1

* idle access pins, trim code 8 on both rails
xtie 0 0 VIO VIO tie_hi tie_lo sky130_fd_sc_hd__conb_1

* address and data bus, released to mid-supply in sleep
vbus bus_src 0 pwl(0 0 {tfloat} 0 {tfloat + tr} {vdd / 2} {tdrive} {vdd / 2} {tdrive + tr} 0)
rbus_a0   bus_src A0   10k
rbus_a1   bus_src A1   10k
rbus_a2   bus_src A2   10k
rbus_a3   bus_src A3   10k
rbus_d0   bus_src D0   10k
rbus_d1   bus_src D1   10k
rbus_d2   bus_src D2   10k
rbus_d3   bus_src D3   10k
rbus_d4   bus_src D4   10k
rbus_d5   bus_src D5   10k
rbus_d6   bus_src D6   10k
rbus_d7   bus_src D7   10k
rbus_d8   bus_src D8   10k
rbus_d9   bus_src D9   10k
rbus_d10  bus_src D10  10k
rbus_d11  bus_src D11  10k
rbus_d12  bus_src D12  10k
rbus_d13  bus_src D13  10k
rbus_d14  bus_src D14  10k
rbus_d15  bus_src D15  10k

* ------------------------------------------------------------------------------
* Macro and output loads
* ------------------------------------------------------------------------------
xdut VDD 0 VREF CLK RST_N SLEEP READY tie_lo tie_lo A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ tie_lo tie_lo tie_lo tie_hi tie_lo tie_lo tie_lo tie_hi VM VSL zebret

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

.csparam tfrom_at   = {tfrom}
.csparam tto_at     = {tto}
.csparam twake_at   = {twake}
.csparam tsettle_at = {tsettle}

.save v(VDD) v(SLEEP) v(A0) v(D0) v(xdut.vm_rail) v(xdut.vsl_rail) v(xdut.sw_on) i(vsupply) i(vreference)

.tran 2n 8u

.control
run

* ------------------------------------------------------------------------------
* Sleep current, VDD and VREF together
* ------------------------------------------------------------------------------
meas tran ivdd_avg avg i(vsupply) from=$&tfrom_at to=$&tto_at
meas tran ivref_avg avg i(vreference) from=$&tfrom_at to=$&tto_at
let idd_ua = -(ivdd_avg + ivref_avg) * 1e6

* bus level over the same window
meas tran address_avg avg v(A0) from=$&tfrom_at to=$&tto_at
meas tran data_avg avg v(D0) from=$&tfrom_at to=$&tto_at
let bus_mid_pct = 100 * (address_avg + data_avg) / (2 * v(VDD)[0])

* ------------------------------------------------------------------------------
* Cell bias from switch release to wake
* ------------------------------------------------------------------------------
let bias = v(xdut.vm_rail) - v(xdut.vsl_rail)
meas tran trelease when v(xdut.sw_on)=0.9 fall=1
meas tran bias_lowest min bias from=$&trelease to=$&twake_at
meas tran bias_before_wake find bias at=$&tsettle_at
let bias_min_mv = bias_lowest * 1000
let bias_settled_mv = bias_before_wake * 1000

* ------------------------------------------------------------------------------
* Rails 200 ns after SLEEP falls at the pin
* ------------------------------------------------------------------------------
let vhalf = v(VDD)[0] / 2
meas tran texit when v(SLEEP)=$&vhalf fall=1
let tcheck = texit + 200e-9
meas tran vdd_at find v(VDD) at=$&tcheck
meas tran vm_at find v(xdut.vm_rail) at=$&tcheck
meas tran vsl_at find v(xdut.vsl_rail) at=$&tcheck
* Both errors are magnitudes, so a rail beyond its supply counts as an error too.
let header_error = abs(vdd_at - vm_at)
let footer_error = abs(vsl_at)
let rail_error = footer_error
if header_error gt footer_error
  let rail_error = header_error
end
let rail_error_mv = rail_error * 1000
let rail_error_uv = rail_error * 1e6
print idd_ua bus_mid_pct bias_min_mv bias_settled_mv rail_error_mv rail_error_uv
.endc

.end
