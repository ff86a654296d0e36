# drift bench: trim at 27 C and 1.2 V, then read the reference at that code at this corner's temperature and supply
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

if {[catch {trim::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} paths]} {
    puts stderr "drift bench: $paths"
    exit 2
}
lassign $paths directory header netlist

# the trim header is this corner's with the production supply; temperature is set in the deck
set handle [open $header]
set headertext [read $handle]
close $handle
if {![regsub -line {^\.param vdd=.*$} $headertext {.param vdd=1.2} trimheader]} {
    puts stderr "drift bench: no supply line in $header"
    exit 2
}
set trimheaderfile [file join $directory trim_header.spice]
set handle [open $trimheaderfile w]
puts -nonewline $handle $trimheader
close $handle

set codelist [trim::sequence]
if {[catch {
    set trimmed [trim::simulate [file join $directory trim27.sp] $root $trimheaderfile $netlist $codelist 27]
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
