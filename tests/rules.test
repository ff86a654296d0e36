package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set folder [makeDirectory rules_layouts]
exec $python [file join $root tests cases rules_layouts.py] $folder

# markers of each rule that the script finds in one case
proc markers {name} {
    set gds [file join $::folder $name.gds]
    set report [file join $::folder $name.lyrdb]
    exec klayout -b -r [file join $::root rules rhiba.drc] -rd input=$gds -rd top_cell=top -rd report=$report
    set handle [open $report]
    set text [read $handle]
    close $handle
    set found {}
    foreach {match rule} [regexp -all -inline {<category>'([^']+)'</category>} $text] {
        dict incr found $rule
    }
    return [lsort -stride 2 $found]
}

# latch-up, tie distance
test lu-19 {n+ area whose far edge is 19 um from a tie} -body {markers lu_19} -result {}
test lu-21 {n+ area whose far edge is 21 um from a tie} -body {markers lu_21} -result {LU.b 1}
test lu-none {n+ area with no tie} -body {markers lu_none} -result {LU.b 1}
test lu-well {n+ area inside a well is not checked} -body {markers lu_well} -result {}
test lu-two-left {far tie left of the near one} -body {markers lu_two_left} -result {}
test lu-two-right {far tie right of the near one} -body {markers lu_two_right} -result {}

# wide-metal spacing, just under and just over
test m1-under {metal1 0.215 um beside a 0.5 um line} -body {markers m1_under} -result {M1.wide 1}
test m1-over {metal1 0.225 um beside a 0.5 um line} -body {markers m1_over} -result {}
test m1-narrow {metal1 beside a line of exactly 0.3 um} -body {markers m1_narrow} -result {}
test m1-short {metal1 over a run of exactly 1 um} -body {markers m1_short} -result {}
foreach layer {m2 m3 m4 m5} {
    set rule [string toupper $layer].wide
    test $layer-under "$layer 0.235 um beside a 0.5 um line" -body [list markers ${layer}_under] -result [list $rule 1]
    test $layer-over "$layer 0.245 um beside a 0.5 um line" -body [list markers ${layer}_over] -result {}
}
test m2-narrow {metal2 beside a line of exactly 0.39 um} -body {markers m2_narrow} -result {}
test wide10-under {metal1 0.59 um beside a 10.5 um line over 10.5 um} -body {markers m1_wide10_under} -result {M1.wide10 1}
test wide10-over {metal1 0.61 um beside a 10.5 um line over 10.5 um} -body {markers m1_wide10_over} -result {}
test wide10-short {metal1 0.59 um over a run of exactly 10 um} -body {markers m1_wide10_short} -result {}
test tm2-under {topmetal2 4.9 um beside a 6 um line over 55 um} -body {markers tm2_under} -result {TM2.wide 1}
test tm2-over {topmetal2 5.1 um beside a 6 um line over 55 um} -body {markers tm2_over} -result {}
test tm2-narrow {topmetal2 beside a line of exactly 5 um} -body {markers tm2_narrow} -result {}

# inputs that must fail
test missing-layout {a missing layout fails the run} -body {
    catch {markers absent} message
} -result 1
test garbled-layout {a file that is no GDS fails the run} -body {
    set handle [open [file join $folder garbled.gds] w]
    puts $handle "not a layout"
    close $handle
    catch {markers garbled}
} -result 1

cleanupTests
