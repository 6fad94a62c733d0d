# ------------------------------------------------------------------------------
# bias_generator.tcl    Layout of the beta-multiplier bias generator
# ------------------------------------------------------------------------------
# Coordinates are in um. Wiring runs horizontal on metal2 and vertical on
# metal3; metal1 and local interconnect stay inside each device group.

set include [file normalize [file join [file dirname [info script]] include]]

drc off
cd build/layout
cellname rename (UNNAMED) bias_generator
snap internal

source [file join $include draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch_x    3.43     ;# unit cells share their guard-ring bars
set nfet_pitch 3.57
set array_x    5.0
set array_y    17.5
set mirror_x   30.0
set mirror_y   21.07
set top        29.0

set vss_rail_y 4.5
set vdd_rail_y 0.92
set vdd_trunk  105.0
set vss_trunk  106.2
set vbn_column 23.0
set vbp_column 25.0
set nsrc_column [expr {$array_x + $pitch_x - 1.715}]
set gate_column [expr {$array_x + 2 * $pitch_x - 1.715}]

# ------------------------------------------------------------------------------
# Start-up pull-up chain, five 0.5/20 fingers in series
# ------------------------------------------------------------------------------
# Shared diffusion makes the series chain: stripe 0 is VDD, stripe 5 is start.

device_turned pullup sky130_fd_pr__pfet_01v8 52.0 2.0 0 w 0.5 l 20 nf 5 guard 1
rect li 0.62 1.915 1.36 2.085
rect m1 1.44 2.455 102.56 2.685
foreach x {20.0 52.0 85.0} {
    vwire m1 $x 2.57 $vss_rail_y 0.3
}
stack 102.725 2.0 1 3

# VDD rail on the chain's guard ring
rect m1 0.5 0.70 105.16 1.14
for {set x 2.0} {$x < 103.0} {set x [expr {$x + 10.0}]} {
    stack $x $vdd_rail_y 0 1
}
stack $vdd_trunk $vdd_rail_y 1 3

# VSS rail
rect m1 0.5 4.3 106.36 4.7
stack $vss_trunk $vss_rail_y 1 3

# ------------------------------------------------------------------------------
# Degeneration resistors, six in series between two dummies
# ------------------------------------------------------------------------------
# Turned to lie horizontally. Stripe i sits at y(i); its ends are at
# x = 31.5 -+ 29.0.

device_turned degeneration sky130_fd_pr__res_high_po_0p35 31.5 9.6 1 l 56 nx 8 guard 1
proc stripe_y {index} { return [expr {9.6 + ($index - 3.5) * 0.83}] }

foreach {first end} {2 left 4 left 6 left 1 right 3 right 5 right} {
    if {$end eq "left"} { set x1 1.45; set x2 1.95 } else { set x1 61.05; set x2 61.55 }
    rect m1 $x1 [expr {[stripe_y $first] - 0.125}] $x2 [expr {[stripe_y [expr {$first + 1}]] + 0.125}]
}
foreach x1 {2.0 60.0} {
    rect li $x1 5.87 [expr {$x1 + 1.0}] [stripe_y 0]
    rect li $x1 [stripe_y 7] [expr {$x1 + 1.0}] 13.33
}
foreach x {10.0 31.5 55.0} {
    vwire m1 $x $vss_rail_y 5.955 0.32
    stack $x 5.955 0 1
}

# nsrc from the first stripe to the pair
stack 3.0 [stripe_y 1] 1 2
hwire m2 [stripe_y 1] 3.0 $nsrc_column
stack $nsrc_column [stripe_y 1] 2 3

# ------------------------------------------------------------------------------
# nfet pair, 1 : 8 common centroid
# ------------------------------------------------------------------------------
# Columns 0 and 4 are dummies; xmn1 is the middle unit of the 3 x 3 core.

for {set row 0} {$row < 3} {incr row} {
    set y [expr {$array_y + $row * $nfet_pitch}]
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$array_x + $column * $pitch_x}]
        device_turned pair_${row}_${column} sky130_fd_pr__nfet_01v8 $x $y 0 w 2 l 2 nf 1 guard 1
        if {$column == 0 || $column == 4} {
            rect li [expr {$x - 1.8}] [expr {$y - 0.085}] [expr {$x - 1.06}] [expr {$y + 0.085}]
            rect li [expr {$x + 1.06}] [expr {$y - 0.085}] [expr {$x + 1.8}] [expr {$y + 0.085}]
            rect li [expr {$x - 0.085}] [expr {$y + 1.36}] [expr {$x + 0.085}] [expr {$y + 1.7}]
            rect li [expr {$x - 0.085}] [expr {$y - 1.7}] [expr {$x + 0.085}] [expr {$y - 1.36}]
        } elseif {$row == 1 && $column == 2} {
            rect li [expr {$x - 1.8}] [expr {$y - 0.085}] [expr {$x - 1.06}] [expr {$y + 0.085}]
            stack [expr {$x + 1.145}] $y 1 2
        } else {
            stack [expr {$x - 1.145}] [expr {$y - 0.5}] 1 2
            stack [expr {$x + 1.145}] [expr {$y + 0.5}] 1 2
        }
    }

    # gates, nsrc and vbp tracks of the row
    set left  [expr {$array_x + $pitch_x - 0.98}]
    set right [expr {$array_x + 3 * $pitch_x + 0.98}]
    rect m1 $left [expr {$y + 1.16}] $right [expr {$y + 1.39}]
    rect m1 $left [expr {$y - 1.39}] $right [expr {$y - 1.16}]
    stack $gate_column [expr {$y + 1.275}] 1 3
    stack $gate_column [expr {$y - 1.275}] 1 3
    hwire m2 [expr {$y - 0.5}] $nsrc_column [expr {$array_x + 3 * $pitch_x - 1.145}]
    stack $nsrc_column [expr {$y - 0.5}] 2 3
    hwire m2 [expr {$y + 0.5}] [expr {$array_x + $pitch_x + 1.145}] $vbp_column
    stack $vbp_column [expr {$y + 0.5}] 2 3
}
set middle [expr {$array_y + $nfet_pitch}]
vwire m3 $nsrc_column [stripe_y 1] [expr {$array_y + 2 * $nfet_pitch - 0.5}] 0.4
vwire m3 $gate_column [expr {$array_y - 1.275}] [expr {$array_y + 2 * $nfet_pitch + 1.275}] 0.4
hwire m2 $middle $gate_column $vbn_column
stack $gate_column $middle 2 3
stack $vbn_column $middle 2 3

