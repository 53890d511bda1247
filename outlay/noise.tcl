# Noise bench helpers

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] raw.tcl]

namespace eval outlay::noise {
    variable cell_model sky130_fd_pr__res_xhigh_po

    # The probe current keeps each unit well inside its linear range (tens
    # of mV across a 0.35/95 um unit)
    variable probe_current 100e-9

    # Largest share by which the squares of the parts may miss the total
    variable parts_tolerance 0.01
}

# Return the res_xhigh_po instances of a netlist, each a dict of name,
# cell, nodes, w and l. Every instance must carry w and l once each and
# nothing else.
proc outlay::noise::instances {text} {
    variable cell_model
    set found {}
    set cell ""
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name]} {
            set cell $name
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            set cell ""
            continue
        }
        if {[string index $trimmed 0] eq "*"
                || [string first [string tolower $cell_model] [string tolower $trimmed]] < 0} {
            continue
        }

        # Name, three nodes, the model, then w and l alone
        if {![regexp -nocase "^(x\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$cell_model\\s*(.*)\$" \
                $trimmed -> name node0 node1 sub parameters]} {
            error "noise: cannot read the resistor line '$trimmed'"
        }
        if {[string index [string trimleft [lindex $lines [expr {$index + 1}]]] 0] eq "+"} {
            error "noise: the resistor $name goes on past its line"
        }
        set values {}
        foreach word $parameters {
            if {![regexp -nocase {^(w|l)=(\S+)$} $word -> key value]
                    || ![outlay::bench::is_number $value] || $value <= 0} {
                error "noise: resistor $name has '$word', not w= or l= with a positive number"
            }
            dict set values [string tolower $key] $value
        }
        if {[dict size $values] != 2 || [llength $parameters] != 2} {
            error "noise: resistor $name needs w and l once each, not '$parameters'"
        }
        lappend found [dict create name $name cell $cell nodes [list $node0 $node1 $sub] \
            w [dict get $values w] l [dict get $values l]]
    }
    if {[llength $found] == 0} {
        error "noise: the netlist holds no $cell_model instance, so no body noise could be added"
    }
    return $found
}

# Return the distinct {w l} units of a list of instances
proc outlay::noise::units {instances} {
    set units {}
    foreach instance $instances {
        set unit [list [dict get $instance w] [dict get $instance l]]
        if {$unit ni $units} {
            lappend units $unit
        }
    }
    return $units
}

