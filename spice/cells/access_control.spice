* ------------------------------------------------------------------------------
* access_control.spice    Access enables and timing from CLK
* ------------------------------------------------------------------------------

.subckt access_control VDD VSS CLK CE WE iso wlen pchg_b saen wen iso_pins

* clock gate
* The gate's latch holds iso as it was before the rising edge, so iso arriving
* after the edge neither shortens nor cancels the access, and in sleep the
* periphery clock stays low.
Xiso_inv  iso         VSS  VSS  VDD  VDD  iso_b  sky130_fd_sc_hd__inv_1
Xgate     CLK  iso_b  VSS  VSS  VDD  VDD  gclk   sky130_fd_sc_hd__dlclkp_1

* pin isolation enable
* iso rises just after the edge that captures the last access, so the pins are
* isolated only once gclk has fallen and the address and data latches have
* closed. gclk stays low in sleep, so the latch is transparent there and
* releases the pins as soon as iso falls on wake.
Xiso_hold  iso       gclk  VSS  VSS  VDD  VDD  iso_held  sky130_fd_sc_hd__dlxtn_1
Xiso_buf   iso_held  VSS   VSS  VDD  VDD  iso_pins       sky130_fd_sc_hd__buf_2

* enable registers
Xce_reg  gclk  CE  VSS  VSS  VDD  VDD  ce_r  sky130_fd_sc_hd__dfxtp_1
Xwe_reg  gclk  WE  VSS  VSS  VDD  VDD  we_r  sky130_fd_sc_hd__dfxtp_1

* delay chain
* gclk_d1 opens the wordline after precharge is off and fires the sense
* amplifiers after the falling edge. gclk_d2, about 2 ns later at tt, ends the
* sense pulse and releases precharge.
Xdelay0  gclk     VSS  VSS  VDD  VDD  delay0   sky130_fd_sc_hd__dlygate4sd3_1
Xdelay1  delay0   VSS  VSS  VDD  VDD  gclk_d1  sky130_fd_sc_hd__dlygate4sd3_1
Xdelay2  gclk_d1  VSS  VSS  VDD  VDD  delay2   sky130_fd_sc_hd__dlygate4sd3_1
Xdelay3  delay2   VSS  VSS  VDD  VDD  delay3   sky130_fd_sc_hd__dlygate4sd3_1
Xdelay4  delay3   VSS  VSS  VDD  VDD  delay4   sky130_fd_sc_hd__dlygate4sd3_1
Xdelay5  delay4   VSS  VSS  VDD  VDD  delay5   sky130_fd_sc_hd__dlygate4sd3_1
Xdelay6  delay5   VSS  VSS  VDD  VDD  delay6   sky130_fd_sc_hd__dlygate4sd3_1
Xdelay7  delay6   VSS  VSS  VDD  VDD  gclk_d2  sky130_fd_sc_hd__dlygate4sd3_1

* enables
* saen is high from the fall of gclk_d1 to the fall of gclk_d2, in reads only
Xwl_and  ce_r  gclk_d1                 VSS  VSS  VDD  VDD  wlen_i  sky130_fd_sc_hd__and2_1
Xwr_and  ce_r  we_r     gclk           VSS  VSS  VDD  VDD  wen_i   sky130_fd_sc_hd__and3_1
Xsa_and  we_r  gclk_d1  ce_r  gclk_d2  VSS  VSS  VDD  VDD  saen_i  sky130_fd_sc_hd__and4bb_1
Xpc_or   gclk  gclk_d2  ce_r           VSS  VSS  VDD  VDD  pchg_i  sky130_fd_sc_hd__o21a_1

* output buffers
* saen drives 16 sense amplifier tails and resets, about 250 fF with wire
Xwl_buf  wlen_i  VSS  VSS  VDD  VDD  wlen    sky130_fd_sc_hd__buf_2
Xwr_buf  wen_i   VSS  VSS  VDD  VDD  wen     sky130_fd_sc_hd__buf_4
Xsa_buf  saen_i  VSS  VSS  VDD  VDD  saen    sky130_fd_sc_hd__buf_8
Xpc_buf  pchg_i  VSS  VSS  VDD  VDD  pchg_b  sky130_fd_sc_hd__buf_4

.ends access_control
