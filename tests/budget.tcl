# Time budget tests

source rfia/budget.tcl

proc budget_limits {} {
    return [outlay::limits::read signoff/rfia.limits.toml]
}

proc budget_plan {} {
    set limits [budget_limits]
    return [outlay::budget::bench_plan $limits [outlay::budget::read_config signoff/rfia.toml]]
}

# Make a run folder whose cells.spice is written at start and whose
# last file at start + seconds
proc budget_folder {folder start seconds {files {cells.spice header.spice command.log}}} {
    file mkdir $folder
    set time $start
    foreach name $files {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $time
        set time [expr {$start + $seconds}]
    }
}

proc budget_errors {script_list} {
    return [lmap script $script_list {
        string map {tests/cases/ {}} [expect_error $script]
    }]
}

# Run counts from the limits, by hand: 7 corners x 3 temperatures x 2
# supplies = 42, and 30 samples x 7 corners = 210
test budget-runs-at "a row with at runs every corner, temperature and supply" -body {
    set points [outlay::budget::row_points [budget_limits] gain]
    list [llength $points] [llength [lsort -unique $points]] [lindex $points 0] [lindex $points end]
} -result {42 42 {tt temp=-40 vdd=1.62} {fs_cold temp=125 vdd=1.98}}

test budget-runs-samples "a row with samples at its corners runs every sample at each" -body {
    set points [outlay::budget::row_points [budget_limits] cmrr]
    list [llength $points] [llength [lsort -unique $points]] [lindex $points 0] [lindex $points end]
} -result {210 210 {tt sample 1} {fs_cold sample 30}}

test budget-runs-benches "rows of one bench share their points, and planned benches are kept" -body {
    set counts {}
    dict for {bench entry} [budget_plan] {
        lappend counts $bench [llength [dict get $entry points]] [dict get $entry built]
    }
    set counts
} -result {supply 42 1 startup 42 1 ac 42 1 loop 42 1 noise 42 1 cmrr 210 1 thd 72 1 demod 7 0 zin 7 0 offset 30 0}

test budget-runs-faults "each fault runs its row, or its command on a clean and a patched copy" -body {
    set limits [budget_limits]
    set config [outlay::budget::read_config signoff/rfia.toml]
    set faults [outlay::budget::fault_plan $limits $config Makefile [outlay::budget::bench_plan $limits $config]]
    set counts {}
    dict for {name fault} $faults {
        lappend counts $name [dict get $fault runs] [dict get $fault bench][dict get $fault target]
    }
    set counts
} -result {guard_ring 2 guard-ring table_axes 2 proof feedback_resistor 42 ac pair_width 42 noise pair_width_prediction 84 noise}

test budget-config-bad "a garbled configuration and a fault on an unknown row fail" -body {
    budget_errors {
        {outlay::budget::read_config tests/cases/budget_config_garbled.toml}
        {outlay::budget::read_config tests/cases/no_such_config.toml}
        {outlay::budget::fault_plan [budget_limits] \
            [outlay::budget::read_config tests/cases/budget_config_fault.toml] Makefile [budget_plan]}
    }
} -result {{budget: budget_config_garbled.toml:6 is not key = value: 'command tclsh rfia/benches/supply.tcl'} {budget: cannot read no_such_config.toml} {budget: fault feedback_resistor fails spec:gain_db, which is no row of the limits}}

# Run folders
test budget-folder-seconds "a run lasts from its cells.spice to its last file" -body {
    set folder [file join $scratch budget_one tt_temp_27_vdd_1.8]
    budget_folder $folder 1000000000 7
    outlay::budget::folder_seconds $folder
} -result 7.0

test budget-folder-empty "a run folder without its files fails" -body {
    set base [file join $scratch budget_empty]
    file mkdir $base/none
    budget_folder $base/no_cells 1000000000 3 {header.spice command.log}
    budget_folder $base/no_log 1000000000 3 {cells.spice header.spice}
    budget_errors [list \
        [list outlay::budget::folder_seconds $base/none] \
        [list outlay::budget::folder_seconds $base/no_cells] \
        [list outlay::budget::folder_seconds $base/no_log] \
        [list outlay::budget::slowest $base/missing]]
} -match glob -result {{*none has no cells.spice} {*no_cells has no cells.spice} {*no_log has no command.log or run.log} {budget: no run folders in *missing}}

