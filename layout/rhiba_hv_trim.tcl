source layout/draw.tcl
source layout/draw_strings.tcl
catch {random seed 1}
open_cell rhiba_hv_trim

# resistor array

# columns left to right: D R R R R D Z1 Z1 D R R R R D Z3 D Z2 Z2 D R R R R R R D, four rows.
# Each string runs up and down its own columns, so its links stay inside its columns; the
# R string crosses the Rz bands above the array and the Rz string crosses the R bands below
# it. The columns of dummies keep the two strings' bodies and heads apart.
array_start 0 0 12.75
set rows {1 2 3 4}
set top [expr {[row_y 4] + $array(height)}]
set bottom_line -1.5
set top_line [expr {$top + 2.0}]
set tie_low {-3.0 -2.4}
set tie_high [list [expr {$top + 3.2}] [expr {$top + 3.8}]]
set right [expr {[column_x 25] + 4.0}]

# bias resistor, down and up its columns from degen at the top of column 1
set names {}
for {set i 1} {$i <= 38} {incr i} {lappend names xr_base$i}
foreach {segment count} {seg3 8 seg2 4 seg1 2 seg0 1} {
    for {set i 1} {$i <= $count} {incr i} {lappend names xr_${segment}_$i}
}
set columns {1 2 3 4 9 10 11 12 19 20 21 22 23 24}
set previous ""
foreach name $names index [lsearch -all $names *] {
    set k [expr {$index / 4}]
    set column [lindex $columns $k]
    set down [expr {$k % 2 == 0}]
    set row [expr {$down ? 4 - $index % 4 : 1 + $index % 4}]
    unit $name $column $row
    if {$previous ne ""} {
        lassign $previous last_column last_row
        if {$last_column == $column} {
            stack_up $column [expr {min($row, $last_row)}]
        } elseif {$column == $last_column + 1} {
            bridge $last_column $row [expr {$down ? "top" : "bottom"}]
        } else {
            lead $last_column 4 top $top_line [expr {[column_x $column] + 2.0}]
            lead $column 4 top $top_line
        }
    }
    set previous [list $column $row]
}
lead 1 4 top $top_line -1.9
pin degen m2 -1.6 $top_line 0.3

# zero resistor: base units up column 6 and down column 7 from comp
set column 6
set row 1
for {set i 1} {$i <= 8} {incr i} {
    unit xrz_base$i $column $row
    if {$i < 4} {
        stack_up 6 $row
        incr row
    } elseif {$i == 4} {
        bridge 6 4 top
        set column 7
    } elseif {$i < 8} {
        stack_up 7 [incr row -1]
    }
}
lead 6 1 bottom $bottom_line -1.9 0.25
pin comp m2 -1.6 $bottom_line 0.25
lead 7 1 bottom $bottom_line [expr {[column_x 16] + 2.0}] 0.25
lead 16 1 bottom $bottom_line {} 0.25

# then the last base unit, the halves and the switched segments in columns 16 and 17
foreach {name column row} {
    xrz_base9 16 1  xrz_half1 16 2  xrz_half2 17 2  xrz_seg3_1 16 3  xrz_seg3_2 16 4
    xrz_seg2_1 17 4  xrz_seg1_1 17 3  xrz_seg1_2 17 1
} {
    unit $name $column $row
}
stack_up 16 1
bridge 16 2 bottom
bridge 16 2 top
stack_up 16 2
stack_up 16 3
bridge 16 4 top
stack_up 17 3

# the four units of the last segment in parallel in column 14, zseg0 and out alternating
for {set row 1} {$row <= 4} {incr row} {
    unit xrz_seg0_$row 14 $row
    if {$row < 4} {
        stack_up 14 $row
    }
}

# dummies: the row ends, the shields on both sides of each Rz band, and three spare places
# at the end of the R string
foreach column {0 5 8 13 15 18 25} {
    dummy_column xr_dummy $column $rows [lindex $tie_low 1] [lindex $tie_high 0]
}
dummy_column xr_dummy 24 {2 3 4} [head_y 1 top] [lindex $tie_high 0]
stack_up 24 1

# the foot of the R string straight down the end column to the tie row, beside sw0
bridge 24 1 top
rect m1 [expr {[column_x 25] + 0.02}] [lindex $tie_low 0] [expr {[column_x 25] + 3.98}] [expr {[row_y 1] + 0.28}]

# substrate ties around the array
ptap -1.4 [lindex $tie_low 0] [expr {$right + 1.4}] [lindex $tie_low 1]
ptap -1.4 [lindex $tie_high 0] [expr {$right + 1.4}] [lindex $tie_high 1]
ptap -1.4 [lindex $tie_low 0] -0.8 [lindex $tie_high 1]
ptap [expr {$right + 0.8}] [lindex $tie_low 0] [expr {$right + 1.4}] [lindex $tie_high 1]
pin vss m1 [expr {$right + 1.1}] 0.0 0.3

# switches

