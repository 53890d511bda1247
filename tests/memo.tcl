# Cache tests

source rfia/sizing.tcl

set memo_scratch [file join $scratch memo]
file mkdir $memo_scratch
set memo_point [dict create process tt res typ cap typ temp 27 vdd 1.8]

# Return a folder that holds one table set, its tt_27 device table a link
# to another file of the set
proc memo_tables {name target} {
    global memo_scratch
    set folder [file join $memo_scratch $name]
    file delete -force $folder
    file mkdir [file join $folder nfet_01v8_w4]
    file link -symbolic [file join $folder nfet_01v8_w4 tt_27.tbl] \
        [file normalize [file join [outlay::table::folder] nfet_01v8_w4 $target]]
    return $folder
}

# Empty every cache of the tables, the sizer and the network
proc memo_forget {} {
    foreach name {outlay::table::lookups outlay::table::sweeps outlay::sizer::points
            rfia::sizing::cores outlay::network::ladders outlay::network::layouts} {
        array unset $name
    }
}

# Return the error of a script, or "no error"
proc memo_error {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Solve a network by full elimination, every entry updated, as the model
# did before it skipped zero entries
proc memo_dense_solve {elements frequency driven} {
    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [outlay::network::layout $elements $driven] index size
    for {set row 0} {$row < $size} {incr row} {
        set rhs_re($row) 0.0
        set rhs_im($row) 0.0
        for {set column 0} {$column < $size} {incr column} {
            set m_re($row,$column) 0.0
            set m_im($row,$column) 0.0
        }
    }
    foreach element $elements {
        switch -- [lindex $element 0] {
            g {
                lassign $element kind a b value
                set y [list $value 0.0]
                set stamps [list $a $a $y $b $b $y $a $b [list [expr {-$value}] 0.0] \
                    $b $a [list [expr {-$value}] 0.0]]
            }
            c {
                lassign $element kind a b value
                set susceptance [expr {$omega * $value}]
                set y [list 0.0 $susceptance]
                set stamps [list $a $a $y $b $b $y $a $b [list 0.0 [expr {-$susceptance}]] \
                    $b $a [list 0.0 [expr {-$susceptance}]]]
            }
            G {
                lassign $element kind p n cp cn value
                set stamps [list $p $cp [list $value 0.0] $p $cn [list [expr {-$value}] 0.0] \
                    $n $cp [list [expr {-$value}] 0.0] $n $cn [list $value 0.0]]
            }
            ladder {
                lassign $element kind a b ohm farad count parallel
                lassign [outlay::network::ladder_chain $ohm $farad $count $parallel $omega] y11 y12 y21 y22
                set stamps [list $a $a $y11 $a $b $y12 $b $a $y21 $b $b $y22]
            }
        }
        foreach {row_node column_node y} $stamps {
            if {![dict exists $index $row_node] || $column_node eq "0"} {
                continue
            }
            set row [dict get $index $row_node]
            lassign $y y_re y_im
            if {[dict exists $driven $column_node]} {
                lassign [dict get $driven $column_node] v_re v_im
                set rhs_re($row) [expr {$rhs_re($row) - ($y_re * $v_re - $y_im * $v_im)}]
                set rhs_im($row) [expr {$rhs_im($row) - ($y_re * $v_im + $y_im * $v_re)}]
            } else {
                set column [dict get $index $column_node]
                set m_re($row,$column) [expr {$m_re($row,$column) + $y_re}]
                set m_im($row,$column) [expr {$m_im($row,$column) + $y_im}]
            }
        }
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set best [expr {hypot($m_re($k,$k), $m_im($k,$k))}]
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            if {hypot($m_re($row,$k), $m_im($row,$k)) > $best} {
                set best [expr {hypot($m_re($row,$k), $m_im($row,$k))}]
                set pivot $row
            }
        }
        for {set column $k} {$column < $size} {incr column} {
            foreach name {m_re m_im} {
                set swap [set ${name}($k,$column)]
                set ${name}($k,$column) [set ${name}($pivot,$column)]
                set ${name}($pivot,$column) $swap
            }
        }
        foreach name {rhs_re rhs_im} {
            set swap [set ${name}($k)]
            set ${name}($k) [set ${name}($pivot)]
            set ${name}($pivot) $swap
        }
        set p_re $m_re($k,$k)
        set p_im $m_im($k,$k)
        set den [expr {$p_re * $p_re + $p_im * $p_im}]
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set a_re $m_re($row,$k)
            set a_im $m_im($row,$k)
            if {$a_re == 0 && $a_im == 0} {
                continue
            }
            set f_re [expr {($a_re * $p_re + $a_im * $p_im) / $den}]
            set f_im [expr {($a_im * $p_re - $a_re * $p_im) / $den}]
            for {set column $k} {$column < $size} {incr column} {
                set b_re $m_re($k,$column)
                set b_im $m_im($k,$column)
                set m_re($row,$column) [expr {$m_re($row,$column) - ($f_re * $b_re - $f_im * $b_im)}]
                set m_im($row,$column) [expr {$m_im($row,$column) - ($f_re * $b_im + $f_im * $b_re)}]
            }
            set rhs_re($row) [expr {$rhs_re($row) - ($f_re * $rhs_re($k) - $f_im * $rhs_im($k))}]
            set rhs_im($row) [expr {$rhs_im($row) - ($f_re * $rhs_im($k) + $f_im * $rhs_re($k))}]
        }
    }
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set s_re $rhs_re($row)
        set s_im $rhs_im($row)
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set s_re [expr {$s_re - ($m_re($row,$column) * $x_re($column) - $m_im($row,$column) * $x_im($column))}]
            set s_im [expr {$s_im - ($m_re($row,$column) * $x_im($column) + $m_im($row,$column) * $x_re($column))}]
        }
        set p_re $m_re($row,$row)
        set p_im $m_im($row,$row)
        set den [expr {$p_re * $p_re + $p_im * $p_im}]
        set x_re($row) [expr {($s_re * $p_re + $s_im * $p_im) / $den}]
        set x_im($row) [expr {($s_im * $p_re - $s_re * $p_im) / $den}]
    }
    set result $driven
    dict set result 0 {0.0 0.0}
    dict for {node row} $index {
        dict set result $node [list $x_re($row) $x_im($row)]
    }
    return $result
}

