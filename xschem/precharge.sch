v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge    Bitline pull-ups and equaliser, active low} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p2 lab=pchg_b}
C {iopin.sym} -400 80 0 1 {name=p3 lab=bl}
C {iopin.sym} -400 120 0 1 {name=p4 lab=blb}
T {pull-ups} 0 40 0 0 0.4 0.4 {}
T {restore a discharged bitline (about 30 fF) within a few ns} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 140 0 0 {name=pull_bl W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l0 sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 140 0 0 {name=l1 sig_type=std_logic lab=pchg_b}
C {lab_pin.sym} 60 110 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 140 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 140 0 0 {name=pull_blb W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l4 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 140 0 0 {name=l5 sig_type=std_logic lab=pchg_b}
C {lab_pin.sym} 360 110 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 140 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {equaliser} 0 340 0 0 0.4 0.4 {}
T {half a pull-up, enough to cancel the pull-up mismatch} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 440 0 0 {name=equal W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l8 sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 440 0 0 {name=l9 sig_type=std_logic lab=pchg_b}
C {lab_pin.sym} 60 410 0 1 {name=l10 sig_type=std_logic lab=blb}
C {lab_pin.sym} 60 440 0 1 {name=l11 sig_type=std_logic lab=VDD}
