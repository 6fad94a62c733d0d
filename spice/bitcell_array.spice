* ------------------------------------------------------------------------------
* bitcell_array.spice    16 x 16 cells with bitline precharge
* ------------------------------------------------------------------------------

.subckt bitcell_array VDD VSS pchg_b
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vm vsl

* ------------------------------------------------------------------------------
* Cells, row r on wl<r>, column c on bl<c> and blb<c>
* ------------------------------------------------------------------------------

* row 0
Xcell_0_0   bl0   blb0   wl0  vm  vsl  VSS  bitcell
Xcell_0_1   bl1   blb1   wl0  vm  vsl  VSS  bitcell
Xcell_0_2   bl2   blb2   wl0  vm  vsl  VSS  bitcell
Xcell_0_3   bl3   blb3   wl0  vm  vsl  VSS  bitcell
Xcell_0_4   bl4   blb4   wl0  vm  vsl  VSS  bitcell
Xcell_0_5   bl5   blb5   wl0  vm  vsl  VSS  bitcell
Xcell_0_6   bl6   blb6   wl0  vm  vsl  VSS  bitcell
Xcell_0_7   bl7   blb7   wl0  vm  vsl  VSS  bitcell
Xcell_0_8   bl8   blb8   wl0  vm  vsl  VSS  bitcell
Xcell_0_9   bl9   blb9   wl0  vm  vsl  VSS  bitcell
Xcell_0_10  bl10  blb10  wl0  vm  vsl  VSS  bitcell
Xcell_0_11  bl11  blb11  wl0  vm  vsl  VSS  bitcell
Xcell_0_12  bl12  blb12  wl0  vm  vsl  VSS  bitcell
Xcell_0_13  bl13  blb13  wl0  vm  vsl  VSS  bitcell
Xcell_0_14  bl14  blb14  wl0  vm  vsl  VSS  bitcell
Xcell_0_15  bl15  blb15  wl0  vm  vsl  VSS  bitcell

* row 1
Xcell_1_0   bl0   blb0   wl1  vm  vsl  VSS  bitcell
Xcell_1_1   bl1   blb1   wl1  vm  vsl  VSS  bitcell
Xcell_1_2   bl2   blb2   wl1  vm  vsl  VSS  bitcell
Xcell_1_3   bl3   blb3   wl1  vm  vsl  VSS  bitcell
Xcell_1_4   bl4   blb4   wl1  vm  vsl  VSS  bitcell
Xcell_1_5   bl5   blb5   wl1  vm  vsl  VSS  bitcell
Xcell_1_6   bl6   blb6   wl1  vm  vsl  VSS  bitcell
Xcell_1_7   bl7   blb7   wl1  vm  vsl  VSS  bitcell
Xcell_1_8   bl8   blb8   wl1  vm  vsl  VSS  bitcell
Xcell_1_9   bl9   blb9   wl1  vm  vsl  VSS  bitcell
Xcell_1_10  bl10  blb10  wl1  vm  vsl  VSS  bitcell
Xcell_1_11  bl11  blb11  wl1  vm  vsl  VSS  bitcell
Xcell_1_12  bl12  blb12  wl1  vm  vsl  VSS  bitcell
Xcell_1_13  bl13  blb13  wl1  vm  vsl  VSS  bitcell
Xcell_1_14  bl14  blb14  wl1  vm  vsl  VSS  bitcell
Xcell_1_15  bl15  blb15  wl1  vm  vsl  VSS  bitcell