test budget-slowest-first "the slowest run is picked when it comes first" -body {
    set base [file join $scratch budget_first]
    budget_folder $base/ss_hot_temp_125_vdd_1.62 1000000000 9
    budget_folder $base/tt_temp_27_vdd_1.62 1000000100 5
    outlay::budget::slowest $base
} -result {ss_hot_temp_125_vdd_1.62 9.0}

test budget-slowest-last "the slowest run is picked when it comes last" -body {
    set base [file join $scratch budget_last]
    budget_folder $base/ss_hot_temp_125_vdd_1.62 1000000000 5
    budget_folder $base/tt_temp_27_vdd_1.62 1000000100 9
    outlay::budget::slowest $base
} -result {tt_temp_27_vdd_1.62 9.0}

test budget-slowest-garbled "a bench folder with one run without its files fails" -body {
    set base [file join $scratch budget_partial]
    budget_folder $base/ss_hot_temp_125_vdd_1.62 1000000000 5
    file mkdir $base/tt_temp_27_vdd_1.62
    expect_error {outlay::budget::slowest $base}
} -match glob -result {*tt_temp_27_vdd_1.62 has no cells.spice}

test budget-folder-point "a folder names its point, a sample its corner's own" -body {
    set limits [budget_limits]
    list [outlay::budget::folder_point $limits ss_hot_temp_-40_vdd_1.98] \
        [outlay::budget::folder_point $limits fs_cold_sample_12] \
        [expect_error {outlay::budget::folder_point $limits nokit_temp_27_vdd_1.8}] \
        [expect_error {outlay::budget::folder_point $limits ss_warm_sample_3}]
} -result {{ss_hot -40 1.98} {fs_cold -40 1.62} {budget: run folder nokit_temp_27_vdd_1.8 names no corner of the limits} {budget: run folder ss_warm_sample_3 names no corner of the limits}}

# CI log
test budget-extracted "the stand-in column gives a run folder's seconds, a failure or not run" -body {
    set times [dict create ac [dict create tt 3.1 slowest 3.4 run 3.4 span 2.2] loop [dict create failed 1.7]]
    list [rfia::budget::extracted $times ac] [rfia::budget::extracted $times loop] \
        [rfia::budget::extracted $times noise]
} -result {2.2 {fails after 1.7 s} {not run}}

test budget-estimate "a planned bench takes its share of its basis's run folder" -body {
    set times [dict create thd [dict create run 15.0 span 12.0] ac [dict create failed 2.0]]
    list [format %.2f [rfia::budget::estimate demod $times]] \
        [format %.2f [rfia::budget::estimate zin $times]] [rfia::budget::estimate offset $times]
} -result {8.04 3.96 {}}

test budget-ci-steps "the closing table gives each step, the total last" -body {
    set steps [outlay::budget::ci_steps tests/cases/budget_ci_ok.txt]
    list [llength $steps] [lindex $steps 2] [lindex $steps end]
} -result {13 {{make: tables} 160} {total 2589}}

test budget-ci-checks "signoff's check lines give their seconds" -body {
    outlay::budget::ci_checks tests/cases/budget_ci_ok.txt
} -result {{lock 0} {drc 11} {pex 12} {lvs 13} {spec 1500} {faults 300}}

# Outside signoff 2 + 6 + 160 + 150 + 0 + 70 + 60 + 20 + 1 + 280 + 0 = 749,
# other checks 0 + 11 + 12 + 13 = 36, and 1000 CPU seconds on 2 cores
test budget-predict "the prediction adds the steps outside signoff and half the CPU seconds" -body {
    set log tests/cases/budget_ci_ok.txt
    outlay::budget::predict [outlay::budget::ci_steps $log] [outlay::budget::ci_checks $log] 1000
} -result {749 36 500.0 1285.0}