# trunks of the Rz switches, drawn tall enough for two cuts under each drop
set y -3.75
foreach net {out zseg0 zseg1 zseg2 zseg3} {
    set track(zero,$net) $y
    set half_width(zero,$net) 0.425
    set y [expr {$y - 1.15}]
}

# plates of the Rz nodes: the joints, and the lone heads drawn out into the gaps beside them
proc joint_span {column row} {
    list [expr {[head_y $row top] - 0.13}] [expr {[head_y [expr {$row + 1}] bottom] + 0.13}]
}
set low_plate {-0.9 0.28}
set high_plate [list [expr {[head_y 4 top] - 0.13}] 57.9]
foreach column {14 17} {
    rect m1 [expr {[column_x $column] + 0.02}] -0.9 [expr {[column_x $column] + 3.98}] 0.28
}
foreach column {14 16} {
    rect m1 [expr {[column_x $column] + 0.02}] [lindex $high_plate 0] [expr {[column_x $column] + 3.98}] [lindex $high_plate 1]
}
set x [column_x 17]
rect m1 [expr {$x + 0.02}] 28.6 [expr {$x + 3.98}] [expr {[head_y 3 bottom] + 0.13}]
rect m1 [expr {$x + 0.02}] [expr {[head_y 1 top] - 0.13}] [expr {$x + 3.98}] 14.2

# risers from the Rz nodes down to their trunks, two to a column
foreach {net x0 x1 plates} [list \
    zseg0 70.1 71.7 [concat $low_plate [joint_span 14 2] $high_plate] \
    out 72.0 74.0 [concat [joint_span 14 1] [joint_span 14 3]] \
    zseg3 80.1 81.8 [joint_span 16 2] \
    zseg2 82.1 83.9 $high_plate \
    zseg1 85.1 86.8 [concat $low_plate [joint_span 17 3]] \
    zseg0 87.1 88.9 [list 28.6 [expr {[head_y 3 bottom] + 0.13}] [expr {[head_y 1 top] - 0.13}] 14.2]] {
    riser_tap $x0 $x1 $track(zero,$net) 0.425 $plates
    tap zero $net [expr {$x0 + 0.25}]
    tap zero $net [expr {$x1 - 0.25}]
}

# string switches, each conducting with its gate on bit at vdd
set y_switch -16.0
foreach {name x nf even odd} {
    xmn_zsw0 50.0 24 zseg0 out
    xmn_zsw1 71.5 12 zseg0 zseg1
    xmn_zsw2 83.0 6 zseg2 zseg1
    xmn_zsw3 89.5 3 zseg2 zseg3
} {
    switch_device $name sg13_hv_nmos $x $y_switch w 6.265 l 0.45 nf $nf
    strips_up_array $name zero $even $odd 0.425
}

# Each R switch sits under the column of its upper node, whose metal3 riser comes down over
# it and takes the even strips through via arrays along them. The odd strips go up on metal2
# to a bar that runs to the next node's column, each bar below the one that lands in its own
# column, so that the bars never cross.
foreach {name column w nf next bar_low bar_high} {
    xmn_sw3 20 3.55 1 22 -2.6 -0.8
    xmn_sw2 22 7.1 1 23 -4.6 -3.0
    xmn_sw1 23 7.1 2 24 -6.6 -5.0
    xmn_sw0 24 7.1 4 25 -8.3 -7.0
} {
    set x [expr {[column_x $column] + 2.0 - (0.3 + 0.83 * $nf) / 2.0}]
    switch_device $name sg13_hv_nmos $x $y_switch w $w l 0.45 nf $nf
    lassign $dev($name) x0 y0 x1 y1
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            strip_stack $name $k 3
        } else {
            strip_stack $name $k 2
            set x_strip [strip_x $name $k]
            rect m2 [expr {$x_strip - 0.16}] [expr {$y0 + 0.44}] [expr {$x_strip + 0.16}] [expr {$y1 + 0.1}]
        }
    }
    set x_start [expr {[column_x $column] + 0.1}]
    set x_end [expr {[column_x $next] + 3.9}]
    rect m2 $x_start [expr {$y1 + 0.05}] [expr {$x_start + 3.8}] $bar_high
    rect m2 $x_start $bar_low $x_end $bar_high
    via_area 2 [expr {[column_x $next] + 0.2}] [expr {$bar_low + 0.06}] [expr {$x_end - 0.1}] [expr {$bar_high - 0.06}]
    set foot($column) [expr {$y0 + 0.38}]
}

