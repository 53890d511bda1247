# Own tests on several processes

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
fconfigure stdout -buffering line

# Seconds of each file on one process, from the end of the file before it
# to the end of its last test, in taskset -c 4 tclsh tests/all.tcl of
# 2026-12-21 at commit 3603ddb. cap_check.tcl is the whole of taskset -c 6
# tclsh tests/all.tcl -files cap_check.tcl of 2026-12-21 at commit b2a7aa2.
set seconds {
    sizes.tcl 3.3 cells.tcl 13.5 make.tcl 8.3 tables.tcl 5.3 charts.tcl 0.3
    lookup_error.tcl 0.1 limits.tcl 0.1 resistor.tcl 1.1 proof.tcl 0.1 sizer.tcl 45.3
    network.tcl 17.5 loop.tcl 4.6 frontend.tcl 7.8 benches.tcl 7.9 measured.tcl 69.3
    review.tcl 0.1 prediction.tcl 0.2 noise.tcl 33.5 cmrr.tcl 1.1 fft.tcl 6.5
    fixture.tcl 0.3 runner.tcl 0.3 cap_check.tcl 0.8
}

proc refuse {message} {
    puts "run: $message"
    exit 1
}

# Split the command line into the runner's options and those that every
# group passes to tcltest. -script runs another suite in place of
# tests/all.tcl, for the runner's own tests.
proc read_options {arguments} {
    set settings [dict create jobs 1 script tests/all.tcl files {} options {}]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word in {-jobs -script -files}} {
            if {$index + 1 >= [llength $arguments]} {
                refuse "$word takes a value"
            }
            dict set settings [string range $word 1 end] [lindex $arguments [incr index]]
        } else {
            dict lappend settings options $word
        }
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $settings jobs]]} {
        refuse "the job count '[dict get $settings jobs]' is not a positive integer"
    }
    return $settings
}

# Return the suite's files in their run order, less those that -files
# leaves out
proc suite_files {script chosen} {
    if {[catch {exec [info nameofexecutable] $script -list 2>@1} files] || [llength $files] == 0} {
        refuse "$script gave no file list: $files"
    }
    if {$chosen eq ""} {
        return $files
    }
    foreach file $chosen {
        if {$file ni $files} {
            refuse "'$file' is not one of the test files ($files)"
        }
    }
    return [lmap file $files {expr {$file in $chosen ? $file : [continue]}}]
}

# Deal the files to at most jobs groups, longest first, each to the group
# with the least time so far; each group keeps the run order
proc deal {files jobs} {
    global seconds
    set weighted {}
    foreach file $files {
        set time 10
        if {[dict exists $seconds $file]} {
            set time [dict get $seconds $file]
        } else {
            puts "run: no measured time for $file, taken as $time s"
        }
        lappend weighted [list $file $time]
    }
    set count [expr {min($jobs, [llength $files])}]
    set groups [lrepeat $count {}]
    set loads [lrepeat $count 0]
    foreach pair [lsort -real -decreasing -index 1 $weighted] {
        lassign $pair file time
        set least [lsearch -exact $loads [tcl::mathfunc::min {*}$loads]]
        lset groups $least [list {*}[lindex $groups $least] $file]
        lset loads $least [expr {[lindex $loads $least] + $time}]
    }
    return [lmap group $groups {
        lmap file $files {expr {$file in $group ? $file : [continue]}}
    }]
}

# Start a group in its own temporary folder, merging its stderr
proc start {group script files options} {
    global state
    set command [list [info nameofexecutable] $script -files $files \
        -tmpdir [file join build tests group$group] {*}$options]
    puts "g$group: [join $files " "]"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -buffering line -blocking 0
    set state($group,start) [clock milliseconds]
    set state($group,passed) 0
    set state($group,failed) 0
    set state($group,count) ""
    fileevent $channel readable [list take $group $channel]
}

# Print a group's lines as they come, keeping back its count line, and
# note how it ends
proc take {group channel} {
    global running state
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            set state($group,count) [list $passed $failed]
            continue
        }
        if {[regexp {^\+\+\+\+ \S+ PASSED$} $line]} {
            incr state($group,passed)
        } elseif {[regexp {^==== \S+ FAILED$} $line]} {
            incr state($group,failed)
        }
        puts "g$group $line"
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "'$message'"}]
    }
    set state($group,status) $status
    set state($group,seconds) [expr {([clock milliseconds] - $state($group,start)) / 1000.0}]
    incr running -1
}

# Return {passed failed} of a group. A group that stops without its count
# line, or exits with an error and no failed test, is one failure more
# than it printed.
proc group_count {group} {
    global state
    set status $state($group,status)
    if {$state($group,count) eq ""} {
        puts "g$group stopped without its count (exit status $status), which is a failure"
        return [list $state($group,passed) [expr {$state($group,failed) + 1}]]
    }
    lassign $state($group,count) passed failed
    if {$status ne "0" && $failed == 0} {
        puts "g$group exited with status $status and no failed test, which is a failure"
        incr failed
    }
    return [list $passed $failed]
}

# Print each group's time and count, then the suite's count line
proc summary {groups} {
    global state
    set passed 0
    set failed 0
    set rows {}
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        lassign [group_count $group] group_passed group_failed
        lappend rows [format "%-6s %8.1f %7d %7d  %s" g$group $state($group,seconds) \
            $group_passed $group_failed [join [lindex $groups $group-1] " "]]
        incr passed $group_passed
        incr failed $group_failed
    }
    puts [format "%-6s %8s %7s %7s  %s" group seconds passed failed files]
    puts [join $rows \n]
    puts "$passed passed, $failed failed"
    return $failed
}

set settings [read_options $argv]
set groups [deal [suite_files [dict get $settings script] [dict get $settings files]] \
    [dict get $settings jobs]]
set running [llength $groups]
set group 0
foreach files $groups {
    start [incr group] [dict get $settings script] $files [dict get $settings options]
}
while {$running > 0} {
    vwait running
}
exit [expr {[summary $groups] > 0}]
