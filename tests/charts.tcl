# gm/ID chart tests

source outlay/charts.tcl

removeDirectory charts
set chart_folder [makeDirectory charts]
set chart_set nfet_01v8_w4

# Return the rows of one curve of a sheet's data file
proc chart_rows {path curve} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^# (\S+) (\S+) C$} $line -> corner temp]} {
            set name "$corner $temp"
        } elseif {$line ne "" && [string index $line 0] ne "#" && $name eq $curve} {
            lappend rows $line
        }
    }
    return $rows
}

# Return the chart row of tt at 27 C nearest gm/ID 15 and its table row
proc chart_point {} {
    global chart_folder chart_set
    set script [outlay::charts::write_sheet $chart_set -l 1 -corners tt -temps 27 \
        -terminal png -folder $chart_folder]
    set best ""
    foreach row [chart_rows [file rootname $script].dat "tt 27"] {
        if {$best eq "" || abs([lindex $row 0] - 15) < abs([lindex $best 0] - 15)} {
            set best $row
        }
    }
    set handle [outlay::table::load $chart_set tt 27]
    return [list $best [outlay::table::row $handle {1 0 0.9} [lindex $best 4]]]
}

test charts-ft-hand "fT of a chart point is gm_id id_w / (2 pi cgg_w) of its table row" -body {
    lassign [chart_point] chart table
    set hand [expr {[dict get $table gm_id] * [dict get $table id_w]
        / (2 * acos(-1.0) * [dict get $table cgg_w])}]
    format %.4f [expr {[lindex $chart 3] * 1e9 / $hand}]
} -result 1.0000

test charts-gain-row "gm/gds of a chart point is gm_id / gds_id of its table row" -body {
    lassign [chart_point] chart table
    set hand [expr {[dict get $table gm_id] / [dict get $table gds_id]}]
    format %.4f [expr {[lindex $chart 2] / $hand}]
} -result 1.0000

test charts-id-w-row "ID/W of a chart point is id_w of its table row in uA/um" -body {
    lassign [chart_point] chart table
    format %.4f [expr {[lindex $chart 1] * 1e-6 / [dict get $table id_w]}]
} -result 1.0000

test charts-l-off-grid "an L between grid points fails" -body {
    expect_error {
        outlay::charts::write_sheet $chart_set -l 1.1 -corners tt -temps 27 \
            -terminal png -folder $chart_folder
    }
} -match glob -result "charts: L 1.1 is not a grid point of the l axis*"

test charts-missing-table "a folder without tables fails" -setup {
    removeDirectory charts_empty
    set empty [makeDirectory charts_empty]
    set saved [array get env OUTLAY_TABLES]
    set env(OUTLAY_TABLES) $empty
} -body {
    expect_error {
        outlay::charts::write_sheet $chart_set -terminal png -folder $chart_folder
    }
} -cleanup {
    unset env(OUTLAY_TABLES)
    array set env $saved
} -match glob -result "table: no device table for nfet_01v8_w4 at corner tt *"

test charts-draw "gnuplot draws a sheet into a non-empty PNG" -body {
    set png [outlay::charts::draw [outlay::charts::write_sheet $chart_set -l 1 \
        -corners tt -temps 27 -folder $chart_folder]]
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    list [file size $png] [expr {$magic eq "\x89PNG"}]
} -match glob -result {[1-9]* 1}
