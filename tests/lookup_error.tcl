# Lookup error statistics and op reader

source outlay/lookup_error.tcl

# Read the small ngspice log of two devices
proc lookup_op_case {} {
    set channel [open tests/cases/lookup_op_output.txt r]
    set text [read $channel]
    close $channel
    return $text
}

# Median
test lookup-error-median-odd "the median of an odd count is the middle value" -body {
    list [outlay::lookup_error::median {5 1 3}] [outlay::lookup_error::median {2.5 -1 7 4 0}]
} -result {3 2.5}

test lookup-error-median-even "the median of an even count is the mean of the middle two" -body {
    list [outlay::lookup_error::median {4 1 3 2}] [outlay::lookup_error::median {1.5 -0.5}]
} -result {2.5 0.5}

test lookup-error-median-empty "the median of an empty list fails" -body {
    expect_error {outlay::lookup_error::median {}}
} -match glob -result "*median of an empty list*"

# Worst
test lookup-error-worst-negative "the worst keeps the sign of the largest magnitude in either order" -body {
    list [outlay::lookup_error::worst {1 -3 2}] [outlay::lookup_error::worst {2 -3 1}]
} -result {{-3 1} {-3 1}}

test lookup-error-worst-pair "the worst of a pair is the larger magnitude in either order" -body {
    list [outlay::lookup_error::worst {-1 3}] [outlay::lookup_error::worst {3 -1}]
} -result {{3 1} {3 0}}

test lookup-error-worst-empty "the worst of an empty list fails" -body {
    expect_error {outlay::lookup_error::worst {}}
} -match glob -result "*worst of an empty list*"

# Op reader
test lookup-error-parse-case "the op reader takes every value of a small ngspice log" -body {
    set values [outlay::lookup_error::parse_op [lookup_op_case] 2]
    list [dict size $values] [dict get $values 1 id] [dict get $values 1 cgg] [dict get $values 2]
} -result {2 2.31769E-05 2.02928E-14 {id 2.71901E-06 gm 4.24377E-05 gds 2.5964E-08 gmbs 8.53105E-06 cgg 1.52674E-13 cgso 9.25414E-16 cgdo 9.14525E-16 cgbo 0}}

test lookup-error-parse-missing "the op reader fails on a missing value" -body {
    set text [string map {"op 2 gds 2.5964E-08\n" ""} [lookup_op_case]]
    expect_error {outlay::lookup_error::parse_op $text 2}
} -match glob -result "*printed no gds for device 2"

test lookup-error-parse-device "the op reader fails when a device is not printed" -body {
    expect_error {outlay::lookup_error::parse_op [lookup_op_case] 3}
} -match glob -result "*printed no id for device 3"

test lookup-error-parse-garbled "the op reader fails on a garbled value" -body {
    set text [string map {"op 2 gds 2.5964E-08" "op 2 gds 2.59.64E-08"} [lookup_op_case]]
    expect_error {outlay::lookup_error::parse_op $text 2}
} -match glob -result "*gds of device 2 is garbled*"

test lookup-error-parse-nan "the op reader fails on a value that is not a number" -body {
    set text [string map {"op 1 gm 0.000343046" "op 1 gm nan"} [lookup_op_case]]
    expect_error {outlay::lookup_error::parse_op $text 2}
} -match glob -result "*gm of device 1 is garbled*"

test lookup-error-parse-empty "the op reader fails on an op line without a value" -body {
    set text [string map {"op 1 cgg 2.02928E-14" "op 1 cgg"} [lookup_op_case]]
    expect_error {outlay::lookup_error::parse_op $text 2}
} -match glob -result "*unparsed op line 'op 1 cgg'"

test lookup-error-parse-overlap "the op reader fails on a missing overlap capacitance" -body {
    set text [string map {"op 1 cgdo 9.24731E-16\n" ""} [lookup_op_case]]
    expect_error {outlay::lookup_error::parse_op $text 2}
} -match glob -result "*printed no cgdo for device 1"

# Errors against the direct op
test lookup-error-errors-overlap "the direct cgg/W holds the overlap capacitances, so a lookup of the intrinsic part alone is 8.4 % low" -body {
    set op [dict get [outlay::lookup_error::parse_op [lookup_op_case] 2] 1]
    set total [expr {(2.02928E-14 + 9.25392E-16 + 9.24731E-16) / 12.5}]
    set point [list l 0.3 vsb 0.2 vds 0.7 target 8 table [list id_w [expr {2.31769E-05 / 12.5}] \
        gm_id [expr {0.000343046 / 2.31769E-05}] gds_id [expr {5.88477E-06 / 2.31769E-05}] \
        gmb_id [expr {7.28646E-05 / 2.31769E-05}] cgg_w $total]]
    set whole [outlay::lookup_error::errors $point $op 12.5]
    dict set point table cgg_w [expr {2.02928E-14 / 12.5}]
    set intrinsic [outlay::lookup_error::errors $point $op 12.5]
    list [lmap value [dict values $whole] {format %.3f $value}] \
        [format %.2f [dict get $intrinsic cgg_w]]
} -result {{0.000 0.000 0.000 0.000 0.000} -8.36}

# Command line
test lookup-error-no-tables "the report fails when a table is missing" -body {
    list [catch {exec env OUTLAY_TABLES=[file join [temporaryDirectory] no_such_tables] \
        tclsh outlay/lookup_error.tcl [file join [temporaryDirectory] lookup_error] 2>@1} output] \
        [string match "*no device table for*" $output]
} -result {1 1}
