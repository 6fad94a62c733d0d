Zebret bias generator alone, reference current after enable
* ------------------------------------------------------------------------------
* bias_generator_alone.sp    Bias generator reference current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsupply  vdd_in   0    {vdd}
rsupply  vdd_in   VDD  10
vss      VSS      0    0

ven      en_in    0    pwl(0 0 1u 0 1.1u {vdd})
xbuf_en  en_in    VSS  VSS VDD VDD reg_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Block and its mirror loads
* ------------------------------------------------------------------------------
xdut VDD VSS reg_en vbn vbp bias_generator

* one unit tail of each polarity
xload_n  tail_n  vbn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p  tail_p  vbp  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
rload_n  VDD     tail_n  1meg
rload_p  tail_p  VSS     1meg

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The unit current flows through the six degeneration resistors, so the drop
* on nsrc is the reference current times their sum.
.control
set num_threads=1
save v(xdut.nsrc) v(reg_en)
tran 2n 8u
meas tran nsrc_drop avg v(xdut.nsrc) from=6u to=8u
let nsrc_mv = nsrc_drop*1000
echo "nsrc_mv = $&nsrc_mv"
.endc

.end
