# Device tables and lookup

source [file join [file dirname [info script]] number.tcl]
source [file join [file dirname [info script]] sweep.tcl]

namespace eval outlay::table {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tables
    variable blocks
    variable lookups
    variable sweeps
    array set tables {}
    array set blocks {}
    array set lookups {}
    array set sweeps {}

    # Count of table loads. A second source of this file keeps it, because
    # the loaded tables stay too.
    variable loads
    if {![info exists loads]} {
        set loads 0
    }
    variable log_columns {id_w gds_id thermal_w flicker_w}
    variable block_axes [dict create device {l vsb vds} noise {l vsb}]
    variable suffixes [dict create device tbl noise noise]
}

# Return the folder that holds the tables
proc outlay::table::folder {} {
    global env
    variable root
    if {[info exists env(OUTLAY_TABLES)]} {
        return $env(OUTLAY_TABLES)
    }
    return [file join $root build tables]
}

# Load the table of a set at a corner and temperature; kind is device or noise
proc outlay::table::load {set_name corner temp {kind device}} {
    variable suffixes
    if {![dict exists $suffixes $kind]} {
        error "table: kind $kind is not one of [join [dict keys $suffixes] {, }]"
    }
    set path [file join [folder] $set_name ${corner}_$temp.[dict get $suffixes $kind]]
    if {![file exists $path]} {
        missing $set_name $corner $temp $kind $path
    }
    return [load_file $path]
}

# Explain a table that is not there: a corner, temperature or set that
# make tables never builds, or a table that it has not built yet
proc outlay::table::missing {set_name corner temp kind path} {
    global env
    variable suffixes
    if {$corner ni $outlay::sweep::corners} {
        error "table: corner $corner is not one of [join $outlay::sweep::corners {, }]"
    }
    if {$temp ni $outlay::sweep::temps} {
        error "table: temperature $temp is not one of [join $outlay::sweep::temps {, }]"
    }
    if {[catch {outlay::sweep::parse_set $set_name}]} {
        error "table: $set_name is not a table set (DEVICE_wWIDTH, DEVICE one of\
            [join $outlay::sweep::devices {, }])"
    }
    set target build/tables/$set_name/${corner}_$temp.[dict get $suffixes $kind]
    set where ""
    if {[info exists env(OUTLAY_TABLES)]} {
        set where " under build/tables, while the tables are read from OUTLAY_TABLES"
    }
    error "table: no $kind table for $set_name at corner $corner and $temp C ($path);\
        make $target builds it$where"
}

