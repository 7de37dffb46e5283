# TARQ bias reference layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the device cells
set leg_device [device sg13_lv_pmos w 0.5 l 10 nf 1 guard 0 botc 0]
set switch_device [device sg13_hv_pmos w 1 l 1 nf 1 guard 1]

# draw the unit leg
# The device is drawn with its gate contact on top, so the channel sits 0.095 um below the origin.
# Each leg carries its own n-tap, and the tap strips of neighbours stop 0.6 um apart.
begin tarq_trim_leg
place $leg_device leg 0 0
rect nwell -5.8 -1.65 5.8 0.465
ntap -5.5 5.5 -1.1
rect m1 5.04 -1.1 5.34 0.0

# widen the drain and source pads away from the gate
# Alone they hold too little Metal2 for the area rule.
rect m2 -5.29 -0.65 -5.09 0.0
rect m2 5.09 -0.65 5.29 0.0
finish {
    {vdd m1 0 -1.1}
    {drain m2 -5.19 -0.095}
    {gate m2 0 0.375}
}

# draw the trim switch
# The thick-oxide device draws its own well, marker and tap ring, so vdd only needs a pad on the ring.
begin tarq_trim_switch
place $switch_device switch 0 0
rect m1 -1.7 -0.2 -1.28 0.2
finish {
    {vdd m1 -1.5 0}
    {vbp m2 0.69 0}
    {bit m2 0 0.72}
    {legs m2 -0.69 0}
}

begin tarq_bias

# lay out the leg array
# The 55 active legs fill an 11 by 5 grid inside a ring of dummies. Every trim group is
# symmetric about both axes of the grid, so each group and the 40 fixed legs share one centroid.
set pattern {
    {F F F F F}
    {3 F F F 3}
    {F F 2 F F}
    {F 3 F 3 F}
    {F F 1 F F}
    {F 2 0 2 F}
    {F F 1 F F}
    {F 3 F 3 F}
    {F F 2 F F}
    {3 F F F 3}
    {F F F F F}
}
set pitch_x 11.6
set pitch_y 5.4
set columns [expr {[llength [lindex $pattern 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]

# build the placement list
# Each entry is the instance name, its drain net, and its column and row with the dummy ring counted.
set placements {}
set fixed 0
array set used {0 0 1 0 2 0 3 0}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
            lappend placements [list dummy_r${r}c$c vdd $c $r]
            continue
        }
        set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        if {$kind eq "F"} {
            lappend placements [list XLF$fixed vbp $c $r]
            incr fixed
        } else {
            lappend placements [list XL${kind}_$used($kind) legs$kind $c $r]
            incr used($kind)
        }
    }
}

# check the centroids against the array centre
set centre_x [expr {($columns - 1) * $pitch_x / 2.0}]
set centre_y [expr {-($rows - 1) * $pitch_y / 2.0}]
puts [format "tarq_bias: array centre x %.3f um, y %.3f um" $centre_x $centre_y]
foreach net {vbp legs0 legs1 legs2 legs3} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach entry $placements {
        lassign $entry name drain c r
        if {$drain ne $net} continue
        incr count
        set sum_x [expr {$sum_x + $c * $pitch_x}]
        set sum_y [expr {$sum_y - $r * $pitch_y}]
    }
    set offset_x [expr {round(($sum_x / $count - $centre_x) * 1000.0) / 1000.0}]
    set offset_y [expr {round(($sum_y / $count - $centre_y) * 1000.0) / 1000.0}]
    puts [format "tarq_bias: %-5s %2d legs, centroid x %.3f um, y %.3f um, off centre by %.3f um, %.3f um" \
        $net $count [expr {$sum_x / $count}] [expr {$sum_y / $count}] $offset_x $offset_y]
    if {$offset_x != 0.0 || $offset_y != 0.0} {
        error "tarq_bias: the centroid of $net is off the array centre"
    }
}

# place the legs
puts "tarq_bias: placing [llength $placements] legs"
foreach entry $placements {
    lassign $entry name drain c r
    place tarq_trim_leg $name [expr {$c * $pitch_x}] [expr {-$r * $pitch_y}]
}
set right [expr {($columns - 1) * $pitch_x + 5.8}]
set bottom [expr {-($rows - 1) * $pitch_y}]
rect nwell -5.8 [expr {$bottom - 1.65}] $right 0.465

# short the dummies to vdd
# Drain and gate meet on the left pad and gate and source on the right one, and the source already has its tap.
foreach entry $placements {
    lassign $entry name drain c r
    if {$drain ne "vdd"} continue
    set x [expr {$c * $pitch_x}]
    set y [expr {-$r * $pitch_y}]
    rect m1 [expr {$x - 5.34}] [expr {$y - 0.275}] [expr {$x - 5.04}] [expr {$y + 0.48}]
    rect m1 [expr {$x - 5.34}] [expr {$y + 0.27}] [expr {$x - 4.9}] [expr {$y + 0.48}]
    rect m1 [expr {$x + 5.04}] [expr {$y - 0.275}] [expr {$x + 5.34}] [expr {$y + 0.48}]
    rect m1 [expr {$x + 4.9}] [expr {$y + 0.27}] [expr {$x + 5.34}] [expr {$y + 0.48}]
}

