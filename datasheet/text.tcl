namespace eval text {
    # electrical characteristics, parameter and conditions
    variable characteristics {
        gain {{Open-loop DC gain} {input at 0.75 and 0.85 V}}
        gain_hot {{Open-loop DC gain, hot at low supply} {85 C, 1.08 V, every process corner}}
        pm {{Phase margin} {unity gain, 10 pF and 12 pF}}
        settle {{Settling time to 0.1%} {100 mV step, rising and falling}}
        settle_fine {{Settling time to 0.01%} {100 mV step, rising and falling}}
        cycle {{Error 400 ns after a step} {100 mV step 3 us after power-down is released}}
        wake {{Wake-up time} {to within 1 mV, from out at vss and at vdd}}
        startup {{Start-up time} {to within 1 mV after a 1 us supply ramp, pd low}}
        pd {{Supply current in power-down} {}}
        power {{Active power} {quiescent, typ corner only}}
        offset {{Input offset, sigma} {30 mismatch samples, untrimmed}}
        noise {{Input noise density} {100 kHz, estimated from .noise}}
        untrimmed {{Reference current error, untrimmed} {code 1000b, 27 C, 1.2 V}}
        trim {{Reference current error, trimmed} {27 C, 1.2 V}}
        trim_mismatch {{Reference current error, trimmed, with mismatch} {10 samples at typ, 27 C, 1.2 V}}
        drift {{Trimmed reference current drift} {-20 and 85 C, 1.08 and 1.32 V}}
        trim_step {{Trim step} {each code to the next}}
        rz_tracking {{Rz against R/8} {every code}}
        injector {{Start-up injector current} {2.9 us after power-down is released}}
    }
    # rows of the summary alone
    variable bench_rows {
        cycle_typ {Error 400 ns after a step, typ corner}
        cycle_live {Output at the input, end of the duty-cycle run}
        wake_live {Output at the input, end of the wake-up run}
        cycle_start {Output at its rail at release, duty-cycle run}
        wake_start {Output at its rail at release, wake-up run}
        startup_live {Output at the input, end of the supply-ramp run}
        supply_live {Output at the input, active power run}
        load {Bench load against 10 pF or 12 pF}
        ron {Sampling switch on-resistance}
        model {Model settling time against the transistors}
    }
    variable pins {
        vdd {supply {1.08 to 1.32 V} {Supply}}
        vss {supply {0 V} {Ground and substrate}}
        inp {input {0.75 to 0.85 V} {Reference input, from a source with real impedance}}
        sense {input {as out} {Inverting input, tied to out at the load}}
        out {output {0.75 to 0.85 V} {Buffered reference, 10 pF, or 12 pF with the sampling switch closed}}
        pd {input {CMOS} {Power-down, active high}}
        trim3 {input {CMOS} {Trim code, most significant bit, static}}
        trim2 {input {CMOS} {Trim code}}
        trim1 {input {CMOS} {Trim code}}
        trim0 {input {CMOS} {Trim code, least significant bit}}
        itest {output {0.6 V from the tester} {Copy of the reference current for trim, left open in the application}}
    }
}

# three significant digits, trailing zeros kept
proc text::number {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, 2 - $magnitude)}]
    return [format "%.${decimals}f" $value]
}

proc text::signed {value} {
    if {$value > 0} {
        return "+[number $value]"
    }
    return [number $value]
}

# a label in the middle of a sentence; Rz keeps its capital
proc text::lower {label} {
    if {[regexp {^Rz\M} $label]} {
        return $label
    }
    return [string tolower $label 0 0]
}