# Load a table file, check its trailer and header, and index its blocks
proc outlay::table::load_file {path} {
    variable tables
    variable block_axes
    variable loads
    set handle [file normalize $path]
    if {[info exists tables($handle)]} {
        return $handle
    }
    if {[catch {open $path rb} channel]} {
        error "table: cannot read $path"
    }

    # Trailer, then the body up to it, read straight into a byte array of
    # its length, which saves a copy of the whole file. The bytes stay a
    # byte array, which keeps the checksum and the block reads fast.
    chan configure $channel -buffersize 1048576
    seek $channel 0 end
    set size [tell $channel]
    seek $channel [expr {max(0, $size - 200)}]
    set tail [read $channel]
    set cut [string last "\nend " $tail]
    if {$cut < 0 || ![regexp {^end (\d+) crc32 ([0-9a-f]{8})\n?$} \
            [string range $tail [expr {$cut + 1}] end] -> rows crc]} {
        close $channel
        error "table: $path is truncated (it has no end line)"
    }
    seek $channel 0
    set body [read $channel [expr {$size - [string length $tail] + $cut + 1}]]
    close $channel
    if {[format %08x [zlib crc32 $body]] ne $crc} {
        error "table: $path is garbled (its checksum does not match)"
    }

    # Search a copy of the bytes. A search turns what it searches into a
    # string three times the size, so the body that is kept must not be
    # searched. The encoding is one byte a character, so the byte offsets
    # are the character offsets.
    set search [string range $body 0 end]
    set block_mark [encoding convertto iso8859-1 "\nblock "]
    set newline [encoding convertto iso8859-1 \n]
    set first_block [string first $block_mark $search]

    # Header
    set info [dict create path $path rows $rows]
    set axes {}
    set text [encoding convertfrom iso8859-1 [string range $body 0 $first_block]]
    foreach line [split $text \n] {
        if {[regexp {^# outlay (device|noise) table$} $line -> kind]} {
            dict set info kind $kind
        } elseif {[regexp {^# axis (\w+) (.+)$} $line -> axis values]} {
            dict set axes $axis $values
        } elseif {[regexp {^# (kit|model|corner|temp|finger_w|polarity|vds|l_off_grid_from|capacitances) (\S+)$} \
                $line -> key value]} {
            dict set info $key $value
        } elseif {[regexp {^# bin_w (\S+) (\S+)$} $line -> low high]} {
            dict set info bin_w [list $low $high]
        } elseif {[regexp {^# bin_l (.+)$} $line -> edges]} {
            dict set info bin_l $edges
        } elseif {[regexp {^# columns (.+)$} $line -> columns]} {
            dict set info columns $columns
        } elseif {[regexp {^# units (.+)$} $line -> units]} {
            dict set info units $units
        }
    }
    foreach key {kind kit model corner temp finger_w bin_w bin_l l_off_grid_from polarity columns} {
        if {![dict exists $info $key]} {
            error "table: $path has no $key in its header"
        }
    }
    set kind [dict get $info kind]

    # A device table written before the capacitances took their overlap part
    # would give cgd about 200 times low
    if {$kind eq "device" && (![dict exists $info capacitances]
            || [dict get $info capacitances] ne "intrinsic_and_overlap")} {
        error "table: $path holds the intrinsic gate capacitances only; rebuild it with make tables"
    }
    foreach axis [concat [dict get $block_axes $kind] vgs] {
        if {![dict exists $axes $axis]} {
            error "table: $path has no $axis axis"
        }
        set previous ""
        foreach value [dict get $axes $axis] {
            if {![string is double -strict $value] || ($previous ne "" && $value <= $previous)} {
                error "table: the $axis axis of $path is garbled"
            }
            set previous $value
        }
    }
    if {[lindex [dict get $info columns] 0] ne "vgs"} {
        error "table: the first column of $path is not vgs"
    }
    if {[dict exists $info units] && [llength [dict get $info units]] != [llength [dict get $info columns]]} {
        error "table: $path has [llength [dict get $info units]] units for\
            [llength [dict get $info columns]] columns"
    }
    dict set info axes $axes

    # Blocks
    set index {}
    set start $first_block
    set length [string length $body]
    while {$start >= 0} {
        set line_end [string first $newline $search [expr {$start + 1}]]
        set next [string first $block_mark $search $line_end]
        set stop [expr {$next < 0 ? $length - 1 : $next}]
        set header [encoding convertfrom iso8859-1 \
            [string range $body [expr {$start + 1}] [expr {$line_end - 1}]]]
        set key {}
        foreach part [lrange $header 1 end] {
            lappend key [lindex [split $part =] 1]
        }
        dict set index $key [list [expr {$line_end + 1}] $stop]
        set start $next
    }
    unset search
    set expected 1
    foreach axis [dict get $block_axes $kind] {
        set expected [expr {$expected * [llength [dict get $axes $axis]]}]
    }
    if {[dict size $index] != $expected
            || $rows != $expected * [llength [dict get $axes vgs]]} {
        error "table: $path holds [dict size $index] blocks and $rows rows, not $expected blocks"
    }
    dict set info index $index
    dict set info bytes $body
    dict set info serial [incr loads]
    set tables($handle) $info
    return $handle
}

# Return the number of a table's load. Caches key on it rather than on the
# handle, because a table read again under the same path is a new table.
proc outlay::table::identity {handle} {
    variable tables
    return [dict get $tables($handle) serial]
}

# Return a header field of a loaded table
proc outlay::table::field {handle key} {
    variable tables
    return [dict get $tables($handle) $key]
}

# Parse one block into a dict of column lists
proc outlay::table::block {handle key} {
    variable tables
    variable blocks
    set info $tables($handle)
    set cached [dict get $info serial],$key
    if {[info exists blocks($cached)]} {
        return $blocks($cached)
    }
    set path [dict get $info path]
    if {![dict exists $info index $key]} {
        error "table: $path has no block at [join $key {, }]"
    }
    lassign [dict get $info index $key] first last
    set columns [dict get $info columns]
    set width [llength $columns]
    set vgs_axis [dict get $info axes vgs]
    set rows [split [string trim [string range [dict get $info bytes] $first $last]] \n]
    if {[llength $rows] != [llength $vgs_axis]} {
        error "table: $path is garbled in block [join $key {, }]"
    }
    foreach column $columns {
        set data($column) {}
    }
    foreach row $rows vgs $vgs_axis {
        set fields [split $row]
        if {[llength $fields] != $width || [lindex $fields 0] != $vgs} {
            error "table: $path is garbled in block [join $key {, }] at '$row'"
        }
        foreach column $columns field $fields {
            if {![string is double -strict $field]} {
                error "table: $path is garbled in block [join $key {, }] at '$row'"
            }
            lappend data($column) $field
        }
    }
    set blocks($cached) [array get data]
    return $blocks($cached)
}

# Return the stored row at a grid point as a dict
proc outlay::table::row {handle key vgs} {
    set data [block $handle $key]
    set position [lsearch -exact -real [dict get $data vgs] $vgs]
    if {$position < 0} {
        error "table: vgs $vgs is not a grid point of [field $handle path]"
    }
    set result {}
    foreach column [field $handle columns] {
        dict set result $column [lindex [dict get $data $column] $position]
    }
    return $result
}

# Return the grid points around a value with their weights, as {index
# weight} pairs. The weights are those of the parabola through the three
# nearest points, because the body effect bends ID/W between VSB points far
# more than a straight line allows. The kit's L bins meet in value but not in
# slope, so along L the three points stay inside the query's own bin, and a
# bin with only two grid points gives a straight line.
proc outlay::table::bracket {handle axis value {scale linear} {edges {}}} {
    set values [dict get [field $handle axes] $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    set tolerance [expr {1e-9 * max(abs($first), abs($last), 1.0)}]
    if {![string is double -strict $value]} {
        error "table: $axis '$value' is not a number"
    }
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        error "table: $axis $value is outside the table ($first to $last) in [field $handle path]"
    }
    set count [llength $values]
    for {set index 0} {$index < $count} {incr index} {
        if {abs($value - [lindex $values $index]) <= $tolerance} {
            return [list [list $index 1.0]]
        }
        if {$value < [lindex $values $index]} {
            break
        }
    }

    # Bin of the query
    set bottom -Inf
    set top Inf
    foreach edge $edges {
        if {$edge <= $value} {
            set bottom $edge
        } elseif {$top == Inf} {
            set top $edge
        }
    }

    # Nearer neighbour inside the bin as the third point
    set low [expr {$index - 1}]
    set chosen [list $low $index]
    set candidates {}
    foreach neighbour [list [expr {$low - 1}] [expr {$index + 1}]] {
        if {$neighbour >= 0 && $neighbour < $count} {
            set node [lindex $values $neighbour]
            if {$node >= $bottom - $tolerance && $node <= $top + $tolerance} {
                lappend candidates [list $neighbour \
                    [expr {abs([coordinate $node $scale] - [coordinate $value $scale])}]]
            }
        }
    }
    if {[llength $candidates] > 0} {
        lappend chosen [lindex [lsort -real -index 1 $candidates] 0 0]
    }
    set x [coordinate $value $scale]
    set pairs {}
    foreach node $chosen {
        set weight 1.0
        set here [coordinate [lindex $values $node] $scale]
        foreach other $chosen {
            if {$other != $node} {
                set there [coordinate [lindex $values $other] $scale]
                set weight [expr {$weight * ($x - $there) / ($here - $there)}]
            }
        }
        lappend pairs [list $node $weight]
    }
    return $pairs
}

proc outlay::table::coordinate {value scale} {
    return [expr {$scale eq "log" ? log(double($value)) : double($value)}]
}

# Return the position index + fraction of a value along the gate axis
proc outlay::table::gate_position {handle value} {
    set values [dict get [field $handle axes] vgs]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {![string is double -strict $value]} {
        error "table: vgs '$value' is not a number"
    }
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "table: vgs $value is outside the table ($first to $last) in [field $handle path]"
    }
    set count [llength $values]
    for {set index 1} {$index < $count} {incr index} {
        set point [lindex $values $index]
        if {$value < $point - 1e-9} {
            set low [lindex $values [expr {$index - 1}]]
            return [list [expr {$index - 1}] [expr {double($value - $low) / ($point - $low)}]]
        }
    }
    return [list [expr {$count - 1}] 0.0]
}

# Interpolate every column of a block at position index + fraction
proc outlay::table::at_position {handle data index fraction} {
    variable log_columns
    set result {}
    foreach column [field $handle columns] {
        set values [dict get $data $column]
        set low [lindex $values $index]
        if {$fraction == 0.0} {
            dict set result $column $low
            continue
        }
        set high [lindex $values [expr {$index + 1}]]
        if {$column in $log_columns && $low > 0 && $high > 0} {
            dict set result $column [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
        } else {
            dict set result $column [expr {$low + $fraction * ($high - $low)}]
        }
    }
    return $result
}

# Find a target along one block's gate sweep. The search runs down from
# the strong-inversion end and takes the first crossing. In weak inversion
# gm/ID is nearly flat and can rise again (pfet_01v8 at -40 degC), so a
# gm/ID met twice is taken at the higher current. A lookup between grid
# points searches up to 27 blocks, and the steps of a diode or a mirror
# search the same blocks for the same target, so each result is kept by the
# table's load, the block, the quantity and the target.
proc outlay::table::along_vgs {handle key by target} {
    variable tables
    variable sweeps
    set cached [list [dict get $tables($handle) serial] $key $by $target]
    if {[info exists sweeps($cached)]} {
        return $sweeps($cached)
    }
    set sweeps($cached) [gate_search $handle $key $by $target]
}

# Find a target along one block's gate sweep without the cache
proc outlay::table::gate_search {handle key by target} {
    set data [block $handle $key]
    if {$by eq "vgs"} {
        lassign [gate_position $handle $target] index fraction
        return [at_position $handle $data $index $fraction]
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "table: $by '$target' is not a positive number"
    }

    set values [dict get $data $by]
    set count [llength $values]
    if {$target == [lindex $values end]} {
        return [at_position $handle $data [expr {$count - 1}] 0.0]
    }
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        set here [lindex $values $index]
        set next [lindex $values [expr {$index + 1}]]
        if {$by eq "gm_id" && $here >= $target && $target >= $next} {
            set fraction [expr {$here == $next ? 0.0 : double($here - $target) / ($here - $next)}]
            return [at_position $handle $data $index $fraction]
        }
        if {$by eq "id_w" && $here <= $target && $target <= $next} {
            set fraction [expr {$here == $next ? 0.0
                : log(double($target) / $here) / log(double($next) / $here)}]
            return [at_position $handle $data $index $fraction]
        }
    }
    error "table: $by $target is outside the table ([format %.4g [tcl::mathfunc::min {*}$values]]\
        to [format %.4g [tcl::mathfunc::max {*}$values]]) at [join $key {, }] of [field $handle path]"
}

# Look up a table. Options: -l, -vsb and, in a device table, -vds give the
# block; exactly one of -gm_id, -id_w or -vgs gives the point along the gate
# sweep. Returns a dict of every column, interpolated along each axis.
# Each result is kept under the table's load and the options exactly as
# written, so a repeated lookup is not interpolated again. A lookup that
# fails is not kept.
proc outlay::table::lookup {handle args} {
    variable tables
    variable lookups
    set key [list [dict get $tables($handle) serial] {*}$args]
    if {[info exists lookups($key)]} {
        return $lookups($key)
    }
    set lookups($key) [interpolate $handle {*}$args]
}

# Look up a table without the cache
proc outlay::table::interpolate {handle args} {
    variable block_axes
    variable log_columns
    set kind [field $handle kind]
    set axes [dict get $block_axes $kind]
    set by ""
    if {[llength $args] % 2} {
        error "table: options come in pairs, not '$args'"
    }
    foreach {option value} $args {
        set name [string range $option 1 end]
        if {($name in $axes || $name in {gm_id id_w vgs}) && ![outlay::number::decimal $value]} {
            error "table: $option '$value' is not a decimal number"
        }
        if {$name in $axes} {
            set query($name) $value
        } elseif {$name in {gm_id id_w vgs}} {
            if {$by ne ""} {
                error "table: give only one of -gm_id, -id_w and -vgs"
            }
            set by $name
            set target $value
        } else {
            error "table: unknown option $option (use -[join $axes { -}] and -gm_id, -id_w or -vgs)"
        }
    }
    if {$by eq ""} {
        error "table: give one of -gm_id, -id_w and -vgs"
    }
    set corners {{{} 1.0}}
    foreach axis $axes {
        if {![info exists query($axis)]} {
            error "table: no -$axis given"
        }
        if {$axis eq "l"} {
            set pairs [bracket $handle l $query(l) log [field $handle bin_l]]
            set lowest [field $handle l_off_grid_from]
            if {[llength $pairs] > 1 && $query(l) < $lowest} {
                set grid [lmap value [dict get [field $handle axes] l] {
                    expr {$value <= $lowest ? $value : [continue]}
                }]
                error "table: l $query(l) lies between grid points below $lowest um, where the\
                    kit's model is not smooth in L; take one of [join $grid {, }] um"
            }
        } else {
            set pairs [bracket $handle $axis $query($axis)]
        }
        set values [dict get [field $handle axes] $axis]
        set grown {}
        foreach corner $corners {
            lassign $corner key weight
            foreach pair $pairs {
                lassign $pair index part
                lappend grown [list [concat $key [list [lindex $values $index]]] \
                    [expr {$weight * $part}]]
            }
        }
        set corners $grown
    }

    if {[llength $corners] == 1} {
        return [along_vgs $handle [lindex $corners 0 0] $by $target]
    }
    # Combine the corner points; a log column with a value of zero or less
    # anywhere is combined linearly
    set points {}
    foreach corner $corners {
        lassign $corner key weight
        lappend points [list [along_vgs $handle $key $by $target] $weight]
    }
    set result {}
    foreach column [field $handle columns] {
        set geometric [expr {$column in $log_columns}]
        foreach pair $points {
            if {[dict get [lindex $pair 0] $column] <= 0} {
                set geometric 0
            }
        }
        set sum 0.0
        foreach pair $points {
            lassign $pair point weight
            set value [dict get $point $column]
            set sum [expr {$sum + $weight * ($geometric ? log($value) : $value)}]
        }
        dict set result $column [expr {$geometric ? exp($sum) : $sum}]
    }
    return $result
}

# Return a lookup point as {name value unit} lists: every column with the
# unit that the table's header gives it, then gm/W, gm/gds,
# fT = gm/(2 pi cgg) and V* = 2 ID/gm wherever the table holds their columns
proc outlay::table::quantities {handle point} {
    set path [field $handle path]
    if {[catch {field $handle units} units]} {
        error "table: $path has no units in its header"
    }
    set columns [field $handle columns]
    set result {}
    foreach column $columns unit $units {
        lappend result [list $column [dict get $point $column] $unit]
    }
    foreach {name unit needs formula} {
        gm_w   S/um {gm_id id_w}       {$gm_id * $id_w}
        gm_gds 1    {gm_id gds_id}     {$gm_id / $gds_id}
        ft     Hz   {gm_id id_w cgg_w} {$gm_id * $id_w / (2 * acos(-1) * $cgg_w)}
        vstar  V    {gm_id}            {2.0 / $gm_id}
    } {
        set held 1
        foreach column $needs {
            if {$column ni $columns} {
                set held 0
            }
        }
        if {!$held} {
            continue
        }
        foreach column $needs {
            set $column [dict get $point $column]
            if {![string is double -strict [set $column]] || [set $column] <= 0} {
                error "table: $name needs $column above zero, not '[set $column]', in $path"
            }
        }
        lappend result [list $name [expr $formula] $unit]
    }
    return $result
}

# Scale a device-table point to a device of fingers x finger_w. A finger
# width outside the W bin of the swept width is refused, because the kit's
# model changes between bins.
proc outlay::table::device {handle point finger_w fingers} {
    lassign [field $handle bin_w] low high
    set swept [field $handle finger_w]
    if {![string is double -strict $finger_w] || $finger_w < $low || $finger_w >= $high} {
        error "table: a finger of $finger_w um is outside the W bin ($low to $high um)\
            of [field $handle path], swept at $swept um"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "table: $fingers is not a finger count"
    }
    set width [expr {$finger_w * $fingers}]
    set id [expr {[dict get $point id_w] * $width}]
    return [dict create width $width id $id \
        gm [expr {[dict get $point gm_id] * $id}] \
        gds [expr {[dict get $point gds_id] * $id}] \
        gmb [expr {[dict get $point gmb_id] * $id}] \
        cgg [expr {[dict get $point cgg_w] * $width}] \
        cgs [expr {[dict get $point cgs_w] * $width}] \
        cgd [expr {[dict get $point cgd_w] * $width}] \
        vgs [dict get $point vgs] vth [dict get $point vth]]
}

# Return the gate-referred noise power in V^2 of a device of total width
# width (um) from a noise-table point, integrated from f_low to f_high
proc outlay::table::gate_noise {point width f_low f_high} {
    set thermal [expr {[dict get $point thermal_w] / $width * ($f_high - $f_low)}]
    set exponent [dict get $point exponent]
    if {abs($exponent - 1.0) < 1e-6} {
        set band [expr {log($f_high / $f_low)}]
    } else {
        set band [expr {(pow($f_high, 1.0 - $exponent) - pow($f_low, 1.0 - $exponent))
            / (1.0 - $exponent)}]
    }
    return [expr {$thermal + [dict get $point flicker_w] / $width * $band}]
}
