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
    set status [catch {exec env JADEL_BUILD=[file join $folder build] tclsh [file join $folder bin jadel] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

proc gone_process {} {
    return [exec sh -c {echo $$}]
}

test cli-9 {a second run on a held build folder stops at once naming the holder, and the first ends well} -body {
    set folder [front_end_copy cli_lock_two]
    set lock [file join $folder build jadel.lock]
    set first [open |[list env JADEL_BUILD=[file join $folder build] tclsh [file join $folder bin jadel] \
        extract -cells {inv_1 nand2_1} 2>@1] r]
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

# Errors in one line

# Run as root, a read-only folder is still writable, so the build folder here lies
# under a regular file, which fails for every user.
# A build folder, or a folder inside it, whose parent is a regular file.
proc blocked_build {{part ""}} {
    set folder [scratch cli_blocked]
    if {$part eq ""} {
        set plain [file join $folder plain]
        close [open $plain w]
        return [file join $plain build]
    }
    file mkdir [file join $folder build]
    close [open [file join $folder build $part] w]
    return [file join $folder build]
}

proc with_build {build script} {
    set saved $::env(JADEL_BUILD)
    set ::env(JADEL_BUILD) $build
    try {
        uplevel 1 $script
    } finally {
        set ::env(JADEL_BUILD) $saved
    }
}

test cli-19 {a build folder that cannot be made gives one line naming it and exit 1} -body {
    set build [blocked_build]
    with_build $build {
        lassign [run_front_end reduce -against spice -spef [file join $tests_dir cases tree3.spef] \
            -liberty [jadel::path liberty typical]] status output
    }
    list $status [llength [split $output \n]] \
        [expr {$output eq "jadel: cannot make folder [file normalize $build]: [file dirname $build] is a file, not a folder"}]
} -result {1 1 1}

test cli-19.1 {a run folder that cannot be made gives one line naming it} -body {
    set build [blocked_build runs]
    with_build $build {
        lassign [run_front_end reduce -against spice -spef [file join $tests_dir cases tree3.spef] \
            -liberty [jadel::path liberty typical]] status output
    }
    list $status [llength [split $output \n]] \
        [string match "jadel: cannot delete [file normalize $build]/runs/*: [file normalize $build]/runs is a file, not a folder" $output]
} -result {1 1 1}

test cli-20 {a Tcl error from a file operation gives one jadel line that keeps its meaning} -body {
    set build [blocked_build extract]
    with_build $build {
        lassign [run_front_end extract -cell inv_1] status output
    }
    list $status [llength [split $output \n]] [string match "jadel: *[file normalize $build]/extract/*" $output] \
        [string match "*while executing*" $output]
} -result {1 1 1 0}

test cli-21 {-debug anywhere on the command line adds the Tcl stack} -body {
    set build [blocked_build extract]
    with_build $build {
        lassign [run_front_end extract -debug -cell inv_1] status output
    }
    set lines [split $output \n]
    list $status [string match "jadel: *[file normalize $build]/extract/*" [lindex $lines 0]] \
        [expr {[llength $lines] > 3}] [string match "*while executing*" $output]
} -result {1 1 1 1}

test cli-22 {a missing input file gives one line naming it} -body {
    run_front_end reduce -spef [file join [scratch cli_missing] none.spef]
} -match glob -result {1 {jadel: cannot read */cli_missing/none.spef}}

test cli-23 {a binary file given as SPEF fails with one short line} -body {
    set folder [scratch cli_binary]
    set channel [open [file join $folder b.spef] wb]
    for {set i 0} {$i < 64} {incr i} {
        puts -nonewline $channel [binary format c* {0 -1 -128 10 1 127 -2 42 0 -61}]
    }
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run_front_end reduce -spef b.spef] status output
    } finally {
        cd $here
    }
    list $status $output [expr {[string length $output] <= 120}]
} -result {1 {jadel: b.spef line 1 holds a NUL byte; the file is not SPEF text} 1}

test cli-24 {a file of high bytes without a NUL is quoted escaped and cut, in one short line} -body {
    set folder [scratch cli_binary]
    set bytes {}
    for {set i 0} {$i < 2000} {incr i} {
        lappend bytes [expr {$i % 3 ? 0x80 + $i % 0x7f : 1 + $i % 8}]
    }
    set channel [open [file join $folder h.spef] wb]
    puts -nonewline $channel [binary format c* $bytes]
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run_front_end reduce -spef h.spef] status output
    } finally {
        cd $here
    }
    list $status [llength [split $output \n]] [string match {jadel: h.spef line 1: cannot read '\\x01\\x81\\x82\\x04*...'} $output] \
        [expr {[string length $output] <= 120}]
} -result {1 1 1 1}

test cli-24.1 {a quoted line of 80 characters stays whole and one of 81 is cut} -body {
    list [jadel::quote [string repeat x 80]] [jadel::quote [string repeat x 81]] \
        [jadel::quote "[string repeat x 77]\x00"] [jadel::quote "[string repeat x 76]\x00"]
} -result [list [string repeat x 80] "[string repeat x 80]..." "[string repeat x 77]..." "[string repeat x 76]\\x00"]

test cli-24.2 {the package's file helpers fail as jadel errors naming the file and the reason} -body {
    set plain [file normalize [file dirname [blocked_build]]]
    set result {}
    foreach script [list [list jadel::write_file [file join $plain lib x.lib] text] \
            [list jadel::make_folder [file join $plain runs]] \
            [list jadel::delete -force [file join $plain runs]] \
            [list jadel::read_file [file dirname $plain]]] {
        catch $script message options
        lappend result [dict get $options -errorcode] [string map [list $plain PLAIN [file dirname $plain] FOLDER] $message]
    }
    set result
} -result {JADEL {jadel: cannot write PLAIN/lib/x.lib: PLAIN is a file, not a folder} JADEL {jadel: cannot make folder PLAIN/runs: PLAIN is a file, not a folder} JADEL {jadel: cannot delete PLAIN/runs: PLAIN is a file, not a folder} JADEL {jadel: cannot read FOLDER: illegal operation on a directory}}

# Options

test cli-25 {a braced list pasted into the shell says which option took several words} -body {
    run_front_end extract -cells "{inv_1" "nand2_1}"
} -result {1 {jadel: option -cells takes one value but 2 words follow it; quote a list as one word, as in -cells "inv_1 nand2_1"}}

test cli-26 {an option without a value is named} -body {
    list [run_front_end extract -cell] [run_front_end characterise -cells -corner typical]
} -result {{1 {jadel: option -cell has no value}} {1 {jadel: option -cells has no value}}}

test cli-27 {a first word that is no option is named} -body {
    run_front_end extract inv_1
} -result {1 {jadel: 'inv_1' is not an option; options start with a dash}}

test cli-28 {the README's extract example runs as written in bash} -body {
    set readme [jadel::read_file [jadel::path README.md]]
    if {![regexp {`(bin/jadel extract -cells [^`]*)`} $readme - command]} {
        error "no extract example in the README"
    }
    set build [file join [scratch cli_readme] build]
    set here [pwd]
    cd [jadel::path]
    try {
        with_build $build {
            set status [catch {exec bash -c $command 2>@1} output]
        }
    } finally {
        cd $here
    }
    list $command $status [lsort [glob -tails -directory [file join $build extract] *.spice]]
} -result {{bin/jadel extract -cells "nor3_1 buf_8"} 0 {sky130_fd_sc_hd__buf_8.spice sky130_fd_sc_hd__nor3_1.spice}}

cleanupTests
