# TARQ drawing procedures

units microns
drc off

# convert um to a box coordinate
# Values are rounded to the 5 nm grid, because sums of offsets drift off it in floating point.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

# paint rectangles and wires
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# collect the cuts
# Cuts are painted after all metal, because metal painted later over a cut would replace it.
set ::cuts {}
set ::levels {m1 via1 m2 via2 m3 via3 m4 via4 m5}

proc stack {x y from to} {
    set first [lsearch $::levels $from]
    set last [lsearch $::levels $to]
    for {set i $first} {$i <= $last} {incr i 2} {
        rect [lindex $::levels $i] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$i < $last} {
            lappend ::cuts [list [lindex $::levels [expr {$i + 1}]] \
                [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
        }
    }
}

proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

# make a device cell through the kit's own parameter check
proc device {type args} {
    set parameters [magic::gencell_defaults $type sg13g2 [dict create {*}$args]]
    set parameters [sg13g2::${type}_check $parameters]
    return [magic::gencell_makecell sg13g2::$type {*}$parameters]
}

# mend the kit's bent-resistor drawing
# The kit's sg13g2::res_snake_device pops its box before it paints the far end's
# poly, which leaves that end 0.13 um short and open. The copy below paints first.
proc mend_snake {} {
    set body [info body sg13g2::res_snake_device]
    set broken "    popbox\n\n    if \{\$well_res_overlap > 0\} \{"
    set index [string last $broken $body]
    if {$index < 0} {
        error "draw.tcl: sg13g2::res_snake_device has changed, check its far end before drawing resistors"
    }
    set tail [string range $body [expr {$index + [string length "    popbox\n"]}] end]
    set mended [string replace $tail [string last "    popbox\n" $tail] end "    popbox\n    popbox\n    return \$cext\n"]
    set body "[string range $body 0 [expr {$index - 1}]]$mended"
    proc ::sg13g2::res_snake_device [info args sg13g2::res_snake_device] $body
}
mend_snake

# make a bent rhigh resistor as the schematic writes it (w, l and b in um and bends)
# Each of the b + 1 fingers is drawn long enough that the length the extraction
# reports, nx l + (nx - 1) 0.48 um + 0.4 um, equals the schematic's
# (b + 1) l + b (2 w + 0.18 um). Both ends sit at the bottom when b is odd.
proc rhigh {w l b} {
    set fingers [expr {$b + 1}]
    set total [expr {$fingers * $l + $b * (2.0 * $w + 0.18)}]
    set finger [expr {($total - $b * 0.48 - 0.4) / $fingers}]
    set finger [expr {round($finger * 200.0) / 200.0}]
    return [device rhigh w $w l $finger nx $fingers snake 1 guard 1 bar 0]
}

# start the cell that the script draws
proc begin {cell} {
    set ::cell $cell
    set ::cuts {}
    set ::outdir [file join $::root build layout]
    file mkdir $::outdir
    cd $::outdir
    cellname create $cell
    load $cell
}

# keep the chip's metal fill off an area
# This is NoMetFiller, which the kit's metal fillers obey on Metal1 to TopMetal2. Painting
# the Activ, GatPoly and top-metal obstruction types with it over the output follower's
# devices lost those devices in LVS, so a script that wants them paints them itself.
proc nofill {x1 y1 x2 y2} {
    rect fillblock $x1 $y1 $x2 $y2
}

# place a device or block cell by its origin
proc place {child name x y} {
    load $::cell
    box values 0 0 0 0
    getcell $child child 0 0 parent [um $x] [um $y]
    identify $name
}

# make the 16-finger row of 0.5 um by 10 um unit legs that the followers' tails use
proc leg_row_cell {} {
    return [device sg13_lv_pmos w 0.5 l 10 nf 16 guard 0 botc 0 viagate 0 viasrc 0 viadrn 0]
}

# place a leg row and wire its fingers
# The gates meet a Metal1 strip above the row. Sources drop 1.3 um in Metal1 to a tap
# strip below the row, and drains 2.3 um in Metal2 to a bus, both drawn by the caller.
proc leg_row {cell name x y} {
    place $cell $name $x $y
    rect m1 [expr {$x - 85.7}] [expr {$y + 0.295}] [expr {$x + 82.85}] [expr {$y + 0.655}]
    stack [expr {$x - 85.5}] [expr {$y + 0.475}] m1 m2

    for {set finger 0} {$finger <= 16} {incr finger} {
        set xf [expr {$x - 83.04 + 10.38 * $finger}]
        if {$finger % 2} {
            vwire m1 $xf [expr {$y - 0.095}] [expr {$y - 1.3}]
        } else {
            stack $xf [expr {$y - 0.095}] m1 m2
            vwire m2 $xf [expr {$y - 0.095}] [expr {$y - 2.3}]
        }
    }
}

# draw tap strips with a row of contacts
proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    cut nsc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    cut psc [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# paint the cuts, label the ports in the schematic's order and write the GDS
# Each port is a list of name, layer, x and y.
proc finish {ports} {
    load $::cell
    foreach entry $::cuts {
        rect {*}$entry
    }
    set index 1
    foreach port $ports {
        lassign $port name layer x y
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $name c $layer
        port make $index
        incr index
    }
    select top cell
    puts "$::cell: extent [box values] (internal units)"
    catch {cellname delete (UNNAMED)}
    save $::cell
    gds write $::cell.gds
    puts "$::cell: wrote [file join $::outdir $::cell.gds]"
}
