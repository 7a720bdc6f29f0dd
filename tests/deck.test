source [file join [file dirname [info script]] setup.tcl]

set corner typical
set vdd [dict get [jadel::kit::corner $corner] vdd]
set kit_netlist [jadel::kit::path spice]
set kit_thresholds [jadel::kit::thresholds [jadel::kit::header_text $corner]]
set waveform [jadel::characterise::waveform $corner]

proc cell_arc {related pin sense} {
    return [dict create related_pin $related pin $pin sense $sense side {} when {} timing_type combinational]
}

# Arc deck of a kit cell on the kit's own netlist; extra arguments go to jadel::deck::arc.
proc arc_deck {cell arc points thresholds args} {
    global corner kit_netlist waveform
    set cell [jadel::kit::cell_name $cell]
    return [jadel::deck::arc -cell $cell -netlist $kit_netlist -ports [jadel::kit::cdl_ports $cell] \
        -corner $corner -arc $arc -points $points -waveform $waveform -thresholds $thresholds {*}$args]
}

proc run_deck {name deck} {
    set runs [jadel::spice::run_decks [list [dict create name $name text [dict get $deck text]]]]
    return [dict get $runs $name log]
}

# Threshold levels

proc thresholds {input_rise input_fall output_rise output_fall slew_rise slew_fall derate} {
    return [dict create \
        input_threshold_pct_rise $input_rise input_threshold_pct_fall $input_fall \
        output_threshold_pct_rise $output_rise output_threshold_pct_fall $output_fall \
        slew_lower_threshold_pct_rise [lindex $slew_rise 0] slew_upper_threshold_pct_rise [lindex $slew_rise 1] \
        slew_lower_threshold_pct_fall [lindex $slew_fall 0] slew_upper_threshold_pct_fall [lindex $slew_fall 1] \
        slew_derate_from_library $derate]
}

# Trigger and target of every measure of copy k, levels in percent of VDD.
proc measure_levels {text k} {
    global vdd
    set levels [dict create]
    set pattern {^\.measure tran ([ds][12])_(\d+) trig v\((\w+)\) val=(\S+) (rise|fall)=1 td=\S+ targ v\((\w+)\) val=(\S+) (rise|fall)=1 td=\S+$}
    foreach line [split $text \n] {
        if {[regexp $pattern $line - name copy trig_node trig_level trig_edge targ_node targ_level targ_edge] && $copy == $k} {
            dict set levels $name [list [string trimright $trig_node 0123456789] \
                [format %.4g [expr {$trig_level / $vdd * 100}]] $trig_edge \
                [string trimright $targ_node 0123456789] \
                [format %.4g [expr {$targ_level / $vdd * 100}]] $targ_edge]
        }
    }
    return $levels
}

proc levels_of_deck {sense thresholds} {
    set deck [arc_deck buf_1 [cell_arc A X $sense] {{0.01e-9 0.0005e-12} {0.1e-9 0.01e-12}} $thresholds]
    return [lmap k {0 1} {measure_levels [dict get $deck text] $k}]
}

set first_order [thresholds 40 60 45 55 {10 90} {30 70} 0.5]
set second_order [thresholds 60 40 55 45 {30 70} {10 90} 0.5]

test deck-1 {negative unate: each measure uses the level of its own edge} -body {
    levels_of_deck negative_unate $first_order
} -result [lrepeat 2 {d1 {in 40 rise out 55 fall} s1 {out 70 fall out 30 fall} d2 {in 60 fall out 45 rise} s2 {out 10 rise out 90 rise}}]

test deck-2 {negative unate with rise and fall levels swapped} -body {
    levels_of_deck negative_unate $second_order
} -result [lrepeat 2 {d1 {in 60 rise out 45 fall} s1 {out 90 fall out 10 fall} d2 {in 40 fall out 55 rise} s2 {out 30 rise out 70 rise}}]

test deck-3 {positive unate: each measure uses the level of its own edge} -body {
    levels_of_deck positive_unate $first_order
} -result [lrepeat 2 {d1 {in 40 rise out 45 rise} s1 {out 10 rise out 90 rise} d2 {in 60 fall out 55 fall} s2 {out 70 fall out 30 fall}}]

test deck-4 {positive unate with rise and fall levels swapped} -body {
    levels_of_deck positive_unate $second_order
} -result [lrepeat 2 {d1 {in 60 rise out 55 rise} s1 {out 30 rise out 70 rise} d2 {in 40 fall out 45 fall} s2 {out 90 fall out 10 fall}}]

# Results of a one-copy deck from given measure values.
proc results_log {values} {
    set log "  Measurements for Transient Analysis\n\n"
    foreach {name value} $values {
        append log [format "%-20s=  %s\n" $name $value]
    }
    return $log
}

set settled {d1_0 2.0e-11 s1_0 1.5e-11 e1_0 1.0e-4 d2_0 3.0e-11 s2_0 2.5e-11 e2_0 1.7999}