* row 2
Xcell_2_0   bl0   blb0   wl2  vm  vsl  VSS  bitcell
Xcell_2_1   bl1   blb1   wl2  vm  vsl  VSS  bitcell
Xcell_2_2   bl2   blb2   wl2  vm  vsl  VSS  bitcell
Xcell_2_3   bl3   blb3   wl2  vm  vsl  VSS  bitcell
Xcell_2_4   bl4   blb4   wl2  vm  vsl  VSS  bitcell
Xcell_2_5   bl5   blb5   wl2  vm  vsl  VSS  bitcell
Xcell_2_6   bl6   blb6   wl2  vm  vsl  VSS  bitcell
Xcell_2_7   bl7   blb7   wl2  vm  vsl  VSS  bitcell
Xcell_2_8   bl8   blb8   wl2  vm  vsl  VSS  bitcell
Xcell_2_9   bl9   blb9   wl2  vm  vsl  VSS  bitcell
Xcell_2_10  bl10  blb10  wl2  vm  vsl  VSS  bitcell
Xcell_2_11  bl11  blb11  wl2  vm  vsl  VSS  bitcell
Xcell_2_12  bl12  blb12  wl2  vm  vsl  VSS  bitcell
Xcell_2_13  bl13  blb13  wl2  vm  vsl  VSS  bitcell
Xcell_2_14  bl14  blb14  wl2  vm  vsl  VSS  bitcell
Xcell_2_15  bl15  blb15  wl2  vm  vsl  VSS  bitcell

* row 3
Xcell_3_0   bl0   blb0   wl3  vm  vsl  VSS  bitcell
Xcell_3_1   bl1   blb1   wl3  vm  vsl  VSS  bitcell
Xcell_3_2   bl2   blb2   wl3  vm  vsl  VSS  bitcell
Xcell_3_3   bl3   blb3   wl3  vm  vsl  VSS  bitcell
Xcell_3_4   bl4   blb4   wl3  vm  vsl  VSS  bitcell
Xcell_3_5   bl5   blb5   wl3  vm  vsl  VSS  bitcell
Xcell_3_6   bl6   blb6   wl3  vm  vsl  VSS  bitcell
Xcell_3_7   bl7   blb7   wl3  vm  vsl  VSS  bitcell
Xcell_3_8   bl8   blb8   wl3  vm  vsl  VSS  bitcell
Xcell_3_9   bl9   blb9   wl3  vm  vsl  VSS  bitcell
Xcell_3_10  bl10  blb10  wl3  vm  vsl  VSS  bitcell
Xcell_3_11  bl11  blb11  wl3  vm  vsl  VSS  bitcell
Xcell_3_12  bl12  blb12  wl3  vm  vsl  VSS  bitcell
Xcell_3_13  bl13  blb13  wl3  vm  vsl  VSS  bitcell
Xcell_3_14  bl14  blb14  wl3  vm  vsl  VSS  bitcell
Xcell_3_15  bl15  blb15  wl3  vm  vsl  VSS  bitcell

* row 4
Xcell_4_0   bl0   blb0   wl4  vm  vsl  VSS  bitcell
Xcell_4_1   bl1   blb1   wl4  vm  vsl  VSS  bitcell
Xcell_4_2   bl2   blb2   wl4  vm  vsl  VSS  bitcell
Xcell_4_3   bl3   blb3   wl4  vm  vsl  VSS  bitcell
Xcell_4_4   bl4   blb4   wl4  vm  vsl  VSS  bitcell
Xcell_4_5   bl5   blb5   wl4  vm  vsl  VSS  bitcell
Xcell_4_6   bl6   blb6   wl4  vm  vsl  VSS  bitcell
Xcell_4_7   bl7   blb7   wl4  vm  vsl  VSS  bitcell
Xcell_4_8   bl8   blb8   wl4  vm  vsl  VSS  bitcell
Xcell_4_9   bl9   blb9   wl4  vm  vsl  VSS  bitcell
Xcell_4_10  bl10  blb10  wl4  vm  vsl  VSS  bitcell
Xcell_4_11  bl11  blb11  wl4  vm  vsl  VSS  bitcell
Xcell_4_12  bl12  blb12  wl4  vm  vsl  VSS  bitcell
Xcell_4_13  bl13  blb13  wl4  vm  vsl  VSS  bitcell
Xcell_4_14  bl14  blb14  wl4  vm  vsl  VSS  bitcell
Xcell_4_15  bl15  blb15  wl4  vm  vsl  VSS  bitcell

