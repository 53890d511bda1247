# Supply and start-up bench tests

source outlay/waveform.tcl
source rfia/benches/supply.tcl
source rfia/benches/startup.tcl

proc wave {name} {
    set columns [expr {[string match supply* $name] ? {time idd} : {time vres}}]
    return [outlay::waveform::read tests/cases/$name.dat $columns]
}

proc start_us {name} {
    set data [wave $name]
    return [format %.3f [expr {1e6 * [rfia::startup::reading [dict get $data time] \
        [dict get $data vres] 0.05]}]]
}

# Period averaging. The square wave is 10 uA for the first half of each
# 20 us period and 30 uA for the second, so whole periods average 20 uA
# wherever they start, and 0 to 30 us gives (10 + 30 + 10) / 3 = 16.667 uA.
test supply-average-square "whole periods of a square wave average to the hand value" -body {
    set data [wave supply_square]
    lmap window {{10e-6 50e-6} {5e-6 45e-6} {0 30e-6}} {
        format %.3f [expr {1e6 * [outlay::waveform::average [dict get $data time] \
            [dict get $data idd] {*}$window]}]
    }
} -result {20.000 20.000 16.667}

test supply-average-outside "a window past the record fails" -body {
    set data [wave supply_square]
    expect_error {outlay::waveform::average [dict get $data time] [dict get $data idd] 10e-6 60e-6}
} -match glob -result "*lies outside the record*"

# A pulse of 1 V for 10 us and 1 ns edges every 20 us into 100 kOhm draws
# 10 uA for 10.001 us a period, 5.0005 uA on average.
test supply-average-ngspice "the average of an ngspice pulse current is the hand value" -body {
    set folder [file join $scratch supply_pulse]
    file mkdir $folder
    set channel [open $folder/pulse.sp w]
    puts $channel [join {"pulse current" "vp a 0 pulse(0 1 0 1n 1n 10u 20u)" "r1 a 0 100k"
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        "tran 10n 80u 0 100n" "let idd = -i(vp)" "wrdata pulse.dat idd" "quit" ".endc" ".end"} \n]
    close $channel
    outlay::bench::run_ngspice $folder pulse.sp test
    set data [outlay::waveform::read $folder/pulse.dat {time idd}]
    format %.4f [expr {1e6 * [outlay::waveform::average [dict get $data time] [dict get $data idd] 20e-6 80e-6]}]
} -result 5.0005

test waveform-missing "a missing waveform fails" -body {
    expect_error {outlay::waveform::read tests/cases/no_such.dat {time vres}}
} -match glob -result "waveform: cannot read*"

test waveform-garbled "a garbled value fails with its line" -body {
    expect_error {wave startup_garbled}
} -match glob -result "*line 4 holds '0.O5', which is not a number"

test waveform-columns "a file with other columns fails" -body {
    expect_error {outlay::waveform::read tests/cases/supply_square.dat {time idd vres}}
} -match glob -result "*has the columns 'time idd', not 3*"

# Start-up reading. The overshoot holds 0.1 V, twice the 0.05 V operating
# value, until 150 us and falls to it at 160 us, so it enters the 5 % band
# at 150 + 10 x 0.0475 / 0.05 = 159.5 us, 149.5 us after the ramp.
test startup-overshoot "an overshoot that settles late reads about 150 us and fails the row" -body {
    set value [start_us startup_overshoot]
    list $value [expr {$value > 100}]
} -result {149.500 1}

test startup-dies "a bias that dies once the start-up lets go fails" -body {
    expect_error {start_us startup_dies}
} -match glob -result "*the record ends at 0, outside 0.0475 to 0.0525"

test startup-clean "a bias inside the band from the end of the ramp reads 0" -body {
    start_us startup_clean
} -result 0.000

# The last excursion counts, whichever is the longer. Long then short
# re-enters at 119 + 0.0075 / 0.01 = 119.75 us; short then long at
# 120 + 5 x 0.0275 / 0.03 = 124.583 us.
test startup-last-excursion "the last excursion sets the reading in both orders" -body {
    list [start_us startup_long_then_short] [start_us startup_short_then_long]
} -result {109.750 114.583}

