source [file join [file dirname [info script]] setup.tcl]

set corner typical
set vdd [dict get [jadel::kit::corner $corner] vdd]

# Extracted netlists of the cells named, extracting those that are missing.
# A folder of empty netlists, enough for the deck to be written but not run.
proc dummy_netlists {name args} {
    set folder [scratch $name]
    foreach cell $args {
        jadel::write_file [file join $folder [jadel::kit::cell_name $cell].spice] "* empty\n"
    }
    return $folder
}

# buf_8 drives inv_1 through 100 Ohm, with 2 fF at the receiver.
proc tiny_stage {folder args} {
    set parasitics [dict create design tiny nets [dict create w [dict create \
        pins [list [dict create node d1:X direction O cell sky130_fd_sc_hd__buf_8] \
            [dict create node r1:A direction I cell sky130_fd_sc_hd__inv_1]] \
        nodes {} caps {{r1:A 2.0}} couplings {} resistors {{d1:X r1:A 100.0}}]]]
    set stage [dict create corner typical parasitics $parasitics \
        instances {d1 {cell buf_8 pins {A d1_A X w}} r1 {cell inv_1 pins {A w Y r1_Y}}} \
        driven d1_A values {} slew 40e-12 driver d1:X sinks r1:A sense positive_unate title tiny \
        extract $folder]
    return [dict merge $stage $args]
}

proc tree3_stage {args} {
    set parasitics [jadel::rcnet::read_spef [jadel::read_file [file join $::tests_dir cases tree3.spef]] tree3.spef]
    set stage [dict create corner typical parasitics $parasitics \
        instances [dict get [jadel::nets::stage tree3] instances] \
        driven d1_A values {r1_B 1 r2_B 1} slew 40e-12 driver d1:X sinks {r1:A r2:A r3:A} \
        sense positive_unate title tree3]
    return [dict merge $stage $args]
}

