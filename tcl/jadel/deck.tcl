namespace eval jadel::deck {
    # Print step, bounds of the internal step, and the half-period tail after the slowest input ramp.
    # A 5 ps ceiling made the flat tails cost most of a run, so the ceiling is 10 ps
    # and the templates tighten ngspice's truncation and relative tolerances instead.
    variable step 10e-12
    variable tmax ""
    variable tmax_bounds {1e-12 10e-12}
    variable settle 8e-9

    # The tail grows by 5 ns per pF of the largest load, the 1% settling time of a
    # 1 kOhm drive; buf_8 at 5 pF otherwise needs two longer reruns.
    variable settle_per_farad 5e3
    variable start 0.1e-9
}

# Templates

proc jadel::deck::template {name} {
    return [jadel::read_file [jadel::path templates $name.sp]]
}

# A block between "*@begin NAME" and "*@end NAME" lines, and the template with the block replaced by @NAME@.
proc jadel::deck::block {text name} {
    set pattern "\n\\*@begin $name\n(.*?)\n\\*@end $name\n"
    if {![regexp $pattern $text - body]} {
        jadel::fail "template has no $name block"
    }
    regsub $pattern $text "\n@[string toupper $name]S@\n" rest
    return [list $body $rest]
}

proc jadel::deck::fill {text mapping} {
    set pairs {}
    dict for {key value} $mapping {
        lappend pairs @$key@ $value
    }
    set result [string map $pairs $text]
    if {[regexp {@[A-Z0-9_]+@} $result left]} {
        jadel::fail "template placeholder $left was not filled"
    }
    return $result
}

proc jadel::deck::number {value} {
    return [format %.6g $value]
}

# Input waveform

# Times of the normalized driver waveform at one slew, interpolated in slew and
# extrapolated linearly past the table.
proc jadel::deck::waveform_times {waveform slew} {
    set slews [dict get $waveform slews]
    set rows [dict get $waveform times]
    set count [llength $slews]
    if {$count == 1} {
        set scale [expr {$slew / [lindex $slews 0]}]
        return [lmap time [lindex $rows 0] {expr {$time * $scale}}]
    }
    set i 0
    while {$i < $count - 2 && $slew > [lindex $slews [expr {$i + 1}]]} {
        incr i
    }
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set weight [expr {($slew - $s0) / ($s1 - $s0)}]
    set result {}
    foreach t0 [lindex $rows $i] t1 [lindex $rows [expr {$i + 1}]] {
        lappend result [expr {$t0 + $weight * ($t1 - $t0)}]
    }
    return $result
}

# PWL pairs for one edge starting at time start, in seconds and volts, from and to a rail.
proc jadel::deck::edge {waveform slew start vdd rising} {
    set unit [dict get $waveform time_unit]
    set times [waveform_times $waveform [expr {$slew / $unit}]]
    set pairs {}
    foreach level [dict get $waveform voltages] time $times {
        set voltage [expr {$rising ? $level * $vdd : (1.0 - $level) * $vdd}]
        lappend pairs [expr {$start + $time * $unit}] $voltage
    }
    return $pairs
}

proc jadel::deck::ramp_length {waveform slew} {
    set unit [dict get $waveform time_unit]
    set times [waveform_times $waveform [expr {$slew / $unit}]]
    return [expr {([lindex $times end] - [lindex $times 0]) * $unit}]
}

# Input rises at first, then falls at second (or the reverse when first_rising is 0).
proc jadel::deck::pulse {waveform slew first second vdd first_rising} {
    set initial [expr {$first_rising ? 0.0 : $vdd}]
    set pairs [list 0 $initial]
    lappend pairs {*}[edge $waveform $slew $first $vdd $first_rising]
    lappend pairs {*}[edge $waveform $slew $second $vdd [expr {!$first_rising}]]
    return [join [lmap value $pairs {number $value}] " "]
}

# Ports