test deck-5 {arc_results divides the measured slew by slew_derate_from_library} -body {
    set deck [arc_deck inv_1 [cell_arc A Y negative_unate] {{0.01e-9 0.0005e-12}} $first_order]
    set row [lindex [jadel::deck::arc_results $deck [results_log $settled] $first_order] 0]
    lmap key {cell_fall fall_transition cell_rise rise_transition} {format %.4g [dict get $row $key]}
} -result {2e-11 3e-11 3e-11 5e-11}

# Driver waveform

# Time at which the PWL pairs first cross level.
proc crossing {pairs level} {
    foreach {t0 v0} [lrange $pairs 0 end-2] {t1 v1} [lrange $pairs 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    error "the edge never crosses $level V"
}

test deck-6 {the ramp's 20% to 80% time is the index slew, inside and past the kit's waveform table} -body {
    set lower [expr {[dict get $kit_thresholds slew_lower_threshold_pct_rise] / 100.0 * $vdd}]
    set upper [expr {[dict get $kit_thresholds slew_upper_threshold_pct_rise] / 100.0 * $vdd}]
    set results {}
    foreach slew {0.1224745e-9 0.2e-9 5e-9} {
        set rise [jadel::deck::edge $waveform $slew 1e-9 $vdd 1]
        set fall [jadel::deck::edge $waveform $slew 1e-9 $vdd 0]
        set rising [expr {[crossing $rise $upper] - [crossing $rise $lower]}]
        set falling [expr {[crossing $fall $lower] - [crossing $fall $upper]}]
        lappend results [near $rising $slew 1e-15] [near $falling $slew 1e-15]
    }
    set results
} -result {1 1 1 1 1 1}

test deck-7 {a rising and a falling edge mirror each other} -body {
    set results {}
    foreach slew {0.01e-9 0.2e-9 5e-9} {
        set rise [jadel::deck::edge $waveform $slew 2e-9 $vdd 1]
        set fall [jadel::deck::edge $waveform $slew 2e-9 $vdd 0]
        set mirrored 1
        foreach {t0 v0} $rise {t1 v1} $fall {
            if {$t0 != $t1 || ![near [expr {$v0 + $v1}] $vdd 1e-12]} {
                set mirrored 0
            }
        }
        lappend results $mirrored [expr {[lindex $rise 1] == 0.0 && [lindex $rise end] == $vdd}]
    }
    set results
} -result {1 1 1 1 1 1}

# Settle rule

proc settle_case {values} {
    global kit_thresholds
    set deck [arc_deck inv_1 [cell_arc A Y negative_unate] {{0.01e-9 0.0005e-12}} $kit_thresholds]
    if {[catch {jadel::deck::arc_results $deck [results_log $values] $kit_thresholds} message options]} {
        return [dict get $options -errorcode]
    }
    return pass
}

test deck-8 {an output just inside 1% of its rail passes, one just past fails as unsettled} -body {
    set results {}
    foreach {name value} {e1_0 0.0179 e1_0 0.0181 e2_0 1.7821 e2_0 1.7819} {
        lappend results [settle_case [dict replace $settled $name $value]]
    }
    set results
} -result {pass {JADEL UNSETTLED} pass {JADEL UNSETTLED}}

# inv_1 rising into 0.18 pF needs a tail of 3 to 5 ns to come within 1% of VDD. A 3 ns
# tail still sees every crossing, while a 0.1 ns tail ends before the output slew does.
test deck-9 {a tail too short for the load fails as unsettled} -body {
    set results {}
    foreach settle {3e-9 0.1e-9} {
        set deck [arc_deck inv_1 [cell_arc A Y negative_unate] {{0.01e-9 0.181284e-12}} $kit_thresholds -settle $settle]
        set log [run_deck deck/settle_$settle $deck]
        catch {jadel::deck::arc_results $deck $log $kit_thresholds} message options
        lappend results $settle [dict get $options -errorcode]
    }
    set results
} -result {3e-9 {JADEL UNSETTLED} 0.1e-9 {JADEL UNSETTLED}}

# Time step

test deck-10 {delays at the default step agree with a 1 ps run within 0.5 ps} -body {
    set points {{0.01e-9 0.0005e-12} {0.01e-9 0.0254232e-12} {0.282311e-9 0.0005e-12} {0.282311e-9 0.0254232e-12}}
    set arc [cell_arc A Y negative_unate]
    set coarse [arc_deck inv_1 $arc $points $kit_thresholds]
    set coarse_rows [jadel::deck::arc_results $coarse [run_deck deck/step_default $coarse] $kit_thresholds]
    set jadel::deck::step 1e-12
    set jadel::deck::tmax 1e-12
    set fine [arc_deck inv_1 $arc $points $kit_thresholds]
    set fine_rows [jadel::deck::arc_results $fine [run_deck deck/step_1ps $fine] $kit_thresholds]
    set delay 0.0
    set slew 0.0
    foreach row $coarse_rows other $fine_rows {
        foreach key {cell_rise cell_fall} {
            set delay [expr {max($delay, abs([dict get $row $key] - [dict get $other $key]))}]
        }
        foreach key {rise_transition fall_transition} {
            set slew [expr {max($slew, abs([dict get $row $key] - [dict get $other $key]))}]
        }
    }
    if {$delay <= 0.5e-12} {
        return "within 0.5 ps"
    }
    format "delay off by %.3f ps, slew by %.3f ps" [expr {$delay * 1e12}] [expr {$slew * 1e12}]
} -cleanup {
    set jadel::deck::step 10e-12
    set jadel::deck::tmax ""
} -result {within 0.5 ps}

# Pin capacitance

proc capacitance_deck {} {
    global corner kit_netlist waveform
    set cell [jadel::kit::cell_name inv_1]
    return [jadel::deck::capacitance -cell $cell -netlist $kit_netlist -ports [jadel::kit::cdl_ports $cell] \
        -corner $corner -pin A -side {} -waveform $waveform]
}

# Gate area 1.65 um x 0.15 um = 0.25 um^2 at 8 to 10 fF/um^2 is 2.0 to 2.5 fF,
# plus overlap and Miller charge, so roughly 2 to 3 fF.
test deck-11 {inv_1 A rise and fall capacitance lies between 1 fF and 5 fF} -body {
    set deck [capacitance_deck]
    set result [jadel::deck::capacitance_results $deck [run_deck deck/capacitance_inv_1 $deck]]
    lmap edge {rise fall} {
        set value [dict get $result $edge]
        expr {$value > 1e-15 && $value < 5e-15 ? "in range" : [format "%s %.3f fF" $edge [expr {$value * 1e15}]]}
    }
} -result {{in range} {in range}}

test deck-12 {a garbled or missing q1 fails} -body {
    set deck [capacitance_deck]
    set rest {q2 2.4e-15 e1 1.8 e2 1.0e-5}
    list [catch {jadel::deck::capacitance_results $deck [results_log [list q1 -4.5e-15x {*}$rest]]} garbled] $garbled \
        [catch {jadel::deck::capacitance_results $deck [results_log $rest]} missing] $missing
} -result {1 {jadel: garbled value for q1: q1                  =  -4.5e-15x} 1 {jadel: no value for q1 in the ngspice log}}

# Driver waveform interpolation in slew, on a table whose corners all differ
set made_up_waveform [dict create slews {1.0 2.0 4.0} voltages {0.0 0.5 1.0} time_unit 1e-9 \
    times {{0.05 0.3 0.9} {0.1 0.7 1.5} {0.2 1.6 3.3}}]

test deck-13 {waveform times between slews, in the first and the last interval} -body {
    lmap slew {1.5 3.0} {lmap time [jadel::deck::waveform_times $made_up_waveform $slew] {format %.4f $time}}
} -result {{0.0750 0.5000 1.2000} {0.1500 1.1500 2.4000}}

test deck-14 {waveform times on a slew of the table and beyond both ends} -body {
    lmap slew {2.0 5.0 0.5} {lmap time [jadel::deck::waveform_times $made_up_waveform $slew] {format %.4f $time}}
} -result {{0.1000 0.7000 1.5000} {0.2500 2.0500 4.2000} {0.0250 0.1000 0.6000}}
# Whole-arc deck

# One deck holding every (slew, load) point of inv_1's kit grid, the form the
# requirement names, against the row decks we run. The copies are independent, so
# only the time steps differ between the two.
test deck-15 {inv_1's whole-arc deck agrees with its row decks within 0.5 ps} -body {
    set arc [cell_arc A Y negative_unate]
    lassign [jadel::characterise::grid_for $corner inv_1 {pin Y related_pin A timing_type combinational} 0] slews loads
    set points {}
    set jobs {}
    set rows {}
    set row 0
    foreach slew $slews {
        set row_points [lmap load $loads {list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]}]
        lappend points {*}$row_points
        set deck [arc_deck inv_1 $arc $row_points $kit_thresholds]
        lappend rows $deck
        lappend jobs [dict create name deck/rows/slew$row text [dict get $deck text]]
        incr row
    }
    set whole [arc_deck inv_1 $arc $points $kit_thresholds]
    lappend jobs [dict create name deck/whole text [dict get $whole text]]
    set runs [jadel::spice::run_decks $jobs -jobs [expr {min(3, [jadel::spice::core_count])}]]

    set row_results {}
    set row 0
    foreach deck $rows {
        lappend row_results {*}[jadel::deck::arc_results $deck [dict get $runs deck/rows/slew$row log] $kit_thresholds]
        incr row
    }
    set whole_results [jadel::deck::arc_results $whole [dict get $runs deck/whole log] $kit_thresholds]
    set worst 0.0
    foreach one $row_results other $whole_results {
        foreach key {cell_rise cell_fall rise_transition fall_transition} {
            set worst [expr {max($worst, abs([dict get $one $key] - [dict get $other $key]))}]
        }
    }
    list [dict get $whole count] [llength $row_results] \
        [expr {$worst <= 0.5e-12 ? "within 0.5 ps" : [format "off by %.3f ps" [expr {$worst * 1e12}]]}]
} -result {49 49 {within 0.5 ps}}
cleanupTests