* row 5
Xcell_5_0   bl0   blb0   wl5  vm  vsl  VSS  bitcell
Xcell_5_1   bl1   blb1   wl5  vm  vsl  VSS  bitcell
Xcell_5_2   bl2   blb2   wl5  vm  vsl  VSS  bitcell
Xcell_5_3   bl3   blb3   wl5  vm  vsl  VSS  bitcell
Xcell_5_4   bl4   blb4   wl5  vm  vsl  VSS  bitcell
Xcell_5_5   bl5   blb5   wl5  vm  vsl  VSS  bitcell
Xcell_5_6   bl6   blb6   wl5  vm  vsl  VSS  bitcell
Xcell_5_7   bl7   blb7   wl5  vm  vsl  VSS  bitcell
Xcell_5_8   bl8   blb8   wl5  vm  vsl  VSS  bitcell
Xcell_5_9   bl9   blb9   wl5  vm  vsl  VSS  bitcell
Xcell_5_10  bl10  blb10  wl5  vm  vsl  VSS  bitcell
Xcell_5_11  bl11  blb11  wl5  vm  vsl  VSS  bitcell
Xcell_5_12  bl12  blb12  wl5  vm  vsl  VSS  bitcell
Xcell_5_13  bl13  blb13  wl5  vm  vsl  VSS  bitcell
Xcell_5_14  bl14  blb14  wl5  vm  vsl  VSS  bitcell
Xcell_5_15  bl15  blb15  wl5  vm  vsl  VSS  bitcell

* row 6
Xcell_6_0   bl0   blb0   wl6  vm  vsl  VSS  bitcell
Xcell_6_1   bl1   blb1   wl6  vm  vsl  VSS  bitcell
Xcell_6_2   bl2   blb2   wl6  vm  vsl  VSS  bitcell
Xcell_6_3   bl3   blb3   wl6  vm  vsl  VSS  bitcell
Xcell_6_4   bl4   blb4   wl6  vm  vsl  VSS  bitcell
Xcell_6_5   bl5   blb5   wl6  vm  vsl  VSS  bitcell
Xcell_6_6   bl6   blb6   wl6  vm  vsl  VSS  bitcell
Xcell_6_7   bl7   blb7   wl6  vm  vsl  VSS  bitcell
Xcell_6_8   bl8   blb8   wl6  vm  vsl  VSS  bitcell
Xcell_6_9   bl9   blb9   wl6  vm  vsl  VSS  bitcell
Xcell_6_10  bl10  blb10  wl6  vm  vsl  VSS  bitcell
Xcell_6_11  bl11  blb11  wl6  vm  vsl  VSS  bitcell
Xcell_6_12  bl12  blb12  wl6  vm  vsl  VSS  bitcell
Xcell_6_13  bl13  blb13  wl6  vm  vsl  VSS  bitcell
Xcell_6_14  bl14  blb14  wl6  vm  vsl  VSS  bitcell
Xcell_6_15  bl15  blb15  wl6  vm  vsl  VSS  bitcell

* row 7
Xcell_7_0   bl0   blb0   wl7  vm  vsl  VSS  bitcell
Xcell_7_1   bl1   blb1   wl7  vm  vsl  VSS  bitcell
Xcell_7_2   bl2   blb2   wl7  vm  vsl  VSS  bitcell
Xcell_7_3   bl3   blb3   wl7  vm  vsl  VSS  bitcell
Xcell_7_4   bl4   blb4   wl7  vm  vsl  VSS  bitcell
Xcell_7_5   bl5   blb5   wl7  vm  vsl  VSS  bitcell
Xcell_7_6   bl6   blb6   wl7  vm  vsl  VSS  bitcell
Xcell_7_7   bl7   blb7   wl7  vm  vsl  VSS  bitcell
Xcell_7_8   bl8   blb8   wl7  vm  vsl  VSS  bitcell
Xcell_7_9   bl9   blb9   wl7  vm  vsl  VSS  bitcell
Xcell_7_10  bl10  blb10  wl7  vm  vsl  VSS  bitcell
Xcell_7_11  bl11  blb11  wl7  vm  vsl  VSS  bitcell
Xcell_7_12  bl12  blb12  wl7  vm  vsl  VSS  bitcell
Xcell_7_13  bl13  blb13  wl7  vm  vsl  VSS  bitcell
Xcell_7_14  bl14  blb14  wl7  vm  vsl  VSS  bitcell
Xcell_7_15  bl15  blb15  wl7  vm  vsl  VSS  bitcell

