* ------------------------------------------------------------------------------
* bias_generator.spice    Beta-multiplier current reference with enable
* ------------------------------------------------------------------------------
* Unit references for every mirror that taps this block:
*   vbn  nfet_01v8  W = 2 um  L = 2 um  250 nA  (diode xmn1)
*   vbp  pfet_01v8  W = 2 um  L = 2 um  250 nA  (diode xmp2a and xmp2b, two 1 um fingers)

.subckt bias_generator VDD VSS reg_en vbn vbp

* enable inverter
xmi1 en_b reg_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xmi2 en_b reg_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum

* pfet mirror
* Each unit is two 1 um fingers, drawn interdigitated between dummies.
xmp1a vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, long for matching
xmp1b vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, long for matching
xmp2a vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, vbp reference
xmp2b vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, vbp reference
xdp1  VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy
xdp2  VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy

* nfet pair, 1 : 8
* Drawn as a 3 x 3 common centroid with xmn1 in the middle and a dummy column
* on each side.
xmn1  vbn vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, vbn reference
xmn2a vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2b vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2c vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2d vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2e vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2f vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2g vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xmn2h vbp vbn nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ K = 8, repeated unit
xdn1  VSS VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
xdn2  VSS VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
xdn3  VSS VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
xdn4  VSS VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
xdn5  VSS VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy
xdn6  VSS VSS VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy

* degeneration resistor
xr1 nsrc r1  VSS sky130_fd_pr__res_high_po_0p35 l=56  $ sets 250 nA
xr2 r1   r2  VSS sky130_fd_pr__res_high_po_0p35 l=56  $ sets 250 nA
xr3 r2   r3  VSS sky130_fd_pr__res_high_po_0p35 l=56  $ sets 250 nA
xr4 r3   r4  VSS sky130_fd_pr__res_high_po_0p35 l=56  $ sets 250 nA
xr5 r4   r5  VSS sky130_fd_pr__res_high_po_0p35 l=56  $ sets 250 nA
xr6 r5   VSS VSS sky130_fd_pr__res_high_po_0p35 l=56  $ sets 250 nA
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=56  $ dummy
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=56  $ dummy

* disable clamps
xmc1 vbn en_b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch
xmc2 vbp reg_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch

* start-up
* The start node sits at VDD while the block is off, so xms1 kicks vbp the
* moment reg_en rises. The pull-up costs about 0.15 uA, which two unit copies
* sink once running. It is five 0.5/20 um devices, because the kit's ss models
* of the 0.42/20 and 1/8 to 1/20 um pfets give a negative Pclm, which stops any
* run that sets the circuit up twice (reset, or a temperature sweep).
xms1  vbp   start  ssw   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ kicks vbp low
xms2  ssw   reg_en VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, no path when off
xms3a start vbn    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit copy, outsinks the pull-up
xms3b start vbn    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58  $ unit copy, outsinks the pull-up
xms4  start VSS    sp1   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, 1/200 in all
xms5  sp1   VSS    sp2   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, 1/200 in all
xms6  sp2   VSS    sp3   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, 1/200 in all
xms7  sp3   VSS    sp4   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, 1/200 in all
xms8  sp4   VSS    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak pull-up, 1/200 in all

.ends bias_generator
