# TARQ transconductor layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the device cells
set pair [device sg13_lv_pmos w 2 l 5 nf 1 guard 0 botc 0]
set dummy [device sg13_lv_pmos w 2 l 5 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set mirror_upper [device sg13_lv_nmos w 0.35 l 10 nf 1 guard 0 botc 0 viasrc 0 viadrn 0]
set mirror_lower [device sg13_lv_nmos w 0.35 l 10 nf 1 guard 0 topc 0 viasrc 0 viadrn 0]
set cascode_diode [device sg13_lv_nmos w 0.35 l 1 nf 1 guard 0 viasrc 0 viadrn 0]
set cascode_output [device sg13_lv_nmos w 0.35 l 3 nf 1 guard 0 viasrc 0 viadrn 0]

begin tarq_gm

# set the cell outline
# The origin is the centre of the pair row. The core places four cells 50 um apart.
set left -22.5
set right 22.5
set bottom -5.6
set top 12.6

# place a pair device turned so that its channel runs up the row
# Turned by 270 the gate contact lies left of the channel, and mirrored (270h) right of it.
# The channel sits 0.095 um off the cell origin, away from the gate contact.
proc turned {child name x side} {
    load $::cell
    box values 0 0 0 0
    if {$side < 0} {
        getcell $child 270 child 0 0 parent [um [expr {$x - 0.095}]] 0
    } else {
        getcell $child 270h child 0 0 parent [um [expr {$x + 0.095}]] 0
    }
    identify $name
}

# place the pair row
# The row is M3 M1 M2 M2 M1 M4 between end dummies, mirrored about its centre, so M1 and M2 are
# common-centroid and the diffusors mirror each other. Each channel lies across the row with its
# source and drain above and below it, and the rails run above and below the row, so no metal is
# drawn over a pair gate. Gate contacts face outwards and rise in the gaps between the devices.
# Upright devices at the core's 7 um pitch would make the row with its dummies 57 um wide.
puts "tarq_gm: drawing the pair row"
set pitch 3.5
set row {
    {dummy_left well well well} {m3 inp sn sp} {m1a inp d1 sp} {m2a inn out sn}
    {m2b inn out sn} {m1b inp d1 sp} {m4 inn sn sp} {dummy_right well well well}
}
set rail [dict create out 3.4 sn_top 4.0 d1 4.6 inp 5.2 inn 5.8 sp -3.4 sn -4.0]
set well_y -5.0
set pair_x {}
foreach entry $row k {0 1 2 3 4 5 6 7} {
    lassign $entry name gate upper lower
    set x [expr {($k - 3.5) * $pitch}]
    set side [expr {$x < 0 ? -1 : 1}]

    # tie each dummy whole to the well tap
    if {$gate eq "well"} {
        turned $dummy $name $x $side
        rect m1 [expr {$x + $side * 1.3}] -2.82 [expr {$x - $side * 0.93}] 2.82
        vwire m1 $x -2.82 $well_y
        continue
    }
    turned $pair $name $x $side
    lappend pair_x $name $x

    # take the gate up beside the device
    set riser [expr {$x + $side * 1.85}]
    rect m2 [expr {$riser + $side * 0.15}] 1.9 [expr {$x + $side * 1.075}] 2.2
    rect m2 [expr {$riser - 0.15}] 1.9 [expr {$riser + 0.15}] [dict get $rail $gate]
    stack $riser [dict get $rail $gate] m2 m3

    # take the source and drain to their rails
    if {$upper eq "sn"} {
        set upper sn_top
    }
    rect m2 [expr {$x - 0.15}] 2.59 [expr {$x + 0.15}] [dict get $rail $upper]
    stack $x [dict get $rail $upper] m2 m3
    rect m2 [expr {$x - 0.15}] -2.59 [expr {$x + 0.15}] [dict get $rail $lower]
    stack $x [dict get $rail $lower] m2 m3
}

# run the rails
# d1 and out leave on the left towards the mirror, inp and inn on the right towards their pins.
foreach {net x1 x2} {sn_top -14.6 14.6 out -22.0 1.75 d1 -21.0 5.25 inp -10.6 21.0 inn -3.6 22.0 sp -8.75 8.75 sn -14.6 14.6} {
    hwire m3 [dict get $rail $net] $x1 $x2
}

# join the two sn rails round the row ends
foreach x {-14.6 14.6} {
    stack $x [dict get $rail sn_top] m3 m4
    stack $x [dict get $rail sn] m3 m4
    vwire m4 $x [dict get $rail sn_top] [dict get $rail sn]
}

# drop sp and sn to the bottom edge
stack 0.0 [dict get $rail sp] m3 m4
rect m4 -0.15 $bottom 0.15 [dict get $rail sp]
rect m4 14.45 $bottom 14.75 [dict get $rail sn]

# tap the pair well
rect nwell -14.0 $bottom 14.0 3.2
ntap -13.6 13.6 $well_y
rect m2 $left [expr {$well_y - 0.15}] $right [expr {$well_y + 0.15}]
foreach x {-12.0 -6.0 0.0 6.0 12.0} {
    stack $x $well_y m1 m2
}

# keep fill off the pair row and its rails
nofill -14.0 $bottom 14.0 6.1

# place the mirror stacks
# M7 and M8 are three 10 um devices in series, joined source to drain in Metal1, and their gates are d7.
# The cascodes M9 and M10 head the rows on the left, next to the d1 and out columns.
# Each row has its gate contacts only on the side that faces the other row, to keep d7 light.
# With contacts on both sides the extracted mirror pole of the small size fell to 64.6 kHz, and
# with one side it is 67.4 kHz (107 kHz on the schematic).
puts "tarq_gm: drawing the mirror"
set rows [dict create m7 7.8 m8 10.8]
foreach stack {m7 m8} unit [list $mirror_upper $mirror_lower] side {1 -1} {
    set y [dict get $rows $stack]
    foreach part {a b c} x {-8.1 3.5 15.1} {
        place $unit $stack$part $x [expr {$y + $side * 0.095}]
    }
    foreach x {-8.1 3.5} {
        rect m1 [expr {$x + 5.04}] [expr {$y - 0.105}] [expr {$x + 11.6 - 5.04}] [expr {$y + 0.105}]
    }
    rect m1 20.14 [expr {$y - 0.105}] 20.9 [expr {$y + 0.105}]

    # join the gates
    rect m2 -12.99 [expr {$y + $side * 0.25}] 19.99 [expr {$y + $side * 0.54}]
}
set ya [dict get $rows m7]
set yb [dict get $rows m8]
vwire m2 3.5 [expr {$ya + 0.4}] [expr {$yb - 0.4}]

# place the cascodes
place $cascode_diode m9 -16.0 $ya
place $cascode_output m10 -16.5 $yb
rect m1 -15.31 [expr {$ya - 0.105}] -13.2 [expr {$ya + 0.105}]
rect m1 -14.81 [expr {$yb - 0.105}] -13.2 [expr {$yb + 0.105}]

# tie d7 to the stack gates
rect m1 -14.5 [expr {$ya - 0.2}] -14.1 [expr {$ya + 0.2}]
rect m2 -14.5 [expr {$ya - 0.2}] -14.1 [expr {$ya + 0.54}]
rect m2 -14.5 [expr {$ya + 0.25}] -12.9 [expr {$ya + 0.54}]
cut via1 -14.4 [expr {$ya - 0.1}] -14.2 [expr {$ya + 0.1}]

# connect d1 to the pair, the M9 diode and both cascode gates
# The M9 drain pad is widened away from its gate, because alone it is too small at this width.
rect m1 -17.7 [expr {$ya - 0.105}] -16.54 [expr {$ya + 0.105}]
rect m1 -17.7 [expr {$ya - 0.2}] -17.1 [expr {$ya + 0.2}]
stack -17.4 $ya m1 m2
vwire m3 -21.0 [dict get $rail d1] [expr {$yb + 0.4}]
rect m2 -21.2 [expr {$ya - 0.54}] -15.6 [expr {$ya + 0.54}]
stack -21.0 $ya m2 m3
rect m2 -21.2 [expr {$yb + 0.25}] -15.11 [expr {$yb + 0.54}]
stack -21.0 [expr {$yb + 0.4}] m2 m3

# connect out to the M10 drain and bring it to the top edge
rect m1 -18.6 [expr {$yb - 0.105}] -18.04 [expr {$yb + 0.105}]
rect m1 -19.0 [expr {$yb - 0.8}] -18.6 [expr {$yb + 0.105}]
stack -18.8 [expr {$yb - 0.6}] m1 m2
hwire m2 [expr {$yb - 0.6}] -22.0 -18.8 0.4
stack -22.0 [expr {$yb - 0.6}] m2 m3
set out_y [expr {$yb + 0.8}]
vwire m3 -22.0 [dict get $rail out] $out_y
stack -22.0 $out_y m3 m4
rect m4 -22.15 $out_y -21.85 $top

# tie the substrate and the stack feet to vss
# The top strip runs across the whole cell, so neighbouring cells join it end to end.
set vss_y [expr {$yb + 1.4}]
foreach y [list [expr {$ya - 1.2}] [expr {$ya + 1.5}]] {
    ptap -16.5 21.3 $y
}
ptap [expr {$left + 0.1}] [expr {$right - 0.1}] $vss_y
rect m2 $left [expr {$vss_y - 0.15}] $right [expr {$vss_y + 0.15}]
foreach x {-20.0 -10.0 0.0 10.0 20.0} {
    stack $x $vss_y m1 m2
}
vwire m1 20.75 [expr {$ya - 1.2}] $vss_y

# bring the pair gates up the right edge
foreach net {inp inn} x {21.0 22.0} {
    stack $x [dict get $rail $net] m3 m4
    rect m4 [expr {$x - 0.15}] [dict get $rail $net] [expr {$x + 0.15}] $top
}

# report the metal drawn over each pair gate
# The figure is the bounding box of what lies on each metal layer inside the channel, so it never reads low.
foreach {name x} $pair_x {
    set area 0.0
    foreach layer {m1 m2 m3 m4} {
        box values [um [expr {$x - 1.0}]] [um -2.5] [um [expr {$x + 1.0}]] [um 2.5]
        select clear
        select area $layer
        if {[lindex [what -list] 0] ne ""} {
            lassign [select bbox] x1 y1 x2 y2
            set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    select clear
    puts [format "tarq_gm: %s has %.3f um2 of metal over its gate" $name $area]
}

# label the ports in the order of the schematic and write the layout
finish [list \
    [list well m2 [expr {$left + 0.5}] $well_y] \
    [list vss m2 [expr {$left + 0.5}] $vss_y] \
    [list inp m4 21.0 [expr {$top - 0.1}]] \
    [list inn m4 22.0 [expr {$top - 0.1}]] \
    [list out m4 -22.0 [expr {$top - 0.1}]] \
    [list sp m4 0.0 [expr {$bottom + 0.1}]] \
    [list sn m4 14.6 [expr {$bottom + 0.1}]] \
]
quit -noprompt
