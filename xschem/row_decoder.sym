v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 460 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=wlen dir=inout sim_pinnumber=3}
L 4 -100 40 -80 40 {}
T {wlen} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=a0 dir=inout sim_pinnumber=4}
L 4 -100 60 -80 60 {}
T {a0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=a1 dir=inout sim_pinnumber=5}
L 4 -100 80 -80 80 {}
T {a1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=a2 dir=inout sim_pinnumber=6}
L 4 -100 100 -80 100 {}
T {a2} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=a3 dir=inout sim_pinnumber=7}
L 4 -100 120 -80 120 {}
T {a3} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=wl0 dir=inout sim_pinnumber=8}
L 4 -100 140 -80 140 {}
T {wl0} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=wl1 dir=inout sim_pinnumber=9}
L 4 -100 160 -80 160 {}
T {wl1} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=wl2 dir=inout sim_pinnumber=10}
L 4 -100 180 -80 180 {}
T {wl2} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=wl3 dir=inout sim_pinnumber=11}
L 4 -100 200 -80 200 {}
T {wl3} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=wl4 dir=inout sim_pinnumber=12}
L 4 -100 220 -80 220 {}
T {wl4} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=wl5 dir=inout sim_pinnumber=13}
L 4 -100 240 -80 240 {}
T {wl5} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=wl6 dir=inout sim_pinnumber=14}
L 4 -100 260 -80 260 {}
T {wl6} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=wl7 dir=inout sim_pinnumber=15}
L 4 -100 280 -80 280 {}
T {wl7} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=wl8 dir=inout sim_pinnumber=16}
L 4 -100 300 -80 300 {}
T {wl8} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=wl9 dir=inout sim_pinnumber=17}
L 4 -100 320 -80 320 {}
T {wl9} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=wl10 dir=inout sim_pinnumber=18}
L 4 -100 340 -80 340 {}
T {wl10} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=wl11 dir=inout sim_pinnumber=19}
L 4 -100 360 -80 360 {}
T {wl11} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=wl12 dir=inout sim_pinnumber=20}
L 4 -100 380 -80 380 {}
T {wl12} -75 374 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=wl13 dir=inout sim_pinnumber=21}
L 4 -100 400 -80 400 {}
T {wl13} -75 394 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=wl14 dir=inout sim_pinnumber=22}
L 4 -100 420 -80 420 {}
T {wl14} -75 414 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=wl15 dir=inout sim_pinnumber=23}
L 4 -100 440 -80 440 {}
T {wl15} -75 434 0 0 0.2 0.2 {}
T {@symname} -60 465 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
