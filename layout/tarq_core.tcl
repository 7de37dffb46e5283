# TARQ filter core layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# read the transconductor and the tail array
# Both are drawn by their own scripts, so the gm bench, the model fit and the core use the same cells.
foreach child {tarq_gm tarq_tails} {
    gds read [file join $root build layout $child.gds]
}

# make the device cells
set finger [device sg13_lv_pmos w 0.5 l 10 nf 1 guard 0 viagate 0]
set well_unit [device cap_cmim w 30 l 30]
set units [dict create a [device cap_cmim w 30 l 27.7] b [device cap_cmim w 30 l 29.2]]
set dummy_columns [dict create a [device cap_cmim w 6 l 27.7] b [device cap_cmim w 6 l 29.2]]
set dummy_row [device cap_cmim w 30 l 6]
set dummy_split [device cap_cmim w 11 l 6]
set dummy_corner [device cap_cmim w 6 l 6]
set diode [device dantenna w 0.78 l 0.78]

begin tarq_core

# place the four transconductors
# Each entry is the transconductor, its centre, and the nets on inp, inn, out, sp and sn. The cell's
# pins are inp, inn and out on Metal4 at its top edge, sp and sn on Metal4 at its bottom edge.
set gms {
    {XG1 -78 vin vsg v1 s1p s1n}
    {XG4 -28 vsg v1 v1 s4p s4n}
    {XG3 22 vsg v2 v1 s3p s3n}
    {XG2 72 v1 vsg v2 s2p s2n}
}
set gm_top 12.6
set gm_bottom -5.6
puts "tarq_core: placing the transconductors"
set pins [dict create]
foreach entry $gms {
    lassign $entry name x inp inn out sp sn
    place tarq_gm $name $x 0.0
    dict lappend pins $inp [list [expr {$x + 21.0}] $gm_top]
    dict lappend pins $inn [list [expr {$x + 22.0}] $gm_top]
    dict lappend pins $out [list [expr {$x - 22.0}] $gm_top]
    dict set pins $sp [list $x $gm_bottom]
    dict set pins $sn [list [expr {$x + 14.6}] $gm_bottom]
}

# join the cells' well and vss strips across the gaps between them
set well_y -5.0
set vss_y 12.2
set well_x -103.5
hwire m2 $well_y $well_x 94.5
hwire m2 $vss_y -108.0 97.0

# place the tail array below the transconductors
# Its pins rise on Metal4 to its top edge. Each pair of pins jogs on Metal3 to its transconductor:
# sp on the upper track, sn on the lower, and each jog stays under its own transconductor.
puts "tarq_core: placing the tail array"
set tails_y -48.9
place tarq_tails XTAILS 0.0 $tails_y
set tail_top [expr {$tails_y + 39.85}]
set tail_pin_x [dict create s1n -57.0 s1p -56.0 s4n -7.0 s4p -6.0 s3n 43.0 s3p 44.0 s2n 93.0 s2p 94.0]
set jog_y [dict create p -7.2 n -8.0]
foreach net {s1p s1n s4p s4n s3p s3n s2p s2n} {
    set y [dict get $jog_y [string index $net end]]
    lassign [dict get $pins $net] x top
    set tail_x [dict get $tail_pin_x $net]
    vwire m4 $x $top $y
    vwire m4 $tail_x $tail_top $y
    stack $x $y m3 m4
    stack $tail_x $y m3 m4
    hwire m3 $y $x $tail_x
}

# take vdd from the tail array's pin down the left side
set vdd_x -96.0
set bottom_y -104.5
vwire m4 -89.2 $tail_top -8.6
stack -89.2 -8.6 m3 m4
hwire m3 -8.6 $vdd_x -89.2
stack $vdd_x -8.6 m3 m4
vwire m4 $vdd_x -8.6 $bottom_y

# draw the well filter below the tail array
# The source and the diode sit above and below a tap strip on vdd in their own well.
puts "tarq_core: drawing the well filter"
set filter_x -70.0
set tap -96.0
set source_y [expr {$tap - 3.2}]
set diode_y [expr {$tap + 3.2}]
set drain_x [expr {$filter_x - 5.19}]
rect nwell -89.0 [expr {$source_y - 2.0}] -63.0 [expr {$diode_y + 2.0}]
ntap -80.2 -63.8 $tap
rect m1 $vdd_x [expr {$tap - 0.18}] -80.2 [expr {$tap + 0.18}]
stack $vdd_x $tap m1 m4
place $finger XMW $filter_x $source_y
place $finger XMD $filter_x $diode_y

# tie both sources to the tap strip
foreach y [list $source_y $diode_y] {
    vwire m2 [expr {$filter_x + 5.19}] $y $tap
    stack [expr {$filter_x + 5.19}] $tap m1 m2
}

# join the drains and the diode gate
vwire m2 $drain_x $source_y [expr {$diode_y + 0.47}]
stack [expr {$filter_x - 3.0}] [expr {$diode_y + 0.47}] m1 m2
rect m2 [expr {$drain_x - 0.2}] [expr {$diode_y - 0.2}] [expr {$filter_x - 2.8}] [expr {$diode_y + 0.67}]

