* ------------------------------------------------------------------------------
* bitcell.spice    6T retention cell on VM and VSL rails
* ------------------------------------------------------------------------------

.subckt bitcell bl blb wl vm vsl VSS

* storage inverters
* Wide pull-downs, because at 0.77 V the nfet, raised by body effect from VSL,
* is the weaker device and sets the trip point above mid-bias.
Xpd_q   q   qb  vsl  VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=0.30  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xpd_qb  qb  q   vsl  VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=0.30  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* pull-ups at minimum width to keep the cell writable
Xpu_q   q   qb  vm   vm   sky130_fd_pr__pfet_01v8  w=0.42  l=0.30  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xpu_qb  qb  q   vm   vm   sky130_fd_pr__pfet_01v8  w=0.42  l=0.30  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* access devices
* half the pull-down strength for read stability
Xpg_q   bl   wl  q   VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.30  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xpg_qb  blb  wl  qb  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.30  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

.ends bitcell