# Table lookups
set memo_handle [outlay::table::load nfet_01v8_w4 tt 27]
set memo_first {-l 1.3 -vsb 0.15 -vds 0.75 -gm_id 14.5}
set memo_second {-l 2.6 -vsb 0.05 -vds 1.1 -id_w 2e-7}

test memo-lookup-fresh "a kept lookup is the interpolation done afresh" -body {
    set kept [outlay::table::lookup $memo_handle {*}$memo_first]
    set again [outlay::table::lookup $memo_handle {*}$memo_first]
    memo_forget
    list [expr {$kept eq [outlay::table::interpolate $memo_handle {*}$memo_first]}] [expr {$again eq $kept}]
} -result {1 1}

test memo-sweep-orders "two searches of one block give their own results in either order" -body {
    set key {2 0 0.9}
    set searches {{id_w 2e-7} {gm_id 14.5}}
    set fresh [lmap search $searches {outlay::table::gate_search $memo_handle $key {*}$search}]
    set results {}
    foreach order [list $searches [lreverse $searches]] reference [list $fresh [lreverse $fresh]] {
        memo_forget
        foreach search $order expected $reference {
            lappend results [expr {[outlay::table::along_vgs $memo_handle $key {*}$search] eq $expected}]
        }
    }
    lappend results [expr {[lindex $fresh 0] ne [lindex $fresh 1]}]
} -result {1 1 1 1 1}

test memo-lookup-orders "two lookups give their own results in either order" -body {
    memo_forget
    set first [outlay::table::interpolate $memo_handle {*}$memo_first]
    memo_forget
    set second [outlay::table::interpolate $memo_handle {*}$memo_second]
    set results {}
    foreach order [list [list $memo_first $memo_second] [list $memo_second $memo_first]] {
        memo_forget
        foreach options $order {
            set memo_found([lindex $options 1]) [outlay::table::lookup $memo_handle {*}$options]
        }
        lappend results [expr {$memo_found(1.3) eq $first}] [expr {$memo_found(2.6) eq $second}]
    }
    lappend results [expr {$first ne $second}]
} -result {1 1 1 1 1}

