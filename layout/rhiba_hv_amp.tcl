source layout/draw.tcl
source layout/draw_amp.tcl
open_cell rhiba_hv_amp

# a diode: the gate pad joined to strip 0 on the gate side, clear of the other strips
proc diode {name top} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    if {$top} {
        rect m1 [expr {$x0 + 0.02}] [expr {$y1 - 0.54}] [expr {$x0 + 1.0}] [expr {$y1 - 0.07}]
    } else {
        rect m1 [expr {$x0 + 0.02}] [expr {$y0 + 0.07}] [expr {$x0 + 1.0}] [expr {$y0 + 0.54}]
    }
}

# the preset stack: single-finger devices one above the other, gate pads above, each joined to
# the next at alternate ends. the joint runs outside the strip, clear of the gate pad's end
proc link {lower upper k} {
    global dev
    set x [expr {$k ? [lindex $dev($lower) 2] - 0.04 : [lindex $dev($lower) 0] + 0.04}]
    rect m1 [expr {$x - 0.14}] [expr {[lindex $dev($lower) 1] + 0.3}] [expr {$x + 0.14}] [expr {[lindex $dev($upper) 1] + 0.5}]
}

# floorplan

set x_row 7.0
set nmos_gap 1.0
set pmos_gap 1.0

# metal3 risers in the left margin, and mirror and stage1 beside the pair, away from out
set riser(out) 2.3
set riser(tail) 3.1

set unit_p {w 4 l 4 nf 1}
set unit_n {w 5 l 2 nf 1}
set half_pair {w 5 l 0.5 nf 12}
set half_mirror {w 7.5 l 2 nf 1}
set switch {w 0.5 l 0.45 nf 1}
set stack {w 0.3 l 40 nf 1}

# vdd well of the tail and the output load, gates below
set y_ntap_v0 1.0
set top [channel chan_0 [expr {$y_ntap_v0 + 0.3}] {pbias}]
set top [row $top down $pmos_gap [list \
    xdummy_punit1 sg13_hv_pmos $unit_p \
    xm5 sg13_hv_pmos {w 4 l 4 nf 3} \
    xm7 sg13_hv_pmos {w 4 l 4 nf 21} \
    xdummy_punit2 sg13_hv_pmos $unit_p]]
set top [channel chan_1 $top {tail out}]
set y_ntap_v1 [expr {$top + 0.3}]
set y_well_v [expr {$y_ntap_v1 + 1.0}]

set width [expr {[lindex $dev(xdummy_punit2) 2] + 2.5}]

# substrate guard between the two wells, which are on different nets (NW.b1)
set y_guard [expr {$y_well_v + 1.2}]
set y_well_t [expr {$y_guard + 1.2}]

# tail well of the pair, gates above, sources on the tail tap strip below the row
set y_ntap_t [expr {$y_well_t + 1.0}]
set top [channel chan_2 [expr {$y_ntap_t + 0.3}] {tail mirror stage1}]
set y_pair $top
set i 0
foreach name {xdummy_pair1 xm1a xm2a xm2b xm1b xdummy_pair2} {
    if {$i > 0} {
        set x [expr {[lindex $dev($previous) 2] + $pmos_gap}]
    } else {
        set x $x_row
    }
    device $name sg13_hv_pmos $x $y_pair up {*}$half_pair
    set previous $name
    incr i
}
set top [lindex $dev(xm1a) 3]
set top [channel chan_3 $top {sense inp}]
set y_well_t_top [expr {$top + 0.5}]
set x_pair_right [lindex $dev(xdummy_pair2) 2]
set x_well_t_right [expr {$x_pair_right + 2.5}]
set riser(mirror) [expr {$x_pair_right + 0.9}]
set riser(stage1) [expr {$x_pair_right + 1.7}]

set y_guard2 [expr {$y_well_t_top + 1.2}]

# nmos row: output stage with its replica and the preset switches, then the mirror, gates below
set top [channel chan_4 [expr {$y_guard2 + 0.3}] {stage1 mirror pd}]
set top [row $top down $nmos_gap [list \
    xdummy_nunit1 sg13_hv_nmos $unit_n \
    xm6 sg13_hv_nmos {w 5 l 2 nf 21} \
    xdummy_nunit2 sg13_hv_nmos $unit_n \
    xm8 sg13_hv_nmos {w 0.5 l 20 nf 1} \
    xmc1 sg13_hv_nmos $switch \
    xmc2 sg13_hv_nmos $switch \
    xdummy_mirror1 sg13_hv_nmos $half_mirror \
    xm3 sg13_hv_nmos $half_mirror \
    xm4 sg13_hv_nmos $half_mirror \
    xdummy_mirror2 sg13_hv_nmos $half_mirror]]
set top [channel chan_5 $top {out stage1 mirror preset pd_b}]
set y_ptap_n [expr {$top + 0.5}]

