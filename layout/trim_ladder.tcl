# ------------------------------------------------------------------------------
# trim_ladder.tcl    Layout of the reference ladder and tap trees
# ------------------------------------------------------------------------------
# Coordinates are in um. The ladder lies in two rows; the vref1 tree sits
# above the upper row and the vref2 tree, mirrored, below the lower one.

set include [file normalize [file join [file dirname [info script]] include]]

drc off
cd build/layout
cellname rename (UNNAMED) trim_ladder
snap internal

source [file join $include draw.tcl]

# ------------------------------------------------------------------------------
# Ladder, two rows of 120 units with a dummy at each end
# ------------------------------------------------------------------------------
# Row 0 holds xr1 to xr120 left to right, row 1 holds xr240 to xr121. The rows
# share their guard-ring bar. Joint K of row 0 (between stripes K and K+1)
# carries tK, at the bottom end for even K; joint j of row 1 carries t(240-j),
# at the top end for even j.

set ladder_x  52.0
set row_0     0.0
set row_pitch 8.35
set row_1     [expr {$row_0 - $row_pitch}]
set ring_half 51.04
set ladder_left  [expr {$ladder_x - $ring_half}]
set ladder_right [expr {$ladder_x + $ring_half}]
set gap_y     [expr {($row_0 + $row_1) / 2.0}]

proc stripe_x {index} { return [expr {$::ladder_x + ($index - 60.5) * 0.83}] }
proc joint_x  {index} { return [expr {[stripe_x $index] + 0.415}] }

set type_r sky130_fd_pr__res_high_po_0p35
device ladder_0 $type_r $ladder_x $row_0 l 3.055 nx 122 guard 1
device ladder_1 $type_r $ladder_x $row_1 l 3.055 nx 122 guard 1

proc joint {row index top} {
    set y [expr {$top ? $row + 3.26 : $row - 3.26}]
    rect m1 [expr {[stripe_x $index] - 0.125}] [expr {$y - 0.16}] \
        [expr {[stripe_x [expr {$index + 1}]] + 0.125}] [expr {$y + 0.16}]
    return $y
}

for {set index 0} {$index < 120} {incr index} {
    set joint_y(0,$index) [joint $row_0 $index [expr {$index % 2}]]
    set joint_y(1,$index) [joint $row_1 $index [expr {1 - $index % 2}]]
}

# t120 joins the rows
vwire m1 [stripe_x 120] [expr {$row_1 + 3.0}] [expr {$row_0 - 3.0}] 0.25

# Dummies d1 and d2 of row 0 on the ring
foreach {x1 x2} [list $ladder_left [stripe_x 0] [stripe_x 121] $ladder_right] {
    rect li $x1 [expr {$row_0 + 2.0}] $x2 [expr {$row_0 + 3.0}]
    rect li $x1 [expr {$row_0 - 3.0}] $x2 [expr {$row_0 - 2.0}]
}

# VREF, with dummies d3 and d4 of row 1 tied to it
foreach index {0 121} {
    vwire m1 [stripe_x $index] [expr {$row_1 - 3.4}] [expr {$row_1 + 3.4}] 0.25
}
stack [joint_x 0] $joint_y(1,0) 1 3
stack [stripe_x 121] [expr {$row_1 + 3.26}] 1 3
vwire m3 [joint_x 0] $joint_y(1,0) $gap_y 0.3
vwire m3 [stripe_x 121] [expr {$row_1 + 3.26}] $gap_y 0.3
hwire m3 $gap_y [expr {$ladder_left + 0.5}] [stripe_x 121] 0.3
stack [expr {$ladder_left + 0.5}] $gap_y 2 3

# ------------------------------------------------------------------------------
# Tap trees
# ------------------------------------------------------------------------------
# Distances are taken away from the ladder (sign +1 up, -1 down). The nfet row
# faces the ladder and the pfet row is beyond it; between them a channel holds
# the tree's inner nets on metal2. Code lines run on metal2 tracks outside both
# rows and on metal3 verticals in the gaps between levels.