# Return the probe deck: one copy of each unit under the run's header,
# driven by a small current, with the body's value echoed from its inner
# nodes
proc outlay::noise::probe_deck {header units} {
    variable cell_model
    variable probe_current
    set lines [list "res_xhigh_po body values" ".include \"$header\""]
    set index 0
    foreach unit $units {
        incr index
        lassign $unit w l
        lappend lines "xprobe$index probe$index 0 0 $cell_model w=$w l=$l" \
            "iprobe$index 0 probe$index dc $probe_current"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set index 1} {$index <= [llength $units]} {incr index} {
        lappend lines "let body$index = (v(xprobe$index.t1) - v(xprobe$index.t2)) / $probe_current" \
            "echo \"body $index \$&body$index\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Read the probe's log into a dict of {w l} to body resistance in ohm
proc outlay::noise::probe_values {log units} {
    set values {}
    foreach {-> index value} [regexp -all -inline -line {^body (\S+) (\S+)\s*$} $log] {
        if {![string is digit -strict $index] || $index < 1 || $index > [llength $units]} {
            error "noise: the probe printed a body for unit '$index', which it does not hold"
        }
        set unit [lindex $units [expr {$index - 1}]]
        if {![outlay::bench::is_number $value] || $value <= 0} {
            error "noise: the body of the [join $unit /] um unit reads '$value'"
        }
        if {[dict exists $values $unit]} {
            error "noise: the body of the [join $unit /] um unit is printed twice"
        }
        dict set values $unit $value
    }
    foreach unit $units {
        if {![dict exists $values $unit]} {
            error "noise: the probe printed no body for the [join $unit /] um unit"
        }
    }
    return $values
}

# Run the probe deck in a folder; return the dict of {w l} to ohm
proc outlay::noise::measure_bodies {folder header units} {
    file mkdir $folder
    set channel [open [file join $folder probe.sp] w]
    puts -nonewline $channel [probe_deck $header $units]
    close $channel
    return [probe_values [outlay::bench::run_ngspice $folder probe.sp noise] $units]
}

# Return the copy of a netlist with a noise-only source across every
# res_xhigh_po instance: a resistor of the body's value on a node of its
# own drives a VCCS of 1/R across the instance, so the current noise is
# 4kT/R at the circuit temperature. The node sits at 0 V, so nothing else
# changes.
proc outlay::noise::inject {text values} {
    variable cell_model
    set instances [instances $text]
    set added [dict create]
    foreach instance $instances {
        set unit [list [dict get $instance w] [dict get $instance l]]
        if {![dict exists $values $unit]} {
            error "noise: no body value for [dict get $instance name] ([join $unit /] um)"
        }
        set name [string tolower [dict get $instance name]]
        set body [dict get $values $unit]
        lassign [dict get $instance nodes] node0 node1
        dict lappend added [dict get $instance cell] \
            "* body noise of $name, [format %.6g $body] ohm" \
            "rnz_$name nz_$name 0 [format %.10g $body]" \
            "gnz_$name $node0 $node1 nz_$name 0 [format %.10g [expr {1.0 / $body}]]"
    }
    set copy {}
    set cell ""
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name]} {
            set cell $name
        } elseif {[regexp -nocase {^\.ends} $trimmed] && [dict exists $added $cell]} {
            lappend copy {*}[dict get $added $cell]
            dict unset added $cell
        }
        lappend copy $line
    }
    if {[dict size $added] > 0} {
        error "noise: the resistors of '[join [dict keys $added] {, }]' lie outside any subcircuit"
    }
    return [list [join $copy \n] [llength $instances]]
}

