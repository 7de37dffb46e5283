# TARQ filter core layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# make the device cells
# A pair device with one gate contact is drawn 0.095 um off its gate centre, so it is placed 0.095 um back.
set pair_top [device sg13_lv_pmos w 2 l 5 nf 1 guard 0 botc 0]
set pair_bottom [device sg13_lv_pmos w 2 l 5 nf 1 guard 0 topc 0]
set mirror [device sg13_lv_nmos w 0.35 l 10 nf 1 guard 0 viasrc 0 viadrn 0]
set cascode_diode [device sg13_lv_nmos w 0.35 l 1 nf 1 guard 0 viasrc 0 viadrn 0]
set cascode_output [device sg13_lv_nmos w 0.35 l 3 nf 1 guard 0 viasrc 0 viadrn 0]
set tail [device sg13_lv_pmos w 0.5 l 10 nf 1 m 3 guard 0 viagate 0]
set finger [device sg13_lv_pmos w 0.5 l 10 nf 1 guard 0 viagate 0]
set well_unit [device cap_cmim w 30 l 30]
set units [dict create a [device cap_cmim w 30 l 27.7] b [device cap_cmim w 30 l 29.2]]
set dummy_columns [dict create a [device cap_cmim w 6 l 27.7] b [device cap_cmim w 6 l 29.2]]
set dummy_row [device cap_cmim w 30 l 6]
set dummy_split [device cap_cmim w 11 l 6]
set dummy_corner [device cap_cmim w 6 l 6]
set diode [device dantenna w 0.78 l 0.78]

begin tarq_core

