source layout/draw.tcl
source layout/draw_strings.tcl
catch {random seed 1}
open_cell rhiba_trim

# resistor array

# columns left to right: D R R R R D Z Z Z Z D R R R R R R D Z Z Z D D R R R R D, four rows.
# Each string keeps its links inside its own columns. The R string crosses the Rz bands on
# metal2 above the array, and comp is the only Rz line below it. The two Rz bands meet only
# through the zseg1 trunk of the switches.
array_start 0 0 7.85
set top [expr {[row_y 4] + $array(height)}]
set bottom_line -1.5
set top_line [expr {$top + 2.0}]
set tie_low {-5.2 -4.2}
set tie_high {46.0 47.0}
set right 146.0

# bias resistor: base1 to base16 in columns 1 to 4, base17 to base37 in columns 11 to 16,
# and base38 with the switched segments in columns 23 to 26, down and up from degen
set names {}
for {set i 1} {$i <= 38} {incr i} {lappend names xr_base$i}
foreach {segment count} {seg3 8 seg2 4 seg1 2 seg0 1} {
    for {set i 1} {$i <= $count} {incr i} {lappend names xr_${segment}_$i}
}
set places {}
foreach {first last} {1 4 11 15 23 26} {
    for {set column $first} {$column <= $last} {incr column} {
        set down [expr {($column - $first) % 2 == 0}]
        foreach row [expr {$down ? {4 3 2 1} : {1 2 3 4}}] {
            lappend places [list $column $row]
        }
    }
    if {$last == 15} {
        lappend places {16 1}
    }
}
set previous ""
foreach name $names place $places {
    lassign $place column row
    unit $name $column $row
    if {$previous ne ""} {
        lassign $previous last_column last_row
        if {$last_column == $column} {
            stack_up $column [expr {min($row, $last_row)}]
        } elseif {$column == $last_column + 1} {
            bridge $last_column $row [expr {$row == 4 ? "top" : "bottom"}]
        } else {
            lead $last_column $last_row top $top_line [expr {[column_x $column] + 2.0}]
            lead $column 4 top $top_line
        }
    }
    set previous $place
}
lead 1 4 top 31.9 -9.0
pin degen m2 -8.5 31.9 0.25

# the foot of the R string onto the dummy column beside it
bridge 26 4 top

# zero resistor, first band: base units up column 6 from comp, the halves, the quarters and
# seg3 beside them, and the seg2 pair in column 8
foreach {name column row} {
    xrz_base1 6 1  xrz_base2 6 2  xrz_base3 6 3  xrz_base4 6 4
    xrz_half1 7 4  xrz_half2 8 4
    xrz_quarter1 7 3  xrz_quarter2 8 3  xrz_quarter3 9 3  xrz_quarter4 9 4
    xrz_seg3_1 7 2  xrz_seg2_1 8 2  xrz_seg2_2 8 1
} {
    unit $name $column $row
}
foreach row {1 2 3} {
    stack_up 6 $row
}
bridge 6 4 top
bridge 7 4 top
bridge 7 4 bottom
stack_up 7 3
stack_up 8 3
stack_up 9 3
bridge 8 3 top
bridge 7 3 bottom
bridge 8 3 bottom
stack_up 7 2
bridge 7 2 bottom
stack_up 8 1

# comp leaves below the array and rises beside its left end
lead 6 1 bottom $bottom_line -3.75 0.25
rect m2 -3.75 [expr {$bottom_line - 0.25}] -3.25 30.35
pin comp m2 -3.5 30.1 0.25

# second band: seg1 in column 18 and seg0 in columns 19 and 20, every column stacked, so
# that zseg0 takes the same heads in all three and zseg1 and out alternate with it
foreach name {xrz_seg1_1 xrz_seg1_2 xrz_seg1_3 xrz_seg1_4} row {1 2 3 4} {
    unit $name 18 $row
}
set k 0
foreach column {19 20} {
    foreach row {1 2 3 4} {
        unit xrz_seg0_[incr k] $column $row
    }
}
foreach column {18 19 20} {
    foreach row {1 2 3} {
        stack_up $column $row
    }
}
foreach {row end} {1 bottom 2 top 4 top} {
    bridge 18 $row $end
    bridge 19 $row $end
}
bridge 19 1 top
bridge 19 3 top