# guard ring to the resistors' ring
foreach x {5.0 18.72} {
    rect li [expr {$x - 0.085}] 13.16 [expr {$x + 0.085}] 15.8
}

# ------------------------------------------------------------------------------
# pfet mirror, fingers A B B A between dummies
# ------------------------------------------------------------------------------

for {set unit 0} {$unit < 6} {incr unit} {
    set x [expr {$mirror_x + $unit * $pitch_x}]
    set y $mirror_y
    device_turned mirror_$unit sky130_fd_pr__pfet_01v8 $x $y 0 w 1 l 2 nf 1 guard 1
    rect li [expr {$x - 1.8}] [expr {$y - 0.085}] [expr {$x - 1.06}] [expr {$y + 0.085}]
    switch $unit {
        0 - 5 {
            rect li [expr {$x + 1.06}] [expr {$y - 0.085}] [expr {$x + 1.8}] [expr {$y + 0.085}]
            rect li [expr {$x - 0.085}] [expr {$y + 0.905}] [expr {$x + 0.085}] [expr {$y + 1.245}]
            rect li [expr {$x - 0.085}] [expr {$y - 1.245}] [expr {$x + 0.085}] [expr {$y - 0.905}]
        }
        1 - 4 { stack [expr {$x + 1.145}] [expr {$y - 0.25}] 1 2 }
        2 - 3 { stack [expr {$x + 1.145}] [expr {$y + 0.25}] 1 2 }
    }
}
rect m1 [expr {$mirror_x + $pitch_x - 0.98}] [expr {$mirror_y + 0.705}] \
    [expr {$mirror_x + 4 * $pitch_x + 0.98}] [expr {$mirror_y + 0.935}]
