v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_generator    Beta-multiplier current reference with enable} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
T {Unit references for every mirror that taps this block:} 0 -150 0 0 0.3 0.3 {}
T {vbn  nfet_01v8  W = 2 um  L = 2 um  250 nA  (diode xmn1)} 0 -130 0 0 0.3 0.3 {}
T {vbp  pfet_01v8  W = 2 um  L = 2 um  250 nA  (diode xmp2a and xmp2b, two 1 um fingers)} 0 -110 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=reg_en}
C {iopin.sym} -400 120 0 1 {name=p4 lab=vbn}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vbp}
T {enable inverter} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=mi1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 60 90 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 120 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {logic, minimum} -20 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=mi2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 90 0 1 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 360 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {logic, minimum} 280 190 0 0 0.25 0.25 {}
T {pfet mirror} 0 320 0 0 0.4 0.4 {}
T {Each unit is two 1 um fingers, drawn interdigitated between dummies.} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 420 0 0 {name=mp1a W=1 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 450 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 420 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 390 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 420 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {unit, long for matching} -20 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 420 0 0 {name=mp1b W=1 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 450 0 1 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 420 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 390 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 420 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {unit, long for matching} 280 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 420 0 0 {name=mp2a W=1 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 420 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 390 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 420 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {unit, vbp reference} 580 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 420 0 0 {name=mp2b W=1 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 420 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 390 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 420 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {unit, vbp reference} 880 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 420 0 0 {name=dp1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 450 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 420 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 390 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 420 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {dummy} 1180 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 420 0 0 {name=dp2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 450 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 420 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 390 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 420 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {dummy} 1480 490 0 0 0.25 0.25 {}
T {nfet pair, 1 : 8} 0 620 0 0 0.4 0.4 {}
T {Drawn as a 3 x 3 common centroid with xmn1 in the middle and a dummy column} 0 640 0 0 0.3 0.3 {}
T {on each side.} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 740 0 0 {name=mn1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 710 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 740 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 770 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 740 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {unit, vbn reference} -20 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 740 0 0 {name=mn2a W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 710 0 1 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 740 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 770 0 1 {name=l38 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 360 740 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 280 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 740 0 0 {name=mn2b W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 710 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 740 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 770 0 1 {name=l42 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 660 740 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 580 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 740 0 0 {name=mn2c W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 740 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 770 0 1 {name=l46 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 960 740 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 880 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=mn2d W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 710 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 740 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 770 0 1 {name=l50 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1260 740 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 1180 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 740 0 0 {name=mn2e W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 710 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 740 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1560 770 0 1 {name=l54 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1560 740 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 1480 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 740 0 0 {name=mn2f W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 710 0 1 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 740 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1860 770 0 1 {name=l58 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1860 740 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 1780 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 740 0 0 {name=mn2g W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 710 0 1 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 740 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2160 770 0 1 {name=l62 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 2160 740 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} 2080 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 940 0 0 {name=mn2h W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 910 0 1 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 940 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 970 0 1 {name=l66 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 60 940 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {K = 8, repeated unit} -20 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 940 0 0 {name=dn1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 910 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 940 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 970 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 940 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {dummy} 280 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 940 0 0 {name=dn2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 910 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 940 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 970 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 940 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {dummy} 580 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 940 0 0 {name=dn3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 940 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 970 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 940 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {dummy} 880 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 940 0 0 {name=dn4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 910 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 940 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 970 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 940 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {dummy} 1180 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 940 0 0 {name=dn5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 910 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 940 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 970 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 940 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {dummy} 1480 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 940 0 0 {name=dn6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 910 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 940 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 970 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 940 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {dummy} 1780 1010 0 0 0.25 0.25 {}
T {degeneration resistor} 0 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 1220 0 0 {name=r1 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 1250 0 1 {name=l92 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 40 1190 0 0 {name=l93 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 1220 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {sets 250 nA} -20 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 1220 0 0 {name=r2 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 1250 0 1 {name=l95 sig_type=std_logic lab=r1}
C {lab_pin.sym} 340 1190 0 0 {name=l96 sig_type=std_logic lab=r2}
C {lab_pin.sym} 320 1220 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {sets 250 nA} 280 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1220 0 0 {name=r3 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1250 0 1 {name=l98 sig_type=std_logic lab=r2}
C {lab_pin.sym} 640 1190 0 0 {name=l99 sig_type=std_logic lab=r3}
C {lab_pin.sym} 620 1220 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {sets 250 nA} 580 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1220 0 0 {name=r4 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1250 0 1 {name=l101 sig_type=std_logic lab=r3}
C {lab_pin.sym} 940 1190 0 0 {name=l102 sig_type=std_logic lab=r4}
C {lab_pin.sym} 920 1220 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {sets 250 nA} 880 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1220 0 0 {name=r5 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1250 0 1 {name=l104 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1240 1190 0 0 {name=l105 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1220 1220 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {sets 250 nA} 1180 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 1220 0 0 {name=r6 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1250 0 1 {name=l107 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1540 1190 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1220 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {sets 250 nA} 1480 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 1220 0 0 {name=rd1 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 1250 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1190 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1220 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {dummy} 1780 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2140 1220 0 0 {name=rd2 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2140 1250 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 1190 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1220 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {dummy} 2080 1290 0 0 0.25 0.25 {}
T {disable clamps} 0 1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1700 0 0 {name=mc1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1670 0 1 {name=l116 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1700 0 0 {name=l117 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 60 1730 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1700 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {switch} -20 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1700 0 0 {name=mc2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1730 0 1 {name=l120 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1700 0 0 {name=l121 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 360 1670 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1700 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {switch} 280 1770 0 0 0.25 0.25 {}
T {start-up} 0 1900 0 0 0.4 0.4 {}
T {The start node sits at VDD while the block is off, so xms1 kicks vbp the} 0 1920 0 0 0.3 0.3 {}
T {moment reg_en rises. The pull-up costs about 0.15 uA, which two unit copies} 0 1940 0 0 0.3 0.3 {}
T {sink once running. It is five 0.5/20 um devices, because the kit's ss models} 0 1960 0 0 0.3 0.3 {}
T {of the 0.42/20 and 1/8 to 1/20 um pfets give a negative Pclm, which stops any} 0 1980 0 0 0.3 0.3 {}
T {run that sets the circuit up twice (reset, or a temperature sweep).} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2080 0 0 {name=ms1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2050 0 1 {name=l124 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2080 0 0 {name=l125 sig_type=std_logic lab=start}
C {lab_pin.sym} 60 2110 0 1 {name=l126 sig_type=std_logic lab=ssw}
C {lab_pin.sym} 60 2080 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {kicks vbp low} -20 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2080 0 0 {name=ms2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 2050 0 1 {name=l128 sig_type=std_logic lab=ssw}
C {lab_pin.sym} 320 2080 0 0 {name=l129 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 360 2110 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 2080 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {switch, no path when off} 280 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2080 0 0 {name=ms3a W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l132 sig_type=std_logic lab=start}
C {lab_pin.sym} 620 2080 0 0 {name=l133 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 2110 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 2080 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {unit copy, outsinks the pull-up} 580 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2080 0 0 {name=ms3b W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 2050 0 1 {name=l136 sig_type=std_logic lab=start}
C {lab_pin.sym} 920 2080 0 0 {name=l137 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 2110 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 2080 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {unit copy, outsinks the pull-up} 880 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2080 0 0 {name=ms4 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 2110 0 1 {name=l140 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 2080 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 2050 0 1 {name=l142 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1260 2080 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {weak pull-up, 1/200 in all} 1180 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2080 0 0 {name=ms5 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 2110 0 1 {name=l144 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1520 2080 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 2050 0 1 {name=l146 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1560 2080 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {weak pull-up, 1/200 in all} 1480 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2080 0 0 {name=ms6 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 2110 0 1 {name=l148 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1820 2080 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 2050 0 1 {name=l150 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1860 2080 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {weak pull-up, 1/200 in all} 1780 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 2080 0 0 {name=ms7 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 2110 0 1 {name=l152 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 2120 2080 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 2050 0 1 {name=l154 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 2160 2080 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {weak pull-up, 1/200 in all} 2080 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2280 0 0 {name=ms8 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2310 0 1 {name=l156 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 20 2280 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 2250 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 2280 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {weak pull-up, 1/200 in all} -20 2350 0 0 0.25 0.25 {}
