* ------------------------------------------------------------------------------
* row_decoder.spice    Latched 4-to-16 wordline decoder
* ------------------------------------------------------------------------------

.subckt row_decoder VDD VSS wlen a0 a1 a2 a3
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15

* enable buffer
Xen_buf  wlen  VSS  VSS  VDD  VDD  wlen_buf  sky130_fd_sc_hd__buf_4

* address latches
* Closed while wlen is high, so an address change at the falling clock edge reaches
* the predecoders only after the NAND gates have seen wlen fall.
Xlatch0  a0  wlen_buf  VSS  VSS  VDD  VDD  al0  sky130_fd_sc_hd__dlxtn_1
Xlatch1  a1  wlen_buf  VSS  VSS  VDD  VDD  al1  sky130_fd_sc_hd__dlxtn_1
Xlatch2  a2  wlen_buf  VSS  VSS  VDD  VDD  al2  sky130_fd_sc_hd__dlxtn_1
Xlatch3  a3  wlen_buf  VSS  VSS  VDD  VDD  al3  sky130_fd_sc_hd__dlxtn_1

* complements
Xinv0  al0  VSS  VSS  VDD  VDD  al0_b  sky130_fd_sc_hd__inv_1
Xinv1  al1  VSS  VSS  VDD  VDD  al1_b  sky130_fd_sc_hd__inv_1
Xinv2  al2  VSS  VSS  VDD  VDD  al2_b  sky130_fd_sc_hd__inv_1
Xinv3  al3  VSS  VSS  VDD  VDD  al3_b  sky130_fd_sc_hd__inv_1

* predecoders
Xpre_low0   al1    al0    VSS  VSS  VDD  VDD  low0   sky130_fd_sc_hd__nor2_1
Xpre_low1   al1    al0_b  VSS  VSS  VDD  VDD  low1   sky130_fd_sc_hd__nor2_1
Xpre_low2   al1_b  al0    VSS  VSS  VDD  VDD  low2   sky130_fd_sc_hd__nor2_1
Xpre_low3   al1_b  al0_b  VSS  VSS  VDD  VDD  low3   sky130_fd_sc_hd__nor2_1
Xpre_high0  al3    al2    VSS  VSS  VDD  VDD  high0  sky130_fd_sc_hd__nor2_1
Xpre_high1  al3    al2_b  VSS  VSS  VDD  VDD  high1  sky130_fd_sc_hd__nor2_1
Xpre_high2  al3_b  al2    VSS  VSS  VDD  VDD  high2  sky130_fd_sc_hd__nor2_1
Xpre_high3  al3_b  al2_b  VSS  VSS  VDD  VDD  high3  sky130_fd_sc_hd__nor2_1

* row select
Xselect0   wlen_buf  low0  high0  VSS  VSS  VDD  VDD  select0_b   sky130_fd_sc_hd__nand3_1
Xselect1   wlen_buf  low1  high0  VSS  VSS  VDD  VDD  select1_b   sky130_fd_sc_hd__nand3_1
Xselect2   wlen_buf  low2  high0  VSS  VSS  VDD  VDD  select2_b   sky130_fd_sc_hd__nand3_1
Xselect3   wlen_buf  low3  high0  VSS  VSS  VDD  VDD  select3_b   sky130_fd_sc_hd__nand3_1
Xselect4   wlen_buf  low0  high1  VSS  VSS  VDD  VDD  select4_b   sky130_fd_sc_hd__nand3_1
Xselect5   wlen_buf  low1  high1  VSS  VSS  VDD  VDD  select5_b   sky130_fd_sc_hd__nand3_1
Xselect6   wlen_buf  low2  high1  VSS  VSS  VDD  VDD  select6_b   sky130_fd_sc_hd__nand3_1
Xselect7   wlen_buf  low3  high1  VSS  VSS  VDD  VDD  select7_b   sky130_fd_sc_hd__nand3_1
Xselect8   wlen_buf  low0  high2  VSS  VSS  VDD  VDD  select8_b   sky130_fd_sc_hd__nand3_1
Xselect9   wlen_buf  low1  high2  VSS  VSS  VDD  VDD  select9_b   sky130_fd_sc_hd__nand3_1
Xselect10  wlen_buf  low2  high2  VSS  VSS  VDD  VDD  select10_b  sky130_fd_sc_hd__nand3_1
Xselect11  wlen_buf  low3  high2  VSS  VSS  VDD  VDD  select11_b  sky130_fd_sc_hd__nand3_1
Xselect12  wlen_buf  low0  high3  VSS  VSS  VDD  VDD  select12_b  sky130_fd_sc_hd__nand3_1
Xselect13  wlen_buf  low1  high3  VSS  VSS  VDD  VDD  select13_b  sky130_fd_sc_hd__nand3_1
Xselect14  wlen_buf  low2  high3  VSS  VSS  VDD  VDD  select14_b  sky130_fd_sc_hd__nand3_1
Xselect15  wlen_buf  low3  high3  VSS  VSS  VDD  VDD  select15_b  sky130_fd_sc_hd__nand3_1

* wordline drivers
* inv_2 for 32 access gates (about 50 fF) plus about 20 fF of wordline wire
Xdriver0   select0_b   VSS  VSS  VDD  VDD  wl0   sky130_fd_sc_hd__inv_2
Xdriver1   select1_b   VSS  VSS  VDD  VDD  wl1   sky130_fd_sc_hd__inv_2
Xdriver2   select2_b   VSS  VSS  VDD  VDD  wl2   sky130_fd_sc_hd__inv_2
Xdriver3   select3_b   VSS  VSS  VDD  VDD  wl3   sky130_fd_sc_hd__inv_2
Xdriver4   select4_b   VSS  VSS  VDD  VDD  wl4   sky130_fd_sc_hd__inv_2
Xdriver5   select5_b   VSS  VSS  VDD  VDD  wl5   sky130_fd_sc_hd__inv_2
Xdriver6   select6_b   VSS  VSS  VDD  VDD  wl6   sky130_fd_sc_hd__inv_2
Xdriver7   select7_b   VSS  VSS  VDD  VDD  wl7   sky130_fd_sc_hd__inv_2
Xdriver8   select8_b   VSS  VSS  VDD  VDD  wl8   sky130_fd_sc_hd__inv_2
Xdriver9   select9_b   VSS  VSS  VDD  VDD  wl9   sky130_fd_sc_hd__inv_2
Xdriver10  select10_b  VSS  VSS  VDD  VDD  wl10  sky130_fd_sc_hd__inv_2
Xdriver11  select11_b  VSS  VSS  VDD  VDD  wl11  sky130_fd_sc_hd__inv_2
Xdriver12  select12_b  VSS  VSS  VDD  VDD  wl12  sky130_fd_sc_hd__inv_2
Xdriver13  select13_b  VSS  VSS  VDD  VDD  wl13  sky130_fd_sc_hd__inv_2
Xdriver14  select14_b  VSS  VSS  VDD  VDD  wl14  sky130_fd_sc_hd__inv_2
Xdriver15  select15_b  VSS  VSS  VDD  VDD  wl15  sky130_fd_sc_hd__inv_2

.ends row_decoder
