# Study copies of a block

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] resistor.tcl]

namespace eval outlay::study {
    variable cell_model sky130_fd_pr__res_xhigh_po
}

# Return the lines of the kit's section of a process with the passive
# corner swapped in, each include by its full path, as signoff writes them
proc outlay::study::kit_section {process res cap} {
    set lib [outlay::bench::kit_lib]
    if {[catch {open $lib r} channel]} {
        error "study: cannot read the kit library $lib"
    }
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines "^\\.lib $process\\s*\$"]
    if {$start < 0} {
        error "study: the kit library has no section '$process'"
    }
    set end [lsearch -regexp -start $start $lines {^\.endl}]
    if {$end < 0} {
        error "study: section $process of the kit library has no end"
    }
    foreach {name value} [list res $res cap $cap] {
        if {$value ni {typ high low}} {
            error "study: unknown $name corner '$value' (typ, high or low)"
        }
    }
    set body [join [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] \n]
    set passive [dict create typ typical high high low low]
    set body [string map [list parameters_res_nom parameters_res_[string map {typ nom} $res] \
        parameters_cap_nom parameters_cap_[string map {typ nom} $cap] \
        res_typical__cap_typical res_[dict get $passive $res]__cap_[dict get $passive $cap]] $body]

    set folder [file dirname $lib]
    set cards {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> path]} {
            set path [file join $folder $path]
            if {![file readable $path]} {
                error "study: the kit has no [file tail $path] for process $process,\
                    res $res, cap $cap"
            }
            lappend cards ".include $path"
        } elseif {[string match .param* $line]} {
            lappend cards $line
        } else {
            error "study: cannot take '$line' from section $process"
        }
    }
    return $cards
}

# Return the header of a point as signoff writes it: the kit's section, the
# seed, the temperature and the supply
proc outlay::study::header {where process res cap temp vdd} {
    return [list "* $where" {*}[kit_section $process $res $cap] ".option seed=1" \
        ".temp $temp" ".param vdd=$vdd"]
}

# Write the header of a limits corner at a temperature and supply into a
# run folder as header.spice; return its path
proc outlay::study::write_header {run corner temp vdd} {
    set where "[dict get $corner name] temp=$temp vdd=$vdd"
    return [write [file join $run header.spice] [join [header $where [dict get $corner process] \
        [dict get $corner res] [dict get $corner cap] $temp $vdd] \n]\n]
}

# Write the header of a limits corner, or of one of its mismatch samples
# when the sample is above 0, into a run folder; return its path
proc outlay::study::write_point_header {run corner temp vdd sample} {
    if {$sample == 0} {
        return [write_header $run $corner $temp $vdd]
    }
    set where "[dict get $corner name] sample $sample temp=$temp vdd=$vdd"
    return [write [file join $run header.spice] [join [sample_header $where \
        [dict get $corner process] [dict get $corner res] [dict get $corner cap] \
        $temp $vdd $sample] \n]\n]
}

# Return the header of one mismatch sample as signoff writes it: the kit's
# mismatch section of the process, the sample's seed, the temperature and
# the supply. Sample N of a row takes seed N.
proc outlay::study::sample_header {where process res cap temp vdd seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "study: '$seed' is not a sample seed"
    }
    return [list "* $where" {*}[kit_section ${process}_mm $res $cap] ".option seed=$seed" \
        ".temp $temp" ".param vdd=$vdd"]
}

# Return the text of the block's cells, one file after another
proc outlay::study::cells {paths} {
    set text ""
    foreach path $paths {
        if {[catch {open $path r} channel]} {
            error "study: cannot read the cell $path"
        }
        append text [read $channel] \n
        close $channel
    }
    return $text
}

# Write a text into a file, making its folder
proc outlay::study::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return {body heads} of one res_xhigh_po unit in ohm at tnom
proc outlay::study::unit_parts {w l process res} {
    set tnom $outlay::resistor::tnom
    outlay::resistor::check_width $w
    outlay::resistor::check_length $l
    set chosen [outlay::resistor::options [list -res $res -process $process -temp $tnom -tc card]]
    lassign [outlay::resistor::parts $w $chosen] per_um heads
    return [list [expr {$per_um * ($l - $outlay::resistor::lost_length)}] $heads]
}

