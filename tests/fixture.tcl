# Recorded ngspice run tests

set fixture_scratch [file join $scratch fixture]
file delete -force $fixture_scratch

# Write a run folder with its start-up file, a deck and the netlist that it
# includes
proc fixture_folder {name {netlist "r1 a 0 1k"} {title "replay case"}} {
    global fixture_scratch
    set folder [file join $fixture_scratch $name]
    file mkdir $folder
    foreach {file text} [list .spiceinit "set num_threads=1" part.spice $netlist \
            deck.sp [join [list "* $title in $folder" ".include $folder/part.spice" "v1 a 0 1" \
                ".control" "op" "print v(a)" "wrdata wave.txt v(a)" ".endc" ".end"] \n]] {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

# Run the stand-in in a folder, against a fixture; return {exit-code output}
proc fixture_run {mode fixture folder {status 0} {version 0}} {
    global root
    set path [join [list [file join $root tests replay] [file join $root tests cases replay_bin] $::env(PATH)] :]
    set code [catch {exec env PATH=$path OUTLAY_FIXTURE=$fixture OUTLAY_FIXTURE_MODE=$mode \
        OUTLAY_FIXTURE_ROOT=$root OUTLAY_FIXTURE_TMP=[temporaryDirectory] \
        STAND_IN_STATUS=$status STAND_IN_VERSION=$version \
        sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# Record one run in a fixture of its own; return the fixture's folder
proc fixture_recorded {name {status 0}} {
    global fixture_scratch
    set fixture [file join $fixture_scratch $name.fixture]
    fixture_run record $fixture [fixture_folder $name.recorded] $status
    return $fixture
}

test fixture-round-trip "a recorded run is given back in another folder, with its places and files" -body {
    set fixture [fixture_recorded round_trip]
    set folder [fixture_folder round_trip.replayed]
    lassign [fixture_run replay $fixture $folder] code output
    set channel [open [file join $folder wave.txt] r]
    set wave [string trim [read $channel]]
    close $channel
    list $code [expr {$output eq "deck deck.sp in $folder\nv(a) = 1.0"}] $wave \
        [lsort [lmap path [glob -directory $fixture *] {file tail $path}]]
} -result {0 1 {0 1.0} {run01.files run01.out run01.sp run01.status}}

test fixture-once "a deck recorded twice is kept once" -body {
    set fixture [fixture_recorded twice]
    fixture_run record $fixture [fixture_folder twice.again]
    lsort [lmap path [glob -directory $fixture *] {file tail $path}]
} -result {run01.files run01.out run01.sp run01.status}

test fixture-garbled-file "a written file that is not gzip fails" -body {
    set fixture [fixture_recorded garbled_file]
    set channel [open [file join $fixture run01.files wave.txt.gz] w]
    puts $channel "0 1.0"
    close $channel
    fixture_run replay $fixture [fixture_folder garbled_file.replayed]
} -match glob -result {1 {ngspice replay: */run01.files/wave.txt.gz is not a gzip file: *}}

test fixture-status "a run that exited 3 is given back with exit status 3" -body {
    set fixture [fixture_recorded failing 3]
    fixture_run replay $fixture [fixture_folder failing.replayed]
} -match glob -result {3 {deck deck.sp in */failing.replayed*}}

test fixture-other-deck "a deck with one line changed matches no run and fails" -body {
    set fixture [fixture_recorded other_deck]
    set folder [fixture_folder other_deck.replayed "r1 a 0 1k" "replay case changed"]
    lassign [fixture_run replay $fixture $folder] code output
    list $code [string match "ngspice replay: no run in $fixture has this deck*" $output] \
        [file exists [file join $folder replay_key.sp]]
} -result {1 1 1}

test fixture-other-ngspice "a run recorded with another ngspice version matches no run and fails" -body {
    set fixture [fixture_recorded other_ngspice]
    lassign [fixture_run replay $fixture [fixture_folder other_ngspice.replayed] 0 1] code output
    list $code [string match "ngspice replay: no run in * has this deck*" $output]
} -result {1 1}

test fixture-included-netlist "a change in an included netlist matches no run and fails" -body {
    set fixture [fixture_recorded included]
    lassign [fixture_run replay $fixture [fixture_folder included.replayed "r1 a 0 1.1k"]] code output
    list $code [string match "ngspice replay: no run in * has this deck*" $output]
} -result {1 1}

test fixture-missing "a missing fixture folder fails" -body {
    fixture_run replay [file join $fixture_scratch no_such.fixture] [fixture_folder missing]
} -match glob -result {1 {ngspice replay: no fixture folder */no_such.fixture}}

test fixture-garbled-status "an exit status of 0x fails" -body {
    set fixture [fixture_recorded garbled_status]
    set channel [open [file join $fixture run01.status] w]
    puts $channel 0x
    close $channel
    fixture_run replay $fixture [fixture_folder garbled_status.replayed]
} -match glob -result {1 {ngspice replay: */run01.status holds '0x', not an exit status}}

test fixture-call "a call without -b fails" -body {
    set code [catch {exec [file join $root tests replay ngspice] deck.sp 2>@1} output]
    list $code [regsub {\nchild process exited abnormally$} $output {}]
} -result {1 {ngspice replay: takes -b DECK alone, not 'deck.sp'}}
