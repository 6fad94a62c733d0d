# ------------------------------------------------------------------------------
# header_regulator.tcl    Layout of the VM header loop
# ------------------------------------------------------------------------------
# Coordinates are in um. Devices sit in one row centred on y = 0, each in its
# own guard ring, with neighbours of a group sharing their ring bars. Gates
# fall and diffusions and ties rise on metal2 to a channel of horizontal metal3
# tracks, one track a net. Nets in both channels are joined on metal4 just
# past their last terminal.

set include [file normalize [file join [file dirname [info script]] include]]
set cell header_regulator

drc off
cd build/layout
cellname rename (UNNAMED) $cell
snap internal

source [file join $include row.tcl]

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

set cursor 0.0
set n  sky130_fd_pr__nfet_01v8
set p  sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# Miller capacitor, top plate (cz) on metal4 and bottom plate (vm) through
# the metal4 strip on its right
device xcc1 sky130_fd_pr__cap_mim_m3_1 11.63 0 w 21.4 l 16
terminal cz 8.20  -7.2 down m4
terminal vm 23.00  7.2 up   m4
set cursor 25.4

# nulling resistor next to the pass gate, four stripes in series
resistor xrz1 23.0 4 {cz gp} VSS

# Every device on gp sits between the nulling resistor and the middle of the
# OTA mirror, so that both gp tracks stay short. The clamp copy and its
# switch stay next to the rest of the clamp, because its drain node is pulled
# down by only 62 nA and must stay short to catch the gate after switch
# release.

# pass fingers, clamp copy and replica
set fingers {}
for {set finger 1} {$finger <= 8} {incr finger} {
    lappend fingers [list xp$finger 1 {VDD vm} gp]
}
lappend fingers [list xk1 1 {VDD knode} gp]
lappend fingers [list xr3 1 {VDD rep} rep]
group $p 4.5 0.25 VDD $fingers

# clamp switch, disable clamp and replica switches
group $p 0.42 0.15 VDD {
    {xk4 1 {VDD knode} reg_en}
    {xc1 1 {VDD gp} reg_en}
    {xr5 1 {gp rep} pre_b}
}
group $n 0.42 0.15 VSS {{xr4 1 {gp rep} pre}}

# clamp pull-down in its own well, tied to its source, and the clamp sink
group $p 1 0.35 gp {{xk3 1 {gp VSS} knode}}
group $n 1 4 VSS {{xk2 1 {VSS knode} vbn}}

# OTA input pair, common centroid between dummies
group $n 8 1 VSS {
    {di1 1 {VSS VSS} VSS}
    {xi1a 1 {tail nd} sense_vm}
    {xi2a 1 {tail gp} vref2}
    {xi2b 1 {tail gp} vref2}
    {xi1b 1 {tail nd} sense_vm}
    {di2 1 {VSS VSS} VSS}
}

# OTA mirror, dummies at the ends
group $pl 8 4 VDD {
    {dm1 1 {VDD VDD} VDD}
    {xm1a 1 {VDD nd} nd}
    {xm2a 1 {VDD gp} nd}
    {xm2b 1 {VDD gp} nd}
    {xm1b 1 {VDD nd} nd}
    {dm2 1 {VDD VDD} VDD}
}

# tail units and replica source
group $n 2 2 VSS {
    {xt1 1 {VSS tsw} vbn}
    {xt2 1 {VSS tsw} vbn}
    {xt3 1 {VSS tsw} vbn}
    {xt4 1 {VSS tsw} vbn}
    {xt5 1 {VSS tsw} vbn}
    {xt6 1 {VSS tsw} vbn}
    {xr2 1 {rsrc rep} vbn}
}
group $n 1 0.15 VSS {
    {xt7 1 {tsw tail} pre_b}
    {xr1 1 {VSS rsrc} pre}
}

# pre-bias logic
group $n 0.42 0.15 VSS {
    {xl5 1 {nand pre_b} reg_en}
    {xl6 1 {VSS nand} sw_on}
    {xl8 1 {VSS pre} pre_b}
}
group $p 0.42 0.15 VDD {
    {xl3 1 {VDD pre_b} reg_en}
    {xl4 1 {VDD pre_b} sw_on}
    {xl7 1 {VDD pre} pre_b}
}

# pin resistor, four stripes in series
resistor xrp1 24.875 4 {vm vm_pin} VSS

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

set ports {VDD VSS reg_en sw_on vbn vbp vref2 sense_vm vm vm_pin}

# Loop nodes run next to the row, with supplies between them and the logic.
set track_order {gp cz vbp VDD nd VSS vm knode rep}

source [file join $include channels.tcl]
