set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

if {[llength $argv] != 4} {
    puts stderr "usage: cell_median.tcl LIBRARY_RUN LEFT_OUT_RUN LIBERTY_FOLDER PENDING"
    exit 2
}
lassign $argv library left folder pending
set corner typical
if {[catch {
    jadel::report::cell_gate -corner $corner -library $library -left_out $left -pending $pending \
        -liberty [file join $folder jadel_$corner.lib] \
        -left_liberty [file join $folder left_out jadel_${corner}_left_out.lib]
} result]} {
    puts "FAIL $result"
    exit 1
}
puts [format "%-28s %-9s %8s %8s" cell place median listed]
foreach row [dict get $result rows] {
    lassign $row cell place median listed
    puts [format "%-28s %-9s %7.2f%% %8s" $cell $place $median [expr {$listed eq "" ? "" : "$listed%"}]]
}
foreach problem [dict get $result problems] {
    puts "FAIL $problem"
}
if {[llength [dict get $result problems]]} {
    exit 1
}
puts "ok   every library cell meets the kit median on its own; every left-out cell misses it as listed"