proc text::where {where} {
    set suffix ""
    if {[regexp {^(.*?), (.*)$} $where -> where suffix]} {
        set suffix ", $suffix"
    }
    set words [split $where]
    set parts [list [lindex $words 0]]
    set index 1
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        incr index
        if {$word eq "sample"} {
            lappend parts "sample [lindex $words $index]"
            incr index
        } elseif {[regexp {^sampling=(\S+)$} $word -> sampling]} {
            lappend parts [expr {$sampling ? "12 pF" : "10 pF"}]
        } elseif {[regexp {^vcm=(\S+)$} $word -> level]} {
            lappend parts "input $level V"
        } elseif {[regexp {^vdd=(\S+)$} $word -> level]} {
            lappend parts "$level V"
        } elseif {[regexp {^temp=(\S+)$} $word -> level]} {
            lappend parts "$level C"
        } elseif {$word ne ""} {
            lappend parts $word
        }
    }
    return "[join $parts {, }]$suffix"
}

proc text::limit {bounds} {
    set unit [expr {[dict exists $bounds unit] ? " [dict get $bounds unit]" : ""}]
    set stretch [expr {[dict exists $bounds stretch] && [dict get $bounds stretch] eq "true"}]
    if {[dict exists $bounds min] && [dict exists $bounds max]} {
        set text "[dict get $bounds min] to [dict get $bounds max]$unit"
    } elseif {[dict exists $bounds min]} {
        set text "at least [dict get $bounds min]$unit"
    } elseif {[dict exists $bounds max]} {
        set text "at most [dict get $bounds max]$unit"
    } else {
        return "none, reported"
    }
    return [expr {$stretch ? "$text (stretch)" : $text}]
}

proc text::bounds {data row} {
    foreach key {locked own} {
        if {[dict exists $data $key $row]} {
            return [dict get $data $key $row]
        }
    }
    error "row $row is in no configuration"
}

proc text::has_limit {bounds} {
    return [expr {[dict exists $bounds min] || [dict exists $bounds max]}]
}

# where the figures come from: the cells a configuration simulates from their layout
proc text::source {path} {
    set cells [sheet::cells $path]
    set plain {}
    foreach cell [dict get $cells library] {
        if {$cell ni [dict get $cells extracted]} {
            lappend plain $cell
        }
    }
    if {[llength $plain] == 0} {
        return extracted
    }
    if {[llength $plain] == [llength [dict get $cells library]]} {
        return schematic
    }
    return "extracted, with the schematic of [join $plain {, }]"
}

proc text::netlist_source {data values row} {
    foreach value $values {
        if {[dict get $value row] eq $row && [dict get $value netlist] eq "schematic"} {
            return schematic
        }
    }
    if {$row eq "model"} {
        return "model against [dict get $data source]"
    }
    return [dict get $data source]
}

proc text::image {path} {
    return [string range $path [string length doc/] end]
}

proc text::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc text::pending_items {report} {
    set items {}
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body items]} {
            continue
        }
        foreach item [dict get $body items] {
            if {[dict exists $item pending]} {
                set name [expr {$check eq "spec" ? "row `[dict get $item name]`" : "$check, [dict get $item name]"}]
                lappend items "$name: [dict get $item pending]"
            }
        }
    }
    return $items
}

proc text::ci_figure {values row} {
    set found {}
    foreach value $values {
        if {[dict get $value row] eq $row && [dict get $value value] ne ""} {
            lappend found $value
        }
    }
    return $found
}

proc text::characteristics {data} {
    variable characteristics
    set rows {}
    dict for {row label} $characteristics {
        set bounds [bounds $data $row]
        set spread [sheet::spread [dict get $data values] $row $bounds]
        set unit [expr {[dict exists $bounds unit] ? [dict get $bounds unit] : ""}]
        lassign $label parameter conditions
        lappend rows [list $parameter $conditions [number [dict get $spread least]] \
            [number [dict get $spread typical]] [number [dict get $spread greatest]] $unit \
            [limit $bounds] `$row`]
    }
    return [table {Parameter Conditions Min Typ Max Unit Limit Row} $rows]
}