# Subcircuit connections for one copy: supplies to the rails, side inputs to their
# state, the driven pin to its source and other pins to nodes of their own.
proc jadel::deck::ports {ports mapping suffix} {
    set nodes {}
    foreach port $ports {
        if {$port in {VPWR VPB}} {
            lappend nodes high
        } elseif {$port in {VGND VNB}} {
            lappend nodes low
        } elseif {[dict exists $mapping $port]} {
            lappend nodes [dict get $mapping $port]
        } else {
            lappend nodes open${suffix}_[string tolower $port]
        }
    }
    return [join $nodes " "]
}

proc jadel::deck::side_nodes {side} {
    set mapping [dict create]
    dict for {pin value} $side {
        dict set mapping $pin [expr {$value ? "high" : "low"}]
    }
    return $mapping
}

# Arc deck

# One deck for one arc and side state; the copies are the (slew, load) points in seconds and farads.
proc jadel::deck::arc {args} {
    variable step
    variable tmax
    variable settle
    variable settle_per_farad
    variable start
    set options [dict merge [dict create -extra {} -settle ""] $args]
    foreach key {-cell -netlist -ports -corner -arc -points -waveform -thresholds} {
        if {![dict exists $options $key]} {
            jadel::fail "deck::arc needs $key"
        }
    }
    dict with options {}
    set vdd [dict get [jadel::kit::corner ${-corner}] vdd]
    set related [dict get ${-arc} related_pin]
    set pin [dict get ${-arc} pin]
    set negative [expr {[dict get ${-arc} sense] eq "negative_unate"}]
    set levels ${-thresholds}

    # Edge 1 is the rising input, edge 2 the falling one.
    set out1 [expr {$negative ? "fall" : "rise"}]
    set out2 [expr {$negative ? "rise" : "fall"}]
    set all [concat ${-points} ${-extra}]
    set longest 0.0
    set shortest Inf
    foreach point $all {
        set length [ramp_length ${-waveform} [lindex $point 0]]
        set longest [expr {max($longest, $length)}]
        set shortest [expr {min($shortest, $length)}]
    }
    if {${-settle} eq ""} {
        set heaviest [tcl::mathfunc::max {*}[lmap point $all {lindex $point 1}]]
        set -settle [expr {$settle + $settle_per_farad * $heaviest}]
    }
    set half [expr {$longest + ${-settle}}]
    set t1 $start
    set t2 [expr {$start + $half}]
    set end1 [expr {$t2}]
    set end2 [expr {$t2 + $half}]

    set text [template arc]
    lassign [block $text copy] copy text
    lassign [block $text measure] measure text
    set copies {}
    set measures {}
    set saves {}
    set mapping [side_nodes [dict get ${-arc} side]]
    set k 0
    foreach point $all {
        lassign $point slew load
        dict set mapping $related in$k
        dict set mapping $pin out$k
        lappend copies [fill $copy [dict create K $k \
            RAMP [pulse ${-waveform} $slew $t1 $t2 $vdd 1] \
            PORTS [ports ${-ports} $mapping $k] CELL ${-cell} LOAD [number $load]]]
        lappend measures [fill $measure [dict create K $k \
            IN1 [number [expr {[dict get $levels input_threshold_pct_rise] / 100.0 * $vdd}]] \
            IN2 [number [expr {[dict get $levels input_threshold_pct_fall] / 100.0 * $vdd}]] \
            OUT1 [number [expr {[dict get $levels output_threshold_pct_$out1] / 100.0 * $vdd}]] \
            OUT2 [number [expr {[dict get $levels output_threshold_pct_$out2] / 100.0 * $vdd}]] \
            SA1 [number [slew_level $levels $out1 first $vdd]] SB1 [number [slew_level $levels $out1 second $vdd]] \
            SA2 [number [slew_level $levels $out2 first $vdd]] SB2 [number [slew_level $levels $out2 second $vdd]] \
            INEDGE1 rise INEDGE2 fall OUTEDGE1 $out1 OUTEDGE2 $out2 \
            T1 [number $t1] T2 [number $t2] END1 [number $end1] END2 [number $end2]]]
        lappend saves v(in$k) v(out$k)
        incr k
    }
    set deck [fill $text [dict create \
        CELL ${-cell} RELATED $related PIN $pin WHEN [expr {[dict get ${-arc} when] eq "" ? "always" : [dict get ${-arc} when]}] \
        POINTS [llength $all] HEADER [jadel::spice::header ${-corner}] NETLIST ${-netlist} \
        COPYS [join $copies \n] MEASURES [join $measures \n] SAVES [join $saves " "] \
        STEP [number $step] STOP [number [expr {$end2 + 5 * $step}]] TMAX [number [internal_step $shortest]]]]
    return [dict create text $deck count [llength $all] grid [llength ${-points}] \
        out1 $out1 out2 $out2 vdd $vdd settle ${-settle}]
}

