v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell    6T retention cell on VM and VSL rails} 0 -200 0 0 0.6 0.6 {}
T {nrd and nrs are 0.14/W on every transistor, the models' own default, which the extraction of the drawn cells gets too} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=bl}
C {iopin.sym} -400 40 0 1 {name=p2 lab=blb}
C {iopin.sym} -400 80 0 1 {name=p3 lab=wl}
C {iopin.sym} -400 120 0 1 {name=p4 lab=vm}
C {iopin.sym} -400 160 0 1 {name=p5 lab=vsl}
C {iopin.sym} -400 200 0 1 {name=p6 lab=VSS}
T {storage inverters} 0 40 0 0 0.4 0.4 {}
T {Wide pull-downs, because at 0.77 V the nfet, raised by body effect from VSL,} 0 60 0 0 0.3 0.3 {}
T {is the weaker device and sets the trip point above mid-bias.} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 0 {name=pd_q W=0.84 L=0.30 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 130 0 1 {name=l0 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 160 0 0 {name=l1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 60 190 0 1 {name=l2 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 60 160 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=pd_qb W=0.84 L=0.30 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 130 0 1 {name=l4 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 160 0 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 190 0 1 {name=l6 sig_type=std_logic lab=vsl}
C {lab_pin.sym} 360 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {pull-ups at minimum width to keep the cell writable} 0 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 440 0 0 {name=pu_q W=0.42 L=0.30 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 440 0 0 {name=l9 sig_type=std_logic lab=qb}
C {lab_pin.sym} 60 410 0 1 {name=l10 sig_type=std_logic lab=vm}
C {lab_pin.sym} 60 440 0 1 {name=l11 sig_type=std_logic lab=vm}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=pu_qb W=0.42 L=0.30 nf=1 mult=1 model=pfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=l12 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 440 0 0 {name=l13 sig_type=std_logic lab=q}
C {lab_pin.sym} 360 410 0 1 {name=l14 sig_type=std_logic lab=vm}
C {lab_pin.sym} 360 440 0 1 {name=l15 sig_type=std_logic lab=vm}
T {access devices} 0 640 0 0 0.4 0.4 {}
T {half the pull-down strength for read stability} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 740 0 0 {name=pg_q W=0.42 L=0.30 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 60 710 0 1 {name=l16 sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 740 0 0 {name=l17 sig_type=std_logic lab=wl}
C {lab_pin.sym} 60 770 0 1 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 740 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 740 0 0 {name=pg_qb W=0.42 L=0.30 nf=1 mult=1 model=nfet_01v8 nrd='0.14/W' nrs='0.14/W' spiceprefix=X}
C {lab_pin.sym} 360 710 0 1 {name=l20 sig_type=std_logic lab=blb}
C {lab_pin.sym} 320 740 0 0 {name=l21 sig_type=std_logic lab=wl}
C {lab_pin.sym} 360 770 0 1 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 740 0 1 {name=l23 sig_type=std_logic lab=VSS}