# set the spine columns
# Every drain net has its own Metal4 spine right of the array, and vdd a Metal1 spine beyond them.
set edge [expr {($columns - 1) * $pitch_x}]
set spine [dict create vbp [expr {$edge + 7.2}] legs3 [expr {$edge + 8.2}] legs2 [expr {$edge + 9.2}] \
    legs1 [expr {$edge + 10.2}] legs0 [expr {$edge + 11.2}]]
set slot [dict create vbp 0 legs0 1 legs1 2 legs2 3 legs3 4]
set vdd_x [expr {$edge + 12.7}]
set reach [dict create]

# join the tap strips to the vdd spine
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {-$r * $pitch_y - 1.1}]
    rect m1 -5.5 [expr {$y - 0.18}] $vdd_x [expr {$y + 0.18}]
}

# join the gates of each active row to vbp
# The gate line runs in Metal1 across the active legs and leaves over the right dummy in Metal3.
# It spans only the active legs of its row, so that a dummy may also end a row inside the ring.
for {set r 1} {$r < $rows - 1} {incr r} {
    set y [expr {-$r * $pitch_y}]
    set active {}
    foreach entry $placements {
        lassign $entry name drain c row
        if {$row == $r && $drain ne "vdd"} {
            lappend active $c
        }
    }
    set first [expr {[tcl::mathfunc::min {*}$active] * $pitch_x}]
    set last [expr {[tcl::mathfunc::max {*}$active] * $pitch_x}]
    rect m1 [expr {$first - 4.94}] [expr {$y + 0.27}] [expr {$last + 4.94}] [expr {$y + 0.48}]
    stack $last [expr {$y + 0.375}] m2 m3
    hwire m3 [expr {$y + 0.375}] $last [dict get $spine vbp]
    stack [dict get $spine vbp] [expr {$y + 0.375}] m3 m4
    dict lappend reach vbp [expr {$y + 0.375}]
}

# drop each drain onto its track in the channel below its row
set tracks [dict create]
foreach entry $placements {
    lassign $entry name drain c r
    if {$drain eq "vdd"} continue
    set x [expr {$c * $pitch_x - 5.19}]
    set y [expr {-$r * $pitch_y}]
    set track [expr {$y - 1.9 - 0.6 * [dict get $slot $drain]}]
    vwire m2 $x $track $y 0.2
    stack $x $track m2 m3
    dict lappend tracks [list $drain $track] $x
}

# run the tracks out to their spines
dict for {key xs} $tracks {
    lassign $key net y
    set x [dict get $spine $net]
    hwire m3 $y [tcl::mathfunc::min {*}$xs] $x
    stack $x $y m3 m4
    dict lappend reach $net $y
}

# place the trim switches
# Drains and sources cross the spines in Metal5, so they never meet the Metal3 tracks. Each switch
# sits level with the gap above a channel, and its source drops into the gap below, clear of the spine pads.
set switch_x [expr {$edge + 17.2}]
set switch_ports {}
foreach bit {3 2 1 0} r {1 3 5 7} {
    set y [expr {-$r * $pitch_y - 0.8}]
    place tarq_trim_switch XS$bit $switch_x $y

    # connect the drain to its group
    stack [expr {$switch_x - 0.69}] $y m2 m5
    hwire m5 $y [dict get $spine legs$bit] [expr {$switch_x - 0.69}]
    stack [dict get $spine legs$bit] $y m4 m5
    dict lappend reach legs$bit $y

    # connect the source to vbp
    set low [expr {$y - 2.6}]
    stack [expr {$switch_x + 0.69}] $y m2 m3
    vwire m3 [expr {$switch_x + 0.69}] $low $y
    stack [expr {$switch_x + 0.69}] $low m3 m5
    hwire m5 $low [dict get $spine vbp] [expr {$switch_x + 0.69}]
    stack [dict get $spine vbp] $low m4 m5
    dict lappend reach vbp $low

    # bring the gate out to its pin
    stack $switch_x [expr {$y + 0.72}] m2 m3
    hwire m3 [expr {$y + 0.72}] $switch_x [expr {$switch_x + 3.5}]
    lappend switch_ports [list trim$bit m3 [expr {$switch_x + 3.4}] [expr {$y + 0.72}]]

    # tie the ring to vdd
    hwire m1 $y $vdd_x [expr {$switch_x - 1.5}] 0.4
}

# draw the spines
dict for {net ys} $reach {
    vwire m4 [dict get $spine $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
vwire m1 $vdd_x [expr {$bottom - 1.1}] -1.1 1.0

# tie the substrate to vss below the array
set vss_y [expr {$bottom - 3.0}]
ptap -5.5 $right $vss_y

# label the ports in the order of the schematic and write the layout
finish [concat [list \
    [list vdd m1 $vdd_x -1.1] \
    [list vss m1 0 $vss_y] \
    [list vbp m4 [dict get $spine vbp] -20.0]] $switch_ports]
quit -noprompt
