package require tcltest
namespace import -force ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $tests_dir] tcl]]
package require jadel

# Tests write under build/test so that they never touch the main job's results,
# and the front end they start does the same, so a library build's lock on build/
# never stops them.
set jadel::build [file join [file dirname $tests_dir] build test]
if {![info exists env(JADEL_BUILD)]} {
    set env(JADEL_BUILD) [file join $jadel::build front_end]
}
set jadel::verbose 0

# A shared machine can hold the tests' ngspice runs to fewer processes than cores.
if {[info exists env(JADEL_JOBS)] && $env(JADEL_JOBS) ne ""} {
    set jadel::spice::jobs_default $env(JADEL_JOBS)
}

proc fixture {args} {
    return [file join $::tests_dir fixtures {*}$args]
}

# The message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# The committed library, with a fixture ebufn_4 of made-up tables while the
# library leaves ebufn_4 out
proc committed_libraries {} {
    set library [file join [file dirname $::tests_dir] liberty typical jadel_typical.lib]
    if {"sky130_fd_sc_hd__ebufn_4" in [jadel::report::liberty_cells $library]} {
        return [list $library]
    }
    source [fixture liberty cells.tcl]
    set model [liberty_fixture::ebufn]
    dict set model name sky130_fd_sc_hd__ebufn_4
    set file [jadel::liberty::write [file join [scratch committed_ebufn] ebufn_4.lib] jadel_test_ebufn_4 typical [list $model]]
    return [list $library $file]
}

proc scratch {name} {
    set folder [file join $jadel::build scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Characterised netlists of kit cells, extracted where the test build lacks them
proc extracted {args} {
    foreach cell $args {
        set cell [jadel::kit::cell_name $cell]
        if {![file exists [jadel::build_path extract $cell.spice]]} {
            jadel::extract -cell $cell
        }
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}
