# TARQ output follower layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the device cells
# Every MOS has its gate contacts on the top side only, so its source and drain leave downwards.
set tail [leg_row_cell]
set pair [device sg13_lv_pmos w 5 l 4 nf 2 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set cascode [device sg13_lv_nmos w 10 l 1 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set stack [device sg13_lv_nmos w 0.7 l 10 nf 1 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
set resistor [rhigh 0.5 250 11]

begin tarq_buf

# keep metal fill off the resistors and the pair
nofill -1.0 -7.0 127.0 19.0
nofill 64.0 37.0 126.0 48.5

# draw the degeneration resistors
# Both are turned the same way with their ends on the right, and each sits in its own guard
# ring, so both see the same surroundings and need no dummy. The rings share their middle
# strip, because two rings that only touch leave their Activ 0.06 um apart.
puts "tarq_buf: drawing the resistors"
set ends 125.47
foreach name {r2 r1} y {0.0 12.4} {
    load $::cell
    box values 0 0 0 0
    getcell $resistor 270 child 0 0 parent [um 0] [um $y]
    identify $name
    hwire m1 $y 126.0 128.0

    # widen the end pads
    # The generator's Metal2 pads are under the minimum Metal2 area.
    foreach offset {-5.39 5.39} {
        rect m2 [expr {$ends - 0.225}] [expr {$y + $offset - 0.25}] [expr {$ends + 0.145}] [expr {$y + $offset + 0.25}]
    }
}

# tie the lower ends and the rings to vss
vwire m1 128.0 -6.0 36.3
foreach y {-5.39 7.01} {
    hwire m2 $y $ends 128.0
    stack 128.0 $y m1 m2
}

# place the mirror stacks
# The two sides are identical rows of cascode and three long devices, side by side and
# turned the same way. Source and drain pads of neighbours are joined in Metal1.
puts "tarq_buf: drawing the mirror"
set row 30.0
set sides {44.0 {m3 m5 m7 m10} 84.0 {m4 m6 m8 m11}}
foreach {x0 names} $sides {
    lassign $names top first second third
    place $cascode $top $x0 $row
    foreach name [list $first $second $third] offset {7.4 19.0 30.6} {
        place $stack $name [expr {$x0 + $offset}] $row
    }
    foreach from {0.6 12.5 24.1} to {2.2 13.9 25.5} {
        rect m1 [expr {$x0 + $from}] [expr {$row - 0.2}] [expr {$x0 + $to}] [expr {$row + 0.01}]
    }

    # join the gates
    rect m1 [expr {$x0 + 1.1}] [expr {$row + 0.395}] [expr {$x0 + 35.53}] [expr {$row + 0.555}]
    rect m1 [expr {$x0 - 0.43}] [expr {$row + 5.045}] [expr {$x0 + 1.5}] [expr {$row + 5.405}]
    rect m1 [expr {$x0 + 1.1}] [expr {$row + 0.395}] [expr {$x0 + 1.5}] [expr {$row + 5.405}]
    stack [expr {$x0 + 1.3}] [expr {$row + 3.0}] m1 m2
}
hwire m2 [expr {$row + 3.0}] 45.3 85.3

# tie the diode
rect m1 43.18 [expr {$row + 4.8}] 44.0 [expr {$row + 5.405}]

# tie the substrate around the mirror
foreach y [list [expr {$row - 6.7}] [expr {$row + 6.3}]] {
    ptap 42.0 128.0 $y
}

# run the sources down to the resistors
# degen1 goes down in Metal2 and degen2 in Metal3, so the two cross without a via.
set degen1 [expr {44.0 + 35.79}]
set degen2 [expr {84.0 + 35.79}]
set pad [expr {$row - 0.095}]
stack $degen1 $pad m1 m2
vwire m2 $degen1 $pad 21.0
hwire m2 21.0 $degen1 $ends
vwire m2 $ends 21.0 17.79
stack $degen2 $pad m1 m3
vwire m3 $degen2 $pad 5.39
hwire m3 5.39 $degen2 $ends
stack $ends 5.39 m2 m3

# place the input pair
# Units run A B B A along the row, so the two devices share one centroid, with a dummy
# at each end. The pair sits in a well of its own, tied to the tail.
puts "tarq_buf: drawing the pair"
set pair_y 43.0
set units {d1 70.0 m1a 80.0 m2a 90.0 m2b 100.0 m1b 110.0 d2 120.0}
foreach {name x} $units {
    place $pair $name $x $pair_y

    # join the gate fingers and drop the source to the tail bus
    rect m1 [expr {$x - 4.12}] [expr {$pair_y + 2.545}] [expr {$x + 4.12}] [expr {$pair_y + 2.905}]
    vwire m1 $x [expr {$pair_y - 2.3}] [expr {$pair_y - 3.4}]

    # take the gates up and the drains down
    # M1 units use Metal2 for inp and mirror, M2 units Metal3 for fb and out. A dummy's
    # drains drop to the tail bus and its gates rise to the well tap.
    set gate [expr {$pair_y + 2.8}]
    set drain [expr {$pair_y - 2.2}]
    if {[string match d* $name]} {
        vwire m1 $x [expr {$pair_y + 2.905}] [expr {$pair_y + 3.6}]
        foreach side {-4.38 4.38} {
            vwire m1 [expr {$x + $side}] $drain [expr {$pair_y - 3.4}]
        }
    } elseif {[string match m1* $name]} {
        stack $x $gate m1 m2
        vwire m2 $x $gate [expr {$pair_y + 4.0}]
        foreach side {-4.38 4.38} {
            stack [expr {$x + $side}] $drain m1 m2
            vwire m2 [expr {$x + $side}] $drain [expr {$pair_y - 4.2}]
        }
    } else {
        stack $x $gate m1 m3
        vwire m3 $x $gate [expr {$pair_y + 4.8}]
        foreach side {-4.38 4.38} {
            stack [expr {$x + $side}] $drain m1 m3
            vwire m3 [expr {$x + $side}] $drain [expr {$pair_y - 5.0}]
        }
    }
}

# run the pair buses
hwire m1 [expr {$pair_y - 3.4}] 62.0 124.38
hwire m2 [expr {$pair_y - 4.2}] 75.62 114.38
hwire m3 [expr {$pair_y - 5.0}] 83.31 130.0
hwire m2 [expr {$pair_y + 4.0}] 80.0 130.0
hwire m3 [expr {$pair_y + 4.8}] 90.0 130.0

# tap the pair's well onto the tail
ntap 65.4 124.5 [expr {$pair_y + 3.6}]
hwire m1 [expr {$pair_y + 3.6}] 62.0 65.4 0.36
stack 62.2 [expr {$pair_y + 3.6}] m1 m3
rect nwell 64.8 39.8 125.2 47.1

# take mirror and out down to the stacks
vwire m2 75.62 [expr {$pair_y - 4.2}] [expr {$row + 3.0}]
set out_drain [expr {84.0 - 0.69}]
stack $out_drain [expr {$row - 3.0}] m1 m3
vwire m3 $out_drain [expr {$row - 3.0}] [expr {$pair_y - 5.0}]

# place the tail rows
# Sources drop to the tap strip under each row in Metal1 and drains cross it to a Metal2 bus.
puts "tarq_buf: drawing the tail"
set tail_x -25.0
set rows {56.0 53.0 50.0 47.0}
foreach y $rows k {0 1 2 3} {
    leg_row $tail m9_$k $tail_x $y

    # tie the well and collect the drains
    ntap [expr {$tail_x - 83.5}] [expr {$tail_x + 83.5}] [expr {$y - 1.3}]
    hwire m1 [expr {$y - 1.3}] -112.0 [expr {$tail_x - 83.5}]
    hwire m2 [expr {$y - 2.3}] [expr {$tail_x - 83.04}] 62.0
    stack 62.0 [expr {$y - 2.3}] m2 m3
}
vwire m2 [expr {$tail_x - 85.5}] 47.475 57.0
vwire m1 -112.0 45.7 57.0
vwire m3 62.0 [expr {$pair_y - 3.4}] 53.7
stack 62.0 [expr {$pair_y - 3.4}] m1 m3

# draw the tail's well
rect nwell -110.0 45.2 59.0 57.2

# label the ports in the order of the schematic and write the layout
finish {
    {vdd m1 -112.0 56.8}
    {vss m1 128.0 -5.8}
    {vbp m2 -110.5 56.8}
    {inp m2 129.8 47.0}
    {fb m3 129.8 47.8}
    {out m3 129.8 38.0}
}
quit -noprompt
