# Limits reader

namespace eval outlay::limits {
    variable fields {
        top {kind string kit string}
        corner {
            name string process string vdd number temp number
            res string cap string
        }
        spec {
            name string figure string min number max number unit string
            about string at table samples integer statistic string
            stretch boolean corners array
        }
    }
    variable corner_keys {name process vdd temp res cap}
    variable delimiters " \t,\]\}#"
}

# Read a limits file into a dict of kind, kit, corners and specs
proc outlay::limits::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "limits: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set tables [parse_tables $path $text]

    # top-level keys
    set limits [dict create]
    set top [lindex $tables 0 2]
    foreach key {kind kit} {
        if {![dict exists $top $key]} {
            error "limits: $path has no $key"
        }
        dict set limits $key [lindex [dict get $top $key] 0]
    }

    # corners and specs
    set corners {}
    set specs [dict create]
    foreach table [lrange $tables 1 end] {
        lassign $table kind line entries
        if {$kind eq "corner"} {
            set corner [corner_table $path $line $entries]
            set name [dict get $corner name]
            foreach other $corners {
                if {[dict get $other name] eq $name} {
                    fail $path:[entry_line $entries name] "names a second corner $name"
                }
            }
            lappend corners $corner
        } else {
            set name [required $path $line $entries "\[\[spec\]\]" name]
            if {[dict exists $specs $name]} {
                fail $path:[entry_line $entries name] "names a second spec $name"
            }
            dict set specs $name [spec_table $path $line $name $entries]
        }
    }
    if {[llength $corners] == 0} {
        error "limits: $path has no \[\[corner\]\]"
    }
    if {[dict size $specs] == 0} {
        error "limits: $path has no \[\[spec\]\]"
    }

    # corners that a row names
    set names [lmap corner $corners {dict get $corner name}]
    dict for {name spec} $specs {
        if {[dict exists $spec corners]} {
            foreach corner [dict get $spec corners] {
                if {$corner ni $names} {
                    error "limits: $path names an unknown corner $corner in\
                        \[\[spec\]\] $name"
                }
            }
        }
    }
    dict set limits corners $corners
    dict set limits specs $specs
    return $limits
}

# Return the bound of a row on one side, min or max
proc outlay::limits::bound {limits row side} {
    if {$side ni {min max}} {
        error "limits: row $row has no side $side (min or max)"
    }
    if {![dict exists $limits specs $row]} {
        error "limits: no row $row"
    }
    if {![dict exists $limits specs $row $side]} {
        error "limits: row $row has no $side"
    }
    return [dict get $limits specs $row $side]
}

# Return the corner of a name
proc outlay::limits::corner {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "limits: no corner $name"
}

# Split the text into tables of {kind line entries}, the top level first.
# Each entry maps a key to {value line}.
proc outlay::limits::parse_tables {path text} {
    variable fields
    set tables {}
    set kind top
    set head 0
    set entries [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        set line [string trim $line " \t\r"]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # table header
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[\[[ \t]*(corner|spec)[ \t]*\]\][ \t]*(#.*)?$} $line -> next]} {
                fail $where "has an unknown header: '$line'"
            }
            lappend tables [list $kind $head $entries]
            set kind $next
            set head $number
            set entries [dict create]
            continue
        }

        # key = value
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*(.*)$} $line -> key rest]} {
            fail $where "is not key = value: '$line'"
        }
        if {$rest eq "" || [string index $rest 0] eq "#"} {
            fail $where "gives $key no value"
        }
        if {[catch {value $rest 0} parsed options]} {
            if {[dict get $options -errorcode] eq {LIMITS SYNTAX}} {
                fail $where $parsed
            }
            return -options $options $parsed
        }
        if {$parsed eq ""} {
            fail $where "gives $key = '[token $rest 0]', which is not a number,\
                string, boolean, array or inline table"
        }
        lassign $parsed type item next
        set source [string range $rest 0 [expr {$next - 1}]]
        set after [string trimleft [string range $rest $next end] " \t"]
        if {$after ne "" && [string index $after 0] ne "#"} {
            fail $where "has text after the value of $key: '$after'"
        }

        # key and type for this table
        set known [dict get $fields $kind]
        if {![dict exists $known $key]} {
            if {$kind eq "top"} {
                fail $where "has an unknown top-level key $key"
            }
            fail $where "has an unknown key $key in a \[\[$kind\]\]"
        }
        if {[dict exists $entries $key]} {
            fail $where "gives $key a second time"
        }
        set expected [dict get $known $key]
        if {!($type eq $expected || ($expected eq "number" && $type in {integer float}))} {
            set wanted [string map {table "inline table"} $expected]
            fail $where "gives $key = $source, which is not a $wanted"
        }
        dict set entries $key [list $item $number]
    }
    lappend tables [list $kind $head $entries]
    return $tables
}