# Draw one transconductor centred on its pair row at (x0, y0) and return its terminals.
# The pair row is M3 M1 M2 M2 M1 M4, so M1 and M2 are common-centroid and the diffusors mirror each other.
# Source and drain pads drop onto four Metal3 rails: d1, out, sp and sn.
proc transconductor {name x0 y0} {
    global pair_top pair_bottom mirror cascode_diode cascode_output
    set rail [dict create d1 0.72 out 0.24 sp -0.24 sn -0.72]

    # place the input pair and diffusors
    set row {
        {m3 -17.5 inp sp sn} {m1a -10.5 inp d1 sp} {m2a -3.5 inn out sn}
        {m2b 3.5 inn sn out} {m1b 10.5 inp sp d1} {m4 17.5 inn sn sp}
    }
    foreach entry $row {
        lassign $entry device x gate left right
        if {$gate eq "inp"} {
            place $pair_top ${name}_$device [expr {$x0 + $x}] [expr {$y0 + 0.095}]
        } else {
            place $pair_bottom ${name}_$device [expr {$x0 + $x}] [expr {$y0 - 0.095}]
        }
        foreach net [list $left $right] side {-1 1} {
            set pad [expr {$x0 + $x + $side * 2.69}]
            set y [expr {$y0 + [dict get $rail $net]}]
            cut via2 [expr {$pad - 0.1}] [expr {$y - 0.1}] [expr {$pad + 0.1}] [expr {$y + 0.1}]
        }
    }

    # join the gates
    rect m2 [expr {$x0 - 19.89}] [expr {$y0 + 1.2}] [expr {$x0 + 12.89}] [expr {$y0 + 1.5}]
    rect m2 [expr {$x0 - 5.89}] [expr {$y0 - 1.5}] [expr {$x0 + 19.89}] [expr {$y0 - 1.2}]

    # run the source and drain rails
    # d1 and out turn up on the left towards the mirrors, sp and sn turn down on the right towards the tails.
    set half 0.13
    foreach {net x1 x2} {d1 -21.15 13.39 out -22.15 6.39 sp -20.39 22.15 sn -15.01 21.15} {
        set y [expr {$y0 + [dict get $rail $net]}]
        rect m3 [expr {$x0 + $x1}] [expr {$y - $half}] [expr {$x0 + $x2}] [expr {$y + $half}]
    }

    # tap the pair well
    rect nwell [expr {$x0 - 21.5}] [expr {$y0 - 3.0}] [expr {$x0 + 21.5}] [expr {$y0 + 1.75}]
    ntap [expr {$x0 - 21.0}] [expr {$x0 + 20.5}] [expr {$y0 - 2.4}]

    # place the mirror stacks
    # M7 and M8 are three 10 um devices in series, joined source to drain in Metal1, and their gates are d7.
    # The cascodes M9 and M10 head the rows on the left, next to the d1 and out columns.
    set rows [dict create m7 [expr {$y0 + 3.8}] m8 [expr {$y0 + 6.8}]]
    foreach stack {m7 m8} {
        set y [dict get $rows $stack]
        foreach part {a b c} x {-8.1 3.5 15.1} {
            place $mirror ${name}_$stack$part [expr {$x0 + $x}] $y
        }
        foreach x {-8.1 3.5} {
            rect m1 [expr {$x0 + $x + 5.04}] [expr {$y - 0.105}] [expr {$x0 + $x + 11.6 - 5.04}] [expr {$y + 0.105}]
        }
        rect m1 [expr {$x0 + 20.14}] [expr {$y - 0.105}] [expr {$x0 + 20.9}] [expr {$y + 0.105}]

        # join the gates above and below the row
        rect m2 [expr {$x0 - 12.99}] [expr {$y + 0.25}] [expr {$x0 + 19.99}] [expr {$y + 0.54}]
        rect m2 [expr {$x0 - 12.99}] [expr {$y - 0.54}] [expr {$x0 + 19.99}] [expr {$y - 0.25}]
    }
    set ya [dict get $rows m7]
    set yb [dict get $rows m8]
    vwire m2 [expr {$x0 + 3.5}] [expr {$ya + 0.4}] [expr {$yb - 0.4}]

    # place the cascodes
    place $cascode_diode ${name}_m9 [expr {$x0 - 16.0}] $ya
    place $cascode_output ${name}_m10 [expr {$x0 - 16.5}] $yb
    rect m1 [expr {$x0 - 15.31}] [expr {$ya - 0.105}] [expr {$x0 - 13.2}] [expr {$ya + 0.105}]
    rect m1 [expr {$x0 - 14.81}] [expr {$yb - 0.105}] [expr {$x0 - 13.2}] [expr {$yb + 0.105}]

    # tie d7 to the stack gates
    rect m1 [expr {$x0 - 14.5}] [expr {$ya - 0.2}] [expr {$x0 - 14.1}] [expr {$ya + 0.2}]
    rect m2 [expr {$x0 - 14.5}] [expr {$ya - 0.2}] [expr {$x0 - 14.1}] [expr {$ya + 0.54}]
    rect m2 [expr {$x0 - 14.5}] [expr {$ya + 0.25}] [expr {$x0 - 12.9}] [expr {$ya + 0.54}]
    cut via1 [expr {$x0 - 14.4}] [expr {$ya - 0.1}] [expr {$x0 - 14.2}] [expr {$ya + 0.1}]

    # connect d1 to the pair, the M9 diode and both cascode gates
    # The M9 drain pad is widened away from its gate, because alone it is too small at this width.
    rect m1 [expr {$x0 - 17.7}] [expr {$ya - 0.105}] [expr {$x0 - 16.54}] [expr {$ya + 0.105}]
    rect m1 [expr {$x0 - 17.7}] [expr {$ya - 0.2}] [expr {$x0 - 17.1}] [expr {$ya + 0.2}]
    stack [expr {$x0 - 17.4}] $ya m1 m2
    vwire m3 [expr {$x0 - 21.0}] [expr {$y0 + 0.77}] [expr {$yb + 0.4}]
    rect m2 [expr {$x0 - 21.2}] [expr {$ya - 0.54}] [expr {$x0 - 15.6}] [expr {$ya + 0.54}]
    stack [expr {$x0 - 21.0}] $ya m2 m3
    rect m2 [expr {$x0 - 21.2}] [expr {$yb + 0.25}] [expr {$x0 - 15.11}] [expr {$yb + 0.54}]
    stack [expr {$x0 - 21.0}] [expr {$yb + 0.4}] m2 m3

    # connect out to the M10 drain
    rect m1 [expr {$x0 - 18.6}] [expr {$yb - 0.105}] [expr {$x0 - 18.04}] [expr {$yb + 0.105}]
    rect m1 [expr {$x0 - 19.0}] [expr {$yb - 0.8}] [expr {$x0 - 18.6}] [expr {$yb + 0.105}]
    stack [expr {$x0 - 18.8}] [expr {$yb - 0.6}] m1 m2
    hwire m2 [expr {$yb - 0.6}] [expr {$x0 - 22.0}] [expr {$x0 - 18.8}] 0.4
    stack [expr {$x0 - 22.0}] [expr {$yb - 0.6}] m2 m3
    vwire m3 [expr {$x0 - 22.0}] [expr {$y0 + 0.24}] [expr {$y0 + 9.0}]
    stack [expr {$x0 - 22.0}] [expr {$y0 + 9.0}] m3 m4

    # tie the substrate and the stack feet to vss
    foreach y [list [expr {$ya - 1.2}] [expr {$ya + 1.5}] [expr {$yb + 1.4}]] {
        ptap [expr {$x0 - 16.5}] [expr {$x0 + 21.3}] $y
    }
    vwire m1 [expr {$x0 + 20.75}] [expr {$ya - 1.2}] [expr {$y0 + 10.0}]
    stack [expr {$x0 + 20.75}] [expr {$y0 + 10.0}] m1 m3

    # bring the pair gates up
    stack [expr {$x0 - 9.0}] [expr {$y0 + 1.35}] m2 m4
    stack [expr {$x0 + 9.0}] [expr {$y0 - 1.35}] m2 m4

    # tie the well tap to the well rail
    foreach x {-15 0 15} {
        stack [expr {$x0 + $x}] [expr {$y0 - 2.4}] m1 m2
    }

    return [dict create \
        inp [list [expr {$x0 - 9.0}] [expr {$y0 + 1.35}]] \
        inn [list [expr {$x0 + 9.0}] [expr {$y0 - 1.35}]] \
        out [list [expr {$x0 - 22.0}] [expr {$y0 + 9.0}]] \
        sn [list [expr {$x0 + 21.0}] [expr {$y0 - 0.77}]] \
        sp [list [expr {$x0 + 22.0}] [expr {$y0 - 0.24}]]]
}

