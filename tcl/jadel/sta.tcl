namespace eval jadel::sta {
    variable calculators {default arnoldi}
    variable digits 4
    # The other inputs' transition goes from 0 to this, in seconds, for the second reading.
    variable probe 1e-12
}

# Running OpenSTA

# OpenSTA returns 0 after warnings, so any warning or error line in its log fails the run.
proc jadel::sta::run {name folder lines {what ""}} {
    set sta [jadel::require_tool sta]
    jadel::make_folder $folder
    set script [jadel::write_file [file join $folder $name.tcl] [join $lines \n]\n]
    set log [file join $folder $name.log]
    if {$what eq ""} {
        set what "OpenSTA run $log"
    }
    set failed [catch {exec $sta -no_init -no_splash -exit $script > $log 2>@1} message]
    set text [expr {[file exists $log] ? [jadel::read_file $log] : ""}]
    foreach line [split $text \n] {
        if {[regexp -nocase {(^|\W)(warning|error)\M} $line]} {
            jadel::fail "$what: $line"
        }
    }
    if {$failed} {
        jadel::fail "$what failed: $message"
    }
    return [list $text $log]
}

proc jadel::sta::require {request keys what} {
    foreach key $keys {
        if {![dict exists $request $key]} {
            jadel::fail "$what: no $key given"
        }
    }
}

proc jadel::sta::readable {files what} {
    foreach file $files {
        if {![file readable $file]} {
            jadel::fail "$what: cannot read $file"
        }
    }
}

# Stage delay calculation

proc jadel::sta::dcalc {request} {
    variable calculators
    variable digits
    variable probe
    set what "OpenSTA dcalc"
    require $request {libraries verilog spef top driver related pin port slew values sinks folder} $what
    set what "OpenSTA dcalc of [dict get $request top]"
    readable [concat [dict get $request libraries] [list [dict get $request verilog] [dict get $request spef]]] $what
    set slew [dict get $request slew]
    if {![string is double -strict $slew] || $slew <= 0} {
        jadel::fail "$what: input slew '$slew' is not a positive time in seconds"
    }
    dict for {port value} [dict get $request values] {
        if {$value ni {0 1}} {
            jadel::fail "$what: port $port is tied to '$value'; use 0 or 1"
        }
    }
    if {[dict exists [dict get $request values] [dict get $request port]]} {
        jadel::fail "$what: the driven port [dict get $request port] is also tied"
    }
    if {![llength [dict get $request sinks]]} {
        jadel::fail "$what: no sink given"
    }
    set used [expr {[dict exists $request calculators] ? [dict get $request calculators] : $calculators}]

    set call [list stage_dcalc [lmap file [dict get $request libraries] {file normalize $file}] \
        [file normalize [dict get $request verilog]] [file normalize [dict get $request spef]]]
    foreach key {top driver related pin port slew values sinks} {
        lappend call [dict get $request $key]
    }
    lappend call $used $probe $digits
    lassign [run dcalc_[dict get $request top] [dict get $request folder] \
        [list [list source [jadel::path sta stage_dcalc.tcl]] $call]] text log
    return [parse_dcalc $text $log [dict replace $request calculators $used]]
}

# The log holds, for each calculator, report_dcalc's account of the cell arcs,
# then one "jadel" line for every cell and wire arc as OpenSTA's delay graph
# holds it, and the same lines again after the other inputs' transition moved.
proc jadel::sta::parse_dcalc {text log request} {
    set sections [sections $text $log]
    set result [dict create]
    foreach calculator [dict get $request calculators] {
        foreach name [list $calculator "$calculator probe"] {
            if {![dict exists $sections $name]} {
                jadel::fail "OpenSTA dcalc: no section for calculator '$name' in $log"
            }
        }
        set lines [dict get $sections $calculator]
        set arcs [arc_lines $lines $log $request]
        set probed [arc_lines [dict get $sections "$calculator probe"] $log $request]
        # A delay must not move; a slew that moves is OpenSTA's larger over another
        # arc into the pin, such as the other driver of a bus, and is kept and marked.
        set merged [dict create]
        dict for {key values} $arcs {
            foreach quantity {delay slew} {
                if {[dict get $values $quantity] eq [dict get $probed $key $quantity]} {
                    continue
                }
                if {$quantity eq "slew"} {
                    dict set merged $key 1
                    continue
                }
                jadel::fail [format "OpenSTA dcalc: the %s %s of the %s arc to %s under %s moves from %s to %s s when the other inputs' transition moves off zero; see %s" \
                    [lindex $key 2] $quantity {*}[lrange $key 0 1] $calculator \
                    [dict get $values $quantity] [dict get $probed $key $quantity] $log]
            }
        }
        check_report [blocks $lines $log] $arcs $calculator $log $request [dict get $sections time_unit]

        set entry [dict create driver {} sinks {}]
        foreach edge {rise fall} {
            set key [list cell [dict get $request driver] $edge]
            dict set entry driver $edge [dict merge [dict filter [dict get $arcs $key] key delay slew] \
                [dict create merged [dict exists $merged $key]]]
        }
        foreach sink [dict get $request sinks] {
            foreach edge {rise fall} {
                set key [list wire $sink $edge]
                dict set entry sinks $sink $edge [dict merge [dict filter [dict get $arcs $key] key delay slew] \
                    [dict create merged [dict exists $merged $key]]]
            }
        }
        dict set result $calculator $entry
    }
    return $result
}

