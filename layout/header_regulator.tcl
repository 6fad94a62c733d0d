# ------------------------------------------------------------------------------
# header_regulator.tcl    Layout of the VM header loop
# ------------------------------------------------------------------------------
# Coordinates are in um. Devices sit in one row centred on y = 0, each in its
# own guard ring, with neighbours of a group sharing their ring bars. Gates
# fall and diffusions and ties rise on metal2 to a channel of horizontal metal3
# tracks, one track a net. Nets in both channels are joined on metal4 at the
# right.

drc off
cd build/layout
cellname rename (UNNAMED) header_regulator
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc device {name type cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[um $cx] - $width / 2}]i [expr {[um $cy] - $height / 2}]i
    select clear
}

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# A terminal is {net x y side kind}, where side (up or down) names its channel
# and kind the layer it leaves on (m1, gate, tap or the capacitor's m4).

set terminals {}

proc terminal {net x y side kind} {
    global terminals
    lappend terminals [list $net $x $y $side $kind]
}

# Stripe j of an nf-finger transistor lies at (j - nf/2) pitches from its
# centre. Gate pads are drawn on both ends, because the bars of short gates
# are below metal1's least area. The gate leaves from the lower one.
proc mos {name type cx w l nf stripes gate body} {
    set pitch [expr {$l + 0.29}]
    device $name $type $cx 0 w $w l $l nf $nf guard 1
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $stripes $j]
        if {$net ne ""} {
            terminal $net [expr {$cx + ($j - $nf / 2.0) * $pitch}] 0 up m1
        }
    }
    set offset [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set y [expr {$w / 2.0 + $offset}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {$cx + ($finger - ($nf - 1) / 2.0) * $pitch}]
        rect m1 [expr {$x - 0.16}] [expr {-$y - 0.19}] [expr {$x + 0.16}] [expr {-$y + 0.13}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.19}]
        terminal $gate $x [expr {-$y - 0.03}] down gate
    }
    if {$body ne ""} {
        terminal $body [expr {$cx - [ring $l $nf] + 0.085}] 0 up tap
    }
}

proc ring {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.655}] }

# Row of transistors sharing ring bars. Each entry is
# {name nf stripes gate}; the first entry's ring carries the body tie.
proc group {type w l body entries} {
    global cursor
    set first 1
    foreach entry $entries {
        lassign $entry name nf stripes gate
        set half [ring $l $nf]
        set cx [expr {$cursor + $half}]
        mos $name $type $cx $w $l $nf $stripes $gate [expr {$first ? $body : ""}]
        set cursor [expr {$cx + $half - 0.17}]
        set first 0
    }
    set cursor [expr {$cursor + 0.17 + 2.0}]
}

# High-resistance poly, an even number of stripes in series, so both ends
# are at the bottom
proc resistor {name l nx ends body} {
    global cursor
    set half [expr {0.825 + ($nx - 1) * 0.415}]
    set cx [expr {$cursor + $half}]
    device $name sky130_fd_pr__res_high_po_0p35 $cx 0 l $l nx $nx guard 1
    set head [expr {$l / 2.0 + 1.0}]
    for {set stripe 0} {$stripe < $nx - 1} {incr stripe} {
        set x [expr {$cx + ($stripe - ($nx - 1) / 2.0) * 0.83}]
        set y [expr {($stripe % 2) ? -$head : $head}]
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.3}] [expr {$x + 0.955}] [expr {$y + 0.3}]
    }
    set left [expr {$cx - ($nx - 1) * 0.415}]
    set right [expr {$cx + ($nx - 1) * 0.415}]
    terminal [lindex $ends 0] $left [expr {-$head}] down m1
    terminal [lindex $ends 1] $right [expr {-$head}] down m1
    terminal $body [expr {$cx - $half + 0.085}] 0 up tap
    set cursor [expr {$cx + $half + 2.0}]
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

set cursor 0.0
set n  sky130_fd_pr__nfet_01v8
set p  sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# Miller capacitor, top plate (cz) on metal4 and bottom plate (vm) through
# the metal4 strip on its right
device xcc1 sky130_fd_pr__cap_mim_m3_1 8.93 0 w 16 l 16
terminal cz 8.20  -7.2 down m4
terminal vm 17.60  7.2 up   m4
set cursor 20.0

# nulling resistor next to the pass gate, four stripes in series
resistor xrz1 17.85 4 {cz gp} VSS

# pass fingers flanked by the clamp copy and the replica
set fingers [list [list xk1 1 {VDD knode} gp]]
for {set finger 1} {$finger <= 8} {incr finger} {
    lappend fingers [list xp$finger 1 {VDD vm} gp]
}
lappend fingers [list xr3 1 {VDD rep} rep]
group $p 4.5 0.25 VDD $fingers