# draw the four transconductors
# Each entry is the transconductor, its centre, and the nets on inp, inn, out, sp and sn.
set gms {
    {g1 -78 vin vsg v1 s1p s1n}
    {g4 -28 vsg v1 v1 s4p s4n}
    {g3 22 vsg v2 v1 s3p s3n}
    {g2 72 v1 vsg v2 s2p s2n}
}
puts "tarq_core: drawing the transconductors"
set pins [dict create]
foreach entry $gms {
    lassign $entry name x inp inn out sp sn
    set terminals [transconductor $name $x 0]
    foreach terminal {inp inn out sp sn} {
        dict lappend pins [set $terminal] [dict get $terminals $terminal]
    }
}

# draw the tail array
# Half units sit in four rows of six between dummies. Rows 3 and 4 repeat rows 2 and 1 turned about
# the centre, so every net has its centroid there. Drains meet Metal3 buses in the channels between
# rows 1 and 2 and between rows 3 and 4, and sources meet the n-tap strips.
puts "tarq_core: drawing the tail array"
set tail_top -12.5
set pitch 11.6
set rows {
    {2p 3n 1p 2n 3p 4p}
    {4n 3p 2n 1n 3n 2p}
    {2p 3n 1n 2n 3p 4n}
    {4p 3p 2n 1p 3n 2p}
}
set row_y [list [expr {$tail_top - 4.2}] [expr {$tail_top - 14.1}] [expr {$tail_top - 20.5}] [expr {$tail_top - 30.4}]]
set tap_y [list [expr {$tail_top - 1.0}] [expr {$tail_top - 17.3}] [expr {$tail_top - 33.6}]]
set nets {s1p s1n s4p s4n s3n s3p s2n s2p}
set bus_y [dict create]
foreach net $nets k {0 1 2 3 4 5 6 7} {
    dict set bus_y $net [list [expr {$tail_top - 7.0 - 0.6 * $k}] [expr {$tail_top - 23.3 - 0.6 * $k}]]
}
set side_x [dict create s1p -48 s1n -49 s4p -50 s4n -51 s3n 48 s3p 49 s2n 50 s2p 51]

