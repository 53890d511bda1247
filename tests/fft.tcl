# Coherent Fourier and distortion bench tests

source outlay/fft.tcl
source rfia/benches/thd.tcl

set fft_scratch [file join $scratch fft]
file mkdir $fft_scratch

# Write a record of a sum of sines, each {amplitude frequency phase}, plus
# an offset, on a time grid whose steps take turns from a list and whose
# last point is the stop time
proc fft_record {name stop steps offset tones} {
    global fft_scratch
    set pi [expr {acos(-1)}]
    set times {}
    set time 0.0
    set turn 0
    while {$time < $stop - 1e-12} {
        lappend times $time
        set time [expr {$time + [lindex $steps [expr {$turn % [llength $steps]}]]}]
        incr turn
    }
    lappend times $stop
    set lines [list "time vo"]
    foreach time $times {
        set value $offset
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
        }
        lappend lines [format "%.12e %.12e" $time $value]
    }
    set path [file join $fft_scratch $name.dat]
    outlay::study::write $path [join $lines \n]\n
    return $path
}

# Read a record and return its amplitudes in mV and THD over a window
proc fft_reading {path from to {fundamental 1e3} {chopper 50e3} {count 20000}} {
    set wave [outlay::waveform::read $path {time vo}]
    set amplitudes [outlay::fft::harmonics [dict get $wave time] [dict get $wave vo] \
        $from $to $fundamental $chopper 7 $count]
    return [list [lmap amplitude $amplitudes {format %.4f [expr {1e3 * $amplitude}]}] \
        [format %.4f [outlay::fft::thd_pct $amplitudes]]]
}

# A 50 mV fundamental with 0.25 mV of third harmonic is 0.5 % THD. The
# offset and the chopper products at 49, 99 and 101 kHz fall on no
# harmonic bin.
test fft-two-tone "a fundamental and its third harmonic read their amplitudes and 0.5 % THD" -body {
    set path [fft_record two_tone 1.1e-3 {50e-9 150e-9} 3e-3 {
        {50e-3 1e3 0.3} {0.25e-3 3e3 1.0} {2e-3 49e3 0} {1e-3 99e3 0.5} {1e-3 101e3 2.0}}]
    fft_reading $path 0.1e-3 1.1e-3
} -result {{50.0000 0.0000 0.2500 0.0000 0.0000 0.0000 0.0000} 0.5000}

# sqrt(0.3^2 + 0.4^2 + 0.05^2) / 50 = 1.00499 % against the 1 % row, and
# sqrt(0.3^2 + 0.399^2) / 50 = 0.99840 % just under it
test fft-past-limit "harmonics just past 1 % read above the row, and just under it below" -body {
    set past [fft_record past 1.1e-3 {100e-9} 0 {{50e-3 1e3 0} {0.3e-3 2e3 0.4} {0.4e-3 3e3 0} {0.05e-3 7e3 1}}]
    set under [fft_record under 1.1e-3 {100e-9} 0 {{50e-3 1e3 0} {0.3e-3 2e3 0.4} {0.399e-3 3e3 0}}]
    list [lindex [fft_reading $past 0.1e-3 1.1e-3] 1] [lindex [fft_reading $under 0.1e-3 1.1e-3] 1]
} -result {1.0050 0.9984}

# Every harmonic counts wherever it sits: 0.3 mV on the second and on the
# seventh harmonic read the same THD
test fft-harmonic-places "the same amplitude on the second or the seventh harmonic reads the same" -body {
    set second [fft_record second 1.1e-3 {100e-9} 0 {{50e-3 1e3 0} {0.3e-3 2e3 0}}]
    set seventh [fft_record seventh 1.1e-3 {100e-9} 0 {{50e-3 1e3 0} {0.3e-3 7e3 0}}]
    list [lindex [fft_reading $second 0.1e-3 1.1e-3] 1] [lindex [fft_reading $seventh 0.1e-3 1.1e-3] 1]
} -result {0.6000 0.6000}

test fft-not-coherent "a window of no whole number of periods fails" -body {
    set path [fft_record coherent 1.1e-3 {100e-9} 0 {{50e-3 1e3 0}}]
    list [expect_error {fft_reading $path 0.1e-3 1.05e-3}] \
        [expect_error {fft_reading $path 0.1e-3 1.1e-3 1e3 50.5e3}] \
        [expect_error {fft_reading $path 0.1e-3 1.1e-3 1.1e3}]
} -match glob -result [list "*holds 0.95 periods of the fundamental*" \
    "*holds 50.5 periods of the chopper*" "*holds 1.1 periods of the fundamental*"]

