#!/usr/bin/env tclsh
# rfia extracted stand-in

set rfia_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $rfia_root outlay number.tcl]
source [file join $rfia_root outlay study.tcl]

namespace eval rfia::standin {
    variable root $::rfia_root
    variable source_config signoff/rfia.toml
    variable name rfia_standin

    # Magic's resistance extraction fails on a cell with no MOS, so the
    # array keeps "c"
    variable parasitics {rfia_pair rc rfia_res c}
}

proc rfia::standin::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "standin: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Split a TOML file into {header lines} blocks, with "" as the top keys' header
proc rfia::standin::toml_blocks {text} {
    set blocks {}
    set header ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[\[?[A-Za-z_.]+\]\]?)\s*$} $line -> next]} {
            lappend blocks $header $lines
            set header $next
            set lines {}
        } elseif {[regexp {^\s*\[} $line]} {
            error "standin: cannot read the table header '[string trim $line]'"
        } else {
            lappend lines $line
        }
    }
    lappend blocks $header $lines
    return $blocks
}

# Return the string value of KEY in a block's lines, or "" when absent
proc rfia::standin::toml_string {lines key} {
    set found [lsearch -all -inline -regexp $lines "^\\s*$key\\s*="]
    if {![llength $found]} {
        return ""
    }
    if {[llength $found] > 1 || ![regexp "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"\\s*(#.*)?\$" \
            [lindex $found 0] -> value]} {
        error "standin: cannot read '[string trim [lindex $found 0]]'"
    }
    return $value
}

# Return {drawn undrawn schematic_pattern} of the source configuration
proc rfia::standin::source_cells {blocks} {
    set drawn {}
    set undrawn {}
    set pattern ""
    foreach {header lines} $blocks {
        if {$header eq {[library]}} {
            set found [lsearch -all -inline -regexp $lines {^\s*cells\s*=}]
            if {[llength $found] != 1 || ![regexp {^\s*cells\s*=\s*\[([^\]]*)\]\s*$} \
                    [lindex $found 0] -> list]} {
                error "standin: the \[library\] cells line cannot be read"
            }
            foreach word [split $list ,] {
                if {![regexp {^\s*"([\w.-]+)"\s*$} $word -> cell]} {
                    error "standin: cannot read the cell '[string trim $word]'"
                }
                lappend drawn $cell
            }
            set pattern [toml_string $lines schematic]
        } elseif {$header eq {[[cell]]}} {
            set cell [toml_string $lines name]
            if {$cell eq ""} {
                error "standin: a \[\[cell\]\] has no name"
            }
            if {[toml_string $lines layout] eq "" && $cell ni $drawn} {
                lappend undrawn $cell
            }
        }
    }
    if {![llength $drawn]} {
        error "standin: the configuration has no drawn cell in \[library\]"
    }
    if {![string match "*/{cell}.spice" $pattern]} {
        error "standin: the \[library\] schematic '$pattern' is not FOLDER/{cell}.spice"
    }
    return [list $drawn $undrawn $pattern]
}

