# bias trim: step the code, read the test-pin current, pick the code nearest nominal

namespace eval trim {
    variable codes 16
    variable middle 8
    variable limit_pct 5.0
    variable step_us 1.0
}

# the tester's code order
proc trim::sequence {} {
    variable codes
    set codelist {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend codelist $code
    }
    return $codelist
}

# readings are lines "code current [reference]" in amperes; # starts a comment
proc trim::parse {text} {
    variable codes
    set readings [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || [llength $fields] > 3} {
            error "garbled reading: '$line'"
        }
        lassign $fields code current reference
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "garbled reading: '$line'"
        }
        foreach value [lrange $fields 1 end] {
            if {![regexp $number $value]} {
                error "garbled reading: '$line'"
            }
        }
        if {[dict exists $readings $code]} {
            error "code $code read twice"
        }
        if {$reference eq ""} {
            dict set readings $code [list [expr {double($current)}]]
        } else {
            dict set readings $code [list [expr {double($current)}] [expr {double($reference)}]]
        }
    }
    return $readings
}

proc trim::current {readings code} {
    return [lindex [dict get $readings $code] 0]
}

proc trim::reference {readings code} {
    set pair [dict get $readings $code]
    if {[llength $pair] < 2} {
        error "no reference reading at code $code"
    }
    return [lindex $pair 1]
}

# every code must be read, positive and rising; the nearest to nominal wins, the lower code on a tie
proc trim::choose {readings nominal} {
    variable codes
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $readings $code]} {
            error "no reading at code $code"
        }
        set current [current $readings $code]
        if {$current <= 0} {
            error "reading at code $code is not positive: $current"
        }
        if {$code > 0 && $current <= [current $readings [expr {$code - 1}]]} {
            error "current falls from code [expr {$code - 1}] to $code: sign or wiring error"
        }
    }
    set best 0
    set distance [expr {abs([current $readings 0] - $nominal)}]
    for {set code 1} {$code < $codes} {incr code} {
        set here [expr {abs([current $readings $code] - $nominal)}]
        if {$here < $distance * (1.0 - 1e-9)} {
            set best $code
            set distance $here
        }
    }
    return $best
}

proc trim::percent {current nominal} {
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "nominal current is not a positive number: '$nominal'"
    }
    return [expr {($current / $nominal - 1.0) * 100.0}]
}

# figures of one trimmed part: code, residual at the pin, and the reference at the code and at the middle code
proc trim::figures {readings nominal} {
    variable middle
    set code [choose $readings $nominal]
    set result [dict create code $code residual_pct [percent [current $readings $code] $nominal]]
    if {[llength [dict get $readings $code]] > 1} {
        dict set result error_pct [percent [reference $readings $code] $nominal]
        dict set result untrimmed_pct [percent [reference $readings $middle] $nominal]
    }
    return $result
}

proc trim::accepted {figures} {
    variable limit_pct
    return [expr {abs([dict get $figures residual_pct]) <= $limit_pct}]
}

# command-line arguments of a bench: the top level's subcircuit name, then positive numbers
# (the nominal current, and a supply where one is asked for)
proc trim::arguments {arguments names} {
    if {[llength $arguments] != [llength $names]} {
        error "expected [join $names { }], got '[join $arguments { }]'"
    }
    set values [dict create]
    foreach name $names value $arguments {
        if {$name eq "top"} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                error "top level is not a subcircuit name: '$value'"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "$name is not a positive number: '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# values of the named environment variables; a missing one is an error
proc trim::environment {names} {
    set values {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        lappend values $::env($name)
    }
    return $values
}

# tester sequence on the top level top: the code steps through the list, the pin is held at
# 0.6 V through 1 kohm, and a second copy of its trim block (top_trim) held at the in-circuit
# degen draws the reference current; a condition, where given, overrides the header's
# temperature and supply
proc trim::deck {root header netlist top codelist {condition {}}} {
    variable step_us
    set steps [llength $codelist]
    set stop [expr {$steps * $step_us}]
    set lines [list "rhiba trim sequence" \
        ".include $netlist" ".include $root/benches/fixture.spice" \
        ".include $header"]
    if {[dict exists $condition supply]} {
        lappend lines ".param vdd=[dict get $condition supply]"
    }
    lappend lines "vsupply vdd 0 {vdd}" "vin src 0 dc 0.8" "vpd pdsrc 0 dc 0"
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set points {}
        set level -1
        for {set index 0} {$index < $steps} {incr index} {
            set value [expr {([lindex $codelist $index] >> $bit) & 1}]
            set time [expr {$index * $step_us}]
            if {$index == 0} {
                lappend points "0 [expr {$value ? {{vdd}} : 0}]"
            } elseif {$value != $level} {
                lappend points "[format %.4fu [expr {$time - 0.002}]] [expr {$level ? {{vdd}} : 0}]"
                lappend points "[format %.4fu $time] [expr {$value ? {{vdd}} : 0}]"
            }
            set level $value
        }
        lappend lines "vc$bit c$bit 0 pwl([join $points { }])"
    }
    lappend lines \
        "xpins src pdsrc c3 c2 c1 c0 inp pd trim3 trim2 trim1 trim0 0 rhiba_pins" \
        "xdut vdd 0 inp out out pd trim3 trim2 trim1 trim0 itest $top" \
        "xload out 0 rhiba_load" \
        "xrtest itest tester 0 rppd w=1u l=3.58u b=0" \
        "vtester tester 0 0.6" \
        "ehold hold 0 xdut.degen 0 1" \
        "vreference hold copy dc 0" \
        "xcopy vdd 0 trim3 trim2 trim1 trim0 copy copyrz copyrz ${top}_trim" \
        "vcopyrz copyrz 0 0.8" \
        ".control"
    if {[dict exists $condition temperature]} {
        lappend lines "option temp=[dict get $condition temperature]"
    }
    lappend lines "save i(vtester) i(vreference)" \
        "tran 2n [format %.4fu $stop] 0 20n"
    for {set index 0} {$index < $steps} {incr index} {
        set from [format %.4fu [expr {($index + 1) * $step_us - 0.1}]]
        set to [format %.4fu [expr {($index + 1) * $step_us}]]
        lappend lines "meas tran pin$index avg i(vtester) from=$from to=$to" \
            "meas tran reference$index avg i(vreference) from=$from to=$to" \
            "echo \"reading [lindex $codelist $index] \$&pin$index \$&reference$index\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# runs the sequence in ngspice and returns the readings; a failed run is an error
proc trim::simulate {name root header netlist top codelist {condition {}}} {
    set handle [open $name w]
    puts -nonewline $handle [deck $root $header $netlist $top $codelist $condition]
    close $handle
    set log [file rootname $name].log
    if {[catch {exec ngspice -b $name > $log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[catch {collect $output $codelist} readings]} {
        error "$readings in $log"
    }
    return $readings
}

# readings from the simulator's output; an error line or a missing code is an error
proc trim::collect {output codelist} {
    if {[regexp -line {^\s*Error.*$} $output failure]} {
        error "simulator error: [string trim $failure]"
    }
    set text {}
    foreach {all code current reference} [regexp -all -inline -line {^reading (\S+) (\S+) (\S+)\s*$} $output] {
        append text "$code $current $reference\n"
    }
    set readings [parse $text]
    foreach code $codelist {
        if {![dict exists $readings $code]} {
            error "no reading at code $code"
        }
    }
    return $readings
}
