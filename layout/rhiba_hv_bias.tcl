source layout/draw.tcl
source layout/draw_bias.tcl
catch {random seed 1}
open_cell rhiba_hv_bias

# floorplan

# the width is that of the 60 um pull-up xsl
set width 66.0
set left 0.3
set right [expr {$width - 0.3}]
set x_row 8.2
set pitch 6.2
set pitch_p 6.2

# metal3 verticals, one a net, in the left margin but for vss on the right
set column 1.5
foreach net {pd itest pamp pd_b gate_n pbias sense pull} {
    set riser($net) $column
    set column [expr {$column + 0.8}]
}
set riser(vss) [expr {$width - 1.6}]

set unit {w 5 l 2}
set upper_unit {w 10 l 2 nf 2}
set pmos_unit {w 4 l 4}

set small_nmos_row {
    xinvn {w 0.5 l 0.45}
    xcn   {w 0.3 l 0.45}
    xsd   {w 0.3 l 0.45}
    xsi   {w 0.3 l 0.45}
    xss   {w 5 l 2}
}

# substrate ring, bottom side
ptap 0 0 $width 0.6
set y_ptap_bottom 0.3

channel chan_d 0.6 {pd_b gate_n sense pbias}

# start-up and clamp row, tops aligned
set top [expr {$cursor + [height sg13_hv_nmos {*}$unit botc 0]}]
set x $x_row
foreach {name size} $small_nmos_row {
    set h [height sg13_hv_nmos {*}$size botc 0]
    device $name sg13_hv_nmos $x [expr {$top - $h}] {*}$size botc 0
    set x [expr {[lindex $dev($name) 2] + 1.2}]
}

channel chan_c $top {pd sense gate_n}

# lower halves, gates contacted below: D C B B A B B C D
set lower {xdl1 xmc1 xmb1 xmb2 xma xmb3 xmb4 xmc2 xdl2}
set y_lower $cursor
set i 0
foreach name $lower {
    device $name sg13_hv_nmos [expr {$x_row + 1.19 + $i * $pitch}] $y_lower {*}$unit topc 0 botc 1
    incr i
}
set cursor [lindex $dev(xma) 3]

channel chan_b $cursor {degen mid_a mid_b gate_n pbias vss mid_c pamp}

