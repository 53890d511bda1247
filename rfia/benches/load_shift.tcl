#!/usr/bin/env tclsh
# First-stage load shift check

set rfia_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $rfia_root outlay study.tcl]
source [file join $rfia_root rfia sizing.tcl]

namespace eval rfia::load_shift {
    variable root $::rfia_root
    variable cells {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia}
    variable loads {XL1P XL1N}
    variable factors {0.95 1.00 1.05}
    variable bound 0.15
    variable quantities {id_m2p id_m2n v_dp v_dn v_outp v_outn v_cmfb}
}

# Return the op deck of the block at its operating point, chopper in phase A
proc rfia::load_shift::deck {title vdd} {
    set lines [list "* $title" ".include header.spice" ".include netlist.spice" \
        "xdut inp inn outp outn vocm chop chopb vdd 0 rfia" \
        "vdd vdd 0 $vdd" "vocm vocm 0 0.9" "vinp inp 0 0.3" "vinn inn 0 0.3" \
        "vchop chop 0 $vdd" "vchopb chopb 0 0" \
        ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3" ".option gmin=1e-15" \
        ".control" "set num_threads=1" "op"]
    foreach {name vector} {
        id_m2p @m.xdut.xota.xm2p.msky130_fd_pr__nfet_01v8[id]
        id_m2n @m.xdut.xota.xm2n.msky130_fd_pr__nfet_01v8[id]
        v_dp v(xdut.dp) v_dn v(xdut.dn) v_outp v(outp) v_outn v(outn) v_cmfb v(xdut.cmfb)
    } {
        lappend lines "let $name = $vector" "echo \"dc $name \$&$name\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the echoed values of a log; each must be there once, as a number
proc rfia::load_shift::values {log} {
    variable quantities
    set values {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {![regexp {^dc\M} $line]} {
            continue
        }
        if {![regexp {^dc (\w+) (\S+)$} $line -> name value] || $name ni $quantities} {
            error "load shift: unparsed line '$line'"
        }
        if {![outlay::bench::is_number $value]} {
            error "load shift: $name is garbled ('$value')"
        }
        if {[dict exists $values $name]} {
            error "load shift: $name is printed twice"
        }
        dict set values $name $value
    }
    foreach name $quantities {
        if {![dict exists $values $name]} {
            error "load shift: ngspice printed no $name"
        }
    }
    return $values
}

# Return the row of a point: both second-stage currents against the
# design value, the worse error, the common modes and the verdict. The
# output common mode must also lie in the window that keeps the second
# stage and its loads in saturation.
proc rfia::load_shift::row {values design window} {
    variable bound
    set errors [lmap side {m2p m2n} {
        outlay::study::error_of [dict get $values id_$side] $design
    }]
    set error [lindex $errors [outlay::study::worst $errors magnitude]]
    set output_cm [expr {([dict get $values v_outp] + [dict get $values v_outn]) / 2}]
    lassign $window low high
    set result [outlay::study::within $error $bound]
    set inside [expr {$output_cm >= $low && $output_cm <= $high ? "PASS" : "FAIL"}]
    return [dict create m2p [dict get $values id_m2p] m2n [dict get $values id_m2n] \
        design $design error $error \
        first_cm [expr {([dict get $values v_dp] + [dict get $values v_dn]) / 2}] \
        output_cm $output_cm cmfb [dict get $values v_cmfb] current $result window $inside \
        result [expr {$result eq "PASS" && $inside eq "PASS" ? "PASS" : "FAIL"}]]
}

# Return {design current, output window} of a point from the model
proc rfia::load_shift::design {sizes devices corner temp vdd} {
    set margin $rfia::sizing::saturation_margin
    set solution [rfia::sizing::solve_point $sizes $devices [rfia::sizing::point $corner $temp $vdd]]
    set stage2 [dict get $solution ops stage2]
    set load2 [dict get $solution ops load2]
    return [list [dict get $stage2 id] [list [expr {[dict get $stage2 vdsat] + $margin}] \
        [expr {$vdd - [dict get $load2 vdsat] - $margin}]]]
}

# Return the model tasks, one for each process and temperature. The
# request.txt of each holds the sizes and the points of every corner of
# that process at every supply.
proc rfia::load_shift::model_tasks {folder sizes corners temps vdds} {
    variable root
    set groups {}
    foreach corner $corners {
        foreach temp $temps {
            foreach vdd $vdds {
                dict lappend groups [list [dict get $corner process] $temp] [list $corner $temp $vdd]
            }
        }
    }
    set tasks {}
    dict for {group points} $groups {
        lassign $group process temp
        set run [file join $folder model_${process}_$temp]
        outlay::study::write $run/request.txt [list sizes $sizes points $points]\n
        lappend tasks [dict create name "model $process temp=$temp" folder $run \
            command [list [info nameofexecutable] [file join $root rfia benches load_shift.tcl] -design]]
    }
    return $tasks
}

# Solve the points of a request in a model task's folder into design.txt,
# which gives for each point its key (corner name, temperature and supply),
# then ok with the design current and the window, or error with the message
proc rfia::load_shift::design_all {} {
    set channel [open request.txt r]
    set request [read $channel]
    close $channel
    set sizes [dict get $request sizes]
    set devices [rfia::sizing::devices $sizes]
    set results {}
    foreach point [dict get $request points] {
        lassign $point corner temp vdd
        lappend results [list [dict get $corner name] $temp $vdd] \
            [design_entry $sizes $devices $corner $temp $vdd]
    }
    outlay::study::write design.txt $results\n
}

# Return the design of a point as {ok current window}, or {error message}
proc rfia::load_shift::design_entry {sizes devices corner temp vdd} {
    if {[catch {design $sizes $devices $corner $temp $vdd} found]} {
        return [list error $found]
    }
    return [list ok {*}$found]
}

# Return the designs of every model task as a key and {status design
# window} list. A task that failed or wrote no designs gives the error to
# each of its points.
proc rfia::load_shift::model_results {models results} {
    set designs {}
    foreach task $models {
        set run [dict get $task folder]
        lassign [dict get $results [dict get $task name]] code output
        set channel [open $run/request.txt r]
        set request [read $channel]
        close $channel
        if {[catch {
            if {$code} {
                error "exit code $code"
            }
            set channel [open $run/design.txt r]
            set found [read $channel]
            close $channel
            if {[llength $found] != 2 * [llength [dict get $request points]]} {
                error "design.txt is garbled"
            }
            set found
        } found]} {
            set message "the model task failed in $run ($found): [string trim $output]"
            set found {}
            foreach point [dict get $request points] {
                lassign $point corner temp vdd
                lappend found [list [dict get $corner name] $temp $vdd] [list error $message]
            }
        }
        lappend designs {*}$found
    }
    return $designs
}

proc rfia::load_shift::main {folder jobs} {
    variable root
    variable cells
    variable loads
    variable factors
    variable bound

    # Check the tools and inputs
    if {[auto_execok ngspice] eq ""} {
        error "load shift: ngspice is not on the PATH"
    }
    set limits [outlay::limits::read [file join $root signoff rfia.limits.toml]]
    set sizes [outlay::sizefile::read [file join $root rfia sizes.tcl]]
    set text [outlay::study::cells [lmap cell $cells {file join $root rfia schematic $cell.spice}]]
    set spec [dict get $limits specs supply_current]
    set temps [dict get $spec at temp]
    set vdds [dict get $spec at vdd]
    set folder [file normalize $folder]
    file delete -force $folder
    set init [outlay::bench::spice_init [file join $folder spice]]

    puts "# Written by rfia/benches/load_shift.tcl (make check-load-shift) on [clock format [clock seconds] -format %Y-%m-%d]"
    puts "# Op of the block, inputs at 0.30 V, vocm 0.90 V, chopper in phase A, every corner of"
    puts "# signoff/rfia.limits.toml at the supply row's temperatures and supplies. The copy of the"
    puts "# schematic has the finger width of [join $loads { and }] in rfia_ota times each factor, and"
    puts "# every res_xhigh_po as linear resistors with the card's coefficients (tnom 25 degC), as the"
    puts "# model has them. The design value is the model's second-stage drain current (solve_point)."
    puts "# A point passes when both sides lie within [expr {round($bound * 100)}] % of it (current) and"
    puts "# the output common mode keeps the second stage and its loads [expr {round($rfia::sizing::saturation_margin * 1e3)}] mV out of triode"
    puts "# by the model's vdsat (window)."

    # Write a copy for each corner and factor, and a deck for each point
    set tasks {}
    set points {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        set process [dict get $corner process]
        set res [dict get $corner res]
        set card [outlay::study::card_resistors $text $process $res]
        foreach factor $factors {
            set copy [outlay::study::scale_width $card rfia_ota $loads $factor]
            foreach temp $temps {
                foreach vdd $vdds {
                    set where "$name temp=$temp vdd=$vdd"
                    set run [file join $folder "${name}_${temp}_${vdd}_$factor"]
                    outlay::study::write $run/netlist.spice $copy
                    outlay::study::write_header $run $corner $temp $vdd
                    outlay::study::write $run/op.sp [deck "rfia load width x$factor, $where" $vdd]
                    lappend tasks [dict create name "$where x$factor" folder $run \
                        command {ngspice -b op.sp} env [list SPICE_USERINIT_DIR $init]]
                    lappend points [list $corner $temp $vdd $factor $run]
                }
            }
        }
    }
    # Solve the model beside the runs on more than one job, one task for
    # each process and temperature, which share their tables
    set models {}
    if {[string is integer -strict $jobs] && $jobs > 1} {
        set models [model_tasks $folder $sizes [dict get $limits corners] $temps $vdds]
    }
    puts stderr "load shift: [llength $tasks] op runs and [llength $models] model tasks on $jobs jobs in $folder"
    set results [outlay::study::run_all "load shift" $jobs [concat $models $tasks]]
    if {[llength $models]} {
        array set design_of [model_results $models $results]
    } else {
        set devices [rfia::sizing::devices $sizes]
        foreach corner [dict get $limits corners] {
            foreach temp $temps {
                foreach vdd $vdds {
                    set design_of([list [dict get $corner name] $temp $vdd]) \
                        [design_entry $sizes $devices $corner $temp $vdd]
                }
            }
        }
    }

    # Read each point and compare with the model
    puts [format "%-8s %5s %5s %6s %9s %9s %9s %8s %7s %8s %8s %8s  %s" corner temp vdd width \
        "M2P uA" "M2N uA" "model uA" "error %" current "V1cm V" "Vocm V" "cmfb V" window]
    set failures 0
    set rows {}
    foreach point $points task $tasks {
        lassign $point corner temp vdd factor run
        set name [dict get $task name]
        lassign [dict get $results $name] code log
        outlay::study::write $run/ngspice.log $log
        if {[catch {
            if {$code} {
                error "ngspice failed in $run"
            }
            foreach line [split $log \n] {
                if {[regexp -nocase {^\s*(error|fatal)|timestep too small} $line]} {
                    error "ngspice reported '[string trim $line]' in $run"
                }
            }
            lassign $design_of([list [dict get $corner name] $temp $vdd]) status design window
            if {$status ne "ok"} {
                error $design
            }
            row [values $log] $design $window
        } row]} {
            puts [format "%-8s %5s %5s %6s  FAIL %s" [dict get $corner name] $temp $vdd $factor $row]
            incr failures
            continue
        }
        dict set row where [list [dict get $corner name] $temp $vdd]
        dict set row factor $factor
        lappend rows $row
        if {[dict get $row result] ne "PASS"} {
            incr failures
        }
        puts [format "%-8s %5s %5s %6s %9.3f %9.3f %9.3f %8.2f %7s %8.4f %8.4f %8.4f  %s" \
            [dict get $corner name] $temp $vdd $factor [expr {[dict get $row m2p] * 1e6}] \
            [expr {[dict get $row m2n] * 1e6}] [expr {$design * 1e6}] \
            [expr {[dict get $row error] * 100}] [dict get $row current] [dict get $row first_cm] \
            [dict get $row output_cm] [dict get $row cmfb] [dict get $row window]]
    }
    if {[llength $rows] == 0} {
        error "load shift: no point was read"
    }

    # Worst point, and how far the width moves each point
    set worst [lindex $rows [outlay::study::worst [lmap row $rows {dict get $row error}] magnitude]]
    puts ""
    puts [format "Worst point: %s, width x%s, second stage %.2f %% from the model" \
        [join [dict get $worst where] " "] [dict get $worst factor] [expr {[dict get $worst error] * 100}]]
    set levels [lmap row $rows {dict get $row output_cm}]
    set low [lindex $rows [outlay::study::worst [lmap level $levels {expr {-$level}}]]]
    set high [lindex $rows [outlay::study::worst $levels]]
    foreach {label row} [list Lowest $low Highest $high] {
        puts [format "%s output common mode: %.4f V at %s, width x%s" $label [dict get $row output_cm] \
            [join [dict get $row where] " "] [dict get $row factor]]
    }
    set moves {}
    set shifts {}
    foreach row $rows {
        if {[dict get $row factor] == 1.0} {
            set nominal([dict get $row where]) $row
        }
    }
    foreach row $rows {
        set where [dict get $row where]
        if {[dict get $row factor] == 1.0 || ![info exists nominal($where)]} {
            continue
        }
        set base $nominal($where)
        lappend moves [expr {([dict get $row m2p] + [dict get $row m2n])
            / ([dict get $base m2p] + [dict get $base m2n]) - 1}]
        lappend shifts [expr {[dict get $row first_cm] - [dict get $base first_cm]}]
    }
    if {[llength $moves]} {
        set index [outlay::study::worst $moves magnitude]
        puts [format "Largest move of the second-stage current from width x1.00: %+.2f %%" \
            [expr {[lindex $moves $index] * 100}]]
        set index [outlay::study::worst $shifts magnitude]
        puts [format "Largest move of the first-stage common mode from width x1.00: %+.1f mV" \
            [expr {[lindex $shifts $index] * 1e3}]]
    }
    set outside [llength [lsearch -all [lmap row $rows {dict get $row current}] FAIL]]
    set collapsed [llength [lsearch -all [lmap row $rows {dict get $row window}] FAIL]]
    set unread [expr {[llength $points] - [llength $rows]}]
    set verdict [expr {$failures ? "FAIL" : "PASS"}]
    puts "load shift: $verdict, of [llength $points] points $outside outside\
        [expr {round($bound * 100)}] %, $collapsed with the output outside its window, $unread not read"
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-design"} {
        rfia::load_shift::design_all
        exit 0
    }
    set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/review/load_shift"}]
    set jobs [expr {$argc > 1 ? [lindex $argv 1] : 2}]
    if {[catch {rfia::load_shift::main $folder $jobs} code]} {
        puts "load shift: FAIL, $code"
        exit 1
    }
    exit $code
}
