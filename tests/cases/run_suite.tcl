# Stand-in suite for the runner tests

# Each file name says what it prints: passN.tcl and failN.tcl pass or fail
# N tests, crash.tcl stops without its count, status.tcl exits 1
if {$argv eq "-list"} {
    puts $env(RUN_SUITE_FILES)
    exit 0
}
set files [lindex $argv [expr {[lsearch -exact $argv -files] + 1}]]
set passed 0
set failed 0
set status 0
foreach file $files {
    regexp {^([a-z]+)(\d*)\.tcl$} $file -> kind number
    switch -- $kind {
        pass - fail {
            for {set index 1} {$index <= $number} {incr index} {
                puts "---- $kind-$index start"
                if {$kind eq "pass"} {
                    puts "++++ $kind-$index PASSED"
                    incr passed
                } else {
                    puts "==== $kind-$index FAILED"
                    incr failed
                }
            }
        }
        crash {
            puts "++++ crash-1 PASSED"
            exit 2
        }
        status {
            set status 1
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : $status}]