proc lines_of {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# Deck text
#
# Each half of the tiny deck is the 66.7 ps input ramp, the 8 ns tail, 5 ns per pF
# of its 2 fF and ten Elmore delays of 0.2 ps, so the input falls at 0.1 + 8.07867 ns
# and the run stops 50 ps after the second half.

set folder [dummy_netlists replay_dummy buf_8 inv_1 nand2_1]

test replay-1 {the deck of one RC joins the two cells at the resistor's ends} -body {
    set text [dict get [jadel::replay::deck [tiny_stage $folder]] text]
    list [lines_of $text {^\.include .*/sky130_fd_sc_hd__}] [lines_of $text {^x}] \
        [lines_of $text {^[rc][0-9]}] [lines_of $text {^v}]
} -result [list [list ".include $folder/sky130_fd_sc_hd__buf_8.spice" ".include $folder/sky130_fd_sc_hd__inv_1.spice"] \
    {{xd1 port_d1_a low low high high d1_x sky130_fd_sc_hd__buf_8} {xr1 r1_a low low high high port_r1_y sky130_fd_sc_hd__inv_1}} \
    {{r1 d1_x r1_a 100} {c2 r1_a 0 2e-15}} \
    {{vhigh high 0 {vdd}} {vlow low 0 0} {vin port_d1_a 0 pwl(0 0 1e-10 0 1.33333e-10 0.9 1.66667e-10 1.8 8.17867e-09 1.8 8.212e-09 0.9 8.24533e-09 0)}}]

test replay-2 {the deck of one RC measures the driver and the sink on both edges, and the wire between them} -body {
    set text [dict get [jadel::replay::deck [tiny_stage $folder]] text]
    list [llength [lines_of $text {^\.measure}]] \
        [lines_of $text {^\.measure tran (d1_1|w1_1|w2_1|s2_0) }] \
        [lines_of $text {^\.(save|options|tran) }]
} -result {14 {{.measure tran s2_0 trig v(d1_x) val=1.44 fall=1 td=8.17867e-09 targ v(d1_x) val=0.36 fall=1 td=8.17867e-09} {.measure tran d1_1 trig v(port_d1_a) val=0.9 rise=1 td=1e-10 targ v(r1_a) val=0.9 rise=1 td=1e-10} {.measure tran w1_1 trig v(d1_x) val=0.9 rise=1 td=1e-10 targ v(r1_a) val=0.9 rise=1 td=1e-10} {.measure tran w2_1 trig v(d1_x) val=0.9 fall=1 td=8.17867e-09 targ v(r1_a) val=0.9 fall=1 td=8.17867e-09}} {{.save v(port_d1_a) v(d1_x) v(r1_a)} {.options trtol=0.1 reltol=1e-4} {.tran 1e-11 1.63073e-08 0 1e-11}}}

test replay-3 {a negative unate arc measures a falling output on the rising input} -body {
    set text [dict get [jadel::replay::deck [tiny_stage $folder sense negative_unate]] text]
    lines_of $text {^\.measure tran d[12]_0 }
} -result {{.measure tran d1_0 trig v(port_d1_a) val=0.9 rise=1 td=1e-10 targ v(d1_x) val=0.9 fall=1 td=1e-10} {.measure tran d2_0 trig v(port_d1_a) val=0.9 fall=1 td=8.17867e-09 targ v(d1_x) val=0.9 rise=1 td=8.17867e-09}}

test replay-4 {a cell used twice is included once, and tied inputs go to the rails} -body {
    set text [dict get [jadel::replay::deck [tree3_stage extract $folder]] text]
    list [llength [lines_of $text {^\.include .*/sky130_fd_sc_hd__}]] [lines_of $text {^xr[12] }] \
        [llength [lines_of $text {^r[0-9]}]] [llength [lines_of $text {^c[0-9]}]]
} -result {2 {{xr1 r1_a high low low high high port_r1_y sky130_fd_sc_hd__nand2_1} {xr2 r2_a high low low high high port_r2_y sky130_fd_sc_hd__nand2_1}} 45 42}

test replay-5 {coupling capacitors join the two nets, each pair once} -body {
    set parasitics [jadel::rcnet::read_spef [jadel::read_file [file join $::tests_dir cases coupled.spef]] coupled.spef]
    set coupled 0
    dict for {net entry} [dict get $parasitics nets] {
        incr coupled [llength [dict get $entry couplings]]
    }
    set stage [dict create corner typical parasitics $parasitics \
        instances [dict get [jadel::nets::stage coupled] instances] driven d1_A values {r1_B 1 d2_A 0} \
        slew 40e-12 driver d1:Y sinks r1:A sense negative_unate title coupled extract $folder]
    set text [dict get [jadel::replay::deck $stage] text]
    list [expr {$coupled / 2}] [llength [lines_of $text {^cc[0-9]}]] [lines_of $text {^xd2 }]
} -result {64 64 {{xd2 low low low high high d2_x sky130_fd_sc_hd__buf_8}}}

# Faults in the stage

test replay-6 {a missing cell netlist fails} -body {
    failure {jadel::replay::deck [tiny_stage [dummy_netlists replay_no_inv buf_8]]}
} -match glob -result {jadel: replay tiny: no netlist of sky130_fd_sc_hd__inv_1 at *}

test replay-7 {a sink that is no pin of the SPEF fails} -body {
    failure {jadel::replay::deck [tiny_stage $folder sinks {r1:A r2:A}]}
} -result {jadel: replay tiny: sink r2:A is no pin of the SPEF}

test replay-8 {an input port left without a value fails} -body {
    failure {jadel::replay::deck [tree3_stage extract $folder values {r1_B 1}]}
} -result {jadel: replay tree3: input port(s) r2_B have no value}

test replay-9 {a value on an output port or an unknown port fails, and so does a value other than 0 or 1} -body {
    list [failure {jadel::replay::deck [tree3_stage extract $folder values {r1_B 1 r2_B 1 r3_X 0}]}] \
        [failure {jadel::replay::deck [tree3_stage extract $folder values {r1_B 1 r2_B 1 r9_B 0}]}] \
        [failure {jadel::replay::deck [tree3_stage extract $folder values {r1_B 1 r2_B 2}]}]
} -result {{jadel: replay tree3: r3_X has a value but is no undriven input port of the stage} {jadel: replay tree3: r9_B has a value but is no undriven input port of the stage} {jadel: replay tree3: port r2_B has the value '2', not 0 or 1}}

test replay-10 {a SPEF pin of no instance, a driver that is no output and an unknown sense fail} -body {
    set instances [dict get [tree3_stage] instances]
    list [failure {jadel::replay::deck [tree3_stage extract $folder instances [dict remove $instances r3]]}] \
        [failure {jadel::replay::deck [tree3_stage extract $folder driver r1:A sinks {r2:A}]}] \
        [failure {jadel::replay::deck [tree3_stage extract $folder sense non_unate]}]
} -result {{jadel: replay tree3: SPEF pin r3:A belongs to no instance of the stage} {jadel: replay tree3: driver r1:A is not an output of nand2_1} {jadel: replay tree3: sense 'non_unate' is neither positive_unate nor negative_unate}}

test replay-11 {a sink on a net the driver does not drive fails} -body {
    set parasitics [jadel::rcnet::read_spef [jadel::read_file [file join $::tests_dir cases coupled.spef]] coupled.spef]
    failure {jadel::replay::deck [dict create corner typical parasitics $parasitics \
        instances [dict get [jadel::nets::stage coupled] instances] driven d1_A values {r1_B 1 d2_A 0} \
        slew 40e-12 driver d1:Y sinks {r1:A r2:A} sense negative_unate title coupled extract $folder]}
} -result {jadel: replay coupled: sink r2:A is on net aggressor, not on the driven net victim}

test replay-12 {a stage without a driven port fails} -body {
    failure {jadel::replay::deck [dict remove [tiny_stage $folder] driven]}
} -result {jadel: replay: the stage has no driven}

# Results from a log

proc measure_log {values} {
    set log "  Measurements for Transient Analysis\n\n"
    foreach {name value} $values {
        append log [format "%-20s=  %s\n" $name $value]
    }
    return $log
}

# Driver node 0 and sink node 1, the driver rising in the first half.
proc tiny_values {args} {
    set values [dict create \
        d1_0 50e-12 s1_0 30e-12 e1_0 1.8 d2_0 60e-12 s2_0 20e-12 e2_0 0.0 \
        d1_1 55e-12 s1_1 32e-12 e1_1 1.8 d2_1 66e-12 s2_1 24e-12 e2_1 0.0 \
        w1_1 5e-12 w2_1 6e-12]
    return [dict merge $values $args]
}

set tiny_deck [jadel::replay::deck [tiny_stage $folder]]

test replay-13 {results are keyed by output edge, with the slew divided by slew_derate_from_library} -body {
    set result [jadel::replay::results $tiny_deck [measure_log [tiny_values]]]
    dict map {edge entry} $result {
        list [lmap value [dict values [dict get $entry driver]] {format %.4g $value}] \
            [lmap value [dict values [dict get $entry sinks r1:A]] {format %.4g $value}]
    }
} -result {rise {{5e-11 3e-11} {5.5e-11 3.2e-11 5e-12}} fall {{6e-11 2e-11} {6.6e-11 2.4e-11 6e-12}}}

test replay-14 {a garbled measure line fails} -body {
    failure {jadel::replay::results $tiny_deck [measure_log [tiny_values w2_1 6.0e-12.5]]}
} -result {jadel: garbled value for w2_1: w2_1                =  6.0e-12.5}

test replay-15 {a failed or missing measure fails} -body {
    list [failure {jadel::replay::results $tiny_deck [measure_log [tiny_values s1_1 failed]]}] \
        [failure {jadel::replay::results $tiny_deck [measure_log [dict remove [tiny_values] d2_1]]}]
} -result {{jadel: measure s1_1 failed} {jadel: no value for d2_1 in the ngspice log}}

test replay-16 {a node within 1% of its rail has settled, and one just past it fails, naming the node and its level} -body {
    list [dict exists [jadel::replay::results $tiny_deck [measure_log [tiny_values e1_1 1.7821 e2_0 0.0179]]] rise] \
        [failure {jadel::replay::results $tiny_deck [measure_log [tiny_values e1_1 1.7819]]}] \
        [failure {jadel::replay::results $tiny_deck [measure_log [tiny_values e2_0 0.0181]]}]
} -result {1 {jadel: replay tiny: not settled: r1:A rise at 1.782 V} {jadel: replay tiny: not settled: d1:X fall at 0.018 V}}

test replay-17 {a transition that is not positive fails} -body {
    failure {jadel::replay::results $tiny_deck [measure_log [tiny_values s2_1 -1e-12]]}
} -result {jadel: replay tiny: r1:A fall transition is not positive}

# Lumped check

test replay-18 {the lumped check passes a figure 0.99% off and misses one 1.01% off, either side} -body {
    set figures [dict create \
        cell_rise {table 100e-12 replay 100.99e-12 error 0.0099} \
        cell_fall {table 100e-12 replay 98.99e-12 error -0.0101} \
        rise_transition {table 100e-12 replay 101.01e-12 error 0.0101} \
        fall_transition {table 100e-12 replay 99.01e-12 error -0.0099}]
    jadel::replay::misses $figures 0.01
} -result {{cell_fall 98.990 ps against the table's 100.000 ps (-1.01%)} {rise_transition 101.010 ps against the table's 100.000 ps (+1.01%)}}

# A two-point table of one three-state cell, enough for the lumped point to be planned.
proc three_state_liberty {file rise fall index} {
    set table "index_1 (\"0.01, 0.1\"); index_2 (\"$index\"); values (\"0.1, 0.2\", \"0.3, 0.4\");"
    jadel::write_file $file [string map [list @RISE@ $rise @FALL@ $fall @TABLE@ $table] {
library (probe) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("Z") {
            direction : "output";
            rise_capacitance : @RISE@;
            fall_capacitance : @FALL@;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!TE_B";
                cell_rise ("t") { @TABLE@ }
                cell_fall ("t") { @TABLE@ }
                rise_transition ("t") { @TABLE@ }
                fall_transition ("t") { @TABLE@ }
            }
        }
    }
}
}]
    return $file
}

