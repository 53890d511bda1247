# Sign-off time budget

source [file join [file dirname [info script]] limits.tcl]

namespace eval outlay::budget {
    variable logs {command.log run.log}
    variable sections {
        benches {bench rows {what runs} runs {tt s} {slowest point} {slowest s} {s a run} {start s} {cpu s} {extracted s}}
        faults {fault {what runs} runs {s a run} {cpu s} {extracted s}}
        planned {bench rows {what runs} runs {s a run} basis {cpu s} {extracted s}}
        steps {step s}
        checks {check s}
        total {part s}
    }
    variable positive {runs {tt s} {slowest s} {s a run} {start s} {cpu s}}
}

# Read the [[bench]], [[fault]] and [[cell]] tables of a signoff
# configuration; return a dict of kind to a list of key-value dicts
proc outlay::budget::read_config {path} {
    set text [slurp $path budget]
    set tables [dict create bench {} fault {} cell {}]
    set kind top
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line " \t\r"]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # table header
        if {[regexp {^\[\[?[ \t]*([A-Za-z_]+)[ \t]*\]\]?[ \t]*(#.*)?$} $line -> next]} {
            set tables [close_table $tables $kind $entries]
            set kind $next
            set entries [dict create]
            continue
        }

        # key = value
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*(.*)$} $line -> key rest]} {
            error "budget: $path:$number is not key = value: '$line'"
        }
        if {[catch {outlay::limits::value $rest 0} parsed] || $parsed eq ""} {
            error "budget: $path:$number gives $key a value that cannot be read: '$rest'"
        }
        dict set entries $key [lindex $parsed 1]
    }
    set tables [close_table $tables $kind $entries]
    if {[llength [dict get $tables bench]] == 0} {
        error "budget: $path has no \[\[bench\]\]"
    }
    return $tables
}

proc outlay::budget::close_table {tables kind entries} {
    if {$kind in {bench fault cell}} {
        if {![dict exists $entries name]} {
            error "budget: a \[\[$kind\]\] has no name"
        }
        dict lappend tables $kind $entries
    }
    return $tables
}

# Return the points of a row as signoff names them, for example
# "tt temp=27 vdd=1.62" or "tt sample 3"
proc outlay::budget::row_points {limits row} {
    set spec [dict get $limits specs $row]
    set corners [dict get $limits corners]
    if {[dict exists $spec corners]} {
        set names [dict get $spec corners]
    } elseif {[dict exists $spec samples]} {
        set names [typical $limits]
    } else {
        set names [lmap corner $corners {dict get $corner name}]
    }

    set points {}
    foreach name $names {
        set corner [outlay::limits::corner $limits $name]
        if {[dict exists $spec samples]} {
            for {set sample 1} {$sample <= [dict get $spec samples]} {incr sample} {
                lappend points "$name sample $sample"
            }
            continue
        }
        set conditions [list [list temp [dict get $corner temp] vdd [dict get $corner vdd]]]
        if {[dict exists $spec at]} {
            dict for {key values} [dict get $spec at] {
                set grown {}
                foreach condition $conditions {
                    foreach value $values {
                        lappend grown [dict replace $condition $key $value]
                    }
                }
                set conditions $grown
            }
        }
        foreach condition $conditions {
            set words [list $name]
            dict for {key value} $condition {
                lappend words $key=$value
            }
            lappend points [join $words " "]
        }
    }
    return $points
}

# Samples without corners run at the typical corner, the one whose
# process is tt
proc outlay::budget::typical {limits} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner process] eq "tt"} {
            return [dict get $corner name]
        }
    }
    error "budget: the limits have no corner of process tt for the sampled rows"
}