* row 8
Xcell_8_0   bl0   blb0   wl8  vm  vsl  VSS  bitcell
Xcell_8_1   bl1   blb1   wl8  vm  vsl  VSS  bitcell
Xcell_8_2   bl2   blb2   wl8  vm  vsl  VSS  bitcell
Xcell_8_3   bl3   blb3   wl8  vm  vsl  VSS  bitcell
Xcell_8_4   bl4   blb4   wl8  vm  vsl  VSS  bitcell
Xcell_8_5   bl5   blb5   wl8  vm  vsl  VSS  bitcell
Xcell_8_6   bl6   blb6   wl8  vm  vsl  VSS  bitcell
Xcell_8_7   bl7   blb7   wl8  vm  vsl  VSS  bitcell
Xcell_8_8   bl8   blb8   wl8  vm  vsl  VSS  bitcell
Xcell_8_9   bl9   blb9   wl8  vm  vsl  VSS  bitcell
Xcell_8_10  bl10  blb10  wl8  vm  vsl  VSS  bitcell
Xcell_8_11  bl11  blb11  wl8  vm  vsl  VSS  bitcell
Xcell_8_12  bl12  blb12  wl8  vm  vsl  VSS  bitcell
Xcell_8_13  bl13  blb13  wl8  vm  vsl  VSS  bitcell
Xcell_8_14  bl14  blb14  wl8  vm  vsl  VSS  bitcell
Xcell_8_15  bl15  blb15  wl8  vm  vsl  VSS  bitcell

* row 9
Xcell_9_0   bl0   blb0   wl9  vm  vsl  VSS  bitcell
Xcell_9_1   bl1   blb1   wl9  vm  vsl  VSS  bitcell
Xcell_9_2   bl2   blb2   wl9  vm  vsl  VSS  bitcell
Xcell_9_3   bl3   blb3   wl9  vm  vsl  VSS  bitcell
Xcell_9_4   bl4   blb4   wl9  vm  vsl  VSS  bitcell
Xcell_9_5   bl5   blb5   wl9  vm  vsl  VSS  bitcell
Xcell_9_6   bl6   blb6   wl9  vm  vsl  VSS  bitcell
Xcell_9_7   bl7   blb7   wl9  vm  vsl  VSS  bitcell
Xcell_9_8   bl8   blb8   wl9  vm  vsl  VSS  bitcell
Xcell_9_9   bl9   blb9   wl9  vm  vsl  VSS  bitcell
Xcell_9_10  bl10  blb10  wl9  vm  vsl  VSS  bitcell
Xcell_9_11  bl11  blb11  wl9  vm  vsl  VSS  bitcell
Xcell_9_12  bl12  blb12  wl9  vm  vsl  VSS  bitcell
Xcell_9_13  bl13  blb13  wl9  vm  vsl  VSS  bitcell
Xcell_9_14  bl14  blb14  wl9  vm  vsl  VSS  bitcell
Xcell_9_15  bl15  blb15  wl9  vm  vsl  VSS  bitcell

* row 10
Xcell_10_0   bl0   blb0   wl10  vm  vsl  VSS  bitcell
Xcell_10_1   bl1   blb1   wl10  vm  vsl  VSS  bitcell
Xcell_10_2   bl2   blb2   wl10  vm  vsl  VSS  bitcell
Xcell_10_3   bl3   blb3   wl10  vm  vsl  VSS  bitcell
Xcell_10_4   bl4   blb4   wl10  vm  vsl  VSS  bitcell
Xcell_10_5   bl5   blb5   wl10  vm  vsl  VSS  bitcell
Xcell_10_6   bl6   blb6   wl10  vm  vsl  VSS  bitcell
Xcell_10_7   bl7   blb7   wl10  vm  vsl  VSS  bitcell
Xcell_10_8   bl8   blb8   wl10  vm  vsl  VSS  bitcell
Xcell_10_9   bl9   blb9   wl10  vm  vsl  VSS  bitcell
Xcell_10_10  bl10  blb10  wl10  vm  vsl  VSS  bitcell
Xcell_10_11  bl11  blb11  wl10  vm  vsl  VSS  bitcell
Xcell_10_12  bl12  blb12  wl10  vm  vsl  VSS  bitcell
Xcell_10_13  bl13  blb13  wl10  vm  vsl  VSS  bitcell
Xcell_10_14  bl14  blb14  wl10  vm  vsl  VSS  bitcell
Xcell_10_15  bl15  blb15  wl10  vm  vsl  VSS  bitcell

