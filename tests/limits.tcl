# Limits reader tests

source outlay/limits.tcl

# Read the locked specification
proc rfia_limits {} {
    return [outlay::limits::read signoff/rfia.limits.toml]
}

# Read each case and return its failure, less the cases folder
proc limits_failures {names} {
    set messages {}
    foreach name $names {
        set message [expect_error [list outlay::limits::read tests/cases/limits_$name.toml]]
        lappend messages [string map {tests/cases/ {}} $message]
    }
    return $messages
}

# Locked specification
test limits-rfia-bounds "the specification gives its bounds" -body {
    set limits [rfia_limits]
    list [dict get $limits kind] [dict get $limits kit] \
        [outlay::limits::bound $limits noise max] \
        [outlay::limits::bound $limits supply_current max] \
        [outlay::limits::bound $limits gain min] \
        [outlay::limits::bound $limits gain max] \
        [dict size [dict get $limits specs]]
} -result {analog sky130 8 60 19.5 20.5 13}

test limits-rfia-corners "the specification gives seven corners in file order" -body {
    set limits [rfia_limits]
    set names {}
    foreach corner [dict get $limits corners] {
        lappend names [dict get $corner name]
    }
    list $names [outlay::limits::corner $limits ss_cold] \
        [outlay::limits::corner $limits sf_cold]
} -result {{tt ss_hot ss_cold ff_cold ff_hot sf_cold fs_cold} {name ss_cold process ss vdd 1.62 temp -40 res low cap low} {name sf_cold process sf vdd 1.62 temp -40 res typ cap typ}}

test limits-rfia-rows "rows keep their conditions, samples and flags" -body {
    set specs [dict get [rfia_limits] specs]
    list [dict get $specs noise] [dict get $specs offset]
} -result {{figure noise.vn_uv max 8 unit uVrms about {input-referred noise from 1 Hz to 1 kHz, chopper held in each phase} at {temp {-40 27 125} vdd {1.62 1.98}}} {figure offset.vos_mv max 1.0 unit mV about {input-referred offset, 3 sigma} samples 30 statistic 3sigma stretch 1}}

# Look-ups
test limits-bound-side "a side that a row lacks fails, as does a side other than min or max" -body {
    set limits [rfia_limits]
    list [expect_error {outlay::limits::bound $limits supply_current min}] \
        [expect_error {outlay::limits::bound $limits cmrr max}] \
        [expect_error {outlay::limits::bound $limits gain typ}]
} -result {{limits: row supply_current has no min} {limits: row cmrr has no max} {limits: row gain has no side typ (min or max)}}

test limits-unknown-row "an unknown row fails" -body {
    expect_error {outlay::limits::bound [rfia_limits] gain_db min}
} -result {limits: no row gain_db}

test limits-unknown-corner "an unknown corner fails" -body {
    expect_error {outlay::limits::corner [rfia_limits] ss_warm}
} -result {limits: no corner ss_warm}

