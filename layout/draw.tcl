# drawing procedures of the amplifier and bias layouts, sourced from the project root

# a stale cell on disk with a generated name would be loaded in place of the new one
proc open_cell {name} {
    file mkdir build/mag/$name build/gds
    foreach stale [glob -nocomplain build/mag/$name/*.mag] {file delete $stale}
    cd build/mag/$name
    units microns
    load $name -silent
}

# every coordinate goes to the 5 nm grid, since a box edge that falls off the grid is truncated
proc snap {args} {
    lmap value $args {expr {round($value * 200) / 200.0}}
}

proc rect {layer x0 y0 x1 y1} {
    box values {*}[snap $x0 $y0 $x1 $y1]
    paint $layer
}

# the kit's via procedures read the box in internal units
proc via {level x y {half 0.1}} {
    box values {*}[snap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc ptap {x0 y0 x1 y1} {
    box values {*}[snap $x0 $y0 $x1 $y1]
    sg13g2::subconn_draw
}

proc ntap {x0 y0 x1 y1} {
    rect nsc $x0 $y0 $x1 $y1
    rect nsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

# a point where a net leaves its metal2 trunk
proc tap {channel net x} {
    global taps
    lappend taps($channel,$net) $x
}

# metal1 at x from a terminal edge at y = from to a trunk, with the via on the trunk
proc drop {x from channel net} {
    global track
    set y $track($channel,$net)
    set to [expr {$y > $from ? $y + 0.15 : $y - 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
    via 1 $x $y
    tap $channel $net $x
}

# a dummy's gate, drains and sources joined on its gate side, and run out sideways to x if given
proc strap {name top {x ""}} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    if {$top} {
        set ya [expr {$y1 - 0.54}]
        set yb [expr {$y1 - 0.07}]
    } else {
        set ya [expr {$y0 + 0.07}]
        set yb [expr {$y0 + 0.54}]
    }
    rect m1 [expr {$x0 + 0.02}] $ya [expr {$x1 - 0.02}] $yb
    if {$x eq ""} {
        return
    }
    if {$x < $x0} {
        rect m1 $x [expr {$ya + 0.04}] [expr {$x0 + 0.1}] [expr {$yb - 0.03}]
    } else {
        rect m1 [expr {$x1 - 0.1}] [expr {$ya + 0.04}] $x [expr {$yb - 0.03}]
    }
}

# metal3 risers join each net's trunks, and each trunk spans its taps; half_width widens a
# riser (by net) or a trunk (by channel,net), and riser_end reaches a riser to one more level
proc trunks {} {
    global riser track taps half_width riser_end
    foreach net [lsort [array names riser]] {
        set ys {}
        foreach key [lsort [array names track *,$net]] {
            set y $track($key)
            lappend ys $y
            tap [lindex [split $key ,] 0] $net $riser($net)
            via 2 $riser($net) $y
        }
        if {[info exists riser_end($net)]} {
            lappend ys $riser_end($net)
        }
        set ys [lsort -real $ys]
        set half [expr {[info exists half_width($net)] ? $half_width($net) : 0.15}]
        if {[llength $ys] > 1} {
            rect m3 [expr {$riser($net) - $half}] [expr {[lindex $ys 0] - 0.15}] \
                [expr {$riser($net) + $half}] [expr {[lindex $ys end] + 0.15}]
        }
    }
    foreach key [lsort [array names taps]] {
        set xs [lsort -real $taps($key)]
        set y $track($key)
        set half [expr {[info exists half_width($key)] ? $half_width($key) : 0.15}]
        rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half}]
    }
}

proc pin {net layer x y {half 0.1}} {
    box values {*}[snap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    label $net c $layer
    select area label
    port make
    select clear
}

# the top cell to both views
proc finish {name} {
    select top cell
    puts "$name: [box values]"
    writeall force
    gds write ../../gds/$name.gds
}

# rows of generated devices, as the amplifiers use them

# devices are generated without vias, so every terminal is on metal1; the gates are
# contacted on one side only and the drains and sources leave on the other. dev holds the
# active area across and, up and down, the extent that a lv device's cell has, so that
# strips and gate pads sit at the same offsets in lv and hv devices
proc device {name type x y gates args} {
    global dev pitch
    set params [dict create {*}$args]
    set side [expr {$gates eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    if {[dict get $params nf] > 1} {
        lappend side conn_gates 1
    }
    box values {*}[snap $x $y $x $y]
    magic::gencell sg13g2::$type $name {*}$args {*}$side viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    # the pmos cell boundary is its n-well, 0.31 (lv) or 0.62 (hv) outside the active area
    if {[string match *pmos $type]} {
        set surround [expr {[string match *hv* $type] ? 0.62 : 0.31}]
        move w $surround
        set x1 [expr {$x1 - 2 * $surround}]
        set x0 $x
        if {$surround > 0.31} {
            if {$gates eq "up"} {
                set y0 [expr {$y0 + 0.31}]
                set y1 [expr {$y1 - 0.25}]
            } else {
                set y0 [expr {$y0 + 0.25}]
                set y1 [expr {$y1 - 0.31}]
            }
        }
    }
    set dev($name) [list $x0 $y0 $x1 $y1]
    set pitch($name) [expr {[dict get $params l] + 0.38}]
    select clear
}

# a row of devices left to right from x_row, bottoms on one line; returns the top of the row
proc row {y gates gap items} {
    global dev
    set x $::x_row
    set top $y
    foreach {name type size} $items {
        if {$name eq "-"} {
            set x [expr {$x + $type}]
            continue
        }
        device $name $type $x $y $gates {*}$size
        lassign $dev($name) x0 y0 x1 y1
        set x [expr {$x1 + $gap}]
        set top [expr {max($top, $y1)}]
    }
    return $top
}

# strip k of a device, counted from the left
proc strip {name k} {
    global dev pitch
    return [expr {[lindex $dev($name) 0] + 0.15 + $k * $pitch($name)}]
}

proc strips {name} {
    global dev pitch
    lassign $dev($name) x0 y0 x1 y1
    return [expr {round(($x1 - $x0 - 0.3) / $pitch($name)) + 1}]
}

# a channel of horizontal metal2 trunks above base; returns its top
proc channel {name base nets} {
    global track
    set y [expr {$base + 0.8}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.7 + 0.75}]
}

# metal1 from a drain or source strip to its trunk, with the via on the trunk
proc wire {name k channel net} {
    global dev track
    lassign $dev($name) x0 y0 x1 y1
    set y $track($channel,$net)
    drop [strip $name $k] [expr {$y < $y0 ? $y1 - 0.44 : $y0 + 0.44}] $channel $net
}

# every other strip to one net, starting with strip 0
proc wires {name channel even odd} {
    for {set k 0} {$k < [strips $name]} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        if {$net ne ""} {
            wire $name $k $channel $net
        }
    }
}

# metal1 from the gate pad or strap to its trunk, at x (default the middle)
proc gate {name channel net {x ""}} {
    global dev track
    lassign $dev($name) x0 y0 x1 y1
    if {$x eq ""} {
        set x [expr {($x0 + $x1) / 2.0}]
    }
    set y $track($channel,$net)
    drop $x [expr {$y > $y1 ? $y1 - 0.2 : $y0 + 0.2}] $channel $net
}

# metal1 from a strip straight onto a tap strip
proc rail {name k y} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    set x [strip $name $k]
    set from [expr {$y < $y0 ? $y1 - 0.44 : $y0 + 0.44}]
    rect m1 [expr {$x - 0.13}] [expr {min($from, $y)}] [expr {$x + 0.13}] [expr {max($from, $y)}]
}

proc rails {name y} {
    for {set k 0} {$k < [strips $name]} {incr k 2} {
        rail $name $k $y
    }
}

# a dummy has gate, drains and sources joined on its gate side, and either runs out
# sideways to x or drops one strip onto the tap strip at y
proc dummy {name gates {x ""} {y ""}} {
    strap $name [expr {$gates eq "up"}] $x
    if {$y ne ""} {
        rail $name 0 $y
    }
}

# thick-oxide taps, so that the thick-oxide layer grown around the hv devices takes them
# in whole rather than crossing their active area
proc hv_ptap {x0 y0 x1 y1} {
    rect hvpsc $x0 $y0 $x1 $y1
    rect hvpsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}

proc hv_ntap {x0 y0 x1 y1} {
    rect hvnsc $x0 $y0 $x1 $y1
    rect hvnsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 $x0 $y0 $x1 $y1
}