proc text::summary {data} {
    variable characteristics
    variable bench_rows
    set rows {}
    set order [dict keys [dict get $data locked]]
    foreach row [dict keys [dict get $data own]] {
        if {$row ni $order} {
            lappend order $row
        }
    }
    foreach row $order {
        set bounds [bounds $data $row]
        if {[dict exists $characteristics $row]} {
            set label [lower [lindex [dict get $characteristics $row] 0]]
        } elseif {[dict exists $bench_rows $row]} {
            set label [lower [dict get $bench_rows $row]]
        } else {
            error "row $row has no label in the datasheet generator"
        }
        set unit [expr {[dict exists $bounds unit] ? " [dict get $bounds unit]" : ""}]
        if {[llength [ci_figure [dict get $data values] $row]] == 0} {
            lappend rows [list "`$row`, $label" [limit $bounds] "not measured" "" ""]
            continue
        }
        set spread [sheet::spread [dict get $data values] $row $bounds]
        set source [netlist_source $data [dict get $data values] $row]
        if {[has_limit $bounds]} {
            set worst "[number [dict get $spread worst]]$unit"
            if {![sheet::within $bounds [dict get $spread worst]]} {
                append worst ", missed"
            }
            set where [where [dict get $spread where]]
        } else {
            set worst "[signed [dict get $spread least]] to [signed [dict get $spread greatest]]$unit"
            set where "[where [dict get $spread least_where]] (least) and [where [dict get $spread greatest_where]] (greatest)"
        }
        lappend rows [list "`$row`, $label" [limit $bounds] $worst $where $source]
    }
    return [table {Row Limit Worst Where Source} $rows]
}

proc text::pin_table {ports lef} {
    variable pins
    set rows {}
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "port $port of rhiba has no entry in the pin table"
        }
        if {![dict exists $lef pins $port]} {
            error "port $port of rhiba has no pin in the LEF abstract"
        }
        lassign [dict get $pins $port] direction level function
        set rectangle [lrange [dict get $lef pins $port] 1 end]
        lassign [sheet::edge [dict get $lef size] $rectangle] edge place
        lassign $rectangle x0 y0 x1 y1
        if {$edge eq "inside"} {
            set where "inside, x = [format %.1f $x0] to [format %.1f $x1] um, y = [format %.1f $y0] to [format %.1f $y1] um"
        } elseif {$edge in {bottom top}} {
            set where "$edge edge, x = [format %.1f $place] um, [format %.1f [expr {$x1 - $x0}]] um wide"
        } else {
            set where "$edge edge, y = [format %.1f $place] um, [format %.1f [expr {$y1 - $y0}]] um wide"
        }
        lappend rows [list $port $direction $level [lindex [dict get $lef pins $port] 0] $where $function]
    }
    foreach port [dict keys $pins] {
        if {$port ni $ports} {
            error "the pin table lists $port, which rhiba does not have"
        }
    }
    return [table {Pin Direction Level Metal Place Function} $rows]
}

proc text::figure {data row} {
    set spread [sheet::spread [dict get $data values] $row [bounds $data $row]]
    set bounds [bounds $data $row]
    set unit [expr {[dict exists $bounds unit] ? " [dict get $bounds unit]" : ""}]
    return "[number [dict get $spread worst]]$unit ([where [dict get $spread where]])"
}

proc text::curve_figure {data row corner} {
    foreach value [dict get $data curve_values] {
        if {[dict get $value row] eq $row && [sheet::corner [dict get $value where]] eq $corner} {
            return [dict get $value value]
        }
    }
    error "the curve run has no figure $row at $corner"
}

