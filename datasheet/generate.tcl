set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root datasheet data.tcl]
source [file join $root datasheet text.tcl]
source [file join $root sweeps report.tcl]
source [file join $root trim trim.tcl]
source [file join $root model fit.tcl]

namespace eval generate {
    variable corners {typ slow fast}
    variable ci_corners {typ slow fast skew}
    variable nominal 4e-6
    variable cells {rhiba_amp rhiba_bias rhiba_trim}
    variable ci build/signoff/rhiba
    variable curves build/signoff/datasheet
    variable work build/datasheet
    variable plots doc/plots
    variable output doc/datasheet.md
    variable colours {typ "#0072b2" slow "#d55e00" fast "#009e73"}
    variable largest_png 100000
}

proc generate::path {args} {
    return [file join $::root {*}$args]
}

# folder of one run, named as signoff names it from the corner and the sorted conditions
proc generate::run_folder {base bench corner conditions} {
    set words [list $corner]
    foreach name [lsort [dict keys $conditions]] {
        lappend words "$name=[dict get $conditions $name]"
    }
    set folder [path $base spec $bench [regsub -all {[^\w.+-]} [join $words " "] _]]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

proc generate::write_data {name rows} {
    variable work
    set lines {}
    foreach row $rows {
        lappend lines [join $row " "]
    }
    set file [path $work $name.dat]
    sheet::write_file $file [join $lines \n]\n
    return $file
}

proc generate::plot {name size script} {
    variable work
    variable plots
    variable largest_png
    set image [path $plots $name.png]
    file mkdir [path $plots]
    file delete $image
    set text "set terminal pngcairo size $size font \"DejaVu Sans,10\"\n"
    append text "set output \"$image\"\nset grid\n$script\nunset output\n"
    set file [path $work $name.gp]
    sheet::write_file $file $text
    if {[catch {exec gnuplot $file 2>@1} message]} {
        error "gnuplot failed on $file: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "gnuplot wrote no $image"
    }
    if {[file size $image] > $largest_png} {
        error "$image is [file size $image] bytes, above $largest_png"
    }
    return $plots/$name.png
}

proc generate::colour {corner} {
    variable colours
    return [dict get $colours $corner]
}

# step response, transistors from the datasheet run and the model from the CI run
proc generate::step_plot {} {
    variable corners
    variable curves
    variable ci
    variable work
    set lines {}
    set errors {}
    foreach corner $corners {
        set table [sheet::table [file join [run_folder $curves step $corner {sampling 0}] step.txt]]
        set final [sheet::at $table 0 1 3.99e-6]
        set rows [sheet::columns $table {0 1 2} 3e-6 1e9 -50 450]
        set file [write_data step_$corner $rows]
        lappend lines "'$file' using 1:2 with lines lw 1.5 lc rgb '[colour $corner]' title '$corner'"
        lappend errors "'$file' using 1:(abs(\$2 - $final)*1e3) with lines lw 1.5 lc rgb '[colour $corner]' title '$corner'"

        set model [sheet::table [file join [run_folder $ci model $corner {sampling 0}] model.txt]]
        set final [sheet::at $model 0 2 6.99e-6]
        set file [write_data step_model_$corner [sheet::columns $model {0 2 1} 6e-6 1e9 -50 450]]
        lappend lines "'$file' using 1:2 with lines lw 1.5 dt 2 lc rgb '[colour $corner]' title '$corner, model'"
        lappend errors "'$file' using 1:(abs(\$2 - $final)*1e3) with lines lw 1.5 dt 2 lc rgb '[colour $corner]' title '$corner, model'"
    }
    set input "'[path $work step_typ.dat]' using 1:3 with lines lw 1 lc rgb '#999999' title 'input'"
    return [plot step 900,420 [join [list \
        "set multiplot layout 1,2" \
        "set xlabel 'time from the input step (ns)'" \
        "set ylabel 'out (V)'" \
        "set xrange \[-50:450\]" \
        "set key bottom right" \
        "plot $input, [join $lines {, }]" \
        "set ylabel 'distance from final value (mV)'" \
        "set logscale y" \
        "set yrange \[0.01:200\]" \
        "set key top right" \
        "set arrow from -50,0.1 to 450,0.1 nohead dt 3 lc rgb '#444444'" \
        "set label '0.1%' at 380,0.13" \
        "plot [join $errors {, }]" \
        "unset multiplot"] \n]]
}

proc generate::loop_plot {} {
    variable corners
    variable curves
    set gain {}
    set phase {}
    foreach corner $corners {
        foreach sampling {0 1} load {10 12} dash {1 2} {
            set table [sheet::table [file join [run_folder $curves bode $corner [list sampling $sampling]] loop.txt]]
            set file [write_data loop_${corner}_$sampling [sheet::columns $table {0 1 2}]]
            set style "with lines lw 1.5 dt $dash lc rgb '[colour $corner]' title '$corner, $load pF'"
            lappend gain "'$file' using 1:2 $style"
            lappend phase "'$file' using 1:3 $style"
        }
    }
    return [plot loop 800,640 [join [list \
        "set multiplot layout 2,1" \
        "set logscale x" \
        "set format x '10^{%L}'" \
        "set xrange \[1:1e9\]" \
        "set ylabel 'loop gain (dB)'" \
        "set key top right" \
        "plot [join $gain {, }]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'loop phase (deg)'" \
        "unset key" \
        "plot [join $phase {, }]" \
        "unset multiplot"] \n]]
}

proc generate::wake_plot {} {
    variable corners
    variable curves
    variable ci
    set lines {}
    foreach corner $corners {
        set folder [run_folder $curves wakeup $corner {sampling 0}]
        set model [run_folder $ci model $corner {sampling 0}]
        foreach start {0 1} rail {vss vdd} {
            set table [sheet::table [file join $folder wake$start.txt]]
            set file [write_data wake_${corner}_$rail [sheet::columns $table {0 1} 100e-9 1e6 -0.1 4]]
            set title [expr {$rail eq "vss" ? "'$corner'" : "''"}]
            lappend lines "'$file' using 1:2 with lines lw 1.5 lc rgb '[colour $corner]' title $title"

            set table [sheet::table [file join $model model_wake_$rail.txt]]
            set file [write_data wake_model_${corner}_$rail [sheet::columns $table {0 2} 100e-9 1e6 -0.1 4]]
            set title [expr {$rail eq "vss" ? "'$corner, model'" : "''"}]
            lappend lines "'$file' using 1:2 with lines lw 1.5 dt 2 lc rgb '[colour $corner]' title $title"
        }
    }
    return [plot wake 900,420 [join [list \
        "set multiplot layout 1,2" \
        "set xlabel 'time from power-down release (us)'" \
        "set ylabel 'out (V)'" \
        "set xrange \[-0.1:4\]" \
        "set key top right" \
        "plot [join $lines {, }]" \
        "set xrange \[0:2.5\]" \
        "set yrange \[0.795:0.805\]" \
        "set ylabel 'out near its final value (V)'" \
        "unset key" \
        "plot [join $lines {, }]" \
        "unset multiplot"] \n]]
}

# readings of the tester sequence, code by code, at 27 C and 1.2 V
proc generate::code_readings {} {
    variable corners
    variable curves
    set result [dict create]
    foreach corner $corners {
        set folder [run_folder $curves codes $corner {sampling 0 temp 27 vdd 1.2}]
        set readings [trim::collect [sheet::read_file [file join $folder sequence.log]] [trim::sequence]]
        dict set result $corner readings $readings
        dict set result $corner figures [trim::figures $readings $generate::nominal]
    }
    return $result
}

proc generate::code_plot {codes} {
    variable corners
    set lines {}
    foreach corner $corners {
        set rows {}
        set readings [dict get $codes $corner readings]
        foreach code [trim::sequence] {
            lappend rows [list $code [expr {[trim::reference $readings $code] * 1e6}] [expr {[trim::current $readings $code] * 1e6}]]
        }
        set file [write_data codes_$corner $rows]
        lappend lines "'$file' using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb '[colour $corner]' title '$corner, reference'"
        lappend lines "'$file' using 1:3 with points pt 6 ps 1.4 lc rgb '[colour $corner]' title '$corner, test pin'"
    }
    set nominal [expr {$generate::nominal * 1e6}]
    return [plot codes 800,480 [join [list \
        "set xlabel 'trim code'" \
        "set ylabel 'current (uA)'" \
        "set xrange \[-0.5:15.5\]" \
        "set xtics 1" \
        "set key top left" \
        "set arrow from -0.5,$nominal to 15.5,$nominal nohead lc rgb '#444444'" \
        "set arrow from -0.5,[expr {$nominal * 0.95}] to 15.5,[expr {$nominal * 0.95}] nohead dt 3 lc rgb '#444444'" \
        "set arrow from -0.5,[expr {$nominal * 1.05}] to 15.5,[expr {$nominal * 1.05}] nohead dt 3 lc rgb '#444444'" \
        "plot [join $lines {, }]"] \n]]
}

proc generate::drift_plot {values} {
    variable corners
    set lines {}
    foreach corner $corners {
        set rows {}
        foreach value $values {
            if {[dict get $value row] ne "drift" || [sheet::corner [dict get $value where]] ne $corner} {
                continue
            }
            if {![regexp {temp=(\S+)} [dict get $value where] -> temperature]} {
                error "drift figure at [dict get $value where] names no temperature"
            }
            lappend rows [list $temperature [dict get $value value]]
        }
        if {[llength $rows] < 2} {
            error "fewer than two drift figures at $corner"
        }
        set file [write_data drift_$corner [lsort -real -index 0 $rows]]
        lappend lines "'$file' using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb '[colour $corner]' title '$corner'"
    }
    return [plot drift 800,440 [join [list \
        "set xlabel 'temperature (C)'" \
        "set ylabel 'reference current from its value at 27 C (%)'" \
        "set xrange \[-25:90\]" \
        "set key top left" \
        "plot [join $lines {, }]"] \n]]
}

# one curve a corner from the bench's NAME.txt, switch open
proc generate::frequency_curves {bench name} {
    variable corners
    variable curves
    set lines {}
    foreach corner $corners {
        set table [sheet::table [file join [run_folder $curves $bench $corner {sampling 0}] $name.txt]]
        set file [write_data ${name}_$corner [sheet::columns $table {0 1}]]
        lappend lines "'$file' using 1:2 with lines lw 1.5 lc rgb '[colour $corner]' title '$corner'"
    }
    return $lines
}

proc generate::psrr_plot {} {
    set lines [frequency_curves psrr psrr]
    return [plot psrr 800,440 [join [list \
        "set logscale x" \
        "set format x '10^{%L}'" \
        "set xrange \[1:1e8\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'supply rejection (dB)'" \
        "set key top right" \
        "plot [join $lines {, }]"] \n]]
}

proc generate::noise_plot {} {
    set lines [frequency_curves density density]
    return [plot noise 800,440 [join [list \
        "set logscale xy" \
        "set format x '10^{%L}'" \
        "set xrange \[10:1e8\]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'input noise density (nV/rtHz)'" \
        "set key top right" \
        "set arrow from 1e5,1 to 1e5,1e4 nohead dt 3 lc rgb '#444444'" \
        "set arrow from 10,40 to 1e8,40 nohead dt 3 lc rgb '#444444'" \
        "plot [join $lines {, }]"] \n]]
}

# a picture of the macro and of each block from its GDS, and its size
proc generate::layouts {} {
    variable cells
    variable plots
    variable largest_png
    foreach name {PYTHON_EXE PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set properties [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set sizes [dict create]
    file mkdir [path $plots]
    foreach cell [concat rhiba $cells] {
        set gds [path build gds $cell.gds]
        if {![file exists $gds]} {
            error "no $gds: run make layout"
        }
        set image [path $plots layout_$cell.png]
        # the macro's picture is drawn smaller to stay within the size of a committed plot
        set pixels [expr {$cell eq "rhiba" ? 560 : 800}]
        if {[catch {exec $::env(PYTHON_EXE) [path datasheet layout.py] $gds $properties $image $pixels 2>@1} printed]} {
            error "layout picture of $cell failed: $printed"
        }
        if {![regexp {([0-9.]+) ([0-9.]+)\s*$} $printed -> width height]} {
            error "layout picture of $cell printed no size: $printed"
        }
        if {[file size $image] > $largest_png} {
            error "$image is [file size $image] bytes, above $largest_png"
        }
        dict set sizes $cell [list $width $height $plots/layout_$cell.png]
    }
    return $sizes
}

# a cell's own run: its area, wiring, verdict and the figures of its own rows
proc generate::cell_report {configuration cell} {
    set file build/signoff/$configuration/report.json
    set report [sheet::json [path $file]]
    set figures [dict get $report figures]
    foreach key [list $cell.area_um2 $cell.wiring_fF] {
        if {![dict exists $figures $key]} {
            error "$file has no figure $key"
        }
    }
    lassign [report::configuration [path signoff $configuration.toml]] bounds
    set rows {}
    foreach {key value} $figures {
        if {![string match spec.* $key]} {
            continue
        }
        set row [string range $key 5 end]
        if {![dict exists $bounds $row]} {
            error "$file has a figure of $row, which signoff/$configuration.toml does not list"
        }
        lappend rows [list $row $value [dict get $bounds $row]]
    }
    if {[llength $rows] == 0} {
        error "$file has no figure of the cell's own rows"
    }
    return [dict create verdict [dict get $report verdict] file $file \
        area [dict get $figures $cell.area_um2] wiring [dict get $figures $cell.wiring_fF] rows $rows]
}

proc generate::block_reports {} {
    variable cells
    set blocks [dict create]
    foreach cell $cells {
        dict set blocks $cell [cell_report $cell $cell]
    }
    return $blocks
}

proc generate::model_parameters {} {
    variable ci_corners
    variable ci
    set result {}
    foreach corner $ci_corners {
        foreach sampling {0 1} {
            set file [file join [run_folder $ci model $corner [list sampling $sampling]] parameters.txt]
            if {[catch {model::parse_parameters [model::contents $file]} parameters]} {
                error "$file: $parameters"
            }
            lappend result [list $corner $sampling $parameters]
        }
    }
    return $result
}

proc generate::main {arguments} {
    variable nominal
    variable ci
    variable curves
    variable output
    lassign $arguments curve_command
    if {$curve_command eq ""} {
        error "usage: tclsh datasheet/generate.tcl \"CURVE RUN COMMAND\""
    }
    file mkdir [path build datasheet]

    set report [sheet::json [path $ci report.json]]
    sheet::read_file [path $ci spec table.md]
    set values [report::values [path $ci spec values.csv]]
    lassign [report::configuration [path signoff rhiba.limits.toml]] locked
    lassign [report::configuration [path signoff rhiba.toml]] own
    set source [text::source [path signoff rhiba.toml]]
    set curve_source [text::source [path sweeps datasheet.toml]]
    set curve_values [report::values [path $curves spec values.csv]]

    set codes [code_readings]
    set images [dict create \
        step [step_plot] loop [loop_plot] wake [wake_plot] codes [code_plot $codes] \
        drift [drift_plot $curve_values] psrr [psrr_plot] noise [noise_plot]]
    set layouts [layouts]
    set blocks [block_reports]
    set macro [cell_report rhiba_macro rhiba]
    set lef [sheet::lef [path build lef rhiba.lef]]
    set model [model_parameters]

    set text [text::document [dict create \
        report $report values $values locked $locked own $own source $source \
        curve_source $curve_source curve_values $curve_values curve_command $curve_command \
        codes $codes nominal $nominal images $images layouts $layouts blocks $blocks macro $macro lef $lef model $model \
        ports [sheet::ports [path spice rhiba.spice] rhiba]]]
    sheet::write_file [path $output] $text
    puts "$output written from $ci and $curves"
}

if {[info exists argv0] && [file tail $argv0] eq "generate.tcl"} {
    if {[catch {generate::main $argv} message]} {
        puts stderr "make datasheet: $message"
        exit 1
    }
}