# node taps: via arrays over the joints and plates, metal3 risers down to the switches, and
# metal2 beside them down to the bar of the same node
foreach {column row} {20 2 22 2 23 2} {
    joint_tap $column $row
}
rect m1 [expr {[column_x 23] + 0.02}] -1.6 [expr {[column_x 24] + 3.98}] [expr {[row_y 1] + 0.28}]
plate_tap [expr {[column_x 24] + 0.02}] -1.6 [expr {[column_x 24] + 3.98}] [expr {[row_y 1] + 0.28}]
plate_tap [expr {[column_x 24] + 0.02}] [expr {[head_y 1 top] - 0.13}] [expr {[column_x 25] + 3.98}] [expr {[head_y 2 bottom] + 0.13}]
foreach {column m3_top m2_bottom} [list \
    20 [expr {[head_y 3 bottom] + 0.13}] -0.2 \
    22 [expr {[head_y 3 bottom] + 0.13}] -0.8 \
    23 [expr {[head_y 3 bottom] + 0.13}] -3.0 \
    24 [expr {[row_y 1] + 0.28}] -5.0 \
    25 [expr {[head_y 2 bottom] + 0.13}] -8.3] {
    set x [column_x $column]
    set m3_bottom [expr {[info exists foot($column)] ? $foot($column) : -8.3}]
    rect m3 [expr {$x + 0.1}] $m3_bottom [expr {$x + 3.9}] $m3_top
    rect m2 [expr {$x + 0.1}] $m2_bottom [expr {$x + 3.9}] $m3_top
}

# seg3's metal2 stops above the seg2 bar, so it rejoins its riser there
via_area 2 [expr {[column_x 20] + 0.2}] -0.14 [expr {[column_x 20] + 3.8}] 1.5

# out continues on metal3 to the lower edge
set y_edge -25.6
rect m3 72.0 $y_edge 74.0 $track(zero,out)
pin out m3 73.0 [expr {$y_edge + 0.5}] 0.5

# code buffers

# trunks under the switches: the code lines, then the buffers' own nets
set y [expr {$y_switch - 0.8}]
foreach net {bit3 bit2 bit1 bit0 inner trim3 trim2 trim1 trim0} {
    set track(code,$net) $y
    set y [expr {$y - 0.7}]
}
foreach bit {3 2 1 0} {
    set track(code,bit${bit}_b) $track(code,inner)
}

# nmos above the code trunks with their sources up to the tie row, pmos below them in a
# well along the lower edge; each column is trim to bit_b (a) or bit_b to bit (b)
set y_nmos -8.0
set y_pmos -23.8
proc inverter {name x input output} {
    global y_nmos y_pmos tie_low y_edge
    foreach type {nmos pmos} y [list $y_nmos $y_pmos] {
        box values {*}[snap $x $y $x $y]
        magic::gencell sg13g2::sg13_hv_$type xm[string index $type 0]_$name w 0.3 l 1 nf 1 viasrc 0 viadrn 0 viagate 0
        select cell xm[string index $type 0]_$name
        lassign [box values] x0 y0 x1 y1
        move e [expr {$x - ($x0 + $x1) / 2.0}]
        move n [expr {$y - ($y0 + $y1) / 2.0}]
        select clear

        # drain and source jog outward, clear of the gate pads
        rect m1 [expr {$x - 1.25}] [expr {$y - 0.1}] [expr {$x - 0.56}] [expr {$y + 0.1}]
        rect m1 [expr {$x + 0.56}] [expr {$y - 0.1}] [expr {$x + 1.25}] [expr {$y + 0.1}]
    }
    set y_rail [expr {$y_edge + 0.3}]
    rect m1 [expr {$x + 0.99}] [expr {$y_nmos - 0.1}] [expr {$x + 1.25}] [lindex $tie_low 0]
    rect m1 [expr {$x + 0.99}] $y_rail [expr {$x + 1.25}] [expr {$y_pmos + 0.1}]
    rect m1 [expr {$x - 1.25}] [expr {$y_pmos - 0.1}] [expr {$x - 0.99}] [expr {$y_nmos + 0.1}]
    rect m1 [expr {$x - 0.13}] [expr {$y_pmos + 0.29}] [expr {$x + 0.13}] [expr {$y_nmos - 0.29}]
    drop $x [expr {$y_nmos - 0.37}] code $input
    drop [expr {$x - 1.12}] [expr {$y_nmos}] code $output
}
set x 2.5
foreach bit {3 2 1 0} {
    inverter inv${bit}b $x bit${bit}_b bit$bit
    inverter inv${bit}a [expr {$x + 3.0}] trim$bit bit${bit}_b
    set x [expr {$x + 6.0}]
}
rect nwell -1.4 [expr {$y_edge - 0.6}] [expr {$x - 0.5}] [expr {$y_pmos + 1.4}]
ntap -0.6 $y_edge [expr {$x - 1.1}] [expr {$y_edge + 0.6}]
pin vdd m1 0.0 [expr {$y_edge + 0.3}] 0.3
ptap [expr {$x + 1.0}] $y_edge [expr {$right + 1.4}] [expr {$y_edge + 0.6}]
ptap [expr {$right + 0.8}] $y_edge [expr {$right + 1.4}] [lindex $tie_low 1]

# switch gates down to the code lines
foreach {name bit} {
    xmn_zsw0 0 xmn_zsw1 1 xmn_zsw2 2 xmn_zsw3 3 xmn_sw3 3 xmn_sw2 2 xmn_sw1 1 xmn_sw0 0
} {
    lassign $dev($name) x0 y0 x1 y1
    gate_down $name code bit$bit [expr {($x0 + $x1) / 2.0}]
}
code_pins -1.9 -1.6 0.15

finish rhiba_hv_trim
quit -noprompt
