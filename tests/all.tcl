# Outlay own tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source outlay/sizefile.tcl
source outlay/layout.tcl
source outlay/extracted.tcl
source outlay/sweep.tcl
source outlay/study.tcl

set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set sizes [outlay::sizefile::read rfia/sizes.tcl]
file mkdir build/tests
configure -tmpdir build/tests -verbose {start pass error}
configure {*}$argv
set scratch [makeDirectory scratch]

# Run a Magic script from a project folder; return {exit-code output}
proc magic_run {folder script args} {
    global magicrc
    set command [list env OUTLAY_SCRIPT=$script {*}$args \
        magic -dnull -noconsole -rcfile $magicrc outlay/run_magic.tcl]
    set saved [pwd]
    cd $folder
    set code [catch {exec {*}$command </dev/null 2>@1} output]
    cd $saved
    return [list $code $output]
}

# Build one cell with a sizes file into a scratch folder
proc build_cell {cell sizes_file folder} {
    global root
    file delete -force $folder
    file mkdir $folder
    foreach part {outlay rfia} {
        file copy $root/$part $folder/$part
    }
    file mkdir $folder/build/gds $folder/build/mag
    return [magic_run $folder rfia/layout/$cell.tcl OUTLAY_SIZES=[file normalize $sizes_file]]
}

# Return the schematic of the block as one text, with every cell
proc block_text {} {
    return [outlay::study::cells [lmap cell {rfia_chop rfia_res rfia_pair rfia_ota rfia_bias rfia} {
        file join rfia schematic $cell.spice
    }]]
}

proc expect_error {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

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

# Write the committed sizes with one size changed
proc sizes_with {key value path} {
    set channel [open rfia/sizes.tcl r]
    set text [read $channel]
    close $channel
    set changed [regsub -line "^size $key +\\S+\$" $text "size $key $value" text]
    if {$changed != 1} {
        error "sizes_with: rfia/sizes.tcl has no single $key line"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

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

# Extracted resistor check. The case netlists hold the 1.41/169.2 um unit
# and the unit counts of the first sizes, so they are checked against those.
set case_sizes [dict merge $sizes {res.w 1.41 res.l 169.2 res.r1_series 2 res.r1_parallel 2
    res.r2_series_p 10 res.r2_series_n 10 res.dummies_an_end 1}]

test extracted-ok "a netlist with every unit as sized passes" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_ok.spice]
} -result {}

test extracted-w-off "a unit 5 nm wider than sized fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_w_off.spice]
} -result {{XR3 is 1.415/169.2 um where the sizes give 1.41/169.2 um}}

test extracted-l-off "a unit 5 nm longer than sized fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_l_off.spice]
} -result {{XR3 is 1.41/169.205 um where the sizes give 1.41/169.2 um}}

test extracted-count "a netlist one unit short fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_count_short.spice]
} -result {{29 res_xhigh_po units where the sizes give 30}}

test extracted-named-ok "a unit whose width is in its model name passes" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_named_ok.spice]
} -result {}

test extracted-named-0p69 "a unit of the 0.69 um model fails" -body {
    outlay::extracted::check_res $case_sizes \
        [outlay::extracted::res_units tests/cases/extracted_res_named_0p69.spice]
} -result {{X12 is 0.69/169.2 um where the sizes give 1.41/169.2 um}}

test extracted-garbled "a unit with an empty length fails" -body {
    expect_error {outlay::extracted::res_units tests/cases/extracted_res_garbled.spice}
} -match glob -result "*XR0 has no w or l*"

test extracted-no-l "a unit without a length fails" -body {
    expect_error {outlay::extracted::res_units tests/cases/extracted_res_no_l.spice}
} -match glob -result "*XR0 has no w or l*"

test extracted-missing "a missing netlist fails" -body {
    expect_error {outlay::extracted::res_units tests/cases/no_such.spice}
} -match glob -result "extracted: cannot read*"

test res-extracted-w-l "every extracted res_xhigh_po w and l equals the sizes" -body {
    file delete -force build/extracted/rfia_res.spice
    exec signoff extract signoff/rfia.toml rfia_res 2>@1
    outlay::extracted::check_res $sizes \
        [outlay::extracted::res_units build/extracted/rfia_res.spice]
} -result {}

# Bench arithmetic on known elements
proc bench_lines {script netlist folder} {
    set output [exec tclsh $script $netlist $folder 2>@1]
    return [split $output \n]
}

test res-values-known "the network values read back known unequal resistors" -body {
    set lines [bench_lines rfia/benches/res_values.tcl \
        tests/cases/res_known_values.spice $scratch/values]
    lrange [lsearch -inline $lines "tt *"] 1 4
} -result {100.00 1000.00 110.00 1200.00}

test res-values-hand "the typical unit is the model card's hand value within 0.5 %" -body {
    set lines [bench_lines rfia/benches/res_values.tcl \
        rfia/schematic/rfia_res.spice $scratch/values]
    lassign [lrange [lsearch -inline $lines "tt *"] 1 6] r1p r2p r1n r2n unit hand
    list [expr {abs($unit / $hand - 1) < 0.005}] \
        [expr {abs($r2p / $r1p - 10) < 0.05 && abs($r2n / $r1n - 10) < 0.05}]
} -result {1 1}

test res-values-missing "the network values fail without a netlist" -body {
    catch {exec tclsh rfia/benches/res_values.tcl tests/cases/no_such.spice $scratch/values 2>@1} output
} -result 1

test pair-cin-known "the gate capacitance reads back known unequal capacitors" -body {
    set lines [bench_lines rfia/benches/pair_cin.tcl \
        tests/cases/pair_known_caps.spice $scratch/cin]
    list [lsearch -inline $lines "c_gp *"] [lsearch -inline $lines "c_gn *"]
} -result {{c_gp 1.000 pF} {c_gn 2.500 pF}}

