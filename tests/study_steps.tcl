# Step study and held-phase supply tests

source outlay/study.tcl
source outlay/limits.tcl
source rfia/benches/thd.tcl
source rfia/benches/supply.tcl
source rfia/benches/startup.tcl

set thd_bounds {thd_pct {absolute 0.01} fund_mv {relative 1e-4}}

# Return study runs of one point from {step thd_pct fund_mv} triples
proc thd_runs {triples} {
    return [lmap triple $triples {
        lassign $triple step pct mv
        list $step [dict create thd_pct $pct fund_mv $mv]
    }]
}

# Return {step pass} of every verdict
proc verdict_list {verdicts} {
    return [lmap verdict $verdicts {list [dict get $verdict step] [dict get $verdict pass]}]
}

# Run a script and return {result lines} with the lines that it printed
# on stdout
proc capture_stdout {script} {
    global captured
    set captured ""
    rename ::puts ::saved_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::saved_puts {*}$args
        }
    }
    set code [catch {uplevel 1 $script} result]
    rename ::puts {}
    rename ::saved_puts ::puts
    if {$code} {
        error $result
    }
    return [list $result $captured]
}

# Quarter-step rule
test study-move-kinds "moves read as differences or as shares" -body {
    list [format %.4f [outlay::study::move 0.0125 0.0025 absolute]] \
        [format %.5f [outlay::study::move 63.5 63.52 relative]] \
        [expect_error {outlay::study::move 1 0 relative}] \
        [expect_error {outlay::study::move 1 2 percent}] \
        [expect_error {outlay::study::move 1 abc absolute}]
} -result {0.0100 -0.00031 {study: a relative move from a reference of zero} {study: unknown bound kind 'percent' (absolute or relative)} {study: 'abc' is not a number}}

test study-distortion-limit "a distortion move of 0.0099 points passes and 0.0101 fails, up and down" -body {
    lmap moved {0.0099 0.0101 -0.0099 -0.0101} {
        dict get [lindex [outlay::study::judge [thd_runs [list {50 0.0035 63.52} \
            [list 200 [expr {0.0035 + $moved}] 63.52]]] $thd_bounds] 0] pass
    }
} -result {1 0 1 0}

test study-fundamental-limit "a fundamental move of 0.0099 % passes and 0.0101 % fails, up and down" -body {
    lmap share {0.99e-4 1.01e-4 -0.99e-4 -1.01e-4} {
        dict get [lindex [outlay::study::judge [thd_runs [list {50 0.0035 63.5} \
            [list 200 0.0035 [expr {63.5 * (1 + $share)}]]]] $thd_bounds] 0] pass
    }
} -result {1 0 1 0}

test study-judge-orders "every step with a quarter is judged, coarsest first, in either order" -body {
    set runs [thd_runs {{20 0.0035 63.527} {25 0.0036 63.527} {80 0.0034 63.522}
        {100 0.0034 63.5205} {200 0.0032 63.504} {50 0.0035 63.525}}]
    list [verdict_list [outlay::study::judge $runs $thd_bounds]] \
        [verdict_list [outlay::study::judge [lreverse $runs] $thd_bounds]]
} -result {{{200 0} {100 0} {80 1}} {{200 0} {100 0} {80 1}}}

test study-judge-series "series are judged by their label, and one without a quarter is left out" -body {
    set paired [thd_runs {{100 0.0034 63.5205} {25 0.0036 63.527}}]
    set unpaired [thd_runs {{100 0.0034 63.5205} {50 0.0035 63.525}}]
    set groups [dict create "tt, print 10 ns" $paired "ss_hot, print 10 ns" $unpaired \
        "tt, print 40 ns" $paired]
    set judged [outlay::study::judge_series $groups $thd_bounds "*, print 10 ns"]
    list [dict keys $judged] [verdict_list [dict get $judged "tt, print 10 ns"]] \
        [outlay::study::has_quarter $paired] [outlay::study::has_quarter $unpaired]
} -result {{{tt, print 10 ns}} {{100 0}} 1 0}

test study-judge-series-garbled "a garbled series fails the judgement of every series" -body {
    set groups [dict create "tt, print 10 ns" [thd_runs {{100 0.0034 63.5} {25 nan 63.5}}]]
    list [expect_error {outlay::study::judge_series $groups $thd_bounds "*"}] \
        [expect_error {outlay::study::judge_series [dict create a [thd_runs {{0 0.0034 63.5} {25 0.0035 63.5}}]] \
            $thd_bounds "*"}]
} -result {{study: the thd_pct of the run at step 25 is 'nan', not a number} {study: '0' is not a step}}