# Group the rows by bench: a dict of bench to {rows points built}.
# A row whose figure names a cell reads the layout and is left out.
proc outlay::budget::bench_plan {limits config} {
    set benches [lmap bench [dict get $config bench] {dict get $bench name}]
    set cells [lmap cell [dict get $config cell] {dict get $cell name}]
    set plan [dict create]
    dict for {row spec} [dict get $limits specs] {
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {$bench in $cells} {
            continue
        }
        if {![dict exists $plan $bench]} {
            dict set plan $bench [dict create rows {} points {} built [expr {$bench in $benches}] sampled 0]
        }
        dict with plan $bench {
            lappend rows $row
            foreach point [row_points $limits $row] {
                if {$point ni $points} {
                    lappend points $point
                }
            }
            if {[dict exists $spec samples]} {
                set sampled 1
            }
        }
    }

    # built benches in the configuration's order, then the planned ones
    set ordered [dict create]
    foreach bench [concat $benches [dict keys $plan]] {
        if {[dict exists $plan $bench] && ![dict exists $ordered $bench]} {
            dict set ordered $bench [dict get $plan $bench]
        }
    }
    return $ordered
}

# Say in words what a bench runs, from its rows
proc outlay::budget::describe {limits rows} {
    set parts {}
    foreach row $rows {
        set spec [dict get $limits specs $row]
        set count [llength [dict get $limits corners]]
        if {[dict exists $spec corners]} {
            set count [llength [dict get $spec corners]]
        }
        if {[dict exists $spec samples]} {
            set samples [dict get $spec samples]
            if {[dict exists $spec corners]} {
                set part "$samples samples at each of $count corners"
            } else {
                set part "$samples samples at [typical $limits]"
            }
        } elseif {[dict exists $spec at]} {
            set part "every corner, temperature and supply"
        } else {
            set part "every corner"
        }
        if {$part ni $parts} {
            lappend parts $part
        }
    }
    return [join $parts " and "]
}

# Return the recipe lines of a Makefile target
proc outlay::budget::recipe {makefile target} {
    set lines [split [slurp $makefile budget] \n]
    set start [lsearch -regexp $lines "^[regsub -all {[-.]} $target {\\&}]:"]
    if {$start < 0} {
        error "budget: $makefile has no target $target"
    }
    set recipe {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string index $line 0] ne "\t"} {
            break
        }
        lappend recipe [string trim $line]
    }
    return $recipe
}

# What each fault runs: a dict of fault to {what bench target runs}.
# A fault on a row runs that row on the patched block; a command runs
# on a clean and on a patched copy.
proc outlay::budget::fault_plan {limits config makefile plan} {
    set faults [dict create]
    foreach fault [dict get $config fault] {
        set name [dict get $fault name]
        if {[dict exists $fault fails]} {
            if {![regexp {^spec:([A-Za-z0-9_]+)$} [dict get $fault fails] -> row]
                    || ![dict exists $limits specs $row]} {
                error "budget: fault $name fails [dict get $fault fails], which is no row of the limits"
            }
            set bench [lindex [split [dict get $limits specs $row figure] .] 0]
            dict set faults $name [dict create what "the $row row on the patched block" \
                bench $bench target {} runs [llength [row_points $limits $row]]]
            continue
        }
        if {![dict exists $fault command]
                || ![regexp {^make ([A-Za-z0-9_.-]+)$} [dict get $fault command] -> target]} {
            error "budget: fault $name runs neither a row nor one make target"
        }

        # sim of a bench inside the target, or the target as a whole
        set bench {}
        foreach line [recipe $makefile $target] {
            if {[regexp {signoff sim \S+ ([A-Za-z0-9_]+)} $line -> bench]} {
                break
            }
        }
        if {$bench ne ""} {
            if {![dict exists $plan $bench]} {
                error "budget: make $target runs the bench $bench, which no row reads"
            }
            dict set faults $name [dict create \
                what "the $bench bench of make $target, clean and patched" \
                bench $bench target {} runs [expr {2 * [llength [dict get $plan $bench points]]}]]
        } else {
            dict set faults $name [dict create \
                what "make $target, clean and patched" \
                bench {} target $target runs 2]
        }
    }
    return $faults
}

