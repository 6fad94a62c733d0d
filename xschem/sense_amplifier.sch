v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amplifier    Clocked latch sense amplifier with SR hold} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=saen}
C {iopin.sym} -400 120 0 1 {name=p4 lab=bl}
C {iopin.sym} -400 160 0 1 {name=p5 lab=blb}
C {iopin.sym} -400 200 0 1 {name=p6 lab=q}
T {tail} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=tail W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 120 0 0 {name=l1 sig_type=std_logic lab=saen}
C {lab_pin.sym} 60 150 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 120 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {input pair on the bitlines} 0 320 0 0 0.4 0.4 {}
T {long and wide to hold the offset near 5 mV, well under the bitline split} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 420 0 0 {name=in_bl W=2.0 L=0.30 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l4 sig_type=std_logic lab=x_bl}
C {lab_pin.sym} 20 420 0 0 {name=l5 sig_type=std_logic lab=bl}
C {lab_pin.sym} 60 450 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 420 0 0 {name=in_blb W=2.0 L=0.30 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 390 0 1 {name=l8 sig_type=std_logic lab=x_blb}
C {lab_pin.sym} 320 420 0 0 {name=l9 sig_type=std_logic lab=blb}
C {lab_pin.sym} 360 450 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 420 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {cross-coupled latch} 0 620 0 0 0.4 0.4 {}
T {out falls when bl is the higher bitline} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 720 0 0 {name=lat_n W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 690 0 1 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 720 0 0 {name=l13 sig_type=std_logic lab=outb}
C {lab_pin.sym} 60 750 0 1 {name=l14 sig_type=std_logic lab=x_bl}
C {lab_pin.sym} 60 720 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 720 0 0 {name=lat_nb W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 690 0 1 {name=l16 sig_type=std_logic lab=outb}
C {lab_pin.sym} 320 720 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 750 0 1 {name=l18 sig_type=std_logic lab=x_blb}
C {lab_pin.sym} 360 720 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=lat_p W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 720 0 0 {name=l21 sig_type=std_logic lab=outb}
C {lab_pin.sym} 660 690 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 720 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 720 0 0 {name=lat_pb W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l24 sig_type=std_logic lab=outb}
C {lab_pin.sym} 920 720 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 690 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 720 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {reset while saen is low} 0 920 0 0 0.4 0.4 {}
T {the inner nodes are reset too, so no charge from the last read is left behind} 0 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1020 0 0 {name=rst_o W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 1050 0 1 {name=l28 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1020 0 0 {name=l29 sig_type=std_logic lab=saen}
C {lab_pin.sym} 60 990 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1020 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 1020 0 0 {name=rst_ob W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 1050 0 1 {name=l32 sig_type=std_logic lab=outb}
C {lab_pin.sym} 320 1020 0 0 {name=l33 sig_type=std_logic lab=saen}
C {lab_pin.sym} 360 990 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1020 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 1020 0 0 {name=rst_x W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 660 1050 0 1 {name=l36 sig_type=std_logic lab=x_bl}
C {lab_pin.sym} 620 1020 0 0 {name=l37 sig_type=std_logic lab=saen}
C {lab_pin.sym} 660 990 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1020 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 1020 0 0 {name=rst_xb W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 960 1050 0 1 {name=l40 sig_type=std_logic lab=x_blb}
C {lab_pin.sym} 920 1020 0 0 {name=l41 sig_type=std_logic lab=saen}
C {lab_pin.sym} 960 990 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 1020 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {output hold} 0 1220 0 0 0.4 0.4 {}
T {Both latch outputs return high in reset, which the NAND latch reads as hold,} 0 1240 0 0 0.3 0.3 {}
T {so q keeps the last read without a timing race against saen.} 0 1260 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 40 1340 0 0 {name=Xhold_q VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 1320 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1360 0 0 {name=l45 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 100 1340 0 1 {name=l46 sig_type=std_logic lab=q}
C {sky130_stdcells/nand2_1.sym} 340 1340 0 0 {name=Xhold_qb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1320 0 0 {name=l47 sig_type=std_logic lab=outb}
C {lab_pin.sym} 280 1360 0 0 {name=l48 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 1340 0 1 {name=l49 sig_type=std_logic lab=q_b}
