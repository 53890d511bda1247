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

# Test files in the order they run
set test_files {sizes.tcl cells.tcl make.tcl tables.tcl charts.tcl lookup_error.tcl limits.tcl
    resistor.tcl proof.tcl sizer.tcl network.tcl memo.tcl loop.tcl frontend.tcl benches.tcl measured.tcl
    review.tcl prediction.tcl noise.tcl cmrr.tcl fft.tcl study_steps.tcl fixture.tcl runner.tcl budget.tcl standin.tcl
    cap_check.tcl}
if {$argv eq "-list"} {
    puts $test_files
    exit 0
}

set command_line $argv

# Take -files from the command line, keeping the run order, and hand the
# other options to tcltest
set files $test_files
set at [lsearch -exact $argv -files]
if {$at >= 0} {
    set chosen [lindex $argv $at+1]
    set argv [lreplace $argv $at $at+1]
    foreach file $chosen {
        if {$file ni $test_files} {
            puts "all.tcl: '$file' is not one of the test files ($test_files)"
            exit 1
        }
    }
    set files [lmap file $test_files {expr {$file in $chosen ? $file : [continue]}}]
    if {[llength $files] == 0} {
        puts "all.tcl: -files names no test file"
        exit 1
    }
}

# Print each line as it is written, since the runner reads a pipe
fconfigure stdout -buffering line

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

# Copy the table folder into a scratch folder as links, leaving out or
# replacing some files
proc table_copy {name skip} {
    global scratch
    set folder [file join $scratch table_copies $name]
    file delete -force $folder
    foreach set_folder [glob -directory [outlay::table::folder] -type d *] {
        set target [file join $folder [file tail $set_folder]]
        file mkdir $target
        foreach path [glob -directory $set_folder *] {
            if {[file join [file tail $set_folder] [file tail $path]] ni $skip} {
                file link -symbolic [file join $target [file tail $path]] [file normalize $path]
            }
        }
    }
    return $folder
}

# Run a script with the tables taken from another folder
proc with_tables {folder script} {
    set saved [array get ::env OUTLAY_TABLES]
    set ::env(OUTLAY_TABLES) $folder
    set code [catch {uplevel 1 $script} result]
    unset ::env(OUTLAY_TABLES)
    array set ::env $saved
    return -code $code $result
}

# Run one direct .op with the whole kit library and return the printed
# values; extra lines run after the .op
proc direct_op {name corner temp lines saves {extra {}}} {
    global scratch
    set folder [file join $scratch direct_op $name]
    file mkdir $folder
    set deck [list "* direct op $name" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temp" {*}$lines ".control" "set num_threads=1" "op"]
    foreach save $saves {
        lappend deck "print $save"
    }
    lappend deck {*}$extra "quit" ".endc" ".end"
    set handle [open [file join $folder op.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set output [exec ngspice -b [file join $folder op.sp] 2>@1]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    foreach save $saves {
        if {![dict exists $values $save]} {
            error "direct op $name printed no $save"
        }
    }
    return $values
}

# Write the note of a fixture being recorded
proc fixture_note {name} {
    global command_line env root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain -- . :!tests/fixtures]
    set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v 2>@1]] 0]
    set lines [list \
        "$name holds the ngspice runs of the own tests that read it: each deck with its" \
        "places as tokens (runNN.sp), its output (runNN.out), its exit status" \
        "(runNN.status) and the files that it writes (runNN.files). tests/replay/ngspice" \
        "recorded them with \"env OUTLAY_RECORD=$env(OUTLAY_RECORD) tclsh tests/all.tcl $command_line\"" \
        "on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] at commit $commit[expr {$changed eq "" ? "" : " with uncommitted changes"}],\
            with $version and the kit under PDK_ROOT."]
    set channel [open [file join $root tests fixtures $name.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

# Run a script with ngspice answered from a fixture of recorded runs. With
# the fixture's name in OUTLAY_RECORD (a comma list), the real ngspice runs
# instead and the fixture is recorded again.
set recorded {}
proc with_fixture {name script} {
    global env recorded root
    set folder [file join $root tests fixtures $name]
    set mode replay
    if {[info exists env(OUTLAY_RECORD)] && $name in [split $env(OUTLAY_RECORD) ,]} {
        set mode record
        if {$name ni $recorded} {
            file delete -force $folder
            fixture_note $name
            lappend recorded $name
        }
    }
    set saved [array get env]
    set env(PATH) [file join $root tests replay]:$env(PATH)
    set env(OUTLAY_FIXTURE) $folder
    set env(OUTLAY_FIXTURE_MODE) $mode
    set env(OUTLAY_FIXTURE_ROOT) $root
    set env(OUTLAY_FIXTURE_TMP) [temporaryDirectory]
    set code [catch {uplevel 1 $script} result options]
    foreach variable [array names env OUTLAY_FIXTURE*] {
        unset env($variable)
    }
    array set env $saved
    return -options $options $result
}

foreach file $files {
    source tests/$file
}

# Report
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