proc text::document {data} {
    set report [dict get $data report]
    set images [dict get $data images]
    set source [dict get $data source]
    set curve_source [dict get $data curve_source]
    set ci_run "`signoff run signoff/rhiba.toml`"
    set curve_run "`[dict get $data curve_command]`"
    set verdict "SIGNOFF [dict get $report verdict]"

    append text "# rhiba reference buffer\n\n"
    append text "This datasheet is generated by `make datasheet` (datasheet/generate.tcl) and is not edited by hand. "
    append text "Its figures come from the CI run $ci_run, which ended $verdict (build/signoff/rhiba/spec/table.md, spec/values.csv and report.json), "
    append text "from the block runs `signoff run signoff/CELL.toml` for rhiba_amp, rhiba_bias and rhiba_trim and `signoff run signoff/rhiba_macro.toml` for the macro's layout (build/signoff/CELL/report.json), "
    append text "and from the curve run $curve_run (build/signoff/datasheet/spec/BENCH/), which also makes the transistors' curves. "
    append text "The model's curves come from the model bench of the CI run, and the layout pictures from build/gds/CELL.gds.\n\n"

    append text "rhiba is a unity-gain reference buffer for IHP SG13G2, delivered as a hard macro. "
    append text "It drives the 10 pF reference node of the SAR ADC in a wearable biopotential chip, with a 2 pF sampling capacitor that the converter switches onto the node. "
    append text "The buffer is duty-cycled. Between conversions it is held in power-down, and once power-down is released it must reach its final value within 1 mV in 3 us and then settle a 100 mV step to 0.1% within 400 ns.\n\n"
    append text "A two-stage Miller amplifier (rhiba_amp) follows the 0.8 V input. "
    append text "Its bias is a constant-gm beta multiplier (rhiba_bias), whose resistor is an rppd string trimmed by a 4-bit code, so that I = 1/(2 un Cox R^2 (W/L)). "
    append text "The nulling resistor Rz of the compensation is a second string of the same rppd units, switched by the same code (both strings are in rhiba_trim). "
    append text "gm6 Rz is then a ratio of resistors and devices at every code, and the zero follows the second-stage pole (p2 = z1, Rz = (1/gm6)(1 + CL/Cc)) across process and temperature. "
    append text "Devices are sg13_lv MOS, rppd and cap_cmim only.\n\n"

    append text "## Block diagram\n\n```\n"
    append text {            trim[3:0]                      pd
               |                           |
      +--------v---------+        +--------v---------+
      |   rhiba_trim     |        |   rhiba_bias     |
      | R string  (degen)|<------>| beta multiplier  |--> itest
      | Rz string        |        | start-up, pd_b   |
      +---+---------+----+        +---+---------+----+
          |comp     |out              |nbias    |pd_b
      +---v---------v-----------------v---------v----+
inp --+   rhiba_amp: M1/M2 pair, M3/M4 mirror, M5 tail |
sense-+   M6 PMOS common source, M7 sink, Cc stage1-comp+--> out --+-- 10 pF
      +------------------------------------------------+          +-- TG -- 2 pF
}
    append text "```\n\n"
    append text "The compensation branch runs from stage1 through Cc to comp and through Rz to out. "
    append text "The output is sensed at the load through its own pin (sense), so the loop is closed outside the macro and the drop along the output wire is inside it. "
    append text "The top-level cell rhiba holds the three blocks, the wiring between them, the supply rings, the pins and their antenna diodes, and contains no ideal source, switch or amplifier between the blocks.\n\n"

    append text "## Pins\n\n"
    append text "The pins are listed in the port order of the subcircuit rhiba (spice/rhiba.spice), with the metal and place of each from the LEF abstract build/lef/rhiba.lef that `make layout` writes. "
    append text "The origin is the lower left corner of the macro.\n\n"
    append text [pin_table [dict get $data ports] [dict get $data lef]]
    append text "\ninp, sense, pd and trim3 to trim0 reach only gates, so each has a p+ antenna diode to vdd beside its pin. "
    append text "The trim code is static after trim. Every input of the macro is driven in the testbenches through 1 kOhm of rppd with 2 ns edges.\n\n"

    append text "## Operating conditions\n\n"
    append text [table {Parameter Min Typ Max Unit} {
        {{Supply, vdd} 1.08 1.2 1.32 V}
        {{Temperature} -20 27 85 C}
        {{Input, inp} 0.75 0.8 0.85 V}
        {{Load on out} {} 10 {} pF}
        {{Sampling capacitor behind the switch} {} 2 {} pF}
        {{Source impedance at inp} {} 1 {} kOhm}
    }]
    append text "\nThe signed-off corners combine the extremes of process, supply and temperature, and skew pairs fast NMOS with slow PMOS where the input pair has the least headroom:\n\n"
    append text [table {Corner Process Supply Temperature {rppd and MIM}} {
        {typ tt {1.2 V} {27 C} typical}
        {slow ss {1.08 V} {-20 C} {worst case}}
        {fast ff {1.32 V} {85 C} {best case}}
        {skew fs {1.08 V} {85 C} {best case}}
    }]
    append text "\nThe sampling switch is a transmission gate of sg13_lv devices in the testbench load (rhiba_load in benches/fixture.spice). "
    append text "The rows are run with it open (10 pF) and closed (12 pF).\n\n"

    append text "## Electrical characteristics\n\n"
    append text "All figures in this section come from $ci_run, on one [string map {extracted {extracted layout}} $source] of the whole macro (capacitance only), its three blocks and the wiring between them. "
    append text "Min and Max are the least and greatest figure over the corners typ, slow, fast and skew, with the sampling switch open and closed and each row's own conditions. "
    append text "Typ is the typ corner's figure, the least favourable one where that corner has several runs. "
    append text "The trim code is 1000b unless the conditions say otherwise.\n\n"
    append text [characteristics $data]
    append text "\nThe noise figure is an estimate from .noise in unity gain, because ngspice has no periodic noise analysis and its devices are silent in transient. "
    append text "The untrimmed error and the drift are reported without a limit. "
    append text "The 0.01% settling time is held by a stretch row of the project's own and gates nothing. A tail of about 30 uV (0.03% of the step) decays over some 300 ns after the 0.1% crossing, because the step at the Rz string couples into the interleaved R string and moves the bias.\n\n"

    append text [power_section $data]
    append text [step_section $data]
    append text [trim_section $data]
    append text [rejection_section $data]
    append text [layout_section $data]
    append text [model_section $data]

    append text "## Summary of results\n\n"
    append text "Each row of signoff/rhiba.toml with its worst figure over the corners, from $ci_run. "
    append text "For a row without a limit the range is given. "
    append text "Extracted means one extraction of the drawn macro.\n\n"
    append text [summary $data]
    set open [pending_items $report]
    append text "\nThe run ended $verdict. "
    if {[llength $open] > 0} {
        append text "Its open items are listed in signoff/pending:\n\n"
        foreach item $open {
            append text "- $item\n"
        }
    } else {
        append text "It had no open item.\n"
    }
    return $text
}

