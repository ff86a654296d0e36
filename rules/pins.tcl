# run as: openroad -no_init -exit rules/pins.tcl, with TECH_LEF and LEF in the environment;
# reads a macro's LEF as a chip's flow does and holds each pin's use and direction

set expected {
    vdd {POWER INOUT}
    vss {GROUND INOUT}
    inp {ANALOG INPUT}
    sense {ANALOG INPUT}
    out {ANALOG OUTPUT}
    itest {ANALOG OUTPUT}
    pd {SIGNAL INPUT}
    trim3 {SIGNAL INPUT}
    trim2 {SIGNAL INPUT}
    trim1 {SIGNAL INPUT}
    trim0 {SIGNAL INPUT}
}

proc fail {message} {
    puts "pins: $message"
    exit 1
}

foreach name {TECH_LEF LEF} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        fail "no readable file in $name"
    }
}
if {[catch {read_lef -tech $::env(TECH_LEF)} message]} {
    fail "technology LEF not read: $message"
}
if {[catch {read_lef -library $::env(LEF)} message]} {
    fail "$::env(LEF) not read: $message"
}

set masters {}
foreach library [[ord::get_db] getLibs] {
    if {[$library getName] ne [file rootname [file tail $::env(TECH_LEF)]]} {
        lappend masters {*}[$library getMasters]
    }
}
if {[llength $masters] != 1} {
    fail "[llength $masters] macros in $::env(LEF), expected one"
}
set master [lindex $masters 0]

set errors 0
set seen {}
foreach mterm [$master getMTerms] {
    set pin [$mterm getName]
    set found [list [$mterm getSigType] [$mterm getIoType]]
    lappend seen $pin
    if {![dict exists $expected $pin]} {
        puts "[$master getName] $pin: $found, not a pin of the macro"
        incr errors
    } elseif {$found ne [dict get $expected $pin]} {
        puts "[$master getName] $pin: $found, expected [dict get $expected $pin]"
        incr errors
    } else {
        puts "[$master getName] $pin: $found"
    }
}
foreach pin [dict keys $expected] {
    if {$pin ni $seen} {
        puts "[$master getName] $pin: missing"
        incr errors
    }
}
if {$errors} {
    fail "$errors pins wrong in $::env(LEF)"
}
puts "pins: [llength $seen] pins of [$master getName] as expected"
