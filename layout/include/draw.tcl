# ------------------------------------------------------------------------------
# draw.tcl    Drawing helpers of the bias and ladder layouts
# ------------------------------------------------------------------------------
# Coordinates are in um, snapped to the 5 nm internal grid.

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Contact stack between two levels (0 li, 1 metal1, 2 metal2, 3 metal3)
proc stack {x y from to} {
    set pads {li 0.25 m1 0.32 m2 0.38 m3 0.5}
    set cuts {viali 0.17 via1 0.26 via2 0.28}
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {[lindex $pads [expr {2 * $level + 1}]] / 2.0}]
        rect [lindex $pads [expr {2 * $level}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $cuts [expr {2 * $level + 1}]] / 2.0}]
        rect [lindex $cuts [expr {2 * $level}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Kit device centred on (cx, cy), turned by a quarter when turn is 1
proc device_turned {name type cx cy turn args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$turn} { rotate 90 }
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[um $cx] - $width / 2}]i [expr {[um $cy] - $height / 2}]i
    select clear
}

proc device {name type cx cy args} {
    device_turned $name $type $cx $cy 0 {*}$args
}

# Port label on a painted square, so that the label never overhangs its wire
proc pin {name layer x y index} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    paint $layer
    label $name c $layer
    port make $index
}
