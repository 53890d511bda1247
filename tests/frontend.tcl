# Front end tests

source outlay/bench.tcl

set frontend_scratch [makeDirectory frontend]
set frontend_query {lookup pfet_01v8_w12.5 tt 27 l=1 vsb=0 vds=0.9 gm_id=15}

# Run bin/outlay with its arguments and extra environment settings; return
# {exit-code stdout stderr}
proc front_end {arguments {environment {}}} {
    global frontend_scratch
    set out [file join $frontend_scratch stdout.txt]
    set err [file join $frontend_scratch stderr.txt]
    set code 0
    if {[catch {exec env {*}$environment [info nameofexecutable] bin/outlay {*}$arguments \
            > $out 2> $err} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "front end did not run: $message"
        }
        set code $status
    }
    set texts {}
    foreach path [list $out $err] {
        set handle [open $path r]
        lappend texts [read $handle]
        close $handle
    }
    return [list $code {*}$texts]
}

# Build lookup arguments from a dict of names and values
proc lookup_words {query} {
    set words {}
    dict for {name value} $query {
        lappend words $name=$value
    }
    return $words
}

# Read a lookup's printed lines into a dict of name to {value unit}
proc printed_quantities {text} {
    set quantities {}
    foreach line [split [string trimright $text \n] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]} {
            error "unparsed lookup line '$line'"
        }
        lassign $line name value unit
        dict set quantities $name [list $value $unit]
    }
    return $quantities
}

proc front_percent {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# Number forms
test frontend-number-forms "a lookup value in any form but a finite decimal is refused by name" -body {
    set wrong {}
    foreach option {l vsb vds vgs gm_id id_w} {
        foreach form {Inf NaN 0x10 0b11 0o17 010 1e400} {
            set query [dict create l 1 vsb 0 vds 0.9]
            dict set query [expr {$option in {vgs id_w} ? $option : "gm_id"}] 15
            dict set query $option $form
            lassign [front_end [concat lookup pfet_01v8_w12.5 tt 27 [lookup_words $query]]] \
                code out err
            if {$code != 1 || $out ne ""
                    || $err ne "outlay: lookup: $option=$form is not a decimal number\n"} {
                lappend wrong "$option=$form: exit $code, [string trim $err]"
            }
        }
    }
    set wrong
} -result {}

test frontend-number-accepted "exponents and trailing zeros give the plain lookup" -body {
    set plain [front_end $frontend_query]
    list [lindex $plain 0] \
        [expr {[front_end {lookup pfet_01v8_w12.5 tt 27 l=1.00 vsb=0.0 vds=9e-1 gm_id=1.5E1}] eq $plain}]
} -result {0 1}

test frontend-number-largest "l=1e308 is outside the table, l=1e400 is no number" -body {
    lassign [front_end {lookup pfet_01v8_w12.5 tt 27 l=1e308 vsb=0 vds=0.9 gm_id=15}] code - near
    lassign [front_end {lookup pfet_01v8_w12.5 tt 27 l=1e400 vsb=0 vds=0.9 gm_id=15}] - - past
    list $code [string match "*l 1e308 is outside the table*" $near] [string trim $past]
} -result {1 1 {outlay: lookup: l=1e400 is not a decimal number}}

# Closed pipes. A pipe whose reader has closed before the front end writes
# gives the broken pipe every time, where head -1 would only race it.
proc closed_pipe {arguments} {
    global frontend_scratch
    set err [file join $frontend_scratch stderr.txt]
    lassign [chan pipe] reader writer
    close $reader
    set code [catch {exec [info nameofexecutable] bin/outlay {*}$arguments >@ $writer 2> $err} \
        message options]
    close $writer
    if {$code} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "front end did not run: $message"
        }
        set code $status
    }
    set handle [open $err r]
    set text [read $handle]
    close $handle
    return [list $code $text]
}

test frontend-pipe-closed "a closed pipe ends every printing command quietly" -body {
    set results {}
    foreach arguments [list sizes table-sets $frontend_query help {help lookup}] {
        lappend results [closed_pipe $arguments]
    }
    set results
} -result {{0 {}} {0 {}} {0 {}} {0 {}} {0 {}}}

