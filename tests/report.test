package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sweeps report.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

customMatch near [list apply {{expected actual} {
    expr {abs($actual - $expected) <= 1e-6}
}}]

# tolerance moves, known answers in both orders
test move-down {100 ns at 1e-5 against 104 ns at 1e-6} -match near -body {
    report::move_pct 100 104 0
} -result [expr {4.0 / 104 * 100}]
test move-up {50 ns at 1e-5 against 48 ns at 1e-6} -match near -body {
    report::move_pct 50 48 0
} -result [expr {2.0 / 48 * 100}]
test move-scale {a figure near zero is measured against its scale} -match near -body {
    report::move_pct 0.1 0.3 5.0
} -result 4.0

test pairs {figures pair up by row, conditions and order} -body {
    set pairs {}
    foreach move [report::moves [report::values [case tolerance_values.csv]] 1e-05 1e-06] {
        lappend pairs [dict get $move row] [dict get $move where] [dict get $move coarse] [dict get $move fine]
    }
    set pairs
} -result {settle {typ sampling=0} 100 104 settle {typ sampling=0} 50 48 cycle {slow sampling=1} 0.1 0.3}

test tolerance-report {the cycle figure is held to 5% of its limit, settle to itself} -body {
    set output [makeFile {} tolerance.md]
    list [report::tolerance [case tolerance_values.csv] $output run [dict create cycle 100 settle 400]] \
        [regexp {\| cycle \| slow sampling=1 \| 0.1 \| 0.3 \| 4.00 \| within \|} [report::read_file $output]]
} -result {0 1}

# crossings status, both sides of each bound
test crossings-status {limits are held from both sides, stretch rows are reported} -body {
    set output [makeFile {} crossings.md]
    set missed [report::crossings [case crossings.toml] [case crossings_values.csv] $output run]
    set text [report::read_file $output]
    list $missed [regexp {59.9 \| MISSED} $text] [regexp {60.1 \| met} $text] [regexp {401 \| MISSED} $text] \
        [regexp {399 \| met} $text] [regexp {250 \| reported} $text] [regexp {\|  \| not measured} $text]
} -result {3 1 1 1 1 1 1}

# runs without a value, from the sweep's log
test failed-runs {each row's error line, in order, and no fail or note line} -body {
    report::failed_runs [case crossings_signoff.log]
} -result {{startup {1 of 14 runs gave no value: at ff_cold_high sampling=0, ngspice: doAnalyses: TRAN:  Timestep too small; see build/signoff/crossings_hv/spec/startup/ff_cold_high_sampling_0/run.log}} {settle_codes {1 of 12 runs gave no value: at slow code=15 sampling=0, ngspice: Error: Transient op failed | timestep too small}}}
test crossings-failed-runs {runs without a value are counted and listed} -body {
    set output [makeFile {} crossings_failed.md]
    set missed [report::crossings [case crossings.toml] [case crossings_values.csv] $output run crossings [case crossings_signoff.log]]
    set text [report::read_file $output]
    list $missed [regexp {3 of them missed or not measured, and 2 rows with runs that gave no value} $text] \
        [regexp {\| settle_codes \| 1 of 12 runs [^\n]*op failed / timestep too small \|} $text]
} -result {5 1 1}
test crossings-clean-log {a log without errors adds nothing to the count} -body {
    set log [makeFile "FAIL  spec         1 of 2 items passed\n        note: gain: crossings\n" clean.log]
    set output [makeFile {} crossings_clean.md]
    set missed [report::crossings [case crossings.toml] [case crossings_values.csv] $output run crossings $log]
    list $missed [regexp {Runs that gave no value} [report::read_file $output]]
} -result {3 0}

# inputs that must fail
test missing-log {a log that is named but missing fails} -body {
    catch {report::crossings [case crossings.toml] [case crossings_values.csv] [makeFile {} crossings_nolog.md] run crossings [case absent.log]}
} -result 1
test missing-values {a missing values file fails} -body {
    catch {report::values [case absent.csv]}
} -result 1
test garbled-value {a value that is no number fails} -body {
    catch {report::values [case values_garbled.csv]}
} -result 1
test garbled-header {a file without the expected header fails} -body {
    catch {report::values [case values_header.csv]}
} -result 1
test unpaired {a figure without its partner at the other tolerance fails} -body {
    catch {report::moves [report::values [case tolerance_unpaired.csv]] 1e-05 1e-06}
} -result 1
test missing-configuration {a missing configuration fails} -body {
    catch {report::configuration [case absent.toml]}
} -result 1

cleanupTests