# preset stack, a column in a vdd well of its own right of the pair well, xm9 at the bottom
set x_well_s [expr {$x_well_t_right + 2.4}]
set x_stack [expr {$x_well_s + 2.1}]
set y_ntap_s [expr {$y_well_t + 1.0}]
set stack_names {xm9 xm10_0 xm10_1 xm10_2 xm10_3 xm10_4 xm10_5 xm10_6 xm10_7}
set y [expr {$y_ntap_s + 0.6}]
foreach name $stack_names {
    device $name sg13_hv_pmos $x_stack $y up {*}$stack
    set y [expr {$y + 1.2}]
}
set x_well_s_right [expr {[lindex $dev(xm9) 2] + 1.2}]
set width [expr {max($width, $x_well_s_right + 1.2)}]

# miller capacitor, a row of four units from the right edge above the nmos row
set cap_pitch 22.0
set y_stack [expr {$y_ptap_n + 2.0}]
set y_cap [expr {$y_stack + 2.5}]
set x_cap [expr {$width - 0.5 - 3 * $cap_pitch - 20.3}]
set i 0
foreach name {xcc1 xcc2 xcc3 xcc4} {
    set x [expr {$x_cap + $i * $cap_pitch}]
    box values {*}[snap $x $y_cap $x $y_cap]
    magic::gencell sg13g2::cap_cmim $name w 19.1 l 19.1
    incr i
}
set cap_right [expr {$x_cap + 3 * $cap_pitch + 20.3}]
set cap_top [expr {$y_cap + 20.3}]
set y_cap_mid [expr {$y_cap + 10.15}]
set y_ptap_top [expr {$cap_top + 1.0}]
set height [expr {$y_ptap_top + 0.3}]

# wells and taps

# vdd well with its tap ring, which reaches the bottom edge
rect nwell 0 0 $width $y_well_v
foreach y [list $y_ntap_v0 $y_ntap_v1] {
    hv_ntap 0.75 [expr {$y - 0.3}] [expr {$width - 0.75}] [expr {$y + 0.3}]
}
hv_ntap 0.75 [expr {$y_ntap_v0 - 0.3}] 1.35 [expr {$y_ntap_v1 + 0.3}]
hv_ntap [expr {$width - 1.35}] [expr {$y_ntap_v0 - 0.3}] [expr {$width - 0.75}] [expr {$y_ntap_v1 + 0.3}]

# tail well
rect nwell 1.0 $y_well_t $x_well_t_right $y_well_t_top
hv_ntap 1.75 [expr {$y_ntap_t - 0.3}] [expr {$x_well_t_right - 0.75}] [expr {$y_ntap_t + 0.3}]

# stack well
rect nwell $x_well_s $y_well_t $x_well_s_right $y_well_t_top
hv_ntap [expr {$x_well_s + 0.75}] [expr {$y_ntap_s - 0.3}] [expr {$x_well_s_right - 0.75}] [expr {$y_ntap_s + 0.3}]

# substrate ties: guards around the tail well, a strip above the nmos row and one along the
# top edge, joined by metal1 at both edges
hv_ptap 0 [expr {$y_guard - 0.3}] $width [expr {$y_guard + 0.3}]
hv_ptap 0 [expr {$y_guard2 - 0.3}] $width [expr {$y_guard2 + 0.3}]
set x_guard [expr {$x_well_t_right + 1.2}]
hv_ptap [expr {$x_guard - 0.3}] $y_guard [expr {$x_guard + 0.3}] $y_guard2
hv_ptap 0 [expr {$y_ptap_n - 0.3}] $width [expr {$y_ptap_n + 0.3}]
hv_ptap 0 [expr {$y_ptap_top - 0.3}] $width [expr {$y_ptap_top + 0.3}]
rect m1 0 [expr {$y_guard - 0.3}] 0.6 [expr {$y_ptap_top + 0.3}]
rect m1 [expr {$width - 0.6}] [expr {$y_guard - 0.3}] $width [expr {$y_ptap_top + 0.3}]

# wiring: tail and output load

wires xm5 chan_1 "" tail
rails xm5 $y_ntap_v1
wires xm7 chan_1 "" out
rails xm7 $y_ntap_v1
gate xm5 chan_0 pbias
gate xm7 chan_0 pbias
dummy xdummy_punit1 down "" $y_ntap_v1
dummy xdummy_punit2 down "" $y_ntap_v1
tap chan_0 pbias [expr {$width - 0.35}]

# wiring: input pair

foreach {name net} {xm1a mirror xm1b mirror xm2a stage1 xm2b stage1} {
    wires $name chan_2 "" $net
    rails $name $y_ntap_t
}
foreach name {xm1a xm1b} {gate $name chan_3 sense}
foreach name {xm2a xm2b} {gate $name chan_3 inp}
dummy xdummy_pair1 up "" $y_ntap_t
dummy xdummy_pair2 up "" $y_ntap_t
drop [expr {$x_row - 1.5}] $y_ntap_t chan_2 tail
tap chan_3 sense 0.35
tap chan_3 inp 0.35

# wiring: output stage, replica, preset switches and mirror

