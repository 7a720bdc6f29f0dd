set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: map.tcl LIBERTY_FOLDER ?PENDING?"
    exit 2
}
set options [list -folder [lindex $argv 0]]
if {[llength $argv] == 2} {
    lappend options -pending [lindex $argv 1]
}
if {[catch {jadel::mapping::run {*}$options} results]} {
    puts "FAIL $results"
    exit 1
}
set failed 0
foreach result $results {
    set files [join [lmap file [dict get $result files] {file tail $file}] ", "]
    switch -- [dict get $result status] {
        ok {puts "ok   [dict get $result name] ($files): longest path [dict get $result detail]"}
        skip {puts "skip [dict get $result name] ($files): [dict get $result detail]"}
        miss {puts "miss [dict get $result name] ($files), listed on the pending list: [dict get $result detail]"}
        fail {
            puts "FAIL [dict get $result name] ($files): [dict get $result detail]"
            set failed 1
        }
    }
}
exit $failed
