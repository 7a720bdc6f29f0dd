set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

set file [lindex $argv 0]
if {[catch {jadel::read_file $file} text]} {
    puts "FAIL $text"
    exit 1
}
puts "-- $file"
puts -nonewline $text
if {[catch {jadel::gate::pending $file} message]} {
    puts "FAIL $message"
    exit 1
}
puts "-- [llength $message] pending rows, none an accuracy gate without a tool: reason"