test study-largest-orders "the largest step that passes at every point is chosen, in either order" -body {
    set first [dict create tt {{step 200 pass 0} {step 100 pass 1} {step 80 pass 1}} \
        ss_hot {{step 200 pass 0} {step 100 pass 0} {step 80 pass 1}}]
    set second [dict create ss_hot {{step 80 pass 1} {step 100 pass 0} {step 200 pass 0}} \
        tt {{step 80 pass 1} {step 200 pass 0} {step 100 pass 1}}]
    set third [dict create tt {{step 80 pass 1} {step 100 pass 1}} ss_hot {{step 100 pass 1} {step 80 pass 0}}]
    list [outlay::study::largest $first] [outlay::study::largest $second] [outlay::study::largest $third]
} -result {80 80 100}

test study-largest-unjudged "a step judged at one point only is not chosen" -body {
    outlay::study::largest [dict create tt {{step 100 pass 1} {step 80 pass 1}} ss_hot {{step 80 pass 1}}]
} -result 80

test study-none-passes "a study where no step passes everywhere fails" -body {
    expect_error {outlay::study::largest [dict create tt {{step 100 pass 0}} ss_hot {{step 100 pass 1}}]}
} -result "study: no step passes at every point"

test study-bad-runs "a garbled, missing, doubled or unpaired run fails the judgement" -body {
    list [expect_error {outlay::study::judge [thd_runs {{50 0.0035 63.5} {200 nan 63.5}}] $thd_bounds}] \
        [expect_error {outlay::study::judge [list {50 {thd_pct 0.0035}} {200 {thd_pct 0.0035 fund_mv 63.5}}] \
            $thd_bounds}] \
        [expect_error {outlay::study::judge [thd_runs {{50 0.0035 63.5} {50.0 0.0035 63.5}}] $thd_bounds}] \
        [expect_error {outlay::study::judge [thd_runs {{50 0.0035 63.5} {100 0.0035 63.5}}] $thd_bounds}] \
        [expect_error {outlay::study::judge [thd_runs {{0 0.0035 63.5} {100 0.0035 63.5}}] $thd_bounds}]
} -result {{study: the thd_pct of the run at step 200 is 'nan', not a number} {study: the run at step 50 has no fund_mv} {study: two runs at step 50.0} {study: no step has a run at a quarter of it} {study: '0' is not a step}}

test study-pin-cores "cores for pinned runs must be distinct and one a job" -body {
    list [outlay::study::pin_cores test 2 {6 7}] [outlay::study::pin_cores test 2 {}] \
        [expect_error {outlay::study::pin_cores test 2 {6}}] \
        [expect_error {outlay::study::pin_cores test 2 {6 6}}] \
        [expect_error {outlay::study::pin_cores test 1 {x}}]
} -result {{6 7} {} {test: 1 cores (6) for 2 jobs} {test: a core is given twice in '6 6'} {test: 'x' is not a core number}}

# Distortion study
test thd-study-bounds "the distortion moves by under a hundredth of the 1 % row and the fundamental by under 0.1 %" -body {
    rfia::thd::bounds
} -result {thd_pct {absolute 0.01} fund_mv {relative 1e-3}}

test thd-study-fundamental "with the bench's bounds a fundamental move of 0.099 % passes and 0.101 % fails, up and down" -body {
    lmap share {0.99e-3 1.01e-3 -0.99e-3 -1.01e-3} {
        dict get [lindex [outlay::study::judge [thd_runs [list {75 0.0035 63.5} \
            [list 300 0.0035 [expr {63.5 * (1 + $share)}]]]] [rfia::thd::bounds]] 0] pass
    }
} -result {1 0 1 0}

test thd-study-point "a study point takes the 10 ns print step and the corner itself unless given" -body {
    list [rfia::thd::study_point {tt 27 1.8 90 100}] [rfia::thd::study_point {tt 27 1.8 90 100 40 9}] \
        [expect_error {rfia::thd::study_point {tt 27 1.8 90}}] \
        [expect_error {rfia::thd::study_point {tt 27 1.8 9O 100}}] \
        [expect_error {rfia::thd::study_point {tt 27 1.8 90 100 10 -1}}]
} -match glob -result {{tt 27 1.8 90 100 10 0} {tt 27 1.8 90 100 40 9} {the study point 'tt 27 1.8 90' is not*} {*holds '9O', not a number} {*has the sample '-1'}}