# Return the seconds of a run folder, from its cells.spice, which signoff
# writes first, to its last file
proc outlay::budget::folder_seconds {folder} {
    variable logs
    if {![file isdirectory $folder]} {
        error "budget: no run folder $folder"
    }
    set times [dict create]
    foreach line [split [exec find $folder -maxdepth 1 -type f -printf {%T@ %f\n}] \n] {
        if {[regexp {^([0-9.]+) (.+)$} $line -> time name]} {
            dict set times $name $time
        }
    }
    if {![dict exists $times cells.spice]} {
        error "budget: run folder $folder has no cells.spice"
    }
    set found 0
    foreach log $logs {
        incr found [dict exists $times $log]
    }
    if {!$found} {
        error "budget: run folder $folder has no [join $logs { or }]"
    }
    set last [tcl::mathfunc::max {*}[dict values $times]]
    return [expr {$last - [dict get $times cells.spice]}]
}

# Return {folder seconds} of the longest run folder of a bench. The first
# in name order is kept on a tie.
proc outlay::budget::slowest {bench_folder} {
    if {![file isdirectory $bench_folder]} {
        error "budget: no run folders in $bench_folder"
    }
    set folders [lsort [glob -nocomplain -type d -directory $bench_folder *]]
    if {[llength $folders] == 0} {
        error "budget: no run folders in $bench_folder"
    }
    set best {}
    set most -1
    foreach folder $folders {
        set seconds [folder_seconds $folder]
        if {$seconds > $most} {
            set best $folder
            set most $seconds
        }
    }
    return [list [file tail $best] $most]
}

# Turn a run folder's name into the point that repeats it without a
# sample: {corner temp vdd}
proc outlay::budget::folder_point {limits name} {
    set corner $name
    if {[regexp {^(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $name -> corner temp vdd]} {
        if {[catch {outlay::limits::corner $limits $corner}]} {
            error "budget: run folder $name names no corner of the limits"
        }
        return [list $corner $temp $vdd]
    }
    regexp {^(.+)_sample_[0-9]+$} $name -> corner
    if {[catch {outlay::limits::corner $limits $corner} found]} {
        error "budget: run folder $name names no corner of the limits"
    }
    return [list $corner [dict get $found temp] [dict get $found vdd]]
}

# Read the closing table of step times of a .ci/run log; return a list of
# {step seconds}, the total last
proc outlay::budget::ci_steps {path} {
    set lines [split [slurp $path budget] \n]
    set done [lsearch -all -exact $lines "=== done"]
    if {[llength $done] == 0} {
        error "budget: $path has no table of step times (no '=== done' line)"
    }
    set steps {}
    foreach line [lrange $lines [expr {[lindex $done end] + 1}] end] {
        if {![regexp {^(\S.*?)\s+([0-9]+) s$} $line -> step seconds]} {
            break
        }
        lappend steps [list $step $seconds]
        if {$step eq "total"} {
            break
        }
    }
    if {[lindex $steps end 0] ne "total"} {
        error "budget: $path has no total in its table of step times"
    }
    set names [lmap step $steps {lindex $step 0}]
    foreach needed {{make: tables} {make: signoff}} {
        if {$needed ni $names} {
            error "budget: $path has no step '$needed' in its table of step times"
        }
    }
    return $steps
}

# Read the seconds of signoff's checks in a .ci/run log; return a list of
# {check seconds}
proc outlay::budget::ci_checks {path} {
    set lines [split [slurp $path budget] \n]
    set start [lsearch -exact $lines "=== make: signoff"]
    if {$start < 0} {
        error "budget: $path has no signoff step"
    }
    set checks {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "=== *" $line]} {
            break
        }
        if {[regexp {^(?:PASS|FAIL|OPEN|ERROR)\s+(\S+)\s.*\s([0-9]+) s$} $line -> check seconds]} {
            lappend checks [list $check $seconds]
        }
    }
    set names [lmap check $checks {lindex $check 0}]
    foreach needed {spec faults} {
        if {$needed ni $names} {
            error "budget: $path has no time of signoff's $needed check"
        }
    }
    return $checks
}