* row 11
Xcell_11_0   bl0   blb0   wl11  vm  vsl  VSS  bitcell
Xcell_11_1   bl1   blb1   wl11  vm  vsl  VSS  bitcell
Xcell_11_2   bl2   blb2   wl11  vm  vsl  VSS  bitcell
Xcell_11_3   bl3   blb3   wl11  vm  vsl  VSS  bitcell
Xcell_11_4   bl4   blb4   wl11  vm  vsl  VSS  bitcell
Xcell_11_5   bl5   blb5   wl11  vm  vsl  VSS  bitcell
Xcell_11_6   bl6   blb6   wl11  vm  vsl  VSS  bitcell
Xcell_11_7   bl7   blb7   wl11  vm  vsl  VSS  bitcell
Xcell_11_8   bl8   blb8   wl11  vm  vsl  VSS  bitcell
Xcell_11_9   bl9   blb9   wl11  vm  vsl  VSS  bitcell
Xcell_11_10  bl10  blb10  wl11  vm  vsl  VSS  bitcell
Xcell_11_11  bl11  blb11  wl11  vm  vsl  VSS  bitcell
Xcell_11_12  bl12  blb12  wl11  vm  vsl  VSS  bitcell
Xcell_11_13  bl13  blb13  wl11  vm  vsl  VSS  bitcell
Xcell_11_14  bl14  blb14  wl11  vm  vsl  VSS  bitcell
Xcell_11_15  bl15  blb15  wl11  vm  vsl  VSS  bitcell

* row 12
Xcell_12_0   bl0   blb0   wl12  vm  vsl  VSS  bitcell
Xcell_12_1   bl1   blb1   wl12  vm  vsl  VSS  bitcell
Xcell_12_2   bl2   blb2   wl12  vm  vsl  VSS  bitcell
Xcell_12_3   bl3   blb3   wl12  vm  vsl  VSS  bitcell
Xcell_12_4   bl4   blb4   wl12  vm  vsl  VSS  bitcell
Xcell_12_5   bl5   blb5   wl12  vm  vsl  VSS  bitcell
Xcell_12_6   bl6   blb6   wl12  vm  vsl  VSS  bitcell
Xcell_12_7   bl7   blb7   wl12  vm  vsl  VSS  bitcell
Xcell_12_8   bl8   blb8   wl12  vm  vsl  VSS  bitcell
Xcell_12_9   bl9   blb9   wl12  vm  vsl  VSS  bitcell
Xcell_12_10  bl10  blb10  wl12  vm  vsl  VSS  bitcell
Xcell_12_11  bl11  blb11  wl12  vm  vsl  VSS  bitcell
Xcell_12_12  bl12  blb12  wl12  vm  vsl  VSS  bitcell
Xcell_12_13  bl13  blb13  wl12  vm  vsl  VSS  bitcell
Xcell_12_14  bl14  blb14  wl12  vm  vsl  VSS  bitcell
Xcell_12_15  bl15  blb15  wl12  vm  vsl  VSS  bitcell

* row 13
Xcell_13_0   bl0   blb0   wl13  vm  vsl  VSS  bitcell
Xcell_13_1   bl1   blb1   wl13  vm  vsl  VSS  bitcell
Xcell_13_2   bl2   blb2   wl13  vm  vsl  VSS  bitcell
Xcell_13_3   bl3   blb3   wl13  vm  vsl  VSS  bitcell
Xcell_13_4   bl4   blb4   wl13  vm  vsl  VSS  bitcell
Xcell_13_5   bl5   blb5   wl13  vm  vsl  VSS  bitcell
Xcell_13_6   bl6   blb6   wl13  vm  vsl  VSS  bitcell
Xcell_13_7   bl7   blb7   wl13  vm  vsl  VSS  bitcell
Xcell_13_8   bl8   blb8   wl13  vm  vsl  VSS  bitcell
Xcell_13_9   bl9   blb9   wl13  vm  vsl  VSS  bitcell
Xcell_13_10  bl10  blb10  wl13  vm  vsl  VSS  bitcell
Xcell_13_11  bl11  blb11  wl13  vm  vsl  VSS  bitcell
Xcell_13_12  bl12  blb12  wl13  vm  vsl  VSS  bitcell
Xcell_13_13  bl13  blb13  wl13  vm  vsl  VSS  bitcell
Xcell_13_14  bl14  blb14  wl13  vm  vsl  VSS  bitcell
Xcell_13_15  bl15  blb15  wl13  vm  vsl  VSS  bitcell

