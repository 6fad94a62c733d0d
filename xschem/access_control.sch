v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {access_control    Access enables and timing from CLK} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=CLK}
C {iopin.sym} -400 120 0 1 {name=p4 lab=CE}
C {iopin.sym} -400 160 0 1 {name=p5 lab=WE}
C {iopin.sym} -400 200 0 1 {name=p6 lab=iso}
C {iopin.sym} -400 240 0 1 {name=p7 lab=wlen}
C {iopin.sym} -400 280 0 1 {name=p8 lab=pchg_b}
C {iopin.sym} -400 320 0 1 {name=p9 lab=saen}
C {iopin.sym} -400 360 0 1 {name=p10 lab=wen}
C {iopin.sym} -400 400 0 1 {name=p11 lab=iso_pins}
T {clock gate} 0 40 0 0 0.4 0.4 {}
T {The gate's latch holds iso as it was before the rising edge, so iso arriving} 0 60 0 0 0.3 0.3 {}
T {after the edge neither shortens nor cancels the access, and in sleep the} 0 80 0 0 0.3 0.3 {}
T {periphery clock stays low.} 0 100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 40 180 0 0 {name=Xiso_inv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 180 0 0 {name=l0 sig_type=std_logic lab=iso}
C {lab_pin.sym} 80 180 0 1 {name=l1 sig_type=std_logic lab=iso_b}
C {sky130_stdcells/dlclkp_1.sym} 340 180 0 0 {name=Xgate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 250 170 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 250 190 0 0 {name=l3 sig_type=std_logic lab=iso_b}
C {lab_pin.sym} 430 170 0 1 {name=l4 sig_type=std_logic lab=gclk}
T {pin isolation enable} 0 380 0 0 0.4 0.4 {}
T {iso rises just after the edge that captures the last access, so the pins are} 0 400 0 0 0.3 0.3 {}
T {isolated only once gclk has fallen and the address and data latches have} 0 420 0 0 0.3 0.3 {}
T {closed. gclk stays low in sleep, so the latch is transparent there and} 0 440 0 0 0.3 0.3 {}
T {releases the pins as soon as iso falls on wake.} 0 460 0 0 0.3 0.3 {}
C {sky130_stdcells/dlxtn_1.sym} 40 540 0 0 {name=Xiso_hold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -50 530 0 0 {name=l5 sig_type=std_logic lab=iso}
C {lab_pin.sym} -50 550 0 0 {name=l6 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 130 530 0 1 {name=l7 sig_type=std_logic lab=iso_held}
C {sky130_stdcells/buf_2.sym} 340 540 0 0 {name=Xiso_buf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 540 0 0 {name=l8 sig_type=std_logic lab=iso_held}
C {lab_pin.sym} 380 540 0 1 {name=l9 sig_type=std_logic lab=iso_pins}
T {enable registers} 0 740 0 0 0.4 0.4 {}
C {sky130_stdcells/dfxtp_1.sym} 40 820 0 0 {name=Xce_reg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -50 810 0 0 {name=l10 sig_type=std_logic lab=gclk}
C {lab_pin.sym} -50 830 0 0 {name=l11 sig_type=std_logic lab=CE}
C {lab_pin.sym} 130 810 0 1 {name=l12 sig_type=std_logic lab=ce_r}
C {sky130_stdcells/dfxtp_1.sym} 340 820 0 0 {name=Xwe_reg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 250 810 0 0 {name=l13 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 250 830 0 0 {name=l14 sig_type=std_logic lab=WE}
C {lab_pin.sym} 430 810 0 1 {name=l15 sig_type=std_logic lab=we_r}
T {delay chain} 0 1020 0 0 0.4 0.4 {}
T {gclk_d1 opens the wordline after precharge is off and fires the sense} 0 1040 0 0 0.3 0.3 {}
T {amplifiers after the falling edge. gclk_d2, about 2 ns later at tt, ends the} 0 1060 0 0 0.3 0.3 {}
T {sense pulse and releases precharge.} 0 1080 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 40 1160 0 0 {name=Xdelay0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 1160 0 0 {name=l16 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 80 1160 0 1 {name=l17 sig_type=std_logic lab=delay0}
C {sky130_stdcells/dlygate4sd3_1.sym} 340 1160 0 0 {name=Xdelay1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 1160 0 0 {name=l18 sig_type=std_logic lab=delay0}
C {lab_pin.sym} 380 1160 0 1 {name=l19 sig_type=std_logic lab=gclk_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 640 1160 0 0 {name=Xdelay2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 1160 0 0 {name=l20 sig_type=std_logic lab=gclk_d1}
C {lab_pin.sym} 680 1160 0 1 {name=l21 sig_type=std_logic lab=delay2}
C {sky130_stdcells/dlygate4sd3_1.sym} 940 1160 0 0 {name=Xdelay3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 1160 0 0 {name=l22 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 980 1160 0 1 {name=l23 sig_type=std_logic lab=delay3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1240 1160 0 0 {name=Xdelay4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1200 1160 0 0 {name=l24 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1280 1160 0 1 {name=l25 sig_type=std_logic lab=delay4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1540 1160 0 0 {name=Xdelay5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 1160 0 0 {name=l26 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 1580 1160 0 1 {name=l27 sig_type=std_logic lab=delay5}
C {sky130_stdcells/dlygate4sd3_1.sym} 1840 1160 0 0 {name=Xdelay6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1800 1160 0 0 {name=l28 sig_type=std_logic lab=delay5}
C {lab_pin.sym} 1880 1160 0 1 {name=l29 sig_type=std_logic lab=delay6}
C {sky130_stdcells/dlygate4sd3_1.sym} 2140 1160 0 0 {name=Xdelay7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2100 1160 0 0 {name=l30 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 2180 1160 0 1 {name=l31 sig_type=std_logic lab=gclk_d2}
T {enables} 0 1560 0 0 0.4 0.4 {}
T {saen is high from the fall of gclk_d1 to the fall of gclk_d2, in reads only} 0 1580 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 40 1660 0 0 {name=Xwl_and VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1640 0 0 {name=l32 sig_type=std_logic lab=ce_r}
C {lab_pin.sym} -20 1680 0 0 {name=l33 sig_type=std_logic lab=gclk_d1}
C {lab_pin.sym} 100 1660 0 1 {name=l34 sig_type=std_logic lab=wlen_i}
C {sky130_stdcells/and3_1.sym} 340 1660 0 0 {name=Xwr_and VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1620 0 0 {name=l35 sig_type=std_logic lab=ce_r}
C {lab_pin.sym} 280 1660 0 0 {name=l36 sig_type=std_logic lab=we_r}
C {lab_pin.sym} 280 1700 0 0 {name=l37 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 400 1660 0 1 {name=l38 sig_type=std_logic lab=wen_i}
C {sky130_stdcells/and4bb_1.sym} 640 1660 0 0 {name=Xsa_and VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 1600 0 0 {name=l39 sig_type=std_logic lab=we_r}
C {lab_pin.sym} 580 1640 0 0 {name=l40 sig_type=std_logic lab=gclk_d1}
C {lab_pin.sym} 580 1680 0 0 {name=l41 sig_type=std_logic lab=ce_r}
C {lab_pin.sym} 580 1720 0 0 {name=l42 sig_type=std_logic lab=gclk_d2}
C {lab_pin.sym} 700 1660 0 1 {name=l43 sig_type=std_logic lab=saen_i}
C {sky130_stdcells/o21a_1.sym} 940 1660 0 0 {name=Xpc_or VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 1620 0 0 {name=l44 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 860 1660 0 0 {name=l45 sig_type=std_logic lab=gclk_d2}
C {lab_pin.sym} 860 1700 0 0 {name=l46 sig_type=std_logic lab=ce_r}
C {lab_pin.sym} 1020 1660 0 1 {name=l47 sig_type=std_logic lab=pchg_i}
T {output buffers} 0 1860 0 0 0.4 0.4 {}
T {saen drives 16 sense amplifier tails and resets, about 250 fF with wire} 0 1880 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 40 1960 0 0 {name=Xwl_buf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 1960 0 0 {name=l48 sig_type=std_logic lab=wlen_i}
C {lab_pin.sym} 80 1960 0 1 {name=l49 sig_type=std_logic lab=wlen}
C {sky130_stdcells/buf_4.sym} 340 1960 0 0 {name=Xwr_buf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 1960 0 0 {name=l50 sig_type=std_logic lab=wen_i}
C {lab_pin.sym} 380 1960 0 1 {name=l51 sig_type=std_logic lab=wen}
C {sky130_stdcells/buf_8.sym} 640 1960 0 0 {name=Xsa_buf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 1960 0 0 {name=l52 sig_type=std_logic lab=saen_i}
C {lab_pin.sym} 680 1960 0 1 {name=l53 sig_type=std_logic lab=saen}
C {sky130_stdcells/buf_4.sym} 940 1960 0 0 {name=Xpc_buf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 1960 0 0 {name=l54 sig_type=std_logic lab=pchg_i}
C {lab_pin.sym} 980 1960 0 1 {name=l55 sig_type=std_logic lab=pchg_b}
