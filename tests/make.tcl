# Make target tests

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
    set tests [lsearch -glob $lines "tclsh tests/run.tcl -jobs *"]
    list [llength $sweeps] [expr {-1 ni $sweeps}] [llength $layouts] \
        [expr {$tests > 0 && [tcl::mathfunc::max {*}$sweeps {*}$layouts] < $tests}]
} -result {30 1 2 1}

test make-checks-cap-check "make checks runs the capacitance check after every table is built" -body {
    lassign [make_plan checks] lines sweeps layouts
    set check [lsearch -glob $lines "*tclsh outlay/cap_check.tcl build/runs/cap_check*"]
    list [llength $sweeps] [expr {-1 ni $sweeps}] \
        [expr {$check > 0 && [tcl::mathfunc::max {*}$sweeps] < $check}]
} -result {30 1 1}
