source layout/draw.tcl
source layout/draw_bias.tcl
catch {random seed 1}
open_cell rhiba_bias

# floorplan

set width 46.2
set left 0.3
set right [expr {$width - 0.3}]
set well_left 0.8
set well_right [expr {$width - 0.8}]
set x_row 8.0
set pitch 5.28

# metal3 verticals in the left margin, one a net
set column 1.5
foreach net {gate_n gate_p nbias pd pd_b sense foot_a foot_b} {
    set riser($net) $column
    set column [expr {$column + 0.8}]
}

set small_nmos_row {
    xfa  sg13_lv_nmos {w 1 l 0.13}
    xfb  sg13_lv_nmos {w 1 l 0.13}
    xfn  sg13_lv_nmos {w 2 l 0.13}
    xnu  sg13_lv_nmos {w 2 l 1}
    xinvn sg13_lv_nmos {w 0.5 l 0.13}
    xcn  sg13_lv_nmos {w 0.3 l 0.13}
    xcb  sg13_lv_nmos {w 0.3 l 0.13}
    xsd  sg13_lv_nmos {w 0.15 l 0.13}
    xsi  sg13_lv_nmos {w 0.3 l 0.13}
    xss  sg13_lv_nmos {w 2.85 l 4}
}

# substrate ring, bottom side
ptap 0 0 $width 0.6
set y_ptap_bottom 0.3

# channel under the small nmos row
channel chan_d 0.6 {foot_a foot_b degen foot_n nbias pd_b gate_n sense gate_p}

# small nmos row, tops aligned
set top [expr {$cursor + [height sg13_lv_nmos w 2.85 l 4 botc 0]}]
set x $x_row
foreach {name type size} $small_nmos_row {
    set h [height $type {*}$size botc 0]
    device $name $type $x [expr {$top - $h}] {*}$size botc 0
    set x [expr {[lindex $dev($name) 2] + 1.0}]
}

channel chan_c $top {pd_b pd sense nbias gate_n}

# lower halves, gates contacted below: D B B A B B D
set lower {xdl1 xmb1 xmb2 xma xmb3 xmb4 xdl2}
set y_lower $cursor
set i 0
foreach name $lower {
    device $name sg13_lv_nmos [expr {$x_row + $i * $pitch}] $y_lower w 2.85 l 4 topc 0 botc 1
    incr i
}
set cursor [lindex $dev(xma) 3]

channel chan_b $cursor {foot_a foot_b mid_a mid_b gate_n gate_p}

# upper halves on the same columns: D Bu Bu Au Bu Bu D
set upper {xdu1 xmbu1 xmbu2 xmau xmbu3 xmbu4 xdu2}
set y_upper $cursor
set i 0
foreach name $upper {
    device $name sg13_lv_nmos [expr {$x_row + 0.81 + $i * $pitch}] $y_upper w 8 l 1 nf 2 botc 0
    join_gates $name
    incr i
}
set cursor [lindex $dev(xmau) 3]

channel chan_a $cursor {gate_n}

# substrate ring, top side, and the two columns
set y_ptap_top [expr {$cursor + 0.7}]
tie_ring $width $y_ptap_top

# n-well with its own tap ring
set y_well [expr {$y_ptap_top + 1.5}]
set y_ntap_bottom [expr {$y_well + 0.8}]

channel chan_p [expr {$y_ntap_bottom + 0.3}] {itest nbias gate_p gate_n}

# pmos mirror, D N A B T D
set mirror {xdp1 xpn xpa xpb xpt xdp2}
set y_mirror $cursor
set i 0
foreach name $mirror {
    device $name sg13_lv_pmos [expr {$x_row + 0.78 + $i * 5.9}] $y_mirror w 5 l 4 botc 0
    incr i
}
set cursor [lindex $dev(xpa) 3]

channel chan_t1 $cursor {gate_p pd_b sense vdd}

# start-up pull-up, power-down inverter and clamp
set top [expr {$cursor + [height sg13_lv_pmos w 1 l 0.13 botc 0]}]
set x $x_row
foreach {name size} {xsl {w 0.15 l 20} xinvp {w 1 l 0.13} xcp {w 0.3 l 0.13}} {
    set h [height sg13_lv_pmos {*}$size botc 0]
    device $name sg13_lv_pmos $x [expr {$top - $h}] {*}$size botc 0
    set x [expr {[lindex $dev($name) 2] + 0.31 + 1.0}]
}

