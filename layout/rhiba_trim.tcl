# run from the project root; Magic writes rppd without EXTBlock, which
# layout/extblock.py then adds to build/gds/rhiba_trim.gds

file mkdir build/mag/rhiba_trim build/gds
cd build/mag/rhiba_trim
foreach old [glob -nocomplain *.mag] {file delete $old}
load rhiba_trim -silent
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias are drawn 0.06 inside the overlap so that both metals enclose the cuts
proc via {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

proc tie {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

# each device is generated away from the layout and then moved into place
proc device {type name cx cy args} {
    box values -1000um -1000um -1000um -1000um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    set dy [expr {$cy - ($y1 + $y2) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# resistor array
# unit slot p has its left edge at 5p; slots 0 and 27 are dummies
set pitch 5.0
set rppd {w 4 l 7.85 bar 0 guard 0 vias 0}
set top(R) {9.3 10.3}
set top(Z) {10.9 12.3}
set bottom(R) {-1.6 -0.6}
set bottom(Z) {-3.6 -2.2}

# units in string order: name, node toward degen or comp, node toward vss or out
set units(R) {}
set previous degen
for {set i 1} {$i <= 38} {incr i} {
    set node [expr {$i == 38 ? "seg3" : "base$i"}]
    lappend units(R) [list xr_base$i $previous $node]
    set previous $node
}
foreach {segment count next} {seg3 8 seg2 seg2 4 seg1 seg1 2 seg0 seg0 1 vss} {
    for {set i 1} {$i <= $count} {incr i} {
        set node [expr {$i == $count ? $next : "${segment}_$i"}]
        lappend units(R) [list xr_${segment}_$i $previous $node]
        set previous $node
    }
}
set units(Z) {}
foreach {group count from to} {
    base1 1 comp zbase1  base2 1 zbase1 zbase2  base3 1 zbase2 zbase3  base4 1 zbase3 zbase4
    half 2 zbase4 zbase5  quarter 4 zbase5 zseg3  seg3 1 zseg3 zseg2  seg2 2 zseg2 zseg1
    seg1 4 zseg1 zseg0  seg0 8 zseg0 out
} {
    for {set i 1} {$i <= $count} {incr i} {
        set name [expr {[string match base* $group] ? "xrz_$group" : "xrz_${group}_$i"}]
        lappend units(Z) [list $name $from $to]
    }
}

# rows: base y, direction, Rz slots, first R and Rz unit, side of the first nodes
# every row starts at the link from the row above, so Rz groups never split
set rows {
    {33.0  1 {1 3 6 9 11 14 16 19 22 24} 0 0 bottom}
    {16.5 -1 {1 5 9 12 16 20 24} 16 10 top}
    {0.0   1 {1 4 8 11 14 17 21 24} 35 17 top}
}

proc other {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

set row 0
foreach spec $rows {
    lassign $spec yb direction zslots firstR firstZ firstside
    incr row
    set slots(Z) {}
    set slots(R) {}
    for {set a 0} {$a < 26} {incr a} {
        lappend slots([expr {$a in $zslots ? "Z" : "R"}]) [expr {$a + 1}]
    }
    foreach string {R Z} {
        if {$direction < 0} {set slots($string) [lreverse $slots($string)]}
        set first [expr {$string eq "R" ? $firstR : $firstZ}]
        set count [llength $slots($string)]
        set side [dict create [lindex $units($string) $first 1] $firstside]
        foreach p $slots($string) unit [lrange $units($string) $first [expr {$first + $count - 1}]] {
            lassign $unit name from to
            set x [expr {$p * $pitch}]
            device rppd $name [expr {$x + 2.0}] [expr {$yb + 4.355}] {*}$rppd
            set fromside [dict get $side $from]
            dict set side $to [other $fromside]
            foreach node [list $from $to] end [list $fromside [other $fromside]] {
                if {$end eq "top"} {
                    lassign $top($string) lo hi
                    set lo [expr {$yb + $lo}]
                    set hi [expr {$yb + $hi}]
                    rect metal1 [expr {$x + 1}] [expr {$yb + 8.48}] [expr {$x + 3}] $hi
                } else {
                    lassign $bottom($string) lo hi
                    set lo [expr {$yb + $lo}]
                    set hi [expr {$yb + $hi}]
                    rect metal1 [expr {$x + 1}] $lo [expr {$x + 3}] [expr {$yb + 0.23}]
                }
                via via1 [expr {$x + 1}] $lo [expr {$x + 3}] $hi
                set key $row,$node
                if {[info exists track($key)]} {
                    lassign $track($key) s l h x1 x2
                    set track($key) [list $s $l $h [expr {min($x1, $x + 1)}] [expr {max($x2, $x + 3)}]]
                } else {
                    set track($key) [list $string $lo $hi [expr {$x + 1}] [expr {$x + 3}]]
                }
            }
        }
    }

    # dummies, shorted and tied to the ring
    foreach p {0 27} ring {-5.5 145.0} {
        set x [expr {$p * $pitch}]
        device rppd xr_dummy_${row}_$p [expr {$x + 2.0}] [expr {$yb + 4.355}] {*}$rppd
        rect metal1 [expr {$x + 1.5}] [expr {$yb + 0.07}] [expr {$x + 2.5}] [expr {$yb + 8.64}]
        rect metal1 [expr {min($ring, $x + 2)}] [expr {$yb + 4.0}] [expr {max($ring, $x + 2)}] [expr {$yb + 5.0}]
    }
}

# links between rows, at the row ends
# row 1 to 2 on the right, row 2 to 3 on the left
set links {
    R 2,base16 1,base16 140.0 141.4
    Z 2,zseg3 1,zseg3 142.0 143.4
    R 3,base35 2,base35 -2.4 -1.0
    Z 3,zseg0 2,zseg0 -4.4 -3.0
}
foreach {string lower upper x1 x2} $links {
    lassign $track($lower) s lowlo lowhi a b
    set track($lower) [list $s $lowlo $lowhi [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    lassign $track($upper) s uplo uphi a b
    set track($upper) [list $s $uplo $uphi [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    rect metal3 $x1 $lowlo $x2 $uphi
    via via2 $x1 $lowlo $x2 $lowhi
    via via2 $x1 $uplo $x2 $uphi
}

# port ends and the R string's foot on the ring
lassign $track(1,degen) s lo hi a b
set track(1,degen) [list $s $lo $hi -9.0 $b]
lassign $track(1,comp) s lo hi a b
set track(1,comp) [list $s $lo $hi -9.0 $b]
lassign $track(3,vss) s lo hi a b
set track(3,vss) [list $s $lo $hi $a 146.0]
via via1 145.0 $lo 146.0 $hi

foreach key [array names track] {
    lassign $track($key) string lo hi x1 x2
    rect metal2 $x1 $lo $x2 $hi
}
lassign $track(1,degen) s lo hi
pin degen metal2 -9.0 $lo -8.0 $hi
lassign $track(1,comp) s lo hi
pin comp metal2 -9.0 $lo -8.0 $hi

# substrate ring, with a bar between the array and the switches
tie -6.5 -32.2 -5.5 47.0
tie 145.0 -32.2 146.0 47.0
tie -6.5 46.0 146.0 47.0
tie -6.5 -5.2 146.0 -4.2
tie -6.5 -32.2 146.0 -31.2
pin vss metal1 -6.5 46.0 -5.5 47.0

# n-well and its tie
rect nwell -1.5 -15.0 139.0 -5.9
rect nsd -0.5 -7.6 137.5 -6.4
rect nsc 0.0 -7.3 137.0 -6.7
rect metal1 0.0 -7.4 137.0 -6.6
pin vdd metal1 0.0 -7.4 1.0 -6.6

# Rz switches, 40 fingers each, drains on the upper rail and sources on the lower
set yp -11.5
set pmos {w 5 l 0.13 nf 40 conn_gates 1}
set upper {-11.3 -9.3}
set lower {-13.7 -11.7}
foreach name {xmp_sw0 xmp_sw1 xmp_sw2 xmp_sw3} left {45.7 68.02 90.34 112.66} {
    device sg13_lv_pmos $name [expr {$left + 10.66}] $yp {*}$pmos
    for {set k 0} {$k <= 40} {incr k} {
        set sx [expr {$left + 0.46 + 0.51 * $k}]
        lassign [expr {$k % 2 ? $lower : $upper}] lo hi
        rect via2 [expr {$sx - 0.1}] [expr {$lo + 0.06}] [expr {$sx + 0.1}] [expr {$hi - 0.06}]
    }
}
foreach {x1 x2 rail} {
    45.7 67.02 upper  68.02 111.66 upper  112.66 133.98 upper
    45.7 89.34 lower  90.34 133.98 lower
} {
    lassign [set $rail] lo hi
    rect metal3 $x1 $lo $x2 $hi
}

# R switches, on rails of their own
set yn -28.0
set nupper {-27.88 -27.18}
set nlower {-28.82 -28.12}
foreach {name cx params} {
    xmn_sw3 40.4 {w 2 l 0.13 nf 1 viagate 0}
    xmn_sw2 94.4 {w 4 l 0.13 nf 1 viagate 0}
    xmn_sw1 118.66 {w 4 l 0.13 nf 2 conn_gates 1 viagate 0}
    xmn_sw0 135.17 {w 4 l 0.13 nf 4 conn_gates 1 viagate 0}
} {
    device sg13_lv_nmos $name $cx $yn {*}$params
    set nf [dict get $params nf]
    # single-finger bottom gate pads are unused and grown to the minimum area
    if {$nf == 1} {
        set pad [expr {$yn - [dict get $params w] / 2.0 - 0.115}]
        rect metal1 [expr {$cx - 0.215}] [expr {$pad - 0.3}] [expr {$cx + 0.215}] $pad
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + 0.51 * ($k - $nf / 2.0)}]
        lassign [expr {$k % 2 ? $nlower : $nupper}] lo hi
        rect via2 [expr {$sx - 0.1}] [expr {$lo + 0.05}] [expr {$sx + 0.1}] [expr {$hi - 0.05}]
    }
}
foreach {x1 x2 rail} {
    25.5 41.1 nupper  93.7 119.6 nupper  133.7 146.0 nupper
    39.7 95.1 nlower  117.7 136.6 nlower
} {
    lassign [set $rail] lo hi
    rect metal3 $x1 $lo $x2 $hi
}
# sw0 source rail to the ring
rect metal2 145.0 -27.88 146.0 -27.18
via {via1 via2} 145.0 -27.88 146.0 -27.18

# taps from the strings down to the switch rails, on metal4
foreach {key x lo hi} {
    3,seg3 27.0 -27.88 -27.18
    3,seg2 84.5 -28.82 -28.12
    3,seg1 112.0 -27.88 -27.18
    3,seg0 127.0 -28.82 -28.12
    3,out 52.0 -11.3 -9.3
    3,zseg0 62.0 -13.7 -11.7
    2,zseg1 72.0 -11.3 -9.3
    2,zseg2 97.0 -13.7 -11.7
    2,zseg3 132.0 -11.3 -9.3
} {
    lassign $track($key) string tlo thi
    set x1 [expr {$x - 1.0}]
    set x2 [expr {$x + 1.0}]
    rect metal3 $x1 $tlo $x2 $thi
    via {via2 via3} $x1 $tlo $x2 $thi
    rect metal4 $x1 $lo $x2 $thi
    via via3 $x1 $lo $x2 $hi
}
pin out metal4 51.0 -4.0 53.0 -3.0

# code buffers: trim to bit_b to bit, p above n, gate and drain lines down through the channel
set ypi -13.3
set yni -27.0
set lines {bit3_b bit2_b bit1_b bit0_b bit3 bit2 bit1 bit0 trim3 trim2 trim1 trim0}
proc line {net} {
    set k [lsearch $::lines $net]
    set hi [expr {-15.7 - 0.8 * $k}]
    return [list [expr {$hi - 0.4}] $hi]
}
set reach [dict create]
proc reach {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] a b
        dict set reach $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}
proc contact {net x} {
    lassign [line $net] lo hi
    via via1 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
    reach $net [expr {$x - 0.2}]
    reach $net [expr {$x + 0.2}]
}

set novias {viasrc 0 viadrn 0 viagate 0}
set column 0
foreach bit {3 2 1 0} {
    foreach stage {a b} input [list trim$bit bit${bit}_b] output [list bit${bit}_b bit$bit] {
        set cx [expr {3.0 + 3.2 * $column}]
        incr column
        device sg13_lv_pmos xmp_inv$bit$stage $cx $ypi w 0.3 l 0.5 nf 1 topc 0 botc 0 {*}$novias
        device sg13_lv_nmos xmn_inv$bit$stage $cx $yni w 0.3 l 0.13 nf 1 topc 0 botc 0 {*}$novias
        # the generator's gate pads sit 0.16 from the drain and source pads at this width,
        # so the gate contacts are drawn further out, facing each other
        rect poly [expr {$cx - 0.25}] [expr {$ypi - 0.75}] [expr {$cx + 0.25}] [expr {$ypi - 0.2}]
        rect pc [expr {$cx - 0.08}] [expr {$ypi - 0.68}] [expr {$cx + 0.08}] [expr {$ypi - 0.52}]
        rect metal1 [expr {$cx - 0.2}] [expr {$ypi - 0.73}] [expr {$cx + 0.2}] [expr {$ypi - 0.47}]
        rect poly [expr {$cx - 0.065}] [expr {$yni + 0.2}] [expr {$cx + 0.065}] [expr {$yni + 0.5}]
        rect poly [expr {$cx - 0.15}] [expr {$yni + 0.45}] [expr {$cx + 0.15}] [expr {$yni + 0.75}]
        rect pc [expr {$cx - 0.08}] [expr {$yni + 0.52}] [expr {$cx + 0.08}] [expr {$yni + 0.68}]
        rect metal1 [expr {$cx - 0.2}] [expr {$yni + 0.47}] [expr {$cx + 0.2}] [expr {$yni + 0.73}]
        # drains jog left, sources jog right, away from the gate pads
        rect metal1 [expr {$cx - 1.3}] [expr {$ypi - 0.105}] [expr {$cx - 0.29}] [expr {$ypi + 0.105}]
        rect metal1 [expr {$cx - 1.3}] [expr {$yni - 0.105}] [expr {$cx - 0.105}] [expr {$yni + 0.105}]
        rect metal1 [expr {$cx - 1.3}] [expr {$yni - 0.105}] [expr {$cx - 0.9}] [expr {$ypi + 0.105}]
        rect metal1 [expr {$cx + 0.29}] [expr {$ypi - 0.105}] [expr {$cx + 1.3}] [expr {$ypi + 0.105}]
        rect metal1 [expr {$cx + 0.9}] [expr {$ypi - 0.105}] [expr {$cx + 1.3}] -6.6
        rect metal1 [expr {$cx + 0.105}] [expr {$yni - 0.105}] [expr {$cx + 1.3}] [expr {$yni + 0.105}]
        rect metal1 [expr {$cx + 0.9}] -31.2 [expr {$cx + 1.3}] [expr {$yni + 0.105}]
        rect metal1 [expr {$cx - 0.2}] [expr {$yni + 0.47}] [expr {$cx + 0.2}] [expr {$ypi - 0.47}]
        contact $input $cx
        contact $output [expr {$cx - 1.1}]
    }
}

# switch gates
foreach {name cx gate} {
    xmp_sw0 56.36 -14.12  xmp_sw1 78.68 -14.12  xmp_sw2 101.0 -14.12  xmp_sw3 123.32 -14.12
} {
    set bit [string index $name end]
    lassign [line bit${bit}_b] lo hi
    rect metal1 [expr {$cx - 0.2}] $lo [expr {$cx + 0.2}] $gate
    contact bit${bit}_b $cx
}
foreach {name cx gate} {
    xmn_sw3 40.4 -26.885  xmn_sw2 94.4 -25.885  xmn_sw1 118.66 -25.885  xmn_sw0 135.17 -25.885
} {
    set bit [string index $name end]
    lassign [line bit$bit] lo hi
    rect metal1 [expr {$cx - 0.2}] $gate [expr {$cx + 0.2}] $hi
    contact bit$bit $cx
}

foreach bit {3 2 1 0} {
    reach trim$bit -9.0
}
dict for {net span} $reach {
    lassign [line $net] lo hi
    lassign $span x1 x2
    rect metal2 $x1 $lo $x2 $hi
}
foreach bit {3 2 1 0} {
    lassign [line trim$bit] lo hi
    pin trim$bit metal2 -9.0 $lo -8.0 $hi
}

select top cell
puts "rhiba_trim bbox [box values]"
writeall force
gds write ../../gds/rhiba_trim.gds
quit -noprompt
