source [file join [file dirname [info script]] setup.tcl]

# Small decks

# An RC deck that loads netlist through .include and measures its output.
proc rc_deck {title netlist {extra {}}} {
    return [join [list "* $title" \
        ".include $netlist" \
        "vin in 0 pwl(0 0 1n 0 1.1n 1.8)" \
        "xrc in out rc" \
        {*}$extra \
        ".measure tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1" \
        ".measure tran final find v(out) at=9n" \
        ".tran 10p 10n" \
        ".end"] \n]\n
}

proc rc_netlist {file resistance} {
    return [jadel::write_file $file ".subckt rc a b\nr1 a b $resistance\nc1 b 0 1p\n.ends\n"]
}

proc job {name text} {
    return [dict create name $name text $text]
}

proc clear_cache {text} {
    file delete -force [jadel::spice::cache_folder [jadel::spice::cache_key $text]]
}

proc cached {text} {
    return [file exists [file join [jadel::spice::cache_folder [jadel::spice::cache_key $text]] ngspice.log]]
}

# Cache entries anywhere under the cache folder whose deck is text.
proc cache_entries {text} {
    set found 0
    foreach file [glob -nocomplain -directory [jadel::build_path cache] */*/deck.sp] {
        if {[jadel::read_file $file] eq $text} {
            incr found
        }
    }
    return $found
}

set netlist [rc_netlist [file join [scratch spice] rc.spice] 1k]

# Measure parser

test spice-1 {requested values are read, in any case} -body {
    set log "Measurements for Transient Analysis\n\nD1_0                =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09\ne1_0                =  1.799365e+00\n"
    set values [jadel::spice::values $log {d1_0 E1_0}]
    list [dict get $values d1_0] [dict get $values e1_0]
} -result {6.935673e-10 1.799365}

test spice-2 {a garbled value for a requested name fails} -body {
    jadel::spice::values "d1_0 = 6.93e-10x targ= 1e-9\ne1_0 = 1.8\n" {d1_0 e1_0}
} -returnCodes error -match glob -result {*garbled value for d1_0*}

test spice-3 {a value that is not a finite number fails with a jadel error} -body {
    set codes {}
    foreach value {nan inf -inf} {
        if {[catch {jadel::spice::values "d1_0 = $value\n" {d1_0}} message options]} {
            lappend codes $value [lindex [dict get $options -errorcode] 0]
        } else {
            lappend codes $value "read as $message"
        }
    }
    set codes
} -result {nan JADEL inf JADEL -inf JADEL}

test spice-4 {a failed measure fails, from either of ngspice's two lines} -body {
    set good "d2_0 = 1.5e-11\n"
    set lines [list \
        "Error: measure  d1_0  trig(TRIG) : out of interval" \
        " .measure tran d1_0 trig v(in0) val=0.9 rise=1 td=1e-10 targ v(out0) val=0.9 fall=1 td=1e-10 failed!"]
    set messages {}
    foreach text [list [join $lines \n] [lindex $lines 0] [lindex $lines 1]] {
        lappend messages [failure {jadel::spice::values $good$text\n {d1_0 d2_0}}]
    }
    set messages
} -result [lrepeat 3 {jadel: measure d1_0 failed}]

test spice-5 {a missing name fails} -body {
    jadel::spice::values "d1_0 = 1.5e-11\ne1_0 = 1.8\n" {d1_0 d2_0 e1_0}
} -returnCodes error -result {jadel: no value for d2_0 in the ngspice log}

test spice-6 {an empty log fails for any requested name} -body {
    lmap name {d1_0 s2_3 q1} {failure {jadel::spice::values "" [list $name]}}
} -result {{jadel: no value for d1_0 in the ngspice log} {jadel: no value for s2_3 in the ngspice log} {jadel: no value for q1 in the ngspice log}}

test spice-7 {a real log with one good and one failed measure} -body {
    set text [rc_deck "spice-7 one good and one failed measure" $netlist \
        {".measure tran never trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1"}]
    set log [dict get [jadel::spice::run_decks [list [job spice/measures $text]] -jobs 1] spice/measures log]
    set delay [dict get [jadel::spice::values $log {delay final}] delay]
    list [expr {$delay > 0.5e-9 && $delay < 1e-9}] [failure {jadel::spice::values $log {delay never final}}]
} -result {1 {jadel: measure never failed}}

# Cache key

test spice-8 {the key follows the deck and the content of its netlist} -body {
    set folder [scratch spice_key]
    set file [rc_netlist [file join $folder rc.spice] 1k]
    set text [rc_deck "spice-8" $file]
    set first [jadel::spice::cache_key $text]
    set again [jadel::spice::cache_key $text]
    set other_deck [jadel::spice::cache_key [string map {9n 8n} $text]]
    rc_netlist $file 2k
    set other_netlist [jadel::spice::cache_key $text]
    rc_netlist $file 1k
    set restored [jadel::spice::cache_key $text]
    list [expr {$first eq $again}] [expr {$other_deck ne $first}] \
        [expr {$other_netlist ne $first}] [expr {$restored eq $first}]
} -result {1 1 1 1}

test spice-9 {a file included by the netlist is part of the key} -body {
    set folder [scratch spice_nested]
    jadel::write_file [file join $folder load.spice] "c2 b 0 1p\n"
    set file [jadel::write_file [file join $folder rc.spice] ".subckt rc a b\nr1 a b 1k\n.include load.spice\n.ends\n"]
    set text [rc_deck "spice-9" $file]
    set first [jadel::spice::cache_key $text]
    jadel::write_file [file join $folder load.spice] "c2 b 0 2p\n"
    expr {[jadel::spice::cache_key $text] ne $first}
} -result 1

test spice-10 {a changed netlist is run again, not served from the cache} -body {
    set file [rc_netlist [file join [scratch spice_rerun] rc.spice] 1k]
    set text [rc_deck "spice-10" $file]
    clear_cache $text
    set first [jadel::spice::run_decks [list [job spice/rerun $text]] -jobs 1]
    rc_netlist $file 2k
    clear_cache $text
    set second [jadel::spice::run_decks [list [job spice/rerun $text]] -jobs 1]
    set delays [lmap run [list $first $second] {
        dict get [jadel::spice::values [dict get $run spice/rerun log] delay] delay
    }]
    list [dict get $second spice/rerun cached] [expr {[lindex $delays 1] > 1.5 * [lindex $delays 0]}]
} -result {0 1}

test spice-11 {a failed run fails the call and leaves no cache entry} -body {
    set decks [dict create \
        spice/ignored_line [rc_deck "spice-11 ignored line, exit 0" $netlist {"r2 out"}] \
        spice/unknown_subckt [rc_deck "spice-11 unknown subckt, exit 1" $netlist {"x2 out 0 no_such_cell"}]]
    set results {}
    dict for {name text} $decks {
        clear_cache $text
        set message [failure {jadel::spice::run_decks [list [job $name $text]] -jobs 1}]
        lappend results [string match "*ngspice failed on 1 deck(s): $name (*" $message] [cached $text]
    }
    set results
} -result {1 0 1 0}

test spice-12 {a missing include fails the call, naming the deck, and leaves no cache entry} -body {
    set text [rc_deck "spice-12" [file join [scratch spice_missing] no_such.spice]]
    set message [failure {jadel::spice::run_decks [list [job spice/missing_include $text]] -jobs 1}]
    list [string match *spice/missing_include* $message] [string match *no_such.spice* $message] [cache_entries $text]
} -result {1 1 0}

# Pool

proc pool_decks {} {
    global netlist
    set decks {}
    foreach name {one two three} resistance {1k 1.5k 2k} {
        set file [rc_netlist [file join $jadel::build scratch spice_pool $name.spice] $resistance]
        lappend decks [job spice/pool/$name [rc_deck "pool $name" $file]]
    }
    lappend decks [job spice/pool/broken [rc_deck "pool broken" $netlist {"r2 out"}]]
    return $decks
}

proc pool_delays {runs} {
    set delays {}
    dict for {name run} $runs {
        lappend delays $name [dict get [jadel::spice::values [dict get $run log] delay] delay]
    }
    return $delays
}

# Runs the four decks, then the three good ones again from the cache.
proc pool_round {jobs} {
    set decks [pool_decks]
    foreach deck $decks {
        clear_cache [dict get $deck text]
    }
    set message [failure {jadel::spice::run_decks $decks -jobs $jobs}]
    set good [lrange $decks 0 2]
    foreach deck $good {
        file delete -force [jadel::build_path runs [dict get $deck name]]
    }
    set runs [jadel::spice::run_decks $good -jobs $jobs]
    set reran [llength [lmap deck $good {
        if {![file exists [jadel::build_path runs [dict get $deck name]]]} continue
        dict get $deck name
    }]]
    set flags [lmap deck $good {dict get $runs [dict get $deck name] cached}]
    return [list $message $flags $reran [pool_delays $runs]]
}

test spice-13 {four decks with one failing: the failure is named and the good runs are cached} -body {
    lassign [pool_round 2] message flags reran
    list [string match {*ngspice failed on 1 deck(s): spice/pool/broken (*} $message] \
        [regexp {pool/(one|two|three) } $message] $flags $reran
} -result {1 0 {1 1 1} 0}

test spice-14 {the pool gives the same results with -jobs 1 and -jobs 2} -body {
    set two [pool_round 2]
    set one [pool_round 1]
    list [expr {[lindex $one 0] eq [lindex $two 0]}] [expr {[lindex $one 3] eq [lindex $two 3]}] [llength [lindex $one 3]]
} -result {1 1 6}

test spice-15 {a missing include among good decks is named and the good runs are cached} -body {
    set decks [lrange [pool_decks] 0 2]
    foreach deck $decks {
        clear_cache [dict get $deck text]
    }
    lappend decks [job spice/pool/missing [rc_deck "pool missing" [file join $jadel::build scratch spice_pool no_such.spice]]]
    set message [failure {jadel::spice::run_decks $decks -jobs 2}]
    list [string match *spice/pool/missing* $message] [lmap deck [lrange $decks 0 2] {cached [dict get $deck text]}]
} -result {1 {1 1 1}}

# Arguments

test spice-16 {a deck name given twice fails} -body {
    set text [rc_deck "spice-16" $netlist]
    jadel::spice::run_decks [list [job spice/twice $text] [job spice/twice $text]] -jobs 1
} -returnCodes error -result {jadel: run_decks: deck name spice/twice given twice}

test spice-17 {a job count that is not a positive whole number fails} -body {
    set text [rc_deck "spice-17" $netlist]
    lmap jobs {0 -1 two 1.5} {failure {jadel::spice::run_decks [list [job spice/jobs $text]] -jobs $jobs}}
} -result {{jadel: run_decks: -jobs must be a positive count, not '0'} {jadel: run_decks: -jobs must be a positive count, not '-1'} {jadel: run_decks: -jobs must be a positive count, not 'two'} {jadel: run_decks: -jobs must be a positive count, not '1.5'}}

# Cache integrity

proc entry_of {text} {
    return [jadel::spice::cache_folder [jadel::spice::cache_key $text]]
}

# Runs script with jadel::note collecting its messages, and returns them.
proc notes_of {script} {
    set ::notes {}
    rename ::jadel::note ::jadel::note_saved
    proc ::jadel::note {message} {lappend ::notes $message}
    try {
        uplevel 1 $script
    } finally {
        rename ::jadel::note {}
        rename ::jadel::note_saved ::jadel::note
    }
    return $::notes
}

proc run_one {name text {asked {delay final}}} {
    set runs [jadel::spice::run_decks [list [dict create name $name text $text values $asked]] -jobs 1]
    return [dict get $runs $name]
}

proc log_values {run} {
    return [jadel::spice::values [dict get $run log] {delay final}]
}

proc rewrite_log {entry log {sum 0}} {
    set file [file join $entry ngspice.log]
    set channel [open $file w]
    puts -nonewline $channel $log
    close $channel
    if {$sum} {
        jadel::write_file [file join $entry ngspice.log.sha256] "[jadel::spice::hash_files [list $file]]  ngspice.log\n"
    }
}

# Runs a fresh deck, spoils its entry with the edit, and runs it twice more:
# whether the second run came from the cache, whether it gave the first run's
# values, its note, and whether the third run came from the cache.
proc spoiled_round {name edit} {
    global netlist
    set text [rc_deck "cache $name" $netlist]
    clear_cache $text
    set first [run_one spice/$name $text]
    set entry [entry_of $text]
    set log [jadel::read_file [file join $entry ngspice.log]]
    apply [list {entry log} $edit] $entry $log
    set notes [notes_of {set second [run_one spice/$name $text]}]
    set third [run_one spice/$name $text]
    set prefix "cache entry $entry of deck spice/$name is removed and run again: "
    list [dict get $second cached] [expr {[log_values $second] eq [log_values $first]}] \
        [lmap note $notes {string map [list $prefix {}] $note}] [dict get $third cached]
}

test spice-18 {an edited number in a cached log is run again and gives the original values} -body {
    spoiled_round edited {rewrite_log $entry [regsub {(\ndelay\s*=\s*)\S+} $log {\17.000000e-10}]}
} -result {0 1 {{its ngspice.log fails its checksum}} 1}

test spice-19 {a zeroed number in a cached log is run again and gives the original values} -body {
    spoiled_round zeroed {rewrite_log $entry [regsub {(\nfinal\s*=\s*)\S+} $log {\10.000000e+00}]}
} -result {0 1 {{its ngspice.log fails its checksum}} 1}

test spice-20 {a cached log cut inside a value is run again and gives the original values} -body {
    spoiled_round cut {
        regexp -indices {\ndelay\s*=\s*(\S+)} $log - value
        rewrite_log $entry [string range $log 0 [lindex $value 0]+3]
    }
} -result {0 1 {{its ngspice.log fails its checksum}} 1}

test spice-21 {an entry without its checksum is run again} -body {
    spoiled_round unsummed {file delete [file join $entry ngspice.log.sha256]}
} -result {0 1 {{it has no checksum}} 1}

test spice-22 {an entry whose log matches its checksum but does not parse is run again} -body {
    list [spoiled_round error_line {rewrite_log $entry "$log\nError: unknown subckt: x2 out 0 no_such_cell\n" 1}] \
        [spoiled_round no_final {rewrite_log $entry [regsub {\nfinal\s*=[^\n]*} $log {}] 1}]
} -result {{0 1 {{its ngspice.log does not parse: Error: unknown subckt: x2 out 0 no_such_cell}} 1} {0 1 {{its ngspice.log does not parse: no value for final in the ngspice log}} 1}}

test spice-23 {a fresh run without a value the caller asks for fails and leaves no cache entry} -body {
    set text [rc_deck "spice-23" $netlist {".measure tran never trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1"}]
    clear_cache $text
    set message [failure {run_one spice/asked $text {delay never}}]
    list [string match {jadel: ngspice failed on 1 deck(s): spice/asked (measure never failed; log in *)} $message] \
        [file exists [entry_of $text]]
} -result {1 0}

test spice-24 {a partial entry left by a killed run is not read and does not block the next} -body {
    set text [rc_deck "spice-24" $netlist]
    clear_cache $text
    set first [run_one spice/partial $text]
    set key [jadel::spice::cache_key $text]
    clear_cache $text
    set partials {}
    foreach process [list [pid] 1] {
        set folder [jadel::build_path cache partial $key.$process]
        jadel::write_file [file join $folder deck.sp] $text
        jadel::write_file [file join $folder ngspice.log] "delay = 7.0e-10\nfinal = 0.0"
        lappend partials $folder
    }
    set second [run_one spice/partial $text]
    set third [run_one spice/partial $text]
    list [dict get $second cached] [expr {[log_values $second] eq [log_values $first]}] [dict get $third cached] \
        [lmap folder $partials {file exists $folder}]
} -result {0 1 1 {0 1}}

test spice-25 {one deck under two project roots gives one key, and a changed netlist byte another} -setup {
    set saved $jadel::home
} -body {
    set keys {}
    foreach root {one two} {
        set jadel::home [scratch spice_root_$root]
        set file [rc_netlist [file join $jadel::home build extract rc.spice] 1k]
        lappend keys [jadel::spice::cache_key [rc_deck "spice-25" $file]]
    }
    rc_netlist $file 2k
    lappend keys [jadel::spice::cache_key [rc_deck "spice-25" $file]]
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [expr {[lindex $keys 2] ne [lindex $keys 1]}]
} -cleanup {
    set jadel::home $saved
} -result {1 1}

test spice-26 {error and fatal lines are error lines, a failed measure is not} -body {
    jadel::spice::error_lines "Error: unknown subckt: x2\n  fatal: no circuit\nError: measure  d1_0  trig(TRIG) : out of interval\nerrors = 0\n"
} -result {{Error: unknown subckt: x2} {fatal: no circuit}}

cleanupTests
