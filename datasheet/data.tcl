package require json

namespace eval sheet {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# the sweep report's reader, which datasheet/generate.tcl and the tests source beside this file
proc sheet::read_file {path} {
    if {![file isfile $path]} {
        error "cannot read $path"
    }
    set text [report::read_file $path]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

proc sheet::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# columns of numbers as ngspice's wrdata or a model run writes them, with an optional line of names
proc sheet::table {path} {
    variable number
    set names {}
    set rows {}
    set width 0
    set index 0
    foreach line [split [read_file $path] \n] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set numeric 1
        foreach field $fields {
            if {![regexp $number $field]} {
                set numeric 0
                break
            }
        }
        if {!$numeric} {
            if {[llength $rows] == 0 && [llength $names] == 0} {
                set names $fields
                continue
            }
            error "garbled line $index in $path: [string range $line 0 80]"
        }
        if {$width == 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "line $index in $path has [llength $fields] columns, not $width"
        }
        set row {}
        foreach field $fields {
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows of numbers"
    }
    if {[llength $names] > 0 && [llength $names] != $width} {
        error "$path names [llength $names] columns but holds $width"
    }
    return [dict create names $names rows $rows]
}

# the chosen columns of a table, by index, with time shifted and scaled and a window on the first
proc sheet::columns {table indexes {shift 0.0} {scale 1.0} {from -Inf} {to Inf}} {
    set width [llength [lindex [dict get $table rows] 0]]
    foreach column $indexes {
        if {$column >= $width} {
            error "column $column asked of a table of $width columns"
        }
    }
    set picked {}
    foreach row [dict get $table rows] {
        set time [expr {([lindex $row [lindex $indexes 0]] - $shift) * $scale}]
        if {$time < $from || $time > $to} {
            continue
        }
        set line [list $time]
        foreach column [lrange $indexes 1 end] {
            lappend line [lindex $row $column]
        }
        lappend picked $line
    }
    if {[llength $picked] == 0} {
        error "no row of the table lies between $from and $to"
    }
    return $picked
}

# ports of a subcircuit, continuation lines included
proc sheet::ports {path name} {
    set text [regsub -all {\n\+} [read_file $path] { }]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $name} {
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend ports $field
            }
            return $ports
        }
    }
    error "no subcircuit $name in $path"
}

proc sheet::json {path} {
    if {[catch {::json::json2dict [read_file $path]} result]} {
        error "$path is not readable JSON: $result"
    }
    return $result
}

proc sheet::corner {where} {
    return [lindex [split $where] 0]
}

# how far a value lies toward or beyond the limits; higher is worse
proc sheet::badness {bounds value} {
    set low [expr {[dict exists $bounds min] ? [dict get $bounds min] : ""}]
    set high [expr {[dict exists $bounds max] ? [dict get $bounds max] : ""}]
    if {$low ne "" && $high ne ""} {
        set middle [expr {($low + $high) / 2.0}]
        set half [expr {($high - $low) / 2.0}]
        return [expr {abs($value - $middle) / $half}]
    }
    if {$high ne ""} {
        return $value
    }
    if {$low ne ""} {
        return [expr {-$value}]
    }
    return [expr {abs($value)}]
}

# least, greatest, worst and typical of one row over the runs that values.csv lists; typical is
# the typ corner's figure, its least favourable one where that corner has several runs
proc sheet::spread {values row bounds} {
    set found {}
    foreach value $values {
        if {[dict get $value row] ne $row} {
            continue
        }
        if {[dict get $value value] eq ""} {
            error "row $row has no figure at [dict get $value where]"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "row $row has no figure"
    }
    set result [dict create count [llength $found]]
    foreach value $found {
        set number [dict get $value value]
        set where [dict get $value where]
        if {![dict exists $result least] || $number < [dict get $result least]} {
            dict set result least $number
            dict set result least_where $where
        }
        if {![dict exists $result greatest] || $number > [dict get $result greatest]} {
            dict set result greatest $number
            dict set result greatest_where $where
        }
        set score [badness $bounds $number]
        if {![dict exists $result worst] || $score > [dict get $result score]} {
            dict set result worst $number
            dict set result where $where
            dict set result score $score
        }
        if {[corner $where] eq "typ"} {
            if {![dict exists $result typical] || $score > [dict get $result typical_score]} {
                dict set result typical $number
                dict set result typical_score $score
            }
        }
    }
    if {![dict exists $result typical]} {
        error "row $row has no figure at the typ corner"
    }
    return $result
}

proc sheet::within {bounds value} {
    if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
        return 0
    }
    if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
        return 0
    }
    return 1
}