wires xm6 chan_5 "" out
rails xm6 $y_ptap_n
gate xm6 chan_4 stage1
diode xm8 0
wire xm8 0 chan_5 preset
rail xm8 1 $y_ptap_n
wire xmc1 0 chan_5 stage1
wire xmc1 1 chan_5 preset
gate xmc1 chan_4 pd
wire xmc2 0 chan_5 mirror
rail xmc2 1 $y_ptap_n
gate xmc2 chan_4 pd
foreach {name net} {xm3 mirror xm4 stage1} {
    wire $name 0 chan_5 $net
    rail $name 1 $y_ptap_n
    gate $name chan_4 mirror
}
foreach name {xdummy_nunit1 xdummy_nunit2 xdummy_mirror1 xdummy_mirror2} {
    dummy $name down "" $y_ptap_n
}
tap chan_5 out 0.35
tap chan_4 pd [expr {$width - 0.35}]

# wiring: preset stack

# xm9 sources vdd onto the tap strip below it and is a diode; each device above is joined to
# the one below at alternate ends, xm10_7 at the top gives preset
lassign $dev(xm9) x0 y0 x1 y1
rect m1 [expr {$x1 - 0.18}] $y_ntap_s [expr {$x1 + 0.1}] [expr {$y0 + 0.6}]
diode xm9 1
set k 0
foreach lower [lrange $stack_names 0 end-1] upper [lrange $stack_names 1 end] {
    link $lower $upper $k
    set k [expr {1 - $k}]
}

# pd_b gates on a metal2 spine over the pads, and up a riser to its trunk
set x_spine [expr {([lindex $dev(xm9) 0] + [lindex $dev(xm9) 2]) / 2.0}]
foreach name [lrange $stack_names 1 end] {
    set y_pad [expr {[lindex $dev($name) 3] - 0.15}]
    via 1 $x_spine $y_pad
    set y_spine_top $y_pad
}
set y_spine_bottom [expr {[lindex $dev(xm10_0) 3] - 0.15}]
rect m2 [expr {$x_spine - 0.15}] [expr {$y_spine_bottom - 0.15}] [expr {$x_spine + 0.15}] [expr {$y_spine_top + 0.15}]
set riser(pd_b) $x_spine
set riser_end(pd_b) $y_spine_top
via 2 $x_spine $y_spine_top
tap chan_5 pd_b [expr {$width - 0.35}]

# preset leaves the top of the stack sideways to a riser
lassign $dev(xm10_7) x0 y0 x1 y1
set x_preset [expr {$x0 - 1.2}]
set y_preset [expr {$y0 + 0.46}]
rect m1 [expr {$x_preset - 0.15}] [expr {$y_preset - 0.15}] [expr {$x0 + 0.2}] [expr {$y_preset + 0.15}]
via 1 $x_preset $y_preset
via 2 $x_preset $y_preset
rect m2 [expr {$x_preset - 0.15}] [expr {$y_preset - 0.3}] [expr {$x_preset + 0.15}] [expr {$y_preset + 0.3}]
set riser(preset) $x_preset
set riser_end(preset) $y_preset

# the stack's well tap to vdd across the guard, on metal2
foreach x [list [expr {$x_well_s + 1.5}] [expr {$x_well_s_right - 1.5}]] {
    via 1 $x $y_ntap_v1
    via 1 $x $y_ntap_s
    rect m2 [expr {$x - 0.15}] [expr {$y_ntap_v1 - 0.15}] [expr {$x + 0.15}] [expr {$y_ntap_s + 0.15}]
}

# miller capacitor plates

# bottom plates (comp) joined in metal5, top plates (stage1) by a topmetal1 bar through the
# centres, which stage1 reaches from its riser by a via stack below the array
rect m5 $x_cap $y_cap $cap_right $cap_top
set x_first [expr {$x_cap + 10.15}]
set x_last [expr {$x_cap + 3 * $cap_pitch + 10.15}]
rect m6 [expr {$x_first - 1.0}] [expr {$y_cap_mid - 1.0}] [expr {$x_last + 1.0}] [expr {$y_cap_mid + 1.0}]
set x_top [expr {$riser(stage1)}]
via 3 $x_top $y_stack 0.5
via 4 $x_top $y_stack 0.5
via 5 $x_top $y_stack 0.5
rect m6 [expr {$x_top - 1.0}] [expr {$y_stack - 1.0}] [expr {$x_top + 1.0}] [expr {$y_cap_mid + 1.0}]
set riser_end(stage1) $y_stack

# risers and trunks, out wider where it runs alone
set half_width(out) 0.3
set half_width(chan_1,out) 0.3
set half_width(chan_5,out) 0.3
trunks

# ports

pin vdd m1 [expr {$width / 2}] $y_ntap_v0
pin vss m1 [expr {$width / 2}] $y_ptap_top
pin out m2 1.0 $track(chan_5,out)
pin sense m2 1.0 $track(chan_3,sense)
pin inp m2 1.0 $track(chan_3,inp)
pin pbias m2 [expr {$width - 1.0}] $track(chan_0,pbias)
pin pd m2 [expr {$width - 1.0}] $track(chan_4,pd)
pin pd_b m2 [expr {$width - 1.0}] $track(chan_5,pd_b)
pin comp m5 [expr {$cap_right - 1.0}] [expr {$y_cap + 1.0}] 0.5

finish rhiba_hv_amp
quit -noprompt