rect nwell -47.2 [expr {$tail_top - 34.3}] 47.2 [expr {$tail_top - 0.3}]
foreach y $tap_y {
    ntap -46.4 46.4 $y
    rect m1 46.4 [expr {$y - 0.18}] 53.4 [expr {$y + 0.18}]
    stack 53.0 $y m1 m4
}
vwire m4 53.0 [lindex $tap_y 2] -3.2

set taps [dict create]
foreach row $rows y $row_y r {0 1 2 3} {
    # Rows 1 and 3 send sources up and drains down from the left pad. Rows 2 and 4 are their turned
    # images and send drains up from the right pad, so the two rows of a channel never share a column.
    if {$r % 2 == 0} {
        set source_end [lindex $tap_y [expr {$r / 2}]]
        set drain -5.19
    } else {
        set source_end [lindex $tap_y [expr {($r + 1) / 2}]]
        set drain 5.19
    }
    set bus_index [expr {$r >= 2 ? 1 : 0}]
    set cells [concat dummy $row dummy]
    foreach kind $cells c {0 1 2 3 4 5 6 7} {
        set x [expr {($c - 3.5) * $pitch}]
        place $tail tail_r${r}c$c $x $y
        vwire m1 $x [expr {$y - 1.92}] [expr {$y + 1.92}]
        set low [expr {min($y - 1.64, $source_end)}]
        set high [expr {max($y + 2.0, $source_end)}]
        vwire m2 [expr {$x - $drain}] $low $high
        stack [expr {$x - $drain}] $source_end m1 m2
        if {$kind eq "dummy"} {
            vwire m2 [expr {$x + $drain}] $low $high
            stack [expr {$x + $drain}] $source_end m1 m2
            rect m1 [expr {$x - 4.98}] [expr {$y + 1.85}] [expr {$x + 4.98}] [expr {$y + 2.15}]
            hwire m2 [expr {$y + 2.0}] $x [expr {$x - $drain}] 0.4
            stack $x [expr {$y + 2.0}] m1 m2
        } else {
            set net s$kind
            set bus [lindex [dict get $bus_y $net] $bus_index]
            vwire m2 [expr {$x + $drain}] [expr {$y + ($r % 2 == 0 ? 1.64 : -1.64)}] $bus
            stack [expr {$x + $drain}] $bus m2 m3
            dict lappend taps $net [expr {$x + $drain}]
        }
    }

    # join the gates of the row to vbp
    rect m1 -35.05 [expr {$y + 1.85}] 33.98 [expr {$y + 2.15}]
    stack -34.8 [expr {$y + 2.0}] m1 m2
}
vwire m2 -34.8 [expr {[lindex $row_y 0] + 2.0}] [expr {$tail_top - 36.0}]

# run the drain buses out to their side columns
foreach net $nets {
    set xs [dict get $taps $net]
    set side [dict get $side_x $net]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], $side)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $side)}]
    foreach y [dict get $bus_y $net] {
        hwire m3 $y $x1 $x2
        stack $side $y m3 m4
    }
}

# route the channel between the transconductors and the tails
# Verticals from the transconductors are Metal3, verticals from the tails Metal4, and each net has its own Metal2 track.
hwire m2 -2.4 -101.0 95.0
set track -4.0
foreach net $nets {
    lassign [lindex [dict get $pins $net] 0] x y
    set side [dict get $side_x $net]
    vwire m3 $x $y $track
    stack $x $track m2 m3
    hwire m2 $track $x $side
    stack $side $track m2 m4
    vwire m4 $side $track [lindex [dict get $bus_y $net] 1]
    set track [expr {$track - 1.0}]
}

# draw the well filter
# The source and the diode sit right of the tail array, above and below its middle tap strip, and
# the rail at y = -2.4 that ties the transconductor wells now carries well instead of vdd.
puts "tarq_core: drawing the well filter"
set tap [lindex $tap_y 1]
set filter_x 66.0
set source_y [expr {$tap - 3.2}]
set diode_y [expr {$tap + 3.2}]
set well_x [expr {$filter_x - 5.19}]
rect nwell 47.0 [expr {$source_y - 2.0}] 73.0 [expr {$diode_y + 2.0}]
ntap 55.8 72.2 $tap
rect m1 53.0 [expr {$tap - 0.18}] 56.0 [expr {$tap + 0.18}]
place $finger well_source $filter_x $source_y
place $finger well_diode $filter_x $diode_y