test budget-ci-bad "a missing log, or one without its step table or check times, fails" -body {
    budget_errors {
        {outlay::budget::ci_steps tests/cases/no_such_ci.txt}
        {outlay::budget::ci_steps tests/cases/budget_ci_no_table.txt}
        {outlay::budget::ci_steps tests/cases/budget_ci_no_total.txt}
        {outlay::budget::ci_steps tests/cases/budget_ci_no_tables_step.txt}
        {outlay::budget::ci_checks tests/cases/budget_ci_no_spec.txt}
    }
} -result {{budget: cannot read no_such_ci.txt} {budget: budget_ci_no_table.txt has no table of step times (no '=== done' line)} {budget: budget_ci_no_total.txt has no total in its table of step times} {budget: budget_ci_no_tables_step.txt has no step 'make: tables' in its table of step times} {budget: budget_ci_no_spec.txt has no time of signoff's spec check}}

# Budget file
test budget-file-read "a budget file reads back its notes and records" -body {
    lassign [outlay::budget::read_file tests/cases/budget_ok.txt] notes tables
    list [llength $notes] [dict get $tables faults] [dict get $tables total]
} -result {2 {{feedback_resistor {the gain row on the patched block} 42 1.5 63 {not run}} {table_axes {make proof on the clean and the patched copy} 2 100.0 200 {no netlist}}} {{{predicted total on 2 cores} 1285}}}

test budget-file-failed "a bench that failed on the stand-in reads back with its time" -body {
    lassign [outlay::budget::read_file tests/cases/budget_fails_extracted.txt] notes tables
    lindex [dict get $tables faults] 0 end
} -result {fails after 1.8 s}

test budget-file-bad "a missing or garbled budget file fails" -body {
    budget_errors {
        {outlay::budget::read_file tests/cases/no_such_budget.txt}
        {outlay::budget::read_file tests/cases/budget_garbled_runs.txt}
        {outlay::budget::read_file tests/cases/budget_short_record.txt}
        {outlay::budget::read_file tests/cases/budget_zero_extracted.txt}
        {outlay::budget::read_file tests/cases/budget_fails_garbled.txt}
        {outlay::budget::read_file tests/cases/budget_no_planned.txt}
        {outlay::budget::read_file tests/cases/budget_header.txt}
    }
} -result {{budget: cannot read no_such_budget.txt} {budget: budget_garbled_runs.txt:6 gives runs = 'forty-two', which is not a number above zero} {budget: budget_short_record.txt:12 has 5 fields where faults has 6} {budget: budget_zero_extracted.txt:7 gives extracted s = '0', which is neither seconds, 'fails after N s' nor 'not run'} {budget: budget_fails_garbled.txt:11 gives extracted s = 'fails after soon s', which is neither seconds, 'fails after N s' nor 'not run'} {budget: budget_no_planned.txt has no planned} {budget: budget_header.txt:4 is not followed by the header of benches}}

# Generated table
test budget-table-committed "the committed table is what the writer gives from doc/runs/budget.txt" -body {
    expr {[rfia::budget::splice doc/runs/budget.txt doc/benches.rst 1] eq [rfia::budget::region doc/runs/budget.txt]}
} -result 1

test budget-table-markers "a document without both generated-part lines fails" -body {
    string map {tests/cases/ {}} [expect_error {rfia::budget::splice tests/cases/budget_ok.txt tests/cases/budget_doc_no_end.rst 1}]
} -match glob -result {budget: budget_doc_no_end.rst needs one '.. Generated by*' line and one '.. End of the part generated by make budget-table' line after it}

test budget-table-writer "the writer lays out a case's records as tables" -body {
    set lines [rfia::budget::region tests/cases/budget_ok.txt]
    list [lindex $lines 2] [lsearch -inline -glob $lines "``cmrr``*"] [lsearch -inline -glob $lines "``table_axes``*"]
} -result {{The run ``make budget CORE=1`` of no date, a test case gave these times (``doc/runs/budget.txt``):} {``cmrr``               30 samples at each of 7 corners               210   1.5            315          not run} {``table_axes``         make proof on the clean and the patched copy  2     100.0          200          no netlist}}