# Return the copy of a netlist in which every res_xhigh_po instance is a
# linear body and its heads, each with the card's coefficients about tnom,
# and the card's body capacitance. The voltage coefficients are dropped.
# A flat body keeps its tnom value at every temperature, as ngspice runs
# the kit's card.
proc outlay::study::card_resistors {text process res {body card}} {
    variable cell_model
    foreach name {tnom body_tc2 head_tc1 head_tc2} {
        set $name [set outlay::resistor::$name]
    }
    if {$body ni {card flat}} {
        error "study: unknown body coefficients '$body' (card or flat)"
    }
    if {![dict exists $outlay::resistor::sheet $res]} {
        error "study: unknown resistor corner '$res' (one of [dict keys $outlay::resistor::sheet])"
    }
    set sheet [dict get $outlay::resistor::sheet $res]
    set tc1 [format %.6g [outlay::resistor::body_tc1 $sheet]]
    if {$body eq "flat"} {
        lassign {0 0} tc1 body_tc2
    }
    set copy [list \
        ".model card_xhigh_body r tc1=$tc1 tc2=$body_tc2 tnom=$tnom" \
        ".model card_xhigh_head r tc1=$head_tc1 tc2=$head_tc2 tnom=$tnom"]
    set count 0
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string index [string trimleft $line] 0] eq "*"
                || [string first [string tolower $cell_model] [string tolower $line]] < 0} {
            lappend copy $line
            continue
        }

        # Read the instance: name, three nodes, model, w and l alone
        if {![regexp -nocase "^\\s*(x\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$cell_model\\s+(.*)\$" \
                $line -> name node0 node1 sub parameters]} {
            error "study: cannot read the resistor line '[string trim $line]'"
        }
        if {[string index [string trimleft [lindex $lines [expr {$index + 1}]]] 0] eq "+"} {
            error "study: the resistor $name goes on past its line"
        }
        set values {}
        foreach word $parameters {
            if {![regexp -nocase {^(w|l)=(\S+)$} $word -> key value]
                    || ![outlay::bench::is_number $value]} {
                error "study: resistor $name has '$word', not w= or l= with a number"
            }
            dict set values [string tolower $key] $value
        }
        if {[dict size $values] != 2 || [llength $parameters] != 2} {
            error "study: resistor $name needs w and l once each, not '$parameters'"
        }
        set w [dict get $values w]
        set l [dict get $values l]
        if {[catch {unit_parts $w $l $process $res} parts]} {
            error "study: resistor $name: $parts"
        }
        lassign $parts body heads

        # Write the body, the heads and the body capacitance
        set middle [string tolower $name]__body
        set weff [expr {$w - 0.056}]
        lappend copy "* $name: $cell_model w=$w l=$l as linear resistors, $process, res $res" \
            "R${name}_body $node0 $middle [format %.6g $body] card_xhigh_body" \
            "R${name}_heads $middle $node1 [format %.6g $heads] card_xhigh_head" \
            "X${name}_c0 $node0 $sub sky130_fd_pr__model__parasitic__cap_p2ps w=$weff l=[expr {$l + 2.08}] m=0.5" \
            "X${name}_c1 $node1 $sub sky130_fd_pr__model__parasitic__cap_p2ps w=$weff l=[expr {$l + 2.08}] m=0.5"
        incr count
    }
    if {$count == 0} {
        error "study: the netlist holds no $cell_model instance"
    }
    return [join $copy \n]
}

# Return the copy of a netlist with the finger width of some instances of
# one cell times a factor
proc outlay::study::scale_width {text cell instances factor} {
    if {![outlay::bench::is_number $factor] || $factor <= 0} {
        error "study: '$factor' is not a width factor"
    }
    set copy {}
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        }
        set words [regexp -inline -all {\S+} $line]
        if {$inside && [lindex $words 0] in $instances} {
            set name [lindex $words 0]
            if {$name in $found} {
                error "study: $cell places $name twice"
            }
            set widths [lsearch -all -regexp $words {^w=}]
            if {[llength $widths] != 1} {
                error "study: $name in $cell has [llength $widths] widths"
            }
            set index [lindex $widths 0]
            set w [string range [lindex $words $index] 2 end]
            if {![outlay::bench::is_number $w] || $w <= 0} {
                error "study: $name in $cell has the width '$w'"
            }
            lset words $index w=[format %.6g [expr {$w * $factor}]]
            set line [join $words]
            lappend found $name
        }
        lappend copy $line
    }
    foreach name $instances {
        if {$name ni $found} {
            error "study: $cell has no instance $name"
        }
    }
    return [join $copy \n]
}

# Return the relative error of a value against its design value
proc outlay::study::error_of {value design} {
    foreach number [list $value $design] {
        if {![outlay::bench::is_number $number]} {
            error "study: '$number' is not a number"
        }
    }
    if {$design == 0} {
        error "study: a design value of zero"
    }
    return [expr {$value / double($design) - 1}]
}

# Return PASS when a relative error lies within a bound each way
proc outlay::study::within {error bound} {
    return [expr {abs($error) <= $bound ? "PASS" : "FAIL"}]
}