test replay-19 {a three-state output's load index less its own capacitance is the replayed load, per edge} -body {
    set netlists [dummy_netlists replay_ebufn ebufn_4]
    set file [three_state_liberty [file join [scratch replay_liberty] ebufn_4.lib] 0.009 0.0085 "0.01, 0.05"]
    set point [jadel::replay::lumped_point ebufn_4 A Z $file [list -slew_index 1 -load_index 1 -extract $netlists]]
    set text [dict get [lindex [dict values [dict get $point decks]] 0] text]
    list [dict map {edge value} [dict get $point external] {format %.4g $value}] [dict size [dict get $point decks]] \
        [lines_of $text {^(c1|xd1) }] [dict map {kind value} [dict get $point table] {format %.4g $value}]
} -result {{rise 4.1e-14 fall 4.15e-14} 2 {{xd1 port_d1_a low low low high high d1_z sky130_fd_sc_hd__ebufn_4} {c1 d1_z 0 4.1e-14}} {cell_rise 4e-10 cell_fall 4e-10 rise_transition 4e-10 fall_transition 4e-10}}

test replay-20 {a load index just above the output's own capacitance is replayed, and one equal to it fails} -body {
    set netlists [dummy_netlists replay_ebufn ebufn_4]
    set folder [scratch replay_liberty]
    set inside [three_state_liberty [file join $folder inside.lib] 0.009 0.009 "0.0091, 0.05"]
    set equal [three_state_liberty [file join $folder equal.lib] 0.009 0.009 "0.009, 0.05"]
    list [format %.3g [dict get [jadel::replay::lumped_point ebufn_4 A Z $inside [list -slew_index 0 -load_index 0 -extract $netlists]] external rise]] \
        [failure {jadel::replay::lumped_point ebufn_4 A Z $equal [list -slew_index 0 -load_index 0 -extract $netlists]}]
} -result {1e-16 {jadel: replay: ebufn_4 Z load index 9e-15 F leaves nothing beside its own 9e-15 F}}