test memo-lookup-other-file "a table from another folder is not served from the first one's entries" -body {
    set folder [memo_tables other tt_125.tbl]
    set cold [outlay::table::lookup $memo_handle {*}$memo_first]
    set hot [with_tables $folder {
        set handle [outlay::table::load nfet_01v8_w4 tt 27]
        list $handle [outlay::table::lookup $handle {*}$memo_first]
    }]
    set reference [outlay::table::interpolate [outlay::table::load_file \
        [file join [outlay::table::folder] nfet_01v8_w4 tt_125.tbl]] {*}$memo_first]
    list [expr {[lindex $hot 0] ne $memo_handle}] [expr {[lindex $hot 1] eq $reference}] \
        [expr {[lindex $hot 1] ne $cold}]
} -result {1 1 1}

test memo-lookup-reloaded "a table read again under the same path is a new table" -body {
    set folder [memo_tables reloaded tt_27.tbl]
    set path [file join $folder nfet_01v8_w4 tt_27.tbl]
    set before [with_tables $folder {
        set handle [outlay::table::load nfet_01v8_w4 tt 27]
        list $handle [outlay::table::identity $handle] [outlay::table::lookup $handle {*}$memo_first]
    }]

    # Point the same path at the 125 degC table and forget the loaded one
    file delete $path
    file link -symbolic $path [file normalize [file join [outlay::table::folder] nfet_01v8_w4 tt_125.tbl]]
    unset outlay::table::tables([lindex $before 0])
    set after [with_tables $folder {
        set handle [outlay::table::load nfet_01v8_w4 tt 27]
        list $handle [outlay::table::identity $handle] [outlay::table::lookup $handle {*}$memo_first]
    }]
    set reference [outlay::table::interpolate [outlay::table::load_file \
        [file join [outlay::table::folder] nfet_01v8_w4 tt_125.tbl]] {*}$memo_first]
    list [expr {[lindex $after 0] eq [lindex $before 0]}] [expr {[lindex $after 1] != [lindex $before 1]}] \
        [expr {[lindex $after 2] eq $reference}] [expr {[lindex $after 2] ne [lindex $before 2]}]
} -result {1 1 1 1}

test memo-lookup-garbled "a garbled or outside value fails on every call and is not kept" -body {
    set count [array size outlay::table::lookups]
    set results {}
    foreach options {{-l 1 -vsb 0 -vds 0.9 -vgs 0.9x} {-l 1 -vsb 0 -vds 0.9 -id_w 1}} {
        lappend results [memo_error {outlay::table::lookup $memo_handle {*}$options}] \
            [memo_error {outlay::table::lookup $memo_handle {*}$options}]
    }
    lappend results [expr {[array size outlay::table::lookups] == $count}]
} -match glob -result {{table: -vgs '0.9x' is not a decimal number} {table: -vgs '0.9x' is not a decimal number} {table: id_w 1 is outside the table*} {table: id_w 1 is outside the table*} 1}

# Device points
set memo_device [dict create set nfet_01v8_w4 l 2 fingers 8]

test memo-device-fresh "kept device points are those found afresh, in either order" -body {
    set calls {
        {at_id tt 27 2e-6 0.9 0}
        {at_vgs tt 27 0.62 0.7 0.1}
        {diode tt 27 1.5e-6 0}
    }
    set fresh {}
    foreach call $calls {
        memo_forget
        set arguments [lassign $call name]
        lappend fresh [outlay::sizer::$name $memo_device {*}$arguments]
    }
    set results {}
    foreach order [list $calls [lreverse $calls]] reference [list $fresh [lreverse $fresh]] {
        memo_forget
        foreach call $order expected $reference {
            set arguments [lassign $call name]
            lappend results [expr {[outlay::sizer::$name $memo_device {*}$arguments] eq $expected}]
        }
    }
    lappend results [expr {[lindex $fresh 0] ne [lindex $fresh 2]}]
} -result {1 1 1 1 1 1 1}

