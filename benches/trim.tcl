# trim bench: the tester sequence at one corner, then the reference current at the chosen code
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

if {[catch {trim::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} paths]} {
    puts stderr "trim bench: $paths"
    exit 2
}
lassign $paths directory header netlist
if {[catch {trim::arguments $argv {top nominal}} arguments]} {
    puts stderr "trim bench: $arguments"
    exit 2
}
set top [dict get $arguments top]
set nominal [dict get $arguments nominal]

set codelist [trim::sequence]
if {[catch {trim::simulate [file join $directory sequence.sp] $root $header $netlist $top $codelist} readings]} {
    puts stderr "trim bench: $readings"
    exit 1
}
foreach code $codelist {
    puts [format "code %2d  itest %.4f uA  reference %.4f uA" $code \
        [expr {[trim::current $readings $code] * 1e6}] [expr {[trim::reference $readings $code] * 1e6}]]
}
if {[catch {trim::figures $readings $nominal} figures]} {
    puts stderr "trim bench: $figures"
    exit 1
}
if {![trim::accepted $figures]} {
    puts "part rejected: residual above $trim::limit_pct %"
}
foreach name {code error_pct residual_pct untrimmed_pct} {
    puts "$name = [dict get $figures $name]"
}
