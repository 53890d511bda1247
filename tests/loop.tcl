# Loop bench tests

source outlay/loop.tcl
source outlay/bench.tcl
source outlay/study.tcl

set loop_scratch [file join $scratch loop]
file mkdir $loop_scratch

# Give ngspice the start-up file that signoff writes
outlay::bench::spice_init $loop_scratch

# Write a header for tt, 27 degC and 1.62 V as signoff writes it
proc loop_header {path} {
    return [outlay::study::write $path \
        [join [outlay::study::header "tt temp=27 vdd=1.62" tt typ typ 27 1.62] \n]\n]
}

# Write the schematic cells as one netlist, less the lines that match drop;
# return the number of lines dropped
proc loop_schematic {path {drop {}}} {
    set lines {}
    set dropped 0
    foreach line [split [block_text] \n] {
        if {$drop ne "" && [regexp $drop $line]} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    outlay::study::write $path [join $lines \n]\n
    return $dropped
}

# Run the bench on a netlist; return {exit-code output}
proc loop_bench {netlist folder} {
    global loop_scratch
    file delete -force $folder
    file mkdir $folder
    set header [loop_header $folder/header.spice]
    set code [catch {exec env SPICE_USERINIT_DIR=$loop_scratch SIGNOFF_HEADER=$header \
        SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder SIGNOFF_VDD=1.62 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt \
        tclsh rfia/benches/loop.tcl 2>@1} output]
    return [list $code $output]
}

# Return the values of every line NAME = number of an output
proc loop_figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# Return {frequencies gains} of a two-pole loop sampled at 40 a decade
proc two_pole_samples {a0 f1 f2 {f_low 10.0} {f_high 1e9}} {
    set frequencies {}
    set gains {}
    set steps [expr {int(round(40 * log10($f_high / $f_low)))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {$f_low * pow(10.0, $step / 40.0)}]
        set gain [outlay::network::cdiv [list $a0 0.0] [outlay::network::cmul \
            [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]]
        lappend frequencies $f
        lappend gains $gain
    }
    return [list $frequencies $gains]
}

# Return {frequencies gains} from magnitude and phase points
proc polar_samples {points} {
    set frequencies {}
    set gains {}
    foreach {f magnitude degrees} $points {
        set radians [expr {$degrees * acos(-1) / 180.0}]
        lappend frequencies $f
        lappend gains [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return [list $frequencies $gains]
}

proc margin_of {samples} {
    set result [outlay::loop::margin {*}$samples]
    list [format %.2f [dict get $result pm]] [format %.1f [dict get $result fc]]
}

# Tian's arithmetic
test loop-tian-hand "Tian's formula gives the loop gain of a VCCS stage loaded at both sides of the break" -body {
    # gm 1 mS drives Ro 100 kOhm, and the break sees Rg 100 kOhm on the
    # gate side. Tv = gm Ro + Ro/Rg = 101, Ti = gm Rg + Rg/Ro = 101, and the
    # loop gain is gm (Ro || Rg) = 50 = (101 * 101 - 1) / (101 + 101 + 2).
    lmap part [outlay::loop::tian {101.0 0.0} {101.0 0.0}] {format %.6f $part}
} -result {50.000000 0.000000}

test loop-margin-two-pole "the margin of a sampled two-pole loop is the hand value within 0.5 deg" -body {
    # T = 1e4 / ((1 + jf/10 Hz)(1 + jf/100 kHz)). With y = (fc/100 kHz)^2,
    # y (1 + y) = (1e4 * 10 / 1e5)^2 = 1, so y = 0.618, fc = 78.62 kHz and
    # the margin is 90 - atan(0.7862) + atan(10/78615) = 51.83 deg
    set result [outlay::loop::margin {*}[two_pole_samples 1e4 10.0 1e5]]
    list [expr {abs([dict get $result pm] - 51.83) < 0.5}] \
        [expr {abs([dict get $result fc] / 78615.0 - 1) < 0.01}]
} -result {1 1}

test loop-two-pole-ngspice "the bench's code reads a two-pole loop of ideal elements in ngspice within 0.5 deg" -body {
    # Stage 1: 1 mS into 100 kOhm || 159.15 nF (10 Hz). Stage 2: 1 mS into
    # 100 kOhm || 31.83 pF, and the break's gate side has 100 kOhm to ground,
    # so the loop sees 50 kOhm: A0 = 100 * 50 = 5000 and the second pole is
    # at 100 kHz. With y = (fc/100 kHz)^2, y (1 + y) = (5000 * 10 / 1e5)^2 =
    # 0.25, so y = 0.2071, fc = 45.51 kHz and the margin is
    # 90 - atan(0.4551) + atan(10/45509) = 65.54 deg. At 10 Hz the gain is
    # 5000/sqrt(2). The voltage ratio alone misses the load of rx on the
    # break and reads about 5 deg high.
    set folder $loop_scratch/two_pole
    file mkdir $folder
    set sides {{b xg 1}}
    set lines [list "two-pole loop" "g1 a 0 xg 0 1m" "r1 a 0 100k" "c1 a 0 159.1549431n" \
        "g2 0 b a 0 1m" "r2 b 0 100k" "c2 b 0 31.83098862p" "rx xg 0 100k" \
        {*}[outlay::loop::sources two $sides] ".control" "set wr_singlescale" "set wr_vecnames" \
        {*}[outlay::loop::control two $sides "dec 40 10 1g" two] ".endc" ".end"]
    set channel [open $folder/two.sp w]
    puts $channel [join $lines \n]
    close $channel
    exec env SPICE_USERINIT_DIR=$loop_scratch sh -c "cd $folder && ngspice -b two.sp > ngspice.log 2>&1"
    set result [outlay::loop::margin {*}[outlay::loop::gain two $sides $folder/two]]
    list [expr {abs([dict get $result pm] - 65.54) < 0.5}] \
        [expr {abs([dict get $result fc] / 45509.0 - 1) < 0.01}] \
        [expr {abs([dict get $result dc] / (5000 / sqrt(2)) - 1) < 0.01}]
} -result {1 1 1}

# Reading the margin
test loop-first-crossing-low-then-high "the first crossing is read when a later one has less margin" -body {
    # Each crossing lies halfway between a gain of 2 and 0.5
    margin_of [polar_samples {1e3 10 -90 2e3 2 -100 4e3 0.5 -120 8e3 2 -140
        16e3 0.5 -160 32e3 0.1 -170}]
} -result {70.00 2828.4}

test loop-first-crossing-high-then-low "the first crossing is read when a later one has more margin" -body {
    margin_of [polar_samples {1e3 10 -90 2e3 2 -150 4e3 0.5 -170 8e3 2 -120
        16e3 0.5 -100 32e3 0.1 -95}]
} -result {20.00 2828.4}

test loop-inverted-start "a return inverted at low frequency reads the same from +179 and -179 deg" -body {
    list [margin_of [polar_samples {10 100 179 100 50 -170 1e3 2 -100 2e3 0.5 -120}]] \
        [margin_of [polar_samples {10 100 -179 100 50 -170 1e3 2 -100 2e3 0.5 -120}]]
} -result {{70.00 1414.2} {70.00 1414.2}}

test loop-never-crosses "a loop gain that stays over 1 fails" -body {
    expect_error {outlay::loop::margin {*}[polar_samples {10 100 -90 1e3 20 -120 1e5 2 -150}]}
} -result "loop: the loop gain stays over 1 up to 1e+05 Hz"

test loop-under-one "a loop gain under 1 from the start fails" -body {
    expect_error {outlay::loop::margin {*}[polar_samples {10 0.9 -90 1e3 0.5 -120}]}
} -match glob -result "*under 1 from the start"

# AC data
test loop-data-missing "a missing AC data file fails" -body {
    expect_error {outlay::loop::read_data tests/cases/no_such.data {v(b) v(xg)}}
} -match glob -result "loop: no AC data in *no_such.data"

test loop-data-garbled "a data file with a nan fails" -body {
    expect_error {outlay::loop::read_data tests/cases/loop_garbled.data {v(b) v(xg)}}
} -match glob -result "*loop_garbled.data:3 holds 'nan', which is not a number"

test loop-data-short-row "a data file with a short row fails" -body {
    expect_error {outlay::loop::read_data tests/cases/loop_short_row.data {v(b) v(xg)}}
} -match glob -result "*loop_short_row.data:3 has 4 columns where 5 were asked for"

test loop-data-columns "a data file of other vectors fails" -body {
    expect_error {outlay::loop::read_data tests/cases/loop_other_columns.data {v(b) v(xg)}}
} -match glob -result "*loop_other_columns.data has the columns*"

test loop-data-no-current-run "a break whose current injection left no data fails" -body {
    set folder $loop_scratch/half
    file mkdir $folder
    file copy -force tests/cases/loop_other_columns.data $folder/half_v.data
    expect_error {outlay::loop::gain half {{b a 1}} $folder/half}
} -match glob -result "loop: no AC data in *half_i.data"

# Cutting the loops
test loop-cut-schematic "the schematic's pair gates and load gates move, and XCO stays on cmfb" -body {
    loop_schematic $loop_scratch/cells.spice
    set copy [outlay::loop::copy $loop_scratch/cells.spice rfia {sp sn cmfb} rfia_loop]
    set lines [split [dict get $copy text] \n]
    list [dict get $copy sides] [lrange [dict get $copy ports] 9 end] \
        [llength [lsearch -all -regexp $lines {^xxpair_xa[0-9]+ dp sp_gates tail tail }]] \
        [llength [lsearch -all -regexp $lines {^xxota_xl1[pn] d[pn] cmfb_gates vss vss }]] \
        [llength [lsearch -all -glob $lines "xxota_xco cmfb cmfb vss vss *"]]
} -result {{sp {sp sp_gates 16} sn {sn sn_gates 16} cmfb {cmfb cmfb_gates 2}} {sp sp_gates sn sn_gates cmfb cmfb_gates} 16 2 1}

test loop-cut-pieces "a flat netlist has the gates on every piece moved and the diode left" -body {
    set copy [outlay::loop::copy tests/cases/loop_flat_pieces.spice rfia {sp sn cmfb} rfia_loop]
    set lines [split [dict get $copy text] \n]
    list [dict get $copy sides] [lrange [dict get $copy ports] 9 end] \
        [lsearch -all -inline -regexp $lines {^x[0-7] }] \
        [llength [lsearch -all -regexp $lines {^[rc][0-9] }]]
} -result [list {sp {sp sp_gates 2} sn {sn__1 sn_gates 2} cmfb {cmfb__1 cmfb_gates 2}} \
    {sp sp_gates sn__1 sn_gates cmfb__1 cmfb_gates} \
    [list "x0 x1_dp sp_gates tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2" \
        "x1 x1_dp sp_gates tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2" \
        "x2 x1_dn sn_gates tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2" \
        "x3 x1_dn sn_gates tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2" \
        "x4 tail sp_1 tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2" \
        "x5 x1_dp cmfb_gates vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44" \
        "x6 x1_dn cmfb_gates vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44" \
        "x7 cmfb__3 cmfb__2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=11"] 8]

test loop-cut-first-definition "a subckt defined twice keeps its first definition, in either order" -body {
    lmap name {small_first large_first} {
        dict get [outlay::loop::copy tests/cases/loop_twice_$name.spice rfia {sp} rfia_loop] sides
    }
} -result {{sp {sp sp_gates 1}} {sp {sp sp_gates 2}}}

test loop-cut-missing-net "a netlist without the labelled cmfb fails" -body {
    expect_error {outlay::loop::copy tests/cases/loop_flat_no_cmfb.spice rfia {sp sn cmfb} rfia_loop}
} -result "loop: the netlist has no net cmfb to cut"

test loop-cut-diode-only "a cut whose only gate is a diode's fails" -body {
    expect_error {outlay::loop::copy tests/cases/loop_flat_diode_only.spice rfia {sp sn cmfb} rfia_loop}
} -result "loop: the cut at cmfb moved no gate"

test loop-cut-no-gate "a cut at the tail, which carries no gate but the dummies', fails" -body {
    loop_schematic $loop_scratch/cells.spice
    expect_error {outlay::loop::copy $loop_scratch/cells.spice rfia {tail} rfia_loop}
} -result "loop: the cut at tail moved no gate"

test loop-cut-missing-file "a missing netlist fails" -body {
    expect_error {outlay::loop::copy tests/cases/no_such.spice rfia {sp} rfia_loop}
} -match glob -result "loop: cannot read the netlist *no_such.spice"

# The bench on the block
test loop-bench-schematic "the bench prints both margins in each phase, over 60 deg, at tt, 27 degC and 1.62 V" -body {
    loop_schematic $loop_scratch/cells.spice
    lassign [loop_bench $loop_scratch/cells.spice $loop_scratch/bench] code output
    set pm [loop_figures $output pm_deg]
    set cm [loop_figures $output cm_pm_deg]
    list $code [llength $pm] [llength $cm] \
        [lsort -unique [lmap value [concat $pm $cm] {expr {$value > 60}}]]
} -result {0 2 2 1}

test loop-bench-no-c2 "the block with C2 removed reads under 60 deg in both phases" -body {
    set dropped [loop_schematic $loop_scratch/no_c2.spice {^XC2[PN] }]
    lassign [loop_bench $loop_scratch/no_c2.spice $loop_scratch/no_c2] code output
    set pm [loop_figures $output pm_deg]
    list $dropped $code [llength $pm] [lsort -unique [lmap value $pm {expr {$value < 60}}]]
} -result {2 0 2 1}

test loop-bench-no-cmfb "the bench exits 1 with no figure when a labelled net is missing" -body {
    lassign [loop_bench [file normalize tests/cases/loop_flat_no_cmfb.spice] \
        $loop_scratch/no_cmfb] code output
    list $code [regexp -line {^(cm_)?pm_deg} $output] \
        [string match "*loop: the netlist has no net cmfb to cut*" $output]
} -result {1 0 1}