test memo-device-other-file "a device point under other tables is found in those tables" -body {
    set folder [memo_tables device tt_125.tbl]
    set cold [outlay::sizer::at_id $memo_device tt 27 2e-6 0.9 0]
    set hot [with_tables $folder {outlay::sizer::at_id $memo_device tt 27 2e-6 0.9 0}]
    memo_forget
    set reference [outlay::sizer::at_id $memo_device tt 125 2e-6 0.9 0]
    list [expr {$hot eq $reference}] [expr {$hot ne $cold}]
} -result {1 1}

test memo-device-garbled "a garbled current fails on every call" -body {
    list [memo_error {outlay::sizer::at_id $memo_device tt 27 2e-6x 0.9 0}] \
        [memo_error {outlay::sizer::at_id $memo_device tt 27 2e-6x 0.9 0}]
} -match glob -result {{can't use non-numeric string*} {can't use non-numeric string*}}

# Bias cores
test memo-core-fresh "a kept bias core is the one solved afresh, and another resistance has its own" -body {
    set devices [rfia::sizing::devices $sizes]
    set low [dict get [rfia::sizing::resistances $sizes $memo_point] bias]
    set high [expr {1.1 * $low}]
    set low_core [rfia::sizing::bias_core $devices $low $memo_point]
    set high_core [rfia::sizing::bias_core $devices $high $memo_point]
    memo_forget
    set high_fresh [rfia::sizing::bias_core $devices $high $memo_point]
    set low_fresh [rfia::sizing::bias_core $devices $low $memo_point]
    list [expr {$low_core eq $low_fresh}] [expr {$high_core eq $high_fresh}] [expr {$low_core ne $high_core}]
} -result {1 1 1}

# Network
test memo-network-bits "the sparse elimination and the kept ladders give the bits of a full elimination" -body {
    set solution [rfia::sizing::solve_point $sizes [rfia::sizing::devices $sizes] $memo_point]
    set drives {
        none {ina {0.5 0.0} inb {-0.5 0.0}}
        dm {ina {0.0 0.0} inb {0.0 0.0} ga {0.5 0.0} gb {-0.5 0.0}}
        cm {ina {0.0 0.0} inb {0.0 0.0} lg {1.0 0.0}}
    }
    set differ 0
    set count 0
    foreach {break driven} $drives {
        set elements [rfia::network::elements $sizes $solution -break $break]
        foreach frequency {0.1 10 1e3 5e4 1e5 1.7e6 1e9} {
            incr count
            if {[outlay::network::solve $elements $frequency $driven]
                    ne [memo_dense_solve $elements $frequency $driven]} {
                incr differ
            }
        }
    }
    list $count $differ
} -result {21 0}

test memo-ladder-orders "two ladders give their own admittances in either order" -body {
    set first {1e5 2e-14 10 1 6.3e5}
    set second {2e5 2e-14 2 2 6.3e5}
    set results {}
    foreach order [list [list $first $second] [list $second $first]] {
        memo_forget
        foreach arguments $order {
            lappend results [expr {[outlay::network::ladder_y {*}$arguments]
                eq [outlay::network::ladder_chain {*}$arguments]}]
        }
    }
    lappend results [expr {[outlay::network::ladder_y {*}$first] ne [outlay::network::ladder_y {*}$second]}]
} -result {1 1 1 1 1}

test memo-network-drive "the same network under another drive is solved with that drive" -body {
    set elements [list {g a 0 1e-3} {g a b 1e-3} {c b 0 1e-9}]
    set one [outlay::network::solve $elements 1e3 {b {1.0 0.0}}]
    set two [outlay::network::solve $elements 1e3 {b {2.0 0.0}}]
    list [dict get $one a] [dict get $two a]
} -result {{0.5 0.0} {1.0 0.0}}

test memo-network-garbled "an unknown element fails on every call" -body {
    list [memo_error {outlay::network::solve {{r a 0 1}} 1e3 {}}] \
        [memo_error {outlay::network::solve {{r a 0 1}} 1e3 {}}]
} -result {{network: unknown element 'r a 0 1'} {network: unknown element 'r a 0 1'}}