set type_n sky130_fd_pr__nfet_01v8
set type_p sky130_fd_pr__pfet_01v8
set column_pitch 2.1
set level_gap    3.4
set track_pitch  0.6

# Greedy track choice for spans {net left right}
proc assign_tracks {spans} {
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.8 > $left} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        lappend result $net $track
    }
    return [list [llength $ends] $result]
}

# Source or drain of an nfet and a pfet joined by a vertical beside them. The
# stub is as tall as the contact stripe, so that a via pad on it leaves no notch.
proc stub {x side y_n y_p} {
    foreach y [list $y_n $y_p] {
        rect m1 [expr {$x + $side * 0.105}] [expr {$y - 0.21}] [expr {$x + $side * 0.715}] [expr {$y + 0.21}]
    }
    vwire m1 [expr {$x + $side * 0.6}] $y_n $y_p 0.23
}

proc tree {prefix sign base bits taps first exit_x} {
    global type_n type_p column_pitch level_gap track_pitch
    set y_of [list apply {{base sign d} { expr {$base + $sign * $d} }} $base $sign]

    # Column places: inverters, then levels 0 to 3
    set inverter_x {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend inverter_x [expr {$first - 5.0 - 3.0 * (3 - $bit)}]
    }
    set level_first [list $first]
    set x $first
    for {set level 1} {$level < 4} {incr level} {
        set x [expr {$x + (16 >> ($level - 1)) * $column_pitch + $level_gap}]
        lappend level_first $x
    }
    set order [lindex $taps 0]
    for {set level 0} {$level < 4} {incr level} {
        for {set index 0} {$index < (16 >> $level)} {incr index} {
            set place $index
            if {$level == 0 && $order eq "down"} { set place [expr {15 - $index}] }
            set column_x($level,$index) [expr {[lindex $level_first $level] + $place * $column_pitch}]
        }
    }
    set left  [expr {[lindex $inverter_x 0] - 1.5}]
    set right [expr {$column_x(3,1) + 1.0}]

    # Inner nets of the channel
    set spans {}
    for {set level 1} {$level <= 4} {incr level} {
        for {set index 0} {$index < (16 >> $level)} {incr index} {
            set pins [list [expr {$column_x([expr {$level - 1}],[expr {2 * $index}]) + 0.6}] \
                          [expr {$column_x([expr {$level - 1}],[expr {2 * $index + 1}]) + 0.6}]]
            if {$level < 4} {
                lappend pins [expr {$column_x($level,$index) - 0.6}]
            } else {
                lappend pins $exit_x
            }
            set net_pins($level,$index) $pins
            lappend spans [list $level,$index [tcl::mathfunc::min {*}$pins] [tcl::mathfunc::max {*}$pins]]
        }
    }
    lassign [assign_tracks $spans] track_count tracks

    # Distances from the ladder
    set d_band_b 6.0
    set d_band_a 6.6
    set d_n      8.0
    set d_channel 9.7
    set d_p      [expr {$d_channel + $track_pitch * $track_count + 0.9}]
    set d_c      [expr {$d_p + 1.9}]
    set d_d      [expr {$d_p + 2.5}]
    set d_code   [expr {$d_p + 3.4}]
    set d_edge   [expr {$d_code + 8 * $track_pitch + 1.0}]
    set y_n [{*}$y_of $d_n]
    set y_p [{*}$y_of $d_p]

    # Devices
    foreach bit {0 1 2 3} {
        set x [lindex $inverter_x $bit]
        device ${prefix}_inv${bit}_n $type_n $x $y_n w 0.42 l 0.15 nf 1 guard 1
        device ${prefix}_inv${bit}_p $type_p $x $y_p w 0.42 l 0.15 nf 1 guard 1
        rect li [expr {$x - 0.875}] [expr {$y_n - 0.085}] [expr {$x - 0.135}] [expr {$y_n + 0.085}]
        rect li [expr {$x - 0.875}] [expr {$y_p - 0.085}] [expr {$x - 0.135}] [expr {$y_p + 0.085}]
        stub $x 1 $y_n $y_p
        vwire m1 $x [expr {$y_n + $sign * 0.485}] [expr {$y_p - $sign * 0.53}] 0.23
        rect m1 [expr {$x - 0.145}] [expr {$y_n - $sign * 0.37}] [expr {$x + 0.145}] [expr {$y_n - $sign * 0.75}]
        rect m1 [expr {$x - 0.145}] [expr {$y_p + $sign * 0.415}] [expr {$x + 0.145}] [expr {$y_p + $sign * 0.8}]

        # code in and its complement to metal3
        set y_in  [{*}$y_of [expr {$d_channel + 0.3}]]
        set y_out [{*}$y_of [expr {$d_channel + 0.9}]]
        stack $x $y_in 1 2
        hwire m2 $y_in [expr {$x - 1.0}] $x
        stack [expr {$x - 1.0}] $y_in 2 3
        stack [expr {$x + 0.6}] $y_out 1 2
        hwire m2 $y_out [expr {$x + 0.6}] [expr {$x + 1.2}]
        stack [expr {$x + 1.2}] $y_out 2 3
        set code_y(0,$bit) [{*}$y_of [expr {$d_code + $track_pitch * 2 * $bit}]]
        set code_y(1,$bit) [{*}$y_of [expr {$d_code + $track_pitch * (2 * $bit + 1)}]]
        vwire m3 [expr {$x - 1.0}] $y_in [{*}$y_of $d_edge] 0.3
        vwire m3 [expr {$x + 1.2}] $y_out $code_y(1,$bit) 0.3
        stack [expr {$x - 1.0}] $code_y(0,$bit) 2 3
        stack [expr {$x + 1.2}] $code_y(1,$bit) 2 3
        set code_x(0,$bit) [expr {$x - 1.0}]
        set code_x(1,$bit) [expr {$x + 1.2}]
        pin [lindex $bits $bit] m3 [expr {$x - 1.0}] [{*}$y_of [expr {$d_edge - 0.2}]] [lindex $bits [expr {4 + $bit}]]
    }

    for {set level 0} {$level < 4} {incr level} {
        set count [expr {16 >> $level}]
        set x_bit   [expr {[lindex $level_first $level] - 2.4}]
        set x_bit_b [expr {[lindex $level_first $level] - 1.6}]
        set x_last  [expr {[lindex $level_first $level] + ($count - 1) * $column_pitch}]

        # code lines of the level
        set y_a [{*}$y_of $d_band_a]
        set y_b [{*}$y_of $d_band_b]
        set y_c [{*}$y_of $d_c]
        set y_d [{*}$y_of $d_d]
        hwire m2 $y_b $x_bit $x_last
        hwire m2 $y_a $x_bit_b $x_last
        hwire m2 $y_c $x_bit $x_last
        hwire m2 $y_d $x_bit_b $x_last
        stack $x_bit $y_b 2 3
        stack $x_bit $y_c 2 3
        stack $x_bit_b $y_a 2 3
        stack $x_bit_b $y_d 2 3
        vwire m3 $x_bit   $y_b $code_y(0,$level) 0.3
        vwire m3 $x_bit_b $y_a $code_y(1,$level) 0.3
        stack $x_bit   $code_y(0,$level) 2 3
        stack $x_bit_b $code_y(1,$level) 2 3
        hwire m2 $code_y(0,$level) $code_x(0,$level) $x_bit
        hwire m2 $code_y(1,$level) $code_x(1,$level) $x_bit_b

        for {set index 0} {$index < $count} {incr index} {
            set x $column_x($level,$index)
            device ${prefix}_l${level}_${index}_n $type_n $x $y_n w 0.42 l 0.15 nf 1 guard 1
            device ${prefix}_l${level}_${index}_p $type_p $x $y_p w 0.42 l 0.15 nf 1 guard 1
            stub $x -1 $y_n $y_p
            stub $x 1 $y_n $y_p

            # gates: pass on a low code bit for even columns
            set even [expr {$index % 2 == 0}]
            set y_gate_n [expr {$even ? $y_a : $y_b}]
            set y_gate_p [expr {$even ? $y_c : $y_d}]
            vwire m1 $x [expr {$y_n - $sign * 0.485}] $y_gate_n 0.23
            stack $x $y_gate_n 1 2
            vwire m1 $x [expr {$y_p + $sign * 0.53}] $y_gate_p 0.23
            stack $x $y_gate_p 1 2
            rect m1 [expr {$x - 0.145}] [expr {$y_n + $sign * 0.37}] [expr {$x + 0.145}] [expr {$y_n + $sign * 0.75}]
            rect m1 [expr {$x - 0.145}] [expr {$y_p - $sign * 0.415}] [expr {$x + 0.145}] [expr {$y_p - $sign * 0.8}]
        }
    }

    # Channel
    foreach {net track} $tracks {
        set y [{*}$y_of [expr {$d_channel + $track_pitch * $track}]]
        set pins $net_pins($net)
        hwire m2 $y [tcl::mathfunc::min {*}$pins] [tcl::mathfunc::max {*}$pins]
        foreach x $pins {
            if {$x == $exit_x} {
                stack $x $y 2 3
                set exit_y $y
            } else {
                stack $x $y 1 2
            }
        }
    }

    # Taps: up on metal2, across on metal1, on to the nfet row on metal3
    for {set index 0} {$index < 16} {incr index} {
        lassign [lindex [lindex $taps 1] $index] x_tap y_joint
        set x_in [expr {$column_x(0,$index) - 0.6}]
        if {$x_in > $x_tap} {
            set rank 0
            foreach other [lindex $taps 1] { if {[lindex $other 0] > $x_tap} { incr rank } }
        } else {
            set rank 0
            foreach other [lindex $taps 1] { if {[lindex $other 0] < $x_tap} { incr rank } }
        }
        set y_jog [{*}$y_of [expr {1.0 + $track_pitch * $rank}]]
        stack $x_tap $y_joint 1 2
        vwire m2 $x_tap $y_joint $y_jog
        stack $x_tap $y_jog 1 2
        hwire m1 $y_jog $x_tap $x_in 0.23
        stack $x_in $y_jog 1 3
        vwire m3 $x_in $y_jog $y_n 0.3
        stack $x_in $y_n 1 3
    }

    # Guard rings joined along the rows
    set y_ring_n [expr {$y_n - $sign * 0.995}]
    set y_ring_p [expr {$y_p + $sign * 1.04}]
    rect li [expr {$left - 4.0}] [expr {$y_ring_n - 0.085}] $right [expr {$y_ring_n + 0.085}]
    rect li [expr {$left - 4.0}] [expr {$y_ring_p - 0.085}] $right [expr {$y_ring_p + 0.085}]
    rect nwell [expr {$left - 0.5}] [expr {$y_p - 1.305}] [expr {$right + 0.5}] [expr {$y_p + 1.305}]

    return [list $left $right $y_ring_n $y_ring_p $exit_y [{*}$y_of $d_edge]]
}

