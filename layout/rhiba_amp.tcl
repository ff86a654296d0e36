source layout/draw.tcl
source layout/draw_amp.tcl
open_cell rhiba_amp

# floorplan

set x_row 10.0
set nmos_gap 1.0
set pmos_gap 0.8

# metal3 risers in the left margin, one a net
set column 1.5
foreach net {pd_b cascode replica sink tail sense inp mirror stage1 out} {
    set riser($net) $column
    set column [expr {$column + 0.8}]
}

set foot {w 2 l 0.13 nf 1}
set unit {w 2 l 1 nf 1}
set lower {w 4 l 2 nf 2}
set upper {w 8 l 0.5 nf 4}
set load {w 7.5 l 1 nf 4}
set output {w 7.5 l 1 nf 48}
set pdummy {w 7.5 l 1 nf 1}

set y_ptap_bottom 0.3
set top [channel chan_0 0.6 {pd_b}]

# feet of two fingers, each centred under a foot strip of the units above, gates contacted below
set x_unit5 [expr {$x_row + 1.68 + $nmos_gap}]
set x_unit7 [expr {$x_unit5 + 5.82 + $nmos_gap}]
set x_unit11 [expr {$x_unit7 + 33.42 + $nmos_gap}]
set x_right_unit [expr {$x_unit11 + 1.68 + $nmos_gap}]
set y_feet $top
set feet {}
foreach {group x count} [list 5 $x_unit5 2 7 $x_unit7 12] {
    for {set i 0} {$i < $count} {incr i} {
        set k [expr {2 * $i + 1}]
        set name xf${group}_$i
        device $name sg13_lv_nmos [expr {$x + 0.15 + $k * 1.38 - 0.66}] $y_feet down w 2 l 0.13 nf 2
        lappend feet $name $group xm$group $k
    }
}
device xf11 sg13_lv_nmos [expr {$x_unit11 + 0.15 - 0.66}] $y_feet down {*}$foot
lappend feet xf11 11 xm11 0
device xdummy_foot1 sg13_lv_nmos $x_row $y_feet down {*}$foot
device xdummy_foot2 sg13_lv_nmos $x_right_unit $y_feet down {*}$foot
set top [lindex $dev(xf11) 3]

set top [channel chan_1 $top {vss foot5 foot7 foot11 tail sink replica}]

# nbias units, gates contacted above
set y_units $top
device xdummy_unit1 sg13_lv_nmos $x_row $y_units up {*}$unit
device xm5 sg13_lv_nmos $x_unit5 $y_units up w 2 l 1 nf 4
device xm7 sg13_lv_nmos $x_unit7 $y_units up w 2 l 1 nf 24
device xm11 sg13_lv_nmos $x_unit11 $y_units up {*}$unit
device xdummy_unit2 sg13_lv_nmos $x_right_unit $y_units up {*}$unit
set top [lindex $dev(xm7) 3]

set top [channel chan_2 $top {nbias replica cascode}]

# cascode and its bias device, gates contacted below
set top [row $top down $nmos_gap [list xm8 sg13_lv_nmos {w 5 l 0.5 nf 8} xm10 sg13_lv_nmos {w 0.7 l 0.5 nf 1}]]

set top [channel chan_3 $top {sink out replica cascode}]

# substrate tie between the cascode and the pair
set y_ptap_middle [expr {$top + 0.5}]
set top [expr {$y_ptap_middle + 0.3}]

set top [channel chan_4 $top {sense inp}]

# input pair: lower halves D A B B A D with gates below, upper halves on the same columns
set pair_pitch 6.2
set y_lower $top
set i 0
foreach name {xdummy_lower1 xm1a xm2a xm2b xm1b xdummy_lower2} {
    device $name sg13_lv_nmos [expr {$x_row + $i * $pair_pitch}] $y_lower down {*}$lower
    incr i
}
set top [lindex $dev(xm1a) 3]

set top [channel chan_5 $top {tail mid1 mid2 mirror stage1}]

set y_upper $top
set i 0
foreach name {xdummy_upper1 xm1c xm2c xm2d xm1d xdummy_upper2} {
    device $name sg13_lv_nmos [expr {$x_row + 0.62 + $i * $pair_pitch}] $y_upper up {*}$upper
    incr i
}
set top [lindex $dev(xm1c) 3]

