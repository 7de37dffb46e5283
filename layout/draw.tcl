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

# place a device or block cell by its origin
proc place {child name x y} {
    load $::cell
    box values 0 0 0 0
    getcell $child child 0 0 parent [um $x] [um $y]
    identify $name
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
    puts "$::cell: extent [box values] um"
    catch {cellname delete (UNNAMED)}
    save $::cell
    gds write $::cell.gds
    puts "$::cell: wrote [file join $::outdir $::cell.gds]"
}
