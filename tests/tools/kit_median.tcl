set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

lassign $argv library left out date command
if {[llength $argv] != 5} {
    puts stderr "usage: kit_median.tcl LIBRARY_RUN LEFT_OUT_RUN OUT DATE COMMAND"
    exit 2
}
if {[catch {
    jadel::report::kit_median -library $library -left_out $left -out $out -date $date \
        -command $command -corner typical
} message]} {
    puts stderr $message
    exit 1
}
puts "wrote $message"