# Taps of each tree as {x joint_y}, codes 0 to 15
set taps_1 {}
for {set code 0} {$code < 16} {incr code} {
    set joint [expr {52 + $code}]
    lappend taps_1 [list [joint_x $joint] $joint_y(0,$joint)]
}
set taps_2 {}
for {set code 0} {$code < 16} {incr code} {
    set joint [expr {240 - 212 - $code}]
    lappend taps_2 [list [joint_x $joint] $joint_y(1,$joint)]
}

# Level 0 centred over its taps
proc first_column {taps} {
    set centre 0.0
    foreach tap $taps { set centre [expr {$centre + [lindex $tap 0] / 16.0}] }
    return [expr {$centre + 0.6 - 7.5 * $::column_pitch}]
}

# Each tree gets its code pins followed by their port numbers
set cap_x 138.0
set exit_x [expr {$cap_x - 15.5}]
set tree_1 [tree vref1_tree 1 [expr {$row_0 + 4.26}] \
    {trim_sl0 trim_sl1 trim_sl2 trim_sl3 4 5 6 7} [list up $taps_1] [first_column $taps_1] $exit_x]
set tree_2 [tree vref2_tree -1 [expr {$row_1 - 4.26}] \
    {trim_vm0 trim_vm1 trim_vm2 trim_vm3 8 9 10 11} [list down $taps_2] [first_column $taps_2] $exit_x]

