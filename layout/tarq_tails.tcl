# TARQ tail array layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the finger cell
# Sources carry no Via1, so only the drains and the gate strip reach Metal2.
set finger [device sg13_lv_pmos w 0.5 l 10 nf 1 guard 0 botc 0 viasrc 0]

begin tarq_tails

# lay out the fingers
# Twelve columns by six rows of active fingers sit inside a ring of dummies. Each n side is the
# mirror image of its p side about the vertical axis, and each side is symmetric about the centre,
# so both sides of a transconductor share their centroid, mean distance and mean square distance.
set pattern {
    {2p 3n 3p 2n 4p 1n 1p 4n 2p 3n 3p 2n}
    {3n 2p 4n 1p 2n 3p 3n 2p 1n 4p 2n 3p}
    {1p 4n 2p 3n 3p 2n 2p 3n 3p 2n 4p 1n}
    {1n 4p 2n 3p 3n 2p 2n 3p 3n 2p 4n 1p}
    {3p 2n 4p 1n 2p 3n 3p 2n 1p 4n 2p 3n}
    {2n 3p 3n 2p 4n 1p 1n 4p 2n 3p 3n 2p}
}
set pitch_x 11.6
set pitch_y 9.4
set columns [expr {[llength [lindex $pattern 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]
set nets {s1p s1n s2p s2n s3p s3n s4p s4n}

# convert column and row indices to um about the array centre, which is the cell origin
proc column_x {c} {
    return [expr {($c - ($::columns - 1) / 2.0) * $::pitch_x}]
}

proc row_y {r} {
    return [expr {(($::rows - 1) / 2.0 - $r) * $::pitch_y}]
}

# build the placement list
# Each entry is the instance name, its drain net, and its column and row with the dummy ring counted.
set placements {}
set dummies 0
array set used {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
            lappend placements [list XD$dummies vdd $c $r]
            incr dummies
            continue
        }
        set net s[lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        if {$net ni $nets} {
            error "tarq_tails: unknown net $net in the pattern"
        }
        incr used($net)
        lappend placements [list XT_${net}_$used($net) $net $c $r]
    }
}

# check that no active finger sits on the array edge
foreach entry $placements {
    lassign $entry name net c r
    if {$net ne "vdd" && ($r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1)} {
        error "tarq_tails: $name on $net sits on the array edge"
    }
}

# measure each net about the array centre
proc spread {net} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_distance 0.0
    set sum_square 0.0
    foreach entry $::placements {
        lassign $entry name drain c r
        if {$drain ne $net} continue
        set x [column_x $c]
        set y [row_y $r]
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_distance [expr {$sum_distance + hypot($x, $y)}]
        set sum_square [expr {$sum_square + $x * $x + $y * $y}]
    }
    return [list $count [expr {$sum_x / $count}] [expr {$sum_y / $count}] \
        [expr {$sum_distance / $count}] [expr {$sum_square / $count}]]
}

# print the placement check and stop on any imbalance
# Differences are judged to 1e-6 um, well under the 5 nm grid, to allow for round-off.
puts "tarq_tails: [llength $placements] fingers, $dummies of them dummies, in $columns columns by $rows rows"
puts "tarq_tails: net  fingers  centroid x, y (um)  mean distance (um)  mean square distance (um2)"
foreach net $nets {
    lassign [spread $net] count x y distance square
    set figures($net) [list $x $y $distance $square]

    # print round-off as zero rather than as -0.0000
    set shown_x [expr {abs($x) < 5e-5 ? 0.0 : $x}]
    set shown_y [expr {abs($y) < 5e-5 ? 0.0 : $y}]
    puts [format "tarq_tails: %-4s %7d  %8.4f, %8.4f  %18.4f  %26.4f" $net $count $shown_x $shown_y $distance $square]
    if {abs($x) > 1e-6 || abs($y) > 1e-6} {
        error "tarq_tails: the centroid of $net is off the array centre"
    }
}
foreach gm {1 2 3 4} {
    set differences {}
    foreach p $figures(s${gm}p) n $figures(s${gm}n) {
        lappend differences [expr {$p - $n}]
    }
    lassign $differences dx dy ddistance dsquare
    puts [format "tarq_tails: G%d p minus n: centroid %.2e, %.2e um, mean distance %.2e um, mean square distance %.2e um2" \
        $gm $dx $dy $ddistance $dsquare]
    foreach difference $differences {
        if {abs($difference) > 1e-6} {
            error "tarq_tails: the p and n sides of G$gm differ"
        }
    }
}

# place the fingers
puts "tarq_tails: placing the fingers"
foreach entry $placements {
    lassign $entry name net c r
    place $finger $name [column_x $c] [row_y $r]
}

# set the well, the tracks and the side columns
# Each channel below a row holds one Metal3 track a net. Nets of G1 and G4 leave on the left and
# those of G3 and G2 on the right, each up its own Metal4 spine. Every pair of p and n tracks lies
# between two tracks on vdd, because bare neighbouring tracks coupled up to 109 fF between G2 and
# G3, and a pair at the edge of the channel saw four times the capacitance to vdd on one side.
set left [column_x 0]
set right [column_x [expr {$columns - 1}]]
set top [row_y 0]
set bottom [row_y [expr {$rows - 1}]]
set well [list [expr {$left - 7.4}] [expr {$bottom - 2.35}] [expr {$right + 7.4}] [expr {$top + 2.15}]]
set slot [dict create s1n 1 s1p 2 s4n 4 s4p 5 s3n 7 s3p 8 s2n 10 s2p 11]
set shields {0 3 6 9 12}
set spine [dict create s4p -84.0 s4n -85.0 s1p -87.0 s1n -88.0 s3n 84.0 s3p 85.0 s2n 87.0 s2p 88.0]
set spine_shields {-86.0 86.0}
set vdd_x -89.2
set vbp_x -90.2

# set the pins
# Each pin sits straight below the rail of its transconductor when the origin is placed on the
# core's centre line, so the channel needs no crossings. The turns above the array are stepped so
# that no Metal3 turn passes under another net's Metal4.
set pin_x [dict create s1n -57.0 s1p -56.0 s4n -7.0 s4p -6.0 s3n 43.0 s3p 44.0 s2n 93.0 s2p 94.0]
set turn [dict create s4p 0 s4n 1 s1p 3 s1n 4 s3n 0 s3p 1 s2p 0 s2n 1]
set turn_base [expr {[lindex $well 3] + 0.95}]
set pin_end [expr {$turn_base + 0.6 * 4 + 1.35}]

# paint the well and keep fill off the array
rect nwell {*}$well
nofill {*}$well

# draw the tap strips
# Every row has a strip 1.1 um below its gate centre, and all of them run out to the vdd column.
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {[row_y $r] - 1.1}]
    ntap [expr {$left - 6.0}] [expr {$right + 6.0}] $y
    rect m1 $vdd_x [expr {$y - 0.18}] [expr {$left - 6.0}] [expr {$y + 0.18}]
    rect m1 [expr {$right + 6.0}] [expr {$y - 0.18}] [lindex $spine_shields 1] [expr {$y + 0.18}]
}