# Predict the 2-core total: the steps outside signoff, signoff's checks
# other than the rows and faults as the log gives them, and the CPU
# seconds of the rows and faults shared by 2 cores
proc outlay::budget::predict {steps checks cpu} {
    set outside 0
    foreach step $steps {
        lassign $step name seconds
        if {$name ni {total {make: signoff}}} {
            incr outside $seconds
        }
    }
    set other 0
    foreach check $checks {
        lassign $check name seconds
        if {$name ni {spec faults}} {
            incr other $seconds
        }
    }
    return [list $outside $other [expr {$cpu / 2.0}] [expr {$outside + $other + $cpu / 2.0}]]
}

# Budget file: notes, then sections of a title line, a header and records,
# with " | " between fields

proc outlay::budget::write_file {path notes tables} {
    variable sections
    set lines {}
    foreach note $notes {
        lappend lines "# $note"
    }
    foreach section [dict keys $sections] {
        if {![dict exists $tables $section]} {
            error "budget: no $section to write"
        }
        lappend lines "" $section [join [dict get $sections $section] " | "]
        foreach record [dict get $tables $section] {
            lappend lines [join $record " | "]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read a budget file into {notes tables}, each table a list of records
proc outlay::budget::read_file {path} {
    variable sections
    set lines [split [slurp $path budget] \n]
    set notes {}
    set tables [dict create]
    set section {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        if {[string match "# *" $line] && $section eq ""} {
            lappend notes [string range $line 2 end]
            continue
        }
        if {[string trim $line] eq ""} {
            set section {}
            continue
        }
        if {$section eq ""} {
            if {![dict exists $sections $line] || [dict exists $tables $line]} {
                error "budget: $where is not a section title: '$line'"
            }
            set section $line
            set header [split_fields [lindex $lines $number]]
            if {$header ne [dict get $sections $section]} {
                error "budget: $where is not followed by the header of $section"
            }
            dict set tables $section {}
            set skip 1
            continue
        }
        if {$skip} {
            set skip 0
            continue
        }
        set record [split_fields $line]
        if {[llength $record] != [llength $header]} {
            error "budget: $where has [llength $record] fields where $section has [llength $header]"
        }
        check_record $where $header $record
        dict lappend tables $section $record
    }
    foreach section [dict keys $sections] {
        if {![dict exists $tables $section] || [llength [dict get $tables $section]] == 0} {
            error "budget: $path has no $section"
        }
    }
    return [list $notes $tables]
}

proc outlay::budget::split_fields {line} {
    return [lmap field [split [string map {" | " \x1f} $line] \x1f] {string trim $field}]
}

# Runs and seconds of a run must be above zero, a step may take 0 s, and
# the extracted column may read 'not run' or 'no netlist'
proc outlay::budget::check_record {where header record} {
    variable positive
    foreach name $header value $record {
        if {$value eq ""} {
            error "budget: $where leaves $name empty"
        }
        if {$name in $positive && !([string is double -strict $value] && $value > 0)} {
            error "budget: $where gives $name = '$value', which is not a number above zero"
        }
        if {$name eq "s" && !([string is double -strict $value] && $value >= 0)} {
            error "budget: $where gives $name = '$value', which is not a number of seconds"
        }
        if {$name eq "extracted s" && $value ni {{not run} {no netlist}}
                && !([string is double -strict $value] && $value > 0)
                && !([regexp {^fails after (\S+) s$} $value -> failed]
                    && [string is double -strict $failed] && $failed > 0)} {
            error "budget: $where gives $name = '$value', which is neither seconds,\
                'fails after N s' nor 'not run'"
        }
    }
}

proc outlay::budget::slurp {path who} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$who: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string map {\r\n \n} $text]
}
