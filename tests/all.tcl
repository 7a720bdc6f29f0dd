set here [file dirname [file normalize [info script]]]

# The front end started by the tests writes under build/test too; set before
# tcltest loads, which would report it as a changed environment.
set env(JADEL_BUILD) [file join [file dirname $here] build test front_end]
package require tcltest
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# Count over every file; cleanupTests must not reset the totals between files.
set ::tcltest::testSingleFile false
set files [lsort [glob -directory $here *.test]]
foreach name [tcltest::getMatchingFiles] {
    puts "== [file tail $name]"
    if {[catch {uplevel #0 [list source $name]} message]} {
        puts "ERROR sourcing [file tail $name]: $message"
        incr ::tcltest::numTests(Failed)
        incr ::tcltest::numTests(Total)
    }
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
if {[llength $::tcltest::failFiles]} {
    puts "files with failures: [join [lsort -unique $::tcltest::failFiles] {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
