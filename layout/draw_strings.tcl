# rppd units of one length in columns 5 um apart and rows 1 um apart, numbered from 0 and 1
proc array_start {x y length} {
    global array
    set array(x) $x
    set array(y) $y
    set array(length) $length
    set array(height) [expr {$length + 0.86}]
    set array(rise) [expr {$array(height) + 1.0}]
}

proc column_x {column} {
    expr {$::array(x) + 5.0 * $column}
}

proc row_y {row} {
    expr {$::array(y) + $::array(rise) * ($row - 1)}
}

# centre of the contact of a unit's top or bottom head
proc head_y {row end} {
    if {$end eq "top"} {
        return [expr {[row_y $row] + $::array(height) - 0.15}]
    }
    return [expr {[row_y $row] + 0.15}]
}

# metal1 over the whole contact of each head
proc unit {name column row} {
    global array
    set x [column_x $column]
    box values {*}[snap $x [row_y $row] $x [row_y $row]]
    magic::gencell sg13g2::rppd $name w 4 l $array(length) bar 0 guard 0 vias 0
    select clear
    foreach end {top bottom} {
        set y [head_y $row $end]
        rect m1 [expr {$x + 0.02}] [expr {$y - 0.13}] [expr {$x + 3.98}] [expr {$y + 0.13}]
    }
}

# the top of one unit to the bottom of the unit above it
proc stack_up {column row} {
    set x [column_x $column]
    rect m1 [expr {$x + 0.02}] [expr {[head_y $row top] - 0.13}] [expr {$x + 3.98}] [expr {[head_y [expr {$row + 1}] bottom] + 0.13}]
}

# two side-by-side heads joined at the level of their contacts
proc bridge {column row end} {
    set y [head_y $row $end]
    rect m1 [expr {[column_x $column] + 0.02}] [expr {$y - 0.13}] [expr {[column_x [expr {$column + 1}]] + 3.98}] [expr {$y + 0.13}]
}

# a dummy unit with its heads strapped over its body; a column of them is strapped from
# y0 to y1, through the gaps and on to the substrate ties
proc dummy_unit {name column row} {
    unit $name $column $row
    set x [column_x $column]
    rect m1 [expr {$x + 1.5}] [head_y $row bottom] [expr {$x + 2.5}] [head_y $row top]
}

proc dummy_column {prefix column rows y0 y1} {
    global dummies
    foreach row $rows {
        dummy_unit $prefix[incr dummies] $column $row
    }
    set x [column_x $column]
    rect m1 [expr {$x + 1.5}] $y0 [expr {$x + 2.5}] $y1
}

