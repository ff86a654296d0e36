package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set tech [file join $flow platforms ihp-sg13g2 lef sg13g2_tech.lef]
set typed [file join $root tests cases pins_typed.lef]

# the pin check on one LEF: its exit status and the lines that name a pin or the verdict
proc check {lef} {
    set status 0
    if {[catch {exec env TECH_LEF=$::tech LEF=$lef openroad -no_init -exit [file join $::root rules pins.tcl]} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(typed |pins: )}]
    return [list $status [lsearch -all -inline -regexp $lines {expected|missing|not a pin|^pins: }]]
}

# the typed case with stretches of text replaced, all at once
proc variant {name replacements} {
    set handle [open $::typed]
    set text [read $handle]
    close $handle
    foreach {from to} $replacements {
        if {[string first $from $text] < 0} {
            error "no '$from' in $::typed"
        }
    }
    return [makeFile [string map $replacements $text] $name.lef]
}

test typed {every pin with its use and direction} -body {
    check $typed
} -result {0 {{pins: 11 pins of typed as expected}}}

test power-as-signal {vdd without its use} -body {
    check [variant power_as_signal {"USE POWER" "USE SIGNAL"}]
} -result {1 {{typed vdd: SIGNAL INOUT, expected POWER INOUT} {pins: 1 pins wrong in */power_as_signal.lef}}} -match glob

test supplies-swapped {vdd marked ground and vss marked power} -body {
    check [variant supplies_swapped {"USE POWER" "USE GROUND" "USE GROUND" "USE POWER"}]
} -result {1 {{typed vdd: GROUND INOUT, expected POWER INOUT} {typed vss: POWER INOUT, expected GROUND INOUT} {pins: 2 pins wrong in */supplies_swapped.lef}}} -match glob

test out-as-input {out marked as an input} -body {
    check [variant out_as_input [list "PIN out\n    DIRECTION OUTPUT" "PIN out\n    DIRECTION INPUT"]]
} -result {1 {{typed out: ANALOG INPUT, expected ANALOG OUTPUT} {pins: 1 pins wrong in */out_as_input.lef}}} -match glob

test missing-pin {itest left out} -body {
    check [variant missing_pin {" itest\n" " itestx\n"}]
} -result {1 {{typed itestx: ANALOG OUTPUT, not a pin of the macro} {typed itest: missing} {pins: 2 pins wrong in */missing_pin.lef}}} -match glob

test garbled {a LEF cut off in a pin} -body {
    check [variant garbled {"    USE ANALOG ;" "    USE ANA"}]
} -result {1 {{pins: */garbled.lef not read: *}}} -match glob

test no-file {a LEF that is not there} -body {
    check [file join [temporaryDirectory] absent.lef]
} -result {1 {{pins: no readable file in LEF}}}

cleanupTests