# a column of a table at one value of another, by linear interpolation
proc sheet::at {table from to point} {
    set previous {}
    foreach row [dict get $table rows] {
        set x [lindex $row $from]
        if {$x == $point} {
            return [lindex $row $to]
        }
        if {$previous ne "" && ($x - $point) * ([lindex $previous $from] - $point) < 0} {
            set x0 [lindex $previous $from]
            set y0 [lindex $previous $to]
            return [expr {$y0 + ([lindex $row $to] - $y0) * ($point - $x0) / ($x - $x0)}]
        }
        set previous $row
    }
    error "the table does not reach $point"
}

# the library's cells and those that a configuration simulates from their extracted layout,
# each cell's own entry taking the place of the library's
proc sheet::cells {path} {
    set library {}
    set extracted {}
    set shared [dict create]
    set cells [dict create]
    set block ""
    set entry [dict create]
    foreach line [concat [split [read_file $path] \n] {{[end]}}] {
        set line [string trim [regsub {#.*} $line {}]]
        if {[string index $line 0] eq "\["} {
            if {$block eq "cell" && [dict exists $entry name]} {
                dict set cells [dict get $entry name] $entry
            }
            set block [string trim $line {[]}]
            set entry [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        if {$block eq "library" && $key eq "cells"} {
            set library [regexp -all -inline {[\w.-]+} [string trim $value {[]}]]
        } elseif {$block eq "library"} {
            dict set shared $key [string trim $value {"}]
        } elseif {$block eq "cell"} {
            dict set entry $key [string trim $value {"}]
        }
    }
    if {[llength $library] == 0} {
        error "$path lists no cells in \[library\]"
    }
    foreach cell $library {
        set settings $shared
        if {[dict exists $cells $cell]} {
            set settings [dict merge $shared [dict get $cells $cell]]
        }
        if {[dict exists $settings layout] && [dict exists $settings parasitics]
                && [dict get $settings parasitics] ne ""} {
            lappend extracted $cell
        }
    }
    return [dict create library $library extracted $extracted]
}

# a LEF abstract's outline and the metal and rectangle of each pin's first port
proc sheet::lef {path} {
    variable number
    set size {}
    set pins [dict create]
    set pin ""
    set layer ""
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $fields 0] {
            SIZE {
                lassign $fields - width by height
                if {$by ne "BY" || ![regexp $number $width] || ![regexp $number $height]} {
                    error "$path: unreadable SIZE line: [string trim $line]"
                }
                set size [list $width $height]
            }
            PIN {
                set pin [lindex $fields 1]
                set layer ""
            }
            LAYER {
                set layer [lindex $fields 1]
            }
            RECT {
                if {$pin eq "" || [dict exists $pins $pin]} {
                    continue
                }
                set corners [lrange $fields 1 4]
                if {[llength $corners] != 4 || [llength [lsearch -all -not -regexp $corners $number]] > 0} {
                    error "$path: unreadable RECT of pin $pin: [string trim $line]"
                }
                if {$layer eq ""} {
                    error "$path: pin $pin has a RECT before its LAYER"
                }
                dict set pins $pin [list $layer {*}$corners]
            }
            END {
                if {$pin ne "" && [lindex $fields 1] eq $pin} {
                    if {![dict exists $pins $pin]} {
                        error "$path: pin $pin has no RECT"
                    }
                    set pin ""
                }
            }
            OBS {
                set pin ""
            }
        }
    }
    if {[llength $size] != 2} {
        error "$path has no SIZE"
    }
    if {[dict size $pins] == 0} {
        error "$path has no PIN"
    }
    return [dict create size $size pins $pins]
}

# the edge of the outline that a pin's rectangle touches, and its place along that edge
proc sheet::edge {size rectangle} {
    lassign $size width height
    lassign $rectangle x0 y0 x1 y1
    set tolerance 1e-3
    if {abs($y0) < $tolerance} {
        return [list bottom [expr {($x0 + $x1) / 2.0}]]
    }
    if {abs($x0) < $tolerance} {
        return [list left [expr {($y0 + $y1) / 2.0}]]
    }
    if {abs($x1 - $width) < $tolerance} {
        return [list right [expr {($y0 + $y1) / 2.0}]]
    }
    if {abs($y1 - $height) < $tolerance} {
        return [list top [expr {($x0 + $x1) / 2.0}]]
    }
    return [list inside [expr {($x0 + $x1) / 2.0}]]
}
