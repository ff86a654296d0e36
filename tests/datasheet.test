package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root datasheet data.tcl]
source [file join $root datasheet text.tcl]
source [file join $root sweeps report.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

customMatch near [list apply {{expected actual} {
    foreach a $actual e $expected {
        if {$a eq "" || $e eq "" || abs($a - $e) > 1e-9 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}}]

proc spread_of {row bounds} {
    set spread [sheet::spread [report::values [case datasheet_values.csv]] $row $bounds]
    return [list [dict get $spread worst] [dict get $spread where] [dict get $spread least] \
        [dict get $spread greatest] [dict get $spread typical]]
}

# waveform tables
test table-names {a wrdata table with its line of names} -body {
    set table [sheet::table [case datasheet_wave.txt]]
    list [dict get $table names] [llength [dict get $table rows]]
} -result {{time v(out) v(inp)} 4}
test table-at {interpolation between samples, rising and falling} -match near -body {
    set table [sheet::table [case datasheet_wave.txt]]
    list [sheet::at $table 0 1 0.5e-6] [sheet::at $table 0 1 2.5e-6] [sheet::at $table 0 2 1e-6]
} -result {0.775 0.845 0.85}
test table-pairs {a plain wrdata table of time and value pairs} -match near -body {
    set table [sheet::table [case datasheet_pairs.txt]]
    sheet::at $table 2 3 1e-6
} -result 0.8
test columns-window {time shifted to the step and scaled to ns, outside rows dropped} -match near -body {
    concat {*}[sheet::columns [sheet::table [case datasheet_wave.txt]] {0 2 1} 1e-6 1e9 0 1500]
} -result {0 0.85 0.8 1000 0.85 0.85}
test table-beyond {a point outside the table fails} -body {
    catch {sheet::at [sheet::table [case datasheet_wave.txt]] 0 1 4e-6}
} -result 1
test table-missing {a missing waveform fails} -body {
    catch {sheet::table [case absent.txt]}
} -result 1
test table-garbled {a value that is no number fails} -body {
    catch {sheet::table [case datasheet_wave_garbled.txt]} message
    string match "garbled line 3*" $message
} -result 1
test table-ragged {rows of unequal width fail} -body {
    catch {sheet::table [case datasheet_wave_ragged.txt]}
} -result 1
test columns-absent {a column beyond the table fails} -body {
    catch {sheet::columns [sheet::table [case datasheet_pairs.txt]] {0 4}}
} -result 1

# worst, least, greatest and typical, in both orders
test spread-min {a lower limit: the least is the worst} -body {
    list [spread_of gain {min 60}] [spread_of gain_reversed {min 60}]
} -result {{70 {slow sampling=0} 70 80 80} {70 {slow sampling=0} 70 80 80}}
test spread-max {an upper limit: the greatest is the worst, and at typ the worse of two} -body {
    list [spread_of settle {max 400}] [spread_of settle_reversed {max 400}]
} -result {{190 {slow sampling=0} 80 190 150} {190 {slow sampling=0} 80 190 150}}
test spread-both {two limits: the figure nearest either limit is the worst} -body {
    list [spread_of trim {min -5 max 5}] [spread_of trim_reversed {min -5 max 5}]
} -result {{-0.4 {fast temp=27 vdd=1.2} -0.4 0.3 0.1} {-0.4 {fast temp=27 vdd=1.2} -0.4 0.3 0.1}}
test spread-none {no limit: the range, and the largest magnitude as the worst} -body {
    spread_of drift {}
} -result {30 {slow temp=85} -21 30 -20}
test spread-absent {a row with no figure fails} -body {
    catch {spread_of offset {max 3}}
} -result 1
test spread-no-typical {a row with no figure at the typ corner fails} -body {
    catch {spread_of cold {max 3}}
} -result 1
test spread-empty {a row whose figure is empty fails} -body {
    catch {spread_of hollow {max 3}}
} -result 1

# ports, reports and configurations
test ports {ports across a continuation line, parameters left out} -body {
    sheet::ports [case datasheet_ports.spice] rhiba
} -result {vdd vss inp sense out pd trim3 itest}
test ports-absent {a subcircuit that is not there fails} -body {
    catch {sheet::ports [case datasheet_ports.spice] rhiba_trim}
} -result 1
test json-garbled {a cut report fails} -body {
    catch {sheet::json [case datasheet_report_garbled.json]}
} -result 1
test json-missing {a missing report fails} -body {
    catch {sheet::json [case absent.json]}
} -result 1
test cells {only a cell with a layout and parasitics is extracted} -body {
    set cells [sheet::cells [case datasheet_cells.toml]]
    list [dict get $cells library] [dict get $cells extracted] [text::source [case datasheet_cells.toml]]
} -result {{rhiba_amp rhiba_bias} rhiba_amp {extracted, with the schematic of rhiba_bias}}

test cells-library {a layout and parasitics in the library extract every cell that does not clear them} -body {
    set cells [sheet::cells [case datasheet_library.toml]]
    list [dict get $cells library] [dict get $cells extracted]
} -result {{rhiba rhiba_trim} rhiba}

# the LEF abstract's pins
test lef-pins {each pin's first port: metal and rectangle; the outline} -body {
    set lef [sheet::lef [case datasheet_pins.lef]]
    list [dict get $lef size] [dict get $lef pins out] [dict keys [dict get $lef pins]]
} -result {{100.000 50.000} {Metal3 0.000 20.000 2.000 22.000} {vss out inp pd}}
test lef-edges {the edge each pin touches, and its place along it} -body {
    set lef [sheet::lef [case datasheet_pins.lef]]
    lmap pin {vss out inp pd} {sheet::edge [dict get $lef size] [lrange [dict get $lef pins $pin] 1 end]}
} -result {{bottom 50.0} {left 21.0} {right 10.5} {top 40.5}}
test lef-garbled {a rectangle that is no number fails} -body {
    catch {sheet::lef [case datasheet_pins_garbled.lef]}
} -result 1
test lef-unsized {an abstract with no SIZE fails} -body {
    catch {sheet::lef [case datasheet_pins_unsized.lef]} message
    set message
} -match glob -result {*has no SIZE}
test lef-missing {a missing abstract fails} -body {
    catch {sheet::lef [case absent.lef]}
} -result 1

# figures as the datasheet prints them
test number {three significant digits with trailing zeros} -body {
    list [text::number 193.712] [text::number 1.30191] [text::number -0.445] [text::number 0.00723683] [text::number 11332.1]
} -result {194 1.30 -0.445 0.00724 11332}
test where {conditions in words} -body {
    list [text::where "slow sampling=1 vcm=0.85"] [text::where "typ sampling=1, sigma of 30 samples"] \
        [text::where "typ temp=27 vdd=1.2 sample 4"]
} -result {{slow, 12 pF, input 0.85 V} {typ, 12 pF, sigma of 30 samples} {typ, 27 C, 1.2 V, sample 4}}

cleanupTests
