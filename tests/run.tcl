# Own tests on several processes

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
fconfigure stdout -buffering line

# Seconds of each file on one process, from tclsh tests/all.tcl under
# taskset -c 4 of 2026-12-21 at commit 7ddc1e7, with the fixtures in place
set seconds {
    sizes.tcl 5 cells.tcl 80 make.tcl 8 tables.tcl 12 charts.tcl 1 lookup_error.tcl 1
    limits.tcl 1 resistor.tcl 2 proof.tcl 27 sizer.tcl 53 network.tcl 81 loop.tcl 4
    frontend.tcl 13 benches.tcl 6 measured.tcl 72 review.tcl 1 prediction.tcl 1
    noise.tcl 41 cmrr.tcl 1 fft.tcl 7
}

# Split the options: -jobs for this runner, the rest for every group
set jobs 1
set options {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-jobs"} {
        set jobs [lindex $argv [incr index]]
        if {![regexp {^[1-9][0-9]*$} $jobs]} {
            puts "run: the job count '$jobs' is not a positive integer"
            exit 1
        }
    } else {
        lappend options $word
    }
}

# Deal the files to the groups, longest first, each to the group with the
# least time so far
if {[catch {exec [info nameofexecutable] tests/all.tcl -list} files]} {
    puts "run: tests/all.tcl gave no file list: $files"
    exit 1
}
set weighted {}
foreach file $files {
    if {![dict exists $seconds $file]} {
        puts "run: no measured time for $file, taken as 10 s"
        dict set seconds $file 10
    }
    lappend weighted [list $file [dict get $seconds $file]]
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

# Start every group, each with its own temporary folder
set running 0
for {set group 1} {$group <= $count} {incr group} {
    set chosen [lindex $groups $group-1]
    set command [list [info nameofexecutable] tests/all.tcl -files $chosen \
        -tmpdir [file join build tests group$group] {*}$options]
    puts "g$group: [join $chosen " "]"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -buffering line -blocking 0
    set state($group,start) [clock milliseconds]
    set state($group,passed) 0
    set state($group,failed) 0
    set state($group,count) ""
    fileevent $channel readable [list take $group $channel]
    incr running
}

# Print a group's lines as they come, keeping its count line back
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
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set state($group,status) $status
    set state($group,seconds) [expr {([clock milliseconds] - $state($group,start)) / 1000.0}]
    incr running -1
}

while {$running > 0} {
    vwait running
}

# Sum the groups. A group that stops without its count or exits with an
# error is one more failure, with the tests that it printed.
set passed 0
set failed 0
puts [format "%-6s %8s %7s %7s  %s" group seconds passed failed files]
for {set group 1} {$group <= $count} {incr group} {
    if {$state($group,count) ne "" && $state($group,status) in {0 1}} {
        lassign $state($group,count) group_passed group_failed
        if {$state($group,status) == 1 && $group_failed == 0} {
            puts "g$group exited 1 with no failed test"
            incr group_failed
        }
    } else {
        puts "g$group stopped without its count (exit status $state($group,status)), so it is one failure"
        set group_passed $state($group,passed)
        set group_failed [expr {$state($group,failed) + 1}]
    }
    puts [format "%-6s %8.1f %7d %7d  %s" g$group $state($group,seconds) $group_passed $group_failed \
        [join [lindex $groups $group-1] " "]]
    incr passed $group_passed
    incr failed $group_failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
