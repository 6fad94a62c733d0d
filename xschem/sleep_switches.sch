v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sleep_switches    Rail switches and switched bleed} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=sw_on}
C {iopin.sym} -400 120 0 1 {name=p4 lab=reg_en}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vm}
C {iopin.sym} -400 200 0 1 {name=p6 lab=vsl}
T {switch gate drive} 0 40 0 0 0.4 0.4 {}
T {first stage sized for the 100 um header gate} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 140 0 0 {name=drv1_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 110 0 1 {name=l0 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 20 140 0 0 {name=l1 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 60 170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 140 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 140 0 0 {name=drv1_p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l4 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 320 140 0 0 {name=l5 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 360 110 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 140 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=drv2_n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l8 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 620 140 0 0 {name=l9 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 660 170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 140 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 140 0 0 {name=drv2_p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l12 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 920 140 0 0 {name=l13 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 960 110 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 140 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {footer switch, 12 x 5 um} 0 340 0 0 0.4 0.4 {}
T {13 ohm at tt keeps a 16-bit read under 50 mV of VSL rise. At L = 0.15 um the} 0 360 0 0 0.3 0.3 {}
T {nfet leaks about 14 pA/um at ff, 125 C and 0.3 V, far below the bleed.} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 460 0 0 {name=foot0 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 430 0 1 {name=l16 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 20 460 0 0 {name=l17 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 60 490 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 460 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 460 0 0 {name=foot1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 430 0 1 {name=l20 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 320 460 0 0 {name=l21 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 360 490 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 460 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 460 0 0 {name=foot2 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l24 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 620 460 0 0 {name=l25 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 660 490 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 460 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 460 0 0 {name=foot3 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 430 0 1 {name=l28 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 920 460 0 0 {name=l29 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 960 490 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 460 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=foot4 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l32 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1220 460 0 0 {name=l33 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 1260 490 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 460 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 460 0 0 {name=foot5 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 430 0 1 {name=l36 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1520 460 0 0 {name=l37 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 1560 490 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 460 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 460 0 0 {name=foot6 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 430 0 1 {name=l40 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1820 460 0 0 {name=l41 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 1860 490 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 460 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2140 460 0 0 {name=foot7 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 430 0 1 {name=l44 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 2120 460 0 0 {name=l45 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 2160 490 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 460 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 660 0 0 {name=foot8 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 630 0 1 {name=l48 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 20 660 0 0 {name=l49 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 60 690 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 660 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 660 0 0 {name=foot9 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l52 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 320 660 0 0 {name=l53 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 360 690 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 660 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=foot10 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l56 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 620 660 0 0 {name=l57 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 660 690 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 660 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 660 0 0 {name=foot11 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 630 0 1 {name=l60 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 920 660 0 0 {name=l61 sig_type=std_logic lab=foot_g}
C {lab_pin.sym} 960 690 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 660 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {header switch, 20 x 5 um} 0 860 0 0 0.4 0.4 {}
T {L = 0.25 um because the pfet at 0.15 um leaks 18 nA/um at ff, 125 C and} 0 880 0 0 0.3 0.3 {}
T {1.98 V, which would exceed the bleed at this width.} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 980 0 0 {name=head0 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1010 0 1 {name=l64 sig_type=std_logic lab=vm}
C {lab_pin.sym} 20 980 0 0 {name=l65 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 60 950 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 980 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 980 0 0 {name=head1 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1010 0 1 {name=l68 sig_type=std_logic lab=vm}
C {lab_pin.sym} 320 980 0 0 {name=l69 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 360 950 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 980 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 980 0 0 {name=head2 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l72 sig_type=std_logic lab=vm}
C {lab_pin.sym} 620 980 0 0 {name=l73 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 660 950 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 980 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 980 0 0 {name=head3 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l76 sig_type=std_logic lab=vm}
C {lab_pin.sym} 920 980 0 0 {name=l77 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 960 950 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 980 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 980 0 0 {name=head4 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l80 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1220 980 0 0 {name=l81 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 1260 950 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 980 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 980 0 0 {name=head5 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l84 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1520 980 0 0 {name=l85 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 1560 950 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 980 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 980 0 0 {name=head6 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 1010 0 1 {name=l88 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1820 980 0 0 {name=l89 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 1860 950 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 980 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2140 980 0 0 {name=head7 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 1010 0 1 {name=l92 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2120 980 0 0 {name=l93 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 2160 950 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 980 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1180 0 0 {name=head8 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1210 0 1 {name=l96 sig_type=std_logic lab=vm}
C {lab_pin.sym} 20 1180 0 0 {name=l97 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 60 1150 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1180 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 1180 0 0 {name=head9 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1210 0 1 {name=l100 sig_type=std_logic lab=vm}
C {lab_pin.sym} 320 1180 0 0 {name=l101 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 360 1150 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1180 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1180 0 0 {name=head10 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1210 0 1 {name=l104 sig_type=std_logic lab=vm}
C {lab_pin.sym} 620 1180 0 0 {name=l105 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 660 1150 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1180 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 1180 0 0 {name=head11 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1210 0 1 {name=l108 sig_type=std_logic lab=vm}
C {lab_pin.sym} 920 1180 0 0 {name=l109 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 960 1150 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1180 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1180 0 0 {name=head12 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 1210 0 1 {name=l112 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1220 1180 0 0 {name=l113 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 1260 1150 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1180 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1180 0 0 {name=head13 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 1210 0 1 {name=l116 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1520 1180 0 0 {name=l117 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 1560 1150 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 1180 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1180 0 0 {name=head14 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 1210 0 1 {name=l120 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1820 1180 0 0 {name=l121 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 1860 1150 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1180 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1180 0 0 {name=head15 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 1210 0 1 {name=l124 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2120 1180 0 0 {name=l125 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 2160 1150 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 1180 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1380 0 0 {name=head16 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1410 0 1 {name=l128 sig_type=std_logic lab=vm}
C {lab_pin.sym} 20 1380 0 0 {name=l129 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 60 1350 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1380 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 1380 0 0 {name=head17 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1410 0 1 {name=l132 sig_type=std_logic lab=vm}
C {lab_pin.sym} 320 1380 0 0 {name=l133 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 360 1350 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1380 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1380 0 0 {name=head18 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l136 sig_type=std_logic lab=vm}
C {lab_pin.sym} 620 1380 0 0 {name=l137 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 660 1350 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1380 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 1380 0 0 {name=head19 W=5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l140 sig_type=std_logic lab=vm}
C {lab_pin.sym} 920 1380 0 0 {name=l141 sig_type=std_logic lab=sw_on_b}
C {lab_pin.sym} 960 1350 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1380 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {bleed gate drive} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1660 0 0 {name=drv3_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1630 0 1 {name=l144 sig_type=std_logic lab=reg_en_b}
C {lab_pin.sym} 20 1660 0 0 {name=l145 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 60 1690 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1660 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 1660 0 0 {name=drv3_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1690 0 1 {name=l148 sig_type=std_logic lab=reg_en_b}
C {lab_pin.sym} 320 1660 0 0 {name=l149 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 360 1630 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1660 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 1660 0 0 {name=drv4_n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1630 0 1 {name=l152 sig_type=std_logic lab=bleed_g}
C {lab_pin.sym} 620 1660 0 0 {name=l153 sig_type=std_logic lab=reg_en_b}
C {lab_pin.sym} 660 1690 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1660 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 1660 0 0 {name=drv4_p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1690 0 1 {name=l156 sig_type=std_logic lab=bleed_g}
C {lab_pin.sym} 920 1660 0 0 {name=l157 sig_type=std_logic lab=reg_en_b}
C {lab_pin.sym} 960 1630 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1660 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {bleed, 4 x 100 kohm} 0 1860 0 0 0.4 0.4 {}
T {995 ohm/um plus 960 ohm of ends at tt for the 0.35 um body} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 1960 0 0 {name=bleed0 L=99.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 1990 0 1 {name=l160 sig_type=std_logic lab=vm}
C {lab_pin.sym} 40 1930 0 0 {name=l161 sig_type=std_logic lab=bleed1}
C {lab_pin.sym} 20 1960 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 1960 0 0 {name=bleed1 L=99.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 1990 0 1 {name=l163 sig_type=std_logic lab=bleed1}
C {lab_pin.sym} 340 1930 0 0 {name=l164 sig_type=std_logic lab=bleed2}
C {lab_pin.sym} 320 1960 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1960 0 0 {name=bleed2 L=99.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1990 0 1 {name=l166 sig_type=std_logic lab=bleed2}
C {lab_pin.sym} 640 1930 0 0 {name=l167 sig_type=std_logic lab=bleed3}
C {lab_pin.sym} 620 1960 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1960 0 0 {name=bleed3 L=99.54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1990 0 1 {name=l169 sig_type=std_logic lab=bleed3}
C {lab_pin.sym} 940 1930 0 0 {name=l170 sig_type=std_logic lab=bleed4}
C {lab_pin.sym} 920 1960 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {switch on the low side, where the gate sees about 1.3 V} 0 2160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2240 0 0 {name=bleed_sw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2210 0 1 {name=l172 sig_type=std_logic lab=bleed4}
C {lab_pin.sym} 20 2240 0 0 {name=l173 sig_type=std_logic lab=bleed_g}
C {lab_pin.sym} 60 2270 0 1 {name=l174 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 60 2240 0 1 {name=l175 sig_type=std_logic lab=VSS}
