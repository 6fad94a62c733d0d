* ------------------------------------------------------------------------------
* sense_amplifier.spice    Clocked latch sense amplifier with SR hold
* ------------------------------------------------------------------------------

.subckt sense_amplifier VDD VSS saen bl blb q

* tail
Xtail  tail  saen  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4.0  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* input pair on the bitlines
* long and wide to hold the offset near 5 mV, well under the bitline split
Xin_bl   x_bl   bl   tail  VSS  sky130_fd_pr__nfet_01v8  w=2.0  l=0.30  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xin_blb  x_blb  blb  tail  VSS  sky130_fd_pr__nfet_01v8  w=2.0  l=0.30  ad=0.58  as=0.58  pd=4.58  ps=4.58

* cross-coupled latch
* out falls when bl is the higher bitline
Xlat_n   out   outb  x_bl   VSS  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xlat_nb  outb  out   x_blb  VSS  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xlat_p   out   outb  VDD    VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xlat_pb  outb  out   VDD    VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset while saen is low
* the inner nodes are reset too, so no charge from the last read is left behind
Xrst_o   out    saen  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xrst_ob  outb   saen  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xrst_x   x_bl   saen  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xrst_xb  x_blb  saen  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* output hold
* Both latch outputs return high in reset, which the NAND latch reads as hold,
* so q keeps the last read without a timing race against saen.
Xhold_q   out   q_b  VSS  VSS  VDD  VDD  q    sky130_fd_sc_hd__nand2_1
Xhold_qb  outb  q    VSS  VSS  VDD  VDD  q_b  sky130_fd_sc_hd__nand2_1

.ends sense_amplifier
