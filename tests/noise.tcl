# Noise bench tests

source outlay/noise.tcl
source outlay/study.tcl
source rfia/benches/noise.tcl

set noise_scratch [file join $scratch noise]
file mkdir $noise_scratch
set boltzmann 1.380649e-23

# Make a run folder with the start-up file and a tt header as signoff
# writes them
proc noise_folder {name temp {vdd 1.8}} {
    global noise_scratch
    set folder [file join $noise_scratch $name]
    file delete -force $folder
    outlay::bench::spice_init $folder
    outlay::bench::spice_init $folder/probe
    outlay::study::write $folder/header.spice \
        [join [outlay::study::header "tt temp=$temp vdd=$vdd" tt typ typ $temp $vdd] \n]\n
    return $folder
}

proc noise_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run .noise on the divider at a temperature, with or without the body
# noise; return the output density at 100 Hz in V^2/Hz. summary 0 leaves
# out the device contributions.
proc noise_divider {temp inject {summary 1}} {
    set folder [noise_folder divider_${temp}_$inject $temp]
    set text [noise_text tests/cases/noise_divider.spice]
    set units [outlay::noise::units [outlay::noise::instances $text]]
    set bodies [outlay::noise::measure_bodies $folder/probe $folder/header.spice $units]
    if {$inject} {
        lassign [outlay::noise::inject $text $bodies] text count
    }
    outlay::study::write $folder/divider.spice $text\n
    set count [expr {$summary ? 1 : ""}]
    outlay::study::write $folder/divider.sp [join [list "divider noise" \
        ".include header.spice" ".include divider.spice" "xd top mid 0 divider" \
        "vin top 0 dc 0 ac 1" ".control" "set num_threads=1" "set filetype=binary" \
        "noise v(mid) vin dec 10 10 1k $count" "setplot noise1" "write divider.raw" \
        "let density = onoise_spectrum\[10\]" "echo \"density \$&density\"" \
        "quit" ".endc" ".end"] \n]\n
    set log [outlay::bench::run_ngspice $folder divider.sp test]
    if {![regexp -line {^density (\S+)$} $log -> density]} {
        error "the divider run printed no density"
    }
    return [expr {$density * $density}]
}

# 4kT R1||R2 from the card's unit values at tnom; ngspice holds the body
# there at every temperature, and the heads move by under 0.02 %
proc noise_divider_hand {temp} {
    global boltzmann
    set values {}
    foreach {w l} {1.41 175.4 0.35 95.29} {
        lassign [outlay::study::unit_parts $w $l tt typ] body heads
        lappend values [expr {$body + $heads}]
    }
    lassign $values r1 r2
    return [expr {4 * $boltzmann * ($temp + 273.15) * $r1 * $r2 / ($r1 + $r2)}]
}

# Body noise injection
test noise-divider-hand "the divider with the body noise added gives 4kT R1||R2 within 1 % at 27 and 125 degC" -body {
    lmap temp {27 125} {
        set ratio [expr {[noise_divider $temp 1] / [noise_divider_hand $temp]}]
        puts "noise-divider-hand: $temp degC, simulated over hand [format %.5f $ratio]"
        expr {abs($ratio - 1) < 0.01}
    }
} -result {1 1}

test noise-divider-temperature "the 125 degC divider is 4kT at 125 degC and not at 27 degC" -body {
    set ratio [expr {[noise_divider 125 1] / [noise_divider_hand 27]}]
    list [expr {abs($ratio - 398.15 / 300.15) < 0.01}] [expr {abs($ratio - 1) > 0.2}]
} -result {1 1}

test noise-divider-kit-alone "the kit's unit alone gives under 1 % of the body noise" -body {
    expr {[noise_divider 27 0] / [noise_divider_hand 27] < 0.01}
} -result 1

test noise-inject-lines "the noise pair goes inside the subcircuit of its instance" -body {
    set text [noise_text tests/cases/noise_divider.spice]
    lassign [outlay::noise::inject $text {{1.41 175.4} 250e3 {0.35 95.29} 700e3}] copy count
    set lines [split $copy \n]
    set end [lsearch $lines ".ends divider"]
    list $count [expr {[lsearch $lines "rnz_xr1 nz_xr1 0 250000"] < $end}] \
        [expr {[lsearch $lines "gnz_xr2 mid vss nz_xr2 0 1.428571429e-06"] < $end}]
} -result {2 1 1}

test noise-inject-top "a unit outside any subcircuit fails" -body {
    expect_error {outlay::noise::inject [noise_text tests/cases/noise_res_top.spice] {{1.41 175.4} 250e3}}
} -result "noise: the resistors of '' lie outside any subcircuit"

test noise-inject-no-value "a unit without a probed body fails" -body {
    expect_error {outlay::noise::inject [noise_text tests/cases/noise_divider.spice] {{1.41 175.4} 250e3}}
} -result "noise: no body value for XR2 (0.35/95.29 um)"

test noise-no-resistor "a netlist with no res_xhigh_po fails" -body {
    expect_error {outlay::noise::instances [noise_text tests/cases/noise_no_resistor.spice]}
} -match glob -result "noise: the netlist holds no sky130_fd_pr__res_xhigh_po instance*"