# tie both sources to the tap strip
foreach y [list $source_y $diode_y] {
    vwire m2 [expr {$filter_x + 5.19}] $y $tap
    stack [expr {$filter_x + 5.19}] $tap m1 m2
}

# join the drains and the diode gate
vwire m2 $well_x $source_y [expr {$diode_y + 0.47}]
stack [expr {$filter_x - 3.0}] [expr {$diode_y + 0.47}] m1 m2
rect m2 [expr {$well_x - 0.2}] [expr {$diode_y - 0.2}] [expr {$filter_x - 2.8}] [expr {$diode_y + 0.67}]

# take vbp under the tail array to the source gate
stack -34.8 [expr {$tail_top - 36.0}] m2 m3
hwire m3 [expr {$tail_top - 36.0}] -34.8 $filter_x
vwire m3 $filter_x [expr {$tail_top - 36.0}] [expr {$source_y - 0.47}]
stack $filter_x [expr {$source_y - 0.47}] m1 m3

# run well up to the transconductor rail
stack $well_x $diode_y m2 m3
vwire m3 $well_x $diode_y -2.4
stack $well_x -2.4 m2 m3

# name the well net in the extraction
box values [um [expr {$well_x - 0.1}]] [um -10.1] [um [expr {$well_x + 0.1}]] [um -9.9]
label well c m3

# place the well capacitors over the tail array
# Their bottom plates share one Metal5 sheet on vss, which also screens the tails from the top plates.
set well_cap_y [expr {$tail_top - 17.3}]
foreach unit {a b c} x {-35.0 0.0 35.0} {
    place $well_unit c_w$unit $x $well_cap_y
}
rect m5 -50.6 [expr {$well_cap_y - 15.6}] 50.6 [expr {$well_cap_y + 15.6}]
rect m6 -49.8 [expr {$well_cap_y - 14.8}] 49.8 [expr {$well_cap_y + 14.8}]

# join the top plates to well
set via_y [expr {$well_cap_y + 9.0}]
rect m6 49.0 [expr {$via_y - 1.5}] [expr {$well_x + 1.0}] [expr {$via_y + 1.5}]
stack $well_x $via_y m3 m5
rect m5 [expr {$well_x - 0.5}] [expr {$via_y - 0.5}] [expr {$well_x + 0.5}] [expr {$via_y + 0.5}]
cut via5 [expr {$well_x - 0.31}] [expr {$via_y - 0.31}] [expr {$well_x + 0.31}] [expr {$via_y + 0.31}]

# tie the bottom plates to vss
rect m5 -46.0 [expr {$well_cap_y + 15.0}] -45.0 10.0
stack -45.5 10.0 m3 m5

# draw the capacitor array
# C1 (a) and C2 (b) units interleave as a b b a / b a a b / b a a b / a b b a about one centre.
# Bottom plates share one Metal5 sheet on vsg. The corner and centre top plates of C1 meet through
# TopMetal2 at the four inner crossings, and the edge pairs of C2 form a TopMetal1 ring through the same crossings.
puts "tarq_core: drawing the capacitor array"
set cap_y 99.0
set cap_pitch_x 35.0
set cap_pitch_y 32.7
set pattern {{a b b a} {b a a b} {b a a b} {a b b a}}
foreach line $pattern r {0 1 2 3} {
    foreach kind $line c {0 1 2 3} {
        set x [expr {($c - 1.5) * $cap_pitch_x}]
        set y [expr {$cap_y + (1.5 - $r) * $cap_pitch_y}]
        place [dict get $units $kind] c_$kind$r$c $x $y
    }
}
rect m5 -82.0 [expr {$cap_y - 78.2}] 82.0 [expr {$cap_y + 78.2}]

