# Device table sweep

source [file join [file dirname [info script]] raw.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval outlay::sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable devices {nfet_01v8 pfet_01v8}
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable l_axis {0.15 0.165 0.18 0.21 0.25 0.35 0.5 0.7 1 1.4 2 2.8 4 5.6 8}

    # Below 0.25 um the kit's drain current is not smooth in L (it dips by
    # 12 % between 0.18 and 0.185 um), so a lookup there takes grid lengths only
    variable l_off_grid_from 0.25
    variable vsb_axis {0 0.3 0.6 0.9}
    variable noise_vds 0.9
    variable frequencies {1 10 100 1000}
    # cgg, cgs and cgd of ngspice's BSIM4 are the intrinsic charge's only;
    # cgso, cgdo and cgbo are the overlap capacitances at the same bias
    variable quantities {id gm gds gmbs cgg cgs cgd cgso cgdo cgbo vth}
}

# Return the values from first to last in steps, all in millivolts
proc outlay::sweep::millivolts {first last step} {
    set values {}
    for {set mv $first} {$mv <= $last} {incr mv $step} {
        lappend values [format %g [expr {$mv / 1000.0}]]
    }
    return $values
}

set outlay::sweep::vgs_axis [outlay::sweep::millivolts 0 1800 10]
set outlay::sweep::vds_axis [outlay::sweep::millivolts 100 1800 50]
set outlay::sweep::noise_vgs [outlay::sweep::millivolts 100 1800 50]

# Split a table set name such as pfet_01v8_w12.5 into device and width
proc outlay::sweep::parse_set {name} {
    variable devices
    if {![regexp {^([a-z0-9_]+)_w([0-9]+(?:\.[0-9]+)?)$} $name -> device width]
            || $device ni $devices} {
        error "sweep: $name is not a table set (DEVICE_wWIDTH, DEVICE one of $devices)"
    }
    return [list $device $width]
}

# Return the deck lines that a corner's library section gives the
# transistors. Only the parameter lines and the continuous parameter,
# global and FET model files are kept. The whole section also loads the
# diode, resistor, capacitor and discrete legacy models, which the
# transistors never use and which take 8 s of every start.
proc outlay::sweep::kit_lines {corner} {
    set lib [outlay::bench::kit_lib]
    if {![file readable $lib]} {
        error "sweep: cannot read the kit library $lib"
    }
    set handle [open $lib r]
    set text [read $handle]
    close $handle

    set lines {}
    set inside 0
    set found 0
    set models 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[string equal -nocase $line ".lib $corner"]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[string match -nocase ".endl*" $line]} {
            break
        }
        if {[string match -nocase ".param *" $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+"?(continuous/(parameters_\w+|models_global|models_fet)\.spice)"?$} \
                $line -> file base]} {
            lappend lines ".include [file join [file dirname $lib] $file]"
            if {$base eq "models_fet"} {
                set models 1
            }
        }
    }
    if {!$found} {
        error "sweep: corner $corner is not a section of $lib"
    }
    if {!$models} {
        error "sweep: section $corner of $lib includes no continuous FET models"
    }
    return $lines
}

# Return the kit's bins of a device as {wmin wmax lmin lmax} lists in um
proc outlay::sweep::kit_bins {device} {
    set file [file join [file dirname [outlay::bench::kit_lib]] continuous models_fet.spice]
    if {![file readable $file]} {
        error "sweep: cannot read $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle

    if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__$device\\s.*$" $text span]} {
        error "sweep: $file holds no subcircuit sky130_fd_pr__$device"
    }
    set start [lindex $span 0]
    set stop [string first "\n.ends" $text $start]
    set block [string range $text $start $stop]
    set bins {}
    foreach name {wmin wmax lmin lmax} {
        set found($name) [regexp -all -inline "\\m$name\\s*=\\s*(\[0-9.eE+-\]+)" $block]
    }
    if {[llength $found(wmin)] == 0 || [llength $found(wmin)] != [llength $found(wmax)]
            || [llength $found(lmin)] != [llength $found(wmin)]
            || [llength $found(lmax)] != [llength $found(wmin)]} {
        error "sweep: cannot read the bins of sky130_fd_pr__$device"
    }
    foreach {- wmin} $found(wmin) {- wmax} $found(wmax) {- lmin} $found(lmin) {- lmax} $found(lmax) {
        lappend bins [lmap value [list $wmin $wmax $lmin $lmax] {format %g [expr {$value * 1e6}]}]
    }
    return $bins
}

# Return the kit's W bin {wmin wmax} in um that holds a finger width
proc outlay::sweep::width_bin {device width} {
    foreach bin [kit_bins $device] {
        lassign $bin low high
        if {$width >= $low - 1e-9 && $width < $high - 1e-9} {
            return [list $low $high]
        }
    }
    error "sweep: no W bin of sky130_fd_pr__$device holds a finger of $width um"
}