# dummies: the row ends, the shields on both sides of each band, and the spare places in
# the first band and at the end of base37
foreach column {0 5 10 17 21 22 27} {
    dummy_column xr_dummy $column {1 2 3 4} [lindex $tie_low 1] [lindex $tie_high 0]
}
dummy_column xr_dummy 7 1 [lindex $tie_low 1] [head_y 1 top]
dummy_column xr_dummy 9 {1 2} [lindex $tie_low 1] [head_y 2 top]
dummy_column xr_dummy 16 {2 3 4} [head_y 2 bottom] [lindex $tie_high 0]

# substrate ties around the array and between the array and the switches
ptap -6.5 -32.2 -5.5 47.0
ptap 145.0 -32.2 146.0 47.0
ptap -6.5 [lindex $tie_high 0] 146.0 [lindex $tie_high 1]
ptap -6.5 [lindex $tie_low 0] 146.0 [lindex $tie_low 1]
ptap -6.5 -32.2 146.0 -31.2
pin vss m1 -6.0 46.5 0.5

# switches

# both strings' trunks on the same three tracks, Rz over the pmos on the left and R over
# the nmos on the right
set y_tracks {-7.9 -8.6 -9.3}
foreach {channel nets} {
    zero {{zseg3 out} {zseg2 zseg0} zseg1}
    bias {{seg3 seg0} {seg2 vss} seg1}
} {
    foreach y $y_tracks group $nets {
        foreach net $group {
            set track($channel,$net) $y
        }
    }
}

# taps from the strings down to their trunks
foreach {channel net x half heads} {
    zero zseg2 36.0 0.5 {2 bottom}
    zero zseg1 41.0 0.5 {2 top 1 bottom}
    zero zseg3 46.0 0.5 {3 bottom 4 top}
    zero zseg1 91.0 0.5 {1 top 3 top}
    zero zseg0 96.0 0.5 {1 bottom 2 top 4 top}
    zero out 102.0 1.0 {1 top 3 top}
    bias seg3 117.0 0.5 {3 top}
    bias seg2 127.0 0.5 {3 top}
    bias seg1 131.0 0.5 {1 top}
    bias seg0 133.0 0.5 {3 top}
} {
    tap_riser $x $half $track($channel,$net) $heads
    tap $channel $net [expr {$x - $half + 0.25}]
    tap $channel $net [expr {$x + $half - 0.25}]
}

# out continues on metal4 below the array, where the macro takes it up
set y_out -3.5
foreach dx {-0.5 0.5} {
    foreach dy {-0.5 0.5} {
        via 3 [expr {102.0 + $dx}] [expr {$y_out + $dy}]
    }
}
rect m4 100.8 [expr {$y_out - 1.2}] 103.2 [expr {$y_out + 1.2}]
pin out m4 102.0 $y_out 0.5

# string switches, each pmos conducting with bit_b low and each nmos with bit high
set y_switch -15.38
set x 27.0
foreach {name even odd} {
    xmp_sw3 zseg3 zseg2
    xmp_sw2 zseg2 zseg1
    xmp_sw1 zseg0 zseg1
    xmp_sw0 out zseg0
} {
    switch_device $name sg13_lv_pmos $x $y_switch w 5 l 0.13 nf 40
    strips_up $name zero $even $odd
    set x [expr {$x + 21.82}]
}
set x_well [expr {$x + 0.5}]

# the nmos level with the tops of the pmos
set y_top [expr {$y_switch + 5.68}]
foreach {name x w nf even odd} {
    xmn_sw3 117.0 2 1 seg3 seg2
    xmn_sw2 121.0 4 1 seg2 seg1
    xmn_sw1 128.0 4 2 seg1 seg0
    xmn_sw0 135.0 4 4 vss seg0
} {
    switch_device $name sg13_lv_nmos $x [expr {$y_top - $w - 0.55}] w $w l 0.13 nf $nf
    strips_up $name bias $even $odd
}

# the source trunk of sw0 onto the right tie column
tap bias vss 145.5
via 1 145.5 $track(bias,vss)

# n-well of the pmos switches and code buffers, tied along its upper edge
rect nwell -1.5 -15.5 $x_well -5.9
ntap 0.0 -7.3 [expr {$x_well - 1.0}] -6.7
rect nsd -0.5 -7.6 [expr {$x_well - 0.5}] -6.4
rect m1 0.0 -7.4 137.0 -6.6
pin vdd m1 0.5 -7.0 0.4

# code buffers

