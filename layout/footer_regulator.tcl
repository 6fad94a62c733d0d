# ------------------------------------------------------------------------------
# footer_regulator.tcl    Layout of the VSL footer loop
# ------------------------------------------------------------------------------
# Coordinates are in um. Devices sit in one row centred on y = 0, each in its
# own guard ring, with neighbours of a group sharing their ring bars. Gates
# fall and diffusions and ties rise on metal2 to a channel of horizontal metal3
# tracks, one track a net. Nets in both channels are joined on metal4 just
# past their last terminal.

set include [file normalize [file join [file dirname [info script]] include]]
set cell footer_regulator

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
set nl sky130_fd_pr__nfet_01v8_lvt
set p  sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# Miller capacitor, top plate (cz) on metal4 and bottom plate (vsl) through
# the metal4 strip on its right
device xcc1 sky130_fd_pr__cap_mim_m3_1 8.68 0 w 15.5 l 15.5
terminal cz  7.95  -7.0 down m4
terminal vsl 17.10  7.0 up   m4
set cursor 19.5

# nulling resistor next to the pass gate, two stripes in series
resistor xrz1 22.2 2 {cz gp} VSS

# replica, pass fingers, then the clamp
# The clamp's devices sit together, because knode is pulled up by only a
# quarter unit and must stay short to catch the gate after switch release.
set fingers [list [list xr3 1 {VSS rep} rep]]
for {set finger 1} {$finger <= 16} {incr finger} {
    lappend fingers [list xp$finger 1 {VSS vsl} gp]
}
lappend fingers [list xk1 1 {VSS knode} gp]
group $n 4 0.15 VSS $fingers
group $n 0.42 0.15 VSS {{xk7 1 {VSS knode} en_b}}
group $nl 1 0.5 VSS {{xk6 1 {gp VDD} knode}}
group $p 2 2 VDD {{xk2 4 {VDD {} {} {} knode} vbp}}

# logic and switches
group $n 0.42 0.15 VSS {
    {xl2 1 {VSS en_b} reg_en}
    {xl5 1 {nand pre_b} reg_en}
    {xl6 1 {VSS nand} sw_on}
    {xl8 1 {VSS pre} pre_b}
    {xc1 1 {VSS gp} en_b}
    {xr4 1 {gp rep} pre}
}

# OTA mirror, dummies at the ends
group $nl 2 4 VSS {
    {dm1 1 {VSS VSS} VSS}
    {xm1a 1 {VSS nd} nd}
    {xm2a 1 {VSS gp} nd}
    {xm2b 1 {VSS gp} nd}
    {xm1b 1 {VSS nd} nd}
    {dm2 1 {VSS VSS} VSS}
}

# OTA input pair, common centroid between dummies
group $pl 1 8 VDD {
    {di1 1 {VDD VDD} VDD}
    {xi1a 1 {tail nd} sense_vsl}
    {xi2a 1 {tail gp} vref1}
    {xi2b 1 {tail gp} vref1}
    {xi1b 1 {tail nd} sense_vsl}
    {di2 1 {VDD VDD} VDD}
}

# tail units and replica source
group $p 2 2 VDD {
    {xt1 1 {VDD tsw} vbp}
    {xt2 1 {VDD tsw} vbp}
    {xr2 1 {rsrc rep} vbp}
}
group $p 1 0.15 VDD {
    {xt3 1 {tsw tail} pre}
    {xr1 1 {VDD rsrc} pre_b}
}
group $p 0.42 0.15 VDD {
    {xl1 1 {VDD en_b} reg_en}
    {xl3 1 {VDD pre_b} reg_en}
    {xl4 1 {VDD pre_b} sw_on}
    {xl7 1 {VDD pre} pre_b}
    {xr5 1 {gp rep} pre_b}
}

# pin resistor, four stripes in series
resistor xrp1 24.875 4 {vsl vsl_pin} VSS

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

set ports {VDD VSS reg_en sw_on vbn vbp vref1 sense_vsl vsl vsl_pin}

source [file join $include channels.tcl]