test noise-garbled-units "a unit with no length, no width, a suffixed length or another parameter fails" -body {
    lmap case {no_l no_w garbled mult} {
        set message [expect_error {outlay::noise::instances [noise_text tests/cases/noise_res_$case.spice]}]
        string match "noise: resistor XR*" $message
    }
} -result {1 1 1 1}

test noise-garbled-suffix "the suffixed length is named in the message" -body {
    expect_error {outlay::noise::instances [noise_text tests/cases/noise_res_garbled.spice]}
} -result "noise: resistor XR1 has 'l=175.4u', not w= or l= with a positive number"

# Probe log
test noise-probe-garbled "a garbled probe value fails" -body {
    expect_error {outlay::noise::probe_values [noise_text tests/cases/noise_probe_garbled.txt] \
        {{1.41 175.4} {0.35 95.29}}}
} -result "noise: the body of the 0.35/95.29 um unit reads '7.02O2e+05'"

test noise-probe-short "a probe log without a unit fails" -body {
    expect_error {outlay::noise::probe_values [noise_text tests/cases/noise_probe_short.txt] \
        {{1.41 175.4} {0.35 95.29}}}
} -result "noise: the probe printed no body for the 0.35/95.29 um unit"

# Integral of known densities over 1 Hz to 1 kHz at 20 points a decade
proc noise_grid {per_decade} {
    set frequencies {}
    for {set index 0} {$index <= 3 * $per_decade} {incr index} {
        lappend frequencies [expr {10 ** ($index / double($per_decade))}]
    }
    return $frequencies
}

test noise-integral-white "a white density integrates to its value times 999 Hz" -body {
    set frequencies [noise_grid 20]
    format %.6g [outlay::noise::integrate $frequencies [lmap f $frequencies {expr {4e-16}}]]
} -result 3.996e-13

test noise-integral-flicker "a 1/f density integrates to K ln 1000" -body {
    set frequencies [noise_grid 20]
    set value [outlay::noise::integrate $frequencies [lmap f $frequencies {expr {1e-12 / $f}}]]
    expr {abs($value / (1e-12 * log(1000)) - 1) < 1e-9}
} -result 1

test noise-integral-corner "1/f plus white with a 100 Hz corner is within 0.1 % at 20 points a decade" -body {
    set frequencies [noise_grid 20]
    set value [outlay::noise::integrate $frequencies [lmap f $frequencies {expr {4e-16 * (1 + 100 / $f)}}]]
    set closed [expr {4e-16 * (999 + 100 * log(1000))}]
    puts "noise-integral-corner: [format %+.4f [expr {100 * ($value / $closed - 1)}]] %"
    expr {abs($value / $closed - 1) < 0.001}
} -result 1

test noise-integral-garbled "a garbled or negative density fails" -body {
    list [expect_error {outlay::noise::integrate {1 10 100} {1e-16 abc 1e-16}}] \
        [expect_error {outlay::noise::integrate {1 10 100} {1e-16 -1e-16 1e-16}}] \
        [expect_error {outlay::noise::integrate {1 100 10} {1e-16 1e-16 1e-16}}]
} -result {{noise: 'abc' in a spectrum is not a number} {noise: a negative density at 1 Hz}\
    {noise: the frequencies do not rise at 100 Hz}}

# Noise output
test noise-raw-missing "a missing noise output fails" -body {
    expect_error {outlay::noise::read_spectrum $noise_scratch/no_such.raw}
} -match glob -result "raw: cannot read*"

test noise-raw-truncated "a truncated noise output fails" -body {
    noise_divider 27 1
    set path $noise_scratch/divider_27_1/divider.raw
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set channel [open $noise_scratch/truncated.raw wb]
    puts -nonewline $channel [string range $bytes 0 end-100]
    close $channel
    expect_error {outlay::noise::read_spectrum $noise_scratch/truncated.raw}
} -match glob -result "raw: *is truncated*"

test noise-raw-no-devices "a noise output without device contributions fails" -body {
    noise_divider 27 1 0
    expect_error {outlay::noise::read_spectrum $noise_scratch/divider_27_1/divider.raw}
} -match glob -result "noise: *holds no device contributions*"

test noise-raw-divider "the divider's output reads back its four resistors and two bodies" -body {
    noise_divider 27 1
    set spectrum [outlay::noise::read_spectrum $noise_scratch/divider_27_1/divider.raw]
    lsort [dict keys [dict get $spectrum devices]]
} -result {r.xd.rnz_xr1 r.xd.rnz_xr2 r.xd.xr1.rend1 r.xd.xr1.rend2 r.xd.xr2.rend1 r.xd.xr2.rend2}

test noise-log-missing "a log without the operating point or ngspice's total fails" -body {
    list [expect_error {rfia::noise::operating "op a 1.8 0.9 0.9" a 1.8}] \
        [expect_error {rfia::noise::ngspice_total "total b 5.1e-06" a}] \
        [expect_error {rfia::noise::ngspice_total "total a 5.1O-06" a}]
} -result {{ngspice printed no operating point for phase a} {ngspice printed no integrated noise for phase a}\
    {ngspice printed no integrated noise for phase a}}

