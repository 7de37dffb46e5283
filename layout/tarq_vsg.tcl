# TARQ signal ground layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the device cells
set segment [rhigh 0.5 250 21]
set nulling [rhigh 0.5 250 7]
set tail [leg_row_cell]
set pair [device sg13_lv_pmos w 5 l 4 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set cascode [device sg13_lv_nmos w 6.4 l 1 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set leg [device sg13_lv_nmos w 0.44 l 10 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set miller [device cap_cmim w 20.4 l 20.4]

begin tarq_vsg

# place the divider row
# Five segments sit between two dummies, turned with their ends up, and neighbouring guard
# rings share one strip. Each dummy has both ends on its ring, so LVS drops it as shorted.
puts "tarq_vsg: drawing the divider"
set pitch 22.2
set ends 125.49
set names {dummy_left r1 r2 r3 r4 r5 dummy_right}
set pads [dict create]
foreach name $names k {0 1 2 3 4 5 6} {
    set x [expr {$k * $pitch}]
    load $::cell
    box values 0 0 0 0
    getcell $segment v child 0 0 parent [um $x] 0
    identify $name
    dict set pads $name [list [expr {$x - 10.29}] [expr {$x + 10.29}]]
}

# tie the dummies and the foot of r5 to their rings
proc tie_to_ring {x} {
    vwire m2 $x $::ends 126.1
    stack $x 126.1 m1 m2
}
foreach name {dummy_left dummy_right} {
    foreach x [dict get $pads $name] {
        tie_to_ring $x
    }
}
tie_to_ring [lindex [dict get $pads r5] 1]

# chain the segments across the shared strips
foreach {upper lower} {r1 r2 r2 r3 r3 r4 r4 r5} {
    hwire m2 $ends [lindex [dict get $pads $upper] 1] [lindex [dict get $pads $lower] 0]
}
set tap_x [expr {3.5 * $pitch}]

# place the nulling resistor
# It stands 2 um right of the row in a ring of its own, with its ends next to the capacitors.
set nulling_x 129.28
load $::cell
box values 0 0 0 0
getcell $nulling v child 0 0 parent [um $nulling_x] 0
identify rz
set x_pad [expr {$nulling_x + 18.13}]
set zero_pad [expr {$nulling_x + 24.99}]
set rz_end 125.45

# join its ring to the row's
rect m1 144.22 -1.0 [expr {$nulling_x + 17.4}] 1.0

# place the mirror and the sink
# Each leg is a cascode beside its long device, joined source to drain in Metal1. The two
# mirror sides come first, and the four sink legs follow them in the same row.
puts "tarq_vsg: drawing the mirror and the sink"
set row 136.0
set legs {m3 m5 0.0 m4 m6 14.0 m13a m14a 28.0 m13b m14b 42.0 m13c m14c 56.0 m13d m14d 70.0}
foreach {upper lower x0} $legs {
    place $cascode $upper $x0 $row
    place $leg $lower [expr {$x0 + 7.4}] $row
    rect m1 [expr {$x0 + 0.56}] [expr {$row - 0.2}] [expr {$x0 + 2.34}] [expr {$row + 0.01}]

    # join the gates
    rect m1 [expr {$x0 + 1.1}] [expr {$row + 0.265}] [expr {$x0 + 1.5}] [expr {$row + 3.405}]
    rect m1 [expr {$x0 + 1.1}] [expr {$row + 0.265}] [expr {$x0 + 2.6}] [expr {$row + 0.465}]
    rect m1 [expr {$x0 - 0.48}] [expr {$row + 3.245}] [expr {$x0 + 1.5}] [expr {$row + 3.405}]
    stack [expr {$x0 + 1.3}] [expr {$row + 1.8}] m1 m2

    # drop the source to the tap strip
    vwire m1 [expr {$x0 + 12.59}] [expr {$row - 0.2}] [expr {$row - 4.2}]
}

# tie the diode
rect m1 -0.82 [expr {$row + 2.9}] -0.3 [expr {$row + 3.405}]
hwire m2 [expr {$row + 1.8}] 1.3 15.3

# join the sink midpoints and take the drains to Metal3
foreach {upper lower x0} [lrange $legs 6 end] {
    rect m1 [expr {$x0 + 0.56}] [expr {$row - 0.6}] [expr {$x0 + 2.34}] [expr {$row + 0.01}]
    stack [expr {$x0 + 1.45}] [expr {$row - 0.4}] m1 m2
    stack [expr {$x0 - 0.69}] [expr {$row - 2.5}] m1 m3
}
hwire m2 [expr {$row - 0.4}] 29.45 71.45

# tie the substrate around the legs
foreach y [list [expr {$row - 4.2}] [expr {$row + 4.4}]] {
    ptap -3.0 83.5 $y
}
vwire m1 -2.8 [expr {$row - 4.2}] [expr {$row + 4.4}]
vwire m1 -3.0 126.2 [expr {$row - 4.2}]

# place the input pair
# Units run A B B A along the row, so the two devices share one centroid. The pair has its
# own well on the tail net, and the tap strip under it is the tail bus.
puts "tarq_vsg: drawing the pair"
set pair_y 149.0
set units {m1a 4.0 m2a 10.5 m2b 17.0 m1b 23.5}
foreach {name x} $units {
    place $pair $name $x $pair_y
    vwire m1 [expr {$x + 2.19}] [expr {$pair_y - 2.2}] [expr {$pair_y - 3.6}]

    # take the gates up and the drains down
    # M1 units use Metal2 for fb and diode, M2 units Metal3 for tap and x.
    set gate [expr {$pair_y + 2.8}]
    set drain_x [expr {$x - 2.19}]
    set drain_y [expr {$pair_y - 2.2}]
    if {[string match m1* $name]} {
        stack $x $gate m1 m2
        vwire m2 $x $gate [expr {$pair_y + 4.0}]
        stack $drain_x $drain_y m1 m2
        vwire m2 $drain_x $drain_y [expr {$pair_y - 4.4}]
    } else {
        stack $x $gate m1 m3
        vwire m3 $x $gate [expr {$pair_y + 4.8}]
        stack $drain_x $drain_y m1 m3
        vwire m3 $drain_x $drain_y [expr {$pair_y - 5.2}]
    }
}

# tap the pair's well on the tail bus
ntap 1.0 31.0 [expr {$pair_y - 3.6}]
rect nwell 0.6 [expr {$pair_y - 4.3}] 31.4 [expr {$pair_y + 2.8}]

# run the pair buses
hwire m2 [expr {$pair_y + 4.0}] -8.0 23.5
hwire m3 [expr {$pair_y + 4.8}] 10.5 $tap_x
hwire m2 [expr {$pair_y - 4.4}] 1.3 21.31
hwire m3 [expr {$pair_y - 5.2}] 8.31 29.3

# connect diode and x to the legs
vwire m2 1.3 [expr {$row + 1.8}] [expr {$pair_y - 4.4}]
stack 13.31 [expr {$row - 2.5}] m1 m3
vwire m3 13.31 [expr {$row - 2.5}] [expr {$pair_y - 5.2}]
stack 29.3 [expr {$row + 1.8}] m2 m3
vwire m3 29.3 [expr {$row + 1.8}] [expr {$pair_y - 5.2}]
hwire m2 [expr {$row + 1.8}] 29.3 84.0

# bring the tap up to the pair
vwire m2 $tap_x $ends 127.5
stack $tap_x 127.5 m2 m4
vwire m4 $tap_x 127.5 [expr {$pair_y + 4.8}]
stack $tap_x [expr {$pair_y + 4.8}] m3 m4

# take x down to the nulling resistor
vwire m2 84.0 [expr {$row + 1.8}] 128.5
hwire m2 128.5 84.0 $x_pad
vwire m2 $x_pad $rz_end 128.5

# place the Miller capacitors
# The top plates (zero) are joined in TopMetal1 and the bottom plates (vsg) in Metal5.
puts "tarq_vsg: drawing the capacitors"
set cap_y 141.0
foreach name {cca ccb} x {100.0 124.0} {
    place $miller $name $x $cap_y
}
rect m5 110.8 135.0 113.2 147.0
rect m6 109.0 [expr {$cap_y - 1.5}] 155.5 [expr {$cap_y + 1.5}]

# take zero up to the top plates
vwire m2 $zero_pad $rz_end 127.0
stack $zero_pad 127.0 m2 m5
rect m5 [expr {$zero_pad - 0.5}] 126.8 [expr {$zero_pad + 0.5}] [expr {$cap_y + 0.6}]
cut via5 [expr {$zero_pad - 0.31}] [expr {$cap_y - 0.31}] [expr {$zero_pad + 0.31}] [expr {$cap_y + 0.31}]

# join the sink drains to the bottom plates
hwire m3 [expr {$row - 2.5}] 27.31 95.0
stack 95.0 [expr {$row - 2.5}] m3 m5

# place the tail rows
# Rows of 16 unit fingers, the first-stage tail in two rows and the second-stage source in four,
# ordered symmetrically. Sources drop to the tap strip under each row in Metal1 and drains cross
# it to a Metal2 bus, which meets the tail or vsg column in Metal4.
puts "tarq_vsg: drawing the tails"
set tail_x 72.0
set tail_column 20.1
set vsg_column 103.14
set rows {158.0 m12a 161.0 m9a 164.0 m12b 167.0 m12c 170.0 m9b 173.0 m12d}
foreach {y name} $rows {
    leg_row $tail $name $tail_x $y

    # tie the well and collect the drains
    ntap [expr {$tail_x - 83.5}] [expr {$tail_x + 83.5}] [expr {$y - 1.3}]
    hwire m1 [expr {$y - 1.3}] -15.0 [expr {$tail_x - 83.5}]
    hwire m2 [expr {$y - 2.3}] [expr {$tail_x - 83.04}] [expr {$tail_x + 83.04}]
    set column [expr {[string match m9* $name] ? $tail_column : $vsg_column}]
    stack $column [expr {$y - 2.3}] m2 m4
}

# draw one well and the vbp and vdd spines
rect nwell -12.5 156.0 156.5 174.2
vwire m2 [expr {$tail_x - 85.5}] 158.475 173.475
vwire m1 -15.0 127.5 173.0

# run the tail and vsg columns
vwire m4 $tail_column [expr {$pair_y - 3.6}] 167.7
stack $tail_column [expr {$pair_y - 3.6}] m1 m4
vwire m4 $vsg_column 151.0 170.7
stack $vsg_column 151.0 m4 m5

# feed the top of the divider
stack -15.0 127.5 m1 m2
hwire m2 127.5 -15.0 [lindex [dict get $pads r1] 0]
vwire m2 [lindex [dict get $pads r1] 0] $ends 127.5

# label the ports in the order of the schematic and write the layout
finish {
    {vdd m1 -15.0 165.0}
    {vss m1 -3.0 129.0}
    {vbp m2 -13.5 165.0}
    {vsg m4 103.14 160.0}
    {fb m2 -7.5 153.0}
}
quit -noprompt
