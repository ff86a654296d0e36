# drift bench: trim at 27 C and the nominal supply, then read the reference at that code at this corner's temperature and supply
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

if {[catch {trim::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} paths]} {
    puts stderr "drift bench: $paths"
    exit 2
}
lassign $paths directory header netlist
if {[catch {trim::arguments $argv {top nominal supply}} arguments]} {
    puts stderr "drift bench: $arguments"
    exit 2
}
dict with arguments {}

set codelist [trim::sequence]
if {[catch {
    set trimmed [trim::simulate [file join $directory trim27.sp] $root $header $netlist $top $codelist \
        [list temperature 27 supply $supply]]
    set code [trim::choose $trimmed $nominal]
    set here [trim::simulate [file join $directory trimmed.sp] $root $header $netlist $top [list $code]]
} message]} {
    puts stderr "drift bench: $message"
    exit 1
}
set at27 [trim::reference $trimmed $code]
set now [trim::reference $here $code]
puts [format "code %d  reference %.4f uA at 27 C, %g V and %.4f uA here" $code [expr {$at27 * 1e6}] $supply [expr {$now * 1e6}]]
puts "code = $code"
puts "drift_pct = [expr {($now / $at27 - 1.0) * 100.0}]"