set top [channel chan_6 $top {sense inp}]

# substrate tie, top side, under the n-well
set y_ptap_top [expr {$top + 0.5}]

# n-well with tap strips below, between and above the pmos rows
set y_well [expr {$y_ptap_top + 1.5}]
set y_ntap_a [expr {$y_well + 0.8}]
set top [channel chan_a [expr {$y_ntap_a + 0.3}] {mirror stage1 cascode}]

# mirror load A B B A with dummies, then the cascode bias and the clamps, gates contacted above
set top [row $top up $pmos_gap [list \
    xdummy_load1 sg13_lv_pmos $pdummy \
    xm3a sg13_lv_pmos $load \
    xm4a sg13_lv_pmos $load \
    xm4b sg13_lv_pmos $load \
    xm3b sg13_lv_pmos $load \
    xdummy_load2 sg13_lv_pmos $pdummy \
    - 1.0 - \
    xm9 sg13_lv_pmos {w 7.5 l 1 nf 1} \
    xmc2 sg13_lv_pmos {w 0.5 l 0.13 nf 1} \
    xmc1 sg13_lv_pmos {w 0.5 l 0.13 nf 1}]]

set top [channel chan_b $top {mirror pd_b stage1}]

# output stage, 24 units of four fingers in two rows, sources on the tap strip between them
set top [row $top down $pmos_gap [list \
    xdummy_output1 sg13_lv_pmos $pdummy \
    xm6a sg13_lv_pmos $output \
    xdummy_output2 sg13_lv_pmos $pdummy]]
set top [channel chan_c $top {out}]
set y_ntap_b [expr {$top + 0.3}]
set top [channel chan_d [expr {$y_ntap_b + 0.3}] {out}]
set top [row $top up $pmos_gap [list \
    xdummy_output3 sg13_lv_pmos $pdummy \
    xm6b sg13_lv_pmos $output \
    xdummy_output4 sg13_lv_pmos $pdummy]]
set top [channel chan_e $top {stage1}]
set y_ntap_c [expr {$top + 0.5}]
set y_well_top [expr {$y_ntap_c + 0.8}]

set width [expr {[lindex $dev(xdummy_output2) 2] + 0.31 + 2.0}]
set ring_left 0.3
set ring_right [expr {$width - 0.3}]

# substrate ring
ptap 0 0 $width 0.6
ptap 0 [expr {$y_ptap_middle - 0.3}] $width [expr {$y_ptap_middle + 0.3}]
ptap 0 [expr {$y_ptap_top - 0.3}] $width [expr {$y_ptap_top + 0.3}]
ptap 0 0 0.6 [expr {$y_ptap_top + 0.3}]
ptap [expr {$width - 0.6}] 0 $width [expr {$y_ptap_top + 0.3}]

# n-well and its tap ring
rect nwell 0 $y_well $width $y_well_top
foreach y [list $y_ntap_a $y_ntap_b $y_ntap_c] {
    ntap 0.5 [expr {$y - 0.3}] [expr {$width - 0.5}] [expr {$y + 0.3}]
}
ntap 0.5 [expr {$y_ntap_a - 0.3}] 1.1 [expr {$y_ntap_c + 0.3}]
ntap [expr {$width - 1.1}] [expr {$y_ntap_a - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_c + 0.3}]

# wiring: feet and units

# metal1 straight from a foot's middle strip to the unit strip above it, with a via on the trunk
proc link {foot unit k channel net} {
    global dev track
    set x [strip $unit $k]
    set y $track($channel,$net)
    rect m1 [expr {$x - 0.13}] [expr {[lindex $dev($foot) 1] + 0.44}] [expr {$x + 0.13}] [expr {[lindex $dev($unit) 3] - 0.44}]
    via 1 $x $y
    tap $channel $net $x
}

foreach {name group unit k} $feet {
    wire $name 0 chan_1 vss
    if {$group != 11} {
        wire $name 2 chan_1 vss
    }
    link $name $unit $k chan_1 foot$group
    gate $name chan_0 pd_b
}
wires xm5 chan_1 tail ""
wires xm7 chan_1 sink ""
wire xm11 1 chan_1 replica
gate xm5 chan_2 nbias
gate xm7 chan_2 nbias
gate xm11 chan_2 replica
dummy xdummy_foot1 down $ring_left
dummy xdummy_foot2 down $ring_right
dummy xdummy_unit1 up $ring_left
dummy xdummy_unit2 up $ring_right

