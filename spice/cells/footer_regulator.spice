* ------------------------------------------------------------------------------
* footer_regulator.spice    VSL footer loop with nfet pass
* ------------------------------------------------------------------------------
* Mirrors tap the bias generator's units:
*   vbp  pfet_01v8  W = 2 um  L = 2 um  250 nA
* The loop's inverting input is sense_vsl. It reaches the diode side of the
* OTA because the pass device inverts once more.

.subckt footer_regulator VDD VSS reg_en sw_on vbn vbp vref1 sense_vsl vsl vsl_pin

* enable and pre-bias logic
xl1 en_b  reg_en VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl2 en_b  reg_en VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl3 pre_b reg_en VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl4 pre_b sw_on  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl5 pre_b reg_en nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl6 nand  sw_on  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl7 pre   pre_b  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xl8 pre   pre_b  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum

* OTA tail, 0.5 uA
* The tail is switched off during pre-bias so that the saturated OTA does not
* pull the pass gate away from the replica.
xt1  tsw  vbp VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ two units
xt2  tsw  vbp VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ two units
xt3  tail pre tsw  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ switch, few mV drop

* input pair and mirror
* Narrow, long lvt inputs on a VDD body raise the tail node, which keeps xi2
* out of triode. Each device is two 1/8 um fingers, 16 um^2 for about 4 mV of
* offset, drawn as a common-centroid pair.
xi1a nd   sense_vsl tail VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high Vsg for swing
xi1b nd   sense_vsl tail VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high Vsg for swing
xi2a gp   vref1     tail VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high Vsg for swing
xi2b gp   vref1     tail VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high Vsg for swing
xm1a nd   nd        VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, low Vgs leaves xi1 headroom
xm1b nd   nd        VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, low Vgs leaves xi1 headroom
xm2a gp   nd        VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, low Vgs leaves xi1 headroom
xm2b gp   nd        VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, low Vgs leaves xi1 headroom

* pass device, sixteen fingers
* Twice the width of the 45 uA minimum, because at ff, 125 C and 1.62 V the
* gate drive it needs would take xi2 out of saturation.
xp1  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp2  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp3  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp4  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp5  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp6  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp7  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp8  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp9  vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp10 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp11 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp12 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp13 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp14 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp15 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs
xp16 vsl gp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 45 uA at 0.26 V, low Vgs

* Miller compensation
xrz1 gp  cz  VSS sky130_fd_pr__res_high_po_0p35 l=44.4  $ 50 kohm, above 1/gm2 at 2 uA
xcc1 cz  vsl     sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5  $ about 0.5 MHz

* disable clamp
xc1  gp en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch

* minimum-current clamp
* After switch release VSL rises from VSS on the bleed, and the saturated OTA
* would park the gate at VSS, then slew it up through Cc once VSL arrives. The
* clamp holds the pass at about 1 uA instead, near its operating gate
* voltage. In regulation the bleed keeps the pass above 2 uA and the clamp is
* idle. The sink is four units in series, because the kit's ss models give a
* single 1/4 or 2/8 um pfet a negative Pclm. The clamp's devices are placed
* together to keep knode short, because its quarter-unit sink must slew it.
xk1  knode gp    VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ copy of one pass finger
xk2  ks1   vbp   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit, four in series for 1/4
xk3  ks2   vbp   ks1  VDD  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit, four in series for 1/4
xk4  ks3   vbp   ks2  VDD  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit, four in series for 1/4
xk5  knode vbp   ks3  VDD  sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit, four in series for 1/4
xk6  VDD   knode gp   VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ sources the tail
xk7  knode en_b  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, clamp off when disabled

* pre-bias replica, one pass finger at one unit
* The replica sets 4 uA in the pass, twice the bleed, because a two-finger
* replica (2 uA) left 10 mV less bias after switch release at ss and -40 C.
xr1  rsrc pre_b VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ switch
xr2  rep  vbp   rsrc VDD sky130_fd_pr__pfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit, 4 uA in the pass
xr3  rep  rep   VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ copy of one pass finger
xr4  rep  pre   gp   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch
xr5  rep  pre_b gp   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch

* pin resistor
* The pin sees a test multiplexer or pad of 5 to 20 pF. About 100 kohm keeps
* that capacitance out of the loop.
xrp1 vsl vsl_pin VSS sky130_fd_pr__res_high_po_0p35 l=99.5  $ 100 kohm isolation

.ends footer_regulator