set centre [expr {$mirror_x + 2.5 * $pitch_x}]
stack $centre [expr {$mirror_y + 0.82}] 1 2
vwire m2 $centre [expr {$mirror_y + 0.25}] [expr {$mirror_y + 0.82}]
hwire m2 [expr {$mirror_y - 0.25}] $vbn_column [expr {$mirror_x + 4 * $pitch_x + 1.145}]
hwire m2 [expr {$mirror_y + 0.25}] $vbp_column [expr {$mirror_x + 3 * $pitch_x + 1.145}]
stack $vbn_column [expr {$mirror_y - 0.25}] 2 3
stack $vbp_column [expr {$mirror_y + 0.25}] 2 3

# guard ring to VDD
stack 48.0 22.4 0 2
hwire m2 22.4 48.0 $vdd_trunk
stack $vdd_trunk 22.4 2 3

# ------------------------------------------------------------------------------
# Enable inverter, clamps and start-up switches
# ------------------------------------------------------------------------------

set logic_n 8.0
set logic_p 12.5
set type_n sky130_fd_pr__nfet_01v8
set type_p sky130_fd_pr__pfet_01v8
device_turned xmi2 $type_n 67.0 $logic_n 0 w 0.42 l 0.15 nf 1 guard 1
device_turned xmc1 $type_n 71.0 $logic_n 0 w 0.42 l 0.15 nf 1 guard 1
device_turned xms2 $type_n 75.0 $logic_n 0 w 0.42 l 0.15 nf 1 guard 1
device_turned xms1 $type_n 79.0 $logic_n 0 w 0.42 l 0.5  nf 1 guard 1
device_turned xmi1 $type_p 67.0 $logic_p 0 w 0.42 l 0.15 nf 1 guard 1
device_turned xmc2 $type_p 71.0 $logic_p 0 w 0.42 l 0.15 nf 1 guard 1
device_turned xms3a $type_n 85.0 $logic_n 0 w 2 l 2 nf 1 guard 1
device_turned xms3b $type_n [expr {85.0 + $pitch_x}] $logic_n 0 w 2 l 2 nf 1 guard 1

# Bottom gate pads of the minimum devices are below metal1's least area
foreach x {67.0 71.0 75.0} {
    rect m1 [expr {$x - 0.145}] [expr {$logic_n - 0.75}] [expr {$x + 0.145}] [expr {$logic_n - 0.37}]
}
foreach x {67.0 71.0} {
    rect m1 [expr {$x - 0.145}] [expr {$logic_p - 0.8}] [expr {$x + 0.145}] [expr {$logic_p - 0.415}]
}

# sources on the rails
foreach x {67.0 71.0 75.0} {
    rect li [expr {$x - 0.875}] [expr {$logic_n - 0.085}] [expr {$x - 0.135}] [expr {$logic_n + 0.085}]
}
foreach x {67.0 71.0} {
    rect li [expr {$x - 0.875}] [expr {$logic_p - 0.085}] [expr {$x - 0.135}] [expr {$logic_p + 0.085}]
}
foreach x [list 85.0 [expr {85.0 + $pitch_x}]] {
    rect li [expr {$x - 1.8}] [expr {$logic_n - 0.085}] [expr {$x - 1.06}] [expr {$logic_n + 0.085}]
}