# Return the edges in um of the kit's L bins inside one W bin
proc outlay::sweep::length_edges {device width_bin} {
    set edges {}
    foreach bin [kit_bins $device] {
        lassign $bin wmin wmax lmin lmax
        if {[list $wmin $wmax] eq $width_bin} {
            lappend edges $lmin $lmax
        }
    }
    return [lsort -real -unique $edges]
}

# Write the sweep deck for one table
proc outlay::sweep::write_deck {path device width corner temp} {
    variable l_axis
    variable vsb_axis
    variable vgs_axis
    variable vds_axis
    variable noise_vgs
    variable noise_vds
    variable quantities
    variable frequencies

    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set model sky130_fd_pr__$device
    set lines [list "* table sweep $device w=$width $corner $temp" \
        {*}[kit_lines $corner] ".temp $temp" ".option nomod" \
        "vg g 0 dc 0 ac 1" "vd d 0 dc [expr {$sign * $noise_vds}]" "hout out 0 vd 1"]

    # One device for each length and body bias; the body is reverse biased
    set index 0
    foreach l $l_axis {
        foreach vsb $vsb_axis {
            incr index
            lappend lines "vb$index b$index 0 dc [expr {-$sign * $vsb}]" \
                "x$index d g 0 b$index $model w=$width l=$l"
        }
    }

    lappend lines ".control" "set num_threads=1" "set filetype=binary" "save none"
    for {set device_index 1} {$device_index <= $index} {incr device_index} {
        foreach quantity $quantities {
            lappend lines "save @m.x$device_index.m$model\[$quantity\]"
        }
    }
    set sweep {}
    foreach source {vg vd} axis [list $vgs_axis $vds_axis] {
        lappend sweep $source [expr {$sign * [lindex $axis 0]}] [expr {$sign * [lindex $axis end]}] \
            [format %g [expr {$sign * ([lindex $axis 1] - [lindex $axis 0])}]]
    }
    lappend lines "dc $sweep"

    # Ratios in ngspice, which also prints them far faster than Tcl could
    lappend lines "set wr_singlescale" "set numdgt=6"
    for {set device_index 1} {$device_index <= $index} {incr device_index} {
        set at "@m.x$device_index.m$model"
        lappend lines \
            "let id_w = abs($at\[id\]) / $width" \
            "let gm_id = $at\[gm\] / abs($at\[id\])" \
            "let gds_id = $at\[gds\] / abs($at\[id\])" \
            "let gmb_id = $at\[gmbs\] / abs($at\[id\])" \
            "let cgg_w = ($at\[cgg\] + $at\[cgso\] + $at\[cgdo\] + $at\[cgbo\]) / $width" \
            "let cgs_w = (-$at\[cgs\] + $at\[cgso\]) / $width" \
            "let cgd_w = (-$at\[cgd\] + $at\[cgdo\]) / $width" \
            "let vth = abs($at\[vth\])" \
            "wrdata device$device_index.txt id_w gm_id gds_id gmb_id cgg_w cgs_w cgd_w vth"
    }
    lappend lines "delete all" "alter vd dc = [expr {$sign * $noise_vds}]" "set appendwrite"

    # Noise at each gate voltage; each run makes a spectrum and a total plot
    set plot 1
    foreach vgs $noise_vgs {
        lappend lines "alter vg dc = [expr {$sign * $vgs}]" \
            "noise v(out) vg dec 1 [lindex $frequencies 0] [lindex $frequencies end] 1" \
            "setplot noise$plot" "write noise.raw"
        incr plot 2
    }
    lappend lines "quit" ".endc" ".end"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the printed sweep of every device, checking its length and order
proc outlay::sweep::read_devices {folder device} {
    variable l_axis
    variable vsb_axis
    variable vgs_axis
    variable vds_axis
    set count [expr {[llength $l_axis] * [llength $vsb_axis]}]
    set per_vgs [llength $vgs_axis]
    set points [expr {$per_vgs * [llength $vds_axis]}]
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        set path [file join $folder device$index.txt]
        if {[catch {open $path r} handle]} {
            error "sweep: ngspice wrote no $path"
        }
        set text [string trimright [read $handle] \n]
        close $handle
        set lines [split $text \n]
        if {[llength $lines] != $points} {
            error "sweep: $path has [llength $lines] points, not $points"
        }
        if {[string length $text] != $points * 127 - 1} {
            error "sweep: $path is not in fields of 14 characters"
        }
        if {[string first nan $text] >= 0 || [string first inf $text] >= 0} {
            error "sweep: $path holds a value that is not a number"
        }

        # The gate source is swept inside the drain source
        foreach probe [list 0 [expr {$per_vgs - 1}] [expr {$points - 1}]] {
            set expected [expr {$sign * [lindex $vgs_axis [expr {$probe % $per_vgs}]]}]
            set fields [lindex $lines $probe]
            if {[llength $fields] != 9 || abs([lindex $fields 0] - $expected) > 1e-6} {
                error "sweep: point $probe of $path is not at vgs $expected"
            }
        }
        lappend devices $lines
    }
    return $devices
}