# Build one corner, with res and cap typ when absent
proc outlay::limits::corner_table {path line entries} {
    variable corner_keys
    set label "\[\[corner\]\]"
    set corner [dict create]
    foreach key $corner_keys {
        if {$key in {res cap} && ![dict exists $entries $key]} {
            dict set corner $key typ
        } else {
            dict set corner $key [required $path $line $entries $label $key]
            if {$key eq "name"} {
                append label " [dict get $corner name]"
            }
        }
    }
    return $corner
}

# Build one spec row from its keys as given, less its name
proc outlay::limits::spec_table {path line name entries} {
    required $path $line $entries "\[\[spec\]\] $name" figure
    if {![dict exists $entries min] && ![dict exists $entries max]} {
        fail $path:$line "\[\[spec\]\] $name has neither min nor max"
    }
    set spec [dict create]
    dict for {key entry} $entries {
        if {$key ne "name"} {
            dict set spec $key [lindex $entry 0]
        }
    }
    if {[dict exists $spec min] && [dict exists $spec max]
            && [dict get $spec min] > [dict get $spec max]} {
        fail $path:[entry_line $entries min] "\[\[spec\]\] $name has min\
            [dict get $spec min] above its max [dict get $spec max]"
    }
    return $spec
}

# Return the value of a key that a table must give
proc outlay::limits::required {path line entries label key} {
    if {![dict exists $entries $key]} {
        fail $path:$line "$label has no $key"
    }
    return [lindex [dict get $entries $key] 0]
}

proc outlay::limits::entry_line {entries key} {
    return [lindex [dict get $entries $key] 1]
}

proc outlay::limits::fail {where message} {
    error "limits: $where $message"
}

proc outlay::limits::syntax {message} {
    error $message {} {LIMITS SYNTAX}
}