# ------------------------------------------------------------------------------
# Tap filters
# ------------------------------------------------------------------------------
# The top plate is reached on metal4 beyond the far edge of the bottom plate.

set cap_1 [expr {[lindex $tree_1 4] + 2.0}]
set cap_2 [expr {[lindex $tree_2 4] - 2.0}]
device xcf1 sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_1 w 22 l 22
device xcf2 sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_2 w 22 l 22

foreach {centre sign name index exit_y} [list $cap_1 1 vref1 12 [lindex $tree_1 4] $cap_2 -1 vref2 13 [lindex $tree_2 4]] {
    set y_via [expr {$centre + $sign * 12.9}]
    rect m4 [expr {$cap_x - 2.0}] [expr {$centre + $sign * 10.0}] [expr {$cap_x + 2.0}] [expr {$y_via + $sign * 0.3}]
    rect m3 [expr {$cap_x - 0.3}] [expr {$y_via - 0.3}] [expr {$cap_x + 0.3}] [expr {$y_via + 0.3}]
    rect via3 [expr {$cap_x - 0.16}] [expr {$y_via - 0.16}] [expr {$cap_x + 0.16}] [expr {$y_via + 0.16}]
    vwire m3 $exit_x $exit_y $y_via 0.3
    hwire m3 $y_via $exit_x $cap_x 0.3
    pin $name m3 $cap_x $y_via $index
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

set left_edge [expr {min([lindex $tree_1 0], [lindex $tree_2 0]) - 6.0}]
set vss_trunk $left_edge
set vdd_trunk [expr {$left_edge + 1.5}]
set bottom [expr {[lindex $tree_2 5] - 0.5}]
set top    [expr {[lindex $tree_1 5] + 0.5}]
vwire m3 $vss_trunk $bottom $top 0.4
vwire m3 $vdd_trunk $bottom $top 0.4

proc tie {x_from y x_trunk} {
    stack $x_from $y 0 1
    hwire m1 $y $x_from $x_trunk 0.32
    stack $x_trunk $y 1 3
}
foreach tree_info [list $tree_1 $tree_2] {
    set x_from [expr {[lindex $tree_info 0] - 3.8}]
    tie $x_from [lindex $tree_info 2] $vss_trunk
    tie $x_from [lindex $tree_info 3] $vdd_trunk
}

# Ladder ring to both trunks and the capacitors' bottom plates
rect li [expr {$ladder_left - 0.5}] [expr {$row_0 - 0.085}] [expr {$ladder_left + 0.17}] [expr {$row_0 + 0.085}]
tie [expr {$ladder_left - 0.5}] $row_0 $vss_trunk
set vss_right [expr {$cap_x - 13.5}]
stack [expr {$ladder_right - 0.085}] $row_0 0 3
hwire m3 $row_0 [expr {$ladder_right - 0.085}] $vss_right 0.4
vwire m3 $vss_right $cap_2 $cap_1 0.4
foreach centre [list $cap_1 $cap_2] {
    rect m3 $vss_right [expr {$centre - 2.0}] [expr {$cap_x - 11.9}] [expr {$centre + 2.0}]
}

# VREF to the left edge
hwire m2 $gap_y [expr {$left_edge - 1.0}] [expr {$ladder_left + 0.5}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VDD  m3 $vdd_trunk [expr {$top - 0.2}] 1
pin VSS  m3 $vss_trunk [expr {$top - 0.2}] 2
pin VREF m2 [expr {$left_edge - 0.8}] $gap_y 3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write trim_ladder
quit -noprompt
