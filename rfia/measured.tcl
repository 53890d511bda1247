# rfia measured against predicted

set rfia_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $rfia_root outlay number.tcl]
source [file join $rfia_root outlay sizefile.tcl]
source [file join $rfia_root outlay table.tcl]
source [file join $rfia_root outlay cmrr.tcl]
source [file join $rfia_root rfia sizing.tcl]

namespace eval rfia::measured {
    variable root $::rfia_root
    variable header {row where value unit netlist}
    variable netlists {schematic layout configured}
    variable card_netlist card_tc

    # Rows of the page: the model's figure and its scale, the values that a
    # testbench gives at a point (one for each held chopper phase), and the
    # tolerance of the difference. Percent is taken of the predicted figure,
    # and dB is 20 log10 of the measured over the predicted noise voltage.
    variable rows {
        gain            {figure gain_db     scale 1.0 phases 2 tolerance 0.1 kind absolute form %.3f}
        supply_current  {figure supply_flat scale 1e6 phases 1 tolerance 5.0 kind percent  form %.2f}
        noise           {figure noise       scale 1e6 phases 1 tolerance 0.5 kind db       form %.2f}
        cmrr            {figure cmrr_db     scale 1.0 phases 1 tolerance 3.0 kind absolute form %.1f}
        phase_margin    {figure dm_pm       scale 1.0 phases 2 tolerance 5.0 kind absolute form %.1f}
        cm_phase_margin {figure cm_pm       scale 1.0 phases 2 tolerance 5.0 kind absolute form %.1f}
        startup         {figure {}          scale 1.0 phases 1 tolerance {}  kind {}       form %.1f}
    }

    # Supply measured on the netlist whose resistor bodies carry the card's
    # coefficient, against the model's card figure
    variable card_tolerance 5.0

    # Noise parts that the noise bench prints, by the model's part names
    variable parts {
        vn_network_uv network vn_pair_uv pair vn_loads_uv load1 vn_stage2_uv stage2
        vn_stage2_loads_uv load2 vn_other_uv other
    }
    variable part_names {
        network Network pair Pair load1 Loads stage2 "Stage 2" load2 "Stage 2 loads"
    }
    variable card_points {{125 1.98} {-40 {}}}
}

# Read a values file of signoff; return its records in file order
proc rfia::measured::read_values {path} {
    variable header
    if {![file isfile $path] || ![file readable $path]} {
        error "measured: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string map {\r\n \n} $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0 || [split [lindex $lines 0] ,] ne $header} {
        error "measured: $path:1 is not the header '[join $header ,]'"
    }

    # Check each line's fields and value
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header] || "" in $fields} {
            error "measured: $path:$number is not a line of [join $header ,]: '$line'"
        }
        lassign $fields row where value unit netlist
        if {![outlay::number::decimal $value]} {
            error "measured: $path:$number gives $row at '$where' as '$value', which is not a finite\
                decimal number"
        }
        lappend records [dict create row $row where $where value $value unit $unit \
            netlist $netlist place $path:$number]
    }
    if {[llength $records] == 0} {
        error "measured: $path holds no values"
    }
    return $records
}

# Return the point of a where text of signoff: corner name, temp and vdd
proc rfia::measured::where_point {limits record} {
    set where [dict get $record where]
    set sample ""
    if {![regexp {^(\S+) temp=(\S+) vdd=(\S+)$} $where -> name temp vdd]
            && ![regexp {^(\S+) sample ([1-9][0-9]*)$} $where -> name sample]} {
        error "measured: [dict get $record place] has a where that is not 'CORNER temp=T vdd=V'\
            or 'CORNER sample N': '$where'"
    }
    set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    if {$name ni $names} {
        error "measured: [dict get $record place] names an unknown corner '$name'\
            (one of [join $names {, }])"
    }

    # A mismatch sample runs at its corner's own temperature and supply
    if {$sample ne ""} {
        set corner [outlay::limits::corner $limits $name]
        set temp [dict get $corner temp]
        set vdd [dict get $corner vdd]
    }
    foreach {key value} [list temp $temp vdd $vdd] {
        if {![outlay::number::decimal $value]} {
            error "measured: [dict get $record place] gives $key '$value', which is not a finite\
                decimal number"
        }
    }
    return [list $name [rfia::sizing::point [outlay::limits::corner $limits $name] $temp $vdd]]
}

