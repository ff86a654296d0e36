source layout/draw.tcl
open_cell rhiba

# the leaves are read from their own GDS and written back unchanged, so that the trim block
# keeps the EXTBlock that its post-step added; their generated devices of the same name are
# the same cell
gds readonly true
gds noduplicates true
foreach leaf {rhiba_amp rhiba_bias rhiba_trim} {
    gds read ../../gds/$leaf.gds
}
load rhiba

# leaves

# each leaf is placed by its own origin; 270 turns it a quarter counterclockwise
proc place {cell name orientation x y} {
    global origin turned
    getcell $cell $orientation child 0 0 parent $x $y
    identify $name
    select clear
    set origin($name) [list $x $y]
    set turned($name) [expr {$orientation == 270}]
}

# a point of a leaf, given in the leaf's own coordinates, in the macro's
proc at {name x y} {
    global origin turned
    lassign $origin($name) x0 y0
    if {$turned($name)} {
        return [list [expr {$x0 - $y}] [expr {$y0 + $x}]]
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

set width 171.0
set height 202.6

# the amplifier against the left band, its tail and sink rows at the bottom beside the bias,
# and the trim block above the bias beside the miller array
place rhiba_amp xamp 0 6.6 0.1
place rhiba_bias xbias 270 146.86 0.1
place rhiba_trim xtrim 270 138.6 56.4

# wiring procedures

proc hbar {layer x0 x1 y half} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vbar {layer x y0 y1 half} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# bars of one layer through a list of points, each leg horizontal or vertical
proc path {layer half points} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x0 y0 x1 y1
        if {$y0 == $y1} {
            hbar $layer $x0 $x1 $y0 $half
        } else {
            vbar $layer $x0 $y0 $y1 $half
        }
    }
}

# vias from metal "from" up to metal "to" at one point, at least 0.5 um wide from metal3 up
proc stack {x y from to {half 0.2}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [expr {$level >= 3 ? max($half, 0.25) : $half}]
    }
}

# a net of the top level named where a bench can probe it
proc name {net layer x y} {
    box values {*}[snap [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
    label $net c $layer
}

# a pin on metal that reaches the macro's edge, labelled over its whole stub
proc edge_pin {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values {*}[snap $x0 $y0 $x1 $y1]
    label $net c $layer
    select area label
    port make
    select clear
}

# a pin on the bottom edge at x_pin, on metal4 from a riser at x y whose stack starts at metal
# "from", and down to metal3 at the edge
proc bottom_pin {net x y from x_pin} {
    stack $x $y $from 4
    path m4 0.25 [list $x $y $x_pin $y $x_pin 0.5]
    via 3 $x_pin 0.5 0.25
    edge_pin $net m3 [expr {$x_pin - 0.4}] 0 [expr {$x_pin + 0.4}] 1.0
}

# the kit's p+ antenna diode in its own n-well, its anode brought up to metal2 and on to the
# pin's metal, and its n-well tie ring carried on metal1 to a via stack on the vdd ring at x_vdd
proc diode {name x y top x_vdd} {
    box values {*}[snap $x $y $x $y]
    magic::gencell sg13g2::dpantenna $name w 0.78 l 0.78
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    stack $cx $cy 2 $top
    rect m1 [expr {$cx + 0.7}] [expr {$cy - 0.2}] $x_vdd [expr {$cy + 0.2}]
    stack $x_vdd $cy 1 5
    return [list $cx $cy]
}

# supply ring

# two rings, vss outside and vdd inside, each on metal5 and topmetal1 joined by topvia1
set ring 2.2
set inset 3.9
proc ring {x0 y0 x1 y1} {
    global ring
    foreach layer {m5 m6} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $ring}]
        rect $layer $x0 [expr {$y1 - $ring}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $ring}] $y1
        rect $layer [expr {$x1 - $ring}] $y0 $x1 $y1
    }
    set mid [expr {$ring / 2}]
    for {set x [expr {$x0 + 5.0}]} {$x < $x1 - 4.0} {set x [expr {$x + 10.0}]} {
        via 5 $x [expr {$y0 + $mid}] 0.5
        via 5 $x [expr {$y1 - $mid}] 0.5
    }
    for {set y [expr {$y0 + 5.0}]} {$y < $y1 - 4.0} {set y [expr {$y + 10.0}]} {
        via 5 [expr {$x0 + $mid}] $y 0.5
        via 5 [expr {$x1 - $mid}] $y 0.5
    }
}
ring 0 0 $width $height
ring $inset $inset [expr {$width - $inset}] [expr {$height - $inset}]
set vss_left [expr {$ring / 2}]
set vdd_left [expr {$inset + $ring / 2}]
set vdd_top [expr {$height - $inset - $ring / 2}]
set vdd_right [expr {$width - $inset - $ring / 2}]

