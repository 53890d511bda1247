# Extracted stand-in tests

source rfia/standin.tcl
set standin_scratch [file join $scratch standin]
file mkdir $standin_scratch

proc standin_cell {name} {
    set path tests/cases/$name
    return [rfia::standin::cell_text [rfia::standin::read_file $path] $path]
}

# Return the device lines of a written cell
proc standin_devices {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

# Fingers
test standin-fingers-three "an instance of m=3 becomes three of m=1 and mult=1, and the other lines stay" -body {
    lassign [standin_cell standin_cell.spice] text devices
    list $devices [standin_devices $text]
} -result {5 {{XM3_f1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1} {XM3_f2 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1} {XM3_f3 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1} {XM1 d g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1} {XR1 d vdd vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.71}}}

test standin-fingers-no-mult "an instance of m=2 without mult gives two fingers without mult" -body {
    rfia::standin::fingers "XA d g s b sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2"
} -result {{XA_f1 d g s b sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=1} {XA_f2 d g s b sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=1}}

test standin-fingers-garbled "a count that is not a whole number of fingers fails" -body {
    lmap value {0 2.5 0x2 010 -2 two} {
        string match "m=$value is not a whole number of fingers*" \
            [expect_error [list rfia::standin::fingers "XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=$value"]]
    }
} -result {1 1 1 1 1 1}

test standin-fingers-mult "mult that is neither m nor 1 fails, in either order of the two" -body {
    list [expect_error {rfia::standin::fingers "XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=4"}] \
        [expect_error {rfia::standin::fingers "XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 mult=2 m=4"}]
} -result {{mult=4 with m=2 in 'XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=4'} {mult=2 with m=4 in 'XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 mult=2 m=4'}}

test standin-fingers-parameter "an empty parameter and a line without nodes fail" -body {
    list [expect_error {rfia::standin::fingers "XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m="}] \
        [expect_error {rfia::standin::fingers "XA sky130_fd_pr__pfet_01v8 m=2"}]
} -result {{cannot read 'm=' in 'XA d g s b sky130_fd_pr__pfet_01v8 w=1 l=1 m='} {cannot read 'XA sky130_fd_pr__pfet_01v8 m=2'}}

# Cell files
test standin-unreadable "a line that the writer cannot read fails with its place" -body {
    expect_error {standin_cell standin_unreadable.spice}
} -result "standin: tests/cases/standin_unreadable.spice:5: cannot read 'M1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5'"

test standin-clash "a finger that takes another line's name fails" -body {
    expect_error {standin_cell standin_clash.spice}
} -result "standin: tests/cases/standin_clash.spice:5: XM2_f2 is named twice in standin_clash"

test standin-no-ends "a cell without its .ends fails" -body {
    expect_error {standin_cell standin_no_ends.spice}
} -result "standin: tests/cases/standin_no_ends.spice: .subckt standin_no_ends has no .ends"

test standin-missing-cell "a missing schematic fails" -body {
    expect_error {standin_cell no_such.spice}
} -result "standin: cannot read tests/cases/no_such.spice"

# Every undrawn cell of the block gives as many devices as its m add up to
test standin-block "each cell schematic gives one m=1 device a finger" -body {
    set results {}
    foreach cell {rfia_chop rfia_ota rfia_bias} {
        set path rfia/schematic/$cell.spice
        set text [rfia::standin::read_file $path]
        set expected 0
        foreach line [lsearch -all -inline -regexp [split $text \n] {^X}] {
            incr expected [expr {[regexp {\sm=(\d+)} $line -> m] ? $m : 1}]
        }
        lassign [rfia::standin::cell_text $text $path] written devices
        set lines [standin_devices $written]
        lappend results [expr {$devices == $expected && [llength $lines] == $expected}] \
            [llength [lsearch -all -regexp $lines {\sm=(?!1\M)}]] \
            [llength [lsearch -all -regexp $lines {\smult=(?!1\M)}]]
    }
    set results
} -result {1 0 0 1 0 0 1 0 0}

# Extracted netlists
test standin-extracted-ok "a netlist that signoff extracted is counted" -body {
    rfia::standin::check_extracted tests/cases/standin_extracted_ok.spice rfia_res
} -result {2 1 2}

test standin-extracted-missing "a missing extracted netlist fails" -body {
    expect_error {rfia::standin::check_extracted tests/cases/no_such.spice rfia_res}
} -result "standin: cannot read tests/cases/no_such.spice"

test standin-extracted-foreign "a netlist that signoff did not write fails" -body {
    expect_error {rfia::standin::check_extracted tests/cases/standin_extracted_foreign.spice rfia_res}
} -result "standin: tests/cases/standin_extracted_foreign.spice was not written by signoff extract"

test standin-extracted-other-cell "a netlist of another cell fails" -body {
    expect_error {rfia::standin::check_extracted tests/cases/standin_extracted_ok.spice rfia_pair}
} -result "standin: tests/cases/standin_extracted_ok.spice was not written by signoff extract"

test standin-extracted-empty "a netlist without devices fails" -body {
    expect_error {rfia::standin::check_extracted tests/cases/standin_extracted_empty.spice rfia_res}
} -result "standin: tests/cases/standin_extracted_empty.spice holds no device"

# Configuration
test standin-config "the configuration extracts the pair with rc and the array with c, and signoff reads it" -body {
    lassign [rfia::standin::config [rfia::standin::read_file signoff/rfia.toml] build/standin] \
        text drawn undrawn pattern
    set path $standin_scratch/rfia.toml
    outlay::study::write $path $text
    set code [catch {exec signoff validate $path 2>@1} output]
    set blocks [rfia::standin::toml_blocks $text]
    set cells {}
    foreach {header lines} $blocks {
        if {$header eq {[[cell]]}} {
            lappend cells [rfia::standin::toml_string $lines name] \
                [rfia::standin::toml_string $lines parasitics] [rfia::standin::toml_string $lines schematic]
        }
    }
    list $code $drawn $undrawn $pattern $cells \
        [llength [lsearch -all -exact $blocks {[[bench]]}]] [llength [lsearch -all -exact $blocks {[[fault]]}]] \
        [regexp -line {^name = "rfia_standin"$} $text] [regexp -line {^schematic = "\$drawn/\{cell\}.spice"$} $text]
} -result {0 {rfia_pair rfia_res} {rfia rfia_chop rfia_ota rfia_bias} rfia/schematic/{cell}.spice {rfia_pair rc {} rfia_res c {} rfia {} build/standin/schematic/rfia.spice rfia_chop {} build/standin/schematic/rfia_chop.spice rfia_ota {} build/standin/schematic/rfia_ota.spice rfia_bias {} build/standin/schematic/rfia_bias.spice} 7 0 1 1}

test standin-config-no-library "a configuration without drawn cells fails" -body {
    expect_error {rfia::standin::config [rfia::standin::read_file tests/cases/standin_no_library.toml] build/standin}
} -result "standin: the configuration has no drawn cell in \[library\]"

test standin-config-third-drawn "a drawn cell without parasitics set fails" -body {
    expect_error {rfia::standin::config [rfia::standin::read_file tests/cases/standin_third_drawn.toml] build/standin}
} -result "standin: no parasitics are set for the drawn cell rfia_ota"

test standin-config-missing "a missing configuration fails" -body {
    expect_error {rfia::standin::config [rfia::standin::read_file tests/cases/no_such.toml] build/standin}
} -result "standin: cannot read tests/cases/no_such.toml"

test standin-absolute-folder "an absolute folder fails, because signoff reads the paths from the root" -body {
    expect_error {rfia::standin::main /tmp/standin}
} -result "standin: give the folder relative to the project's root, as signoff reads it"

test standin-config-header "a table header that the writer cannot read fails" -body {
    expect_error {rfia::standin::config [rfia::standin::read_file tests/cases/standin_header_comment.toml] build/standin}
} -result "standin: cannot read the table header '\[library\]  # the drawn cells'"