# logic and switches
group $p 0.42 0.15 VDD {
    {xl1 1 {VDD en_b} reg_en}
    {xl3 1 {VDD pre_b} reg_en}
    {xl4 1 {VDD pre_b} sw_on}
    {xl7 1 {VDD pre} pre_b}
    {xc1 1 {VDD gp} reg_en}
    {xk4 1 {VDD knode} reg_en}
    {xr5 1 {gp rep} pre_b}
}

# clamp pull-down in its own well, tied to its source
group $p 1 0.35 gp {{xk3 1 {gp VSS} knode}}

# OTA mirror, dummies at the ends
group $pl 8 4 VDD {
    {dm1 1 {VDD VDD} VDD}
    {xm1a 1 {VDD nd} nd}
    {xm2a 1 {VDD gp} nd}
    {xm2b 1 {VDD gp} nd}
    {xm1b 1 {VDD nd} nd}
    {dm2 1 {VDD VDD} VDD}
}

# OTA input pair, common centroid between dummies
group $n 8 1 VSS {
    {di1 1 {VSS VSS} VSS}
    {xi1a 1 {tail nd} sense_vm}
    {xi2a 1 {tail gp} vref2}
    {xi2b 1 {tail gp} vref2}
    {xi1b 1 {tail nd} sense_vm}
    {di2 1 {VSS VSS} VSS}
}

# clamp sink, tail units and replica source
group $n 1 8 VSS {{xk2 1 {VSS knode} vbn}}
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
group $n 0.42 0.15 VSS {
    {xl2 1 {VSS en_b} reg_en}
    {xl5 1 {nand pre_b} reg_en}
    {xl6 1 {VSS nand} sw_on}
    {xl8 1 {VSS pre} pre_b}
    {xr4 1 {gp rep} pre}
}

# pin resistor, four stripes in series
resistor xrp1 24.875 4 {vm vm_pin} VSS
set right $cursor

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

set ports {VDD VSS reg_en sw_on vbn vbp vref2 sense_vm vm vm_pin}
set pitch 0.8
set base(up)   9.0
set base(down) -9.0

foreach side {up down} {
    set nets($side) {}
}
foreach item $terminals {
    lassign $item net x y side kind
    if {$net ni $nets($side)} { lappend nets($side) $net }
    lappend span($side,$net) $x
}

# A port with no device still needs a track for its label
foreach net $ports {
    if {$net ni $nets(up) && $net ni $nets(down)} {
        lappend nets(up) $net
        lappend span(up,$net) 20.0 21.0
    }
}

foreach side {up down} {
    set sign [expr {$side eq "up" ? 1 : -1}]
    set index 0
    foreach net [lsort $nets($side)] {
        set track($side,$net) [expr {$base($side) + $sign * $index * $pitch}]
        incr index
    }
}

# joins between the channels
set link [expr {$right + 1.0}]
foreach net [lsort $nets(up)] {
    if {$net in $nets(down)} {
        lappend span(up,$net) $link
        lappend span(down,$net) $link
        set upper $track(up,$net)
        set lower $track(down,$net)
        vwire m4 $link [expr {$lower - 0.2}] [expr {$upper + 0.2}] 0.4
        square via3 $link $upper 0.32
        square via3 $link $lower 0.32
        set link [expr {$link + 1.2}]
    }
}

foreach side {up down} {
    foreach net $nets($side) {
        set xs [lsort -real $span($side,$net)]
        set y $track($side,$net)
        rect m3 [expr {[lindex $xs 0] - 0.35}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.35}] [expr {$y + 0.2}]
    }
}

# drops from the terminals
foreach item $terminals {
    lassign $item net x y side kind
    set end $track($side,$net)
    switch $kind {
        m4 {
            vwire m4 $x [expr {min($y, $end) - 0.2}] [expr {max($y, $end) + 0.2}] 0.4
            square via3 $x $end 0.32
            continue
        }
        tap {
            square li $x $y 0.25
            square viali $x $y 0.17
            square m1 $x $y 0.32
        }
        m1 {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        }
    }
    square via1 $x $y 0.26
    vwire m2 $x [expr {min($y - 0.16, $end - 0.2)}] [expr {max($y + 0.16, $end + 0.2)}] 0.28
    square via2 $x $end 0.28
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set side [expr {$net in $nets(up) ? "up" : "down"}]
    set x [expr {[lindex [lsort -real $span($side,$net)] 0] - 0.15}]
    set y $track($side,$net)
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $net c m3
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write header_regulator
quit -noprompt