# leaf rails to the ring

# amplifier: its substrate tie strip lies under the bottom vss ring, and its left tie
# column and n-well tie column reach the left rings on metal1
foreach x {18.4 38.4 58.4} {
    stack {*}[at xamp $x 0.3] 1 5
}
lassign [at xamp 0.3 20.5] x y
rect m1 [expr {$vss_left - 0.5}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
stack $vss_left $y 1 5 0.4
lassign [at xamp 0.8 80.0] x y
rect m1 [expr {$vdd_left - 0.5}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
stack $vdd_left $y 1 5 0.4

# bias: its left tie column lies under the bottom vss ring, and its supply trunk crosses
# the vdd ring
foreach y {10.0 27.0} {
    stack {*}[at xbias 0.3 $y] 1 5
}
stack {*}[at xbias 5.73 49.58] 2 5

# trim: the tie row along its lower edge lies under the right vss ring and its right tie
# column under the top one; its n-well tie strip is carried on to the top vdd ring
foreach x {0.0 40.0 80.0 120.0} {
    stack {*}[at xtrim $x -31.7] 1 5
}
foreach y {-20.0 0.0 20.0 40.0} {
    stack {*}[at xtrim 145.5 $y] 1 5
}
set x_vdd [expr {$vdd_top - [lindex [at xtrim 0 0] 1]}]
lassign [at xtrim 137.0 -7.4] x0 y0
lassign [at xtrim [expr {$x_vdd + 0.4}] -6.6] x1 y1
rect m1 $x1 $y0 $x0 $y1
stack {*}[at xtrim $x_vdd -7.0] 1 5 0.3

# nets between the leaves

# nbias, from the amplifier's via stack on its nbias trunk to the bias block's trunk
lassign [at xamp 80.3 13.8] ax ay
lassign [at xbias 15.14 38.85] bx by
path m4 0.25 [list $ax $ay $bx $ay $bx $by]
stack $bx $by 2 4
name nbias m4 [expr {($ax + $bx) / 2}] $ay

# pd_b, from the amplifier's pd_b riser to the bias block's trunk
lassign [at xamp 1.5 10.0] ax ay
lassign [at xbias 10.0 53.51] bx by
stack $ax $ay 3 4
path m4 0.25 [list $ax $ay $bx $ay $bx $by]
stack $bx $by 2 4
name pd_b m4 [expr {($ax + $bx) / 2}] $ay

# degen, on metal3 from the bias block's trunk to the trim block's track
lassign [at xbias 10.47 2.8] bx by
lassign [at xtrim -8.5 31.9] tx ty
set y_degen 45.0
stack $bx $by 2 3
path m3 0.2 [list $bx $by $bx $y_degen $tx $y_degen $tx $ty]
stack $tx $ty 2 3
name degen m3 [expr {($bx + $tx) / 2}] $y_degen

# comp, from the trim block's comp track up to metal5, along the trim block's tie row and
# across to the right edge of the miller array's bottom plate
lassign [at xtrim -3.5 30.1] tx ty
lassign [at xamp 62.3 117.0] ax ay
set x_comp 93.0
stack $tx $ty 2 5 0.25
path m5 1.0 [list $tx $ty $x_comp $ty $x_comp $ay $ax $ay]
name comp m5 $x_comp [expr {($ty + $ay) / 2}]

# out, 2 um wide: from the rz string's end along the trim block's middle tie row and its
# left tie column, then over the amplifier to the end of its out trunk
lassign [at xtrim 52.0 -3.5] tx ty
set x_row [lindex [at xtrim 0 -4.7] 0]
set y_column [lindex [at xtrim -5.8 0] 1]
lassign [at xamp 77.4 74.06] ax ay
stack $tx $ty 4 5 1.0
path m5 1.0 [list $tx $ty $x_row $ty $x_row $y_column $ax $y_column $ax $ay]
stack $ax $ay 2 5 0.25
name out m5 [expr {$x_row - 20.0}] $y_column

# pins

# the supplies over the bottom side of each ring's topmetal1, where the chip's grid reaches
# them from above
edge_pin vss m6 0 0 $width $ring
edge_pin vdd m6 $inset $inset [expr {$width - $inset}] [expr {$inset + $ring}]

# out and sense side by side on the left edge, from the amplifier's risers on metal4
lassign [at xamp 8.7 50.0] x y_out
foreach dy {-0.8 0 0.8} {
    via 3 $x [expr {$y_out + $dy}] 0.25
}
rect m4 0 [expr {$y_out - 1.0}] $x [expr {$y_out + 1.0}]
via 3 1.0 $y_out 0.9
edge_pin out m3 0 [expr {$y_out - 1.0}] 2.0 [expr {$y_out + 1.0}]

lassign [at xamp 5.5 46.0] x y_sense
stack $x $y_sense 3 4
rect m4 0 [expr {$y_sense - 0.25}] $x [expr {$y_sense + 0.25}]
via 3 0.5 $y_sense 0.25
edge_pin sense m3 0 [expr {$y_sense - 0.4}] 1.0 [expr {$y_sense + 0.4}]
lassign [diode xd_sense 1.0 40.5 4 $vdd_left] dx dy
vbar m4 $dx $dy $y_sense 0.25

# inp on the bottom edge at the left corner, away from out
set x_inp 3.0
bottom_pin inp {*}[at xamp 6.3 28.0] 3 $x_inp
lassign [diode xd_inp 1.0 13.5 4 $vdd_left] dx dy
hbar m4 $dx $x_inp $dy 0.25

# pd and itest on the bottom edge right of the bias block, from its trunks on metal4
lassign [at xbias 8.5 52.81] x y
set x_pd 148.0
bottom_pin pd $x $y 2 $x_pd
lassign [diode xd_pd 151.0 14.0 4 $vdd_right] dx dy
path m4 0.25 [list $dx $dy $x_pd $dy $x_pd $y]

bottom_pin itest {*}[at xbias 32.84 38.15] 2 153.0

# trim3 to trim0 straight down on metal3 from the trim block's tracks to the bottom edge,
# each with its diode beside the bias block
set k 0
foreach bit {trim3 trim2 trim1 trim0} y_track {-22.3 -23.1 -23.9 -24.7} {
    lassign [at xtrim -8.5 $y_track] x y
    via 2 $x $y 0.1
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
    edge_pin $bit m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0
    lassign [diode xd_$bit 157.0 [expr {18.0 + 6.0 * $k}] 2 $vdd_right] dx dy
    hbar m2 $dx $x $dy 0.15
    via 2 $x $dy 0.1
    incr k
}

# the abstract: metal5 to topmetal2 obstructed over the mim arrays, so that no chip wire runs
# over stage1 and nbias, and the outline fixed at the rings' outer edge
lassign [at xamp 1.6 92.59] x0 y0
lassign [at xamp 76.7 167.69] x1 y1
foreach layer {obsm5 obsm6 obsm7} {
    tech unlock $layer
    rect $layer $x0 $y0 $x1 $y1
}
box values 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns

finish rhiba
file mkdir ../../lef
lef write ../../lef/rhiba.lef -pinonly
quit -noprompt