test frontend-pipe-head "sizes, lookup and table-sets into head end quietly" -body {
    set err [file join $frontend_scratch stderr.txt]
    set tclsh [info nameofexecutable]
    set results {}
    foreach {arguments lines} [list sizes 1 $frontend_query 1 table-sets 0] {
        set code [catch {
            exec bash -c "set -o pipefail; $tclsh bin/outlay $arguments 2> $err | head -$lines"
        } output]
        set handle [open $err r]
        lappend results $code [llength [split $output \n]] [read $handle]
        close $handle
    }
    set results
} -result {0 1 {} 0 1 {} 0 0 {}}

# Unknown corners, temperatures, sets and kinds, and tables not built
test frontend-unknown-corner "an unknown corner lists the corners" -body {
    front_end {lookup pfet_01v8_w12.5 xx 27 l=1 vsb=0 vds=0.9 gm_id=15}
} -result {1 {} {outlay: table: corner xx is not one of tt, ss, ff, sf, fs
}}

test frontend-unknown-temp "an unknown temperature lists the temperatures" -body {
    front_end {lookup pfet_01v8_w12.5 tt 30 l=1 vsb=0 vds=0.9 gm_id=15}
} -result {1 {} {outlay: table: temperature 30 is not one of -40, 27, 125
}}

test frontend-unknown-set "an unknown set lists the sets of rfia/tables.tcl" -body {
    front_end {lookup nfet_01v8_w7 tt 27 l=1 vsb=0 vds=0.9 gm_id=15}
} -result {1 {} {outlay: lookup: set nfet_01v8_w7 is not one of pfet_01v8_w12.5, nfet_01v8_w4 (rfia/tables.tcl)
}}

test frontend-unknown-kind "an unknown kind names the kinds" -body {
    front_end {lookup pfet_01v8_w12.5 tt 27 kind=foo l=1 vsb=0 vds=0.9 gm_id=15}
} -result {1 {} {outlay: lookup: kind=foo is not one of device, noise
}}

test frontend-not-built "a table not built names the make target that builds it" -setup {
    set empty [makeDirectory frontend_no_tables]
} -body {
    set device [front_end {lookup pfet_01v8_w12.5 ss 125 l=1 vsb=0 vds=0.9 gm_id=15} \
        [list OUTLAY_TABLES=$empty]]
    set noise [front_end {lookup nfet_01v8_w4 fs -40 kind=noise l=1 vsb=0 gm_id=15} \
        [list OUTLAY_TABLES=$empty]]
    list [lindex $device 0] [regexp -inline {make \S+ builds it} [lindex $device 2]] \
        [lindex $noise 0] [regexp -inline {make \S+ builds it} [lindex $noise 2]]
} -result {1 {{make build/tables/pfet_01v8_w12.5/ss_125.tbl builds it}} 1 {{make build/tables/nfet_01v8_w4/fs_-40.noise builds it}}}

test frontend-missing-vds "a missing vds= is named as vds= with the lookup's usage" -body {
    lassign [front_end {lookup pfet_01v8_w12.5 tt 27 l=1 vsb=0 gm_id=15}] code out err
    list $code $out [lindex [split $err \n] 0] [string match "*usage: outlay lookup SET CORNER TEMP*" $err] \
        [string match "*-vds*" $err]
} -result {2 {} {outlay: lookup: give vds=} 1 0}

# Help and usage
test frontend-help "help goes to stdout with exit 0 and lists every command" -body {
    lassign [front_end help] code out err
    list $code $err [lindex [split $out \n] 0] \
        [lmap command {sizes table-sets lookup size proof help} {
            regexp -line "^  $command\\M" $out
        }]
} -result {0 {} {usage: outlay COMMAND ?ARGUMENTS?} {1 1 1 1 1 1}}

