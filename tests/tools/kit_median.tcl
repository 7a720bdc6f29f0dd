set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

if {[llength $argv] != 7} {
    puts stderr "usage: kit_median.tcl LIBRARY_RUN LEFT_OUT_RUN EXTERNAL_LOAD_RUN LIBERTY_FOLDER OUT DATE COMMAND"
    exit 2
}
lassign $argv library left external folder out date command
if {[catch {
    jadel::report::kit_median -library $library -left_out $left -external_load $external -folder $folder \
        -out $out -date $date -command $command -corner typical
} message]} {
    puts stderr $message
    exit 1
}
puts "wrote $message"
