v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=reg_en dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {reg_en} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sw_on dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {sw_on} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=inout sim_pinnumber=5}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbp dir=inout sim_pinnumber=6}
L 4 -100 100 -80 100 {}
T {vbp} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vref1 dir=inout sim_pinnumber=7}
L 4 -100 120 -80 120 {}
T {vref1} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=sense_vsl dir=inout sim_pinnumber=8}
L 4 -100 140 -80 140 {}
T {sense_vsl} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vsl dir=inout sim_pinnumber=9}
L 4 -100 160 -80 160 {}
T {vsl} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vsl_pin dir=inout sim_pinnumber=10}
L 4 -100 180 -80 180 {}
T {vsl_pin} -75 174 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