# Write the table header shared by the two kinds of table
proc outlay::sweep::header_lines {kind device width corner temp bin} {
    return [list "# outlay $kind table" \
        "# kit sky130A" \
        "# library libs.tech/combined/sky130.lib.spice section $corner, FET files only" \
        "# model sky130_fd_pr__$device" \
        "# corner $corner" \
        "# temp $temp" \
        "# finger_w $width" \
        "# bin_w [lindex $bin 0] [lindex $bin 1]" \
        "# bin_l [length_edges $device $bin]" \
        "# l_off_grid_from $::outlay::sweep::l_off_grid_from" \
        "# polarity [expr {$device eq "pfet_01v8" ? "p" : "n"}]" \
        "# generator outlay/sweep.tcl, written by make tables; do not edit"]
}

# Write the device table from the printed sweeps. Each printed line holds
# the gate voltage and then the eight columns, 14 characters a field.
proc outlay::sweep::write_table {path devices device width corner temp bin} {
    variable l_axis
    variable vsb_axis
    variable vgs_axis
    variable vds_axis

    set lines [header_lines device $device $width $corner $temp $bin]
    lappend lines "# axis l $l_axis" "# axis vsb $vsb_axis" "# axis vds $vds_axis" \
        "# axis vgs $vgs_axis" \
        "# columns vgs id_w gm_id gds_id gmb_id cgg_w cgs_w cgd_w vth" \
        "# units V A/um 1/V 1/V 1/V F/um F/um F/um V" \
        "# capacitances intrinsic_and_overlap" \
        "# voltages are magnitudes from the source; cgg is dQg/dVg, cgs and cgd are -dQg/dVs and -dQg/dVd" \
        "# each capacitance is BSIM4's intrinsic one plus its overlap capacitances cgso, cgdo and cgbo"
    set per_vgs [llength $vgs_axis]
    set rows 0
    set index 0
    foreach l $l_axis {
        foreach vsb $vsb_axis {
            set printed [lindex $devices $index]
            incr index
            set start 0
            foreach vds $vds_axis {
                lappend lines "block l=$l vsb=$vsb vds=$vds"
                foreach vgs $vgs_axis line [lrange $printed $start [expr {$start + $per_vgs - 1}]] {
                    lappend lines "$vgs[string map {"  " " "} [string range $line 13 end-1]]"
                }
                incr rows $per_vgs
                incr start $per_vgs
            }
        }
    }
    write_file $path $lines $rows
    return $rows
}