# take vbp from the tail array's pin to the source gate and on to the bottom edge
set vbp_x -90.2
set vbp_y -88.0
vwire m2 $vbp_x [expr {$tails_y - 35.15}] $bottom_y
stack $vbp_x $vbp_y m2 m3
hwire m3 $vbp_y $vbp_x $filter_x
vwire m3 $filter_x $vbp_y [expr {$source_y - 0.47}]
stack $filter_x [expr {$source_y - 0.47}] m1 m3

# run well up the left side to the transconductors' well strip
stack $drain_x $diode_y m2 m3
hwire m3 $diode_y $well_x $drain_x
stack $well_x $diode_y m3 m4
vwire m4 $well_x $diode_y $well_y
stack $well_x $well_y m2 m4

# name the well net in the extraction
box values [um [expr {$well_x - 0.1}]] [um -40.1] [um [expr {$well_x + 0.1}]] [um -39.9]
label well c m4

# place the well capacitors over the tail array
# Their bottom plates share one Metal5 sheet on vss, which also screens the tails from the top plates.
set well_cap_y [expr {$tails_y + 2.3}]
foreach unit {a b c} x {-35.0 0.0 35.0} {
    place $well_unit XCW$unit $x $well_cap_y
}
rect m5 -50.6 [expr {$well_cap_y - 15.6}] 50.6 [expr {$well_cap_y + 15.6}]
rect m6 -49.8 [expr {$well_cap_y - 14.8}] 49.8 [expr {$well_cap_y + 14.8}]

# join the top plates to well
set via_y [expr {$well_cap_y + 9.0}]
rect m6 [expr {$well_x - 1.0}] [expr {$via_y - 1.5}] -49.0 [expr {$via_y + 1.5}]
stack $well_x $via_y m4 m5
rect m5 [expr {$well_x - 0.5}] [expr {$via_y - 0.5}] [expr {$well_x + 0.5}] [expr {$via_y + 0.5}]
cut via5 [expr {$well_x - 0.31}] [expr {$via_y - 0.31}] [expr {$well_x + 0.31}] [expr {$via_y + 0.31}]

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
rect m5 -101.0 12.5 94.0 13.5
rect m5 16.0 16.5 51.0 17.5
rect m5 -90.0 20.5 94.5 21.5

# balance the strips to vsg
# C2's plates meet through TopMetal1 beside its units while C1's corners meet through TopMetal2,
# and the two trunks cross different numbers of vsg risers, so v1 and v2 differ to vsg. A v1
# plate over a vsg patch left of the array is sized so that the extraction gives both 89.95 fF.
set stub [dict create left -100.0 right -86.0 bottom 24.0 top 29.1]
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

# bring vin out to the left
# It runs on Metal3 between the v1 and v2 trunks, with no Metal5 over it.
set vin_y 15.0
lassign [lindex [dict get $pins vin] 0] x y
vwire m4 $x $y $vin_y
stack $x $vin_y m3 m4
hwire m3 $vin_y -105.0 $x

# protect the pair gates on vsg
# vsg carries far more Metal5 than gate area, so a parent that routes it far before reaching a
# diffusion could break the antenna rule. The diode sits where the parent joins vsg.
place $diode vsg_diode 86.0 25.0
stack 86.0 25.0 m1 m5
vwire m5 86.0 21.0 25.0 0.6

# ring the core with a substrate guard
# The ring ties vss on the left and the right, and the well capacitors' Metal5 sheet at the bottom.
puts "tarq_core: drawing the guard ring"
set guard [dict create left -108.0 right 97.0 bottom -106.5 top [expr {$cap_y + 80.0}]]
dict with guard {
    ptap $left $right $bottom
    ptap $left $right $top
    rect psd [expr {$left - 0.25}] $bottom [expr {$left + 0.25}] $top
    rect m1 [expr {$left - 0.18}] $bottom [expr {$left + 0.18}] $top
    cut psc [expr {$left - 0.08}] [expr {$bottom + 0.3}] [expr {$left + 0.08}] [expr {$top - 0.3}]
    rect psd [expr {$right - 0.25}] $bottom [expr {$right + 0.25}] $top
    rect m1 [expr {$right - 0.18}] $bottom [expr {$right + 0.18}] $top
    cut psc [expr {$right - 0.08}] [expr {$bottom + 0.3}] [expr {$right + 0.08}] [expr {$top - 0.3}]
    stack $left $vss_y m1 m2
    stack $right $vss_y m1 m2
    rect m5 -46.0 $bottom -45.0 [expr {$well_cap_y - 15.0}]
    stack -45.5 $bottom m1 m5
}

# label the ports in the order of the schematic and write the layout
finish [list \
    [list vdd m4 $vdd_x [expr {$bottom_y + 0.1}]] \
    [list vss m2 -107.5 $vss_y] \
    [list vbp m2 $vbp_x [expr {$bottom_y + 0.1}]] \
    [list vin m3 -104.5 $vin_y] \
    {vsg m5 89.0 21.0} \
    {v1 m5 -100.5 13.0} \
    {v2 m5 50.5 17.0} \
]
quit -noprompt
