set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

# Arguments: LIBRARY_RUN_FOLDER LEFT_OUT_RUN_FOLDER OUT_FILE DATE
lassign $argv library left out date
if {[llength $argv] != 4} {
    puts stderr "usage: kit_median.tcl LIBRARY_RUN LEFT_OUT_RUN OUT DATE"
    exit 2
}
if {[catch {
    jadel::report::kit_median -library $library -left_out $left -out $out -date $date \
        -command "signoff run signoff/jadel.toml" -corner typical
} message]} {
    puts stderr $message
    exit 1
}
puts "wrote $message"