test startup-dead-op "an operating point at zero fails" -body {
    set data [wave startup_clean]
    expect_error {rfia::startup::reading [dict get $data time] [dict get $data vres] 0.0}
} -match glob -result "*is not above the floor*"

test startup-op-line "a log without its operating-point line fails" -body {
    expect_error {rfia::startup::operating "no such line"}
} -match glob -result "*holds 0 operating-point lines*"

test startup-op-garbled "a garbled operating-point line fails" -body {
    expect_error {rfia::startup::operating "startup_op 0.O5"}
} -match glob -result "*is not a number"

test startup-outputs-window "outputs ending 0.26 V off vocm fail and 0.24 V off pass, above and below" -body {
    set results {}
    foreach offset {0.26 0.24 -0.26 -0.24} {
        set level [expr {0.9 + $offset}]
        lappend results [catch {rfia::startup::outputs [list 0.0 $level] [list 0.0 $level]}]
    }
    set results
} -result {1 0 1 0}

test startup-outputs-latched "outputs latched at 1.3 mV fail with the common mode in the message" -body {
    expect_error {rfia::startup::outputs {0.9 0.0013} {0.9 0.0013}}
} -match glob -result "*common mode of 0.001 V*latched"

test startup-outputs-split "outputs apart at 0.6 and 1.2 V pass on their common mode" -body {
    format %.3f [rfia::startup::outputs {0.6} {1.2}]
} -result 0.900

source rfia/benches/latch.tcl

test latch-verdict "a start from outside the rails that ends 0.26 V off vocm stays latched and 0.24 V off recovers, both sides" -body {
    lmap end {1.16 1.14 0.64 0.66} {rfia::latch::verdict 0.0013 3 $end}
} -result {{latched from a physical start} recovered {latched from a physical start} recovered}

test latch-inside-rails "a latched first solution with every node inside the rails is a latch" -body {
    rfia::latch::verdict 1.795 0 0.9
} -result {latched inside the rails}

test latch-normal-start "a case that starts at its operating point fails" -body {
    expect_error {rfia::latch::verdict 0.91 0 0.9}
} -match glob -result "*started at its normal operating point*"

test latch-outside "nodes at 1.95 V and -0.15 V lie outside the rails and 1.85 V and -0.05 V do not" -body {
    lsort [rfia::latch::outside {a 1.95 b -0.15 c 1.85 d -0.05 e 0.9}]
} -result {a b}

test latch-nodes "an operating point without outp or with a garbled node fails" -body {
    list [expect_error {rfia::latch::nodes "outn = 0.9"}] [expect_error {rfia::latch::nodes "outp = 0.9\nxa = 1.2O"}]
} -match glob -result {{*has no outp} {*gives xa as '1.2O'}}

# Write the schematic of the block less the lines that a pattern matches,
# with the header of a corner as signoff writes it, into a folder
proc block_copy {folder drop process temp vdd} {
    set lines [lmap line [split [block_text] \n] {expr {[regexp $drop $line] ? [continue] : $line}}]
    outlay::study::write $folder/cells.spice [join $lines \n]\n
    outlay::study::write $folder/header.spice \
        [join [outlay::study::header "$process temp=$temp vdd=$vdd" $process typ typ $temp $vdd] \n]\n
    return $folder
}

test startup-without-pull "the block without its start-up pull device stays dead and fails the bench" -body {
    set folder [block_copy [file join $scratch startup_no_pull] {^XN4 } tt 27 1.62]
    set env(SPICE_USERINIT_DIR) [outlay::bench::spice_init $folder/init]
    set message [expect_error {rfia::startup::measure $folder $folder/header.spice $folder/cells.spice 1.62}]
    unset env(SPICE_USERINIT_DIR)
    string match "*the record ends at *, outside *" $message
} -result 1
