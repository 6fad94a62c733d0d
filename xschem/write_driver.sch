v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver    Bitline pull-downs from latched data} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 1 {name=p3 lab=wen}
C {iopin.sym} -400 120 0 1 {name=p4 lab=d}
C {iopin.sym} -400 160 0 1 {name=p5 lab=bl}
C {iopin.sym} -400 200 0 1 {name=p6 lab=blb}
T {data latch} 0 40 0 0 0.4 0.4 {}
T {Transparent only while wen is low. D changes at the falling clock edge, so the} 0 60 0 0 0.3 0.3 {}
T {latch must be closed before then to keep a late D off the bitlines.} 0 80 0 0 0.3 0.3 {}
C {sky130_stdcells/dlxtn_1.sym} 40 160 0 0 {name=Xlatch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -50 150 0 0 {name=l0 sig_type=std_logic lab=d}
C {lab_pin.sym} -50 170 0 0 {name=l1 sig_type=std_logic lab=wen}
C {lab_pin.sym} 130 150 0 1 {name=l2 sig_type=std_logic lab=dq}
T {pull-down enables} 0 360 0 0 0.4 0.4 {}
C {sky130_stdcells/and2b_1.sym} 40 440 0 0 {name=Xen_bl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -20 420 0 0 {name=l3 sig_type=std_logic lab=dq}
C {lab_pin.sym} -20 460 0 0 {name=l4 sig_type=std_logic lab=wen}
C {lab_pin.sym} 100 440 0 1 {name=l5 sig_type=std_logic lab=pull_bl}
C {sky130_stdcells/and2_1.sym} 340 440 0 0 {name=Xen_blb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 420 0 0 {name=l6 sig_type=std_logic lab=dq}
C {lab_pin.sym} 280 460 0 0 {name=l7 sig_type=std_logic lab=wen}
C {lab_pin.sym} 400 440 0 1 {name=l8 sig_type=std_logic lab=pull_blb}
T {pull-downs} 0 640 0 0 0.4 0.4 {}
T {discharge the bitline in under 1 ns and overpower a pull-up through the access device} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 740 0 0 {name=pull_bl W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 710 0 1 {name=l9 sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 740 0 0 {name=l10 sig_type=std_logic lab=pull_bl}
C {lab_pin.sym} 60 770 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 740 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 740 0 0 {name=pull_blb W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 710 0 1 {name=l13 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 740 0 0 {name=l14 sig_type=std_logic lab=pull_blb}
C {lab_pin.sym} 360 770 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 740 0 1 {name=l16 sig_type=std_logic lab=VSS}