# ring the array with dummy units
# The ring is 6 um deep at the array's 5 um spacing, so every edge unit sees a MIM edge on all sides.
# Below the columns that carry the v1 and v2 strips the dummy is split in two around the strip.
set strips {-52.5 17.5}
foreach side {-1 1} {
    place $dummy_corner c_dummy_corner_l$side -75.5 [expr {$cap_y + $side * 71.65}]
    place $dummy_corner c_dummy_corner_r$side 75.5 [expr {$cap_y + $side * 71.65}]
    foreach r {0 1 2 3} {
        set kind [lindex $pattern $r 0]
        set y [expr {$cap_y + (1.5 - $r) * $cap_pitch_y}]
        place [dict get $dummy_columns $kind] c_dummy_column_r$r$side [expr {$side * 75.5}] $y
    }
    foreach c {0 1 2 3} {
        set x [expr {($c - 1.5) * $cap_pitch_x}]
        set y [expr {$cap_y + $side * 71.65}]
        if {$side < 0 && [lsearch $strips $x] >= 0} {
            place $dummy_split c_dummy_row_c${c}a [expr {$x - 9.5}] $y
            place $dummy_split c_dummy_row_c${c}b [expr {$x + 9.5}] $y
        } else {
            place $dummy_row c_dummy_row_c$c$side $x $y
        }
    }
}

