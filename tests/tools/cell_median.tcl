set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

if {[llength $argv] != 5} {
    puts stderr "usage: cell_median.tcl LIBRARY_RUN LEFT_OUT_RUN EXTERNAL_LOAD_RUN LIBERTY_FOLDER PENDING"
    exit 2
}
lassign $argv library left external folder pending
set corner typical
if {[catch {
    set result [jadel::report::cell_gate -corner $corner -library $library -left_out $left -pending $pending \
        -liberty [file join $folder jadel_$corner.lib] \
        -left_liberty [file join $folder left_out jadel_${corner}_left_out.lib] \
        -external_load $external -external_liberty [file join $folder external_load jadel_${corner}_external_load.lib]]

    # OpenSTA on a one-cell netlist computes the three-state medians a second time.
    set agreement {}
    foreach row [dict get $result rows] {
        lassign $row cell place - - rule
        if {$rule ne "equal external load"} {
            continue
        }
        set file [file join $folder [expr {$place eq "library" ? "" : "left_out"}] $cell.lib]
        set sta [jadel::three_state::sta_kit_medians $corner $cell $file]
        set signoff [jadel::report::table_medians $external $corner $cell]
        lappend agreement $cell $signoff $sta [jadel::report::compare_medians $signoff $sta $cell]
    }
} message]} {
    puts "FAIL $message"
    exit 1
}
puts [format "%-28s %-9s %8s %8s  %s" cell place median listed rule]
foreach row [dict get $result rows] {
    lassign $row cell place median listed rule
    puts [format "%-28s %-9s %7.2f%% %8s  %s" $cell $place $median [expr {$listed eq "" ? "" : "$listed%"}] $rule]
}
set problems [dict get $result problems]
foreach {cell signoff sta mismatches} $agreement {
    puts "\n$cell at equal external load, per table: signoff's run and OpenSTA"
    dict for {key value} $signoff {
        set other [expr {[dict exists $sta $key] ? [format %.2f%% [dict get $sta $key]] : "none"}]
        puts [format "  %-38s %7.2f%% %8s" [join $key { }] $value $other]
    }
    lappend problems {*}$mismatches
}
foreach problem $problems {
    puts "FAIL $problem"
}
if {[llength $problems]} {
    exit 1
}
puts "ok   every library cell meets the kit median on its own; every left-out cell misses it as listed; OpenSTA agrees at equal external load"
