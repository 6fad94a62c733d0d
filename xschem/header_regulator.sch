v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header_regulator    VM header loop with pfet pass} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
T {Mirrors tap the bias generator's units:} 0 -150 0 0 0.3 0.3 {}
T {vbn  nfet_01v8  W = 2 um  L = 2 um  250 nA} 0 -130 0 0 0.3 0.3 {}
T {The loop's inverting input is sense_vm. It reaches the diode side of the} 0 -110 0 0 0.3 0.3 {}
T {OTA because the pass device inverts once more.} 0 -90 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=reg_en}
C {iopin.sym} -400 120 0 1 {name=p4 lab=sw_on}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 1 {name=p6 lab=vbp}
C {iopin.sym} -400 240 0 1 {name=p7 lab=vref2}
C {iopin.sym} -400 280 0 1 {name=p8 lab=sense_vm}
C {iopin.sym} -400 320 0 1 {name=p9 lab=vm}
C {iopin.sym} -400 360 0 1 {name=p10 lab=vm_pin}
T {enable and pre-bias logic} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 120 0 0 {name=l3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 150 0 1 {name=l0 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 60 90 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 120 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {logic, minimum} -20 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 120 0 0 {name=l4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 150 0 1 {name=l4 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 320 120 0 0 {name=l5 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 360 90 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 120 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {logic, minimum} 280 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=l5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l8 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 620 120 0 0 {name=l9 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 660 150 0 1 {name=l10 sig_type=std_logic lab=nand}
C {lab_pin.sym} 660 120 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {logic, minimum} 580 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 0 {name=l6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 90 0 1 {name=l12 sig_type=std_logic lab=nand}
C {lab_pin.sym} 920 120 0 0 {name=l13 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 960 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {logic, minimum} 880 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 120 0 0 {name=l7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 150 0 1 {name=l16 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 120 0 0 {name=l17 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1260 90 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 120 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {logic, minimum} 1180 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 0 0 {name=l8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 90 0 1 {name=l20 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1520 120 0 0 {name=l21 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1560 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 120 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {logic, minimum} 1480 190 0 0 0.25 0.25 {}
T {OTA tail, 1.5 uA} 0 320 0 0 0.4 0.4 {}
T {The tail is switched off during pre-bias so that the saturated OTA does not} 0 340 0 0 0.3 0.3 {}
T {pull the pass gate away from the replica.} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 440 0 0 {name=t1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 410 0 1 {name=l24 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 20 440 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 470 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 440 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {six units} -20 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 440 0 0 {name=t2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l28 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 320 440 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 470 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 440 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {six units} 280 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=t3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l32 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 620 440 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 470 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {six units} 580 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 440 0 0 {name=t4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l36 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 920 440 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 960 470 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 440 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {six units} 880 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 440 0 0 {name=t5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l40 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 1220 440 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 470 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 440 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {six units} 1180 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 440 0 0 {name=t6 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 410 0 1 {name=l44 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 1520 440 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1560 470 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 440 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {six units} 1480 510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 440 0 0 {name=t7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 410 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 440 0 0 {name=l49 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1860 470 0 1 {name=l50 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 1860 440 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {switch, few mV drop} 1780 510 0 0 0.25 0.25 {}
T {input pair and lvt mirror} 0 640 0 0 0.4 0.4 {}
T {A pfet_01v8 diode would need about 1.1 V and starve the pair at 1.62 V.} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 740 0 0 {name=i1 W=16 L=1 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 710 0 1 {name=l52 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 740 0 0 {name=l53 sig_type=std_logic lab=sense_vm}
C {lab_pin.sym} 60 770 0 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 740 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {weak inversion, gm for 2 MHz} -20 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 740 0 0 {name=i2 W=16 L=1 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 710 0 1 {name=l56 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 740 0 0 {name=l57 sig_type=std_logic lab=vref2}
C {lab_pin.sym} 360 770 0 1 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 740 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {weak inversion, gm for 2 MHz} 280 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 740 0 0 {name=m1 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l60 sig_type=std_logic lab=nd}
C {lab_pin.sym} 620 740 0 0 {name=l61 sig_type=std_logic lab=nd}
C {lab_pin.sym} 660 710 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 740 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {long, low systematic offset} 580 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 740 0 0 {name=m2 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=l64 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 740 0 0 {name=l65 sig_type=std_logic lab=nd}
C {lab_pin.sym} 960 710 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 740 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {long, low systematic offset} 880 810 0 0 0.25 0.25 {}
T {pass device, eight fingers} 0 940 0 0 0.4 0.4 {}
T {L = 0.25 um, because at 0.15 um the pass leaks about 2.3 uA at ff, 125 C and} 0 960 0 0 0.3 0.3 {}
T {1.98 V with its gate at the OTA's upper limit, the whole bleed.} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1060 0 0 {name=p1 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1090 0 1 {name=l68 sig_type=std_logic lab=vm}
C {lab_pin.sym} 20 1060 0 0 {name=l69 sig_type=std_logic lab=gp}
C {lab_pin.sym} 60 1030 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1060 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} -20 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1060 0 0 {name=p2 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1090 0 1 {name=l72 sig_type=std_logic lab=vm}
C {lab_pin.sym} 320 1060 0 0 {name=l73 sig_type=std_logic lab=gp}
C {lab_pin.sym} 360 1030 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1060 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 280 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1060 0 0 {name=p3 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1090 0 1 {name=l76 sig_type=std_logic lab=vm}
C {lab_pin.sym} 620 1060 0 0 {name=l77 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 1030 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1060 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 580 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1060 0 0 {name=p4 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1090 0 1 {name=l80 sig_type=std_logic lab=vm}
C {lab_pin.sym} 920 1060 0 0 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 1030 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1060 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 880 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1060 0 0 {name=p5 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 1090 0 1 {name=l84 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1220 1060 0 0 {name=l85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 1030 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 1060 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 1180 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1060 0 0 {name=p6 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1560 1090 0 1 {name=l88 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1520 1060 0 0 {name=l89 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 1030 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 1060 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 1480 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1060 0 0 {name=p7 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1860 1090 0 1 {name=l92 sig_type=std_logic lab=vm}
C {lab_pin.sym} 1820 1060 0 0 {name=l93 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1860 1030 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1060 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 1780 1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 1060 0 0 {name=p8 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 2160 1090 0 1 {name=l96 sig_type=std_logic lab=vm}
C {lab_pin.sym} 2120 1060 0 0 {name=l97 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2160 1030 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 1060 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {45 uA at 1.0 V, ss -40 C} 2080 1130 0 0 0.25 0.25 {}
T {Miller compensation} 0 1460 0 0 0.4 0.4 {}
T {The pin resistor and the bleed load the rail, so the pass stage gains only} 0 1480 0 0 0.3 0.3 {}
T {about 2 near crossover and the Miller multiplication is weak. On the bleed} 0 1500 0 0 0.3 0.3 {}
T {alone the pass pole sits near crossover, and the zero of Rz and Cc must sit} 0 1520 0 0 0.3 0.3 {}
T {below it. Above the zero the loop gain flattens at about gm1*Rz/2, so at} 0 1540 0 0 0.3 0.3 {}
T {full load a larger Rz costs gain margin at ss and -40 C. Cc is raised} 0 1560 0 0 0.3 0.3 {}
T {instead, which lowers crossover on the bleed and leaves that plateau alone.} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 1660 0 0 {name=rz1 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 1690 0 1 {name=l100 sig_type=std_logic lab=gp}
C {lab_pin.sym} 40 1630 0 0 {name=l101 sig_type=std_logic lab=cz}
C {lab_pin.sym} 20 1660 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {97 kohm at tt, zero below the bleed-only pass pole} -20 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1660 0 0 {name=cc1 model=cap_mim_m3_1 W=21.4 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 1630 0 0 {name=l103 sig_type=std_logic lab=cz}
C {lab_pin.sym} 340 1690 0 1 {name=l104 sig_type=std_logic lab=vm}
T {0.7 pF, 2 MHz on the bleed at ff} 280 1730 0 0 0.25 0.25 {}
T {disable clamp} 0 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1940 0 0 {name=c1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1970 0 1 {name=l105 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 1940 0 0 {name=l106 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 60 1910 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1940 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {switch} -20 2010 0 0 0.25 0.25 {}
T {minimum-current clamp} 0 2140 0 0 0.4 0.4 {}
T {After switch release VM falls from VDD on the bleed, and the saturated OTA} 0 2160 0 0 0.3 0.3 {}
T {would park the gate at VDD, then slew it about 0.8 V through Cc once VM} 0 2180 0 0 0.3 0.3 {}
T {arrives, undershooting VM by 0.15 V at ss and -40 C. The clamp holds the pass} 0 2200 0 0 0.3 0.3 {}
T {at about 0.5 uA instead, near its operating gate voltage. In regulation the} 0 2220 0 0 0.3 0.3 {}
T {bleed keeps the pass above 2 uA and the clamp is idle.} 0 2240 0 0 0.3 0.3 {}
T {The sink is one long device, because a stack of units stalled the ff} 0 2260 0 0 0.3 0.3 {}
T {transient at switch release (timestep too small under KLU). The pull-down is} 0 2280 0 0 0.3 0.3 {}
T {a standard-Vt pfet in its own well, because an lvt device leaks enough at ff} 0 2300 0 0 0.3 0.3 {}
T {and 125 C to lift VM by 17 mV.} 0 2320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2400 0 0 {name=k1 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2430 0 1 {name=l109 sig_type=std_logic lab=knode}
C {lab_pin.sym} 20 2400 0 0 {name=l110 sig_type=std_logic lab=gp}
C {lab_pin.sym} 60 2370 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 2400 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {copy of one pass finger} -20 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2400 0 0 {name=k2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 2370 0 1 {name=l113 sig_type=std_logic lab=knode}
C {lab_pin.sym} 320 2400 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 2430 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 2400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {1/4 unit, 62 nA, slews knode fast enough} 280 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2400 0 0 {name=k3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 2430 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l118 sig_type=std_logic lab=knode}
C {lab_pin.sym} 660 2370 0 1 {name=l119 sig_type=std_logic lab=gp}
C {lab_pin.sym} 660 2400 0 1 {name=l120 sig_type=std_logic lab=gp}
T {sinks the tail, no body effect} 580 2470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2400 0 0 {name=k4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 2430 0 1 {name=l121 sig_type=std_logic lab=knode}
C {lab_pin.sym} 920 2400 0 0 {name=l122 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 960 2370 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 2400 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {switch, clamp off when disabled} 880 2470 0 0 0.25 0.25 {}
T {pre-bias replica, one pass finger at one unit} 0 2600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 2680 0 0 {name=r1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 2650 0 1 {name=l125 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 2680 0 0 {name=l126 sig_type=std_logic lab=pre}
C {lab_pin.sym} 60 2710 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 2680 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {switch} -20 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2680 0 0 {name=r2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 2650 0 1 {name=l129 sig_type=std_logic lab=rep}
C {lab_pin.sym} 320 2680 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 2710 0 1 {name=l131 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 360 2680 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {unit, 2 uA in the pass} 280 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2680 0 0 {name=r3 W=4.5 L=0.25 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 2710 0 1 {name=l133 sig_type=std_logic lab=rep}
C {lab_pin.sym} 620 2680 0 0 {name=l134 sig_type=std_logic lab=rep}
C {lab_pin.sym} 660 2650 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 2680 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {copy of one pass finger} 580 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2680 0 0 {name=r4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 2650 0 1 {name=l137 sig_type=std_logic lab=rep}
C {lab_pin.sym} 920 2680 0 0 {name=l138 sig_type=std_logic lab=pre}
C {lab_pin.sym} 960 2710 0 1 {name=l139 sig_type=std_logic lab=gp}
C {lab_pin.sym} 960 2680 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {switch} 880 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2680 0 0 {name=r5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 1260 2710 0 1 {name=l141 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1220 2680 0 0 {name=l142 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1260 2650 0 1 {name=l143 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 2680 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {switch} 1180 2750 0 0 0.25 0.25 {}
T {pin resistor} 0 2880 0 0 0.4 0.4 {}
T {The pin sees a test multiplexer or pad of 5 to 20 pF. About 100 kohm keeps} 0 2900 0 0 0.3 0.3 {}
T {that capacitance out of the loop.} 0 2920 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 3000 0 0 {name=rp1 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 40 3030 0 1 {name=l145 sig_type=std_logic lab=vm}
C {lab_pin.sym} 40 2970 0 0 {name=l146 sig_type=std_logic lab=vm_pin}
C {lab_pin.sym} 20 3000 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {100 kohm isolation} -20 3070 0 0 0.25 0.25 {}