# A 10 ps internal step on a 17 ps input ramp left the fastest output slews 2.7 ps off a
# 1 ps run; a third of the shortest ramp keeps them within 1 ps. The step stops at 5 ps,
# because slower rows still give fast output edges at their smallest loads, and a 10 ps
# ceiling left inv_1's transitions 1.7 ps off a 1 ps run (0.65 ps with 5 ps).
proc jadel::deck::internal_step {shortest} {
    variable tmax
    variable tmax_bounds
    if {$tmax ne ""} {
        return $tmax
    }
    lassign $tmax_bounds least most
    return [expr {min($most, max($least, $shortest / 3.0))}]
}

# Output level where the slew measure starts (first) or stops (second) for an output edge.
proc jadel::deck::slew_level {levels edge which vdd} {
    set lower [expr {[dict get $levels slew_lower_threshold_pct_$edge] / 100.0 * $vdd}]
    set upper [expr {[dict get $levels slew_upper_threshold_pct_$edge] / 100.0 * $vdd}]
    if {$edge eq "rise"} {
        return [expr {$which eq "first" ? $lower : $upper}]
    }
    return [expr {$which eq "first" ? $upper : $lower}]
}

# Results of an arc deck: per copy, delay and transition of each output edge in seconds.
# A copy that has not settled within 1% of the rail fails the deck.
proc jadel::deck::arc_results {deck log thresholds} {
    set vdd [dict get $deck vdd]
    set derate [dict get $thresholds slew_derate_from_library]
    # Settling is judged first, because an output that has not settled also fails its measures.
    set finals {}
    for {set k 0} {$k < [dict get $deck count]} {incr k} {
        lappend finals e1_$k e2_$k
    }
    set values [jadel::spice::values $log $finals]
    set unsettled {}
    for {set k 0} {$k < [dict get $deck count]} {incr k} {
        foreach half {1 2} {
            set edge [dict get $deck out$half]
            set final [dict get $values e${half}_$k]
            set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
            if {abs($final - $rail) > 0.01 * $vdd} {
                lappend unsettled "copy $k $edge at [format %.3f $final] V"
            }
        }
    }
    if {[llength $unsettled]} {
        return -code error -errorcode {JADEL UNSETTLED} \
            "jadel: output not settled: [join [lrange $unsettled 0 3] {; }]"
    }

    set names {}
    for {set k 0} {$k < [dict get $deck count]} {incr k} {
        lappend names d1_$k s1_$k d2_$k s2_$k
    }
    set values [jadel::spice::values $log $names]
    set results {}
    for {set k 0} {$k < [dict get $deck count]} {incr k} {
        set row [dict create]
        foreach half {1 2} {
            set edge [dict get $deck out$half]
            set transition [expr {[dict get $values s${half}_$k] / $derate}]
            if {$transition <= 0} {
                jadel::fail "copy $k $edge transition is not positive"
            }
            dict set row cell_$edge [dict get $values d${half}_$k]
            dict set row ${edge}_transition $transition
        }
        lappend results $row
    }
    return $results
}

# Capacitance deck