proc text::power_section {data} {
    set images [dict get $data images]
    set text "## Power-down and wake-up\n\n"
    append text "While pd is high, a minimum-length NMOS foot switch driven by pd_b opens every path from vdd to vss: under the tail M5, under the sink M7 and under each leg of the beta multiplier. "
    append text "nbias is pulled to vss, the PMOS gate line and stage1 to vdd, and the start-up is disabled. "
    append text "The output floats, and the leakage of M6 pulls it slowly toward vdd.\n\n"
    append text "When pd falls, the start-up pulls the beta multiplier off its zero-current state, the bias settles, and the amplifier slews the output from wherever power-down left it. "
    append text "The worst case is a part whose output has drifted to a rail, so the wake-up is measured from out at vss and from out at vdd. "
    append text "A part powered up with pd low starts by itself once the supply has ramped, and the start-up time covers that case.\n\n"
    set rows {}
    foreach {row parameter} {wake {Wake-up time, from release to within 1 mV} startup {Start-up time, from the end of the supply ramp to within 1 mV} pd {Supply current in power-down} power {Active power} injector {Start-up injector current once the bias runs}} {
        set bounds [bounds $data $row]
        set spread [sheet::spread [dict get $data values] $row $bounds]
        lappend rows [list $parameter [number [dict get $spread least]] [number [dict get $spread typical]] \
            [number [dict get $spread greatest]] [dict get $bounds unit] [limit $bounds]]
    }
    append text "The figures below are from the [dict get $data source] layout, run `signoff run signoff/rhiba.toml`.\n\n"
    append text [table {Parameter Min Typ Max Unit Limit} $rows]
    append text "\n!\[Wake-up from out at vss and at vdd\]([image [dict get $images wake]])\n\n"
    append text "Wake-up at the three corners with the switch open, from out at vss and at vdd, on the [dict get $data curve_source] layout (the curve run, bench wakeup). "
    append text "The dashed curves are the model's, from the model bench of `signoff run signoff/rhiba.toml`. "
    append text "The right-hand panel shows the last millivolts.\n\n"
    return $text
}

