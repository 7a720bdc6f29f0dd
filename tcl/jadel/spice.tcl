namespace eval jadel::spice {
    variable init_lines {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    variable jobs_default ""
    variable memo [dict create]
}

# Model header

proc jadel::spice::section {file name} {
    set text [jadel::read_file $file]
    if {![regexp -line -indices "^\\.lib\\s+$name\\s*$" $text start]} {
        jadel::fail "model library $file has no section $name"
    }
    set end [regexp -line -indices -start [lindex $start 1] {^\.endl} $text stop]
    if {!$end} {
        jadel::fail "section $name of $file has no .endl"
    }
    set body [string range $text [expr {[lindex $start 1] + 1}] [expr {[lindex $stop 0] - 1}]]
    set folder [file dirname $file]
    set lines {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        set words [lmap word $words {string trim $word "\"'"}]
        switch -glob -- [string tolower [lindex $words 0]] {
            .lib {
                lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include - .inc {
                lappend lines ".include [file join $folder [lindex $words 1]]"
            }
            .* {
                lappend lines [string trim $line]
            }
        }
    }
    return $lines
}

proc jadel::spice::header {corner} {
    set settings [jadel::kit::corner $corner]
    set lines [section [jadel::kit::path models] [dict get $settings models]]
    lappend lines ".param mc_mm_switch=0"
    lappend lines ".temp [dict get $settings temp]"
    lappend lines ".param vdd=[dict get $settings vdd]"
    return [join $lines \n]
}

# Files a deck loads through .include, followed into included files.
# Relative names are taken from the including file's folder, as ngspice does.
proc jadel::spice::included {text {seen {}} {folder ""}} {
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $text] {
        if {$folder ne ""} {
            set name [file normalize [file join $folder $name]]
        }
        if {$name in $seen} {
            continue
        }
        if {![file readable $name]} {
            jadel::fail "deck includes a missing file: $name"
        }
        lappend seen $name
        set seen [included [jadel::read_file $name] $seen [file dirname $name]]
    }
    return $seen
}

proc jadel::spice::version {} {
    variable memo
    if {![dict exists $memo version]} {
        jadel::require_tool ngspice
        set text [exec ngspice -v 2>@1]
        if {![regexp {ngspice-(\S+)} $text - number]} {
            jadel::fail "cannot read the ngspice version from: [jadel::quote $text]"
        }
        dict set memo version $number
    }
    return [dict get $memo version]
}

proc jadel::spice::hash_files {files} {
    if {![llength $files]} {
        return {}
    }
    set result {}
    foreach line [split [exec sha256sum -- {*}$files] \n] {
        lappend result [lindex $line 0]
    }
    return $result
}

proc jadel::spice::hash_text {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# The models are hashed once per header text, that is once per corner.
proc jadel::spice::models_hash {header} {
    variable memo
    set key models,[hash_text $header]
    if {![dict exists $memo $key]} {
        dict set memo $key [hash_text [join [hash_files [included $header]] \n]]
    }
    return [dict get $memo $key]
}

# A deck names the project's files by absolute path, so a clone or a fault copy
# would never find the entries of another tree. The key takes the project root
# as a fixed token instead.
proc jadel::spice::root_relative {text} {
    return [string map [list [file normalize [jadel::path]]/ <project>/] $text]
}

proc jadel::spice::cache_key {text} {
    variable init_lines
    set models ""
    set body {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s} $line] && [string match *libs.tech* $line]} {
            append models $line\n
        } else {
            lappend body $line
        }
    }
    set files [included [join $body \n]]
    set parts [list deck [hash_text [root_relative $text]] models [models_hash $models] \
        netlists [hash_files $files] ngspice [version] init [hash_text $init_lines]]
    return [hash_text $parts]
}

# Runs

proc jadel::spice::cache_folder {key} {
    return [jadel::build_path cache [string range $key 0 1] $key]
}

# An entry is written in a folder of its own under build/cache/partial and
# renamed into place whole, with the log's checksum written last. A killed run
# thus leaves at most a partial folder, which no lookup reads.
proc jadel::spice::store {key run} {
    set entry [cache_folder $key]
    set partial [jadel::build_path cache partial $key.[pid]]
    file delete -force $partial
    file mkdir $partial
    file copy [file join $run deck.sp] [file join $run ngspice.log] $partial
    set sum [hash_files [list [file join $partial ngspice.log]]]
    jadel::write_file [file join $partial ngspice.log.sha256] "$sum  ngspice.log\n"
    file mkdir [file dirname $entry]
    file delete -force $entry
    if {[catch {file rename $partial $entry} message]} {
        file delete -force $partial
        jadel::fail "cannot place cache entry $entry: $message"
    }
    return $entry
}

# The log of a cache entry, once it matches its checksum and passes the test a
# fresh run gets. Anything else fails with the reason.
proc jadel::spice::entry_log {entry names} {
    set log_file [file join $entry ngspice.log]
    set sum_file [file join $entry ngspice.log.sha256]
    if {![file exists $sum_file]} {
        jadel::fail "it has no checksum"
    }
    if {![regexp {^([0-9a-f]{64})  ngspice.log\n$} [jadel::read_file $sum_file] - sum]} {
        jadel::fail "its checksum file is garbled"
    }
    if {![file exists $log_file]} {
        jadel::fail "it has no ngspice.log"
    }
    if {[hash_files [list $log_file]] ne $sum} {
        jadel::fail "its ngspice.log fails its checksum"
    }
    set log [jadel::read_file $log_file]
    set problems [log_problems $log $names]
    if {[llength $problems]} {
        jadel::fail "its ngspice.log does not parse: [lindex $problems 0]"
    }
    return $log
}

proc jadel::spice::core_count {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 2
}