channel chan_t2 $top {pd pd_b}

set y_ntap_top [expr {$cursor + 0.3}]
set y_well_top [expr {$y_ntap_top + 0.8}]
rect nwell 0 $y_well $width $y_well_top
ntap 0.5 [expr {$y_ntap_bottom - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_bottom + 0.3}]
ntap 0.5 [expr {$y_ntap_top - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_top + 0.3}]
ntap 0.5 [expr {$y_ntap_bottom - 0.3}] 1.1 [expr {$y_ntap_top + 0.3}]
ntap [expr {$width - 1.1}] [expr {$y_ntap_bottom - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_top + 0.3}]

# wiring: small nmos row

foreach name {xfa xfn xinvn xcn xcb xsd xss} {
    rail $name S $y_ptap_bottom
}
wire xfa D chan_d foot_a
wire xfb D chan_d foot_b
wire xfb S chan_d degen
wire xfn D chan_d foot_n
wire xnu S chan_d foot_n
wire xnu D chan_d nbias
wire xinvn D chan_d pd_b
wire xcn D chan_d gate_n
wire xcb D chan_d nbias
wire xsd D chan_d sense
wire xss D chan_d sense
wire xsi S chan_d gate_n
wire xsi D chan_d gate_p

foreach name {xfa xfb xfn} {wire $name G chan_c pd_b}
foreach name {xinvn xcn xcb xsd} {wire $name G chan_c pd}
wire xnu G chan_c nbias
wire xsi G chan_c sense
wire xss G chan_c gate_n

# wiring: beta multiplier

foreach name {xma xmb1 xmb2 xmb3 xmb4} {wire $name G chan_c gate_n}
wire xma D chan_b mid_a
wire xma S chan_b foot_a
foreach name {xmb1 xmb2 xmb3 xmb4} {
    wire $name D chan_b mid_b
    wire $name S chan_b foot_b
}
wire xmau D chan_b gate_n
wire xmau D2 chan_b gate_n
wire xmau M chan_b mid_a
foreach name {xmbu1 xmbu2 xmbu3 xmbu4} {
    wire $name D chan_b gate_p
    wire $name D2 chan_b gate_p
    wire $name M chan_b mid_b
}
foreach name [lrange $upper 1 end-1] {wire $name G chan_a gate_n}

dummy xdl1 bottom $left
dummy xdl2 bottom $right
dummy xdu1 top $left
dummy xdu2 top $right

# wiring: pmos

foreach name {xpn xpa xpb xpt} {
    rail $name S $y_ntap_bottom
    wire $name G chan_t1 gate_p
}
wire xpn D chan_p nbias
wire xpa D chan_p gate_n
wire xpb D chan_p gate_p
wire xpt D chan_p itest
dummy xdp1 top $well_left
dummy xdp2 top $well_right

foreach name {xsl xinvp xcp} {wire $name S chan_t1 vdd}
wire xsl D chan_t1 sense
wire xinvp D chan_t1 pd_b
wire xcp D chan_t1 gate_p
wire xsl G chan_t2 pd
wire xinvp G chan_t2 pd
wire xcp G chan_t2 pd_b

# the supply trunk ends on both columns of the n-well ring
tap chan_t1 vdd $well_left
tap chan_t1 vdd $well_right
via 1 $well_left $track(chan_t1,vdd)
via 1 $well_right $track(chan_t1,vdd)

# risers and trunks

trunks

# ports

pin vss m1 [expr {$width / 2}] $y_ptap_bottom
pin vdd m2 [expr {$width / 2}] $track(chan_t1,vdd)
pin pd m2 [expr {$riser(pd) + 0.4}] $track(chan_t2,pd)
pin pd_b m2 [expr {$riser(pd_b) + 0.4}] $track(chan_t2,pd_b)
pin degen m2 [term_x xfb S] $track(chan_d,degen)
pin nbias m2 [term_x xpn D] $track(chan_p,nbias)
pin itest m2 [term_x xpt D] $track(chan_p,itest)

finish rhiba_bias
quit -noprompt
