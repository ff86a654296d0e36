# trim bench: the tester sequence at one corner, then the reference current at the chosen code
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "trim bench: $name is not set"
        exit 2
    }
}

set codelist {}
for {set code 0} {$code < $trim::codes} {incr code} {
    lappend codelist $code
}
if {[catch {trim::simulate [file join $env(SIGNOFF_DIR) sequence.sp] $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $codelist} readings]} {
    puts stderr "trim bench: $readings"
    exit 1
}
foreach code $codelist {
    puts [format "code %2d  itest %.4f uA  reference %.4f uA" $code \
        [expr {[trim::current $readings $code] * 1e6}] [expr {[trim::reference $readings $code] * 1e6}]]
}
if {[catch {trim::figures $readings} figures]} {
    puts stderr "trim bench: $figures"
    exit 1
}
if {![trim::accepted $figures]} {
    puts "part rejected: residual above $trim::limit_pct %"
}
foreach name {code error_pct residual_pct untrimmed_pct} {
    puts "$name = [dict get $figures $name]"
}
