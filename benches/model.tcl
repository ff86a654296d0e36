# model bench: fit the real-number model on transistors at this corner, then run both on the 100 mV step
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root model fit.tcl]

if {[catch {trim::environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} paths]} {
    puts stderr "model bench: $paths"
    exit 2
}
lassign $paths directory header netlist supply
if {[catch {trim::arguments $argv {top}} arguments]} {
    puts stderr "model bench: $arguments"
    exit 2
}
set top [dict get $arguments top]

if {[catch {
    # transistors
    set deck [file join $directory fit.sp]
    model::write $deck [model::deck $root $header $netlist $directory $top]
    set figures [model::collect [model::spice $deck]]
    set steps [model::samples [model::contents [file join $directory transistors.txt]] 1]
    set from_vdd [model::samples [model::contents [file join $directory wake_vdd.txt]] 1]
    model::write [file join $directory wake_vss.txt] \
        [model::head [model::contents [file join $directory transistors.txt]] $model::wake_stop]
    foreach {fraction expected} [list 0 0.0 1 $supply] {
        if {![dict exists $figures starts $fraction]} {
            error "no start level of the run from [expr {$fraction ? {vdd} : {vss}}]"
        }
        set start_mv [expr {abs([dict get $figures starts $fraction] - $expected) * 1e3}]
        if {$start_mv > 10} {
            error "the run meant to start at $expected V began $start_mv mV away"
        }
        puts "start_mv = $start_mv"
    }
    set offset [dict get $figures offset]
    set live [model::final $figures 0.8]

    set small_times {}
    foreach fraction $model::bands {
        foreach start $model::small {
            lassign [model::edge $start] before level
            set band [expr {abs($level - $before) * $fraction}]
            dict lappend small_times $fraction \
                [model::settle $steps $start [expr {$start + 1e-6}] [model::final $figures $level] $band]
        }
    }
    set rates {rise {} fall {}}
    foreach start [concat $model::main $model::large] {
        lassign [model::edge $start] before level
        set direction [expr {$level > $before ? "rise" : "fall"}]
        dict lappend rates $direction [model::rate $steps $start [expr {$start + 1e-6}] $model::window]
    }
    set parameters [model::fit $small_times [dict get $rates rise] [dict get $rates fall] $offset]

    # wake-up: transistors against the model with no delay, from vss and from vdd
    set final [expr {0.8 + $offset}]
    set release $model::release
    set wake_transistors [list \
        [model::settle $steps $release $model::wake_stop $live $model::wake_band] \
        [model::settle $from_vdd $release $model::wake_stop $live $model::wake_band]]
    set undelayed [file join $directory undelayed.txt]
    model::write $undelayed [model::format_parameters [dict replace $parameters delay 0.0]]
    set travel {}
    foreach {name level} [list travel_vss 0.0 travel_vdd $supply] {
        set samples [model::icarus $root $directory $name $undelayed {{0 0.8}} $level $model::wake_stop]
        lappend travel [model::settle $samples $release $model::wake_stop $final $model::wake_band]
    }
    dict set parameters delay [model::delay $wake_transistors $travel]
    set file [file join $directory parameters.txt]
    model::write $file [model::format_parameters $parameters]

    # model over the same sequence, and its wake-up from vdd
    set response [model::icarus $root $directory model $file $model::sequence 0.0 $model::stop]
    model::write [file join $directory model_wake_vss.txt] \
        [model::head [model::contents [file join $directory model.txt]] $model::wake_stop]
    set model_vdd [model::icarus $root $directory model_wake_vdd $file {{0 0.8}} $supply $model::wake_stop]
    set wake_model [list \
        [model::settle $response $release $model::wake_stop $final $model::wake_band] \
        [model::settle $model_vdd $release $model::wake_stop $final $model::wake_band]]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# parameters
puts [format "tau_ns = %.4g" [expr {[dict get $parameters tau] * 1e9}]]
puts [format "pole_mhz = %.4g" [expr {1e-6 / (2 * acos(-1) * [dict get $parameters tau])}]]
puts [format "slew_rise_v_us = %.4g" [expr {[dict get $parameters slew_rise] * 1e-6}]]
puts [format "slew_fall_v_us = %.4g" [expr {[dict get $parameters slew_fall] * 1e-6}]]
puts [format "offset_mv = %.4g" [expr {[dict get $parameters offset] * 1e3}]]
puts [format "delay_us = %.4g" [expr {[dict get $parameters delay] * 1e6}]]
foreach name {vss vdd} transistors $wake_transistors model $wake_model {
    puts "wake-up from $name"
    puts [format "wake_us = %.4g" [expr {$transistors * 1e6}]]
    puts [format "model_wake_us = %.4g" [expr {$model * 1e6}]]
}

# the 100 mV step, 0.1 percent settling
foreach start $model::main {
    lassign [model::edge $start] before level band
    set stop [expr {$start + 1e-6}]
    if {[catch {
        set transistors [model::settle $steps $start $stop [model::final $figures $level] $band]
        set model [model::settle $response $start $stop [expr {$level + $offset}] $band]
        set error [model::error_pct $model $transistors]
    } message]} {
        puts stderr "model bench: $message"
        exit 1
    }
    puts [expr {$level > $before ? "rising edge" : "falling edge"}]
    puts [format "settle_ns = %.4g" [expr {$transistors * 1e9}]]
    puts [format "model_ns = %.4g" [expr {$model * 1e9}]]
    puts [format "settle_error_pct = %.4g" $error]
}
