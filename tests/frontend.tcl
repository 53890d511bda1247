# Front end tests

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
        {size -bogus x} {outlay size ?-limits FILE?}
        {proof -jobs} {outlay proof ?-sizes FILE?}
        {help lookup extra} {outlay help ?COMMAND?}
    } {
        lassign [front_end $arguments] code out err
        list $code [string length $out] [string match "*usage: $usage*" $err]
    }
} -result [lrepeat 7 {2 0 1}]

