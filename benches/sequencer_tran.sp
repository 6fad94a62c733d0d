sleep_sequencer transistor-level sleep entry, retention and wake
* ------------------------------------------------------------------------------
* sequencer_tran.sp    Synthesised sequencer through one sleep cycle
* ------------------------------------------------------------------------------
* The netlist comes from scripts/build_sequencer.sh. CLK runs at 10 MHz with
* rising edges at 50 ns + k * 100 ns, and is stopped low in RETAIN.

.include ../build/spice/sleep_sequencer.spice

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------
.param t_reset_off = 200n
.param t_sleep_on  = 1.02u
.param t_clock_off = 3.52u
.param t_sleep_off = 4.5u
.param t_clock_on  = 5.52u
.param t_edge      = 100p

vdd     vdd       0  {vdd}
vclock  clock_raw 0  pulse(0 {vdd} 50n {t_edge} {t_edge} {50n - t_edge} 100n)
vgate   clock_en  0  pwl(0 {vdd} {t_clock_off} {vdd} {t_clock_off + t_edge} 0
+                        {t_clock_on} 0 {t_clock_on + t_edge} {vdd})
vreset  reset_src 0  pwl(0 0 {t_reset_off} 0 {t_reset_off + t_edge} {vdd})
vsleep  sleep_src 0  pwl(0 0 {t_sleep_on} 0 {t_sleep_on + t_edge} {vdd}
+                        {t_sleep_off} {vdd} {t_sleep_off + t_edge} 0)

* Input drivers
* The clock gate only switches while the raw clock is low, so CLK never glitches.
xgate     clock_raw clock_en 0 0 vdd vdd clock_gated sky130_fd_sc_hd__and2_1
xdrv_clk  clock_gated        0 0 vdd vdd clk         sky130_fd_sc_hd__buf_2
xdrv_rst  reset_src          0 0 vdd vdd rst_n       sky130_fd_sc_hd__buf_2
xdrv_slp  sleep_src          0 0 vdd vdd sleep       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Sequencer and output loads
* ------------------------------------------------------------------------------
xdut  vdd 0 clk rst_n sleep iso reg_en sw_on ready sleep_sequencer

xload_iso  iso    0 0 vdd vdd iso_load    sky130_fd_sc_hd__buf_1
xload_reg  reg_en 0 0 vdd vdd reg_en_load sky130_fd_sc_hd__buf_1
xload_sw   sw_on  0 0 vdd vdd sw_on_load  sky130_fd_sc_hd__buf_1
xload_rdy  ready  0 0 vdd vdd ready_load  sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd) v(clk) v(sleep) v(iso) v(reg_en) v(sw_on) v(ready)

.control
tran 1n 6.5u
let half = 0.5 * v(vdd)[0]

* Sleep entry
meas tran ready_fall  when v(ready)=half  fall=1
meas tran iso_rise    when v(iso)=half    rise=1
meas tran reg_en_rise when v(reg_en)=half rise=1
meas tran sw_on_fall  when v(sw_on)=half  fall=1

* Wake
meas tran sleep_fall  when v(sleep)=half  fall=1
meas tran sw_on_rise  when v(sw_on)=half  rise=1
meas tran iso_fall    when v(iso)=half    fall=1
meas tran reg_en_fall when v(reg_en)=half fall=1
meas tran ready_rise  when v(ready)=half  rise=1

let ready_fall_ns   = ready_fall * 1e9
let iso_rise_ns     = iso_rise * 1e9
let reg_en_rise_ns  = reg_en_rise * 1e9
let sw_on_fall_ns   = sw_on_fall * 1e9
let sw_on_rise_ns   = sw_on_rise * 1e9
let sw_on_wake_ns   = (sw_on_rise - sleep_fall) * 1e9
let iso_fall_ns     = iso_fall * 1e9
let reg_en_fall_ns  = reg_en_fall * 1e9
let ready_rise_ns   = ready_rise * 1e9
print ready_fall_ns iso_rise_ns reg_en_rise_ns sw_on_fall_ns
print sw_on_rise_ns sw_on_wake_ns iso_fall_ns reg_en_fall_ns ready_rise_ns
.endc

.end