# Return the stand-in configuration. The drawn cells' schematics are their
# extracted netlists, so that --schematic simulates those. The extraction
# itself runs with -D drawn set to the real schematics.
proc rfia::standin::config {source_text folder} {
    variable parasitics
    variable name
    variable source_config
    set blocks [toml_blocks $source_text]
    lassign [source_cells $blocks] drawn undrawn pattern
    foreach cell $drawn {
        if {![dict exists $parasitics $cell]} {
            error "standin: no parasitics are set for the drawn cell $cell"
        }
    }

    # Copy the top keys but the name
    set lines [list "# Written by rfia/standin.tcl (make standin) from $source_config; do not edit."]
    foreach line [lindex $blocks 1] {
        if {![regexp {^\s*(#|name\s*=|$)} $line]} {
            lappend lines $line
        }
    }
    lappend lines "name = \"$name\"" "" {[vars]} "drawn = \"$folder/extracted\""

    # Write the drawn cells
    lappend lines "" {[library]} "cells = \[[join [lmap cell $drawn {string cat \" $cell \"}] {, }]\]"
    foreach {header block} $blocks {
        if {$header eq {[library]}} {
            foreach line $block {
                if {![regexp {^\s*(#|cells\s*=|schematic\s*=|$)} $line]} {
                    lappend lines $line
                }
            }
        }
    }
    lappend lines {schematic = "$drawn/{cell}.spice"}
    foreach cell $drawn {
        lappend lines "" {[[cell]]} "name = \"$cell\"" "parasitics = \"[dict get $parasitics $cell]\""
    }

    # Write the other cells, finger by finger
    foreach cell $undrawn {
        lappend lines "" {[[cell]]} "name = \"$cell\"" {layout = ""} \
            "schematic = \"$folder/schematic/$cell.spice\""
    }

    # Copy the benches and any other table, but not the faults, which patch
    # the project itself
    foreach {header block} $blocks {
        if {$header in {"" {[library]} {[[cell]]} {[[fault]]}}} {
            continue
        }
        while {[llength $block] && [string trim [lindex $block end]] eq ""} {
            set block [lrange $block 0 end-1]
        }
        lappend lines "" $header {*}[lsearch -all -inline -not -regexp $block {^\s*#}]
    }
    return [list [join $lines \n]\n $drawn $undrawn $pattern]
}

# Split one instance line into its fingers, or keep a line without m over 1
proc rfia::standin::fingers {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set first [lsearch -glob $words *=*]
    set plain [lrange $words 0 [expr {$first < 0 ? "end" : $first - 1}]]
    set values [expr {$first < 0 ? {} : [lrange $words $first end]}]
    if {[llength $plain] < 3} {
        error "cannot read '$line'"
    }
    set m 1
    set mult ""
    set kept {}
    foreach word $values {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            error "cannot read '$word' in '$line'"
        }
        switch -- [string tolower $key] {
            m {
                if {![outlay::number::whole $value] || $value < 1} {
                    error "m=$value is not a whole number of fingers in '$line'"
                }
                set m $value
            }
            mult {
                if {![outlay::number::whole $value] || $value < 1} {
                    error "mult=$value is not a whole number in '$line'"
                }
                set mult $value
            }
            default {
                lappend kept $word
            }
        }
    }

    # Every finger is one device with its own mismatch draw, so it carries
    # mult=1. A mult that is neither m nor 1 is refused.
    if {$mult ne "" && $mult != $m && $mult != 1} {
        error "mult=$mult with m=$m in '$line'"
    }
    if {$m == 1} {
        return [list [string trim $line]]
    }
    set tail [concat $kept m=1 [expr {$mult eq "" ? "" : "mult=1"}]]
    set lines {}
    for {set finger 1} {$finger <= $m} {incr finger} {
        lappend lines [join [concat ${name}_f$finger [lrange $plain 1 end] $tail]]
    }
    return $lines
}

# Write one cell's schematic finger by finger and return {text devices}
proc rfia::standin::cell_text {text path} {
    set lines {}
    set inside ""
    set names {}
    set devices 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set trimmed [string trim $line]
        set first [string tolower [string index $trimmed 0]]
        if {$trimmed eq "" || $first eq "*"} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> cell]} {
            if {$inside ne ""} {
                error "standin: $where: .subckt $cell inside $inside"
            }
            set inside $cell
            set names {}
            lappend lines $trimmed
        } elseif {[regexp -nocase {^\.ends\M} $trimmed]} {
            if {$inside eq ""} {
                error "standin: $where: .ends with no .subckt"
            }
            set inside ""
            lappend lines $trimmed
        } elseif {$first eq "x" && $inside ne ""} {
            if {[catch {fingers $trimmed} split]} {
                error "standin: $where: $split"
            }
            foreach device $split {
                set device_name [string tolower [lindex $device 0]]
                if {$device_name in $names} {
                    error "standin: $where: [lindex $device 0] is named twice in $inside"
                }
                lappend names $device_name
            }
            incr devices [llength $split]
            lappend lines {*}$split
        } else {
            error "standin: $where: cannot read '$trimmed'"
        }
    }
    if {$inside ne ""} {
        error "standin: $path: .subckt $inside has no .ends"
    }
    return [list [join $lines \n] $devices]
}

# Check a netlist that signoff extracted and return {devices resistors capacitors}
proc rfia::standin::check_extracted {path cell} {
    set text [read_file $path]
    if {![string match "* $cell, extracted by *" [lindex [split $text \n] 0]]} {
        error "standin: $path was not written by signoff extract"
    }
    if {![regexp -line -nocase "^\\.subckt $cell\\s" $text] || ![regexp -line -nocase "^\\.ends" $text]} {
        error "standin: $path holds no .subckt $cell"
    }
    set devices [llength [regexp -all -inline -line {^[Xx]\S*\s.*sky130_fd_pr__} $text]]
    if {!$devices} {
        error "standin: $path holds no device"
    }
    return [list $devices [llength [regexp -all -inline -line {^Rw} $text]] \
        [llength [regexp -all -inline -line {^Cw} $text]]]
}

# Extract the drawn cells against their real schematics
proc rfia::standin::extract {folder cells schematics} {
    set command [list signoff extract $folder/rfia.toml -D drawn=$schematics \
        --to $folder/extracted {*}$cells]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "standin: [join $command] failed:\n$output"
    }
    return $output
}

proc rfia::standin::main {folder} {
    variable root
    variable source_config
    variable parasitics
    cd $root
    set folder [string trimright $folder /]
    if {[file pathtype $folder] ne "relative"} {
        error "standin: give the folder relative to the project's root, as signoff reads it"
    }

    # Write the configuration
    lassign [config [read_file $source_config] $folder] text drawn undrawn pattern
    outlay::study::write $folder/rfia.toml $text
    puts "standin: wrote $folder/rfia.toml ([join $drawn {, }] extracted, [join $undrawn {, }] finger by finger)"

    # Write the undrawn cells finger by finger
    foreach cell $undrawn {
        set path [string map [list "{cell}" $cell] $pattern]
        lassign [cell_text [read_file $path] $path] text devices
        set lines [lsearch -all -inline -not -glob [split $text \n] "\\* Written by *"]
        set text [join [linsert $lines 1 \
            "* Every finger its own device. Written by rfia/standin.tcl (make standin) from $path; do not edit."] \n]
        outlay::study::write $folder/schematic/$cell.spice $text
        puts "standin: $cell, $devices instances from $path"
    }

    # Extract the drawn cells
    file delete -force {*}[lmap cell $drawn {file join $folder extracted $cell.spice}]
    puts "standin: extracting [join [lmap cell $drawn {string cat $cell " (" [dict get $parasitics $cell] ")"}] {, }]"
    extract $folder $drawn [file dirname $pattern]
    foreach cell $drawn {
        lassign [check_extracted $folder/extracted/$cell.spice $cell] devices resistors capacitors
        puts "standin: $cell, $devices devices, $resistors wire resistors, $capacitors capacitors"
    }
    puts "standin: signoff sim $folder/rfia.toml BENCH --schematic runs the stand-in"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: rfia/standin.tcl FOLDER"
        exit 2
    }
    if {[catch {rfia::standin::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