# tie every source to the strip below it
foreach entry $placements {
    lassign $entry name net c r
    set x [column_x $c]
    set y [row_y $r]
    rect m1 [expr {$x + 5.04}] [expr {$y - 1.1}] [expr {$x + 5.34}] $y
}

# short the dummies to vdd
# Drain and gate meet on the left pad and gate and source on the right. The drain's Metal2
# pad is lengthened downwards, because alone it holds too little Metal2 for the area rule.
foreach entry $placements {
    lassign $entry name net c r
    if {$net ne "vdd"} continue
    set x [column_x $c]
    set y [row_y $r]
    rect m1 [expr {$x - 5.34}] [expr {$y - 0.275}] [expr {$x - 5.04}] [expr {$y + 0.48}]
    rect m1 [expr {$x - 5.34}] [expr {$y + 0.27}] [expr {$x - 4.9}] [expr {$y + 0.48}]
    rect m1 [expr {$x + 5.04}] [expr {$y - 0.275}] [expr {$x + 5.34}] [expr {$y + 0.48}]
    rect m1 [expr {$x + 4.9}] [expr {$y + 0.27}] [expr {$x + 5.34}] [expr {$y + 0.48}]
    rect m2 [expr {$x - 5.29}] [expr {$y - 0.65}] [expr {$x - 5.09}] $y
}

