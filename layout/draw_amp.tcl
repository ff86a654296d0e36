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