# the ground trunk ends on both columns of the ring
foreach x [list $ring_left $ring_right] {
    tap chan_1 vss $x
    via 1 $x $track(chan_1,vss)
}

# wiring: cascode

wires xm8 chan_3 out sink
gate xm8 chan_2 cascode
wire xm10 0 chan_3 cascode
wire xm10 1 chan_3 replica
gate xm10 chan_2 cascode

# wiring: input pair

foreach {name net} {xm1a mid1 xm1b mid1 xm2a mid2 xm2b mid2} {
    wires $name chan_5 $net tail
}
foreach {name net drain} {xm1c mid1 mirror xm1d mid1 mirror xm2c mid2 stage1 xm2d mid2 stage1} {
    wires $name chan_5 $drain $net
}
foreach name {xm1a xm1b} {gate $name chan_4 sense}
foreach name {xm2a xm2b} {gate $name chan_4 inp}
foreach name {xm1c xm1d} {gate $name chan_6 sense}
foreach name {xm2c xm2d} {gate $name chan_6 inp}
dummy xdummy_lower1 down $ring_left
dummy xdummy_lower2 down $ring_right
dummy xdummy_upper1 up $ring_left
dummy xdummy_upper2 up $ring_right

# wiring: mirror load, cascode bias and clamps

foreach name {xm3a xm3b} {
    wires $name chan_a "" mirror
    rails $name $y_ntap_a
    gate $name chan_b mirror
}
foreach name {xm4a xm4b} {
    wires $name chan_a "" stage1
    rails $name $y_ntap_a
    gate $name chan_b mirror
}
foreach {name net} {xm9 cascode xmc2 mirror xmc1 stage1} {
    rail $name 0 $y_ntap_a
    wire $name 1 chan_a $net
}
gate xm9 chan_b mirror
gate xmc2 chan_b pd_b
gate xmc1 chan_b pd_b
dummy xdummy_load1 up "" $y_ntap_a
dummy xdummy_load2 up "" $y_ntap_a

# wiring: output stage

set x_gate [expr {[lindex $dev(xm6a) 0] + 0.84}]
wires xm6a chan_c "" out
rails xm6a $y_ntap_b
gate xm6a chan_b stage1 $x_gate
wires xm6b chan_d "" out
rails xm6b $y_ntap_b
gate xm6b chan_e stage1 $x_gate
dummy xdummy_output1 down "" $y_ntap_b
dummy xdummy_output2 down "" $y_ntap_b
dummy xdummy_output3 up "" $y_ntap_b
dummy xdummy_output4 up "" $y_ntap_b

# miller capacitor, 2 x 2 units over the substrate above the n-well

set cap_pitch 26.0
set x_cap [expr {$x_row + 2.0}]
set y_cap [expr {$y_well_top + 4.0}]
foreach {name i j} {xcc1 0 0 xcc2 1 0 xcc3 0 1 xcc4 1 1} {
    set x [expr {$x_cap + $i * $cap_pitch}]
    set y [expr {$y_cap + $j * $cap_pitch}]
    box values {*}[snap $x $y $x $y]
    magic::gencell sg13g2::cap_cmim $name w 23.1 l 23.1
    set cap($name) [list [expr {$x_cap + $i * $cap_pitch + 12.15}] [expr {$y_cap + $j * $cap_pitch + 12.15}]]
}
set cap_right [expr {$x_cap + $cap_pitch + 24.3}]
set cap_top [expr {$y_cap + $cap_pitch + 24.3}]

# bottom plates (comp) joined in metal5 across the gaps, top plates (stage1) by topmetal1 bars
rect m5 $x_cap $y_cap $cap_right $cap_top
lassign $cap(xcc1) cx0 cy0
lassign $cap(xcc4) cx1 cy1
rect m6 [expr {$cx0 - 1.0}] [expr {$cy0 - 1.0}] [expr {$cx1 + 1.0}] [expr {$cy0 + 1.0}]
rect m6 [expr {$cx0 - 1.0}] [expr {$cy1 - 1.0}] [expr {$cx1 + 1.0}] [expr {$cy1 + 1.0}]
rect m6 [expr {$cx0 - 1.0}] [expr {$cy0 - 1.0}] [expr {$cx0 + 1.0}] [expr {$cy1 + 1.0}]
rect m6 [expr {$cx1 - 1.0}] [expr {$cy0 - 1.0}] [expr {$cx1 + 1.0}] [expr {$cy1 + 1.0}]