proc jadel::deck::capacitance {args} {
    variable step
    variable tmax
    variable start
    set options [dict merge [dict create -slew 0.1e-9 -settle 2e-9] $args]
    foreach key {-cell -netlist -ports -corner -pin -side -waveform} {
        if {![dict exists $options $key]} {
            jadel::fail "deck::capacitance needs $key"
        }
    }
    dict with options {}
    set vdd [dict get [jadel::kit::corner ${-corner}] vdd]
    set half [expr {[ramp_length ${-waveform} ${-slew}] + ${-settle}}]
    set t1 $start
    set t2 [expr {$start + $half}]
    set end1 $t2
    set end2 [expr {$t2 + $half}]
    set mapping [side_nodes ${-side}]
    dict set mapping ${-pin} in
    set text [fill [template capacitance] [dict create \
        CELL ${-cell} RELATED ${-pin} WHEN [expr {[llength ${-side}] ? ${-side} : "always"}] \
        HEADER [jadel::spice::header ${-corner}] NETLIST ${-netlist} \
        RAMP [pulse ${-waveform} ${-slew} $t1 $t2 $vdd 1] PORTS [ports ${-ports} $mapping ""] LOADS "" \
        T1 [number $t1] T2 [number $t2] END1 [number $end1] END2 [number $end2] \
        STEP [number $step] STOP [number [expr {$end2 + 5 * $step}]] TMAX [number [internal_step [ramp_length ${-waveform} ${-slew}]]]]]
    return [dict create text $text vdd $vdd]
}

# Rise and fall capacitance in farads from the charge over the swing.
proc jadel::deck::capacitance_results {deck log} {
    set vdd [dict get $deck vdd]
    set values [jadel::spice::values $log {q1 q2 e1 e2}]
    if {abs([dict get $values e1] - $vdd) > 0.01 * $vdd || abs([dict get $values e2]) > 0.01 * $vdd} {
        jadel::fail "capacitance deck input did not reach the rails"
    }
    set rise [expr {-[dict get $values q1] / $vdd}]
    set fall [expr {[dict get $values q2] / $vdd}]
    if {$rise <= 0 || $fall <= 0} {
        jadel::fail "pin charge has the wrong sign: rise [format %.3g $rise] F, fall [format %.3g $fall] F"
    }
    return [dict create rise $rise fall $fall]
}

# Receiver capacitance deck

# Input levels in volts where C1's window starts, where it hands over to C2's
# and where C2's ends, for a rising or a falling input. Each window ends at the
# threshold the edge reaches last, so a falling input's C2 ends at its lower
# slew threshold.
proc jadel::deck::receiver_levels {levels edge vdd} {
    switch -- $edge {
        rise {
            set percents [list 0.0 [dict get $levels input_threshold_pct_rise] [dict get $levels slew_upper_threshold_pct_rise]]
        }
        fall {
            set percents [list 100.0 [dict get $levels input_threshold_pct_fall] [dict get $levels slew_lower_threshold_pct_fall]]
        }
        default {
            jadel::fail "receiver windows need a rise or fall input, not '$edge'"
        }
    }
    lassign $percents first middle last
    if {!($first < $middle && $middle < $last) && !($first > $middle && $middle > $last)} {
        jadel::fail "receiver windows of a $edge input need the delay threshold between the edge's start and its far slew threshold, not [join $percents {, }] %"
    }
    return [lmap percent $percents {expr {$percent / 100.0 * $vdd}}]
}

