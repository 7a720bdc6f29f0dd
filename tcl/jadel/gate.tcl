namespace eval jadel::gate {
    # Pending rows naming an accuracy gate: signoff's tables against ngspice and
    # kit median, and our own gates, whose rows are keyed by the gate's name.
    variable signoff_gates {arcs reference}
    variable own_gates {unseen stages paths}
}

# Liberty reading

proc jadel::gate::read_liberty {tool file} {
    if {![file readable $file]} {
        jadel::fail "no Liberty file $file"
    }
    jadel::require_tool $tool
    set file [file normalize $file]
    set folder [jadel::build_path gate]
    jadel::make_folder $folder
    switch -- $tool {
        sta {
            set script [file join $folder read_[file rootname [file tail $file]].tcl]
            jadel::write_file $script "read_liberty {$file}\nputs \"cells read: \[llength \[get_lib_cells */*\]\]\"\nexit\n"
            set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
            set pattern {(?i)warning|error}
        }
        yosys {
            set status [catch {exec yosys -p "read_liberty -lib \"$file\"" 2>@1} output]
            set pattern {(?i)warning:|error}
        }
        default {
            jadel::fail "no Liberty reader named $tool"
        }
    }
    set problems {}
    foreach line [split $output \n] {
        if {[regexp $pattern $line]} {
            lappend problems [string trim $line]
        }
    }
    if {$status} {
        lappend problems "$tool exited with an error"
    }
    if {$tool eq "sta" && ![regexp {cells read: ([1-9][0-9]*)} $output]} {
        lappend problems "OpenSTA read no cell"
    }
    if {[llength $problems]} {
        jadel::fail "$tool on [file tail $file]: [join [lrange $problems 0 4] {; }]"
    }
    return $output
}

# Pending list

proc jadel::gate::pending_rows {file} {
    if {![file readable $file]} {
        jadel::fail "no pending list at $file"
    }
    set rows {}
    set number 0
    foreach line [split [jadel::read_file $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line - key reason]} {
            jadel::fail "pending line $number has no reason: [jadel::quote $line]"
        }
        set parts [split $key :]
        if {[llength $parts] < 2 || [lindex $parts 0] eq "" || [lindex $parts 1] eq ""} {
            jadel::fail "pending line $number key is not NAME:CHECK or NAME:CHECK:ITEM: [jadel::quote $key]"
        }
        lappend rows [dict create key $key name [lindex $parts 0] check [lindex $parts 1] reason $reason line $number]
    }
    return $rows
}

# An accuracy gate may stand on the list only when signoff itself can't judge it
# and an own check stands in, which its reason says with 'tool:'.
proc jadel::gate::pending {file} {
    variable signoff_gates
    variable own_gates
    set rows [pending_rows $file]
    set wrong {}
    foreach row $rows {
        set gate [expr {[dict get $row check] in $signoff_gates || [dict get $row name] in $own_gates}]
        if {$gate && ![string match tool:* [dict get $row reason]]} {
            lappend wrong "line [dict get $row line]: [dict get $row key]"
        }
    }
    if {[llength $wrong]} {
        jadel::fail "accuracy gates on the pending list: [join $wrong {; }]"
    }
    return $rows
}