# Return PASS when a value is at or under a maximum
proc outlay::study::under {value maximum} {
    foreach number [list $value $maximum] {
        if {![outlay::bench::is_number $number]} {
            error "study: '$number' is not a number"
        }
    }
    return [expr {$value <= $maximum ? "PASS" : "FAIL"}]
}

# Return the index of the worst of a list: the largest magnitude for
# errors, or the largest value
proc outlay::study::worst {values {sense value}} {
    if {[llength $values] == 0} {
        error "study: no values to pick the worst from"
    }
    set best -1
    set worst_index -1
    for {set index 0} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {![outlay::bench::is_number $value]} {
            error "study: '$value' is not a number"
        }
        set key [expr {$sense eq "magnitude" ? abs($value) : $value}]
        if {$worst_index < 0 || $key > $best} {
            set best $key
            set worst_index $index
        }
    }
    return $worst_index
}

# Run commands in parallel, each in its own folder with its own
# environment; return a dict of name to {code output}. A task is a dict of
# name, folder, command and env. Each prints a line on stderr as it ends,
# so a report on stdout stays the same from run to run.
proc outlay::study::run_all {who jobs tasks {cores {}}} {
    variable finished
    variable output
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "$who: the job count '$jobs' is not a positive integer"
    }

    # Pin each run to a free core of its own when cores are given, so the
    # time of every run is that of one idle core
    set free [pin_cores $who $jobs $cores]
    set pending $tasks
    set running 0
    set results {}
    set finished {}
    array unset output
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set pending [lassign $pending task]
            set name [dict get $task name]
            file mkdir [dict get $task folder]
            set environment {}
            if {[dict exists $task env]} {
                dict for {key value} [dict get $task env] {
                    lappend environment $key=$value
                }
            }
            set pin {}
            if {[llength $free]} {
                set free [lassign $free core]
                set held($name) $core
                set pin [list taskset -c $core]
            }
            set saved [pwd]
            cd [dict get $task folder]
            set code [catch {open |[list {*}$pin env {*}$environment {*}[dict get $task command] 2>@1] r} channel]
            cd $saved
            if {$code} {
                dict set results $name [list 1 "cannot start: $channel"]
                puts stderr "$who: $name could not start"
                if {[info exists held($name)]} {
                    lappend free $held($name)
                }
                continue
            }
            set started($name) [clock milliseconds]
            set output($name) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list outlay::study::collect $name $channel]
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait outlay::study::finished
        foreach {name code} $finished {
            incr running -1
            if {[info exists held($name)]} {
                lappend free $held($name)
            }
            dict set results $name [list $code $output($name)]
            puts stderr [format "%s: %s %s in %.1f s" $who $name [expr {$code ? "failed" : "done"}] \
                [expr {([clock milliseconds] - $started($name)) / 1000.0}]]
        }
        set finished {}
    }
    return $results
}

# Split a study's jobs argument, a count or a comma list of cores such as
# 6,7, into {count cores}
proc outlay::study::jobs_cores {jobs} {
    if {[string match *,* $jobs]} {
        set cores [split $jobs ,]
        return [list [llength $cores] $cores]
    }
    return [list $jobs {}]
}

# Check a list of cores for pinned runs: one a job, each a distinct
# integer, or none at all
proc outlay::study::pin_cores {who jobs cores} {
    if {[llength $cores] == 0} {
        return {}
    }
    if {[llength $cores] != $jobs} {
        error "$who: [llength $cores] cores ($cores) for $jobs jobs"
    }
    foreach core $cores {
        if {![string is integer -strict $core] || $core < 0} {
            error "$who: '$core' is not a core number"
        }
    }
    if {[llength [lsort -unique $cores]] != [llength $cores]} {
        error "$who: a core is given twice in '$cores'"
    }
    if {[auto_execok taskset] eq ""} {
        error "$who: taskset is not on the PATH"
    }
    return $cores
}

proc outlay::study::collect {name channel} {
    variable finished
    variable output
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    lappend finished $name $code
}

# Return how far a figure moves from its reference: the difference for an
# absolute bound, the ratio less one for a relative bound
proc outlay::study::move {value reference kind} {
    foreach number [list $value $reference] {
        if {![outlay::bench::is_number $number]} {
            error "study: '$number' is not a number"
        }
    }
    switch -- $kind {
        absolute {
            return [expr {double($value) - $reference}]
        }
        relative {
            if {$reference == 0} {
                error "study: a relative move from a reference of zero"
            }
            return [expr {$value / double($reference) - 1}]
        }
        default {
            error "study: unknown bound kind '$kind' (absolute or relative)"
        }
    }
}

