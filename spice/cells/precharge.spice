* ------------------------------------------------------------------------------
* precharge.spice    Bitline pull-ups and equaliser, active low
* ------------------------------------------------------------------------------

.subckt precharge VDD pchg_b bl blb

* pull-ups
* restore a discharged bitline (about 30 fF) within a few ns
Xpull_bl   bl   pchg_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xpull_blb  blb  pchg_b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* equaliser
* half a pull-up, enough to cancel the pull-up mismatch
Xequal  bl  pchg_b  blb  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends precharge
