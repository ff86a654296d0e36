package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]

set work [file join [temporaryDirectory] model-tests]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::root tests cases $name]
}

# model run on the settle bench's 100 mV step at 1 us, each way, with an ideal edge
proc response {file} {
    set name [file rootname [file tail $file]]
    return [model::icarus $::root $::work $name $file {{0 0.75} {1e-6 0.85} {2e-6 0.75}} 0.75 3e-6 0]
}

proc settling {samples start level} {
    return [model::settle $samples $start [expr {$start + 1e-6}] $level 100e-6]
}

# the last sample at or before a time
proc level {samples time} {
    set result [lindex $samples 0 1]
    foreach sample $samples {
        if {[lindex $sample 0] > $time} break
        set result [lindex $sample 1]
    }
    return $result
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# samples of a single pole, 0.75 to 0.85 V at 1 us, every 0.1 ns
proc pole {tau} {
    set samples {}
    for {set index 0} {$index <= 30000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set level [expr {$time < 1e-6 ? 0.75 : 0.85 - 0.1 * exp(-($time - 1e-6) / $tau)}]
        lappend samples [list $time $level]
    }
    return $samples
}

# the model in Icarus
test model-known {20 ns and no slew settle to 0.1 percent in 20 ns x ln(1000), within one step} -body {
    set time [settling [response [case model_pole.txt]] 1e-6 0.85]
    near $time [expr {20e-9 * log(1000.0)}] 0.1e-9
} -result 1

test model-double {doubling tau doubles the settling time} -body {
    set file [file join $work model_double.txt]
    model::write $file [model::format_parameters [dict replace \
        [model::parse_parameters [model::contents [case model_pole.txt]]] tau 40e-9]]
    set single [settling [response [case model_pole.txt]] 1e-6 0.85]
    set double [settling [response $file] 1e-6 0.85]
    near [expr {$double / $single}] 2.0 0.002
} -result 1

test model-edges-equal {equal slew rates give equal rising and falling times} -body {
    set samples [response [case model_slew.txt]]
    set rising [settling $samples 1e-6 0.85]
    set falling [settling $samples 2e-6 0.75]
    list [near $rising $falling 0.1e-9] [expr {$rising > 20e-9 * log(1000.0) + 1e-9}]
} -result {1 1}

test model-edges-unequal {the slower rising slew makes the rising edge the slower one} -body {
    set samples [response [case model_unequal.txt]]
    expr {[settling $samples 1e-6 0.85] > [settling $samples 2e-6 0.75] + 5e-9}
} -result 1

test model-wake {the output holds through the delay, then settles to inp plus the offset} -body {
    set samples [model::icarus $root $work wake [case model_wake.txt] {{0 0.8}} 0.0 2e-6]
    list [near [level $samples 0.59e-6] 0.0 1e-9] [expr {[level $samples 0.62e-6] > 0.01}] \
        [near [level $samples 2e-6] 0.8015 1e-6]
} -result {1 1 1}

test model-unknown {out is never x, z, NaN or outside the rails after pd is released} -body {
    set binary [file join $work unknown.vvp]
    exec iverilog -g2012 -o $binary [file join $root model rhiba.sv] [file join $root tests model_unknown.sv]
    set output [exec vvp -n $binary]
    string match "*PASS*" $output
} -result 1

# measurements on known waveforms
test settle-pole {a 20 ns pole settles to 0.1 percent in 138.2 ns, within a sample} -body {
    near [settling [pole 20e-9] 1e-6 0.85] [expr {20e-9 * log(1000.0)}] 0.1e-9
} -result 1

test settle-band {a band ten times wider settles ln(10) x tau sooner} -body {
    set samples [pole 20e-9]
    set narrow [model::settle $samples 1e-6 2e-6 0.85 100e-6]
    set wide [model::settle $samples 1e-6 2e-6 0.85 1e-3]
    near [expr {$narrow - $wide}] [expr {20e-9 * log(10.0)}] 0.2e-9
} -result 1

test rate-ramp {a 3 V/us ramp reads 3 V/us either way} -body {
    set up {}
    set down {}
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend up [list $time [expr {0.7 + 3e6 * $time}]]
        lappend down [list $time [expr {0.9 - 3e6 * $time}]]
    }
    list [near [model::rate $up 10e-9 60e-9 1e-9] 3e6 1] [near [model::rate $down 10e-9 60e-9 1e-9] 3e6 1]
} -result {1 1}

test rate-pole {a single pole's steepest slope is the step over tau} -body {
    near [model::rate [pole 20e-9] 1e-6 2e-6 1e-9] [expr {0.1 / 20e-9 * (1 - exp(-0.05)) / 0.05}] 1e3
} -result 1

test edge-levels {the 100 mV falling step: 0.85 V before, 0.75 V after, a 100 uV band} -body {
    lassign [model::edge 7e-6] before level band
    list $before $level [near $band 100e-6 1e-12]
} -result {0.85 0.75 1}

test edge-missing {a time that is no step of the input fails} -body {
    model::edge 2e-6
} -returnCodes error -result {no step of the input at 2e-6 s}

# fit, both orders where it picks the larger
test fit-pole {a single pole of 20 ns gives 20 ns from every band} -body {
    set times {}
    foreach band {1e-3 3e-3 1e-2} {
        dict set times $band [list [expr {20e-9 * log(1.0 / $band)}]]
    }
    near [dict get [model::fit $times {3e6} {2e6} 0.0] tau] 20e-9 1e-15
} -result 1