# Return the point of a row's points that a measured point names, or fail
proc rfia::measured::row_point {points point row record} {
    foreach candidate $points {
        if {[rfia::sizing::corner_key $candidate] eq [rfia::sizing::corner_key $point]
                && [dict get $candidate temp] == [dict get $point temp]
                && [dict get $candidate vdd] == [dict get $point vdd]} {
            return $candidate
        }
    }
    error "measured: [dict get $record place] gives $row at\
        '[dict get $record where]', which is not a point of the row in the limits"
}

# Return the points of a row, at the chosen corners alone when some are chosen
proc rfia::measured::points {limits row corners} {
    if {$corners ne ""} {
        dict set limits specs $row corners $corners
    }
    return [rfia::sizing::row_points $limits $row]
}

# Sort the records of the testbenches by row and point. Returns a dict of
# values (row, then point name, then the values in file order), points
# (row, then the points in the row's order), single (row, then the point
# names that carry one value for two phases) and left (row or corner, then
# a count of values left out).
proc rfia::measured::collect {limits records chosen corners} {
    variable rows
    variable netlists
    variable card_netlist
    set values [dict create]
    set points [dict create]
    set left [dict create]
    set netlist ""
    foreach row $chosen {
        dict set values $row [dict create]
        dict set points $row [points $limits $row $corners]
    }

    foreach record $records {
        set row [dict get $record row]
        if {![dict exists $limits specs $row]} {
            error "measured: [dict get $record place] names the row '$row', which is not in the limits"
        }
        if {[dict get $record netlist] eq $card_netlist} {
            error "measured: [dict get $record place] is measured on the $card_netlist netlist,\
                which is given with -card"
        }
        if {[dict get $record netlist] ni $netlists} {
            error "measured: [dict get $record place] names the netlist '[dict get $record netlist]'\
                (one of [join $netlists {, }])"
        }
        if {$netlist eq ""} {
            set netlist [dict get $record netlist]
        } elseif {[dict get $record netlist] ne $netlist} {
            error "measured: [dict get $record place] is measured on the\
                [dict get $record netlist] netlist and earlier lines on the $netlist netlist"
        }
        set unit [dict get $limits specs $row unit]
        if {[dict get $record unit] ne $unit} {
            error "measured: [dict get $record place] gives $row in '[dict get $record unit]',\
                where the limits give $unit"
        }
        lassign [where_point $limits $record] name point

        # Count values of other rows and corners as left out
        if {$row ni $chosen} {
            dict incr left "row $row"
            continue
        }
        if {$corners ne "" && $name ni $corners} {
            dict incr left "corner $name"
            continue
        }
        set where [rfia::sizing::describe [row_point [dict get $points $row] $point $row $record]]
        set list {}
        if {[dict exists $values $row $where]} {
            set list [dict get $values $row $where]
        }
        dict set values $row $where [linsert $list end [dict get $record value]]
    }

    # Every point of every row, each with one value or one a phase
    set single [dict create]
    foreach row $chosen {
        if {[dict size [dict get $values $row]] == 0} {
            error "measured: the values hold no $row; give the run that measured it, or leave the\
                row out of -rows"
        }
        set phases [dict get $rows $row phases]
        dict set single $row {}
        foreach point [dict get $points $row] {
            set where [rfia::sizing::describe $point]
            if {![dict exists $values $row $where]} {
                error "measured: no value of $row at $where; the page needs every point of the row"
            }
            set count [llength [dict get $values $row $where]]
            if {[dict exists $limits specs $row samples]} {
                set samples [dict get $limits specs $row samples]
                if {$count != $samples} {
                    error "measured: $count values of $row at $where, where the row has\
                        $samples samples"
                }
                continue
            }
            if {$count > $phases} {
                error "measured: $count values of $row at $where, where the row has\
                    $phases a point"
            }
            if {$count < $phases} {
                dict lappend single $row $where
            }
        }
    }
    return [dict create values $values points $points single $single left $left netlist $netlist]
}

