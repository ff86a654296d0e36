# drift bench: trim at 27 C and 1.2 V, then read the reference at that code at this corner's temperature and supply
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

if {[catch {trim::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} paths]} {
    puts stderr "drift bench: $paths"
    exit 2
}
lassign $paths directory header netlist

set codelist [trim::sequence]
if {[catch {
    set trimmed [trim::simulate [file join $directory trim27.sp] $root $header $netlist $codelist \
        {temperature 27 supply 1.2}]
    set code [trim::choose $trimmed]
    set here [trim::simulate [file join $directory trimmed.sp] $root $header $netlist [list $code]]
} message]} {
    puts stderr "drift bench: $message"
    exit 1
}
set at27 [trim::reference $trimmed $code]
set now [trim::reference $here $code]
puts [format "code %d  reference %.4f uA at 27 C, 1.2 V and %.4f uA here" $code [expr {$at27 * 1e6}] [expr {$now * 1e6}]]
puts "code = $code"
puts "drift_pct = [expr {($now / $at27 - 1.0) * 100.0}]"
