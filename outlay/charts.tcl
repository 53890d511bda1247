# gm/ID charts

source [file join [file dirname [info script]] table.tcl]

namespace eval outlay::charts {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners $outlay::sweep::corners
    variable temps $outlay::sweep::temps
    variable colours {tt #000000 ss #1f5fbf ff #d62728 sf #2ca02c fs #9467bd}
    variable dashes {-40 2 27 1 125 3}
    variable pi [expr {acos(-1.0)}]
}

# Return the axis text of a grid point, as the block keys spell it
proc outlay::charts::grid_text {handle axis name value} {
    set values [dict get [outlay::table::field $handle axes] $axis]
    if {![string is double -strict $value]} {
        error "charts: $name '$value' is not a number"
    }
    foreach point $values {
        if {abs($point - $value) <= 1e-9 * max(abs($point), 1.0)} {
            return $point
        }
    }
    error "charts: $name $value is not a grid point of the $axis axis\
        ([join $values {, }]) in [outlay::table::field $handle path]"
}

# Return the chart points of one table, one {gm_id id_w gain ft vgs} list a
# row, in SI units. The rows start at the gm/ID peak and run up in vgs,
# because below the peak the drain current is leakage.
proc outlay::charts::points {handle l vsb vds} {
    variable pi
    set key [list [grid_text $handle l L $l] [grid_text $handle vsb VSB $vsb] \
        [grid_text $handle vds VDS $vds]]
    set data [outlay::table::block $handle $key]

    # Find the peak
    set gm_id [dict get $data gm_id]
    set peak 0
    for {set index 1} {$index < [llength $gm_id]} {incr index} {
        if {[lindex $gm_id $index] > [lindex $gm_id $peak]} {
            set peak $index
        }
    }

    # Convert the rows above it
    set result {}
    foreach vgs [lrange [dict get $data vgs] $peak end] \
            ratio [lrange $gm_id $peak end] \
            id_w [lrange [dict get $data id_w] $peak end] \
            gds_id [lrange [dict get $data gds_id] $peak end] \
            cgg_w [lrange [dict get $data cgg_w] $peak end] {
        if {$id_w <= 0 || $gds_id <= 0 || $cgg_w <= 0} {
            error "charts: [outlay::table::field $handle path] has a row at vgs $vgs\
                that cannot be charted (id_w $id_w, gds_id $gds_id, cgg_w $cgg_w)"
        }
        lappend result [list $ratio $id_w [expr {$ratio / $gds_id}] \
            [expr {$ratio * $id_w / (2 * $pi * $cgg_w)}] $vgs]
    }
    if {[llength $result] < 2} {
        error "charts: [outlay::table::field $handle path] has fewer than two rows\
            above the gm/ID peak at L $l, VSB $vsb, VDS $vds"
    }
    return $result
}

# Return the base name of a sheet
proc outlay::charts::sheet_name {set_name l vsb vds} {
    return ${set_name}_l${l}_vds${vds}_vsb$vsb
}

# Write the data file and gnuplot script of one sheet; return the script path
proc outlay::charts::write_sheet {set_name args} {
    variable root
    variable corners
    variable temps
    variable colours
    variable dashes
    set options [dict create -l 1 -vds 0.9 -vsb 0 -corners $corners -temps $temps \
        -folder [file join $root build charts] -terminal ""]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "charts: unknown option $option (use [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    dict with options {}
    if {${-terminal} eq ""} {
        set -terminal [terminal]
    }

    # Load the tables and take the points
    set curves {}
    set header ""
    foreach corner ${-corners} {
        foreach temp ${-temps} {
            set handle [outlay::table::load $set_name $corner $temp]
            if {$header eq ""} {
                set l [grid_text $handle l L ${-l}]
                set vsb [grid_text $handle vsb VSB ${-vsb}]
                set vds [grid_text $handle vds VDS ${-vds}]
                set header [list [outlay::table::field $handle model] \
                    [outlay::table::field $handle finger_w] \
                    [outlay::table::field $handle polarity]]
            }
            lappend curves [list $corner $temp [points $handle $l $vsb $vds]]
        }
    }
    lassign $header model finger_w polarity

    # Write the data, one index a curve
    file mkdir ${-folder}
    set base [file join ${-folder} [sheet_name $set_name $l $vsb $vds]]
    set channel [open $base.dat w]
    puts $channel "# $set_name at L $l um, VSB $vsb V, VDS $vds V"
    puts $channel "# gm_id (1/V), id_w (uA/um), gm/gds (V/V), ft (GHz), vgs (V)"
    foreach curve $curves {
        lassign $curve corner temp rows
        puts $channel "\n\n# $corner $temp C"
        foreach row $rows {
            lassign $row ratio id_w gain ft vgs
            puts $channel [format "%.6e %.6e %.6e %.6e %s" $ratio [expr {$id_w * 1e6}] \
                $gain [expr {$ft * 1e-9}] $vgs]
        }
    }
    close $channel

    # Write the script
    if {$polarity eq "p"} {
        set bias "|V_{DS}| = $vds V, |V_{SB}| = $vsb V"
    } else {
        set bias "V_{DS} = $vds V, V_{SB} = $vsb V"
    }
    set data [file tail $base.dat]

    # Floor the log axes at 1 pA/um and 1 kHz, because the rows next to the
    # peak carry currents far below any leakage and would stretch them over
    # 20 decades
    set panels {
        {2 "I_D/W (\u00b5A/\u00b5m)" 1e-6}
        {3 "g_m/g_{ds} (V/V)" 0}
        {4 "f_T (GHz)" 1e-6}
    }
    set lines [list \
        "set terminal ${-terminal} size 1800,760 font 'Sans,12'" \
        "set output '[file tail $base.png]'" \
        "set multiplot title '[string map {_ \\_} $model], W = $finger_w \u00b5m a finger,\
            L = $l \u00b5m, $bias' font 'Sans,14'" \
        "set size 0.333,0.84" \
        "set grid xtics ytics mytics lc rgb '#d0d0d0'" \
        "set xlabel 'g_m/I_D (1/V)'" \
        "set xrange \[0:*\]" \
        "unset key"]

    # Add the panels
    set origin 0.0
    foreach panel $panels {
        lassign $panel column label floor
        lappend lines "" "set origin $origin,0.09" "set ylabel '$label'"
        if {$floor > 0} {
            lappend lines "set logscale y" "set format y '10^{%L}'" "set yrange \[$floor:*\]"
        } else {
            lappend lines "unset logscale y" "set format y '%g'" "set yrange \[0:*\]"
        }
        set plots {}
        set index 0
        foreach curve $curves {
            lassign $curve corner temp
            lappend plots "'$data' index $index using 1:$column\
                with lines lw 1.5 lc rgb '[dict get $colours $corner]' dt [dict get $dashes $temp]"
            incr index
        }
        lappend lines "plot [join $plots ", \\\n    "]"
        set origin [expr {$origin + 0.333}]
    }

    # Add the legend as a strip of empty curves across the foot
    lappend lines "" "set origin 0,0" "set size 1,0.09" "unset border" "unset tics" \
        "unset xlabel" "unset ylabel" "unset grid" "unset logscale" \
        "set xrange \[0:1\]" "set yrange \[0:1\]" \
        "set key center center horizontal maxrows 1 samplen 4 width 2"
    set plots {}
    foreach corner ${-corners} {
        lappend plots "NaN title '$corner' with lines lw 2 lc rgb '[dict get $colours $corner]' dt 1"
    }
    foreach temp ${-temps} {
        lappend plots "NaN title '$temp \u00b0C' with lines lw 2 lc rgb '#606060' dt [dict get $dashes $temp]"
    }
    lappend lines "plot [join $plots ", \\\n    "]"
    lappend lines "unset multiplot"
    set channel [open $base.gp w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
    return $base.gp
}

# Return the best PNG terminal of the gnuplot on the PATH
proc outlay::charts::terminal {} {
    variable terminal
    if {[info exists terminal]} {
        return $terminal
    }
    if {[auto_execok gnuplot] eq ""} {
        error "charts: gnuplot is not on the PATH (Debian package gnuplot-nox)"
    }
    if {[catch {exec gnuplot -e "print GPVAL_TERMINALS" 2>@1} names]} {
        error "charts: gnuplot does not run: $names"
    }
    foreach name {pngcairo png} {
        if {$name in [split $names]} {
            set terminal $name
            return $terminal
        }
    }
    error "charts: gnuplot has neither the pngcairo nor the png terminal"
}

# Run gnuplot on a sheet script in its own folder; return the PNG path
proc outlay::charts::draw {script} {
    set png [file rootname $script].png
    file delete $png
    set saved [pwd]
    cd [file dirname $script]
    set code [catch {exec gnuplot [file tail $script] 2>@1} output]
    cd $saved
    if {$code} {
        regsub {\n?child process exited abnormally$} $output "" output
        error "charts: gnuplot failed on $script: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "charts: gnuplot wrote no image for $script"
    }
    if {$output ne ""} {
        puts $output
    }
    return $png
}

# Draw one sheet for each table set
proc outlay::charts::main {argv} {
    variable root
    variable corners
    variable temps
    set options [dict create -l 1 -vds 0.9 -vsb 0]
    foreach {option value} $argv {
        if {![dict exists $options $option] || $value eq ""} {
            error "usage: charts.tcl ?-l L? ?-vds VDS? ?-vsb VSB?"
        }
        dict set options $option $value
    }
    terminal
    set sets [exec [info nameofexecutable] [file join $root bin outlay] table-sets]
    foreach set_name $sets {
        puts "charts: $set_name at L [dict get $options -l] um, loading\
            [expr {[llength $corners] * [llength $temps]}] tables"
        set start [clock milliseconds]
        set png [draw [write_sheet $set_name {*}$options]]
        puts [format "charts: wrote %s (%.1f s)" \
            [string map [list $root/ ""] $png] [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

# Command line: ?-l L? ?-vds VDS? ?-vsb VSB?
if {[info exists argv0] && [file tail $argv0] eq "charts.tcl"} {
    if {[catch {outlay::charts::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