test replay-21 {a grid index outside the table and a missing Liberty fail} -body {
    set file [three_state_liberty [file join [scratch replay_liberty] ebufn_4.lib] 0.009 0.009 "0.01, 0.05"]
    list [failure {jadel::replay::lumped_point ebufn_4 A Z $file [list -slew_index 2 -load_index 0 -extract [dummy_netlists replay_ebufn ebufn_4]]}] \
        [failure {jadel::replay::lumped_check buf_8 A X [file join [scratch replay_liberty] none.lib]}]
} -match glob -result {{jadel: replay: slew index '2' is outside 0 to 1} {jadel: cannot read Liberty */none.lib}}

# ngspice runs

extracted buf_8 nand2_1

test replay-22 {buf_8 on a lumped load finds its own table within 1% at an interior grid point} -body {
    set result [jadel::replay::lumped_check buf_8 A X [jadel::path liberty typical sky130_fd_sc_hd__buf_8.lib] -slew_index 4 -load_index 4]
    list [format %.4g [dict get $result slew]] [format %.4g [dict get $result load]] \
        [dict map {kind figure} [dict get $result figures] {expr {abs([dict get $figure error]) <= 0.01}}]
} -result {2.236e-10 5e-14 {cell_rise 1 rise_transition 1 cell_fall 1 fall_transition 1}}

test replay-23 {tree3 from d1: each sink's delay is the driver's and its wire's, and grows with its distance} -body {
    set result [lindex [jadel::replay::run [list [jadel::replay::deck [tree3_stage]]]] 0]
    set checks {}
    foreach edge {rise fall} {
        set driver [dict get $result $edge driver delay]
        set delays {}
        dict for {sink figures} [dict get $result $edge sinks] {
            lappend checks [near [dict get $figures delay] [expr {$driver + [dict get $figures wire]}] 1e-15]
            lappend delays [dict get $figures delay]
        }
        lappend checks [expr {$driver < [lindex $delays 0] && [lindex $delays 0] < [lindex $delays 1]
            && [lindex $delays 1] < [lindex $delays 2]}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1}

cleanupTests