# Sort the supply measured on the card's netlist by point. Every value
# must be of the supply row, one a point, with the points of the design
# review among them.
proc rfia::measured::collect_card {limits records corners} {
    variable card_netlist
    variable card_points
    set points [points $limits supply_current $corners]
    set values [dict create]
    set left 0
    foreach record $records {
        if {[dict get $record row] ne "supply_current"} {
            error "measured: [dict get $record place] gives [dict get $record row], and the\
                card-coefficient copy gives supply_current alone"
        }
        if {[dict get $record netlist] ne $card_netlist} {
            error "measured: [dict get $record place] is measured on the\
                '[dict get $record netlist]' netlist, not $card_netlist"
        }
        if {[dict get $record unit] ne [dict get $limits specs supply_current unit]} {
            error "measured: [dict get $record place] gives supply_current in\
                '[dict get $record unit]', where the limits give\
                [dict get $limits specs supply_current unit]"
        }
        lassign [where_point $limits $record] name point
        if {$corners ne "" && $name ni $corners} {
            incr left
            continue
        }
        set where [rfia::sizing::describe [row_point $points $point supply_current $record]]
        if {[dict exists $values $where]} {
            error "measured: [dict get $record place] gives supply_current at $where a second time"
        }
        dict set values $where [dict get $record value]
    }

    # Points of the review: 125 degC at 1.98 V, and -40 degC
    foreach need $card_points {
        lassign $need temp vdd
        set found 0
        foreach point $points {
            if {[dict get $point temp] == $temp && ($vdd eq "" || [dict get $point vdd] == $vdd)
                    && [dict exists $values [rfia::sizing::describe $point]]} {
                set found 1
            }
        }
        if {!$found} {
            set text "$temp degC[expr {$vdd eq "" ? "" : " and $vdd V"}]"
            error "measured: the card-coefficient supply has no value at $text"
        }
    }
    set ordered [dict create]
    foreach point $points {
        set where [rfia::sizing::describe $point]
        if {[dict exists $values $where]} {
            dict set ordered $where [dict get $values $where]
        }
    }
    return [dict create values $ordered left $left]
}

# Return the difference of a measured value to a prediction, in the unit
# or in percent of the prediction
proc rfia::measured::difference {measured predicted kind} {
    if {$kind eq "percent"} {
        return [expr {100.0 * ($measured - $predicted) / $predicted}]
    }
    if {$kind eq "db"} {
        if {$measured <= 0 || $predicted <= 0} {
            error "measured: a figure of $measured against $predicted has no dB difference"
        }
        return [expr {20 * log10(double($measured) / $predicted)}]
    }
    return [expr {$measured - $predicted}]
}

# Tell whether a difference is over its tolerance
proc rfia::measured::over {difference tolerance} {
    return [expr {abs($difference) > $tolerance}]
}

# Compare a row at its points. Each entry is {where predicted values
# differences marks}, with one value and difference a phase.
proc rfia::measured::compare {entries kind tolerance} {
    set result {}
    foreach entry $entries {
        lassign $entry where predicted values
        set differences {}
        set marks {}
        foreach value $values {
            set difference [difference $value $predicted $kind]
            lappend differences $difference
            lappend marks [over $difference $tolerance]
        }
        lappend result [list $where $predicted $values $differences $marks]
    }
    return $result
}

# Return the largest difference of compared entries as a dict of where,
# phase and value; the first wins a tie
proc rfia::measured::largest {compared} {
    set records {}
    foreach entry $compared {
        lassign $entry where predicted values differences
        set phase 0
        foreach difference $differences {
            incr phase
            lappend records [dict create where $where phase $phase value $difference \
                size [expr {abs($difference)}]]
        }
    }
    return [outlay::sizer::worst $records size max]
}

