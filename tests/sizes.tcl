# Sizes reader and kit resistor width tests

# Sizes reader
test sizes-read "the committed sizes read cleanly" -body {
    dict get $sizes res.w
} -result 1.41

test sizes-missing "a missing sizes file fails" -body {
    expect_error {outlay::sizefile::read tests/cases/no_such_sizes.tcl}
} -match glob -result "sizes: cannot read*"

test sizes-garbled "a garbled sizes file fails" -body {
    expect_error {outlay::sizefile::read tests/cases/sizes_garbled.tcl}
} -match glob -result "*sizes_garbled.tcl:5 is garbled*"

test sizes-suffix "a length with a unit suffix fails" -body {
    expect_error {outlay::sizefile::read tests/cases/sizes_length_suffix.tcl}
} -match glob -result "*res.l = '169.2um', which is not a finite decimal number"

test sizes-incomplete "a sizes file without a size fails" -body {
    expect_error {outlay::sizefile::read tests/cases/sizes_no_r2.tcl}
} -match glob -result "*has no res.r2_series_p"

# Return the reader's message for one changed size, less the scratch path
proc sizes_problem {key value} {
    global scratch
    set path [sizes_with $key $value $scratch/sizes_changed.tcl]
    return [string map [list $path FILE] [expect_error [list outlay::sizefile::read $path]]]
}

proc sizes_line {key} {
    set channel [open rfia/sizes.tcl r]
    set lines [split [read $channel] \n]
    close $channel
    return [expr {[lsearch -regexp $lines "^size $key "] + 1}]
}

test sizes-number-forms "a length of Inf, NaN, 0x10, 0b11, 0o17 or 1e400 fails with file, line, key and value" -body {
    set line [sizes_line res.l]
    set messages {}
    foreach value {Inf -Inf NaN 0x10 0b11 0o17 1e400 1.5e 1,5} {
        lappend messages [expr {[sizes_problem res.l $value] eq
            "sizes: FILE:$line gives res.l = '$value', which is not a finite decimal number"}]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1}

test sizes-count-forms "a count written 010, 0x2, 2.0 or 1e1 fails" -body {
    set line [sizes_line pair.fingers_a_unit]
    lmap value {010 0x2 2.0 1e1} {
        expr {[sizes_problem pair.fingers_a_unit $value] eq
            "sizes: FILE:$line gives pair.fingers_a_unit = '$value', which is not a whole number"}
    }
} -result {1 1 1 1}

test sizes-range-edges "a size just past either end of its range fails and one at the end reads" -body {
    set results {}
    foreach {key low high unit} {
        pair.l 0.15 100 um pair.finger_w 0.42 100 um res.w 0.35 5.73 um
        res.l 0.5 1000 um cc.w 2 100 um pair.rows 1 1000 {}
    } {
        set step [expr {$unit eq "" ? 1 : 0.001}]
        set outside [string trim "is outside $low to $high $unit"]
        foreach value [list [expr {$low - $step}] [expr {$high + $step}]] {
            lappend results [string match "*= '$value', which $outside" [sizes_problem $key $value]]
        }
        foreach value [list $low $high] {
            lappend results [expr {[sizes_problem $key $value] eq "no error"}]
        }
    }
    lsort -unique $results
} -result 1

test sizes-front-end-inf "the front end refuses a length of Inf with exit 1" -body {
    set path [sizes_with res.l Inf $scratch/sizes_inf.tcl]
    list [catch {exec bin/outlay sizes $path 2>@1} output] \
        [string match "*sizes_inf.tcl:[sizes_line res.l] gives res.l = 'Inf', which is not a finite decimal number*" $output]
} -result {1 1}

test res-generator-inf "the array generator refuses a length of Inf and leaves the old GDS in place" -body {
    set folder $scratch/inf
    file delete -force $folder
    file mkdir $folder/build/gds $folder/build/mag
    foreach part {outlay rfia} {
        file copy $root/$part $folder/$part
    }
    file copy build/gds/rfia_res.gds $folder/build/gds/rfia_res.gds
    set before [exec md5sum build/gds/rfia_res.gds]
    lassign [magic_run $folder rfia/layout/rfia_res.tcl \
        OUTLAY_SIZES=[file normalize [sizes_with res.l Inf $scratch/sizes_inf.tcl]]] code output
    set after [exec md5sum $folder/build/gds/rfia_res.gds]
    list $code [string match "*gives res.l = 'Inf'*" $output] \
        [expr {[lindex $before 0] eq [lindex $after 0]}]
} -result {1 1 1}

test front-end-garbled "the front end refuses garbled sizes" -body {
    list [catch {exec bin/outlay sizes tests/cases/sizes_garbled.tcl 2>@1} output] \
        [string match "*is garbled*" $output]
} -result {1 1}

# Kit resistor widths
test res-width-set "every width of the kit set is taken" -body {
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        outlay::layout::require_res_width $width
    }
} -result ""

test res-width-above "a width 10 nm above a kit width fails" -body {
    expect_error {outlay::layout::require_res_width 1.42}
} -match glob -result "*1.42 um is not one of the kit's widths*"

test res-width-below "a width 10 nm below a kit width fails" -body {
    expect_error {outlay::layout::require_res_width 1.40}
} -match glob -result "*1.40 um is not one of the kit's widths*"

test res-width-generator "the array generator refuses a width off the kit set" -body {
    lassign [build_cell rfia_res [sizes_with res.w 1.42 $scratch/sizes_width_1p42.tcl] \
        $scratch/width] code output
    list $code [string match "*1.42 um is not one of the kit's widths*" $output]
} -result {1 1}

test res-width-generator-below "the array generator refuses a width just under a kit width" -body {
    lassign [build_cell rfia_res [sizes_with res.w 1.40 $scratch/sizes_width_1p40.tcl] \
        $scratch/width] code output
    list $code [string match "*1.40 um is not one of the kit's widths*" $output]
} -result {1 1}

test res-generator-no-sizes "the array generator fails without a sizes file" -body {
    lassign [build_cell rfia_res tests/cases/no_such_sizes.tcl $scratch/nosizes] code output
    list $code [string match "*sizes: cannot read*" $output]
} -result {1 1}

test pair-generator-garbled "the pair generator fails on garbled sizes" -body {
    lassign [build_cell rfia_pair tests/cases/sizes_garbled.tcl $scratch/garbled] code output
    list $code [string match "*is garbled*" $output]
} -result {1 1}
