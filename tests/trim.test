package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return [trim::parse $text]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

customMatch near [list apply {{expected actual} {
    expr {abs($actual - $expected) <= 1e-6}
}}]

# known answers
test rising-code {the reading nearest 4 uA wins} -body {
    trim::choose [case rising.txt] 4e-6
} -result 7

test rising-residual {residual at the pin is 4.05 uA against 4 uA} -match near -body {
    dict get [trim::figures [case rising.txt] 4e-6] residual_pct
} -result 1.25

test copy-off {a test copy 10 percent low shows up in error_pct, not in the residual} -body {
    set figures [trim::figures [case copy_off.txt] 4e-6]
    list [dict get $figures code] [near [dict get $figures error_pct] 10.0 1e-6] \
        [near [dict get $figures residual_pct] 0.0 1e-6] [near [dict get $figures untrimmed_pct] 12.75 1e-6]
} -result {7 1 1 1}

test nominal-argument {the nominal current is the procedure's argument: 3.3 uA picks code 2} -body {
    list [trim::choose [case rising.txt] 3.3e-6] [near [dict get [trim::figures [case rising.txt] 3.3e-6] residual_pct] 0.0 1e-6]
} -result {2 1}

test nominal-garbled {a nominal current that is not a positive number fails} -body {
    list [catch {trim::figures [case rising.txt] 0}] [catch {trim::figures [case rising.txt] 4uA}]
} -result {1 1}

# ties and near ties, both orders
test tie-lower {an exact tie takes the lower code} -body {
    trim::choose [case tie.txt] 4e-6
} -result 5

test nearer-above {the code above wins when it is nearer} -body {
    trim::choose [case nearer_above.txt] 4e-6
} -result 6

test nearer-below {the code below wins when it is nearer} -body {
    trim::choose [case nearer_below.txt] 4e-6
} -result 5

# readings that must fail the run
test falling {a current that falls as the code rises is a sign error} -body {
    trim::choose [case falling.txt] 4e-6
} -returnCodes error -match glob -result {current falls from code 0 to 1*}

test missing {a missing reading fails the run} -body {
    trim::choose [case missing.txt] 4e-6
} -returnCodes error -result {no reading at code 11}

test garbled {a garbled reading fails the run} -body {
    case garbled.txt
} -returnCodes error -result {garbled reading: '9 4.35uA'}

test negative {a reading below zero fails the run} -body {
    trim::choose [case negative.txt] 4e-6
} -returnCodes error -match glob -result {reading at code 0 is not positive*}

test twice {a code read twice fails the run} -body {
    trim::parse "3 1e-6\n3 2e-6\n"
} -returnCodes error -result {code 3 read twice}

test no-reference {error_pct needs the reference reading} -body {
    trim::reference [case rising.txt] 7
} -returnCodes error -result {no reference reading at code 7}

test rejected {a residual above 5 percent rejects the part} -body {
    set text {}
    for {set code 0} {$code < 16} {incr code} {
        append text "$code [expr {(5.0 + 0.1 * $code) * 1e-6}]\n"
    }
    trim::accepted [trim::figures [trim::parse $text] 4e-6]
} -result 0

# bench arguments
test arguments {the top level, the nominal current and the supply, in that order} -body {
    trim::arguments {rhiba_hv 2e-6 3.3} {top nominal supply}
} -result {top rhiba_hv nominal 2e-6 supply 3.3}

test arguments-missing {a missing argument fails} -body {
    trim::arguments {rhiba} {top nominal}
} -returnCodes error -result {expected top nominal, got 'rhiba'}

test arguments-garbled {a nominal that is no number, or a top that is no name, fails} -body {
    list [catch {trim::arguments {rhiba 4u} {top nominal}}] [catch {trim::arguments {rhiba.spice 4e-6} {top nominal}}] \
        [catch {trim::arguments {rhiba -4e-6} {top nominal}}]
} -result {1 1 1}

# simulator output
test collect {readings are taken from the simulator's lines} -body {
    set readings [trim::collect "noise\nreading 3 4.1e-06 4.2e-06\nreading 4 4.3e-06 4.4e-06\n" {3 4}]
    list [expr {[trim::current $readings 4] == 4.3e-6}] [expr {[trim::reference $readings 3] == 4.2e-6}]
} -result {1 1}

test collect-error {a simulator error fails the run} -body {
    trim::collect "Error: no such vector pin3\nreading 3 4.1e-06 4.2e-06\n" {3}
} -returnCodes error -match glob -result {simulator error*}

test collect-missing {a code without a reading line fails the run} -body {
    trim::collect "reading 3 4.1e-06 4.2e-06\n" {3 4}
} -returnCodes error -result {no reading at code 4}

# tester sequence
test sequence {the tester steps every code upwards} -body {
    trim::sequence
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test environment-missing {a bench without its simulator inputs fails} -body {
    trim::environment {RHIBA_TEST_UNSET_VARIABLE}
} -returnCodes error -result {RHIBA_TEST_UNSET_VARIABLE is not set}

test deck-edges {bit 3 rises once, at the step of code 8} -body {
    set deck [trim::deck /root header.spice cells.spice rhiba [trim::sequence]]
    list [regexp -line {^vc3 .*$} $deck line] $line
} -result {1 {vc3 c3 0 pwl(0 0 7.9980u 0 8.0000u {vdd})}}

test deck-bit0 {bit 0 follows the code at every step} -body {
    set deck [trim::deck /root header.spice cells.spice rhiba {0 1 2}]
    regexp -line {^vc0 .*$} $deck line
    set line
} -result {vc0 c0 0 pwl(0 0 0.9980u 0 1.0000u {vdd} 1.9980u {vdd} 2.0000u 0)}

test deck-condition {the production condition follows the header and comes before the analysis} -body {
    set deck [trim::deck /root header.spice cells.spice rhiba {8} {temperature 27 supply 1.2}]
    list [expr {[string first ".param vdd=1.2" $deck] > [string first ".include header.spice" $deck]}] \
        [expr {[string first "option temp=27" $deck] < [string first "tran " $deck]}] \
        [string first ".param vdd" [trim::deck /root header.spice cells.spice rhiba {8}]]
} -result {1 1 -1}

test deck-header {the corner's header follows the fixture, so that its sampling overrides the fixture's default} -body {
    set deck [trim::deck /root header.spice cells.spice rhiba {8}]
    expr {[string first ".include header.spice" $deck] > [string first ".include /root/benches/fixture.spice" $deck]}
} -result 1

test deck-top {the deck simulates the named top level and a copy of its own trim block} -body {
    set deck [trim::deck /root header.spice cells.spice rhiba_hv {8}]
    list [regexp -line {^xdut .* rhiba_hv$} $deck] [regexp -line {^xcopy .* rhiba_hv_trim$} $deck] \
        [regexp -line { rhiba$| rhiba_trim$} $deck]
} -result {1 1 0}

test deck-readings {each step is read over its last 100 ns} -body {
    set deck [trim::deck /root header.spice cells.spice rhiba {5 9}]
    regexp -all -inline -line {^meas tran pin\d .*$} $deck
} -result {{meas tran pin0 avg i(vtester) from=0.9000u to=1.0000u} {meas tran pin1 avg i(vtester) from=1.9000u to=2.0000u}}

cleanupTests
