# TARQ channel layout

set root [file normalize [pwd]]
source [file join $root layout draw.tcl]

# core placement and pins
# The core is placed by its origin inside a frame that is kept free for it to grow. Each pin
# is given in the core's own coordinates with the side that it leaves by, and it is taken
# straight out on its own layer to 2 um past the core's outline, where the channel wiring
# picks it up. A redrawn core needs only these lines changed.
set core_origin {150.15 208.0}
set core_box {-108.25 -106.75 97.25 179.25}
set core_pins {
    {vdd m4 -96.0 -104.4 bottom}
    {vss m2 -107.5 12.2 left}
    {vbp m2 -90.2 -104.4 bottom}
    {vin m3 -104.5 15.0 left}
    {vsg m5 89.0 21.0 right}
    {v1 m5 -100.5 13.0 left}
}
set core_frame {25.0 101.0 265.4 390.0}

# set the outline and the wiring tracks
# Rings are 3 um wide, vdd outside and vss inside. The tracks run in the channel between
# the follower and bias below and the core and signal ground above.
set width 480.0
set height 400.0
set rings {vdd 1.5 vss 6.5}
set iptat_y 90.0
set vdd_y 94.0
set vsg_y 98.0
set vsg_column 271.0
set vsg_pin_x 320.0
set iptat_pin_x 332.0
set diode_x 458.0

# place the other blocks
# The follower is mirrored so that its input and output face the core's left side, and the
# signal ground is turned upside down so that its supply, bias and output face the channel.
set placed [dict create \
    tarq_core [list {*}$core_origin 0] \
    tarq_buf {175.15 24.0 h} \
    tarq_vsg {294.65 262.8 v} \
    tarq_bias {357.55 85.08 0}]
set names {tarq_core XCORE tarq_buf XBUF tarq_vsg XVSG tarq_bias XBIAS}

# map a point of a block into the channel
proc at {block x y} {
    lassign [dict get $::placed $block] x0 y0 turn
    switch $turn {
        h {return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]}
        v {return [list [expr {$x0 + $x}] [expr {$y0 - $y}]]}
        default {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
    }
}

# join two metal levels at a point
proc bridge {x y from to} {
    if {[lsearch $::levels $from] > [lsearch $::levels $to]} {
        lassign [list $to $from] from to
    }
    if {$from ne $to} {
        stack $x $y $from $to
    }
}

# run a wire through a list of points
# Horizontal legs are drawn on the first layer and vertical legs on the second, with a via stack at each bend.
proc path {horizontal vertical args} {
    set layers {}
    for {set i 1} {$i < [llength $args]} {incr i} {
        lassign [lindex $args [expr {$i - 1}]] x0 y0
        lassign [lindex $args $i] x1 y1
        if {$y0 == $y1} {
            hwire $horizontal $y0 $x0 $x1
            lappend layers $horizontal
        } else {
            vwire $vertical $x0 $y0 $y1
            lappend layers $vertical
        }
    }
    for {set i 1} {$i < [llength $layers]} {incr i} {
        lassign [lindex $args $i] x y
        bridge $x $y [lindex $layers [expr {$i - 1}]] [lindex $layers $i]
    }
}

# read the blocks
foreach block [dict keys $placed] {
    gds read [file join $root build layout $block.gds]
}