# Return the integral of a density over its frequencies, each segment a
# power law between its end points as ngspice integrates its own totals
proc outlay::noise::integrate {frequencies density} {
    if {[llength $frequencies] != [llength $density] || [llength $frequencies] < 2} {
        error "noise: [llength $frequencies] frequencies for [llength $density] densities"
    }
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            s0 [lrange $density 0 end-1] s1 [lrange $density 1 end] {
        foreach value [list $f0 $f1 $s0 $s1] {
            if {![outlay::bench::is_number $value]} {
                error "noise: '$value' in a spectrum is not a number"
            }
        }
        if {!($f1 > $f0) || $f0 <= 0} {
            error "noise: the frequencies do not rise at $f0 Hz"
        }
        if {$s0 < 0 || $s1 < 0} {
            error "noise: a negative density at $f0 Hz"
        }
        if {$s0 == 0 || $s1 == 0} {
            set total [expr {$total + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
            continue
        }
        set ratio [expr {$f1 / $f0}]
        set exponent [expr {log($s1 / $s0) / log($ratio)}]
        if {abs($exponent + 1) < 1e-9} {
            set total [expr {$total + $s0 * $f0 * log($ratio)}]
        } else {
            set total [expr {$total + $s0 * $f0 / ($exponent + 1) * (pow($ratio, $exponent + 1) - 1)}]
        }
    }
    return $total
}

# Read the density plot of a .noise run from a binary raw file: a dict of
# frequency, output, input (lists of V/sqrt(Hz)) and devices (device name
# to its list). Only whole-device vectors are kept, not their generators.
proc outlay::noise::read_spectrum {path} {
    set plots [outlay::raw::read $path]
    set plot [lindex $plots 0]
    if {[llength $plots] != 1 || [dict get $plot name] ne "Noise Spectral Density Curves"} {
        error "noise: $path holds no single noise density plot"
    }
    set names [dict get $plot variables]
    set stride [llength $names]
    set data [dict get $plot data]
    set points [dict get $plot points]
    if {$points < 2} {
        error "noise: $path holds $points frequencies"
    }
    set spectrum [dict create devices {}]
    set column -1
    foreach name $names {
        incr column

        # Name the vector first, so the generators' vectors are never copied
        switch -regexp -matchvar match -- $name {
            {^frequency$} { set key frequency }
            {^onoise_spectrum$} { set key output }
            {^inoise_spectrum$} { set key input }
            {^onoise\.(m(\.x[^.]+)+\.m[^.]+)$} { set key [list devices [lindex $match 1]] }
            {^onoise\.m(\.x[^.]+)+\.m[^.]+\.[^.]+$} { continue }
            {^onoise_(r\.[^.]+(\.[^.]+)*?)(_thermal|_1overf)$} { continue }
            {^onoise_(r\.[^.]+(\.[^.]+)*)$} { set key [list devices [lindex $match 1]] }
            default { error "noise: cannot read the vector '$name' in $path" }
        }

        # Take the vector's column and check it
        set values {}
        for {set index $column} {$index < $points * $stride} {incr index $stride} {
            lappend values [lindex $data $index]
        }
        foreach value $values {
            if {![outlay::bench::is_number $value]} {
                error "noise: $name in $path holds '$value'"
            }
        }
        dict set spectrum {*}$key $values
    }
    foreach key {frequency output input} {
        if {![dict exists $spectrum $key]} {
            error "noise: $path has no $key vector"
        }
    }
    if {[dict size [dict get $spectrum devices]] == 0} {
        error "noise: $path holds no device contributions; run .noise with a summary count"
    }
    return $spectrum
}

# Return the input-referred rms noise of a spectrum in V
proc outlay::noise::total {spectrum} {
    set density [lmap value [dict get $spectrum input] {expr {$value * $value}}]
    return [expr {sqrt([integrate [dict get $spectrum frequency] $density])}]
}

# Return the input-referred rms noise in V of each part of a spectrum; part
# names a command that takes a device name and returns its part
proc outlay::noise::parts {spectrum part} {
    set output [dict get $spectrum output]
    set input [dict get $spectrum input]
    set gains {}
    foreach out $output in $input {
        if {!($out > 0) || !($in > 0)} {
            error "noise: the output or input noise is zero, so no gain can be read"
        }
        lappend gains [expr {($out / $in) ** 2}]
    }
    set densities [dict create]
    dict for {device values} [dict get $spectrum devices] {
        set name [{*}$part $device]
        if {![dict exists $densities $name]} {
            dict set densities $name [lrepeat [llength $values] 0.0]
        }
        dict set densities $name [lmap sum [dict get $densities $name] value $values gain $gains {
            expr {$sum + $value * $value / $gain}
        }]
    }
    set result [dict create]
    dict for {name density} $densities {
        dict set result $name [expr {sqrt([integrate [dict get $spectrum frequency] $density])}]
    }
    return $result
}

# Fail when the squares of the parts miss the square of the total by more
# than the tolerance; return the share by which they miss
proc outlay::noise::check_parts {total parts} {
    variable parts_tolerance
    if {!($total > 0)} {
        error "noise: the total '$total' is not a noise"
    }
    set sum 0.0
    dict for {name value} $parts {
        set sum [expr {$sum + $value * $value}]
    }
    set share [expr {$sum / ($total * $total) - 1}]
    if {abs($share) > $parts_tolerance} {
        error [format "noise: the parts add to %.4g V rms, %+.2f %% of the total's square off %.4g V rms" \
            [expr {sqrt($sum)}] [expr {100 * $share}] $total]
    }
    return $share
}

# Return the name of the phase with the higher noise from a dict of phase
# to value
proc outlay::noise::worse {figures} {
    if {[dict size $figures] == 0} {
        error "noise: no phase to choose from"
    }
    set chosen ""
    dict for {phase value} $figures {
        if {![outlay::bench::is_number $value] || $value < 0} {
            error "noise: phase $phase has the figure '$value'"
        }
        if {$chosen eq "" || $value > [dict get $figures $chosen]} {
            set chosen $phase
        }
    }
    return $chosen
}
