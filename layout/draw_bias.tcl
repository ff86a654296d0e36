# devices are generated without vias, because the generator's metal2 stubs break M2.d,
# M2.b and V1.b on the small devices, so every terminal is on metal1
proc device {name type x y args} {
    global dev
    box values {*}[snap $x $y $x $y]
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    # a pmos cell's boundary is its n-well, which encloses the thick-oxide device twice as far,
    # so its box is pulled in to where a thin-oxide one would be
    set inset_x 0.0
    set inset_y 0.0
    if {[string match *lv_pmos $type]} {
        set inset_x 0.31
    } elseif {[string match *hv_pmos $type]} {
        set inset_x 0.62
        set inset_y 0.31
    }
    set dev($name) [list [expr {$x0 + $inset_x}] [expr {$y0 + $inset_y}] \
        [expr {$x1 - $inset_x}] [expr {$y1 - $inset_y}]]
    select clear
}

# height of a generated device
proc height {type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type probe {*}$args viasrc 0 viadrn 0 viagate 0
    select cell probe
    lassign [box values] x0 y0 x1 y1
    delete
    return [expr {$y1 - $y0}]
}

# terminal strips, left to right D S, or D M D2 on two fingers
proc term_x {name term} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    switch $term {
        D {return [expr {$x0 + 0.15}]}
        S - D2 {return [expr {$x1 - 0.15}]}
        M {return [expr {($x0 + $x1) / 2.0}]}
        G {return [expr {($x0 + $x1) / 2.0}]}
    }
}

proc channel {name base nets} {
    global track cursor
    set y [expr {$base + 0.8}]
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + 0.7}]
    }
    set cursor [expr {$y - 0.7 + 0.75}]
}

# metal1 from a terminal to its trunk, with the via on the trunk
proc wire {name term channel net} {
    global dev track
    lassign $dev($name) x0 y0 x1 y1
    set y $track($channel,$net)
    if {$term eq "G"} {
        set from [expr {$y > $y1 ? $y1 - 0.2 : $y0 + 0.2}]
    } else {
        set from [expr {$y < $y0 ? $y1 - 0.44 : $y0 + 0.44}]
    }
    drop [term_x $name $term] $from $channel $net
}

# metal1 from a terminal straight onto a tap strip
proc rail {name term y} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    set x [term_x $name $term]
    set from [expr {$y < $y0 ? $y1 - 0.44 : $y0 + 0.44}]
    rect m1 [expr {$x - 0.13}] [expr {min($from, $y)}] [expr {$x + 0.13}] [expr {max($from, $y)}]
}

# both gate pads of a two-finger device joined over the top
proc join_gates {name} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    rect m1 [expr {$x0 + 0.36}] [expr {$y1 - 0.23}] [expr {$x1 - 0.36}] [expr {$y1 - 0.07}]
}

# a dummy has gate, drain and source joined at its gate side and run out to the ring
proc dummy {name side ring} {
    strap $name [expr {$side eq "top"}] $ring
}

# the substrate ring's top side at y and its two columns up from the bottom edge
proc tie_ring {width y} {
    ptap 0 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    ptap 0 0 0.6 [expr {$y + 0.3}]
    ptap [expr {$width - 0.6}] 0 $width [expr {$y + 0.3}]
}
