v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=wen dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {wen} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {d} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bl dir=inout sim_pinnumber=5}
L 4 -100 80 -80 80 {}
T {bl} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=blb dir=inout sim_pinnumber=6}
L 4 -100 100 -80 100 {}
T {blb} -75 94 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