# join the gates of each active row to vbp
# The Metal1 gate line spans the active fingers only, and leaves over the left dummy in Metal3.
for {set r 1} {$r < $rows - 1} {incr r} {
    set y [row_y $r]
    set first [column_x 1]
    set last [column_x [expr {$columns - 2}]]
    rect m1 [expr {$first - 4.94}] [expr {$y + 0.27}] [expr {$last + 4.94}] [expr {$y + 0.48}]
    stack [expr {$first - 4.0}] [expr {$y + 0.375}] m2 m3
    hwire m3 [expr {$y + 0.375}] $vbp_x [expr {$first - 4.0}]
    stack $vbp_x [expr {$y + 0.375}] m2 m3
}
vwire m2 $vbp_x [expr {[lindex $well 1] + 0.15}] [expr {[row_y 1] + 0.375}]

# drop each drain onto its track
set tracks [dict create]
foreach entry $placements {
    lassign $entry name net c r
    if {$net eq "vdd"} continue
    set x [expr {[column_x $c] - 5.19}]
    set y [row_y $r]
    set track [expr {$y - 1.1 - 0.6 * [dict get $slot $net]}]
    vwire m2 $x $track [expr {$y - 0.095}] 0.2
    stack $x $track m2 m3
    dict lappend tracks [list $net $track] $x
}

# lay the shield tracks and tie them to the vdd column
for {set r 1} {$r < $rows - 1} {incr r} {
    foreach shield $shields {
        set y [expr {[row_y $r] - 1.1 - 0.6 * $shield}]
        hwire m3 $y $vdd_x [dict get $spine s2p]
        stack $vdd_x $y m1 m3
    }
}

# screen the spines of one transconductor from the next with Metal4 on vdd
foreach x $spine_shields {
    vwire m4 $x [expr {$bottom - 1.1}] [expr {$top - 1.1}]
    for {set r 0} {$r < $rows} {incr r} {
        stack $x [expr {[row_y $r] - 1.1}] m1 m4
    }
}

# run the tracks out to their spines
set reach [dict create]
dict for {key xs} $tracks {
    lassign $key net y
    set x [dict get $spine $net]
    hwire m3 $y [tcl::mathfunc::min {*}$xs $x] [tcl::mathfunc::max {*}$xs $x]
    stack $x $y m3 m4
    dict lappend reach $net $y
}

# turn each spine towards its pin and run it up to the top edge
foreach net $nets {
    set x [dict get $spine $net]
    set y [expr {$turn_base + 0.6 * [dict get $turn $net]}]
    set ys [dict get $reach $net]
    vwire m4 $x [tcl::mathfunc::min {*}$ys] $y
    stack $x $y m3 m4
    hwire m3 $y $x [dict get $pin_x $net]
    stack [dict get $pin_x $net] $y m3 m4
    vwire m4 [dict get $pin_x $net] $y $pin_end
}

# run vdd up the left side to its pin
vwire m1 $vdd_x [expr {[row_y [expr {$rows - 1}]] - 1.1}] [expr {$top + 1.1}]
stack $vdd_x [expr {$top + 1.1}] m1 m4
vwire m4 $vdd_x [expr {$top + 1.1}] $pin_end

# label the ports in the order of the schematic and write the layout
set edge [expr {$pin_end + 0.05}]
set ports [list [list vdd m4 $vdd_x $edge] [list vbp m2 $vbp_x [expr {[lindex $well 1] + 0.1}]]]
foreach net $nets {
    lappend ports [list $net m4 [dict get $pin_x $net] $edge]
}
finish $ports
quit -noprompt