test fft-truncated "a record that stops inside the window fails" -body {
    set path [fft_record truncated 0.7e-3 {100e-9} 0 {{50e-3 1e3 0}}]
    expect_error {fft_reading $path 0.1e-3 1.1e-3}
} -match glob -result "*lies outside the record 0.0 to 0.0007"

test fft-too-few "a record of 51 points in the window fails" -body {
    set path [fft_record sparse 1.1e-3 {20e-6} 0 {{50e-3 1e3 0}}]
    expect_error {fft_reading $path 0.1e-3 1.1e-3}
} -match glob -result "*holds 51 points from 0.1e-3 to 1.1e-3 s, fewer than 1000"

test fft-grid-too-coarse "a grid too coarse for the seventh harmonic fails" -body {
    set path [fft_record grid 1.1e-3 {100e-9} 0 {{50e-3 1e3 0}}]
    expect_error {fft_reading $path 0.1e-3 1.1e-3 1e3 50e3 14}
} -match glob -result "*14 points cannot resolve harmonic 7*"

test fft-not-rising "a record whose time repeats fails" -body {
    set times {0 1e-6 2e-6 2e-6 3e-6}
    expect_error {outlay::fft::check_record $times {0 1 2 3 4} 0 3e-6 1}
} -match glob -result "*does not rise at 2e-6 s*"

test fft-garbled "a garbled record fails with its line" -body {
    expect_error {fft_reading tests/cases/fft_garbled.dat 0.1e-3 1.1e-3}
} -match glob -result "*line 5 holds '-1.2e-O3', which is not a number"

test fft-missing "a missing record fails" -body {
    expect_error {fft_reading tests/cases/no_such.dat 0.1e-3 1.1e-3}
} -match glob -result "waveform: cannot read*"

test fft-no-fundamental "a record with no fundamental fails" -body {
    expect_error {outlay::fft::thd_pct {0.0 1e-6 0 0 0 0 0}}
} -match glob -result "*the fundamental is zero"

# Linear interpolation misses a sine by at most A w^2 h^2 / 8. For 63.5 mV
# at 1 kHz and steps of up to 600 ns that is 0.0635 x (2 pi 1e3)^2 x
# (600e-9)^2 / 8 = 0.113 uV.
test fft-resample-bound "the resampled sine stays within the hand bound of linear interpolation" -body {
    set pi [expr {acos(-1)}]
    set path [fft_record bound 1.1e-3 {200e-9 600e-9 350e-9} 0 {{63.5e-3 1e3 0.7}}]
    set wave [outlay::waveform::read $path {time vo}]
    set samples [outlay::fft::resample [dict get $wave time] [dict get $wave vo] 0.1e-3 1.1e-3 20000]
    set worst 0.0
    set point 0
    foreach sample $samples {
        set time [expr {0.1e-3 + 1e-3 * $point / 20000}]
        set error [expr {abs($sample - 63.5e-3 * sin(2 * $pi * 1e3 * $time + 0.7))}]
        set worst [expr {max($worst, $error)}]
        incr point
    }
    set bound [expr {63.5e-3 * pow(2 * $pi * 1e3, 2) * pow(600e-9, 2) / 8}]
    list [format %.3f [expr {1e6 * $bound}]] [expr {$worst <= $bound}] [expr {$worst > $bound / 10}]
} -result {0.113 1 1}

# An ngspice record with its own time steps: 50 mV at 1 kHz, 0.25 mV at
# 3 kHz and a 10 mV chopper square wave, summed by sources in series
test fft-ngspice-record "an ngspice record reads the hand amplitudes and agrees with ngspice's fourier" -body {
    set folder [file join $fft_scratch ngspice]
    file mkdir $folder
    outlay::study::write $folder/tones.sp [join {"known tones"
        "v1 a 0 sin(0 0.05 1k)" "v3 b a sin(0 0.25m 3k)" "vc vo b pulse(0 0.01 0 10n 10n 9.99u 20u)"
        "r1 vo 0 1k" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        "tran 10n 1.1m 0 200n" "wrdata tones.dat v(vo)" "set nfreqs=8" "set fourgridsize=20000"
        "fourier 1k v(vo)" "quit" ".endc" ".end"} \n]\n
    set log [outlay::bench::run_ngspice $folder tones.sp test]
    set reading [fft_reading $folder/tones.dat 0.1e-3 1.1e-3]
    lappend reading [expr {abs([rfia::thd::fourier_pct $log] - [lindex $reading 1]) < 0.001}]
} -result {{50.0000 0.0000 0.2500 0.0000 0.0000 0.0000 0.0000} 0.5000 1}