test noise-log-off-rails "an operating point off the rails fails" -body {
    expect_error {rfia::noise::operating "op a 1.8 0.9 0.9 -6877 0.35 0.025 1e-7" a 1.8}
} -result "the operating point of phase a puts sp at -6877 V"

# Worse phase and the parts check
test noise-worse-orders "the worse phase is the higher in both orders" -body {
    list [outlay::noise::worse {a 5.2e-6 b 5.9e-6}] [outlay::noise::worse {a 5.9e-6 b 5.2e-6}]
} -result {b a}

test noise-worse-garbled "a garbled phase figure fails" -body {
    expect_error {outlay::noise::worse {a 5.2e-6 b x}}
} -result "noise: phase b has the figure 'x'"

test noise-parts-past "parts 1.01 % over or under the total fail, 0.99 % pass" -body {
    lmap share {1.0101 0.9899 1.0099 0.9901} {
        set parts [dict create one [expr {sqrt($share * 0.6)}] two [expr {sqrt($share * 0.4)}]]
        expr {[catch {outlay::noise::check_parts 1.0 $parts}] ? "fail" : "pass"}
    }
} -result {fail fail pass pass}

test noise-part-names "each device of the block goes to its part of the model" -body {
    lmap device {r.xdut.xres.rnz_xr1p1_1 r.xdut.xres.xr2n3.rend2 m.xdut.xchop.xs1.msky130_fd_pr__nfet_01v8
            m.xdut.xpair.xa3.msky130_fd_pr__pfet_01v8 m.xdut.xota.xl1n.msky130_fd_pr__nfet_01v8
            m.xdut.xota.xm2p.msky130_fd_pr__nfet_01v8 m.xdut.xota.xl2n.msky130_fd_pr__pfet_01v8
            m.xdut.xota.xt.msky130_fd_pr__pfet_01v8 r.xdut.xota.rnz_xrzp
            m.xdut.xbias.xn2.msky130_fd_pr__nfet_01v8} {
        rfia::noise::part $device
    }
} -result {network network network pair loads stage2 stage2_loads other other other}

# The block at tt, 27 degC and 1.8 V
proc noise_block {name per_decade} {
    set folder [noise_folder $name 27]
    outlay::study::write $folder/cells.spice [block_text]
    set saved $rfia::noise::per_decade
    set rfia::noise::per_decade $per_decade
    set code [catch {
        with_fixture noise_block {rfia::noise::measure $folder $folder/header.spice $folder/cells.spice 1.8}
    } result]
    set rfia::noise::per_decade $saved
    if {$code} {
        error $result
    }
    return $result
}

test noise-block-ngspice "the block's integral is ngspice's own total within 0.1 % in both phases" -body {
    set result [noise_block block_20 20]
    puts [join [dict get $result notes] \n]
    lmap phase {a b} {
        expr {abs([dict get $result vn_$phase] / [dict get $result ngspice_$phase] - 1) < 0.001}
    }
} -result {1 1}

test noise-block-points "20 points a decade is within 0.1 % of 200 on the block" -body {
    set coarse [dict get [noise_block block_20 20] vn]
    set fine [dict get [noise_block block_200 200] vn]
    puts [format "noise-block-points: %.5f uV at 20, %.5f uV at 200 a decade" \
        [expr {$coarse * 1e6}] [expr {$fine * 1e6}]]
    expr {abs($coarse / $fine - 1) < 0.001}
} -result 1

test noise-block-carrier "the carrier figure is the worse phase over 2/pi" -body {
    set result [noise_block block_20 20]
    set worse [dict get $result worse]
    list [expr {[dict get $result vn] == [dict get $result vn_$worse]}] \
        [expr {abs([dict get $result vn_carrier] / [dict get $result vn] - acos(-1) / 2) < 1e-12}]
} -result {1 1}

# The bench as signoff starts it
proc noise_bench {folder netlist} {
    set command [list env SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt \
        tclsh rfia/benches/noise.tcl]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

test noise-bench-no-resistor "the bench fails on a netlist with no res_xhigh_po" -body {
    set folder [noise_folder bench_no_resistor 27]
    lassign [noise_bench $folder [file normalize tests/cases/noise_no_resistor.spice]] code output
    list $code [string match "*noise: the netlist holds no sky130_fd_pr__res_xhigh_po*" $output]
} -result {1 1}

test noise-bench-block "the bench prints every figure on the block" -body {
    set folder [noise_folder bench_block 27]
    outlay::study::write $folder/cells.spice [block_text]
    lassign [with_fixture noise_block {noise_bench $folder $folder/cells.spice}] code output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [outlay::bench::is_number $value]} {
            lappend names $name
        }
    }
    list $code $names
} -result {0 {vn_uv vn_carrier_uv vn_a_uv vn_b_uv vn_network_uv vn_pair_uv vn_loads_uv vn_stage2_uv vn_stage2_loads_uv vn_other_uv}}
