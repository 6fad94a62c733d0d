* ------------------------------------------------------------------------------
* header_regulator.spice    VM header loop with pfet pass
* ------------------------------------------------------------------------------
* Mirrors tap the bias generator's units:
*   vbn  nfet_01v8  W = 2 um  L = 2 um  250 nA
* The loop's inverting input is sense_vm. It reaches the diode side of the
* OTA because the pass device inverts once more.

.subckt header_regulator VDD VSS reg_en sw_on vbn vbp vref2 sense_vm vm vm_pin

* enable and pre-bias logic
xl3 pre_b reg_en VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl4 pre_b sw_on  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl5 pre_b reg_en nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl6 nand  sw_on  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl7 pre   pre_b  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl8 pre   pre_b  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum

* OTA tail, 1.5 uA
* The tail is switched off during pre-bias so that the saturated OTA does not
* pull the pass gate away from the replica.
xt1  tsw  vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six units
xt2  tsw  vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six units
xt3  tsw  vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six units
xt4  tsw  vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six units
xt5  tsw  vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six units
xt6  tsw  vbn   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six units
xt7  tail pre_b tsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, few mV drop

* input pair and lvt mirror
* A pfet_01v8 diode would need about 1.1 V and starve the pair at 1.62 V.
xi1  nd   sense_vm tail VSS sky130_fd_pr__nfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion, gm for 2 MHz
xi2  gp   vref2    tail VSS sky130_fd_pr__nfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ weak inversion, gm for 2 MHz
xm1  nd   nd       VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long, low systematic offset
xm2  gp   nd       VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ long, low systematic offset

* pass device, eight fingers
* L = 0.25 um, because at 0.15 um the pass leaks about 2.3 uA at ff, 125 C and
* 1.98 V with its gate at the OTA's upper limit, the whole bleed.
xp1  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp2  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp3  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp4  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp5  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp6  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp7  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C
xp8  vm gp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ 45 uA at 1.0 V, ss -40 C

* Miller compensation
* The pin resistor and the bleed load the rail, so the pass stage gains only
* about 2 near crossover and the Miller multiplication is weak. On the bleed
* alone the pass pole sits near crossover, and the zero of Rz and Cc must sit
* below it. Above the zero the loop gain flattens at about gm1*Rz/2, so at
* full load a larger Rz costs gain margin at ss and -40 C. Cc is raised
* instead, which lowers crossover on the bleed and leaves that plateau alone.
xrz1 gp  cz  VSS sky130_fd_pr__res_high_po_0p35 l=92    $ 97 kohm at tt, zero below the bleed-only pass pole
xcc1 cz  vm      sky130_fd_pr__cap_mim_m3_1 w=21.4 l=16  $ 0.7 pF, 2 MHz on the bleed at ff

* disable clamp
xc1  gp reg_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch

* minimum-current clamp
* After switch release VM falls from VDD on the bleed, and the saturated OTA
* would park the gate at VDD, then slew it about 0.8 V through Cc once VM
* arrives, undershooting VM by 0.15 V at ss and -40 C. The clamp holds the pass
* at about 0.5 uA instead, near its operating gate voltage. In regulation the
* bleed keeps the pass above 2 uA and the clamp is idle.
* The sink is one long device, because a stack of units stalled the ff
* transient at switch release (timestep too small under KLU). The pull-down is
* a standard-Vt pfet in its own well, because an lvt device leaks enough at ff
* and 125 C to lift VM by 17 mV.
xk1  knode gp     VDD  VDD  sky130_fd_pr__pfet_01v8     w=4.5  l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ copy of one pass finger
xk2  knode vbn    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 1/4 unit, 62 nA, slews knode fast enough
xk3  VSS   knode  gp   gp   sky130_fd_pr__pfet_01v8     w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ sinks the tail, no body effect
xk4  knode reg_en VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, clamp off when disabled

* pre-bias replica, one pass finger at one unit
xr1  rsrc pre   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ switch
xr2  rep  vbn   rsrc VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit, 2 uA in the pass
xr3  rep  rep   VDD  VDD sky130_fd_pr__pfet_01v8 w=4.5  l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ copy of one pass finger
xr4  rep  pre   gp   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch
xr5  rep  pre_b gp   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch

* pin resistor
* The pin sees a test multiplexer or pad of 5 to 20 pF. About 100 kohm keeps
* that capacitance out of the loop.
xrp1 vm vm_pin VSS sky130_fd_pr__res_high_po_0p35 l=99.5  $ 100 kohm isolation

.ends header_regulator