* row 14
Xcell_14_0   bl0   blb0   wl14  vm  vsl  VSS  bitcell
Xcell_14_1   bl1   blb1   wl14  vm  vsl  VSS  bitcell
Xcell_14_2   bl2   blb2   wl14  vm  vsl  VSS  bitcell
Xcell_14_3   bl3   blb3   wl14  vm  vsl  VSS  bitcell
Xcell_14_4   bl4   blb4   wl14  vm  vsl  VSS  bitcell
Xcell_14_5   bl5   blb5   wl14  vm  vsl  VSS  bitcell
Xcell_14_6   bl6   blb6   wl14  vm  vsl  VSS  bitcell
Xcell_14_7   bl7   blb7   wl14  vm  vsl  VSS  bitcell
Xcell_14_8   bl8   blb8   wl14  vm  vsl  VSS  bitcell
Xcell_14_9   bl9   blb9   wl14  vm  vsl  VSS  bitcell
Xcell_14_10  bl10  blb10  wl14  vm  vsl  VSS  bitcell
Xcell_14_11  bl11  blb11  wl14  vm  vsl  VSS  bitcell
Xcell_14_12  bl12  blb12  wl14  vm  vsl  VSS  bitcell
Xcell_14_13  bl13  blb13  wl14  vm  vsl  VSS  bitcell
Xcell_14_14  bl14  blb14  wl14  vm  vsl  VSS  bitcell
Xcell_14_15  bl15  blb15  wl14  vm  vsl  VSS  bitcell

* row 15
Xcell_15_0   bl0   blb0   wl15  vm  vsl  VSS  bitcell
Xcell_15_1   bl1   blb1   wl15  vm  vsl  VSS  bitcell
Xcell_15_2   bl2   blb2   wl15  vm  vsl  VSS  bitcell
Xcell_15_3   bl3   blb3   wl15  vm  vsl  VSS  bitcell
Xcell_15_4   bl4   blb4   wl15  vm  vsl  VSS  bitcell
Xcell_15_5   bl5   blb5   wl15  vm  vsl  VSS  bitcell
Xcell_15_6   bl6   blb6   wl15  vm  vsl  VSS  bitcell
Xcell_15_7   bl7   blb7   wl15  vm  vsl  VSS  bitcell
Xcell_15_8   bl8   blb8   wl15  vm  vsl  VSS  bitcell
Xcell_15_9   bl9   blb9   wl15  vm  vsl  VSS  bitcell
Xcell_15_10  bl10  blb10  wl15  vm  vsl  VSS  bitcell
Xcell_15_11  bl11  blb11  wl15  vm  vsl  VSS  bitcell
Xcell_15_12  bl12  blb12  wl15  vm  vsl  VSS  bitcell
Xcell_15_13  bl13  blb13  wl15  vm  vsl  VSS  bitcell
Xcell_15_14  bl14  blb14  wl15  vm  vsl  VSS  bitcell
Xcell_15_15  bl15  blb15  wl15  vm  vsl  VSS  bitcell

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

