#!/usr/bin/env tclsh
# Gain network values

source [file join [file dirname [info script]] .. .. outlay sizefile.tcl]
source [file join [file dirname [info script]] .. .. outlay bench.tcl]
set lib [outlay::bench::kit_lib]
lassign [outlay::bench::netlist_arguments res_values build/probe/res_values] netlist folder
set sizes [outlay::sizefile::read [file join $outlay::bench::root rfia sizes.tcl]]

# Hand value of one unit: sheet resistance over the effective width, plus heads
proc hand_unit {sheet} {
    global sizes
    set w [dict get $sizes res.w]
    set l [dict get $sizes res.l]
    set weff [expr {$w - 0.056}]
    set body [expr {$sheet * ($l - 0.0592) / $weff}]
    set head [expr {188.2 / ($weff + 1.41)}]
    return [expr {$body + 2 * $head}]
}

set r1_units [expr {double([dict get $sizes res.r1_series]) / [dict get $sizes res.r1_parallel]}]
set r2p_units [dict get $sizes res.r2_series_p]
set r2n_units [dict get $sizes res.r2_series_n]
puts "# Written by rfia/benches/res_values.tcl on [lindex $argv 0]; kOhm at 27 degC"
puts [format "%-5s %9s %9s %9s %9s %9s %9s" corner r1p r2p r1n r2n unit hand]

# Run each resistance corner
foreach {corner sheet} {tt 2000 hh 2300 ll 1700} {
    set run $folder/$corner
    file mkdir $run
    set handle [open $run/values.sp w]
    puts $handle [join [list "gain network values $corner" ".lib $lib $corner" \
        ".include $netlist" ".temp 27" \
        "xdut ap an sp sn op on 0 rfia_res" \
        "vap ap 0 0.1" "vsp sp 0 0" "vop op 0 0.1" \
        "van an 0 0.1" "vsn sn 0 0" "von on 0 0.1" \
        ".control" "set num_threads=1" "op" \
        "print 0.1/abs(i(vap)) 0.1/abs(i(vop)) 0.1/abs(i(van)) 0.1/abs(i(von))" \
        ".endc" ".end"] \n]
    close $handle
    set output [exec ngspice -b $run/values.sp 2>@1]
    set values {}
    foreach source {vap vop van von} {
        if {![regexp -line "0\\.1/abs\\(i\\($source\\)\\) = (\\S+)" $output -> value]} {
            puts stderr "res_values: $run gave no value through $source"
            exit 1
        }
        lappend values [expr {$value / 1e3}]
    }
    lassign $values r1p r2p r1n r2n
    set unit [expr {($r1p / $r1_units + $r1n / $r1_units + $r2p / $r2p_units + $r2n / $r2n_units) / 4}]
    puts [format "%-5s %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f" $corner $r1p $r2p $r1n $r2n \
        $unit [expr {[hand_unit $sheet] / 1e3}]]
}
