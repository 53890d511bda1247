# Loop gain by Tian's method

source [file join [file dirname [info script]] network.tcl]
source [file join [file dirname [info script]] number.tcl]

namespace eval outlay::loop {
    namespace path ::outlay::network
}

# Netlist cards

# Return the cards of a netlist: comments dropped, continuations joined,
# spaces around = closed and element cards in lower case
proc outlay::loop::cards {path} {
    if {[catch {open $path r} channel]} {
        error "loop: cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel

    set cards {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(^|\s)[$;].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "loop: $path starts with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    set result {}
    foreach card $cards {
        set card [regsub -all {\s*=\s*} $card =]
        if {[string index $card 0] ne "."} {
            set card [string tolower $card]
        }
        lappend result $card
    }
    return $result
}

# Return the subcircuits of a netlist as a dict of name to {ports cards}
# and the dot cards outside them under the key {}. A subckt defined twice
# keeps its first definition, as in ngspice, because signoff puts an
# extracted cell ahead of the schematic ones.
proc outlay::loop::parse {path} {
    set subckts [dict create {} {ports {} cards {}}]
    set current {}
    set skipping 0
    foreach card [cards $path] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$skipping} {
            if {$keyword eq ".subckt"} {
                error "loop: $path nests .subckt [lindex $words 1] inside $current"
            }
            if {$keyword eq ".ends"} {
                set skipping 0
                set current {}
            }
            continue
        }
        switch -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "loop: $path nests .subckt [lindex $words 1] inside $current"
                }
                set current [string tolower [lindex $words 1]]
                if {$current eq ""} {
                    error "loop: $path has a .subckt without a name"
                }
                if {[dict exists $subckts $current]} {
                    set skipping 1
                    continue
                }
                set words [lmap word [lrange $words 2 end] {string tolower $word}]
                set ports [lsearch -all -inline -not -regexp $words {=|^params:$}]
                dict set subckts $current [dict create ports $ports cards {} \
                    params [expr {[llength $ports] < [llength $words]}]]
            }
            .ends {
                if {$current eq ""} {
                    error "loop: $path has .ends outside a subckt"
                }
                set current {}
            }
            .end {}
            default {
                if {$current eq "" && [string index $keyword 0] ne "."} {
                    error "loop: $path places '$card' outside a subckt"
                }
                if {$current ne "" && [string index $keyword 0] eq "."} {
                    error "loop: $path has '$card' inside subckt $current, which the cutter does not copy"
                }
                set list [dict get $subckts $current cards]
                lappend list $card
                dict set subckts $current cards $list
            }
        }
    }
    if {$current ne ""} {
        error "loop: $path ends inside subckt $current"
    }
    return $subckts
}

# Split an element card into {name pins tail}, the tail holding the model
# or value and the parameters
proc outlay::loop::split_card {card} {
    set words [regexp -all -inline {\S+} $card]
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            set last [expr {[llength $words] - 1}]
            while {$last > 0 && [string match *=* [lindex $words $last]]} {
                incr last -1
            }
            if {$last < 2} {
                error "loop: the instance '$card' has no pins"
            }
            set count [expr {$last - 1}]
        }
        m {
            set count 4
        }
        r - c - l - d - v - i {
            set count 2
        }
        e - g {
            set count 4
        }
        default {
            error "loop: the cutter does not know the element '$card'"
        }
    }
    if {[llength $words] < $count + 2} {
        error "loop: the element '$card' is short of pins"
    }
    return [list $name [lrange $words 1 $count] [lrange $words [expr {$count + 1}] end]]
}

# Return 1 for a kit device, which is a leaf
proc outlay::loop::is_kit {model} {
    return [string match sky130_fd_pr__* $model]
}

# Hierarchy

# Return the leaves of a subckt, each {name pins tail}. An inner net of an
# instance is named instance_net, as in Magic's flat netlists.
proc outlay::loop::flatten {subckts top} {
    set top [string tolower $top]
    if {![dict exists $subckts $top]} {
        error "loop: the netlist has no subckt $top"
    }
    set leaves [expand $subckts $top {} {} 0]

    # Refuse a flattened name that a net of the top cell already has
    set own {}
    foreach port [dict get $subckts $top ports] {
        dict set own $port 1
    }
    foreach card [dict get $subckts $top cards] {
        foreach pin [lindex [split_card $card] 1] {
            dict set own $pin 1
        }
    }
    foreach leaf $leaves {
        foreach pin [lindex $leaf 1] {
            if {[dict exists $own $pin] && [lindex $leaf 3] ne "" && $pin ni [lindex $leaf 4]} {
                error "loop: the inner net $pin of [lindex $leaf 0] clashes with a net of $top"
            }
        }
    }
    return [lmap leaf $leaves {lrange $leaf 0 2}]
}