test fit-slower {each band takes the slower small step, in either order, and the bands are averaged} -body {
    set forward [model::fit [list 1e-3 [list [expr {10e-9 * log(1000.0)}] [expr {30e-9 * log(1000.0)}]] \
        1e-2 [list [expr {20e-9 * log(100.0)}] [expr {10e-9 * log(100.0)}]]] {3e6} {2e6} 0.0]
    set backward [model::fit [list 1e-3 [list [expr {30e-9 * log(1000.0)}] [expr {10e-9 * log(1000.0)}]] \
        1e-2 [list [expr {10e-9 * log(100.0)}] [expr {20e-9 * log(100.0)}]]] {3e6} {2e6} 0.0]
    list [near [dict get $forward tau] 25e-9 1e-15] [near [dict get $backward tau] 25e-9 1e-15]
} -result {1 1}

test fit-garbled {an odd list of bands and times, a band outside (0, 1) or a zero time fails} -body {
    list [catch {model::fit {1e-3} {3e6} {2e6} 0.0}] [catch {model::fit {2 {100e-9}} {3e6} {2e6} 0.0}] \
        [catch {model::fit {1e-3 {0.0}} {3e6} {2e6} 0.0}] [catch {model::fit {} {3e6} {2e6} 0.0}]
} -result {1 1 1 1}

test fit-slew {each slew is the steeper of its two steps, in either order} -body {
    set forward [model::fit {1e-3 {100e-9}} {2.5e6 3.3e6} {2.1e6 2.7e6} 1e-4]
    set backward [model::fit {1e-3 {100e-9}} {3.3e6 2.5e6} {2.7e6 2.1e6} 1e-4]
    lmap value [list [dict get $forward slew_rise] [dict get $forward slew_fall] \
        [dict get $backward slew_rise] [dict get $backward slew_fall] [dict get $backward offset]] {expr {double($value)}}
} -result {3300000.0 2700000.0 3300000.0 2700000.0 0.0001}

test fit-delay {the delay is the larger shortfall of the two starts, in either order} -body {
    list [near [model::delay {1.3e-6 1.0e-6} {0.3e-6 0.2e-6}] 1e-6 1e-15] \
        [near [model::delay {1.0e-6 1.3e-6} {0.2e-6 0.3e-6}] 1e-6 1e-15] [model::delay {0.1e-6} {0.2e-6}]
} -result {1 1 0.0}

test error-sign {a slower model reads positive, a faster one negative} -body {
    list [near [model::error_pct 120e-9 100e-9] 20.0 1e-9] [near [model::error_pct 80e-9 100e-9] -20.0 1e-9]
} -result {1 1}

# transistor deck
test deck-header {the corner's header follows the fixture, so that its sampling overrides the fixture's default} -body {
    set deck [model::deck /root header.spice cells.spice /run rhiba]
    expr {[string first ".include header.spice" $deck] > [string first ".include /root/benches/fixture.spice" $deck]}
} -result 1

test deck-input {the input holds each level up to its step and ramps over 2 ns} -body {
    set deck [model::deck /root header.spice cells.spice /run rhiba]
    regexp -line {^vin src 0 dc 0.8 pwl\(0 0.8 3e-06 0.8 3.002e-06 0.81 4e-06 0.81 4.002e-06 0.8 } $deck
} -result 1

test deck-finals {final levels are swept from 0.8 V down to 0.7 V and up to 0.9 V} -body {
    set deck [model::deck /root header.spice cells.spice /run rhiba]
    list [regexp -all -inline -line {^dc .*$} $deck] [regexp -all -line {^meas dc } $deck]
} -result {{{dc vin 0.8 0.7 -0.005} {dc vin 0.8 0.9 0.005}} 5}

# inputs that must fail
test parameters-missing-file {a missing parameter file fails the run} -body {
    model::icarus $root $work absent [file join $work absent.txt] {{0 0.8}} 0.0 1e-6
} -returnCodes error -match glob -result {cannot read *absent.txt}

test parameters-garbled {a garbled parameter file fails the run} -body {
    model::icarus $root $work garbled [case model_garbled.txt] {{0 0.8}} 0.0 1e-6
} -returnCodes error -result {garbled parameter line: 'slew_rise 3,0e6'}

test parameters-twice {a parameter file that gives tau twice fails the run} -body {
    model::parse_parameters [model::contents [case model_twice.txt]]
} -returnCodes error -result {parameter tau given twice}

test parameters-missing {a parameter file without slew_fall fails the run} -body {
    model::parse_parameters [model::contents [case model_missing.txt]]
} -returnCodes error -result {parameter slew_fall is missing}

test output-missing {a missing simulator output fails the run} -body {
    model::samples [model::contents [file join $work never_written.txt]] 1
} -returnCodes error -match glob -result {cannot read *never_written.txt}

test output-garbled {a garbled simulator line fails the run} -body {
    model::samples [model::contents [case spice_garbled.txt]] 3
} -returnCodes error -result {garbled line in simulator output: '2.0e-9 0.7 x 0.75'}

test output-short {a run that ends before the window fails the measurement} -body {
    model::settle [pole 20e-9] 1e-6 4e-6 0.85 100e-6
} -returnCodes error -match glob -result {simulator output ends at *}

test output-offset {ngspice output without the offset line fails the run} -body {
    model::collect "final 0.8 0.80002\nstart 0 0.0\n"
} -returnCodes error -result {no offset in simulator output}

test bench-no-netlist {the bench fails when its netlist is missing} -body {
    set directory [file join $work bench]
    file mkdir $directory
    set code [catch {exec env SIGNOFF_DIR=$directory SIGNOFF_HEADER=[file join $work none.spice] \
        SIGNOFF_NETLIST=[file join $work none.spice] SIGNOFF_VDD=1.2 \
        tclsh [file join $root benches model.tcl] 2>@1} output]
    list $code [string match "*model bench:*" $output]
} -result {1 1}

file delete -force $work
cleanupTests