Xprecharge_0   VDD  pchg_b  bl0   blb0   precharge
Xprecharge_1   VDD  pchg_b  bl1   blb1   precharge
Xprecharge_2   VDD  pchg_b  bl2   blb2   precharge
Xprecharge_3   VDD  pchg_b  bl3   blb3   precharge
Xprecharge_4   VDD  pchg_b  bl4   blb4   precharge
Xprecharge_5   VDD  pchg_b  bl5   blb5   precharge
Xprecharge_6   VDD  pchg_b  bl6   blb6   precharge
Xprecharge_7   VDD  pchg_b  bl7   blb7   precharge
Xprecharge_8   VDD  pchg_b  bl8   blb8   precharge
Xprecharge_9   VDD  pchg_b  bl9   blb9   precharge
Xprecharge_10  VDD  pchg_b  bl10  blb10  precharge
Xprecharge_11  VDD  pchg_b  bl11  blb11  precharge
Xprecharge_12  VDD  pchg_b  bl12  blb12  precharge
Xprecharge_13  VDD  pchg_b  bl13  blb13  precharge
Xprecharge_14  VDD  pchg_b  bl14  blb14  precharge
Xprecharge_15  VDD  pchg_b  bl15  blb15  precharge

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* bitlines, 16 cell pitches of metal 1 plus the run to the periphery
Cwire_bl0    bl0    VSS  15f
Cwire_blb0   blb0   VSS  15f
Cwire_bl1    bl1    VSS  15f
Cwire_blb1   blb1   VSS  15f
Cwire_bl2    bl2    VSS  15f
Cwire_blb2   blb2   VSS  15f
Cwire_bl3    bl3    VSS  15f
Cwire_blb3   blb3   VSS  15f
Cwire_bl4    bl4    VSS  15f
Cwire_blb4   blb4   VSS  15f
Cwire_bl5    bl5    VSS  15f
Cwire_blb5   blb5   VSS  15f
Cwire_bl6    bl6    VSS  15f
Cwire_blb6   blb6   VSS  15f
Cwire_bl7    bl7    VSS  15f
Cwire_blb7   blb7   VSS  15f
Cwire_bl8    bl8    VSS  15f
Cwire_blb8   blb8   VSS  15f
Cwire_bl9    bl9    VSS  15f
Cwire_blb9   blb9   VSS  15f
Cwire_bl10   bl10   VSS  15f
Cwire_blb10  blb10  VSS  15f
Cwire_bl11   bl11   VSS  15f
Cwire_blb11  blb11  VSS  15f
Cwire_bl12   bl12   VSS  15f
Cwire_blb12  blb12  VSS  15f
Cwire_bl13   bl13   VSS  15f
Cwire_blb13  blb13  VSS  15f
Cwire_bl14   bl14   VSS  15f
Cwire_blb14  blb14  VSS  15f
Cwire_bl15   bl15   VSS  15f
Cwire_blb15  blb15  VSS  15f

* wordlines, 16 cell widths
Cwire_wl0   wl0   VSS  15f
Cwire_wl1   wl1   VSS  15f
Cwire_wl2   wl2   VSS  15f
Cwire_wl3   wl3   VSS  15f
Cwire_wl4   wl4   VSS  15f
Cwire_wl5   wl5   VSS  15f
Cwire_wl6   wl6   VSS  15f
Cwire_wl7   wl7   VSS  15f
Cwire_wl8   wl8   VSS  15f
Cwire_wl9   wl9   VSS  15f
Cwire_wl10  wl10  VSS  15f
Cwire_wl11  wl11  VSS  15f
Cwire_wl12  wl12  VSS  15f
Cwire_wl13  wl13  VSS  15f
Cwire_wl14  wl14  VSS  15f
Cwire_wl15  wl15  VSS  15f

* retention rails, a strap on every row
* Each rail runs as 16 metal1 straps of about 0.5 x 60 um. At the kit's
* 25.8 aF/um^2 and 40.6 aF/um of fringe (Magic extraction rules) and 44 aF/um
* to a neighbour on each side, the straps make about 180 fF; 300 fF also
* covers the spine and the wiring inside the cells.
Cwire_vm   vm   VSS  300f
Cwire_vsl  vsl  VSS  300f

* n-well under the pull-ups, on VM
* The array is not drawn yet. A logic-rule cell of about 3.0 x 4.6 um holds an
* n-well of about 2.0 x 4.6 um, so 256 cells give about 2,400 um^2, and at the
* kit's 120 aF/um^2 of n-well to substrate (Magic extraction rules) that is
* 0.28 pF. 0.3 pF covers the well's edges.
Cwell_vm   vm   VSS  300f

* precharge gate line
Cwire_pchg  pchg_b  VSS  20f

.ends bitcell_array