# upper halves on the same columns
set upper {xdu1 xmcu1 xmbu1 xmbu2 xmau xmbu3 xmbu4 xmcu2 xdu2}
set y_upper $cursor
set i 0
foreach name $upper {
    device $name sg13_hv_nmos [expr {$x_row + $i * $pitch}] $y_upper {*}$upper_unit botc 0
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

channel chan_p [expr {$y_ntap_bottom + 0.3}] {gate_n pbias itest pd_b pamp pull}

# pmos units, then the inverter, clamps and start-up switch
set mirror {xdp1 xpa xpb xpc1 xpc2 xpt xdp2}
set y_mirror $cursor
set i 0
foreach name $mirror {
    device $name sg13_hv_pmos [expr {$x_row + $i * $pitch_p}] $y_mirror {*}$pmos_unit botc 0
    incr i
}
set x [expr {[lindex $dev(xdp2) 2] + 0.8 - 0.62}]
foreach {name size} {xinvp {w 1 l 0.4} xcp {w 0.3 l 0.4} xcpa {w 0.3 l 0.4} xse {w 0.3 l 0.4}} {
    device $name sg13_hv_pmos $x $y_mirror {*}$size botc 0
    set x [expr {[lindex $dev($name) 2] + 0.8 - 0.62}]
}
set cursor [expr {[lindex $dev(xpa) 3] + 0.31}]

channel chan_t1 $cursor {pbias pd pamp pd_b sense pull}

# weak pull-up, across the block
device xsl sg13_hv_pmos 2.0 $cursor w 0.3 l 60 botc 0
set cursor [expr {[lindex $dev(xsl) 3] + 0.31}]

channel chan_t2 $cursor {vss}

set y_ntap_top [expr {$cursor + 0.3}]
set y_well_top [expr {$y_ntap_top + 0.8}]
rect nwell 0 $y_well $width $y_well_top
ntap 0.5 [expr {$y_ntap_bottom - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_bottom + 0.3}]
ntap 0.5 [expr {$y_ntap_top - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_top + 0.3}]
ntap 0.5 [expr {$y_ntap_bottom - 0.3}] 1.1 [expr {$y_ntap_top + 0.3}]
ntap [expr {$width - 1.1}] [expr {$y_ntap_bottom - 0.3}] [expr {$width - 0.5}] [expr {$y_ntap_top + 0.3}]

# wiring: start-up and clamp row

foreach name {xinvn xcn xsd xss} {
    rail $name S $y_ptap_bottom
}
wire xinvn D chan_d pd_b
wire xcn D chan_d gate_n
wire xsd D chan_d sense
wire xsi D chan_d pbias
wire xsi S chan_d gate_n
wire xss D chan_d sense

foreach name {xinvn xcn xsd} {wire $name G chan_c pd}
wire xsi G chan_c sense
wire xss G chan_c gate_n

# wiring: beta multiplier and amplifier line

foreach name [lrange $lower 1 end-1] {wire $name G chan_c gate_n}
wire xma D chan_b mid_a
wire xma S chan_b vss
foreach name {xmb1 xmb2 xmb3 xmb4} {
    wire $name D chan_b mid_b
    wire $name S chan_b degen
}
foreach name {xmc1 xmc2} {
    wire $name D chan_b mid_c
    wire $name S chan_b vss
}
foreach {name drain middle} {
    xmau gate_n mid_a
    xmbu1 pbias mid_b xmbu2 pbias mid_b xmbu3 pbias mid_b xmbu4 pbias mid_b
    xmcu1 pamp mid_c xmcu2 pamp mid_c
} {
    wire $name D chan_b $drain
    wire $name D2 chan_b $drain
    wire $name M chan_b $middle
}
foreach name [lrange $upper 1 end-1] {wire $name G chan_a gate_n}

dummy xdl1 bottom $left
dummy xdl2 bottom $right
dummy xdu1 top $left
dummy xdu2 top $right

# the sources on vss reach the substrate ring through their trunk
tap chan_b vss $left
tap chan_b vss $right
via 1 $left $track(chan_b,vss)
via 1 $right $track(chan_b,vss)

# wiring: pmos

foreach name {xpa xpb xpc1 xpc2 xpt xinvp xcp xcpa xse} {
    rail $name S $y_ntap_bottom
}
wire xpa D chan_p gate_n
wire xpb D chan_p pbias
wire xpc1 D chan_p pamp
wire xpc2 D chan_p pamp
wire xpt D chan_p itest
wire xinvp D chan_p pd_b
wire xcp D chan_p pbias
wire xcpa D chan_p pamp
wire xse D chan_p pull

foreach name {xpa xpb xpt} {wire $name G chan_t1 pbias}
foreach name {xpc1 xpc2} {wire $name G chan_t1 pamp}
foreach name {xinvp xse} {wire $name G chan_t1 pd}
foreach name {xcp xcpa} {wire $name G chan_t1 pd_b}

# the pmos dummies reach the tap strip through their own sources
foreach name {xdp1 xdp2} {
    strap $name 1
    rail $name S $y_ntap_bottom
}

wire xsl D chan_t1 sense
wire xsl S chan_t1 pull
wire xsl G chan_t2 vss

# the amplifier's lines leave on the left edge and pd and itest at the bottom edge
tap chan_t1 pamp 0.25
tap chan_t1 pd_b 0.25
set riser_end(pd) 0.15
set riser_end(itest) 0.15

# degen leaves on the right edge
tap chan_b degen [expr {$width - 0.25}]

# risers and trunks

trunks

# ports

pin vss m1 [expr {$width / 2}] $y_ptap_bottom
pin vdd m1 [expr {$width / 2}] $y_ntap_top
pin pd m3 $riser(pd) 0.25
pin itest m3 $riser(itest) 0.25
pin pd_b m2 0.25 $track(chan_t1,pd_b)
pin pamp m2 0.25 $track(chan_t1,pamp)
pin degen m2 [expr {$width - 0.25}] $track(chan_b,degen)
pin pbias m2 [expr {$riser(pbias) + 0.4}] $track(chan_p,pbias)

finish rhiba_hv_bias
quit -noprompt