test thd-study-figures "a study line reads, and a failed, missing or garbled run fails" -body {
    list [rfia::thd::study_figures 0 "study 0.00323 63.5041 0.00323 17.5\n"] \
        [expect_error {rfia::thd::study_figures 1 "thd: ngspice failed"}] \
        [expect_error {rfia::thd::study_figures 0 "nothing"}] \
        [expect_error {rfia::thd::study_figures 0 "study 0.00323 63.5O41 0.00323 17.5"}]
} -result {{thd_pct 0.00323 fund_mv 63.5041 fourier_pct 0.00323 seconds 17.5} {the run failed: thd: ngspice failed} {the run printed 0 study lines} {the study line 'study 0.00323 63.5O41 0.00323 17.5' holds '63.5O41', not a number}}

test thd-study-choice "the study picks the maximum and print steps and prints the distortion as a bound" -body {
    set runs {}
    foreach step {20 25 80 100 200 50} pct {0.0036 0.0035 0.0034 0.0034 0.0032 0.0035} \
            mv {63.527 63.527 63.5215 63.44 63.40 63.525} {
        lappend runs [list [list tt 27 1.8 $step 100 10 0] \
            [dict create thd_pct $pct fund_mv $mv fourier_pct $pct seconds 1.0]]
    }
    foreach print {20 80} {
        lappend runs [list [list tt 27 1.8 80 100 $print 0] \
            [dict create thd_pct 0.0034 fund_mv 63.5215 fourier_pct 0.0034 seconds 1.0]]
    }
    set choice [capture_stdout {rfia::thd::judge_study $runs}]
    list [lindex $choice 0] [lsearch -all -inline -glob [split [lindex $choice 1] \n] "At *"]
} -result {{80 80} {{At tt temp=27 vdd=1.8: thd_pct under 0.01 % (0.00340), fund_mv 63.5215, 1.0 s}}}

test thd-study-deck "the deck writes the print step as the first argument of tran" -body {
    lsearch -inline -glob [split [rfia::thd::deck h.spice c.spice 1.8 90e-9 0.1e-3 40e-9] \n] "tran *"
} -result "tran 4e-08 0.0011 0 9e-08"

# Held-phase supply
set supply_log "supply_a 2.5e-05 0.91 0.89\nsupply_b 2.4e-05 0.9 0.9\n"

test supply-held-phases "the held phases average to the 50 % clock's current" -body {
    set phases [rfia::supply::phases $supply_log]
    format %.4f [expr {1e6 * [rfia::supply::held $phases]}]
} -result 24.5000

test supply-held-bad-log "a missing, doubled, garbled or unparsed phase fails" -body {
    list [expect_error {rfia::supply::phases "supply_a 2.5e-05 0.9 0.9\n"}] \
        [expect_error {rfia::supply::phases "$supply_log$supply_log"}] \
        [expect_error {rfia::supply::phases "supply_a 2.5e-05 0.9 n/a\nsupply_b 2.4e-05 0.9 0.9\n"}] \
        [expect_error {rfia::supply::phases "supply_a 2.5e-05\nsupply_b 2.4e-05 0.9 0.9\n"}]
} -result {{supply: the log holds no current for phase b} {supply: phase a is printed twice} {supply: phase a holds 'n/a', not a number} {supply: unparsed phase line 'supply_a 2.5e-05'}}

test supply-held-latched "outputs 0.26 V off vocm fail and 0.24 V off pass, above and below" -body {
    lmap common {1.16 1.14 0.64 0.66} {
        expr {[catch {rfia::supply::phases "supply_a 2.5e-05 $common $common\nsupply_b 2.4e-05 0.9 0.9\n"}]
            ? "fail" : "pass"}
    }
} -result {fail pass fail pass}

test supply-held-agreement "a held figure 0.099 % off the running chopper passes and 0.101 % fails, both ways" -body {
    lmap share {0.00099 0.00101 -0.00099 -0.00101} {
        set rows [list [list "tt 27 degC 1.8 V" 24.5e-6 24.5e-6] \
            [list "ss_hot 27 degC 1.62 V" [expr {20e-6 * (1 + $share)}] 20e-6]]
        expr {[llength [rfia::supply::disagreement $rows]] ? "fail" : "pass"}
    }
} -result {pass fail pass fail}

test supply-held-bad-study "a failed, missing or garbled study run fails" -body {
    list [llength [rfia::supply::study_figures 0 "study 2.5e-05 2.4e-05 2.45e-05 0.8 6.1"]] \
        [expect_error {rfia::supply::study_figures 1 "supply: ngspice failed"}] \
        [expect_error {rfia::supply::study_figures 0 ""}] \
        [expect_error {rfia::supply::study_figures 0 "study 2.5e-05 2.4e-05 x 0.8 6.1"}] \
        [expect_error {rfia::supply::disagreement {}}]
} -result {5 {the run failed: supply: ngspice failed} {the run printed 0 study lines} {the study line 'study 2.5e-05 2.4e-05 x 0.8 6.1' holds 'x', not a number} {supply: no point to compare}}

