namespace eval jadel::survey {
    variable pool
}

# Extracts each cell in a child tclsh of its own, so that one cell's failure or
# crash never stops the others. The children share the build folder, since every
# cell writes only under its own names there.
proc jadel::survey::run {cells args} {
    set options [dict create -jobs [jadel::spice::core_count] -report "" -pending "" -command ""]
    if {[llength $args] % 2} {
        jadel::fail "survey: option [lindex $args end] has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            jadel::fail "survey: unknown option '$name'"
        }
        dict set options $name $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        jadel::fail "survey: -jobs must be a positive count, not '$jobs'"
    }
    if {![llength $cells]} {
        jadel::fail "survey: no cells to extract"
    }
    set cells [lmap cell $cells {jadel::kit::short_name $cell}]
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        jadel::fail "survey: a cell is named twice"
    }
    set listed {}
    if {[dict get $options -pending] ne ""} {
        set listed [listed_cells [dict get $options -pending]]
    }

    set started [clock milliseconds]
    set results [extract_all $cells $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set failed [dict create]
    foreach cell $cells {
        if {[dict get $results $cell status] ne "pass"} {
            dict set failed $cell [dict get $results $cell message]
        }
    }
    set unlisted {}
    set stale {}
    if {[dict get $options -pending] ne ""} {
        foreach cell [dict keys $failed] {
            if {![dict exists $listed $cell]} {
                lappend unlisted $cell
            }
        }
        foreach cell $cells {
            if {[dict exists $listed $cell] && ![dict exists $failed $cell]} {
                lappend stale $cell
            }
        }
    }
    set summary [dict create cells $cells failed $failed unlisted $unlisted stale $stale \
        seconds $seconds jobs $jobs]
    if {[dict get $options -report] ne ""} {
        jadel::write_file [dict get $options -report] [report $summary [dict get $options -command]]
    }
    return $summary
}

# A cell list is a Tcl file that sets the variable cells, read in a safe interpreter.
proc jadel::survey::cell_list {file} {
    set text [jadel::read_file $file]
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            jadel::fail "cell list $file does not read: [jadel::quote $message]"
        }
        if {![$interpreter eval {info exists cells}]} {
            jadel::fail "cell list $file sets no variable cells"
        }
        set cells [$interpreter eval {set cells}]
    } finally {
        interp delete $interpreter
    }
    if {![llength $cells]} {
        jadel::fail "cell list $file names no cell"
    }
    return $cells
}

# Cells with a build:extract:CELL row, and the row's reason.
proc jadel::survey::listed_cells {file} {
    set listed [dict create]
    foreach row [jadel::gate::pending_rows $file] {
        if {[regexp {^build:extract:(\S+)$} [dict get $row key] - cell]} {
            dict set listed $cell [dict get $row reason]
        }
    }
    return $listed
}

# Pool

proc jadel::survey::extract_all {cells jobs} {
    variable pool
    set tclsh [jadel::require_tool tclsh]
    set script [jadel::build_path extract survey.tcl]
    jadel::write_file $script [join [list \
        [list set auto_path [linsert $::auto_path 0 [file dirname $jadel::here]]] \
        {package require jadel} \
        [list set jadel::build $jadel::build] \
        {set jadel::verbose 0} \
        {set cell [lindex $argv 0]} \
        {if {[catch {jadel::extract -cell $cell} message]} {puts "fail [string map {\n { }} $message]"} else {puts pass}}] \n]\n

    array unset pool
    set pool(queue) $cells
    set pool(running) 0
    set pool(limit) $jobs
    set pool(results) [dict create]
    set pool(done) 0
    set pool(total) [llength $cells]
    set pool(command) [list $tclsh $script]
    launch
    while {$pool(running) > 0} {
        vwait jadel::survey::pool(running)
    }
    set results $pool(results)
    array unset pool
    return $results
}

proc jadel::survey::launch {} {
    variable pool
    while {$pool(running) < $pool(limit) && [llength $pool(queue)]} {
        set cell [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set channel [open |[list {*}$pool(command) $cell 2>@1] r]
        fconfigure $channel -blocking 0
        set pool(output,$channel) ""
        fileevent $channel readable [list jadel::survey::finished $channel $cell]
        incr pool(running)
    }
}

proc jadel::survey::finished {channel cell} {
    variable pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set output $pool(output,$channel)
    unset pool(output,$channel)
    fconfigure $channel -blocking 1
    set crashed [catch {close $channel}]
    set lines [lsearch -all -inline -regexp [split $output \n] {^(pass|fail)( |$)}]
    if {[llength $lines] == 1 && !$crashed} {
        set line [lindex $lines 0]
        if {$line eq "pass"} {
            set entry [dict create status pass message ""]
        } else {
            regsub {^fail (jadel: )?} $line "" message
            set entry [dict create status fail message $message]
        }
    } else {
        set last [lindex [lsearch -all -inline -regexp [split $output \n] {\S}] end]
        set entry [dict create status fail \
            message "the extraction process ended without a result: [jadel::quote $last]"]
    }
    dict set pool(results) $cell $entry
    incr pool(done)
    jadel::note [format {[%d/%d] %s %s} $pool(done) $pool(total) $cell [dict get $entry status]]
    incr pool(running) -1
    launch
}

# Report

proc jadel::survey::report {summary command} {
    set cells [dict get $summary cells]
    set failed [dict get $summary failed]
    set passed [expr {[llength $cells] - [dict size $failed]}]
    set lines [list "# Extraction across the kit" ""]
    lappend lines "Generated by `$command` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        with [dict get $summary jobs] jobs in [format %.0f [dict get $summary seconds]] s.\
        A cell passes when Magic extracts it, netgen matches it uniquely against the kit CDL,\
        and every check of the RC netlist holds." ""
    lappend lines "| Cells | Pass | Fail |" "|---|---|---|" "| [llength $cells] | $passed | [dict size $failed] |" ""
    if {[dict size $failed]} {
        lappend lines "## Cells that fail" "" "| Cell | First message |" "|---|---|"
        dict for {cell message} $failed {
            lappend lines "| $cell | [string map {| \\|} [jadel::quote $message 200]] |"
        }
        lappend lines ""
    }
    foreach {key words} {unlisted "Failing cells with no `build:extract` row in `signoff/pending`"
                          stale "Cells with a `build:extract` row that now extract"} {
        if {[llength [dict get $summary $key]]} {
            lappend lines "$words: [join [dict get $summary $key] {, }]." ""
        }
    }
    return [join $lines \n]
}