proc jadel::sta::sections {text log} {
    set sections [dict create]
    set name ""
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^jadel time_unit (\S+)$} $line -> unit]} {
            if {![string is double -strict $unit] || $unit <= 0} {
                jadel::fail "OpenSTA dcalc: cannot read the time unit in $log: [jadel::quote $line]"
            }
            dict set sections time_unit $unit
        } elseif {[regexp {^jadel calculator (\S+( probe)?)$} $line -> name]} {
            if {[dict exists $sections $name]} {
                jadel::fail "OpenSTA dcalc: calculator '$name' appears twice in $log"
            }
            dict set sections $name {}
        } elseif {$line eq "jadel end"} {
            set ended 1
            set name ""
        } elseif {$name ne ""} {
            dict lappend sections $name $line
        }
    }
    if {!$ended} {
        jadel::fail "OpenSTA dcalc: $log does not end with 'jadel end'"
    }
    if {![dict exists $sections time_unit]} {
        jadel::fail "OpenSTA dcalc: no time unit in $log"
    }
    return $sections
}

# Arcs keyed by {kind node edge}, the node being the driver or the sink and
# the edge that of the driver's output.
proc jadel::sta::arc_lines {lines log request} {
    set driver [dict get $request driver]
    set from_pin $driver/[dict get $request related]
    set to_pin $driver/[dict get $request pin]
    set number {[0-9]\.[0-9]{8}e[-+][0-9]{2}}
    set arcs [dict create]
    foreach line $lines {
        if {![string match "jadel *" $line]} {
            continue
        }
        if {![regexp "^jadel (cell|wire) (\\S+) (\\S+) (\\S+) (\\S+) delay (-?$number) slew ($number)\$" $line \
                -> kind from from_edge to to_edge delay slew]} {
            jadel::fail "OpenSTA dcalc: cannot read line in $log: [jadel::quote $line]"
        }
        set edge [output_edge $to_edge $line $log]
        if {$kind eq "cell"} {
            if {$from ne $from_pin || $to ne $to_pin} {
                jadel::fail "OpenSTA dcalc: a cell arc from $from to $to is not the stage's arc in $log: [jadel::quote $line]"
            }
            set key [list cell $driver $edge]
            set what "arc $from to $to"
        } else {
            set sink [string map {/ :} $to]
            if {$from ne $to_pin || $sink ni [dict get $request sinks] || $from_edge ne $to_edge} {
                jadel::fail "OpenSTA dcalc: a wire arc from $from to $to is not one of the stage's in $log: [jadel::quote $line]"
            }
            set key [list wire $sink $edge]
            set what "wire arc from $from to $to"
        }
        if {[dict exists $arcs $key]} {
            jadel::fail "OpenSTA dcalc: two ${edge}s of the $what in $log; tie the side inputs so that one remains"
        }
        dict set arcs $key [dict create delay $delay slew $slew from_edge $from_edge to_edge $to_edge]
    }
    foreach edge {rise fall} {
        if {![dict exists $arcs [list cell $driver $edge]]} {
            jadel::fail "OpenSTA dcalc: no $edge of the arc $from_pin to $to_pin in $log"
        }
        foreach sink [dict get $request sinks] {
            if {![dict exists $arcs [list wire $sink $edge]]} {
                jadel::fail "OpenSTA dcalc: no $edge of the wire arc from $to_pin to $sink in $log"
            }
        }
    }
    return [dict map {key values} $arcs {
        dict create delay [expr {double([dict get $values delay])}] slew [expr {double([dict get $values slew])}] \
            from_edge [dict get $values from_edge] to_edge [dict get $values to_edge]
    }]
}

proc jadel::sta::output_edge {edge line log} {
    switch -- $edge {
        ^ - Z1 {return rise}
        v - Z0 {return fall}
    }
    jadel::fail "OpenSTA dcalc: cannot read the edge '[jadel::quote $edge]' in $log: [jadel::quote $line]"
}