proc text::step_section {data} {
    set images [dict get $data images]
    set text "## Step response and stability\n\n"
    append text "The settling time is the time from the input step to the last sample outside 0.1% (100 uV) of the final value. "
    append text "The worst settling time is [figure $data settle] and the least phase margin is [figure $data pm], both on the [dict get $data source] layout from `signoff run signoff/rhiba.toml`.\n\n"
    append text "!\[Step response\]([image [dict get $images step]])\n\n"
    append text "The rising 100 mV step at the three corners with the switch open, on the [dict get $data curve_source] layout (the curve run, bench step). "
    append text "The dashed curves are the model's response to the same step, from the model bench of `signoff run signoff/rhiba.toml`. "
    append text "The right-hand panel shows the distance from the final value against the 0.1% band.\n\n"
    append text "!\[Loop gain and phase\]([image [dict get $images loop]])\n\n"
    append text "Loop gain and phase in unity gain with the input at 0.8 V, broken by a probe between out and sense, with 10 pF (switch open, solid) and 12 pF (switch closed, dashed), on the [dict get $data curve_source] layout (the curve run, bench bode).\n\n"
    return $text
}

proc text::trim_section {data} {
    set images [dict get $data images]
    set codes [dict get $data codes]
    set text "## Trim\n\n"
    append text "The reference current is trimmed once, in production, at 27 C and 1.2 V. "
    append text "The procedure is product code (trim/trim.tcl), and the production tester runs it as follows:\n\n"
    append text "1. Hold itest at 0.6 V through 1 kOhm, with pd low and the input at 0.8 V.\n"
    append text "2. Step the code from 0 to [expr {$trim::codes - 1}], [format %g $trim::step_us] us a code, and read the itest current at the end of each step.\n"
    append text "3. Check that every reading is present, positive and rising with the code. A missing reading or a current that falls as the code rises (a sign or wiring error) fails the part.\n"
    append text "4. Choose the code whose reading is nearest [number [expr {[dict get $data nominal] * 1e6}]] uA, the lower code on a tie.\n"
    append text "5. Reject the part if the reading at the chosen code is more than [format %g $trim::limit_pct]% from [number [expr {[dict get $data nominal] * 1e6}]] uA.\n\n"
    set readings [dict get $codes typ readings]
    set bottom [expr {[trim::reference $readings 0] / [dict get $data nominal]}]
    set top [expr {[trim::reference $readings [expr {$trim::codes - 1}]] / [dict get $data nominal]}]
    append text "At the typ corner the code spans [number $bottom] to [number $top] times the nominal current. "
    append text "The largest step from one code to the next is [figure $data trim_step] from the R string alone on the [dict get $data source] layout (`signoff run signoff/rhiba.toml`), so a good part is within half a step at the test pin. "
    append text "The trim row judges the bias itself. Its testbench reads the reference current of the beta multiplier at the chosen code through a copy of the R string held at the in-circuit degen node.\n\n"
    set rows {}
    foreach corner {typ slow fast} {
        set figures [dict get $codes $corner figures]
        set residual [dict get $figures residual_pct]
        set accepted [expr {[trim::accepted $figures] ? "accepted" : "rejected"}]
        set code [dict get $figures code]
        lappend rows [list $corner "$code ([format %04b $code]b)" [signed $residual] \
            [signed [dict get $figures error_pct]] [signed [dict get $figures untrimmed_pct]] $accepted]
    }
    append text "The procedure at each corner at 27 C and 1.2 V, on the [dict get $data curve_source] layout (the curve run, bench codes):\n\n"
    append text [table {Corner Code {Test pin (%)} {Reference (%)} {Untrimmed reference (%)} Part} $rows]
    append text "\n!\[Reference current against the code\]([image [dict get $images codes]])\n\n"
    append text "The reference current and the test-pin current against the code at 27 C and 1.2 V at each process corner, from the same run on the [dict get $data curve_source] layout. "
    append text "The solid line is the nominal 4 uA and the dotted lines are 5% from it.\n\n"
    append text "!\[Trimmed drift against temperature\]([image [dict get $images drift]])\n\n"
    append text "The reference current of a part trimmed at 27 C and 1.2 V, against temperature at 1.2 V, on the [dict get $data curve_source] layout (the curve run, bench drift). "
    append text "Over the whole range of temperature and supply the drift is [figure_range $data drift], from `signoff run signoff/rhiba.toml` on the [dict get $data source] layout. "
    append text "The constant-gm current rises with temperature as the mobility falls, and no limit is set on the drift.\n\n"
    return $text
}

