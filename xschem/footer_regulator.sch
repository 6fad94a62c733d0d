v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {footer_regulator    VSL footer loop with nfet pass} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
T {Mirrors tap the bias generator's units:} 0 -150 0 0 0.3 0.3 {}
T {vbp  pfet_01v8  W = 2 um  L = 2 um  250 nA} 0 -130 0 0 0.3 0.3 {}
T {The loop's inverting input is sense_vsl. It reaches the diode side of the} 0 -110 0 0 0.3 0.3 {}
T {OTA because the pass device inverts once more.} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=reg_en}
C {iopin.sym} -400 120 0 1 {name=p4 lab=sw_on}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 1 {name=p6 lab=vbp}
C {iopin.sym} -400 240 0 1 {name=p7 lab=vref1}
C {iopin.sym} -400 280 0 1 {name=p8 lab=sense_vsl}
C {iopin.sym} -400 320 0 1 {name=p9 lab=vsl}
C {iopin.sym} -400 360 0 1 {name=p10 lab=vsl_pin}
T {enable and pre-bias logic} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=l1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l0 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 60 90 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 120 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {logic, minimum} -20 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=l2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 90 0 1 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 360 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {logic, minimum} 280 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 120 0 0 {name=l3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l8 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 660 90 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 120 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {logic, minimum} 580 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 120 0 0 {name=l4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 150 0 1 {name=l12 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 920 120 0 0 {name=l13 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 960 90 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 120 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {logic, minimum} 880 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 120 0 0 {name=l5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 90 0 1 {name=l16 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1220 120 0 0 {name=l17 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 1260 150 0 1 {name=l18 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1260 120 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {logic, minimum} 1180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 0 0 {name=l6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 90 0 1 {name=l20 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1520 120 0 0 {name=l21 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 1560 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 120 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {logic, minimum} 1480 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 120 0 0 {name=l7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 150 0 1 {name=l24 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1820 120 0 0 {name=l25 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1860 90 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 120 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {logic, minimum} 1780 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 120 0 0 {name=l8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 90 0 1 {name=l28 sig_type=std_logic lab=pre}
C {lab_pin.sym} 2120 120 0 0 {name=l29 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2160 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 120 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {logic, minimum} 2080 190 0 0 0.25 0.25 {}
T {OTA tail, 0.5 uA} 0 520 0 0 0.4 0.4 {}
T {The tail is switched off during pre-bias so that the saturated OTA does not} 0 540 0 0 0.3 0.3 {}
T {pull the pass gate away from the replica.} 0 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 640 0 0 {name=t1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 670 0 1 {name=l32 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 20 640 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 610 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 640 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {two units} -20 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 640 0 0 {name=t2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 670 0 1 {name=l36 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 320 640 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 610 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 640 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {two units} 280 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 640 0 0 {name=t3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 640 0 0 {name=l41 sig_type=std_logic lab=pre}
C {lab_pin.sym} 660 610 0 1 {name=l42 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 660 640 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {switch, few mV drop} 580 710 0 0 0.25 0.25 {}
T {input pair and mirror} 0 840 0 0 0.4 0.4 {}
T {Narrow, long lvt inputs on a VDD body raise the tail node, which keeps xi2} 0 860 0 0 0.3 0.3 {}
T {out of triode. Each device is two 1/8 um fingers, 16 um^2 for about 4 mV of} 0 880 0 0 0.3 0.3 {}
T {offset, drawn as a common-centroid pair.} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 980 0 0 {name=i1a W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1010 0 1 {name=l44 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 980 0 0 {name=l45 sig_type=std_logic lab=sense_vsl}
C {lab_pin.sym} 60 950 0 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 980 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {high Vsg for swing} -20 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 980 0 0 {name=i1b W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1010 0 1 {name=l48 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 980 0 0 {name=l49 sig_type=std_logic lab=sense_vsl}
C {lab_pin.sym} 360 950 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 980 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {high Vsg for swing} 280 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 980 0 0 {name=i2a W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l52 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 980 0 0 {name=l53 sig_type=std_logic lab=vref1}
C {lab_pin.sym} 660 950 0 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 980 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {high Vsg for swing} 580 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 980 0 0 {name=i2b W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l56 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 980 0 0 {name=l57 sig_type=std_logic lab=vref1}
C {lab_pin.sym} 960 950 0 1 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 980 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {high Vsg for swing} 880 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 980 0 0 {name=m1a W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 950 0 1 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 980 0 0 {name=l61 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1260 1010 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 980 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {lvt, low Vgs leaves xi1 headroom} 1180 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 980 0 0 {name=m1b W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 950 0 1 {name=l64 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1520 980 0 0 {name=l65 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1560 1010 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 980 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {lvt, low Vgs leaves xi1 headroom} 1480 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 980 0 0 {name=m2a W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 950 0 1 {name=l68 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1820 980 0 0 {name=l69 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1860 1010 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 980 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {lvt, low Vgs leaves xi1 headroom} 1780 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 980 0 0 {name=m2b W=2 L=4 nf=1 mult=1 model=nfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 950 0 1 {name=l72 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2120 980 0 0 {name=l73 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2160 1010 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 980 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {lvt, low Vgs leaves xi1 headroom} 2080 1050 0 0 0.25 0.25 {}
T {pass device, sixteen fingers} 0 1380 0 0 0.4 0.4 {}
T {Twice the width of the 45 uA minimum, because at ff, 125 C and 1.62 V the} 0 1400 0 0 0.3 0.3 {}
T {gate drive it needs would take xi2 out of saturation.} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1500 0 0 {name=p1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1470 0 1 {name=l76 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 20 1500 0 0 {name=l77 sig_type=std_logic lab=gp}
C {lab_pin.sym} 60 1530 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1500 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} -20 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1500 0 0 {name=p2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1470 0 1 {name=l80 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 320 1500 0 0 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 360 1530 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1500 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 280 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1500 0 0 {name=p3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1470 0 1 {name=l84 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 620 1500 0 0 {name=l85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 1530 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1500 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 580 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1500 0 0 {name=p4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1470 0 1 {name=l88 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 920 1500 0 0 {name=l89 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 1530 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1500 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 880 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=p5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 1 {name=l92 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1220 1500 0 0 {name=l93 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 1530 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1500 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 1180 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1500 0 0 {name=p6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 1 {name=l96 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1520 1500 0 0 {name=l97 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 1530 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 1500 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 1480 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1500 0 0 {name=p7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 1470 0 1 {name=l100 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1820 1500 0 0 {name=l101 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1860 1530 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1500 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 1780 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1500 0 0 {name=p8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 1470 0 1 {name=l104 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 2120 1500 0 0 {name=l105 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2160 1530 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 1500 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 2080 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1700 0 0 {name=p9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1670 0 1 {name=l108 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 20 1700 0 0 {name=l109 sig_type=std_logic lab=gp}
C {lab_pin.sym} 60 1730 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1700 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} -20 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1700 0 0 {name=p10 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1670 0 1 {name=l112 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 320 1700 0 0 {name=l113 sig_type=std_logic lab=gp}
C {lab_pin.sym} 360 1730 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1700 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 280 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1700 0 0 {name=p11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1670 0 1 {name=l116 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 620 1700 0 0 {name=l117 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 1730 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1700 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 580 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1700 0 0 {name=p12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1670 0 1 {name=l120 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 920 1700 0 0 {name=l121 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 1730 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1700 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 880 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=p13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 1 {name=l124 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1220 1700 0 0 {name=l125 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 1730 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1700 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 1180 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1700 0 0 {name=p14 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 1670 0 1 {name=l128 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1520 1700 0 0 {name=l129 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 1730 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 1700 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 1480 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1700 0 0 {name=p15 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 1670 0 1 {name=l132 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 1820 1700 0 0 {name=l133 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1860 1730 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1700 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 1780 1770 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1700 0 0 {name=p16 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 1670 0 1 {name=l136 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 2120 1700 0 0 {name=l137 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2160 1730 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 1700 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {45 uA at 0.26 V, low Vgs} 2080 1770 0 0 0.25 0.25 {}
T {Miller compensation} 0 2100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 2180 0 0 {name=rz1 L=44.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 2210 0 1 {name=l140 sig_type=std_logic lab=gp}
C {lab_pin.sym} 40 2150 0 0 {name=l141 sig_type=std_logic lab=cz}
C {lab_pin.sym} 20 2180 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {50 kohm, above 1/gm2 at 2 uA} -20 2250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 2180 0 0 {name=cc1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 2150 0 0 {name=l143 sig_type=std_logic lab=cz}
C {lab_pin.sym} 340 2210 0 1 {name=l144 sig_type=std_logic lab=vsl}
T {about 0.5 MHz} 280 2250 0 0 0.25 0.25 {}
T {disable clamp} 0 2380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2460 0 0 {name=c1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2430 0 1 {name=l145 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2460 0 0 {name=l146 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 60 2490 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 2460 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {switch} -20 2530 0 0 0.25 0.25 {}
T {minimum-current clamp} 0 2660 0 0 0.4 0.4 {}
T {After switch release VSL rises from VSS on the bleed, and the saturated OTA} 0 2680 0 0 0.3 0.3 {}
T {would park the gate at VSS, then slew it up through Cc once VSL arrives. The} 0 2700 0 0 0.3 0.3 {}
T {clamp holds the pass at about 1 uA instead, near its operating gate} 0 2720 0 0 0.3 0.3 {}
T {voltage. In regulation the bleed keeps the pass above 2 uA and the clamp is} 0 2740 0 0 0.3 0.3 {}
T {idle. The sink is four units in series, because the kit's ss models give a} 0 2760 0 0 0.3 0.3 {}
T {single 1/4 or 2/8 um pfet a negative Pclm. The clamp's devices are placed} 0 2780 0 0 0.3 0.3 {}
T {together to keep knode short, because its quarter-unit sink must slew it.} 0 2800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2880 0 0 {name=k1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2850 0 1 {name=l149 sig_type=std_logic lab=knode}
C {lab_pin.sym} 20 2880 0 0 {name=l150 sig_type=std_logic lab=gp}
C {lab_pin.sym} 60 2910 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 2880 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {copy of one pass finger} -20 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2880 0 0 {name=k2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 2910 0 1 {name=l153 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 320 2880 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 2850 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 2880 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {unit, four in series for 1/4} 280 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2880 0 0 {name=k3 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 2910 0 1 {name=l157 sig_type=std_logic lab=ks2}
C {lab_pin.sym} 620 2880 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 660 2850 0 1 {name=l159 sig_type=std_logic lab=ks1}
C {lab_pin.sym} 660 2880 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {unit, four in series for 1/4} 580 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2880 0 0 {name=k4 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 2910 0 1 {name=l161 sig_type=std_logic lab=ks3}
C {lab_pin.sym} 920 2880 0 0 {name=l162 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 2850 0 1 {name=l163 sig_type=std_logic lab=ks2}
C {lab_pin.sym} 960 2880 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {unit, four in series for 1/4} 880 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2880 0 0 {name=k5 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 2910 0 1 {name=l165 sig_type=std_logic lab=knode}
C {lab_pin.sym} 1220 2880 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 2850 0 1 {name=l167 sig_type=std_logic lab=ks3}
C {lab_pin.sym} 1260 2880 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {unit, four in series for 1/4} 1180 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 2880 0 0 {name=k6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 2850 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2880 0 0 {name=l170 sig_type=std_logic lab=knode}
C {lab_pin.sym} 1560 2910 0 1 {name=l171 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 2880 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {sources the tail} 1480 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2880 0 0 {name=k7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 2850 0 1 {name=l173 sig_type=std_logic lab=knode}
C {lab_pin.sym} 1820 2880 0 0 {name=l174 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1860 2910 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 2880 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {switch, clamp off when disabled} 1780 2950 0 0 0.25 0.25 {}
T {pre-bias replica, one pass finger at one unit} 0 3080 0 0 0.4 0.4 {}
T {The replica sets 4 uA in the pass, twice the bleed, because a two-finger} 0 3100 0 0 0.3 0.3 {}
T {replica (2 uA) left 10 mV less bias after switch release at ss and -40 C.} 0 3120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 3200 0 0 {name=r1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 3230 0 1 {name=l177 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 3200 0 0 {name=l178 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 60 3170 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 3200 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {switch} -20 3270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3200 0 0 {name=r2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 3230 0 1 {name=l181 sig_type=std_logic lab=rep}
C {lab_pin.sym} 320 3200 0 0 {name=l182 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 3170 0 1 {name=l183 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 360 3200 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {unit, 4 uA in the pass} 280 3270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3200 0 0 {name=r3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 3170 0 1 {name=l185 sig_type=std_logic lab=rep}
C {lab_pin.sym} 620 3200 0 0 {name=l186 sig_type=std_logic lab=rep}
C {lab_pin.sym} 660 3230 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 3200 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {copy of one pass finger} 580 3270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 3200 0 0 {name=r4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 3170 0 1 {name=l189 sig_type=std_logic lab=rep}
C {lab_pin.sym} 920 3200 0 0 {name=l190 sig_type=std_logic lab=pre}
C {lab_pin.sym} 960 3230 0 1 {name=l191 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 3200 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {switch} 880 3270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 3200 0 0 {name=r5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 3230 0 1 {name=l193 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1220 3200 0 0 {name=l194 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1260 3170 0 1 {name=l195 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 3200 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {switch} 1180 3270 0 0 0.25 0.25 {}
T {pin resistor} 0 3400 0 0 0.4 0.4 {}
T {The pin sees a test multiplexer or pad of 5 to 20 pF. About 100 kohm keeps} 0 3420 0 0 0.3 0.3 {}
T {that capacitance out of the loop.} 0 3440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 3520 0 0 {name=rp1 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 3550 0 1 {name=l197 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 40 3490 0 0 {name=l198 sig_type=std_logic lab=vsl_pin}
C {lab_pin.sym} 20 3520 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {100 kohm isolation} -20 3590 0 0 0.25 0.25 {}