# report_dcalc blocks, each from its "A ^ -> X ^" line to its dotted line
proc jadel::sta::blocks {lines log} {
    set blocks {}
    set block {}
    foreach line $lines {
        if {[regexp {^(\S+) (\S+) -> (\S+) (\S+)$} $line -> from from_edge to to_edge]} {
            if {[dict size $block]} {
                jadel::fail "OpenSTA dcalc: report_dcalc block without its end in $log before: [jadel::quote $line]"
            }
            set block [dict create arc [list $from $from_edge $to $to_edge] lines {}]
        } elseif {[string match {.....*} $line] && [string trim $line .] eq ""} {
            if {![dict size $block]} {
                jadel::fail "OpenSTA dcalc: report_dcalc block end without its arc line in $log"
            }
            lappend blocks $block
            set block {}
        } elseif {[dict size $block]} {
            dict lappend block lines $line
        }
    }
    if {[dict size $block]} {
        jadel::fail "OpenSTA dcalc: report_dcalc block for [dict get $block arc] has no end in $log"
    }
    return $blocks
}

proc jadel::sta::block_value {block label log} {
    set found {}
    foreach line [dict get $block lines] {
        if {[string match "$label = *" $line]} {
            if {![regexp "^$label = (-?\[0-9\]+\\.\[0-9\]+)\$" $line -> value]} {
                jadel::fail "OpenSTA dcalc: cannot read line in $log: [jadel::quote $line]"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        jadel::fail "OpenSTA dcalc: [llength $found] '$label' lines for [dict get $block arc] in $log; one expected"
    }
    return [lindex $found 0]
}

# Under arnoldi, report_dcalc prints the table at the load it passes to the
# report (0.1142 ns for straight_m1's rise, where arnoldi times with
# 0.1108 ns), so only the default calculator's delay is held to the delay
# graph. Its "Driver waveform slew" is not the graph's slew (0.2181 ns
# against 0.21819 ns on carry's rise at 0.25 ns), and report_dcalc prints no
# wire arc at all.
proc jadel::sta::check_report {blocks arcs calculator log request unit} {
    variable digits
    set related [dict get $request related]
    set pin [dict get $request pin]
    set allowance [expr {0.5 * 10.0 ** -$digits * $unit * 1.001}]
    foreach edge {rise fall} {
        set arc [dict get $arcs [list cell [dict get $request driver] $edge]]
        set wanted [list $related [dict get $arc from_edge] $pin [dict get $arc to_edge]]
        set matching {}
        foreach block $blocks {
            if {[dict get $block arc] eq $wanted} {
                lappend matching $block
            }
        }
        if {[llength $matching] != 1} {
            jadel::fail "OpenSTA dcalc: [llength $matching] report_dcalc blocks for '$wanted' under $calculator in $log; one expected"
        }
        set block [lindex $matching 0]
        set delay [block_value $block Delay $log]
        set slew [block_value $block Slew $log]
        if {$calculator ne "default"} {
            continue
        }
        block_value $block "Driver waveform slew" $log
        if {abs($delay * $unit - [dict get $arc delay]) > $allowance} {
            jadel::fail [format "OpenSTA dcalc: report_dcalc gives the %s delay as %s and the delay graph as %.6g s in %s" \
                $edge $delay [dict get $arc delay] $log]
        }
    }
}

# SDF read back

proc jadel::sta::read_sdf {libraries verilog top sdf folder} {
    set what "OpenSTA read of $sdf"
    readable [concat $libraries [list $verilog $sdf]] $what
    set call [list read_annotated [lmap file $libraries {file normalize $file}] [file normalize $verilog] $top \
        [file normalize $sdf]]
    lassign [run sdf_$top $folder [list [list source [jadel::path sta read_sdf.tcl]] $call]] text log
    return [parse_annotated $text $log]
}

# Annotated arcs keyed by {from to when}, with the output edge's delay in seconds
proc jadel::sta::parse_annotated {text log} {
    set number {-?[0-9]\.[0-9]{8}e[-+][0-9]{2}}
    set result [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {$line eq "jadel end"} {
            set ended 1
            continue
        }
        if {![string match "jadel *" $line]} {
            continue
        }
        if {![regexp "^jadel annotated (\\S+) (\\S+) (\\S+) (\\S+) when \\{(.*)\\} min ($number) max ($number)\$" $line \
                -> from from_edge to to_edge when low high]} {
            jadel::fail "OpenSTA SDF read: cannot read line in $log: [jadel::quote $line]"
        }
        if {$low != $high} {
            jadel::fail "OpenSTA SDF read: the arc $from to $to holds $low s as its minimum and $high s as its maximum in $log"
        }
        set edge [output_edge $to_edge $line $log]
        set key [list $from $to $when]
        if {[dict exists $result $key $edge] && [dict get $result $key $edge] != $high} {
            jadel::fail "OpenSTA SDF read: the $edge of $from to $to holds two values in $log"
        }
        dict set result $key $edge [expr {double($high)}]
    }
    if {!$ended} {
        jadel::fail "OpenSTA SDF read: $log does not end with 'jadel end'"
    }
    return $result
}