# lines: bit_b, bit and trim, 0.8 um apart and 0.4 um wide
set k 0
foreach net {bit3_b bit2_b bit1_b bit0_b bit3 bit2 bit1 bit0 trim3 trim2 trim1 trim0} {
    set track(code,$net) [expr {-15.9 - 0.8 * $k}]
    set half_width(code,$net) 0.2
    incr k
}

# trim to bit_b to bit, p above n, gate and drain lines down through the channel
set ypi -13.3
set yni -27.0
set novias {viasrc 0 viadrn 0 viagate 0}
set column 0
foreach bit {3 2 1 0} {
    foreach stage {a b} input [list trim$bit bit${bit}_b] output [list bit${bit}_b bit$bit] {
        set cx [expr {3.0 + 3.2 * $column}]
        incr column
        centred sg13_lv_pmos xmp_inv$bit$stage $cx $ypi w 0.3 l 0.5 nf 1 topc 0 botc 0 {*}$novias
        centred sg13_lv_nmos xmn_inv$bit$stage $cx $yni w 0.3 l 0.13 nf 1 topc 0 botc 0 {*}$novias

        # the generator's gate pads sit 0.16 um from the drain and source pads at this
        # width, so the gate contacts are drawn further out, facing each other
        rect poly [expr {$cx - 0.25}] [expr {$ypi - 0.75}] [expr {$cx + 0.25}] [expr {$ypi - 0.2}]
        rect pc [expr {$cx - 0.08}] [expr {$ypi - 0.68}] [expr {$cx + 0.08}] [expr {$ypi - 0.52}]
        rect m1 [expr {$cx - 0.2}] [expr {$ypi - 0.73}] [expr {$cx + 0.2}] [expr {$ypi - 0.47}]
        rect poly [expr {$cx - 0.065}] [expr {$yni + 0.2}] [expr {$cx + 0.065}] [expr {$yni + 0.5}]
        rect poly [expr {$cx - 0.15}] [expr {$yni + 0.45}] [expr {$cx + 0.15}] [expr {$yni + 0.75}]
        rect pc [expr {$cx - 0.08}] [expr {$yni + 0.52}] [expr {$cx + 0.08}] [expr {$yni + 0.68}]
        rect m1 [expr {$cx - 0.2}] [expr {$yni + 0.47}] [expr {$cx + 0.2}] [expr {$yni + 0.73}]

        # drains jog left and sources jog right, away from the gate pads
        rect m1 [expr {$cx - 1.3}] [expr {$ypi - 0.105}] [expr {$cx - 0.29}] [expr {$ypi + 0.105}]
        rect m1 [expr {$cx - 1.3}] [expr {$yni - 0.105}] [expr {$cx - 0.105}] [expr {$yni + 0.105}]
        rect m1 [expr {$cx - 1.3}] [expr {$yni - 0.105}] [expr {$cx - 0.9}] [expr {$ypi + 0.105}]
        rect m1 [expr {$cx + 0.29}] [expr {$ypi - 0.105}] [expr {$cx + 1.3}] [expr {$ypi + 0.105}]
        rect m1 [expr {$cx + 0.9}] [expr {$ypi - 0.105}] [expr {$cx + 1.3}] -6.6
        rect m1 [expr {$cx + 0.105}] [expr {$yni - 0.105}] [expr {$cx + 1.3}] [expr {$yni + 0.105}]
        rect m1 [expr {$cx + 0.9}] -31.2 [expr {$cx + 1.3}] [expr {$yni + 0.105}]
        rect m1 [expr {$cx - 0.2}] [expr {$yni + 0.47}] [expr {$cx + 0.2}] [expr {$ypi - 0.47}]
        foreach net [list $input $output] x [list $cx [expr {$cx - 1.1}]] {
            via 1 $x $track(code,$net)
            tap code $net $x
        }
    }
}

# switch gates down to the code lines
foreach {name net} {
    xmp_sw3 bit3_b xmp_sw2 bit2_b xmp_sw1 bit1_b xmp_sw0 bit0_b
    xmn_sw3 bit3 xmn_sw2 bit2 xmn_sw1 bit1 xmn_sw0 bit0
} {
    lassign $dev($name) x0 y0 x1 y1
    gate_down $name code $net [expr {($x0 + $x1) / 2.0}]
}
code_pins -8.75 -8.5 0.2

finish rhiba_trim
quit -noprompt