# cuts of one via level in a row along x, at least two
proc vias {level x0 x1 y} {
    set count [expr {max(2, int(($x1 - $x0) / 0.5) + 1)}]
    set step [expr {($x1 - $x0) / ($count - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        via $level [expr {$x0 + $k * $step}] $y
    }
}

# via1 from a head to a metal2 line that leaves it up or down to y, then runs along y to x
proc lead {column row end y {x ""} {half 0.3}} {
    set x0 [expr {[column_x $column] + 0.5}]
    set x1 [expr {[column_x $column] + 3.5}]
    set yh [head_y $row $end]
    vias 1 $x0 $x1 $yh
    rect m2 [expr {$x0 - 0.25}] [expr {min($yh, $y) - ($yh < $y ? 0.2 : $half)}] \
        [expr {$x1 + 0.25}] [expr {max($yh, $y) + ($yh > $y ? 0.2 : $half)}]
    if {$x ne ""} {
        rect m2 [expr {min($x, $x0 - 0.25)}] [expr {$y - $half}] [expr {max($x, $x1 + 0.25)}] [expr {$y + $half}]
    }
}

# a metal3 riser over a column from y down to a trunk, with via stacks on the heads it takes
# (each head as row end) and on the trunk
proc tap_riser {x half y_trunk heads} {
    set top $y_trunk
    foreach {row end} $heads {
        set y [head_y $row $end]
        set top [expr {max($top, $y)}]
        foreach dx {-0.25 0.25} {
            via 1 [expr {$x + $dx}] $y
            via 2 [expr {$x + $dx}] $y
        }
        rect m2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    }
    rect m3 [expr {$x - $half}] [expr {$y_trunk - 0.15}] [expr {$x + $half}] [expr {$top + 0.2}]
    for {set dx [expr {0.25 - $half}]} {$dx <= $half - 0.25 + 1e-6} {set dx [expr {$dx + 0.5}]} {
        via 2 [expr {$x + $dx}] $y_trunk
    }
}

# a switch with its gates contacted below and its strips leaving upward; a pmos from the
# generator has its n-well 0.31 um beyond its active area on either side
proc switch_device {name type x y args} {
    global dev pitch margin
    set params [dict create {*}$args]
    set margin($name) [expr {[string match *pmos $type] ? 0.31 : 0.0}]
    set extra {topc 0 botc 1}
    if {[dict get $params nf] > 1} {
        lappend extra conn_gates 1
    }
    box values {*}[snap $x $y $x $y]
    magic::gencell sg13g2::$type $name {*}$args {*}$extra viasrc 0 viadrn 0 viagate 0
    select cell $name
    set dev($name) [box values]
    set pitch($name) [expr {[dict get $params l] + 0.38}]
    select clear
}

proc strip_x {name k} {
    expr {[lindex $::dev($name) 0] + $::margin($name) + 0.15 + $k * $::pitch($name)}
}

# every other strip up to one trunk, starting with strip 0
proc strips_up {name channel even odd} {
    global dev pitch margin
    lassign $dev($name) x0 y0 x1 y1
    set count [expr {round(($x1 - $x0 - 2 * $margin($name) - 0.3) / $pitch($name)) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        drop [strip_x $name $k] [expr {$y1 - 0.44}] $channel [expr {$k % 2 ? $odd : $even}]
    }
}

# the joined gates down to their trunk at x
proc gate_down {name channel net x} {
    drop $x [expr {[lindex $::dev($name) 1] + 0.2}] $channel $net
}

# strapped switches, drops and taps with via arrays

# via arrays along the whole contacted length of one strip, from metal1 up to metal "top"
proc strip_stack {name k top} {
    lassign $::dev($name) x0 y0 x1 y1
    set x [strip_x $name $k]
    rect m1 [expr {$x - 0.15}] [expr {$y0 + 0.44}] [expr {$x + 0.15}] [expr {$y1 - 0.25}]
    for {set level 1} {$level < $top} {incr level} {
        via_area $level [expr {$x - 0.1}] [expr {$y0 + 0.5}] [expr {$x + 0.1}] [expr {$y1 - 0.31}]
    }
}

# a metal1 plate over string heads, with via arrays over all of it up to metal3
proc plate_tap {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    foreach level {1 2} {
        via_area $level [expr {$x0 + 0.08}] [expr {$y0 + 0.06}] [expr {$x1 - 0.08}] [expr {$y1 - 0.06}]
    }
}

# the plate of the joint between a unit's top head and the bottom head of the unit above
proc joint_tap {column row} {
    set x [column_x $column]
    plate_tap [expr {$x + 0.02}] [expr {[head_y $row top] - 0.13}] [expr {$x + 3.98}] [expr {[head_y [expr {$row + 1}] bottom] + 0.13}]
}

# metal1 from a strip to a trunk drawn 2 * half tall, with a via array over the trunk
proc drop_array {x from channel net half} {
    global track
    set y $track($channel,$net)
    rect m1 [expr {$x - 0.16}] [expr {min($from, $y - $half)}] [expr {$x + 0.16}] [expr {max($from, $y + $half)}]
    via_area 1 [expr {$x - 0.1}] [expr {$y - $half + 0.06}] [expr {$x + 0.1}] [expr {$y + $half - 0.06}]
    tap $channel $net $x
}

proc strips_up_array {name channel even odd half} {
    global dev pitch
    lassign $dev($name) x0 y0 x1 y1
    set count [expr {round(($x1 - $x0 - 0.3) / $pitch($name)) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        drop_array [strip_x $name $k] [expr {$y1 - 0.44}] $channel [expr {$k % 2 ? $odd : $even}] $half
    }
}

# a metal3 riser from x0 to x1 down to a trunk 2 * half tall, with via arrays over each metal1
# plate it takes (y0 y1 pairs) and over the trunk
proc riser_tap {x0 x1 y_trunk half plates} {
    set top $y_trunk
    foreach {y0 y1} $plates {
        set top [expr {max($top, $y1)}]
        foreach level {1 2} {
            via_area $level [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]
        }
    }
    rect m3 $x0 [expr {$y_trunk - $half}] $x1 $top
    via_area 2 [expr {$x0 + 0.1}] [expr {$y_trunk - $half + 0.06}] [expr {$x1 - 0.1}] [expr {$y_trunk + $half - 0.06}]
}

# a device from the generator with its bounding box centred on x y
proc centred {type name x y args} {
    box values {*}[snap $x $y $x $y]
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move e [expr {$x - ($x0 + $x1) / 2.0}]
    move n [expr {$y - ($y0 + $y1) / 2.0}]
    select clear
}

# the code inputs tapped off their trunks at x_tap, the trunks and risers drawn, and the pins
# labelled at x_pin
proc code_pins {x_tap x_pin half} {
    global track
    foreach bit {3 2 1 0} {
        tap code trim$bit $x_tap
    }
    trunks
    foreach bit {3 2 1 0} {
        pin trim$bit m2 $x_pin $track(code,trim$bit) $half
    }
}
