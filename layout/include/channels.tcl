# ------------------------------------------------------------------------------
# channels.tcl    Track channels, ports and output of a regulator row
# ------------------------------------------------------------------------------

# The leaf sets cell, ports and terminals before sourcing this file.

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

# Track order, from the row outwards. Nets that the leaf names in
# track_order come first, in that order, so that it can keep quiet nets
# between its loop nodes and its logic; the rest follow by name.
if {![info exists track_order]} { set track_order {} }

foreach side {up down} {
    set sign [expr {$side eq "up" ? 1 : -1}]
    set ordered {}
    foreach net $track_order {
        if {$net in $nets($side)} { lappend ordered $net }
    }
    foreach net [lsort $nets($side)] {
        if {$net ni $ordered} { lappend ordered $net }
    }
    set index 0
    foreach net $ordered {
        set track($side,$net) [expr {$base($side) + $sign * $index * $pitch}]
        incr index
    }
}

# joins between the channels
# Each join is a metal4 riser just right of the net's last terminal, so that
# no track runs on to the edge of the cell beside its neighbours. Risers keep
# 1.2 um apart and stay clear of the capacitor's metal4 on the left.
set joins {}
foreach net $nets(up) {
    if {$net in $nets(down)} {
        set last [lindex [lsort -real [concat $span(up,$net) $span(down,$net)]] end]
        lappend joins [list $net [expr {max($last + 0.6, 20.5)}]]
    }
}
set link 0.0
foreach join [lsort -real -index 1 $joins] {
    lassign $join net wanted
    set link [expr {max($wanted, $link + 1.2)}]
    lappend span(up,$net) $link
    lappend span(down,$net) $link
    set upper $track(up,$net)
    set lower $track(down,$net)
    vwire m4 $link [expr {$lower - 0.2}] [expr {$upper + 0.2}] 0.4
    square via3 $link $upper 0.32
    square via3 $link $lower 0.32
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
gds write $cell
quit -noprompt