# Syntax
test limits-forms "comments, escapes, exponents, booleans and inline tables read as TOML gives them" -body {
    set limits [outlay::limits::read tests/cases/limits_forms.toml]
    set leak [dict get $limits specs leak]
    list [dict get $limits kind] [outlay::limits::corner $limits cold] \
        [dict get $leak max] [dict get $leak unit] [dict get $leak about] \
        [dict get $leak at] [dict get $leak stretch] \
        [dict get $limits specs floor]
} -result {analog {name cold process ss vdd +1.62e0 temp -4.0E1 res low cap typ} 2.5e-3 {nA # no comment here} {a "quoted" word, a backslash \ and A} {temp {-40 27} label cold empty {}} 0 {figure dc.floor_na min -1 stretch 1}}

test limits-garbled "each garbled line fails with its line number" -body {
    limits_failures {header key value empty trailing escape element separator entry}
} -result [list \
    "limits: limits_header.toml:15 has an unknown header: '\[other\]'" \
    "limits: limits_key.toml:15 is not key = value: 'max 20.5'" \
    "limits: limits_value.toml:15 gives max = '20.5dB', which is not a number, string, boolean, array or inline table" \
    "limits: limits_empty.toml:15 gives max no value" \
    "limits: limits_trailing.toml:15 has text after the value of unit: 'gain'" \
    "limits: limits_escape.toml:15 has an unknown escape \\q in a string" \
    "limits: limits_element.toml:15 has an array element that is not a number or string: 'true'" \
    "limits: limits_separator.toml:15 has '2' where a comma or \] belongs in an array" \
    "limits: limits_entry.toml:15 has an inline table entry that is not key = value: 'temp \[-40, 27\]\}'"]

test limits-unterminated "an unterminated string, array or inline table fails with its line number" -body {
    limits_failures {string array table}
} -result [list \
    "limits: limits_string.toml:15 has an unterminated string" \
    "limits: limits_array.toml:15 has an unterminated array" \
    "limits: limits_table.toml:15 has an unterminated inline table"]

test limits-duplicate "a key given twice in a table or inline table, or a second row of one name, fails" -body {
    limits_failures {duplicate duplicate_inline duplicate_row}
} -result [list \
    "limits: limits_duplicate.toml:15 gives min a second time" \
    "limits: limits_duplicate_inline.toml:15 gives temp a second time in an inline table" \
    "limits: limits_duplicate_row.toml:18 names a second spec gain"]

test limits-keys "an unknown key or a value of the wrong type fails" -body {
    limits_failures {unknown_key unknown_top type}
} -result [list \
    "limits: limits_unknown_key.toml:15 has an unknown key mx in a \[\[spec\]\]" \
    "limits: limits_unknown_top.toml:4 has an unknown top-level key version" \
    "limits: limits_type.toml:15 gives max = \"20.5\", which is not a number"]

test limits-missing-file "a missing limits file fails" -body {
    expect_error {outlay::limits::read tests/cases/limits_no_such.toml}
} -result {limits: cannot read tests/cases/limits_no_such.toml}

# Completeness
test limits-incomplete "a spec, corner or file short of a required key fails" -body {
    limits_failures {no_name no_figure no_bound no_vdd no_kit no_corner no_spec}
} -result [list \
    "limits: limits_no_name.toml:11 \[\[spec\]\] has no name" \
    "limits: limits_no_figure.toml:11 \[\[spec\]\] gain has no figure" \
    "limits: limits_no_bound.toml:11 \[\[spec\]\] gain has neither min nor max" \
    "limits: limits_no_vdd.toml:5 \[\[corner\]\] tt has no vdd" \
    "limits: limits_no_kit.toml has no kit" \
    "limits: limits_no_corner.toml has no \[\[corner\]\]" \
    "limits: limits_no_spec.toml has no \[\[spec\]\]"]

# Bound order
test limits-min-above-max "a min 0.01 above its max fails" -body {
    limits_failures min_above
} -result {{limits: limits_min_above.toml:14 [[spec]] gain has min 20.01 above its max 20.00}}

test limits-min-below-max "a min 0.01 below its max reads" -body {
    set limits [outlay::limits::read tests/cases/limits_min_below.toml]
    list [outlay::limits::bound $limits gain min] [outlay::limits::bound $limits gain max]
} -result {19.99 20.00}

# Number forms
test limits-number-forms "a bound of Inf, 0x10, 0b11, 1e400 or 010 fails" -body {
    limits_failures {number_inf number_0x10 number_0b11 number_1e400 number_010}
} -result [list \
    "limits: limits_number_inf.toml:15 gives max = 'Inf', which is not a number, string, boolean, array or inline table" \
    "limits: limits_number_0x10.toml:15 gives max = '0x10', which is not a number, string, boolean, array or inline table" \
    "limits: limits_number_0b11.toml:15 gives max = '0b11', which is not a number, string, boolean, array or inline table" \
    "limits: limits_number_1e400.toml:15 gives 1e400, which is beyond a double" \
    "limits: limits_number_010.toml:15 gives max = '010', which is not a number, string, boolean, array or inline table"]

test limits-row-corner "a row that names a corner the file does not give fails" -body {
    limits_failures row_corner
} -result {{limits: limits_row_corner.toml names an unknown corner ss_warm in [[spec]] gain}}

test limits-rfia-cmrr-corners "the CMRR row names every corner of the specification" -body {
    dict get [rfia_limits] specs cmrr corners
} -result {tt ss_hot ss_cold ff_cold ff_hot sf_cold fs_cold}