# Time at which an edge, given as PWL time and voltage pairs, first reaches a level.
proc jadel::deck::crossing {pairs level} {
    foreach {t0 v0} [lrange $pairs 0 end-2] {t1 v1} [lrange $pairs 2 end] {
        if {$v1 != $v0 && ($level - $v0) * ($level - $v1) <= 0} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    jadel::fail "the input edge never reaches [number $level] V"
}

# One deck for one input pin and side state with a copy per slew in seconds.
# ngspice's integ takes only numbers for its bounds, so the window times are
# worked out here from the PWL edge as the copy's source prints it. They are
# printed with nine digits, because with six buf_8's C2 of a falling 10 ps input,
# 10 ns into its deck, came out 0.4% high.
proc jadel::deck::receiver {args} {
    variable step
    variable start
    set options [dict merge [dict create -settle 2e-9] $args]
    foreach key {-cell -netlist -ports -corner -pin -side -waveform -slews -thresholds} {
        if {![dict exists $options $key]} {
            jadel::fail "deck::receiver needs $key"
        }
    }
    dict with options {}
    if {![llength ${-slews}]} {
        jadel::fail "deck::receiver needs at least one slew"
    }
    set vdd [dict get [jadel::kit::corner ${-corner}] vdd]
    set lengths [lmap slew ${-slews} {ramp_length ${-waveform} $slew}]
    set half [expr {[tcl::mathfunc::max {*}$lengths] + ${-settle}}]
    set t1 $start
    set t2 [expr {$start + $half}]
    set levels [dict create rise [receiver_levels ${-thresholds} rise $vdd] fall [receiver_levels ${-thresholds} fall $vdd]]

    set text [template receiver]
    lassign [block $text copy] copy text
    lassign [block $text measure] measure text
    set copies {}
    set measures {}
    set saves {}
    set mapping [side_nodes ${-side}]
    set k 0
    foreach slew ${-slews} {
        dict set mapping ${-pin} in$k
        lappend copies [fill $copy [dict create K $k RAMP [pulse ${-waveform} $slew $t1 $t2 $vdd 1] \
            PORTS [ports ${-ports} $mapping $k] CELL ${-cell}]]
        set bounds [dict create K $k]
        foreach edge {rise fall} begin [list $t1 $t2] {
            set pairs [lmap value [edge ${-waveform} $slew $begin $vdd [expr {$edge eq "rise"}]] {number $value}]
            lassign [dict get $levels $edge] - middle last
            foreach index {0 1 2} time [list [lindex $pairs 0] [crossing $pairs $middle] [crossing $pairs $last]] {
                dict set bounds [string toupper $edge]$index [format %.9g $time]
            }
        }
        lappend measures [fill $measure $bounds]
        lappend saves v(in$k) i(vin$k)
        incr k
    }
    set deck [fill $text [dict create \
        CELL ${-cell} RELATED ${-pin} WHEN [expr {[llength ${-side}] ? ${-side} : "always"}] \
        POINTS [llength ${-slews}] HEADER [jadel::spice::header ${-corner}] NETLIST ${-netlist} \
        COPYS [join $copies \n] MEASURES [join $measures \n] SAVES [join $saves " "] \
        STEP [number $step] STOP [number [expr {$t2 + $half + 5 * $step}]] \
        TMAX [number [internal_step [tcl::mathfunc::min {*}$lengths]]]]]
    return [dict create text $deck count [llength ${-slews}] vdd $vdd levels $levels]
}

proc jadel::deck::receiver_names {count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        foreach edge {rise fall} {
            lappend names q1${edge}_$k q2${edge}_$k v0${edge}_$k v1${edge}_$k v2${edge}_$k
        }
    }
    return $names
}

# Per copy, C1 and C2 of the rising and the falling input in farads, keyed by
# their Liberty table names. Each window's charge is taken over the voltage it
# spans, and the input must stand at the window's levels at its bounds.
proc jadel::deck::receiver_results {deck log} {
    set vdd [dict get $deck vdd]
    set count [dict get $deck count]
    set values [jadel::spice::values $log [receiver_names $count]]
    set results {}
    for {set k 0} {$k < $count} {incr k} {
        set row [dict create]
        foreach edge {rise fall} {
            set levels [dict get $deck levels $edge]
            foreach index {0 1 2} level $levels {
                set found [dict get $values v$index${edge}_$k]
                if {abs($found - $level) > 0.01 * $vdd} {
                    jadel::fail "receiver deck copy $k: the $edge input stands at [format %.3f $found] V where its window needs [format %.3f $level] V"
                }
            }
            foreach window {1 2} {
                set swing [expr {[lindex $levels $window] - [lindex $levels $window-1]}]
                set value [expr {-[dict get $values q$window${edge}_$k] / $swing}]
                if {!($value > 0)} {
                    jadel::fail "receiver deck copy $k: C$window of the $edge input has the wrong sign, [format %.3g $value] F"
                }
                dict set row receiver_capacitance${window}_$edge $value
            }
        }
        lappend results $row
    }
    return $results
}
