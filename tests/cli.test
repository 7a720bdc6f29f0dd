source [file join [file dirname [info script]] setup.tcl]

set front_end [file join [file dirname $tests_dir] bin jadel]

proc run_front_end {args} {
    set status [catch {exec tclsh $::front_end {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

test cli-1 {a wrong kit name fails with a message} -body {
    run_front_end characterise -cells nor3_1 -corner typical -kit nokit
} -result {1 {jadel: unknown kit 'nokit'; jadel knows sky130A}}

test cli-2 {an unknown corner fails with a message} -body {
    run_front_end characterise -cells nor3_1 -corner slow
} -result {1 {jadel: unknown corner 'slow'; jadel knows typical}}

test cli-3 {characterise without cells fails} -body {
    run_front_end characterise -corner typical
} -result {1 {jadel: characterise: no cells given}}

test cli-4 {an unknown command prints the usage and exits 2} -body {
    set status [catch {exec tclsh $front_end frobnicate 2>@1} output options]
    list [lindex [dict get $options -errorcode] 2] [string match "usage: jadel*" $output]
} -result {2 1}

test cli-5 {a missing kit cell fails naming its layout} -body {
    run_front_end extract -cell no_such_cell
} -match glob -result {1 {jadel: kit file missing: *sky130_fd_sc_hd__no_such_cell.mag}}

test cli-6 {ngspice missing from PATH fails the runner} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    jadel::spice::run_decks [list [dict create name missing/one text "* empty\n.end\n"]]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {jadel: ngspice is not on PATH}

test cli-7 {a check that cannot run exits 1 with a message} -body {
    run_front_end check -against spice -points unseen -corner typical -liberty /nonexistent
} -result {1 {jadel: no written per-cell Liberty in /nonexistent to check}}

test cli-8 {a check of a kind not built exits 1} -body {
    run_front_end check -against sta -corner typical
} -result {1 {jadel: check: use -against spice -points unseen, or -against spice|sta -stages {CASE ...}|all}}

# Build folder lock

# A copy of the front end whose build folder lies under scratch, so that a lock
# planted there never stops a run of the project itself.
proc front_end_copy {name} {
    set folder [scratch $name]
    set home [file dirname $::tests_dir]
    foreach part {bin tcl magic} {
        file copy [file join $home $part] $folder
    }
    return $folder
}

proc run_copy {folder args} {
    set status [catch {exec tclsh [file join $folder bin jadel] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

proc gone_process {} {
    return [exec sh -c {echo $$}]
}

test cli-9 {a second run on a held build folder stops at once naming the holder, and the first ends well} -body {
    set folder [front_end_copy cli_lock_two]
    set lock [file join $folder build jadel.lock]
    set first [open |[list tclsh [file join $folder bin jadel] extract -cells {inv_1 nand2_1} 2>@1] r]
    set holder [pid $first]
    for {set wait 0} {![file exists $lock] && $wait < 500} {incr wait} {
        after 10
    }
    set second [run_copy $folder extract -cell inv_1]
    set held [expr {[file exists $lock] && [string trim [jadel::read_file $lock]] eq $holder}]
    set output [read $first]
    set status [catch {close $first}]
    list [lindex $second 0] \
        [expr {[lindex $second 1] eq "jadel: build folder [file join $folder build] is in use by process $holder (lock file $lock)"}] \
        $held $status [regexp -all {LVS unique} $output] [file exists $lock] \
        [file exists [file join $folder build extract sky130_fd_sc_hd__nand2_1.spice]]
} -result {1 1 1 0 2 0 1}

test cli-10 {a lock whose process is gone is taken over with a message, and released on error} -body {
    set folder [front_end_copy cli_lock_gone]
    set lock [file join $folder build jadel.lock]
    set gone [gone_process]
    jadel::write_file $lock $gone\n
    lassign [run_copy $folder extract -cell no_such_cell] status output
    set lines [split $output \n]
    list $status [expr {[lindex $lines 0] eq "jadel: taking over lock file $lock from process $gone, which is gone"}] \
        [string match "jadel: kit file missing: *" [lindex $lines 1]] [file exists $lock]
} -result {1 1 1 0}

test cli-11 {a garbled or empty lock file fails plainly and stays} -body {
    set folder [front_end_copy cli_lock_garbled]
    set lock [file join $folder build jadel.lock]
    set results {}
    foreach text [list "12ab\n" ""] {
        jadel::write_file $lock $text
        lassign [run_copy $folder extract -cell inv_1] status output
        lappend results $status [expr {$output eq "jadel: lock file $lock is garbled: '[string trim $text]'"}] \
            [expr {[jadel::read_file $lock] eq $text}] [file exists [file join $folder build extract]]
    }
    set results
} -result {1 1 1 0 1 1 1 0}

cleanupTests