# Read the figures of a study run from its exit code and output, which
# holds one line "study" and count numbers; a failed, missing or garbled
# run fails
proc outlay::study::line_figures {code output count} {
    if {$code} {
        error "the run failed: [string trim $output]"
    }
    set lines [regexp -all -inline -line {^study .*$} $output]
    if {[llength $lines] != 1} {
        error "the run printed [llength $lines] study lines"
    }
    set line [lindex $lines 0]
    set values [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[llength $values] != $count} {
        set words {zero one two three four five six seven eight nine}
        error "the study line '$line' does not hold [lindex $words $count] figures"
    }
    foreach value $values {
        if {![outlay::bench::is_number $value]} {
            error "the study line '$line' holds '$value', not a number"
        }
    }
    return $values
}

# Judge every step of a series against the run at a quarter of it. Runs
# is a list of {step figures}, figures a dict of name to value, and bounds
# a dict of figure name to {kind bound}. A figure passes when its move is
# strictly under its bound. Returns one dict a judged step, coarsest
# first, with step, reference, moves and pass.
proc outlay::study::judge {runs bounds} {
    if {[dict size $bounds] == 0} {
        error "study: no bounds to judge the steps by"
    }
    set steps {}
    foreach run $runs {
        lassign $run step figures
        if {![outlay::bench::is_number $step] || $step <= 0} {
            error "study: '$step' is not a step"
        }
        foreach name [dict keys $bounds] {
            if {![dict exists $figures $name]} {
                error "study: the run at step $step has no $name"
            }
            if {![outlay::bench::is_number [dict get $figures $name]]} {
                error "study: the $name of the run at step $step is\
                    '[dict get $figures $name]', not a number"
            }
        }
        foreach seen $steps {
            if {abs($seen / double($step) - 1) < 1e-9} {
                error "study: two runs at step $step"
            }
        }
        lappend steps $step
        set table($step) $figures
    }

    # Find each step's quarter among the runs
    set verdicts {}
    foreach step [lsort -real -decreasing $steps] {
        set reference ""
        foreach other $steps {
            if {abs(4.0 * $other / $step - 1) < 1e-9} {
                set reference $other
            }
        }
        if {$reference eq ""} {
            continue
        }
        set moves {}
        set pass 1
        dict for {name rule} $bounds {
            lassign $rule kind bound
            if {![outlay::bench::is_number $bound] || $bound <= 0} {
                error "study: the bound '$bound' of $name is not positive"
            }
            set moved [move [dict get $table($step) $name] [dict get $table($reference) $name] $kind]
            dict set moves $name $moved
            if {!(abs($moved) < $bound)} {
                set pass 0
            }
        }
        lappend verdicts [dict create step $step reference $reference moves $moves pass $pass]
    }
    if {[llength $verdicts] == 0} {
        error "study: no step has a run at a quarter of it"
    }
    return $verdicts
}

# Return 1 when some run of a series is at a quarter of another, so that
# the series can be judged. A step that is not a number counts, to let
# judge name it.
proc outlay::study::has_quarter {runs} {
    set steps [lmap run $runs {lindex $run 0}]
    foreach step $steps {
        if {![outlay::bench::is_number $step] || $step <= 0} {
            return 1
        }
    }
    foreach step $steps {
        foreach other $steps {
            if {abs(4.0 * $other / $step - 1) < 1e-9} {
                return 1
            }
        }
    }
    return 0
}

# Judge every series of a dict of label to runs whose label matches a glob
# pattern, leaving out a series without a run at a quarter of another;
# return a dict of label to verdicts
proc outlay::study::judge_series {groups bounds pattern} {
    set verdicts {}
    dict for {label runs} $groups {
        if {[string match $pattern $label] && [has_quarter $runs]} {
            dict set verdicts $label [judge $runs $bounds]
        }
    }
    return $verdicts
}

# Return the largest step that passes at every point, from a dict of point
# to its verdicts. A step must be judged at every point to be chosen.
proc outlay::study::largest {verdicts} {
    if {[dict size $verdicts] == 0} {
        error "study: no point to choose a step from"
    }
    set steps {}
    dict for {point list} $verdicts {
        foreach verdict $list {
            lappend steps [dict get $verdict step]
        }
    }
    foreach step [lsort -real -decreasing -unique $steps] {
        set passes 1
        dict for {point list} $verdicts {
            set found 0
            foreach verdict $list {
                if {[dict get $verdict step] == $step} {
                    set found 1
                    set passes [expr {$passes && [dict get $verdict pass]}]
                }
            }
            if {!$found} {
                set passes 0
            }
        }
        if {$passes} {
            return $step
        }
    }
    error "study: no step passes at every point"
}