# guard rings
rect li 65.3 [expr {$logic_n - 1.08}] 80.05 [expr {$logic_n - 0.91}]
stack 65.5 [expr {$logic_n - 0.995}] 0 1
vwire m1 65.5 $vss_rail_y [expr {$logic_n - 0.995}] 0.32
stack 88.0 6.215 0 1
vwire m1 88.0 $vss_rail_y 6.215 0.32
rect li 66.0 [expr {$logic_p - 1.125}] 73.1 [expr {$logic_p - 0.955}]
stack 73.0 [expr {$logic_p - 1.04}] 0 2
hwire m2 [expr {$logic_p - 1.04}] 73.0 $vdd_trunk
stack $vdd_trunk [expr {$logic_p - 1.04}] 2 3

# en_b
hwire m1 $logic_n 67.22 68.5 0.23
hwire m1 $logic_p 67.22 68.5 0.23
vwire m1 68.5 $logic_n $logic_p 0.23
hwire m1 10.0 68.5 71.0 0.23
vwire m1 71.0 [expr {$logic_n + 0.485}] 10.0 0.23

# reg_en
vwire m1 67.0 [expr {$logic_n + 0.485}] [expr {$logic_p - 0.53}] 0.23
vwire m1 67.0 [expr {$logic_p + 0.53}] 14.1 0.23
vwire m1 71.0 [expr {$logic_p + 0.53}] 14.1 0.23
vwire m1 75.0 [expr {$logic_n + 0.485}] 14.1 0.23
hwire m1 14.1 67.0 76.0 0.23
stack 76.0 14.1 1 3
vwire m3 76.0 14.1 $top 0.4

# ssw
hwire m1 $logic_n 75.22 78.605 0.23

# vbn to the clamp and the start-up copies
hwire m1 $logic_n 71.22 72.5 0.23
stack 72.5 $logic_n 1 3
vwire m3 72.5 $logic_n 14.8 0.4
stack 72.5 14.8 2 3
rect m1 83.84 9.16 89.41 9.39
stack 84.0 9.5 1 3
vwire m3 84.0 9.5 14.8 0.4
stack 84.0 14.8 2 3
hwire m2 14.8 $vbn_column 84.0
stack $vbn_column 14.8 2 3
vwire m3 $vbn_column 14.8 $top 0.4

# vbp to the clamp and the kick switch
hwire m1 $logic_p 71.22 72.5 0.23
stack 72.5 $logic_p 1 2
hwire m2 $logic_p 72.5 82.0
hwire m1 $logic_n 79.395 80.5 0.23
stack 80.5 $logic_n 1 2
hwire m2 $logic_n 80.5 82.0
foreach y [list $logic_n $logic_p 15.4] {
    stack 82.0 $y 2 3
}
vwire m3 82.0 $logic_n 15.4 0.4
hwire m2 15.4 $vbp_column 82.0
stack $vbp_column 15.4 2 3
vwire m3 $vbp_column 15.4 $top 0.4

# start
vwire m1 79.0 [expr {$logic_n + 0.485}] 10.3 0.23
stack 79.0 10.3 1 2
hwire m2 10.3 79.0 102.725
stack 86.145 $logic_n 1 2
stack [expr {85.0 + $pitch_x + 1.145}] $logic_n 1 2
hwire m2 $logic_n 86.145 102.725
stack 102.725 $logic_n 2 3
stack 102.725 10.3 2 3
vwire m3 102.725 2.0 10.3 0.4

# ------------------------------------------------------------------------------
# Supply trunks and ports
# ------------------------------------------------------------------------------

vwire m3 $vdd_trunk $vdd_rail_y $top 0.4
vwire m3 $vss_trunk $vss_rail_y $top 0.4

pin VDD    m3 $vdd_trunk  [expr {$top - 0.2}] 1
pin VSS    m3 $vss_trunk  [expr {$top - 0.2}] 2
pin reg_en m3 76.0        [expr {$top - 0.2}] 3
pin vbn    m3 $vbn_column [expr {$top - 0.2}] 4
pin vbp    m3 $vbp_column [expr {$top - 0.2}] 5
box [um [expr {$nsrc_column - 0.2}]] [um 12.0] [um [expr {$nsrc_column + 0.2}]] [um 12.4]
label nsrc c m3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write bias_generator
quit -noprompt