test pair-cin-missing "the gate capacitance bench fails without a netlist" -body {
    catch {exec tclsh rfia/benches/pair_cin.tcl tests/cases/no_such.spice $scratch/cin 2>@1} output
} -result 1

# Guard-ring rule
test guard-ring-drawn "the rule passes on the drawn pair" -body {
    lassign [magic_run $root rfia/layout/guard_ring_rule.tcl \
        OUTLAY_GDS=build/gds/rfia_pair.gds] code output
    list $code [string match "*guard ring: PASS*" $output]
} -result {0 1}

test guard-ring-missing "the rule fails without a layout" -body {
    lassign [magic_run $root rfia/layout/guard_ring_rule.tcl \
        OUTLAY_GDS=build/gds/no_such_pair.gds] code output
    list $code [string match "*guard ring: FAIL*" $output]
} -result {1 1}

test guard-ring-deleted "the rule fails on a copy built without the ring" -body {
    set copy $scratch/noring
    file delete -force $copy
    file mkdir $copy
    foreach part {outlay rfia tests} {
        file copy $root/$part $copy/$part
    }
    file mkdir $copy/build/gds $copy/build/mag
    exec patch -d $copy -p1 -s -i $root/tests/faults/guard_ring.patch
    lassign [magic_run $copy rfia/layout/rfia_pair.tcl OUTLAY_SIZES=rfia/sizes.tcl] code output
    if {$code} {
        return "build failed: $output"
    }
    lassign [magic_run $copy rfia/layout/guard_ring_rule.tcl \
        OUTLAY_GDS=build/gds/rfia_pair.gds] code output
    list $code [string match "*guard ring: FAIL*" $output]
} -result {1 1}

# Magic's log
proc layout_copy {folder} {
    global root
    file delete -force $folder
    file mkdir $folder
    foreach part {Makefile bin outlay rfia} {
        file copy $root/$part $folder/$part
    }
    return $folder
}

test layout-quiet "make layout prints the generators' lines and keeps Magic's log in the run folder" -body {
    set folder [layout_copy $scratch/quiet]
    set code [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C $folder --no-print-directory layout 2>@1} output]
    set lines [split $output \n]
    set log [file join $folder build runs layout_rfia_res magic.log]
    set channel [open $log r]
    set logged [llength [split [read $channel] \n]]
    close $channel
    list $code [expr {[llength $lines] < 30}] [expr {$logged > 1000}] \
        [llength [lsearch -all $lines "rfia_res: 0 Magic DRC errors"]] \
        [llength [lsearch -all -glob $lines "rfia_pair: *, 0 DRC errors"]]
} -result {0 1 1 1 1}

test layout-error-printed "a refused size is printed with the log's place, and make fails" -body {
    set folder [layout_copy $scratch/refused]
    sizes_with res.l 0x10 $folder/rfia/sizes.tcl
    set code [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C $folder --no-print-directory build/gds/rfia_res.gds 2>@1} output]
    list $code [string match "*rfia_res: sizes: *gives res.l = '0x10'*" $output] \
        [string match "*build/runs/layout_rfia_res/magic.log*" $output] \
        [file exists $folder/build/gds/rfia_res.gds]
} -result {1 1 1 0}

# Make targets on an empty build folder. make -n -B plans every recipe as
# if nothing were built; lines that call $(MAKE) still run, with -n.
proc make_plan {target} {
    set lines [split [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -n -B --no-print-directory $target 2>@1] \n]
    set sweeps {}
    foreach set_name [exec tclsh bin/outlay table-sets] {
        foreach corner $outlay::sweep::corners {
            foreach temp $outlay::sweep::temps {
                lappend sweeps [lsearch -exact $lines "tclsh outlay/sweep.tcl $set_name $corner $temp"]
            }
        }
    }
    set layouts [lsearch -all -glob $lines "bash outlay/magic.sh build/runs/layout_*"]
    return [list $lines $sweeps $layouts]
}

test make-all-builds-first "make builds every table and layout before the sign-off" -body {
    lassign [make_plan all] lines sweeps layouts
    set signoff [lsearch -exact $lines "signoff run signoff/rfia.toml"]
    set proof [lsearch -glob $lines "*bin/outlay proof*"]
    set check [lsearch -glob $lines "*bin/outlay size -out*"]
    list [llength $sweeps] [expr {-1 ni $sweeps}] [llength $layouts] [expr {$signoff > 0}] \
        [expr {[tcl::mathfunc::max {*}$sweeps {*}$layouts $proof $check] < $signoff}]
} -result {30 1 2 1 1}

test make-test-builds-first "make test builds every table that a test reads before the tests" -body {
    lassign [make_plan test] lines sweeps layouts
    set tests [lsearch -exact $lines "tclsh tests/all.tcl"]
    list [llength $sweeps] [expr {-1 ni $sweeps}] [llength $layouts] \
        [expr {$tests > 0 && [tcl::mathfunc::max {*}$sweeps {*}$layouts] < $tests}]
} -result {30 1 2 1}

source tests/tables.tcl
source tests/charts.tcl
source tests/lookup_error.tcl
source tests/limits.tcl
source tests/resistor.tcl
source tests/proof.tcl
source tests/sizer.tcl
source tests/network.tcl
source tests/loop.tcl
source tests/frontend.tcl
source tests/benches.tcl
source tests/measured.tcl
source tests/review.tcl
source tests/prediction.tcl
source tests/noise.tcl
source tests/cmrr.tcl
source tests/fft.tcl
source tests/study_steps.tcl

# Report
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