# Return the leaves of one subckt placed with a port map, each with the
# instance path and the outer nets that it reached through ports
proc outlay::loop::expand {subckts name path map depth} {
    if {$depth > 20} {
        error "loop: the subckt $name nests more than 20 levels deep"
    }
    set leaves {}
    foreach card [dict get $subckts $name cards] {
        lassign [split_card $card] element pins tail
        set mapped {}
        set outer {}
        foreach pin $pins {
            if {[dict exists $map $pin]} {
                lappend mapped [dict get $map $pin]
                lappend outer [dict get $map $pin]
            } elseif {$path eq "" || $pin eq "0"} {
                lappend mapped $pin
                lappend outer $pin
            } else {
                lappend mapped ${path}_$pin
            }
        }
        set placed [expr {$path eq "" ? $element : "[string index $element 0]${path}_$element"}]

        # Descend into the netlist's own subckts
        set model [lindex $tail 0]
        if {[string index $element 0] eq "x" && ![is_kit $model]} {
            if {![dict exists $subckts $model]} {
                error "loop: $element in $name places $model, which is neither a subckt of the netlist nor a kit device"
            }
            if {[dict get $subckts $model params] || [llength $tail] > 1} {
                error "loop: $element in $name places $model with parameters, which the cutter does not flatten"
            }
            set inner [dict get $subckts $model ports]
            if {[llength $inner] != [llength $pins]} {
                error "loop: $element in $name gives $model [llength $pins] pins where it has [llength $inner] ports"
            }
            set inner_map {}
            foreach port $inner pin $mapped {
                dict set inner_map $port $pin
            }
            set child [expr {$path eq "" ? $element : "${path}_$element"}]
            lappend leaves {*}[expand $subckts $model $child $inner_map [expr {$depth + 1}]]
            continue
        }
        lappend leaves [list $placed $mapped $tail $path $outer]
    }
    return $leaves
}

# Loop breaks

# Return 1 for a net that is the labelled net or one of its RC pieces
proc outlay::loop::on_net {pin net} {
    return [expr {$pin eq $net || [regexp "^[regsub -all {\W} $net {\\&}]__\[0-9\]+\$" $pin]}]
}

# Return 1 for a MOS leaf, whose first two pins are drain and gate
proc outlay::loop::is_mos {leaf} {
    lassign $leaf name pins tail
    switch -- [string index $name 0] {
        m {
            return 1
        }
        x {
            return [expr {[llength $pins] == 4
                && [regexp {^sky130_fd_pr__[np]fet} [lindex $tail 0]]}]
        }
    }
    return 0
}

# Move every MOS gate on a net or its pieces to a new net, except that of a
# diode-connected device. Return {leaves driver moved}, where driver is the
# piece that stays with the rest of the net.
proc outlay::loop::cut {leaves ports net new} {
    set net [string tolower $net]
    set pieces {}
    foreach pin [concat $ports {*}[lmap leaf $leaves {lindex $leaf 1}]] {
        if {$pin eq $new} {
            error "loop: the netlist already has a net $new"
        }
        if {[on_net $pin $net]} {
            dict set pieces $pin 1
        }
    }
    if {![dict size $pieces]} {
        error "loop: the netlist has no net $net to cut"
    }
    set driver [expr {[dict exists $pieces $net] ? $net
        : [lindex [lsort -dictionary [dict keys $pieces]] 0]}]

    set moved 0
    set result {}
    foreach leaf $leaves {
        lassign $leaf name pins tail
        if {[is_mos $leaf] && [on_net [lindex $pins 1] $net] && ![on_net [lindex $pins 0] $net]} {
            lset pins 1 $new
            incr moved
        }
        lappend result [list $name $pins $tail]
    }
    if {!$moved} {
        error "loop: the cut at $net moved no gate"
    }
    return [list $result $driver $moved]
}