# The deck drives 20 mVpp across the inputs at 51 kHz, half on each
test fft-deck-tone "the bench deck drives 5 mV a side at 51 kHz, records 1.1 ms and sets the usual node set" -body {
    set deck [split [rfia::thd::deck header.spice cells.spice 1.8 100e-9 0.1e-3] \n]
    list [lsearch -inline $deck "vinp *"] [lsearch -inline $deck "vinn *"] [lsearch -inline $deck "tran *"] \
        [llength [lsearch -all -glob $deck ".nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35\
            v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3 v(xdut.tail)=*"]]
} -result {{vinp inp 0 dc 0.3 sin(0.3 0.005 51000)} {vinn inn 0 dc 0.3 sin(0.3 -0.005 51000)} {tran 1.2e-06 0.0011 0 1e-07} 1}

test fft-fourier-missing "a log without ngspice's fourier line fails" -body {
    expect_error {rfia::thd::fourier_pct "no fourier here"}
} -match glob -result "*holds no single fourier THD"

# The bench ends its window at the record's last point when the decimal
# stop time left it a rounding error short, and fails on a shorter record
test fft-bench-end "the bench reads a record a rounding error short and fails on one 200 ns short" -body {
    set wave [outlay::waveform::read [fft_record bench_end 1.2e-3 {100e-9} 0 {{63.5e-3 1e3 0}}] {time vo}]
    set times [dict get $wave time]
    set values [dict get $wave vo]
    list [format %.4f [expr {1e3 * [lindex [rfia::thd::reading $times $values 0.2e-3] 0]}]] \
        [expr {0.2e-3 + 1e-3 > [lindex $times end]}] \
        [expect_error {rfia::thd::reading [lrange $times 0 end-2] [lrange $values 0 end-2] 0.2e-3}]
} -match glob -result {63.5000 1 {*lies outside the record 0.0 to 0.0011998*}}

# The demodulated tone is 2/pi x 10 mV x 10 = 63.662 mV, and the bench
# takes 57.296 to 70.028 mV. The outputs must sit within 0.25 V of 0.9 V.
test fft-bench-fundamental "a fundamental just outside 10 % of the demodulated tone fails on either side" -body {
    set times {0 0.5e-3 1.1e-3}
    set common {0.9 0.9 0.9}
    lmap fundamental {57.2e-3 57.4e-3 69.9e-3 70.1e-3 31.831e-3} {
        string match "*not within 10 % of 63.6620 mV" \
            [expect_error {rfia::thd::check $times $common 0.1e-3 $fundamental}]
    }
} -result {1 0 0 1 1}

test fft-bench-latched "outputs latched near ground or just past 0.25 V from vocm fail" -body {
    set times {0 0.5e-3 1.1e-3}
    lmap level {0.0013 0.64 0.66 1.14 1.16} {
        string match "*more than 0.25 V from vocm" \
            [expect_error {rfia::thd::check $times [list $level $level $level] 0.1e-3 63.5e-3}]
    }
} -result {1 1 0 0 1}

# 19.98 dB is a gain of 9.9770, so 2/pi x 10 mV x 9.9770 = 63.5156 mV;
# 63.5 mV reads 0.99976 of it and 31.75 mV half
test fft-fundamental-check "the fundamental check reads the hand ratios" -body {
    set output [exec tclsh rfia/benches/thd.tcl fundamental tests/cases/fft_sim_thd.txt \
        tests/cases/fft_sim_ac.txt]
    lmap line [lrange [split $output \n] 1 end] {lindex $line end}
} -result {0.99976 0.49988 0.99976}

test fft-fundamental-inputs "a garbled, repeated, missing or short run fails the fundamental check" -body {
    lmap pair {{fft_sim_garbled.txt fft_sim_ac.txt} {fft_sim_twice.txt fft_sim_ac.txt}
            {no_such.txt fft_sim_ac.txt} {fft_sim_thd.txt fft_sim_ac_short.txt}} {
        lassign $pair thd ac
        catch {exec tclsh rfia/benches/thd.tcl fundamental tests/cases/$thd tests/cases/$ac 2>@1} message
        lsearch -inline -glob [split $message \n] "thd: *"
    }
} -match glob -result [list "*gives no fund_mv for thd at tt temp=27 vdd=1.8" \
    "*gives thd at tt temp=27 vdd=1.8 twice" "*cannot read tests/cases/no_such.txt" \
    "*has no gain at ss_hot temp=-40 vdd=1.62"]