# Return the marked points of compared entries, each as {where phase difference}
proc rfia::measured::marked {compared} {
    set list {}
    foreach entry $compared {
        lassign $entry where predicted values differences marks
        set phase 0
        foreach difference $differences mark $marks {
            incr phase
            if {$mark} {
                lappend list [list $where $phase $difference]
            }
        }
    }
    return $list
}

# Return the model's figures at every point that a row needs
proc rfia::measured::predict {sizes limits chosen corners card} {
    variable rows
    set model_rows {}
    foreach row $chosen {
        if {[dict get $rows $row figure] ne ""} {
            lappend model_rows $row
        }
    }
    if {$card && "supply_current" ni $model_rows} {
        lappend model_rows supply_current
    }
    if {$model_rows eq ""} {
        return [dict create]
    }
    if {$corners ne ""} {
        foreach row $model_rows {
            dict set limits specs $row corners $corners
        }
    }
    return [dict get [rfia::network::evaluate $sizes $limits $model_rows] figures]
}

# Text of a difference cell
proc rfia::measured::difference_text {difference kind form} {
    if {$kind eq "percent" || $kind eq "db"} {
        return [format %+.2f $difference]
    }
    return [format %+[string range $form 1 end] $difference]
}

proc rfia::measured::phase_text {phase phases} {
    return [expr {$phases > 1 ? ", phase $phase" : ""}]
}

# Return the 3 sigma figure of a ratio in dB from its samples in dB: the
# rms of the inverse ratio is taken as its sigma about zero, as for the
# common-mode conversion of a network whose mismatch has no mean
proc rfia::measured::three_sigma_db {values} {
    if {[llength $values] < 2} {
        error "measured: a 3 sigma figure needs at least two samples"
    }
    return [expr {[outlay::cmrr::rms_db $values] - 20 * log10(3)}]
}

# Table of a row of mismatch samples: the model's 3 sigma figure against the
# samples' own, and the worst sample beside them
proc rfia::measured::samples_table {row compared measured unit form} {
    set table_rows {}
    foreach entry $compared {
        lassign $entry where predicted values differences row_marks
        set samples [dict get $measured values $row $where]
        lappend table_rows [list $where [format $form $predicted] [format $form [lindex $values 0]] \
            [difference_text [lindex $differences 0] absolute $form] [llength $samples] \
            [format $form [tcl::mathfunc::min {*}$samples]] [expr {[lindex $row_marks 0] ? "over" : ""}]]
    }
    return [rfia::network::table [list Point "Predicted 3 sigma $unit" "Samples 3 sigma $unit" \
        "Difference $unit" Samples "Worst sample $unit" Marked] $table_rows]
}

# Table of a row with one value a point
proc rfia::measured::single_table {row compared unit form kind} {
    set table_rows {}
    foreach entry $compared {
        lassign $entry where predicted values differences row_marks
        lappend table_rows [list $where [format $form $predicted] [format $form [lindex $values 0]] \
            [difference_text [lindex $differences 0] $kind $form] \
            [expr {[lindex $row_marks 0] ? "over" : ""}]]
    }
    set difference [expr {$kind eq "db" ? "Difference dB" : "Difference $unit"}]
    return [rfia::network::table [list Point "Predicted $unit" "Measured $unit" $difference Marked] \
        $table_rows]
}