# Return a copy of the top cell, flattened, with each net of breaks cut
# and both sides of each cut added as ports. The result holds the text,
# the ports, the nets and, for each cut net, {driver gates moved}.
proc outlay::loop::copy {path top breaks name} {
    set subckts [parse $path]
    set leaves [flatten $subckts $top]
    set ports [dict get $subckts [string tolower $top] ports]
    set added {}
    set sides {}
    foreach net $breaks {
        set gates [string tolower ${net}_gates]
        lassign [cut $leaves $ports $net $gates] leaves driver moved
        foreach port [list $driver $gates] {
            if {$port ni $ports && $port ni $added} {
                lappend added $port
            }
        }
        dict set sides $net [list $driver $gates $moved]
    }

    set lines [list "* $top with its loops cut, written by outlay/loop.tcl from $path"]
    lappend lines {*}[dict get $subckts {} cards]
    lappend lines ".subckt $name [concat $ports $added]"
    set nets {}
    foreach leaf $leaves {
        lassign $leaf element pins tail
        lappend lines [join [concat [list $element] $pins $tail]]
        foreach pin $pins {
            dict set nets $pin 1
        }
    }
    lappend lines ".ends $name"
    return [dict create text [join $lines \n]\n ports [concat $ports $added] sides $sides \
        nets [dict keys $nets]]
}

# Injection

# A break is a name and its sides, each {driver gates sign}. The voltage
# source of side k sits between driver and gates, and its current source
# pushes into the gates. A side of sign -1 is driven in antiphase.
proc outlay::loop::sources {name sides} {
    set lines {}
    set index 0
    foreach side $sides {
        lassign $side driver gates sign
        incr index
        set phase [expr {$sign < 0 ? 180 : 0}]
        lappend lines "vloop_${name}$index $gates $driver dc 0 ac 0 $phase" \
            "iloop_${name}$index 0 $gates dc 0 ac 0 $phase"
    }
    return $lines
}

# Return {voltages currents}: the vectors that the two injections into a
# break write, in the order that the data files hold them
proc outlay::loop::vectors {name sides} {
    set voltages {}
    set currents {}
    set index 0
    foreach side $sides {
        lassign $side driver gates
        incr index
        lappend voltages "v($driver)" "v($gates)"
        lappend currents "i(vloop_${name}$index)"
    }
    return [list $voltages $currents]
}

# Return the control lines of both injections into a break. The data files
# are PREFIX_v.data and PREFIX_i.data.
proc outlay::loop::control {name sides sweep prefix} {
    set weight [expr {1.0 / [llength $sides]}]
    lassign [vectors $name $sides] voltages currents
    set lines {}
    foreach kind {v i} columns [list $voltages $currents] {
        for {set index 1} {$index <= [llength $sides]} {incr index} {
            lappend lines "alter ${kind}loop_${name}$index acmag=$weight"
        }
        lappend lines "ac $sweep" "wrdata ${prefix}_$kind.data $columns"
        for {set index 1} {$index <= [llength $sides]} {incr index} {
            lappend lines "alter ${kind}loop_${name}$index acmag=0"
        }
    }
    return $lines
}

# AC data

# Read a wrdata file written with wr_singlescale and wr_vecnames: return
# {frequencies values}, values a dict of each name to its complex points
proc outlay::loop::read_data {path names} {
    if {[catch {open $path r} channel]} {
        error "loop: no AC data in $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected [list frequency]
    foreach name $names {
        lappend expected $name $name
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $expected} {
        error "loop: $path has the columns '[string trim [lindex $lines 0]]' where [join $expected] were asked for"
    }

    set frequencies {}
    set values [dict create]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $expected]} {
            error "loop: $path:$row has [llength $words] columns where [llength $expected] were asked for"
        }
        foreach word $words {
            if {![outlay::number::decimal $word]} {
                error "loop: $path:$row holds '$word', which is not a number"
            }
        }
        set frequency [lindex $words 0]
        if {$frequency <= 0 || ([llength $frequencies] && $frequency <= [lindex $frequencies end])} {
            error "loop: $path:$row has the frequency $frequency out of order"
        }
        lappend frequencies [expr {double($frequency)}]
        set column 1
        foreach name $names {
            dict lappend values $name [list [expr {double([lindex $words $column])}] \
                [expr {double([lindex $words [expr {$column + 1}]])}]]
            incr column 2
        }
    }
    if {[llength $frequencies] < 2} {
        error "loop: $path holds fewer than two frequencies"
    }
    return [list $frequencies $values]
}