# tie the dummy top plates to vsg
# A TopMetal1 band runs round the outer edge of the ring and drops to the vsg sheet outside the MIM.
# The band breaks where the v1 and v2 strips leave the array.
rect m6 -81.0 [expr {$cap_y + 72.65}] 81.0 [expr {$cap_y + 77.15}]
rect m6 -81.0 [expr {$cap_y - 77.15}] -56.5 [expr {$cap_y - 72.65}]
rect m6 -48.5 [expr {$cap_y - 77.15}] 13.5 [expr {$cap_y - 72.65}]
rect m6 21.5 [expr {$cap_y - 77.15}] 81.0 [expr {$cap_y - 72.65}]
foreach side {-1 1} {
    rect m6 [expr {$side * 76.5}] [expr {$cap_y - 77.15}] [expr {$side * 81.0}] [expr {$cap_y + 77.15}]
}
foreach side {-1 1} {
    for {set k -7} {$k <= 7} {incr k} {
        set y [expr {$cap_y + $k * 10.0}]
        cut via5 [expr {$side * 79.7 - 0.31}] [expr {$y - 0.31}] [expr {$side * 79.7 + 0.31}] [expr {$y + 0.31}]
    }
    foreach x {-70.0 -35.0 0.0 35.0 70.0} {
        set y [expr {$cap_y + $side * 75.9}]
        if {$side < 0 && ($x == -35.0 || $x == 0.0)} {
            set x [expr {$x - 5.0}]
        }
        cut via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# join the centre block and the edge pairs
set plate_x 14.8
set plate_y 13.65
proc plates {columns rows} {
    global cap_y cap_pitch_x cap_pitch_y plate_x plate_y
    lassign $columns c1 c2
    lassign $rows r1 r2
    rect m6 [expr {($c1 - 1.5) * $cap_pitch_x - $plate_x}] [expr {$cap_y + (1.5 - $r2) * $cap_pitch_y - $plate_y}] \
        [expr {($c2 - 1.5) * $cap_pitch_x + $plate_x}] [expr {$cap_y + (1.5 - $r1) * $cap_pitch_y + $plate_y}]
}
plates {1 2} {1 2}
plates {1 2} {0 0}
plates {1 2} {3 3}
plates {0 0} {1 2}
plates {3 3} {1 2}

# cross at the four inner corners of the centre block
foreach {column row sx sy} {1 1 1 1   3 1 -1 1   1 3 -1 1   3 3 1 1} {
    set xi [expr {($column - 2) * $cap_pitch_x}]
    set yi [expr {$cap_y + (2 - $row) * $cap_pitch_y}]

    # C2: one plate to the other through the gap, clear of the C1 corners
    rect m6 [expr {$xi - $sx * 1.0}] [expr {$yi - $sy * 1.0}] [expr {$xi + $sx * 4.0}] [expr {$yi + $sy * 8.0}]
    rect m6 [expr {$xi + $sx * 1.0}] [expr {$yi + $sy * 1.0}] [expr {$xi - $sx * 4.0}] [expr {$yi - $sy * 8.0}]

    # C1: corner plate to centre plate over it
    rect m7 [expr {$xi - 6.0}] [expr {$yi - 6.0}] [expr {$xi + 6.0}] [expr {$yi + 6.0}]
    foreach corner {-1 1} {
        set xv [expr {$xi - $corner * $sx * 4.7}]
        set yv [expr {$yi + $corner * $sy * 4.7}]
        cut via6 [expr {$xv - 0.95}] [expr {$yv - 0.95}] [expr {$xv + 0.95}] [expr {$yv + 0.95}]
    }
}

# take v1, v2 and vsg down to their trunks below the array
# The two strips are alike and leave through the split dummies below their columns.
set bottom [expr {$cap_y - 1.5 * $cap_pitch_y - $plate_y}]
rect m6 -54.0 [expr {$bottom + 1.0}] -51.0 12.0
rect m6 16.0 [expr {$bottom + 1.0}] 19.0 16.0
cut via5 -52.81 12.69 -52.19 13.31
cut via5 17.19 16.69 17.81 17.31
rect m5 -101.0 12.5 65.0 13.5
rect m5 16.0 16.5 51.0 17.5
rect m5 -90.0 20.5 90.0 21.5

# balance the strips to vsg
# C2's plates meet through TopMetal1 beside its units while C1's corners meet through TopMetal2,
# so v2 had 9 fF more to vsg than v1 in the extraction. A v1 plate over a vsg patch left of the
# array makes the two equal.
set stub [dict create left -100.0 right -86.0 bottom 24.0 top 35.0]
dict with stub {
    rect m5 [expr {$left - 1.0}] [expr {$bottom - 1.0}] -81.0 [expr {$top + 1.0}]
    rect m6 $left $bottom $right $top
    rect m6 [expr {$left + 6.0}] 12.0 [expr {$left + 9.0}] $bottom
    cut via5 [expr {$left + 7.19}] 12.69 [expr {$left + 7.81}] 13.31
}

# keep metal fill off the array
nofill -82.0 [expr {$cap_y - 78.2}] 82.0 [expr {$cap_y + 78.2}]

# drop the transconductor terminals onto their trunks
set trunk [dict create v1 13.0 v2 17.0 vsg 21.0]
foreach net {v1 v2 vsg} {
    foreach point [dict get $pins $net] {
        lassign $point x y
        set top [dict get $trunk $net]
        vwire m4 $x $y $top
        stack $x $top m4 m5
    }
}
lassign [lindex [dict get $pins vin] 0] x y
vwire m4 $x $y 11.0
stack $x 11.0 m3 m4
hwire m3 11.0 -105.0 $x
hwire m3 10.0 -100.0 95.0 0.5

# protect the pair gates on vsg
# vsg carries far more Metal5 than gate area, so a parent that routes it far before reaching a
# diffusion could break the antenna rule. The diode sits where the parent joins vsg.
place $diode vsg_diode 86.0 25.0
stack 86.0 25.0 m1 m5
vwire m5 86.0 21.0 25.0 0.6

# ring the core with a substrate guard
puts "tarq_core: drawing the guard ring"
set guard [dict create left -107.0 right 97.0 bottom -50.5 top [expr {$cap_y + 80.0}]]
dict with guard {
    ptap $left $right $bottom
    ptap $left $right $top
    rect psd [expr {$left - 0.25}] $bottom [expr {$left + 0.25}] $top
    rect m1 [expr {$left - 0.18}] $bottom [expr {$left + 0.18}] $top
    cut psc [expr {$left - 0.08}] [expr {$bottom + 0.3}] [expr {$left + 0.08}] [expr {$top - 0.3}]
    rect psd [expr {$right - 0.25}] $bottom [expr {$right + 0.25}] $top
    rect m1 [expr {$right - 0.18}] $bottom [expr {$right + 0.18}] $top
    cut psc [expr {$right - 0.08}] [expr {$bottom + 0.3}] [expr {$right + 0.08}] [expr {$top - 0.3}]
    hwire m3 10.0 $left -100.0 0.5
    stack $left 10.0 m1 m3
}

# label the ports in the order of the schematic and write the layout
finish {
    {vdd m4 53.0 -3.2}
    {vss m3 -99.5 10.0}
    {vbp m2 -34.8 -48.3}
    {vin m3 -104.5 11.0}
    {vsg m5 89.0 21.0}
    {v1 m5 -100.5 13.0}
    {v2 m5 50.5 17.0}
}
quit -noprompt