begin tarq
puts "tarq: placing the blocks"
foreach {block name} $names {
    lassign [dict get $placed $block] x y turn
    load $::cell
    box values 0 0 0 0
    if {$turn eq "0"} {
        getcell $block child 0 0 parent [um $x] [um $y]
    } else {
        getcell $block $turn child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# check that the core stays in its frame
lassign $core_box left bottom right top
lassign [at tarq_core $left $bottom] x1 y1
lassign [at tarq_core $right $top] x2 y2
lassign $core_frame frame_x1 frame_y1 frame_x2 frame_y2
puts [format "tarq: core at %.2f %.2f to %.2f %.2f um" $x1 $y1 $x2 $y2]
if {$x1 < $frame_x1 || $y1 < $frame_y1 || $x2 > $frame_x2 || $y2 > $frame_y2} {
    error "tarq: the core leaves its frame"
}

# take the core's pins out of its outline
set exits [dict create]
foreach pin $core_pins {
    lassign $pin net layer x y side
    lassign [at tarq_core $x $y] px py
    switch $side {
        left {set exit [list [expr {$x1 - 2.0}] $py]}
        right {set exit [list [expr {$x2 + 2.0}] $py]}
        bottom {set exit [list $px [expr {$y1 - 2.0}]]}
        top {set exit [list $px [expr {$y2 + 2.0}]]}
    }
    path $layer $layer [list $px $py] $exit
    dict set exits $net [list {*}$exit $layer]
}

# draw the supply rings
# Horizontal sides are Metal5 and vertical sides Metal4, joined by Via4 at the corners.
puts "tarq: drawing the rings"
foreach {net offset} $rings {
    set low [expr {$offset - 1.5}]
    set high [expr {$offset + 1.5}]
    set far_x [expr {$width - $low}]
    set far_y [expr {$height - $low}]
    rect m5 $low $low $far_x $high
    rect m5 $low [expr {$height - $high}] $far_x $far_y
    rect m4 $low $low $high $far_y
    rect m4 [expr {$width - $high}] $low $far_x $far_y
    foreach x [list $low [expr {$width - $high}]] {
        foreach y [list $low [expr {$height - $high}]] {
            cut via4 $x $y [expr {$x + 3.0}] [expr {$y + 3.0}]
        }
    }
}
set vss_left 6.5
set vss_right [expr {$width - 6.5}]
set vss_bottom 6.5
set vss_top [expr {$height - 6.5}]
set vdd_right [expr {$width - 1.5}]

# bring vin out to the left edge
# vss leaves the core just below it and runs beside it to the ring.
puts "tarq: wiring the signals"
lassign [dict get $exits vin] x y layer
bridge $x $y $layer m3
hwire m3 $y 0.15 $x
set vin_pin [list 0.2 $y]
lassign [dict get $exits vss] x y layer
path m3 m4 [list $x $y] [list $vss_left $y]
bridge $x $y $layer m3
bridge $vss_left $y m3 m4

# run v1 down to the follower's input
# v1 drops left of the follower and crosses vin and vss at right angles on Metal4.
lassign [at tarq_buf 129.8 47.0] inp_x inp_y
lassign [dict get $exits v1] x y layer
set v1_x [expr {min($x, $inp_x) - 4.0}]
bridge $x $y $layer m5
path m5 m4 [list $x $y] [list $v1_x $y] [list $v1_x $inp_y]
bridge $v1_x $inp_y m2 m4
hwire m2 $inp_y $v1_x $inp_x

# join fb to out and bring vout to the left edge
lassign [at tarq_buf 129.8 47.8] fb_x fb_y
lassign [at tarq_buf 129.8 38.0] out_x out_y
set vout_x [expr {$fb_x - 1.85}]
hwire m3 $fb_y $vout_x $fb_x
vwire m3 $vout_x $out_y $fb_y
hwire m3 $out_y 0.15 $out_x
set vout_pin [list 0.2 $out_y]

# run vsg from the core to the signal ground and down to the bottom edge
lassign [dict get $exits vsg] x y layer
bridge $x $y $layer m5
lassign [at tarq_vsg 119.3 158.2] column_x column_y
path m5 m4 [list $x $y] [list $vsg_column $y] [list $vsg_column $vsg_y]
bridge $vsg_column $vsg_y m3 m4
hwire m3 $vsg_y $vsg_column $column_x
vwire m4 $column_x $column_y $vsg_y
bridge $column_x $vsg_y m3 m4
vwire m4 $vsg_pin_x $vsg_y 0.15
bridge $vsg_pin_x $vsg_y m3 m4
set vsg_pin [list $vsg_pin_x 0.2]

# tie fb of the signal ground to vsg
lassign [at tarq_vsg -16.2 139.5] x y
hwire m2 $y $vsg_column $x
bridge $vsg_column $y m2 m4

# gather iptat from every block
# The core's, the follower's and the signal ground's vbp drop or rise in Metal2, the bias's spine in Metal4.
lassign [dict get $exits vbp] x y layer
bridge $x $y $layer m2
vwire m2 $x $y $iptat_y
bridge $x $iptat_y m2 m3
set iptat_x1 $x
foreach {block x y} {tarq_buf -110.5 57.0 tarq_vsg -6.2 161.0} {
    lassign [at $block $x $y] x y
    vwire m2 $x $y $iptat_y
    bridge $x $iptat_y m2 m3
}
lassign [at tarq_bias 76.8 -20.0] x y
vwire m4 $x $y $iptat_y
bridge $x $iptat_y m3 m4
hwire m3 $iptat_y $iptat_x1 $x
vwire m4 $iptat_pin_x $iptat_y 0.15
bridge $iptat_pin_x $iptat_y m3 m4
set iptat_pin [list $iptat_pin_x 0.2]

# gather vdd on a bus that meets the outer ring on the right
puts "tarq: wiring the supplies"
lassign [dict get $exits vdd] x y layer
bridge $x $y $layer m4
vwire m4 $x $y $vdd_y
bridge $x $vdd_y m4 m5
set vdd_x1 $x
foreach {block x y} {tarq_buf -112.0 57.0 tarq_vsg -16.2 160.5 tarq_bias 82.3 -1.1} {
    lassign [at $block $x $y] x y
    set turn [expr {$y < $vdd_y ? $vdd_y - 6.5 : $vdd_y + 5.7}]
    vwire m1 $x $y $turn
    bridge $x $turn m1 m4
    vwire m4 $x $turn $vdd_y
    bridge $x $vdd_y m4 m5
}
hwire m5 $vdd_y $vdd_x1 $vdd_right 2.0
cut via4 [expr {$vdd_right - 1.0}] [expr {$vdd_y - 1.0}] [expr {$vdd_right + 1.0}] [expr {$vdd_y + 1.0}]

# tie the blocks' vss to the inner ring
foreach {block x y} {tarq_buf 128.0 -6.0 tarq_bias 30.0 -67.8 tarq_bias 60.0 -67.8} {
    lassign [at $block $x $y] x y
    vwire m1 $x $y $vss_bottom
    bridge $x $vss_bottom m1 m5
}
foreach x {0.0 44.4 88.8} {
    lassign [at tarq_vsg $x -126.1] x y
    vwire m4 $x $y $vss_top
    bridge $x $vss_top m4 m5
}

# bring the trim pins out with an antenna diode each
# The pins drive the thick-oxide gates of the bias's trim switches. The diode's Metal1 is
# widened by 0.05 um all round, because the generator leaves its contacts without enclosure.
puts "tarq: drawing the trim pins"
set diode [device dantenna w 0.78 l 0.78]
set trim_pins {}
foreach bit {3 2 1 0} y {-5.48 -16.28 -27.08 -37.88} {
    lassign [at tarq_bias 90.2 $y] x y
    place $diode XDA$bit $diode_x $y
    hwire m3 $y $x [expr {$width - 0.15}]
    lappend trim_pins [list trim$bit m3 [expr {$width - 0.2}] $y]

    # widen the ring's Metal1
    set x1 [expr {$diode_x - 0.88}]
    set x2 [expr {$diode_x + 0.88}]
    rect m1 $x1 [expr {$y + 0.62}] $x2 [expr {$y + 0.88}]
    rect m1 $x1 [expr {$y - 0.88}] $x2 [expr {$y - 0.62}]
    rect m1 $x1 [expr {$y - 0.88}] [expr {$x1 + 0.26}] [expr {$y + 0.88}]
    rect m1 [expr {$x2 - 0.26}] [expr {$y - 0.88}] $x2 [expr {$y + 0.88}]

    # tie the cathode to the pin and the ring to vss
    stack $diode_x $y m1 m3
    vwire m1 $diode_x [expr {$y - 0.75}] [expr {$y - 2.5}]
    hwire m1 [expr {$y - 2.5}] $diode_x $vss_right
    bridge $vss_right [expr {$y - 2.5}] m1 m4
}

# label every side of each ring
# Magic's abstract gives a pin only the stretch of metal between vias around its label, so
# each side carries a label of its own, placed on its longest clear stretch.
set middle [expr {$width / 2.0}]
set ring_labels [list \
    vdd 1 m5 $middle [expr {$height - 1.5}] \
    vdd 1 m4 1.5 [expr {$height / 2.0}] \
    vdd 1 m4 $vdd_right 250.0 \
    vss 2 m5 150.0 $vss_top \
    vss 2 m4 $vss_left 290.0 \
    vss 2 m4 $vss_right 250.0]
foreach {net index layer x y} $ring_labels {
    load $::cell
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

# label the ports in the order of the schematic and write the layout
finish [concat [list \
    [list vdd m5 [expr {$width / 2.0}] 1.5] \
    [list vss m5 [expr {$width / 2.0}] $vss_bottom] \
    [list vin m3 {*}$vin_pin] \
    [list vout m3 {*}$vout_pin] \
    [list vsg m4 {*}$vsg_pin] \
    [list iptat m4 {*}$iptat_pin]] $trim_pins]

# write the abstract
load $::cell
foreach {port use class} {
    vdd power inout vss ground inout vin analog input vout analog output vsg analog output
    iptat analog input trim3 signal input trim2 signal input trim1 signal input trim0 signal input
} {
    port $port use $use
    port $port class $class
}
save $::cell
lef write $::cell -hide
puts "tarq: wrote [file join $::outdir $::cell.lef]"
quit -noprompt