test supply-held-deck "the deck holds both phases by their dc values and runs the chopper only with a step" -body {
    set held [split [rfia::supply::deck h.spice c.spice 1.8] \n]
    set both [split [rfia::supply::deck h.spice c.spice 1.8 100e-9] \n]
    list [llength [lsearch -all $held op]] [lsearch -inline -glob $held "alter vchopb*"] \
        [lsearch -inline -glob $held "tran *"] [lsearch -inline -glob $both "tran *"]
} -result {2 {alter vchopb dc = 1.8} {} {tran 10n 8e-5 0 1e-07}}

# One ngspice run of the block at tt, 27 degC and 1.8 V: the held phases
# against the running chopper at the bench's former step
test supply-held-ngspice "the held phases give the running chopper within 0.1 % at tt" -body {
    set folder [file join $scratch supply_held]
    file delete -force $folder
    outlay::study::write $folder/cells.spice [block_text]
    outlay::study::write $folder/header.spice \
        [join [outlay::study::header "tt temp=27 vdd=1.8" tt typ typ 27 1.8] \n]\n
    set env(SPICE_USERINIT_DIR) [outlay::bench::spice_init $folder/init]
    set figures [rfia::supply::measure $folder $folder/header.spice $folder/cells.spice 1.8 100e-9]
    unset env(SPICE_USERINIT_DIR)
    set rows [list [list tt [dict get $figures held] [dict get $figures running]]]
    list [expr {[dict get $figures held] > 10e-6}] [rfia::supply::disagreement $rows]
} -result {1 {}}

# Start-up study
test startup-study-bounds "the start-up time moves by under a hundredth of the 100 us row" -body {
    rfia::startup::bounds [outlay::limits::read signoff/rfia.limits.toml]
} -result {start_us {absolute 1.0}}

test startup-study-limit "a start-up move of 0.99 us passes and 1.01 us fails, up and down" -body {
    set bounds {start_us {absolute 1.0}}
    lmap moved {0.99 1.01 -0.99 -1.01} {
        dict get [lindex [outlay::study::judge [list [list 200 {start_us 5.0}] \
            [list 800 [list start_us [expr {5.0 + $moved}]]]] $bounds] 0] pass
    }
} -result {1 0 1 0}

test startup-study-worst "the latest entry into the band is the worst point, in either order" -body {
    set runs [list {{tt 27 1.8 200 20} {start_us 0 entry_us 8.1}} \
        {{ss_hot -40 1.62 200 20} {start_us 0 entry_us 9.8}} {{ff_cold 125 1.98 200 20} {start_us 0 entry_us 7.0}}]
    list [rfia::startup::worst_point $runs] [rfia::startup::worst_point [lreverse $runs]]
} -result {{ss_hot -40 1.62 200 20} {ss_hot -40 1.62 200 20}}

test startup-study-figures "a study line reads in us, and a failed, missing or garbled run fails" -body {
    list [lmap value [rfia::startup::study_figures 0 "study 0 9.8e-06 2.5"] {
            if {[string is double $value]} {format %.3f $value} else {set value}
        }] \
        [expect_error {rfia::startup::study_figures 1 "startup: the record ends at 0, outside"}] \
        [expect_error {rfia::startup::study_figures 0 "study 0 9.8e-06"}] \
        [expect_error {rfia::startup::study_figures 0 "study 0 - 2.5"}]
} -result {{start_us 0.000 entry_us 9.800 seconds 2.500} {the run failed: startup: the record ends at 0, outside} {the study line 'study 0 9.8e-06' does not hold three figures} {the study line 'study 0 - 2.5' holds '-', not a number}}

test startup-study-deck "the deck takes the maximum and print steps of the study" -body {
    list [lsearch -inline -glob [split [rfia::startup::deck h.spice c.spice 1.8] \n] "tran *"] \
        [lsearch -inline -glob [split [rfia::startup::deck h.spice c.spice 1.8 1600e-9 80e-9] \n] "tran *"]
} -result {{tran 2e-08 310e-6 0 2e-07 uic} {tran 8e-08 310e-6 0 1.6e-06 uic}}

test study-jobs-cores "a count stays a count and a comma list gives its cores" -body {
    list [outlay::study::jobs_cores 2] [outlay::study::jobs_cores 6,7] [outlay::study::jobs_cores 0,1,4,5]
} -result {{2 {}} {2 {6 7}} {4 {0 1 4 5}}}