proc jadel::spice::error_lines {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
            || [regexp {simulation\(s\) aborted|Timestep too small|doAnalyses: .*too small|Unable to open|no such command|singular matrix|Too (few|many) parameters for subcircuit|is not a valid .* line, ignored|^Undefined parameter} $line]} {
            if {[regexp -nocase {^\s*error: measure} $line]} {
                continue
            }
            lappend found [string trim $line]
        }
    }
    return $found
}

# Error lines of a log, and the first fault in the values the caller asks for.
proc jadel::spice::log_problems {log names} {
    set problems [error_lines $log]
    if {[llength $names] && [catch {values $log $names} message]} {
        lappend problems [regsub {^jadel: } $message ""]
    }
    return $problems
}

proc jadel::spice::run_decks {jobs args} {
    variable jobs_default
    set limit [expr {$jobs_default ne "" ? $jobs_default : [core_count]}]
    set fresh 0
    foreach {option value} $args {
        switch -- $option {
            -jobs {set limit $value}
            -fresh {set fresh $value}
            default {jadel::fail "run_decks: unknown option $option"}
        }
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        jadel::fail "run_decks: -jobs must be a positive count, not '$limit'"
    }
    jadel::require_tool ngspice

    set results [dict create]
    set queue {}
    set seen {}
    set broken {}
    foreach job $jobs {
        set name [dict get $job name]
        if {$name in $seen} {
            jadel::fail "run_decks: deck name $name given twice"
        }
        lappend seen $name
    }
    foreach job $jobs {
        set name [dict get $job name]
        set text [dict get $job text]
        if {[catch {cache_key $text} key]} {
            lappend broken "$name ($key)"
            continue
        }
        set names [expr {[dict exists $job values] ? [dict get $job values] : {}}]
        set entry [cache_folder $key]
        if {!$fresh && [file exists $entry]} {
            if {![catch {entry_log $entry $names} log]} {
                dict set results $name [dict create log $log folder $entry cached 1]
                continue
            }
            jadel::note "cache entry $entry of deck $name is removed and run again: [regsub {^jadel: } $log {}]"
            file delete -force $entry
        }
        lappend queue [dict create name $name text $text key $key values $names]
    }

    variable pool
    array unset pool
    set pool(queue) $queue
    set pool(running) 0
    set pool(total) [llength $queue]
    set pool(finished) 0
    set pool(failed) $broken
    set pool(results) $results
    set pool(limit) $limit
    set pool(start) [clock milliseconds]
    if {$pool(total) > 0} {
        launch_next
        while {$pool(running) > 0} {
            vwait jadel::spice::pool(running)
        }
    }
    set results $pool(results)
    set failed $pool(failed)
    array unset pool
    if {[llength $failed]} {
        jadel::fail "ngspice failed on [llength $failed] deck(s): [join $failed {; }]"
    }
    return $results
}

proc jadel::spice::launch_next {} {
    variable pool
    variable init_lines
    while {$pool(running) < $pool(limit) && [llength $pool(queue)]} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set name [dict get $job name]
        set folder [jadel::build_path runs $name]
        jadel::delete -force $folder
        jadel::make_folder $folder
        jadel::write_file [file join $folder deck.sp] [dict get $job text]
        jadel::write_file [file join $folder .spiceinit] \
            [join [lmap line [split [string trim $init_lines] \n] {string trim $line}] \n]\n
        set script {cd "$1" && OMP_NUM_THREADS=1 HOME="$1" ngspice -b deck.sp >ngspice.log 2>&1; echo "exit $?"}
        set channel [open |[list sh -c $script sh $folder] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list jadel::spice::finished $channel $job $folder [clock milliseconds]]
        incr pool(running)
    }
}

proc jadel::spice::finished {channel job folder started} {
    variable pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set output $pool(output,$channel)
    unset pool(output,$channel)
    catch {close $channel}
    set name [dict get $job name]
    set log ""
    catch {set log [jadel::read_file [file join $folder ngspice.log]]}
    set problems [log_problems $log [dict get $job values]]
    if {![regexp {exit (\d+)} $output - code]} {
        set code unknown
    }
    if {$code ne "0"} {
        lappend problems "exit code $code"
    }
    incr pool(finished)
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $problems]} {
        lappend pool(failed) "$name ([lindex $problems 0]; log in $folder)"
        jadel::note [format {[%d/%d] %s failed after %.1f s} $pool(finished) $pool(total) $name $seconds]
    } else {
        if {[catch {store [dict get $job key] $folder} message]} {
            jadel::note "$name is not cached: [regsub {^jadel: } $message {}]"
        }
        dict set pool(results) $name [dict create log $log folder $folder cached 0]
        if {$pool(total) > 1} {
            jadel::note [format {[%d/%d] %s done in %.1f s} $pool(finished) $pool(total) $name $seconds]
        }
    }
    incr pool(running) -1
    launch_next
}

# Results

proc jadel::spice::values {log {names {}}} {
    set result [dict create]
    set failed {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line - name]
            || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed} $line - name]
            || [regexp -nocase {^\s*(\S+)\s*=\s*failed} $line - name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp {^\s*([A-Za-z_][\w.]*(?:\([^)]*\))?)\s*=\s*(\S+)} $line - name value]} {
            set name [string tolower $name]
            if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                dict set result $name [expr {double($value)}]
            } elseif {$name in $names} {
                jadel::fail "garbled value for $name: [jadel::quote [string trim $line]]"
            }
        }
    }
    foreach name $names {
        set name [string tolower $name]
        if {$name in $failed} {
            jadel::fail "measure $name failed"
        }
        if {![dict exists $result $name]} {
            jadel::fail "no value for $name in the ngspice log"
        }
    }
    return $result
}