# Tian's arithmetic

# Return the loop gain from the voltage ratio tv = -v(driver)/v(gates) of
# the voltage injection and the current ratio ti = i(driver)/i(gates) of
# the current injection
proc outlay::loop::tian {tv ti} {
    set one {1.0 0.0}
    set numerator [csub [cmul $tv $ti] $one]
    set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
    return [cdiv $numerator $denominator]
}

# Return {frequencies gains} of a break from its two data files. The sides
# are summed with their signs, so a differential break reads the
# differential quantities.
proc outlay::loop::gain {name sides prefix} {
    lassign [vectors $name $sides] voltages currents
    lassign [read_data ${prefix}_v.data $voltages] frequencies by_voltage
    lassign [read_data ${prefix}_i.data $currents] current_frequencies by_current
    if {[llength $frequencies] != [llength $current_frequencies]} {
        error "loop: ${prefix}_v.data and ${prefix}_i.data hold different sweeps"
    }
    foreach f $frequencies g $current_frequencies {
        if {abs($f - $g) > 1e-9 * $f} {
            error "loop: ${prefix}_v.data and ${prefix}_i.data hold different sweeps"
        }
    }

    set gains {}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set driver {0.0 0.0}
        set gates {0.0 0.0}
        set through {0.0 0.0}
        set index 0
        foreach side $sides {
            set sign [expr {double([lindex $side 2])}]
            incr index
            set d [lindex [dict get $by_voltage [lindex $voltages [expr {2 * $index - 2}]]] $point]
            set g [lindex [dict get $by_voltage [lindex $voltages [expr {2 * $index - 1}]]] $point]
            set i [lindex [dict get $by_current [lindex $currents [expr {$index - 1}]]] $point]
            set driver [cadd $driver [cmul [list $sign 0.0] $d]]
            set gates [cadd $gates [cmul [list $sign 0.0] $g]]
            set through [cadd $through [cmul [list $sign 0.0] $i]]
        }
        if {[cabs $gates] == 0} {
            error "loop: the gates of break $name do not move at [lindex $frequencies $point] Hz"
        }
        set tv [cdiv [list [expr {-[lindex $driver 0]}] [expr {-[lindex $driver 1]}]] $gates]
        set ti [cdiv $through [csub {1.0 0.0} $through]]
        lappend gains [tian $tv $ti]
    }
    return [list $frequencies $gains]
}

# Phase margin

# Return the margin where the loop gain first falls through 1, as a dict
# of pm and fc, with the gain and phase at the lowest frequency (dc,
# dc_phase). The phase is followed from the low end, starting between -270
# and 90 degrees, so a return that is inverted at low frequency starts near
# -180. Magnitude and phase are interpolated against log frequency.
proc outlay::loop::margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "loop: the loop gain needs at least two points with a frequency each"
    }
    set first [lindex $gains 0]
    set dc [cabs $first]
    if {$dc <= 1} {
        error [format "loop: the loop gain at %.4g Hz is %.3g, under 1 from the start" \
            [lindex $frequencies 0] $dc]
    }
    set previous_phase [cangle $first]
    if {$previous_phase > 90} {
        set previous_phase [expr {$previous_phase - 360.0}]
    }
    set previous_f [lindex $frequencies 0]
    set previous_magnitude $dc
    foreach f [lrange $frequencies 1 end] value [lrange $gains 1 end] {
        set phase [unwrap [cangle $value] $previous_phase]
        set magnitude [cabs $value]
        if {$magnitude <= 1} {
            if {$magnitude == 0} {
                set fraction 1.0
            } else {
                set fraction [expr {log($previous_magnitude)
                    / (log($previous_magnitude) - log($magnitude))}]
            }
            set fc [expr {$previous_f * pow($f / $previous_f, $fraction)}]
            set crossing [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
            return [dict create pm [expr {180.0 + $crossing}] fc $fc dc $dc \
                dc_phase [cangle $first]]
        }
        set previous_f $f
        set previous_phase $phase
        set previous_magnitude $magnitude
    }
    error [format "loop: the loop gain stays over 1 up to %.4g Hz" [lindex $frequencies end]]
}
