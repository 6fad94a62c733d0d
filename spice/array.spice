* ------------------------------------------------------------------------------
* array.spice    Array with periphery and sleep switches
* ------------------------------------------------------------------------------

.include bitcell_array.spice

.subckt array VDD VSS CLK CE WE iso sw_on reg_en a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vm vsl

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

Xcore  VDD  VSS  pchg_b
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vm  vsl  bitcell_array

* ------------------------------------------------------------------------------
* Input isolation
* ------------------------------------------------------------------------------
* In sleep the pins may float or sit at mid-supply. Each lpflow cell forces its
* output low and opens its own NMOS stack, so the pin then reaches only gates
* whose stack is cut and draws no crowbar current. iso_pins comes from
* access_control, which holds it off until the access in flight is done.

Xiso_ce   CE   iso_pins  VSS  VSS  VDD  VDD  ce_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_we   WE   iso_pins  VSS  VSS  VDD  VDD  we_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_a0   a0   iso_pins  VSS  VSS  VDD  VDD  a0_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_a1   a1   iso_pins  VSS  VSS  VDD  VDD  a1_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_a2   a2   iso_pins  VSS  VSS  VDD  VDD  a2_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_a3   a3   iso_pins  VSS  VSS  VDD  VDD  a3_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d0   d0   iso_pins  VSS  VSS  VDD  VDD  d0_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d1   d1   iso_pins  VSS  VSS  VDD  VDD  d1_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d2   d2   iso_pins  VSS  VSS  VDD  VDD  d2_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d3   d3   iso_pins  VSS  VSS  VDD  VDD  d3_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d4   d4   iso_pins  VSS  VSS  VDD  VDD  d4_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d5   d5   iso_pins  VSS  VSS  VDD  VDD  d5_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d6   d6   iso_pins  VSS  VSS  VDD  VDD  d6_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d7   d7   iso_pins  VSS  VSS  VDD  VDD  d7_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d8   d8   iso_pins  VSS  VSS  VDD  VDD  d8_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d9   d9   iso_pins  VSS  VSS  VDD  VDD  d9_gated   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d10  d10  iso_pins  VSS  VSS  VDD  VDD  d10_gated  sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d11  d11  iso_pins  VSS  VSS  VDD  VDD  d11_gated  sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d12  d12  iso_pins  VSS  VSS  VDD  VDD  d12_gated  sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d13  d13  iso_pins  VSS  VSS  VDD  VDD  d13_gated  sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d14  d14  iso_pins  VSS  VSS  VDD  VDD  d14_gated  sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_d15  d15  iso_pins  VSS  VSS  VDD  VDD  d15_gated  sky130_fd_sc_hd__lpflow_inputiso0p_1

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

* write drivers
Xwrite_0   VDD  VSS  wen  d0_gated   bl0   blb0   write_driver
Xwrite_1   VDD  VSS  wen  d1_gated   bl1   blb1   write_driver
Xwrite_2   VDD  VSS  wen  d2_gated   bl2   blb2   write_driver
Xwrite_3   VDD  VSS  wen  d3_gated   bl3   blb3   write_driver
Xwrite_4   VDD  VSS  wen  d4_gated   bl4   blb4   write_driver
Xwrite_5   VDD  VSS  wen  d5_gated   bl5   blb5   write_driver
Xwrite_6   VDD  VSS  wen  d6_gated   bl6   blb6   write_driver
Xwrite_7   VDD  VSS  wen  d7_gated   bl7   blb7   write_driver
Xwrite_8   VDD  VSS  wen  d8_gated   bl8   blb8   write_driver
Xwrite_9   VDD  VSS  wen  d9_gated   bl9   blb9   write_driver
Xwrite_10  VDD  VSS  wen  d10_gated  bl10  blb10  write_driver
Xwrite_11  VDD  VSS  wen  d11_gated  bl11  blb11  write_driver
Xwrite_12  VDD  VSS  wen  d12_gated  bl12  blb12  write_driver
Xwrite_13  VDD  VSS  wen  d13_gated  bl13  blb13  write_driver
Xwrite_14  VDD  VSS  wen  d14_gated  bl14  blb14  write_driver
Xwrite_15  VDD  VSS  wen  d15_gated  bl15  blb15  write_driver

* sense amplifiers
Xsense_0   VDD  VSS  saen  bl0   blb0   q0   sense_amplifier
Xsense_1   VDD  VSS  saen  bl1   blb1   q1   sense_amplifier
Xsense_2   VDD  VSS  saen  bl2   blb2   q2   sense_amplifier
Xsense_3   VDD  VSS  saen  bl3   blb3   q3   sense_amplifier
Xsense_4   VDD  VSS  saen  bl4   blb4   q4   sense_amplifier
Xsense_5   VDD  VSS  saen  bl5   blb5   q5   sense_amplifier
Xsense_6   VDD  VSS  saen  bl6   blb6   q6   sense_amplifier
Xsense_7   VDD  VSS  saen  bl7   blb7   q7   sense_amplifier
Xsense_8   VDD  VSS  saen  bl8   blb8   q8   sense_amplifier
Xsense_9   VDD  VSS  saen  bl9   blb9   q9   sense_amplifier
Xsense_10  VDD  VSS  saen  bl10  blb10  q10  sense_amplifier
Xsense_11  VDD  VSS  saen  bl11  blb11  q11  sense_amplifier
Xsense_12  VDD  VSS  saen  bl12  blb12  q12  sense_amplifier
Xsense_13  VDD  VSS  saen  bl13  blb13  q13  sense_amplifier
Xsense_14  VDD  VSS  saen  bl14  blb14  q14  sense_amplifier
Xsense_15  VDD  VSS  saen  bl15  blb15  q15  sense_amplifier

* ------------------------------------------------------------------------------
* Row decoder, control and switches
* ------------------------------------------------------------------------------

Xdecoder  VDD  VSS  wlen  a0_gated  a1_gated  a2_gated  a3_gated
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  row_decoder

Xcontrol  VDD  VSS  CLK  ce_gated  we_gated  iso  wlen  pchg_b  saen  wen  iso_pins  access_control

Xswitches  VDD  VSS  sw_on  reg_en  vm  vsl  sleep_switches

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* enables across the 16 columns
Cwire_wen   wen     VSS  20f
Cwire_saen  saen    VSS  20f
Cwire_wlen  wlen    VSS  10f

* isolation enable along the pin edge
Cwire_iso   iso_pins  VSS  20f

.ends array