# Convert the noise spectra into the noise table
proc outlay::sweep::write_noise_table {path devices spectra device width corner temp bin} {
    variable l_axis
    variable vsb_axis
    variable vgs_axis
    variable vds_axis
    variable noise_vgs
    variable noise_vds
    variable frequencies

    if {[llength $spectra] != [llength $noise_vgs]} {
        error "sweep: [llength $spectra] noise spectra for [llength $noise_vgs] gate voltages"
    }
    set count [expr {[llength $l_axis] * [llength $vsb_axis]}]
    set vds_index [lsearch -exact $vds_axis [format %g $noise_vds]]
    if {$vds_index < 0} {
        error "sweep: the noise drain voltage $noise_vds is not on the VDS axis"
    }
    set model msky130_fd_pr__$device

    # Gather each device's white and flicker generators at every gate voltage
    set index 0
    foreach spectrum $spectra vgs $noise_vgs {
        if {[dict get $spectrum points] != [llength $frequencies]} {
            error "sweep: a noise spectrum has [dict get $spectrum points] points"
        }
        set names [outlay::raw::columns $spectrum]
        set values [dict get $spectrum data]
        set spectrum_stride [llength [dict get $spectrum variables]]
        set last [expr {([llength $frequencies] - 1) * $spectrum_stride}]
        set white {}
        set flicker {}
        dict for {name column} $names {
            if {![string match "onoise.m.x*" $name]} {
                continue
            }
            lassign [split [string range $name 10 end] .] device_index part generator
            if {$part ne $model || $generator eq ""} {
                continue
            }
            set low [lindex $values $column]
            if {$generator eq "1overf"} {
                set high [lindex $values [expr {$last + $column}]]
                dict set flicker $device_index [list [expr {$low * $low}] [expr {$high * $high}]]
            } else {
                if {![dict exists $white $device_index]} {
                    dict set white $device_index 0.0
                }
                dict set white $device_index [expr {[dict get $white $device_index] + $low * $low}]
            }
        }
        for {set device_index 1} {$device_index <= $count} {incr device_index} {
            if {![dict exists $flicker $device_index] || ![dict exists $white $device_index]
                    || [dict get $white $device_index] <= 0.0} {
                error "sweep: the noise spectrum at vgs $vgs holds no generators of x$device_index"
            }
            dict set noise $device_index $vgs [list [dict get $white $device_index] \
                {*}[dict get $flicker $device_index]]
        }
    }

    set lines [header_lines noise $device $width $corner $temp $bin]
    lappend lines "# axis l $l_axis" "# axis vsb $vsb_axis" "# axis vgs $noise_vgs" \
        "# vds $noise_vds" \
        "# columns vgs id_w gm_id thermal_w flicker_w exponent" \
        "# units V A/um 1/V V^2*um/Hz V^2*um/Hz 1" \
        "# gate-referred densities times the finger width; flicker at 1 Hz falls as 1/f^exponent" \
        "# thermal holds every white generator of the device (channel, body and series resistances, gate shot)"
    set rows 0
    set index 0
    set per_vgs [llength $vgs_axis]
    set decades [expr {log10([lindex $frequencies end] / double([lindex $frequencies 0]))}]
    foreach l $l_axis {
        foreach vsb $vsb_axis {
            set printed [lindex $devices $index]
            incr index
            lappend lines "block l=$l vsb=$vsb"
            foreach vgs $noise_vgs {
                set vgs_index [lsearch -exact $vgs_axis $vgs]
                lassign [lindex $printed [expr {$vds_index * $per_vgs + $vgs_index}]] - id_w gm_id
                set gm [expr {$gm_id * $id_w * $width}]
                lassign [dict get $noise $index $vgs] white flicker_low flicker_high
                set gain [expr {$gm * $gm}]
                if {$flicker_low > 0.0 && $flicker_high > 0.0} {
                    set exponent [expr {log10($flicker_low / $flicker_high) / $decades}]
                } else {
                    set exponent 1.0
                }
                lappend lines [format "%g %.6g %.6g %.6g %.6g %.4f" $vgs $id_w $gm_id \
                    [expr {$white / $gain * $width}] \
                    [expr {$flicker_low / $gain * $width}] $exponent]
                incr rows
            }
        }
    }
    write_file $path $lines $rows
    return $rows
}

# Write a table with its trailer. The trailer holds the row count and the
# CRC-32 of everything above it, so a truncated or edited table is refused.
proc outlay::sweep::write_file {path lines rows} {
    set body "[join $lines \n]\n"
    set partial $path.partial
    set handle [open $partial w]
    puts -nonewline $handle $body
    puts $handle [format "end %d crc32 %08x" $rows [zlib crc32 [encoding convertto utf-8 $body]]]
    close $handle
    file rename -force $partial $path
}

# Sweep one table set at one corner and temperature
proc outlay::sweep::build {set_name corner temp tables runs} {
    variable corners
    variable temps
    lassign [parse_set $set_name] device width
    if {$temp ni $temps} {
        error "sweep: temperature $temp is not one of $temps"
    }
    set bin [width_bin $device $width]
    set folder [file join $runs $set_name ${corner}_$temp]
    file delete -force $folder
    file mkdir $folder [file join $tables $set_name]
    write_deck [file join $folder sweep.sp] $device $width $corner $temp
    outlay::bench::run_ngspice $folder sweep.sp sweep

    set devices [read_devices $folder $device]
    set spectra {}
    foreach plot [outlay::raw::read [file join $folder noise.raw]] {
        if {[dict get $plot name] eq "Noise Spectral Density Curves"} {
            lappend spectra $plot
        }
    }
    set stem [file join $tables $set_name ${corner}_$temp]
    set rows [write_table $stem.tbl $devices $device $width $corner $temp $bin]
    set noise_rows [write_noise_table $stem.noise $devices $spectra $device $width $corner $temp $bin]

    # The printed sweeps and spectra are waveforms; the deck and log stay
    file delete [file join $folder noise.raw] \
        {*}[glob -nocomplain -directory $folder device*.txt]
    return [list $rows $noise_rows]
}

# Command line: SET CORNER TEMP ?TABLES? ?RUNS?
if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    lassign $argv set_name corner temp tables runs
    if {$temp eq ""} {
        puts stderr "usage: sweep.tcl SET CORNER TEMP ?TABLES? ?RUNS?"
        exit 2
    }
    if {$tables eq ""} { set tables build/tables }
    if {$runs eq ""} { set runs build/runs/tables }
    set start [clock milliseconds]
    if {[catch {outlay::sweep::build $set_name $corner $temp $tables $runs} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result rows noise_rows
    puts [format "table %s %s %s: %d points, %d noise points, %.1f s" $set_name $corner \
        $temp $rows $noise_rows [expr {([clock milliseconds] - $start) / 1000.0}]]
}
