# TARQ signal ground layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the device cells
# The resistor generator draws each cell about the box, so the box goes back to the origin
# before each one. The end dummies keep the segments' finger length, so the rings line up.
box values 0 0 0 0
set segment [rhigh 0.5 250 21]
box values 0 0 0 0
set end_dummy [device rhigh w 0.5 l 250.65 nx 4 snake 1 guard 1 bar 0]
box values 0 0 0 0
set nulling [rhigh 0.5 250 7]
set tail [leg_row_cell]
set tail_dummy [device sg13_lv_pmos w 0.5 l 10 nf 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
set pair [device sg13_lv_pmos w 5 l 4 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set pair_dummy [device sg13_lv_pmos w 5 l 4 nf 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
set cascode [device sg13_lv_nmos w 6.4 l 1 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set unit [device sg13_lv_nmos w 1 l 10 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set unit_dummy [device sg13_lv_nmos w 1 l 10 nf 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
set miller [device cap_cmim w 20.4 l 20.4]
set filter [device cap_cmim w 26.5 l 30]

begin tarq_vsg

# set the block outline
set left -16.5
set bottom -126.38
set right 173.9
set top 161.8
set tail_x 79.3
set vdd_spine [expr {$tail_x - 95.5}]

# mark the block against fill
# The filter capacitor covers the whole block, so no metal fill goes anywhere in it. Diffusion
# and poly fill stay off the divider, the nulling resistor, the pair and the mirror. These marks
# are painted before any tap, because a tap painted later takes their place.
rect fillblock $left $bottom $right $top
foreach area {{-16.5 -126.38 115.5 126.4} {-13.0 130.5 26.5 140.0} {28.0 131.0 156.0 133.6}} {
    rect obsactive {*}$area
    rect obspoly {*}$area
}

# place the divider row
# Five segments sit between two four-finger dummies, turned with their ends up, and
# neighbouring guard rings share one strip. Each dummy has both ends on its ring, so LVS
# drops it as shorted. The edge effect reaches only the outer fingers of a segment.
puts "tarq_vsg: drawing the divider"
set pitch 22.2
set ends 125.49
set rows {dummy_left -13.38 1.47 r1 0.0 10.29 r2 22.2 10.29 r3 44.4 10.29 r4 66.6 10.29 r5 88.8 10.29 dummy_right 102.18 1.47}
set pads [dict create]
foreach {name x half} $rows {
    load $::cell
    box values 0 0 0 0
    set child [expr {[string match dummy* $name] ? $end_dummy : $segment}]
    getcell $child v child 0 0 parent [um $x] 0
    identify $name
    dict set pads $name [list [expr {$x - $half}] [expr {$x + $half}]]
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
set tap_x [expr {2.5 * $pitch}]

# place the nulling resistor
# It stands 2 um right of the row in a ring of its own, with its ends under the capacitors.
set nulling_x 111.06
load $::cell
box values 0 0 0 0
getcell $nulling v child 0 0 parent [um $nulling_x] 0
identify rz
set x_pad [expr {$nulling_x - 3.43}]
set zero_pad [expr {$nulling_x + 3.43}]
set rz_end 125.45

# join its ring to the row's
rect m1 104.38 -1.0 106.9 1.0

# place the mirror row
# The two sides interleave as A B B A A B B A between end dummies, so they share one
# centroid. Each side is a stack of four units, and its cascode stands above its top unit.
# The sink unit follows the right dummy.
puts "tarq_vsg: drawing the mirror and the sink"
set row 132.5
set units {dummy_a m5a m6a m6b m5b m5c m6c m6d m5d dummy_b m14}
set unit_x {}
foreach name $units k {0 1 2 3 4 5 6 7 8 9 10} {
    set x [expr {34.0 + 11.6 * $k}]
    lappend unit_x $x
    if {[string match dummy* $name]} {
        place $unit_dummy $name $x [expr {$row - 0.19}]

        # tie the dummy's gate, drain and source to the tap strip
        rect m1 [expr {$x - 5.32}] [expr {$row - 3.4}] [expr {$x + 5.32}] [expr {$row + 0.335}]
    } else {
        place $unit $name $x $row
    }
}
proc drain {k} {return [expr {[lindex $::unit_x $k] - 5.19}]}
proc source {k} {return [expr {[lindex $::unit_x $k] + 5.19}]}

# join neighbouring units of one stack
foreach k {2 4 6 8} {
    rect m1 [expr {[source $k] - 0.13}] [expr {$row - 0.525}] [expr {[drain [expr {$k + 1}]] + 0.13}] [expr {$row - 0.225}]
}

# join the far units of each stack under the row
# Side A runs in Metal2 and side B in Metal3, so the buses cross.
foreach {from to} {1 4 5 8} {
    foreach x [list [source $from] [drain $to]] {
        stack $x [expr {$row - 0.2}] m1 m2
        vwire m2 $x [expr {$row - 0.2}] [expr {$row - 1.6}]
    }
    hwire m2 [expr {$row - 1.6}] [source $from] [drain $to]
}
foreach x [list [source 3] [drain 6]] {
    stack $x [expr {$row - 0.2}] m1 m3
    vwire m3 $x [expr {$row - 0.2}] [expr {$row - 2.4}]
}
hwire m3 [expr {$row - 2.4}] [source 3] [drain 6]

# drop the foot of side B to the tap strip
vwire m1 [source 7] [expr {$row - 0.4}] [expr {$row - 3.4}]

# tie the substrate under the row to the divider's rings
ptap 28.0 156.0 [expr {$row - 3.4}]
vwire m1 30.0 126.1 [expr {$row - 3.4}]

# join the mirror gates
rect m1 [expr {[lindex $unit_x 1] - 4.98}] [expr {$row + 0.545}] [expr {[lindex $unit_x 8] + 4.98}] [expr {$row + 0.865}]

# place the mirror cascodes over the top units
set cascode_y [expr {$row + 5.0}]
foreach {name k} {m3 1 m4 2} {
    set x [expr {[drain $k] - 0.69}]
    place $cascode $name $x $cascode_y
    stack [drain $k] [expr {$row - 0.2}] m1 m2
    vwire m2 [drain $k] [expr {$row - 0.2}] [expr {$cascode_y - 2.9}]
    stack [drain $k] [expr {$cascode_y - 2.9}] m1 m2
}
set m3_x [expr {[drain 1] - 0.69}]
set m4_x [expr {[drain 2] - 0.69}]

# tie the diode and join the cascode gates to the mirror gates
rect m1 [expr {$m3_x - 0.82}] [expr {$cascode_y + 2.9}] [expr {$m3_x - 0.3}] [expr {$cascode_y + 3.405}]
rect m1 [expr {$m3_x - 0.48}] [expr {$cascode_y + 3.245}] [expr {$m4_x + 0.48}] [expr {$cascode_y + 3.565}]
set diode_x [lindex $unit_x 1]
stack $diode_x [expr {$row + 0.705}] m1 m2
vwire m2 $diode_x [expr {$row + 0.705}] [expr {$cascode_y + 3.405}]
stack $diode_x [expr {$cascode_y + 3.405}] m1 m2

# place the sink cascodes over the sink unit
# Their sources meet a Metal2 bus below them and their drains a Metal3 bus above.
set sink_x [lindex $unit_x 10]
set legs {}
foreach name {m13a m13b m13c m13d} j {0 1 2 3} {
    set x [expr {[drain 10] - 0.69 + 2.5 * $j}]
    lappend legs $x
    place $cascode $name $x $cascode_y
    stack [expr {$x + 0.69}] [expr {$cascode_y - 2.9}] m1 m2
    stack [expr {$x - 0.69}] [expr {$cascode_y + 2.6}] m1 m3
}
hwire m2 [expr {$cascode_y - 2.9}] [drain 10] [expr {[lindex $legs 3] + 0.69}]
stack [drain 10] [expr {$row - 0.2}] m1 m2
vwire m2 [drain 10] [expr {$row - 0.2}] [expr {$cascode_y - 2.9}]
set vsg_column 119.3
hwire m3 [expr {$cascode_y + 2.6}] $vsg_column [expr {[lindex $legs 3] - 0.69}]

# join the sink gates
set gate_x [expr {$sink_x + 3.0}]
rect m1 [expr {[lindex $legs 0] - 0.48}] [expr {$cascode_y + 3.245}] [expr {$gate_x + 0.2}] [expr {$cascode_y + 3.565}]
stack $gate_x [expr {$row + 0.705}] m1 m2
vwire m2 $gate_x [expr {$row + 0.705}] [expr {$cascode_y + 3.405}]
stack $gate_x [expr {$cascode_y + 3.405}] m1 m2

# tie the sink's foot to the tap strip
vwire m1 [source 10] [expr {$row - 0.4}] [expr {$row - 3.4}]

# place the input pair
# Units run A B B A along the row, so the two devices share one centroid. The pair has its
# own well on the tail net, centred on the units, and the tap strip under it is the tail bus.
puts "tarq_vsg: drawing the pair"
set pair_y [expr {$row + 3.0}]
set pair_units {m1a -3.0 m2a 3.5 m2b 10.0 m1b 16.5}
foreach {name x} $pair_units {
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
        vwire m2 $drain_x $drain_y [expr {$row - 1.6}]
    } else {
        stack $x $gate m1 m3
        vwire m3 $x $gate [expr {$pair_y + 4.8}]
        stack $drain_x $drain_y m1 m3
        vwire m3 $drain_x $drain_y [expr {$row - 3.0}]
    }
}

# tap the pair's well on the tail bus
ntap -5.5 19.0 [expr {$pair_y - 3.6}]
rect nwell -6.0 [expr {$pair_y - 4.3}] 19.5 [expr {$pair_y + 4.3}]

# place the pair's end dummies
# Each stands one unit and a well gap beyond the row, in a well of its own with every
# terminal on vdd. A dummy shorted to the tail leaves round-off noise on that node, which
# the noise bench's power-law integration overflows on.
foreach {name x} {dummy_c -10.5 dummy_d 24.0} {
    place $pair_dummy $name $x [expr {$pair_y - 0.19}]
    rect m1 [expr {$x - 2.32}] [expr {$pair_y - 3.6}] [expr {$x + 2.32}] [expr {$pair_y + 2.335}]
    ntap [expr {$x - 2.4}] [expr {$x + 2.4}] [expr {$pair_y - 3.6}]
    rect nwell [expr {$x - 2.7}] [expr {$pair_y - 4.3}] [expr {$x + 2.7}] [expr {$pair_y + 4.3}]
}
hwire m1 [expr {$pair_y - 3.6}] $vdd_spine -12.9
vwire m1 24.0 [expr {$pair_y - 3.6}] 144.2

# run the pair buses
set tail_column 5.0
hwire m2 [expr {$pair_y + 4.0}] $left 16.5
hwire m3 [expr {$pair_y + 4.8}] 3.5 $tap_x
hwire m2 [expr {$row - 1.6}] -5.19 [expr {$m3_x - 0.69}]
hwire m3 [expr {$row - 3.0}] 1.31 [expr {$sink_x + 3.0}]

# connect diode and x to the cascodes, the sink and the nulling resistor
vwire m2 [expr {$m3_x - 0.69}] [expr {$row - 1.6}] [expr {$cascode_y - 2.5}]
stack [expr {$m3_x - 0.69}] [expr {$cascode_y - 2.5}] m1 m2
vwire m3 [expr {$m4_x - 0.69}] [expr {$row - 3.0}] [expr {$cascode_y - 2.5}]
stack [expr {$m4_x - 0.69}] [expr {$cascode_y - 2.5}] m1 m3
vwire m3 $gate_x [expr {$row - 3.0}] [expr {$row + 0.705}]
stack $gate_x [expr {$row + 0.705}] m2 m3
vwire m2 $x_pad $rz_end [expr {$row - 3.0}]
stack $x_pad [expr {$row - 3.0}] m2 m3

# bring the tap up to the pair
vwire m2 $tap_x $ends 127.5
stack $tap_x 127.5 m2 m4
vwire m4 $tap_x 127.5 151.0
stack $tap_x [expr {$pair_y + 4.8}] m3 m4

# place the capacitor array
# Units of the filter capacitor tile the whole block, and their bottom plates overlap into
# one Metal5 sheet on vss. The two Miller units take two places of the top row over the
# nulling resistor, on a Metal5 island of their own on vsg.
puts "tarq_vsg: drawing the capacitors"
set cap_pitch_x 27.1
set cap_pitch_y 30.6
for {set r 0} {$r < 9} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        if {$r == 8 && ($c == 4 || $c == 5)} continue
        place $filter c_r${r}c$c [expr {$left + 13.85 + $cap_pitch_x * $c}] [expr {$bottom + 15.6 + $cap_pitch_y * $r}]
    }
}
set miller_y 138.4
foreach name {cca ccb} x {105.75 132.85} {
    place $miller $name $x $miller_y
}

# join the filter's top plates in TopMetal1 around the Miller units
set sheet_top [expr {$bottom + 15.6 + 8 * $cap_pitch_y + 14.8}]
set row_top [expr {$bottom + 15.6 + 7 * $cap_pitch_y + 14.8}]
rect m6 [expr {$left + 0.8}] [expr {$bottom + 0.8}] [expr {$right - 0.9}] $row_top
rect m6 [expr {$left + 0.8}] $row_top [expr {$left + 108.2}] $sheet_top
rect m6 [expr {$left + 163.4}] $row_top [expr {$right - 0.9}] $sheet_top

# take the tap up to the top plates
rect m6 [expr {$tap_x - 1.0}] [expr {$sheet_top - 1.0}] [expr {$tap_x + 1.0}] 151.9
stack $tap_x 151.0 m4 m5
rect m5 [expr {$tap_x - 0.5}] 150.5 [expr {$tap_x + 0.5}] 151.5
cut via5 [expr {$tap_x - 0.31}] 150.69 [expr {$tap_x + 0.31}] 151.31

# join the Miller units
# The top plates (zero) meet in TopMetal1 and the bottom plates (vsg) in Metal5.
rect m6 105.75 [expr {$miller_y - 1.0}] 132.85 [expr {$miller_y + 1.0}]
rect m5 116.0 [expr {$miller_y - 1.4}] 122.6 [expr {$miller_y + 1.4}]

# take zero up to the top plates
vwire m2 $zero_pad $rz_end 126.2
stack $zero_pad 126.2 m2 m5
rect m5 [expr {$zero_pad - 0.5}] 125.7 [expr {$zero_pad + 0.5}] 126.7
cut via5 [expr {$zero_pad - 0.31}] 125.89 [expr {$zero_pad + 0.31}] 126.51
rect m6 [expr {$zero_pad - 0.82}] 125.38 [expr {$zero_pad + 0.82}] 129.0

# tie the Metal5 sheet to the divider rings
foreach name {r1 r2 r3 r4 r5} {
    set x [expr {[lindex [dict get $pads $name] 0] + 10.29}]
    stack $x -126.1 m1 m5
}

# place the tail rows
# Rows of 16 unit fingers, the first-stage tail in two rows and the second-stage source in four,
# ordered symmetrically, each between two dummies with every terminal on vdd. Sources drop to
# the tap strip under each row in Metal1 and drains cross it to a Metal2 bus, which meets the
# tail or vsg column in Metal4.
puts "tarq_vsg: drawing the tails"
set rows {145.5 m12a 148.5 m9a 151.5 m12b 154.5 m12c 157.5 m9b 160.5 m12d}
foreach {y name} $rows {
    leg_row $tail $name $tail_x $y
    foreach side {a b} offset {-88.75 88.75} {
        set x [expr {$tail_x + $offset}]
        place $tail_dummy ${name}_dummy_$side $x [expr {$y - 0.19}]

        # tie the dummy's gate, drain and source to the tap strip
        # The tie overlaps only the lower ends of the drain and source strips, so above it
        # just those 0.26 um strips face the gate strip, as on a leg, and the gate strip's
        # vbp end keeps 0.22 um from any wide line (M1.e).
        rect m1 [expr {$x - 5.32}] [expr {$y - 1.48}] [expr {$x + 5.32}] [expr {$y - 0.2}]
    }

    # tie the well and collect the drains
    ntap [expr {$tail_x - 94.2}] [expr {$tail_x + 94.2}] [expr {$y - 1.3}]
    hwire m1 [expr {$y - 1.3}] $vdd_spine [expr {$tail_x - 94.2}]
    hwire m2 [expr {$y - 2.3}] [expr {$tail_x - 83.04}] [expr {$tail_x + 83.04}]
    set column [expr {[string match m9* $name] ? $tail_column : $vsg_column}]
    stack $column [expr {$y - 2.3}] m2 m4
}

# draw one well and the vbp and vdd spines
rect nwell [expr {$tail_x - 94.6}] 143.3 $right $top
vwire m2 [expr {$tail_x - 85.5}] 145.975 160.975
vwire m1 $vdd_spine 127.5 160.5

# run the tail and vsg columns
vwire m4 $tail_column [expr {$pair_y - 3.6}] 155.2
stack $tail_column [expr {$pair_y - 3.6}] m1 m4
vwire m4 $vsg_column $miller_y 158.2
stack $vsg_column $miller_y m4 m5
stack $vsg_column [expr {$cascode_y + 2.6}] m3 m4

# feed the top of the divider
stack $vdd_spine 127.5 m1 m2
hwire m2 127.5 $vdd_spine [lindex [dict get $pads r1] 0]
vwire m2 [lindex [dict get $pads r1] 0] $ends 127.5

# label the ports in the order of the schematic and write the layout
finish [list \
    [list vdd m1 $vdd_spine 159.0] \
    [list vss m1 40.0 [expr {$row - 3.4}]] \
    [list vbp m2 [expr {$tail_x - 85.5}] 159.0] \
    [list vsg m4 $vsg_column 150.0] \
    [list fb m2 [expr {$left + 0.3}] [expr {$pair_y + 4.0}]] \
]
quit -noprompt
