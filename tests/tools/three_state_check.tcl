set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: three_state_check.tcl LIBERTY CELLS ?JOBS?"
    exit 2
}
lassign $argv liberty cells jobs
if {[catch {jadel::three_state::check -liberty $liberty -cells $cells -corner typical -jobs $jobs} message]} {
    puts "FAIL $message"
    exit 1
}
puts "ok   $message"