proc text::figure_range {data row} {
    set spread [sheet::spread [dict get $data values] $row [bounds $data $row]]
    return "[signed [dict get $spread least]]% to [signed [dict get $spread greatest]]%"
}

proc text::rejection_section {data} {
    set images [dict get $data images]
    set text "## Supply rejection and noise\n\n"
    set rows {}
    foreach corner {typ slow fast} {
        lappend rows [list $corner [number [curve_figure $data psrr_dc $corner]] [number [curve_figure $data psrr $corner]] \
            [number [curve_figure $data psrr_100k $corner]] [number [curve_figure $data density $corner]]]
    }
    append text "Supply rejection is the ratio of a small signal on vdd to the one that reaches out, in unity gain with the buffer awake and the switch open. "
    append text "The figures below are from the [dict get $data curve_source] layout (the curve run, benches psrr and density).\n\n"
    append text [table {Corner {Rejection at 1 Hz (dB)} {at 1 kHz (dB)} {at 100 kHz (dB)} {Input noise at 100 kHz (nV/rtHz)}} $rows]
    append text "\n!\[Supply rejection\]([image [dict get $images psrr]])\n\n"
    append text "!\[Input noise density\]([image [dict get $images noise]])\n\n"
    append text "The input-referred noise density in unity gain, an estimate from .noise that includes the 1 kOhm source resistor, from the same run. "
    append text "The dotted lines mark the specification's stretch limit of 40 nV/rtHz at 100 kHz.\n\n"
    return $text
}

