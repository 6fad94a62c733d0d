# ------------------------------------------------------------------------------
# row.tcl    Drawing helpers of the regulator rows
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