# Return {type value next} for the value that starts at index, or an empty
# list when no value starts there
proc outlay::limits::value {text index} {
    set rest [string range $text $index end]
    switch -- [string index $rest 0] {
        "\"" {
            return [parse_string $text $index]
        }
        "\[" {
            return [parse_array $text $index]
        }
        "\{" {
            return [parse_table $text $index]
        }
    }

    # number or boolean, ended by a delimiter
    if {[regexp {^[+-]?(?:0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?} $rest number fraction exponent]} {
        set type [expr {$fraction eq "" && $exponent eq "" ? "integer" : "float"}]
        set item $number
    } elseif {[regexp {^(?:true|false)} $rest number]} {
        set type boolean
        set item [expr {$number eq "true"}]
    } else {
        return {}
    }
    set next [expr {$index + [string length $number]}]
    if {![delimited $text $next]} {
        return {}
    }
    if {$type eq "float" && !(abs(double($item)) < Inf)} {
        syntax "gives $number, which is beyond a double"
    }
    return [list $type $item $next]
}

# Parse a basic string with TOML escapes
proc outlay::limits::parse_string {text index} {
    set rest [string range $text $index end]
    if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest whole body]} {
        syntax "has an unterminated string"
    }
    foreach escape [regexp -all -inline {\\(?:u[0-9A-Fa-f]{4}|U[0-9A-Fa-f]{8}|.)} $body] {
        if {![regexp {^\\([btnfr"\\]|u....|U........)$} $escape]} {
            syntax "has an unknown escape $escape in a string"
        }
    }
    set item [subst -nocommands -novariables $body]
    return [list string $item [expr {$index + [string length $whole]}]]
}

# Parse an array of numbers and strings on one line
proc outlay::limits::parse_array {text index} {
    set items {}
    set index [skip $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\]"} {
        return [list array $items [expr {$index + 1}]]
    }
    while 1 {
        if {[ended $text $index]} {
            syntax "has an unterminated array"
        }
        set parsed [value $text $index]
        if {$parsed eq "" || [lindex $parsed 0] ni {string integer float}} {
            syntax "has an array element that is not a number or string:\
                '[token $text $index]'"
        }
        lassign $parsed type item next
        lappend items $item

        # comma, a trailing one allowed, or the end
        lassign [separator $text $next "\]" array] done index
        if {!$done && [string index $text $index] eq "\]"} {
            set done 1
            incr index
        }
        if {$done} {
            return [list array $items $index]
        }
    }
}

# Parse an inline table whose values are numbers, strings or arrays
proc outlay::limits::parse_table {text index} {
    set entries [dict create]
    set index [skip $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\}"} {
        return [list table $entries [expr {$index + 1}]]
    }
    while 1 {
        if {[ended $text $index]} {
            syntax "has an unterminated inline table"
        }
        set rest [string range $text $index end]
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $rest whole key]} {
            syntax "has an inline table entry that is not key = value: '$rest'"
        }
        set index [expr {$index + [string length $whole]}]
        if {[ended $text $index]} {
            syntax "has an unterminated inline table"
        }
        set parsed [value $text $index]
        if {$parsed eq "" || [lindex $parsed 0] ni {string integer float array}} {
            syntax "gives $key in an inline table a value that is not a number,\
                string or array: '[token $text $index]'"
        }
        lassign $parsed type item next
        if {[dict exists $entries $key]} {
            syntax "gives $key a second time in an inline table"
        }
        dict set entries $key $item

        # comma or the end
        lassign [separator $text $next "\}" "inline table"] done index
        if {$done} {
            return [list table $entries $index]
        }
    }
}

# Step past the separator after an item of an array or inline table.
# Returns {1 index} after the closing bracket, or {0 index} at the next item.
proc outlay::limits::separator {text index closer what} {
    set index [skip $text $index]
    set char [string index $text $index]
    if {$char eq ","} {
        return [list 0 [skip $text [expr {$index + 1}]]]
    }
    if {$char eq $closer} {
        return [list 1 [expr {$index + 1}]]
    }
    if {[ended $text $index]} {
        syntax "has an unterminated $what"
    }
    syntax "has '$char' where a comma or $closer belongs in an $what"
}

proc outlay::limits::skip {text index} {
    while {[string index $text $index] in [list " " \t]} {
        incr index
    }
    return $index
}

# A line ends at its last character or at a comment
proc outlay::limits::ended {text index} {
    return [expr {$index >= [string length $text] || [string index $text $index] eq "#"}]
}

proc outlay::limits::delimited {text index} {
    variable delimiters
    if {$index >= [string length $text]} {
        return 1
    }
    return [expr {[string first [string index $text $index] $delimiters] >= 0}]
}

# Return the text from index up to the next delimiter, for messages
proc outlay::limits::token {text index} {
    variable delimiters
    set end $index
    while {$end < [string length $text]
            && [string first [string index $text $end] $delimiters] < 0} {
        incr end
    }
    if {$end == $index} {
        return [string range $text $index end]
    }
    return [string range $text $index [expr {$end - 1}]]
}
