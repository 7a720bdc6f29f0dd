set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

if {[llength $argv] != 1} {
    puts stderr "usage: external_load.tcl LIBERTY_FOLDER"
    exit 2
}
if {[catch {jadel::three_state::external_load_library [lindex $argv 0] typical} file]} {
    puts stderr $file
    exit 1
}
puts $file