# stage1 climbs from its riser to topmetal1 beside the array, clear of the bottom plates
set x_stack $riser(stage1)
set y_stack [expr {$y_cap - 2.5}]
via 3 $x_stack $y_stack 0.5
via 4 $x_stack $y_stack 0.5
via 5 $x_stack $y_stack 0.5
rect m6 [expr {$x_stack - 1.0}] [expr {$y_stack - 1.0}] [expr {$x_stack + 1.0}] [expr {$cy0 + 1.0}]
rect m6 [expr {$x_stack - 1.0}] [expr {$cy0 - 1.0}] $cx0 [expr {$cy0 + 1.0}]

# nbias decoupling, a row of three units above the array from the left edge, bottom plates (vss)
# in their own metal5
set x_decap 1.0
set y_decap [expr {$y_cap + 2 * $cap_pitch}]
foreach {name i} {xcn1 0 xcn2 1 xcn3 2} {
    set x [expr {$x_decap + $i * $cap_pitch}]
    box values {*}[snap $x $y_decap $x $y_decap]
    magic::gencell sg13g2::cap_cmim $name w 23.1 l 23.1
}
set y_decap_mid [expr {$y_decap + 12.15}]
set x_decap_right [expr {$x_decap + 2 * $cap_pitch + 24.3}]

# vss from the right edge of the substrate ring up a metal4 riser to the bottom plates
set x_vss [expr {$width - 0.5}]
set y_vss [expr {$y_ptap_top - 1.0}]
via 1 $x_vss $y_vss 0.2
via 2 $x_vss $y_vss 0.2
via 3 $x_vss $y_vss 0.5
rect m4 [expr {$x_vss - 0.5}] [expr {$y_vss - 0.5}] [expr {$x_vss + 0.5}] [expr {$y_decap_mid + 0.5}]
via 4 $x_vss $y_decap_mid 0.5
rect m5 $x_decap $y_decap [expr {$x_vss + 0.5}] [expr {$y_decap + 24.3}]

# nbias from its trunk up a via stack to a topmetal1 bar over the top plates
set x_nbias [expr {$x_decap_right + 3.0}]
tap chan_2 nbias $x_nbias
via 2 $x_nbias $track(chan_2,nbias)
via 3 $x_nbias $track(chan_2,nbias) 0.5
via 4 $x_nbias $track(chan_2,nbias) 0.5
via 5 $x_nbias $track(chan_2,nbias) 0.5
rect m6 [expr {$x_nbias - 1.0}] [expr {$track(chan_2,nbias) - 1.0}] [expr {$x_nbias + 1.0}] [expr {$y_decap_mid + 1.0}]
rect m6 [expr {$x_decap + 11.15}] [expr {$y_decap_mid - 1.0}] [expr {$x_nbias + 1.0}] [expr {$y_decap_mid + 1.0}]

# risers and trunks, out wider where it runs alone
set half_width(out) 0.3
set half_width(chan_c,out) 0.3
set half_width(chan_d,out) 0.3

set riser_end(stage1) $y_stack
trunks

# ports

pin vss m1 [expr {$width / 2}] $y_ptap_bottom
pin vdd m1 [expr {$width / 2}] $y_ntap_c
pin pd_b m2 [expr {$riser(pd_b) + 0.4}] $track(chan_0,pd_b)
pin nbias m2 [expr {[lindex $dev(xm7) 0] + 1.0}] $track(chan_2,nbias)
pin sense m2 [expr {$riser(sense) + 0.4}] $track(chan_6,sense)
pin inp m2 [expr {$riser(inp) + 0.4}] $track(chan_6,inp)
pin out m2 [expr {$riser(out) + 0.4}] $track(chan_c,out)
pin comp m5 [expr {$cap_right - 1.0}] [expr {$y_cap + 1.0}] 0.5

finish rhiba_amp
quit -noprompt