# Read the noise parts that the noise bench printed in each run folder of a
# signoff run; returns a dict of point text to part to uVrms
proc rfia::measured::read_parts {limits folder} {
    variable parts
    if {![file isdirectory $folder]} {
        error "measured: $folder is not a folder of noise runs"
    }
    set result [dict create]
    foreach run [lsort [glob -nocomplain -type d -directory $folder *]] {
        set name [file tail $run]
        if {![regexp {^(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $name -> corner temp vdd]} {
            error "measured: the noise run folder $name is not CORNER_temp_T_vdd_V"
        }
        set log [file join $run command.log]
        if {![file readable $log]} {
            error "measured: the noise run $name has no command.log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set record [dict create row noise where "$corner temp=$temp vdd=$vdd" place $log]
        set where [rfia::sizing::describe [lindex [where_point $limits $record] 1]]
        set values [dict create]
        foreach line [split $text \n] {
            if {[regexp {^(vn_\w+_uv) = (\S+)$} $line -> key value]
                    && [dict exists $parts $key]} {
                if {![outlay::number::decimal $value]} {
                    error "measured: $log gives $key as '$value', which is not a number"
                }
                if {[dict exists $values [dict get $parts $key]]} {
                    error "measured: $log gives $key twice"
                }
                dict set values [dict get $parts $key] $value
            }
        }
        dict for {key part} $parts {
            if {![dict exists $values $part]} {
                error "measured: $log has no $key"
            }
        }
        dict set result $where $values
    }
    if {[dict size $result] == 0} {
        error "measured: $folder holds no noise run"
    }
    return $result
}

# Section of the noise parts, each predicted and measured
proc rfia::measured::parts_section {parts figures wheres} {
    variable part_names
    set lines [list "Noise by part" "~~~~~~~~~~~~~" "" \
        "Each part is referred to the input over 1 Hz to 1 kHz in uVrms, predicted / measured, in the" \
        "phase that the bench reports. The noise bench also reads the tail, bias and common-mode" \
        "amplifier, which the model leaves out as common mode, in its own column. The model takes" \
        "R1 and R2 at the worse of the card's temperature coefficient and ngspice's flat body, which" \
        "at -40 degC is the card's, about 17 % higher, while the bench injects the flat body's" \
        "noise. The network part therefore reads some 0.7 dB under the model at -40 degC." ""]
    set header [list Point]
    foreach {part title} $part_names {
        lappend header $title
    }
    lappend header "Other, measured"
    foreach where [dict keys $parts] {
        if {$where ni $wheres} {
            error "measured: the noise runs hold parts at $where, which is not a point of the row"
        }
    }
    set table_rows {}
    foreach where $wheres {
        if {![dict exists $parts $where]} {
            error "measured: the noise runs hold no parts at $where"
        }
        set values [dict get $parts $where]
        set model [dict get $figures $where noise_parts]
        set cells [list $where]
        foreach {part title} $part_names {
            lappend cells "[format %.2f [expr {1e6 * sqrt([dict get $model $part])}]] /\
                [format %.2f [dict get $values $part]]"
        }
        lappend cells [format %.4f [dict get $values other]]
        lappend table_rows $cells
    }
    lappend lines [rfia::network::table $header $table_rows] ""
    return $lines
}

# Return the page, doc/measured.rst
proc rfia::measured::page_text {limits options inputs measured card figures {parts {}}} {
    variable rows
    variable card_tolerance
    set table rfia::network::table
    set chosen [dict get $options -rows]
    set unit_of [dict create]
    foreach row [dict keys $rows] {
        dict set unit_of $row [dict get $limits specs $row unit]
    }

    set lines {}
    lappend lines "Measured against predicted" "==========================" "" \
        ".. Generated by rfia/measured.tcl with \`make measured\` from the testbench values of the" \
        "   runs named below and the closed-loop model; do not edit." ""
    lappend lines \
        "This page sets the rows that the Release 2 testbenches measure on \`\`rfia\`\` beside the figures" \
        "that the closed-loop model predicts at the same points with the sizes in rfia/sizes.tcl." \
        "A point is named by its process, resistor and capacitor corner, temperature and supply, as in" \
        "the sizing report. Each difference is the measured value less the predicted one. A row held in" \
        "each chopper phase gives two values a point, phase 1 and phase 2 in the order of the run." ""

    # Runs
    set run_rows {}
    foreach input $inputs {
        lassign $input path label netlist count
        lappend run_rows [list [rfia::sizing::relative $path] $label $netlist $count]
    }
    lappend lines "Runs" "----" "" [$table {File Run Netlist Values} $run_rows] ""
    set notes {}
    set others [lmap row [dict keys $rows] {expr {$row in $chosen ? [continue] : $row}}]
    if {$others ne ""} {
        lappend notes "The rows [join $others {, }] were not compared in this page."
    }
    if {[dict get $options -corners] ne ""} {
        lappend notes "Only the corners [join [dict get $options -corners] {, }] were compared."
    }
    set left {}
    dict for {name count} [dict get $measured left] {
        lappend left "$count of $name"
    }
    if {$card ne "" && [dict get $card left] > 0} {
        lappend left "[dict get $card left] of the card-coefficient copy"
    }
    if {$left ne ""} {
        lappend notes "Values outside the page were left out: [join $left {, }]."
    }
    if {$notes ne ""} {
        lappend lines [join $notes " "] ""
    }

    # Compare each row
    set compared [dict create]
    foreach row $chosen {
        if {[dict get $rows $row figure] eq ""} {
            continue
        }
        set entries {}
        foreach point [dict get $measured points $row] {
            set where [rfia::sizing::describe $point]
            set predicted [expr {[dict get $rows $row scale] * [dict get $figures $where [dict get $rows $row figure]]}]
            set values [dict get $measured values $row $where]
            if {[dict exists $limits specs $row samples]} {
                set values [list [three_sigma_db $values]]
            }
            lappend entries [list $where $predicted $values]
        }
        dict set compared $row [compare $entries [dict get $rows $row kind] [dict get $rows $row tolerance]]
    }
    if {$card ne ""} {
        set entries {}
        dict for {where value} [dict get $card values] {
            lappend entries [list $where [expr {1e6 * [dict get $figures $where supply]}] [list $value]]
        }
        set card_compared [compare $entries percent $card_tolerance]
    }

    # Summary
    set summary {}
    set marks {}
    foreach row $chosen {
        if {![dict exists $compared $row]} {
            lappend summary [list $row "not predicted" "" "" ""]
            continue
        }
        set kind [dict get $rows $row kind]
        set unit [dict get $unit_of $row]
        if {$kind ne "absolute"} {
            set unit [dict get {percent % db dB} $kind]
        }
        set top [largest [dict get $compared $row]]
        set phases [dict get $rows $row phases]
        set row_marks [marked [dict get $compared $row]]
        lappend summary [list $row "[dict get $rows $row tolerance] $unit" \
            "[difference_text [dict get $top value] $kind [dict get $rows $row form]] $unit" \
            "[dict get $top where][phase_text [dict get $top phase] $phases]" [llength $row_marks]]
        foreach mark $row_marks {
            lassign $mark where phase difference
            lappend marks "$row at $where[phase_text $phase $phases]:\
                [difference_text $difference $kind [dict get $rows $row form]] $unit"
        }
    }
    if {$card ne ""} {
        set top [largest $card_compared]
        set card_marks [marked $card_compared]
        lappend summary [list "supply_current, card copy" "$card_tolerance %" \
            "[difference_text [dict get $top value] percent %.2f] %" [dict get $top where] \
            [llength $card_marks]]
        foreach mark $card_marks {
            lassign $mark where phase difference
            lappend marks "supply_current, card copy, at $where: [difference_text $difference percent %.2f] %"
        }
    }
    lappend lines "Summary" "-------" "" \
        "A difference over the tolerance is marked. The supply is compared in percent of the prediction." ""
    lappend lines [$table {Row Tolerance "Largest difference" Point Marked} $summary] ""

    lappend lines "Marked points" "-------------" ""
    if {$marks eq ""} {
        lappend lines "No difference is over its tolerance." ""
    } else {
        foreach mark $marks {
            lappend lines "- $mark"
        }
        lappend lines ""
    }

    # Each row at every point
    foreach row $chosen {
        set spec [dict get $limits specs $row]
        set unit [dict get $unit_of $row]
        set form [dict get $rows $row form]
        set phases [dict get $rows $row phases]
        lappend lines $row [string repeat - [string length $row]] ""
        lappend lines "Row: [dict get $spec about]. Limit: [rfia::network::limit_text $limits $row]." ""

        if {$row eq "startup"} {
            lappend lines "The model sizes only the start-up's DC on and off conditions, so the start-up" \
                "time is given as measured." ""
            set table_rows {}
            foreach point [dict get $measured points $row] {
                set where [rfia::sizing::describe $point]
                lappend table_rows [list $where [format $form [dict get $measured values $row $where]]]
            }
            lappend lines [$table [list Point "Measured $unit"] $table_rows] ""
            continue
        }

        if {$row eq "supply_current"} {
            lappend lines \
                "The supply testbench runs in ngspice, which holds the body of a res_xhigh_po unit at its" \
                "25 degC value, so it is compared with the model's figure for that flat resistor. The" \
                "figure with the card's temperature coefficient, which the sizes are held to, is given" \
                "beside it." ""
            set table_rows {}
            foreach entry [dict get $compared $row] {
                lassign $entry where predicted values differences row_marks
                lappend table_rows [list $where [format $form $predicted] \
                    [format $form [expr {1e6 * [dict get $figures $where supply]}]] \
                    [format $form [lindex $values 0]] [difference_text [lindex $differences 0] percent $form] \
                    [expr {[lindex $row_marks 0] ? "over" : ""}]]
            }
            lappend lines [$table {Point "Flat resistor uA" "Card coefficient uA" "Measured uA" \
                "Difference %" Marked} $table_rows] ""
            continue
        }

        if {[dict exists $spec samples]} {
            lappend lines "The model predicts the 3 sigma figure of the gain network's mismatch. The samples'" \
                "own 3 sigma figure is taken from the rms of their common-mode conversion over the" \
                "differential gain, and the two are compared. The row judges the worst of the" \
                "[dict get $spec samples] samples, which lies near 2 sigma, so it reads 2 to 3 dB above the" \
                "3 sigma figures." ""
            lappend lines [samples_table $row [dict get $compared $row] $measured $unit $form] ""
            continue
        }
        if {$phases == 1} {
            lappend lines [single_table $row [dict get $compared $row] $unit $form \
                [dict get $rows $row kind]] ""
            if {$row eq "noise" && $parts ne ""} {
                lappend lines {*}[parts_section $parts $figures [lmap point \
                    [dict get $measured points $row] {rfia::sizing::describe $point}]]
            }
            continue
        }

        set single [dict get $measured single $row]
        if {$single ne ""} {
            lappend lines "signoff writes a value once at a point where both phases print the same number," \
                "so [llength $single] point(s) carry one value for both phases (shown as phase 1)." ""
        }
        set table_rows {}
        foreach entry [dict get $compared $row] {
            lassign $entry where predicted values differences row_marks
            # Keep the formatted text out of expr, which reads it back as a number
            set measured_cells [list "as phase 1" "as phase 1"]
            set difference_cells [list "as phase 1" "as phase 1"]
            foreach value $values difference $differences index {0 1} {
                if {$value ne ""} {
                    lset measured_cells $index [format $form $value]
                    lset difference_cells $index [difference_text $difference absolute $form]
                }
            }
            set cells [list $where [format $form $predicted] {*}$measured_cells {*}$difference_cells \
                [expr {1 in $row_marks ? "over" : ""}]]
            lappend table_rows $cells
        }
        lappend lines [$table [list Point "Predicted $unit" "Phase 1 $unit" "Phase 2 $unit" \
            "Difference 1" "Difference 2" Marked] $table_rows] ""
    }

    # Card-coefficient copy
    if {$card ne ""} {
        lappend lines "Supply with the card's coefficient" "----------------------------------" "" \
            "This supply is measured on a copy of the netlist whose res_xhigh_po bodies carry the card's" \
            "temperature coefficient, so it is compared with the model's figure with that coefficient." ""
        set table_rows {}
        foreach entry $card_compared {
            lassign $entry where predicted values differences row_marks
            lappend table_rows [list $where [format %.2f $predicted] [format %.2f [lindex $values 0]] \
                [difference_text [lindex $differences 0] percent %.2f] \
                [expr {[lindex $row_marks 0] ? "over" : ""}]]
        }
        lappend lines [$table {Point "Card coefficient uA" "Measured uA" "Difference %" Marked} \
            $table_rows] ""
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# Read the command line; returns {options files}
proc rfia::measured::arguments {words} {
    variable root
    variable rows
    set usage "usage: tclsh rfia/measured.tcl -label TEXT ?-card FILE -card-label TEXT? ?-noise-runs FOLDER?\
        ?-rows ROWS? ?-corners NAMES? ?-out FILE? ?-sizes FILE? ?-limits FILE? VALUES.csv..."
    set options [dict create -label "" -card "" -card-label "" -noise-runs "" -rows [dict keys $rows] \
        -corners "" \
        -out [file join $root doc measured.rst] -sizes [file join $root rfia sizes.tcl] \
        -limits [file join $root signoff rfia.limits.toml]]
    while {[llength $words] && [string index [lindex $words 0] 0] eq "-"} {
        set words [lassign $words name]
        if {![dict exists $options $name] || ![llength $words]} {
            error $usage
        }
        set words [lassign $words value]
        dict set options $name $value
    }
    if {![llength $words] || [dict get $options -label] eq ""} {
        error $usage
    }
    if {([dict get $options -card] eq "") != ([dict get $options -card-label] eq "")} {
        error "measured: -card and -card-label go together"
    }
    foreach row [dict get $options -rows] {
        if {![dict exists $rows $row]} {
            error "measured: the page has no row '$row' (one of [join [dict keys $rows] {, }])"
        }
    }
    if {![llength [dict get $options -rows]]} {
        error "measured: -rows names no row"
    }
    return [list $options $words]
}

# Command line; writes the page only when every check passes
proc rfia::measured::main {words} {
    lassign [arguments $words] options files
    set limits [outlay::limits::read [dict get $options -limits]]
    foreach name [dict get $options -corners] {
        outlay::limits::corner $limits $name
    }
    set sizes [outlay::sizefile::read [dict get $options -sizes]]

    # Values of the runs
    set records {}
    set inputs {}
    foreach path $files {
        set file_records [read_values $path]
        puts "measured: read [llength $file_records] values from [rfia::sizing::relative $path]"
        lappend records {*}$file_records
        lappend inputs [list $path [dict get $options -label] \
            [dict get [lindex $file_records 0] netlist] [llength $file_records]]
    }
    set measured [collect $limits $records [dict get $options -rows] [dict get $options -corners]]
    set card ""
    if {[dict get $options -card] ne ""} {
        set card_records [read_values [dict get $options -card]]
        puts "measured: read [llength $card_records] values from [rfia::sizing::relative [dict get $options -card]]"
        set card [collect_card $limits $card_records [dict get $options -corners]]
        lappend inputs [list [dict get $options -card] [dict get $options -card-label] \
            [dict get [lindex $card_records 0] netlist] [llength $card_records]]
    }

    # Model at the same points
    puts "measured: predicting the rows at their points"
    flush stdout
    set figures [predict $sizes $limits [dict get $options -rows] [dict get $options -corners] \
        [expr {$card ne ""}]]
    set parts ""
    if {[dict get $options -noise-runs] ne ""} {
        if {"noise" ni [dict get $options -rows]} {
            error "measured: -noise-runs needs the noise row in -rows"
        }
        set parts [read_parts $limits [dict get $options -noise-runs]]
        puts "measured: read the noise parts of [dict size $parts] runs"
    }
    set text [page_text $limits $options $inputs $measured $card $figures $parts]
    outlay::sizer::write_file [dict get $options -out] $text
    puts "measured: wrote [rfia::sizing::relative [dict get $options -out]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rfia::measured::main $argv} message]} {
        puts stderr [expr {[string match measured:* $message] || [string match usage:* $message]
            ? $message : "measured: $message"}]
        exit 1
    }
}
