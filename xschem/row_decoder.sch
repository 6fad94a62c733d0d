v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_decoder    Latched 4-to-16 wordline decoder} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=wlen}
C {iopin.sym} -400 120 0 1 {name=p4 lab=a0}
C {iopin.sym} -400 160 0 1 {name=p5 lab=a1}
C {iopin.sym} -400 200 0 1 {name=p6 lab=a2}
C {iopin.sym} -400 240 0 1 {name=p7 lab=a3}
C {iopin.sym} -400 280 0 1 {name=p8 lab=wl0}
C {iopin.sym} -400 320 0 1 {name=p9 lab=wl1}
C {iopin.sym} -400 360 0 1 {name=p10 lab=wl2}
C {iopin.sym} -400 400 0 1 {name=p11 lab=wl3}
C {iopin.sym} -400 440 0 1 {name=p12 lab=wl4}
C {iopin.sym} -400 480 0 1 {name=p13 lab=wl5}
C {iopin.sym} -400 520 0 1 {name=p14 lab=wl6}
C {iopin.sym} -400 560 0 1 {name=p15 lab=wl7}
C {iopin.sym} -400 600 0 1 {name=p16 lab=wl8}
C {iopin.sym} -400 640 0 1 {name=p17 lab=wl9}
C {iopin.sym} -400 680 0 1 {name=p18 lab=wl10}
C {iopin.sym} -400 720 0 1 {name=p19 lab=wl11}
C {iopin.sym} -400 760 0 1 {name=p20 lab=wl12}
C {iopin.sym} -400 800 0 1 {name=p21 lab=wl13}
C {iopin.sym} -400 840 0 1 {name=p22 lab=wl14}
C {iopin.sym} -400 880 0 1 {name=p23 lab=wl15}
T {enable buffer} 0 40 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_4.sym} 40 120 0 0 {name=Xen_buf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 120 0 0 {name=l0 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 80 120 0 1 {name=l1 sig_type=std_logic lab=wlen_buf}
T {address latches} 0 320 0 0 0.4 0.4 {}
T {Closed while wlen is high, so an address change at the falling clock edge reaches} 0 340 0 0 0.3 0.3 {}
T {the predecoders only after the NAND gates have seen wlen fall.} 0 360 0 0 0.3 0.3 {}
C {sky130_stdcells/dlxtn_1.sym} 40 440 0 0 {name=Xlatch0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -50 430 0 0 {name=l2 sig_type=std_logic lab=a0}
C {lab_pin.sym} -50 450 0 0 {name=l3 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 130 430 0 1 {name=l4 sig_type=std_logic lab=al0}
C {sky130_stdcells/dlxtn_1.sym} 340 440 0 0 {name=Xlatch1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 250 430 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 250 450 0 0 {name=l6 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 430 430 0 1 {name=l7 sig_type=std_logic lab=al1}
C {sky130_stdcells/dlxtn_1.sym} 640 440 0 0 {name=Xlatch2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 550 430 0 0 {name=l8 sig_type=std_logic lab=a2}
C {lab_pin.sym} 550 450 0 0 {name=l9 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 730 430 0 1 {name=l10 sig_type=std_logic lab=al2}
C {sky130_stdcells/dlxtn_1.sym} 940 440 0 0 {name=Xlatch3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 850 430 0 0 {name=l11 sig_type=std_logic lab=a3}
C {lab_pin.sym} 850 450 0 0 {name=l12 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1030 430 0 1 {name=l13 sig_type=std_logic lab=al3}
T {complements} 0 640 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 40 720 0 0 {name=Xinv0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 720 0 0 {name=l14 sig_type=std_logic lab=al0}
C {lab_pin.sym} 80 720 0 1 {name=l15 sig_type=std_logic lab=al0_b}
C {sky130_stdcells/inv_1.sym} 340 720 0 0 {name=Xinv1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 720 0 0 {name=l16 sig_type=std_logic lab=al1}
C {lab_pin.sym} 380 720 0 1 {name=l17 sig_type=std_logic lab=al1_b}
C {sky130_stdcells/inv_1.sym} 640 720 0 0 {name=Xinv2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 720 0 0 {name=l18 sig_type=std_logic lab=al2}
C {lab_pin.sym} 680 720 0 1 {name=l19 sig_type=std_logic lab=al2_b}
C {sky130_stdcells/inv_1.sym} 940 720 0 0 {name=Xinv3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 720 0 0 {name=l20 sig_type=std_logic lab=al3}
C {lab_pin.sym} 980 720 0 1 {name=l21 sig_type=std_logic lab=al3_b}
T {predecoders} 0 920 0 0 0.4 0.4 {}
C {sky130_stdcells/nor2_1.sym} 40 1000 0 0 {name=Xpre_low0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 980 0 0 {name=l22 sig_type=std_logic lab=al1}
C {lab_pin.sym} -20 1020 0 0 {name=l23 sig_type=std_logic lab=al0}
C {lab_pin.sym} 100 1000 0 1 {name=l24 sig_type=std_logic lab=low0}
C {sky130_stdcells/nor2_1.sym} 340 1000 0 0 {name=Xpre_low1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 980 0 0 {name=l25 sig_type=std_logic lab=al1}
C {lab_pin.sym} 280 1020 0 0 {name=l26 sig_type=std_logic lab=al0_b}
C {lab_pin.sym} 400 1000 0 1 {name=l27 sig_type=std_logic lab=low1}
C {sky130_stdcells/nor2_1.sym} 640 1000 0 0 {name=Xpre_low2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 980 0 0 {name=l28 sig_type=std_logic lab=al1_b}
C {lab_pin.sym} 580 1020 0 0 {name=l29 sig_type=std_logic lab=al0}
C {lab_pin.sym} 700 1000 0 1 {name=l30 sig_type=std_logic lab=low2}
C {sky130_stdcells/nor2_1.sym} 940 1000 0 0 {name=Xpre_low3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 980 0 0 {name=l31 sig_type=std_logic lab=al1_b}
C {lab_pin.sym} 880 1020 0 0 {name=l32 sig_type=std_logic lab=al0_b}
C {lab_pin.sym} 1000 1000 0 1 {name=l33 sig_type=std_logic lab=low3}
C {sky130_stdcells/nor2_1.sym} 1240 1000 0 0 {name=Xpre_high0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1180 980 0 0 {name=l34 sig_type=std_logic lab=al3}
C {lab_pin.sym} 1180 1020 0 0 {name=l35 sig_type=std_logic lab=al2}
C {lab_pin.sym} 1300 1000 0 1 {name=l36 sig_type=std_logic lab=high0}
C {sky130_stdcells/nor2_1.sym} 1540 1000 0 0 {name=Xpre_high1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1480 980 0 0 {name=l37 sig_type=std_logic lab=al3}
C {lab_pin.sym} 1480 1020 0 0 {name=l38 sig_type=std_logic lab=al2_b}
C {lab_pin.sym} 1600 1000 0 1 {name=l39 sig_type=std_logic lab=high1}
C {sky130_stdcells/nor2_1.sym} 1840 1000 0 0 {name=Xpre_high2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 980 0 0 {name=l40 sig_type=std_logic lab=al3_b}
C {lab_pin.sym} 1780 1020 0 0 {name=l41 sig_type=std_logic lab=al2}
C {lab_pin.sym} 1900 1000 0 1 {name=l42 sig_type=std_logic lab=high2}
C {sky130_stdcells/nor2_1.sym} 2140 1000 0 0 {name=Xpre_high3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2080 980 0 0 {name=l43 sig_type=std_logic lab=al3_b}
C {lab_pin.sym} 2080 1020 0 0 {name=l44 sig_type=std_logic lab=al2_b}
C {lab_pin.sym} 2200 1000 0 1 {name=l45 sig_type=std_logic lab=high3}
T {row select} 0 1400 0 0 0.4 0.4 {}
C {sky130_stdcells/nand3_1.sym} 40 1480 0 0 {name=Xselect0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1440 0 0 {name=l46 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} -20 1480 0 0 {name=l47 sig_type=std_logic lab=low0}
C {lab_pin.sym} -20 1520 0 0 {name=l48 sig_type=std_logic lab=high0}
C {lab_pin.sym} 100 1480 0 1 {name=l49 sig_type=std_logic lab=select0_b}
C {sky130_stdcells/nand3_1.sym} 340 1480 0 0 {name=Xselect1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1440 0 0 {name=l50 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 280 1480 0 0 {name=l51 sig_type=std_logic lab=low1}
C {lab_pin.sym} 280 1520 0 0 {name=l52 sig_type=std_logic lab=high0}
C {lab_pin.sym} 400 1480 0 1 {name=l53 sig_type=std_logic lab=select1_b}
C {sky130_stdcells/nand3_1.sym} 640 1480 0 0 {name=Xselect2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 1440 0 0 {name=l54 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 580 1480 0 0 {name=l55 sig_type=std_logic lab=low2}
C {lab_pin.sym} 580 1520 0 0 {name=l56 sig_type=std_logic lab=high0}
C {lab_pin.sym} 700 1480 0 1 {name=l57 sig_type=std_logic lab=select2_b}
C {sky130_stdcells/nand3_1.sym} 940 1480 0 0 {name=Xselect3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 1440 0 0 {name=l58 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 880 1480 0 0 {name=l59 sig_type=std_logic lab=low3}
C {lab_pin.sym} 880 1520 0 0 {name=l60 sig_type=std_logic lab=high0}
C {lab_pin.sym} 1000 1480 0 1 {name=l61 sig_type=std_logic lab=select3_b}
C {sky130_stdcells/nand3_1.sym} 1240 1480 0 0 {name=Xselect4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1180 1440 0 0 {name=l62 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1180 1480 0 0 {name=l63 sig_type=std_logic lab=low0}
C {lab_pin.sym} 1180 1520 0 0 {name=l64 sig_type=std_logic lab=high1}
C {lab_pin.sym} 1300 1480 0 1 {name=l65 sig_type=std_logic lab=select4_b}
C {sky130_stdcells/nand3_1.sym} 1540 1480 0 0 {name=Xselect5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1480 1440 0 0 {name=l66 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1480 1480 0 0 {name=l67 sig_type=std_logic lab=low1}
C {lab_pin.sym} 1480 1520 0 0 {name=l68 sig_type=std_logic lab=high1}
C {lab_pin.sym} 1600 1480 0 1 {name=l69 sig_type=std_logic lab=select5_b}
C {sky130_stdcells/nand3_1.sym} 1840 1480 0 0 {name=Xselect6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 1440 0 0 {name=l70 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1780 1480 0 0 {name=l71 sig_type=std_logic lab=low2}
C {lab_pin.sym} 1780 1520 0 0 {name=l72 sig_type=std_logic lab=high1}
C {lab_pin.sym} 1900 1480 0 1 {name=l73 sig_type=std_logic lab=select6_b}
C {sky130_stdcells/nand3_1.sym} 2140 1480 0 0 {name=Xselect7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2080 1440 0 0 {name=l74 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 2080 1480 0 0 {name=l75 sig_type=std_logic lab=low3}
C {lab_pin.sym} 2080 1520 0 0 {name=l76 sig_type=std_logic lab=high1}
C {lab_pin.sym} 2200 1480 0 1 {name=l77 sig_type=std_logic lab=select7_b}
C {sky130_stdcells/nand3_1.sym} 40 1680 0 0 {name=Xselect8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1640 0 0 {name=l78 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} -20 1680 0 0 {name=l79 sig_type=std_logic lab=low0}
C {lab_pin.sym} -20 1720 0 0 {name=l80 sig_type=std_logic lab=high2}
C {lab_pin.sym} 100 1680 0 1 {name=l81 sig_type=std_logic lab=select8_b}
C {sky130_stdcells/nand3_1.sym} 340 1680 0 0 {name=Xselect9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1640 0 0 {name=l82 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 280 1680 0 0 {name=l83 sig_type=std_logic lab=low1}
C {lab_pin.sym} 280 1720 0 0 {name=l84 sig_type=std_logic lab=high2}
C {lab_pin.sym} 400 1680 0 1 {name=l85 sig_type=std_logic lab=select9_b}
C {sky130_stdcells/nand3_1.sym} 640 1680 0 0 {name=Xselect10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 1640 0 0 {name=l86 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 580 1680 0 0 {name=l87 sig_type=std_logic lab=low2}
C {lab_pin.sym} 580 1720 0 0 {name=l88 sig_type=std_logic lab=high2}
C {lab_pin.sym} 700 1680 0 1 {name=l89 sig_type=std_logic lab=select10_b}
C {sky130_stdcells/nand3_1.sym} 940 1680 0 0 {name=Xselect11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 1640 0 0 {name=l90 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 880 1680 0 0 {name=l91 sig_type=std_logic lab=low3}
C {lab_pin.sym} 880 1720 0 0 {name=l92 sig_type=std_logic lab=high2}
C {lab_pin.sym} 1000 1680 0 1 {name=l93 sig_type=std_logic lab=select11_b}
C {sky130_stdcells/nand3_1.sym} 1240 1680 0 0 {name=Xselect12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1180 1640 0 0 {name=l94 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1180 1680 0 0 {name=l95 sig_type=std_logic lab=low0}
C {lab_pin.sym} 1180 1720 0 0 {name=l96 sig_type=std_logic lab=high3}
C {lab_pin.sym} 1300 1680 0 1 {name=l97 sig_type=std_logic lab=select12_b}
C {sky130_stdcells/nand3_1.sym} 1540 1680 0 0 {name=Xselect13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1480 1640 0 0 {name=l98 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1480 1680 0 0 {name=l99 sig_type=std_logic lab=low1}
C {lab_pin.sym} 1480 1720 0 0 {name=l100 sig_type=std_logic lab=high3}
C {lab_pin.sym} 1600 1680 0 1 {name=l101 sig_type=std_logic lab=select13_b}
C {sky130_stdcells/nand3_1.sym} 1840 1680 0 0 {name=Xselect14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 1640 0 0 {name=l102 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 1780 1680 0 0 {name=l103 sig_type=std_logic lab=low2}
C {lab_pin.sym} 1780 1720 0 0 {name=l104 sig_type=std_logic lab=high3}
C {lab_pin.sym} 1900 1680 0 1 {name=l105 sig_type=std_logic lab=select14_b}
C {sky130_stdcells/nand3_1.sym} 2140 1680 0 0 {name=Xselect15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2080 1640 0 0 {name=l106 sig_type=std_logic lab=wlen_buf}
C {lab_pin.sym} 2080 1680 0 0 {name=l107 sig_type=std_logic lab=low3}
C {lab_pin.sym} 2080 1720 0 0 {name=l108 sig_type=std_logic lab=high3}
C {lab_pin.sym} 2200 1680 0 1 {name=l109 sig_type=std_logic lab=select15_b}
T {wordline drivers} 0 2080 0 0 0.4 0.4 {}
T {inv_2 for 32 access gates (about 50 fF) plus about 20 fF of wordline wire} 0 2100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 40 2180 0 0 {name=Xdriver0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 2180 0 0 {name=l110 sig_type=std_logic lab=select0_b}
C {lab_pin.sym} 80 2180 0 1 {name=l111 sig_type=std_logic lab=wl0}
C {sky130_stdcells/inv_2.sym} 340 2180 0 0 {name=Xdriver1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 2180 0 0 {name=l112 sig_type=std_logic lab=select1_b}
C {lab_pin.sym} 380 2180 0 1 {name=l113 sig_type=std_logic lab=wl1}
C {sky130_stdcells/inv_2.sym} 640 2180 0 0 {name=Xdriver2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 2180 0 0 {name=l114 sig_type=std_logic lab=select2_b}
C {lab_pin.sym} 680 2180 0 1 {name=l115 sig_type=std_logic lab=wl2}
C {sky130_stdcells/inv_2.sym} 940 2180 0 0 {name=Xdriver3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 2180 0 0 {name=l116 sig_type=std_logic lab=select3_b}
C {lab_pin.sym} 980 2180 0 1 {name=l117 sig_type=std_logic lab=wl3}
C {sky130_stdcells/inv_2.sym} 1240 2180 0 0 {name=Xdriver4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1200 2180 0 0 {name=l118 sig_type=std_logic lab=select4_b}
C {lab_pin.sym} 1280 2180 0 1 {name=l119 sig_type=std_logic lab=wl4}
C {sky130_stdcells/inv_2.sym} 1540 2180 0 0 {name=Xdriver5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 2180 0 0 {name=l120 sig_type=std_logic lab=select5_b}
C {lab_pin.sym} 1580 2180 0 1 {name=l121 sig_type=std_logic lab=wl5}
C {sky130_stdcells/inv_2.sym} 1840 2180 0 0 {name=Xdriver6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1800 2180 0 0 {name=l122 sig_type=std_logic lab=select6_b}
C {lab_pin.sym} 1880 2180 0 1 {name=l123 sig_type=std_logic lab=wl6}
C {sky130_stdcells/inv_2.sym} 2140 2180 0 0 {name=Xdriver7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2100 2180 0 0 {name=l124 sig_type=std_logic lab=select7_b}
C {lab_pin.sym} 2180 2180 0 1 {name=l125 sig_type=std_logic lab=wl7}
C {sky130_stdcells/inv_2.sym} 40 2380 0 0 {name=Xdriver8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 0 2380 0 0 {name=l126 sig_type=std_logic lab=select8_b}
C {lab_pin.sym} 80 2380 0 1 {name=l127 sig_type=std_logic lab=wl8}
C {sky130_stdcells/inv_2.sym} 340 2380 0 0 {name=Xdriver9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 2380 0 0 {name=l128 sig_type=std_logic lab=select9_b}
C {lab_pin.sym} 380 2380 0 1 {name=l129 sig_type=std_logic lab=wl9}
C {sky130_stdcells/inv_2.sym} 640 2380 0 0 {name=Xdriver10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 2380 0 0 {name=l130 sig_type=std_logic lab=select10_b}
C {lab_pin.sym} 680 2380 0 1 {name=l131 sig_type=std_logic lab=wl10}
C {sky130_stdcells/inv_2.sym} 940 2380 0 0 {name=Xdriver11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 2380 0 0 {name=l132 sig_type=std_logic lab=select11_b}
C {lab_pin.sym} 980 2380 0 1 {name=l133 sig_type=std_logic lab=wl11}
C {sky130_stdcells/inv_2.sym} 1240 2380 0 0 {name=Xdriver12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1200 2380 0 0 {name=l134 sig_type=std_logic lab=select12_b}
C {lab_pin.sym} 1280 2380 0 1 {name=l135 sig_type=std_logic lab=wl12}
C {sky130_stdcells/inv_2.sym} 1540 2380 0 0 {name=Xdriver13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 2380 0 0 {name=l136 sig_type=std_logic lab=select13_b}
C {lab_pin.sym} 1580 2380 0 1 {name=l137 sig_type=std_logic lab=wl13}
C {sky130_stdcells/inv_2.sym} 1840 2380 0 0 {name=Xdriver14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1800 2380 0 0 {name=l138 sig_type=std_logic lab=select14_b}
C {lab_pin.sym} 1880 2380 0 1 {name=l139 sig_type=std_logic lab=wl14}
C {sky130_stdcells/inv_2.sym} 2140 2380 0 0 {name=Xdriver15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2100 2380 0 0 {name=l140 sig_type=std_logic lab=select15_b}
C {lab_pin.sym} 2180 2380 0 1 {name=l141 sig_type=std_logic lab=wl15}