proc text::layout_section {data} {
    set blocks [dict get $data blocks]
    set layouts [dict get $data layouts]
    set macro [dict get $data macro]
    set text "## Layout\n\n"
    lassign [dict get $layouts rhiba] width height picture
    set leaves 0.0
    dict for {cell block} $blocks {
        set leaves [expr {$leaves + [dict get $block area]}]
    }
    set area [dict get $macro area]
    append text "The macro is [number $width] x [number $height] um ([format %.0f $area] um2), and its three blocks fill [format %.0f [expr {100.0 * $leaves / $area}]]% of it. "
    append text "layout/rhiba.tcl places the blocks as their own scripts draw them: the amplifier against the left edge with its output stage toward the out pin, the bias block beside its tail and sink rows, and the trim block above the bias block beside the Miller array. "
    append text "vdd and vss run as two rings on Metal5 and TopMetal1, vss outside, and each block's rails reach them through stacked vias. "
    append text "No wire of the top level crosses a cap_cmim array, and the LEF abstract obstructs Metal5 to TopMetal2 over the arrays.\n\n"
    append text "!\[Layout of rhiba\]([image $picture])\n\n"
    append text "rhiba, rendered from build/gds/rhiba.gds with the PDK's layer colours.\n\n"
    set rows {}
    foreach entry [dict get $macro rows] {
        lassign $entry row value bounds
        lappend rows [list "`$row`" [number $value] [dict get $bounds unit] [limit $bounds]]
    }
    append text "`signoff run signoff/rhiba_macro.toml` runs DRC with the PDK's deck, LVS against spice/rhiba.spice, the LEF abstract and one row on the extracted macro, and ended SIGNOFF [dict get $macro verdict]. "
    append text "The macro's extraction has [format %.0f [dict get $macro wiring]] fF of wiring capacitance.\n\n"
    append text [table {Row Worst Unit Limit} $rows]
    append text "\nEach block is drawn by a Magic Tcl script in layout/ from the PDK's device generators, with every port labelled on metal in its top cell. "
    append text "The input pair is a common-centroid quad of self-cascode halves with dummies, M3 and M4 are interdigitated, the Miller capacitor is a 2 x 2 array of cap_cmim units with the three units of the nbias decoupling in a row above it, and the R and Rz strings are interleaved unit by unit with a dummy unit at each end.\n\n"
    set rows {}
    dict for {cell block} $blocks {
        lassign [dict get $layouts $cell] width height
        set own {}
        foreach entry [dict get $block rows] {
            lassign $entry row value bounds
            lappend own "`$row` [number $value] [dict get $bounds unit] ([limit $bounds])"
        }
        lappend rows [list $cell "[number $width] x [number $height] um" "[format %.0f [dict get $block area]] um2" \
            "[format %.0f [dict get $block wiring]] fF" [join $own ", "] "SIGNOFF [dict get $block verdict]"]
    }
    append text "Areas, wiring capacitance and each block's own row come from `signoff run signoff/CELL.toml` on each block (build/signoff/CELL/report.json), which runs DRC with the PDK's deck, LVS against spice/CELL.spice and the row on the extracted block. "
    append text "The sizes are the bounding boxes of build/gds/CELL.gds.\n\n"
    append text [table {Block Size Area {Wiring capacitance} {Own rows, worst} Verdict} $rows]
    append text "\nThe three blocks hold [format %.0f $leaves] um2 in all.\n\n"
    dict for {cell layout} $layouts {
        if {$cell eq "rhiba"} {
            continue
        }
        append text "!\[Layout of $cell\]([image [lindex $layout 2]])\n\n"
        append text "$cell, rendered from build/gds/$cell.gds with the PDK's layer colours.\n\n"
    }
    return $text
}

proc text::model_section {data} {
    set text "## Model\n\n"
    append text "The real-number SystemVerilog model describes rhiba at the converter's level: after a wake-up delay the output follows the input plus the offset through a single pole, limited to the slew rate. "
    append text "Its parameters are fitted at each corner and load from a transient of the transistors in the model bench of `signoff run signoff/rhiba.toml` (build/signoff/rhiba/spec/model/CORNER_sampling_S/parameters.txt), on the [dict get $data source] layout.\n\n"
    set rows {}
    foreach entry [dict get $data model] {
        lassign $entry corner sampling parameters
        lappend rows [list $corner [expr {$sampling ? "12 pF" : "10 pF"}] \
            [number [expr {[dict get $parameters tau] * 1e9}]] \
            [number [expr {[dict get $parameters slew_rise] * 1e-6}]] \
            [number [expr {[dict get $parameters slew_fall] * 1e-6}]] \
            [number [expr {[dict get $parameters offset] * 1e3}]] \
            [number [expr {[dict get $parameters delay] * 1e6}]]]
    }
    append text [table {Corner Load {tau (ns)} {Rising slew (V/us)} {Falling slew (V/us)} {Offset (mV)} {Wake-up delay (us)}} $rows]
    set bounds [bounds $data model]
    if {[llength [ci_figure [dict get $data values] model]] == 0} {
        append text "\nThe model's 0.1% settling time was not measured against the transistors in this run.\n\n"
    } else {
        append text "\nThe model's 0.1% settling time is held within 20% of the transistors' by the row `model`. Its worst difference is [figure $data model]. "
        append text "The step and wake-up plots above draw the model's response over the transistors'.\n\n"
    }
    return $text
}