test frontend-help-command "help COMMAND prints that command's own usage" -body {
    lmap command {sizes table-sets lookup size proof help} {
        lassign [front_end [list help $command]] code out err
        list $code [string length $err] [lindex [split $out \n] 0]
    }
} -result {{0 0 {usage: outlay sizes ?FILE?}} {0 0 {usage: outlay table-sets}} {0 0 {usage: outlay lookup SET CORNER TEMP NAME=VALUE...}} {0 0 {usage: outlay size ?-limits FILE? ?-out FILE? ?-report FILE?}} {0 0 {usage: outlay proof ?-sizes FILE? ?-jobs N? ?-folder DIR?}} {0 0 {usage: outlay help ?COMMAND?}}}

test frontend-help-lookup "help lookup lists the sets, corners, temperatures and names" -body {
    lassign [front_end {help lookup}] code out
    lmap word {pfet_01v8_w12.5 nfet_01v8_w4 {tt ss ff sf fs} {-40 27 125}
            l= vsb= vds= gm_id= id_w= vgs= kind=} {
        expr {[string first $word $out] >= 0}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test frontend-wrong-command "a wrong command goes to stderr with exit 2" -body {
    lmap arguments {{} nosuch {help nosuch}} {
        lassign [front_end $arguments] code out err
        list $code [string length $out] [string match "*usage: outlay COMMAND ?ARGUMENTS?*" $err]
    }
} -result {{2 0 1} {2 0 1} {2 0 1}}

test frontend-wrong-arguments "wrong arguments give the command's own usage with exit 2" -body {
    lmap {arguments usage} {
        {sizes rfia/sizes.tcl extra} {outlay sizes ?FILE?}
        {table-sets extra} {outlay table-sets}
        {lookup pfet_01v8_w12.5 tt} {outlay lookup SET CORNER TEMP}
        {lookup pfet_01v8_w12.5 tt 27 l=1 vsb=0 vds=0.9 15} {outlay lookup SET CORNER TEMP}
        {lookup pfet_01v8_w12.5 tt 27 l=1 vsb=0 vds=0.9 gm=15} {outlay lookup SET CORNER TEMP}
        {lookup pfet_01v8_w12.5 tt 27 l=1 l=2 vsb=0 vds=0.9 gm_id=15} {outlay lookup SET CORNER TEMP}
        {lookup pfet_01v8_w12.5 tt 27 l=1 vsb=0 vds=0.9 gm_id=15 vgs=1} {outlay lookup SET CORNER TEMP}
        {lookup pfet_01v8_w12.5 tt 27 kind=noise l=1 vsb=0 vds=0.9 gm_id=15} {outlay lookup SET CORNER TEMP}
        {size -bogus x} {outlay size ?-limits FILE?}
        {proof -jobs} {outlay proof ?-sizes FILE?}
        {help lookup extra} {outlay help ?COMMAND?}
    } {
        lassign [front_end $arguments] code out err
        list $code [string length $out] [string match "*usage: $usage*" $err]
    }
} -result [lrepeat 11 {2 0 1}]

# Quantities and units
test frontend-lookup-units "a lookup prints one quantity a line with its unit" -body {
    lassign [front_end $frontend_query] code out err
    set device {}
    dict for {name pair} [printed_quantities $out] {
        lappend device $name [lindex $pair 1]
    }
    lassign [front_end {lookup pfet_01v8_w12.5 tt 27 kind=noise l=1 vsb=0 gm_id=15}] - out
    set noise {}
    dict for {name pair} [printed_quantities $out] {
        lappend noise $name [lindex $pair 1]
    }
    list $code $err $device $noise
} -result {0 {} {vgs V id_w A/um gm_id 1/V gds_id 1/V gmb_id 1/V cgg_w F/um cgs_w F/um cgd_w F/um vth V gm_w S/um gm_gds 1 ft Hz vstar V} {vgs V id_w A/um gm_id 1/V thermal_w V^2*um/Hz flicker_w V^2*um/Hz exponent 1 gm_w S/um vstar V}}

# Derived figures against one direct .op with the whole kit library, at a
# grid point of nfet_01v8_w4 in strong inversion at a long length, where the
# square law that gives V* holds
set figure_point {l 4 vsb 0 vds 0.9 vgs 0.8}
lassign [front_end [concat lookup nfet_01v8_w4 tt 27 [lookup_words $figure_point]]] \
    figure_code figure_out figure_err
set figure_folder [file join $frontend_scratch figures]
file mkdir $figure_folder
set handle [open [file join $figure_folder op.sp] w]
puts $handle [join [list "* derived figures against a direct op" \
    ".lib [outlay::bench::kit_lib] tt" ".temp 27" \
    {*}[outlay::bench::biased_device 1 sky130_fd_pr__nfet_01v8 n 0.8 0.9 0 "w=4 l=4"] \
    ".control" "set num_threads=1" "op" \
    {*}[outlay::bench::echo_op {{1 sky130_fd_pr__nfet_01v8}} {id gm gds cgg cgso cgdo cgbo vth vdsat}] \
    "quit" ".endc" ".end"] \n]
close $handle
puts "    direct .op of nfet_01v8 w=4 l=4 at vgs 0.8 V, vds 0.9 V"
set figure_failed [catch {
    dict get [outlay::bench::parse_op \
        [with_fixture frontend_figures {outlay::bench::run_ngspice $figure_folder op.sp "derived figures"}] \
        1 {id gm gds cgg cgso cgdo cgbo vth vdsat} "derived figures" device] 1
} figure_op]

# Return a printed figure of the direct-op lookup
proc figure {name} {
    global figure_code figure_err figure_out
    if {$figure_code != 0} {
        error "the lookup failed: $figure_err"
    }
    set quantities [printed_quantities $figure_out]
    if {![dict exists $quantities $name]} {
        error "the lookup printed no $name"
    }
    return [lindex [dict get $quantities $name] 0]
}

# Return a quantity of the direct .op as a magnitude
proc op_figure {quantity} {
    global figure_failed figure_op
    if {$figure_failed} {
        error $figure_op
    }
    return [expr {abs([dict get $figure_op $quantity])}]
}

test frontend-figure-gm "gm_w is the direct .op's gm over the width within 1 %" -body {
    set error [front_percent [figure gm_w] [expr {[op_figure gm] / 4.0}]]
    puts "    gm_w [figure gm_w] S/um, error [format %.3f $error] %"
    expr {abs($error) < 1.0}
} -result 1

test frontend-figure-gm-gds "gm_gds is the direct .op's gm/gds within 1 %" -body {
    set error [front_percent [figure gm_gds] [expr {[op_figure gm] / [op_figure gds]}]]
    puts "    gm_gds [figure gm_gds], error [format %.3f $error] %"
    expr {abs($error) < 1.0}
} -result 1

test frontend-figure-ft "ft is gm/(2 pi cgg) of the direct .op, overlap included, and of the printed columns" -body {
    set pi [expr {acos(-1)}]
    set cgg [expr {[op_figure cgg] + [op_figure cgso] + [op_figure cgdo] + [op_figure cgbo]}]
    set direct [front_percent [figure ft] [expr {[op_figure gm] / (2 * $pi * $cgg)}]]
    set printed [front_percent [figure ft] [expr {[figure gm_w] / (2 * $pi * [figure cgg_w])}]]
    puts "    ft [figure ft] Hz, error [format %.3f $direct] % to the .op,\
        [format %.5f $printed] % to the printed columns"
    list [expr {abs($direct) < 1.0}] [expr {abs($printed) < 1e-3}]
} -result {1 1}

test frontend-figure-vstar "vstar is 2 ID/gm of the .op, near VGS - VTH and above ngspice's vdsat" -body {
    set direct [front_percent [figure vstar] [expr {2 * [op_figure id] / [op_figure gm]}]]
    set overdrive [front_percent [figure vstar] [expr {0.8 - [op_figure vth]}]]
    set vdsat [front_percent [figure vstar] [op_figure vdsat]]
    puts "    vstar [figure vstar] V, [format %.2f $direct] % to 2 ID/gm,\
        [format %.1f $overdrive] % to VGS - VTH ([format %.4f [expr {0.8 - [op_figure vth]}]] V),\
        [format %.1f $vdsat] % to vdsat ([format %.4f [op_figure vdsat]] V)"
    list [expr {abs($direct) < 1.0}] [expr {abs($overdrive) < 5.0}] \
        [expr {$vdsat > 10.0 && $vdsat < 25.0}]
} -result {1 1 1}
