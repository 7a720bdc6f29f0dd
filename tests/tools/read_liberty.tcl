set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

set tool [lindex $argv 0]
set failed 0
foreach file [lrange $argv 1 end] {
    if {[catch {jadel::gate::read_liberty $tool $file} message]} {
        puts "FAIL $message"
        set failed 1
    } else {
        puts "ok   $tool reads [file tail $file]"
    }
}
if {[llength $argv] < 2} {
    puts "FAIL no Liberty file given"
    set failed 1
}
exit $failed
