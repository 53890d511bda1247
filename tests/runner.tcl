# Runner tests

# Run the runner on the stand-in suite; return {exit-code output}
proc runner {files arguments} {
    set code [catch {exec env RUN_SUITE_FILES=$files [info nameofexecutable] tests/run.tcl \
        -script tests/cases/run_suite.tcl {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [split $output \n]]
}

# Return the lines of an output that look like a count line
proc count_lines {lines} {
    lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}
}

test run-sum "the count line sums the groups, each line has its group, and a failed test fails the run" -body {
    lassign [runner "pass3.tcl fail1.tcl" {-jobs 2}] code lines
    list $code [count_lines $lines] [lindex $lines end] \
        [llength [lsearch -all $lines "g1 ++++ pass-*"]] [llength [lsearch -all $lines "g2 ==== fail-1 FAILED"]]
} -result {1 {{3 passed, 1 failed}} {3 passed, 1 failed} 3 1}

test run-pass "groups that all pass give exit 0 and one count line" -body {
    lassign [runner "pass3.tcl pass2.tcl" {-jobs 2}] code lines
    list $code [count_lines $lines]
} -result {0 {{5 passed, 0 failed}}}

test run-crash "a group that stops without its count is a failure" -body {
    lassign [runner "pass3.tcl crash.tcl" {-jobs 2}] code lines
    list $code [lindex $lines end] [llength [lsearch -all $lines "*stopped without its count (exit status 2)*"]]
} -result {1 {4 passed, 1 failed} 1}

test run-status "a group that exits 1 with no failed test is a failure" -body {
    lassign [runner "pass3.tcl status.tcl" {-jobs 2}] code lines
    list $code [lindex $lines end]
} -result {1 {3 passed, 1 failed}}

test run-one-job "one job runs every file in one group, in the run order" -body {
    lassign [runner "pass2.tcl fail1.tcl pass3.tcl" {-jobs 1}] code lines
    list $code [lsearch -inline $lines "g1: *"] [llength [lsearch -all $lines "g2*"]] [lindex $lines end]
} -result {1 {g1: pass2.tcl fail1.tcl pass3.tcl} 0 {5 passed, 1 failed}}

test run-files "-files leaves out the other files" -body {
    lassign [runner "pass2.tcl fail1.tcl pass3.tcl" {-jobs 2 -files "pass2.tcl pass3.tcl"}] code lines
    list $code [lindex $lines end]
} -result {0 {5 passed, 0 failed}}

test run-jobs-forms "a job count of 0, 010 or x fails" -body {
    lmap jobs {0 010 x} {
        runner pass1.tcl [list -jobs $jobs]
    }
} -result {{1 {{run: the job count '0' is not a positive integer}}} {1 {{run: the job count '010' is not a positive integer}}} {1 {{run: the job count 'x' is not a positive integer}}}}

test run-no-list "a suite that gives no file list fails" -body {
    lassign [runner "" {-jobs 2}] code lines
    list $code [lindex $lines end]
} -result {1 {run: tests/cases/run_suite.tcl gave no file list: }}
