* ------------------------------------------------------------------------------
* write_driver.spice    Bitline pull-downs from latched data
* ------------------------------------------------------------------------------

.subckt write_driver VDD VSS wen d bl blb

* data latch
* Transparent only while wen is low. D changes at the falling clock edge, so the
* latch must be closed before then to keep a late D off the bitlines.
Xlatch  d  wen  VSS  VSS  VDD  VDD  dq  sky130_fd_sc_hd__dlxtn_1

* pull-down enables
Xen_bl   dq  wen  VSS  VSS  VDD  VDD  pull_bl   sky130_fd_sc_hd__and2b_1
Xen_blb  dq  wen  VSS  VSS  VDD  VDD  pull_blb  sky130_fd_sc_hd__and2_1

* pull-downs
* discharge the bitline in under 1 ns and overpower a pull-up through the access device
Xpull_bl   bl   pull_bl   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Xpull_blb  blb  pull_blb  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends write_driver
