source [file join [file dirname [info script]] setup.tcl]

# A column of 0, 1 or Z per vector from a Tcl expression over the inputs.
proc truth_column {inputs body} {
    set column {}
    for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
        set value [apply [list $inputs "expr {$body}"] {*}[jadel::logic::bits [llength $inputs] $vector]]
        lappend column [expr {$value eq "Z" ? "Z" : ($value ? 1 : 0)}]
    }
    return $column
}

# Free and pulled copy values for a decode test of one input and output Y.
proc op_values {free0 pull0 free1 pull1} {
    return [dict create v(y_0_free) $free0 v(y_0_pull) $pull0 v(y_1_free) $free1 v(y_1_pull) $pull1]
}

proc arc_summary {arcs} {
    lmap arc $arcs {
        list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc sense] [dict get $arc when]
    }
}

set mux2i_inputs {A0 A1 S}
set mux2i [truth_column $mux2i_inputs {$S ? !$A1 : !$A0}]
set ebufn [truth_column {A TE_B} {$TE_B ? "Z" : $A}]

# Decoding

test logic-1 {driven copies decode to 0 and 1} -body {
    jadel::logic::decode A Y [op_values 1.79 1.78 0.001 0.01] 1.8
} -result {Y {1 0}}

test logic-2 {an output at half VDD that does not float fails, naming vector and output} -body {
    jadel::logic::decode A Y [op_values 1.79 1.78 0.9 0.9] 1.8
} -returnCodes error -match glob -result {*output Y at A=1 stays between the logic levels without floating*}

test logic-3 {a floating output is Z whichever rail the free copy leaks to} -body {
    list [jadel::logic::decode A Y [op_values 0.01 0.9 1.79 0.9] 1.8] \
        [jadel::logic::decode A Y [op_values 1.79 0.9 0.01 0.9] 1.8]
} -result {{Y {Z Z}} {Y {Z Z}}}

test logic-4 {copies at opposite rails fail in both orders} -body {
    set messages {}
    foreach pair {{1.79 0.01} {0.01 1.79}} {
        catch {jadel::logic::decode A Y [op_values 1.79 1.78 {*}$pair] 1.8} message
        lappend messages [string match {*output Y at A=1 copies disagree*} $message]
    }
    set messages
} -result {1 1}

test logic-5 {logic levels just past 90% and 10% of VDD} -body {
    set results {}
    foreach value {1.6201 1.6199 0.1799 0.1801} {
        lappend results [catch {jadel::logic::decode A Y [op_values 1.79 1.79 $value $value] 1.8} result]
    }
    set results
} -result {0 1 0 1}

test logic-6 {a pulled copy just inside and just past 5% of VDD from VDD/2} -body {
    set results {}
    foreach pull {0.9899 0.9901 0.8101 0.8099} {
        if {[catch {jadel::logic::decode A Y [op_values 1.79 1.79 0.001 $pull] 1.8} result]} {
            lappend results [string match {*neither driven nor floating*} $result]
        } else {
            lappend results [lindex [dict get $result Y] 1]
        }
    }
    set results
} -result {Z 1 Z 1}

test logic-7 {a missing or non-numeric value fails} -body {
    set values [op_values 1.79 1.78 0.001 0.01]
    set missing [catch {jadel::logic::decode A Y [dict remove $values v(y_1_pull)] 1.8} first]
    dict set values v(y_0_free) 1.7x
    set garbled [catch {jadel::logic::decode A Y $values 1.8} second]
    list $missing $first $garbled $second
} -result {1 {jadel: truth table has no value for v(y_1_pull) (Y at A=1)} 1 {jadel: truth table value v(y_0_free) is not a number: 1.7x}}

# Logs

test logic-8 {nor3_1 log decodes} -body {
    jadel::logic::table_from_log {A B C} Y [jadel::read_file [fixture logic nor3_1_truth.log]] 1.8
} -result {Y {1 0 0 0 0 0 0 0}}

test logic-9 {an empty log fails} -body {
    jadel::logic::table_from_log {A B C} Y "\n" 1.8
} -returnCodes error -result {jadel: truth table ngspice log is empty}

test logic-10 {a truncated log fails} -body {
    set log [jadel::read_file [fixture logic nor3_1_truth.log]]
    jadel::logic::table_from_log {A B C} Y [string range $log 0 [string first v(y_5_free) $log]-1] 1.8
} -returnCodes error -result {jadel: no value for v(y_5_free) in the ngspice log}

test logic-11 {a garbled value in the log fails} -body {
    set log [jadel::read_file [fixture logic nor3_1_truth.log]]
    regsub {(v\(y_3_pull\) = )\S+} $log {\1 6.30#31e-04} log
    jadel::logic::table_from_log {A B C} Y $log 1.8
} -returnCodes error -match glob -result {*garbled value for v(y_3_pull)*}

# Arcs

test logic-12 {nor3 has three negative arcs, each with the other two low} -body {
    arc_summary [jadel::logic::arcs {A B C} Y [dict create Y [truth_column {A B C} {!($A || $B || $C)}]]]
} -result {{A combinational negative_unate !B&!C} {B combinational negative_unate !A&!C} {C combinational negative_unate !A&!B}}

test logic-13 {nor3 arcs carry side states and sdf_cond} -body {
    set arc [lindex [jadel::logic::arcs {A B C} Y [dict create Y [truth_column {A B C} {!($A || $B || $C)}]]] 1]
    list [dict get $arc pin] [dict get $arc side] [dict get $arc sdf_cond]
} -result {Y {A 0 C 0} {A == 1'b0 && C == 1'b0}}

test logic-14 {a mux select is non_unate with two states of opposite sense} -body {
    set arcs [jadel::logic::arcs $mux2i_inputs Y [dict create Y $mux2i]]
    list [lrange [arc_summary $arcs] 4 end] [jadel::logic::senses $arcs]
} -result {{{S combinational negative_unate !A0&A1} {S combinational positive_unate A0&!A1}} {{A0 Y} negative_unate {A1 Y} negative_unate {S Y} non_unate}}

test logic-15 {both xor inputs are non_unate} -body {
    set arcs [jadel::logic::arcs {A B} X [dict create X [truth_column {A B} {$A ^ $B}]]]
    list [llength $arcs] [jadel::logic::senses $arcs]
} -result {4 {{A X} non_unate {B X} non_unate}}

test logic-16 {a three-state buffer has enable and disable arcs from its enable pin} -body {
    set arcs [jadel::logic::arcs {A TE_B} Z [dict create Z $ebufn]]
    set rows {}
    foreach arc $arcs {
        set row [list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc sense] [dict get $arc when]]
        if {[dict exists $arc edge]} {
            lappend row [dict get $arc related_edge] [dict get $arc edge]
        }
        lappend rows $row
    }
    list $rows [jadel::logic::senses $arcs]
} -result {{{A combinational positive_unate !TE_B} {TE_B three_state_enable negative_unate !A fall fall} {TE_B three_state_enable negative_unate A fall rise} {TE_B three_state_disable positive_unate !A rise rise} {TE_B three_state_disable positive_unate A rise fall}} {{A Z} positive_unate}}

test logic-17 {an inverter arc has no when} -body {
    set arc [lindex [jadel::logic::arcs A Y {Y {1 0}}] 0]
    list [dict get $arc side] [dict get $arc when] [dict get $arc sdf_cond] [dict get $arc sense]
} -result {{} {} {} negative_unate}

# Minimisation

test logic-18 {nor3, nand2, mux2i and xor2 minimise to the expected sums} -body {
    list [jadel::logic::function {A B C} [truth_column {A B C} {!($A || $B || $C)}]] \
        [jadel::logic::function {A B} [truth_column {A B} {!($A && $B)}]] \
        [jadel::logic::function $mux2i_inputs $mux2i] \
        [jadel::logic::function {A B} [truth_column {A B} {$A ^ $B}]]
} -result {(!A&!B&!C) {(!A) | (!B)} {(!A0&!S) | (!A1&S)} {(A&!B) | (!A&B)}}

test logic-19 {three-state function skips the floating vectors} -body {
    list [jadel::logic::function {A TE_B} $ebufn] [jadel::logic::three_state {A TE_B} $ebufn] \
        [jadel::logic::three_state $mux2i_inputs $mux2i]
} -result {(A) (TE_B) {}}

test logic-20 {a cyclic function takes the smallest cover} -body {
    jadel::logic::function {A B C} [truth_column {A B C} {[lsearch {0 1 2 5 6 7} [expr {$A * 4 + $B * 2 + $C}]] >= 0}]
} -result {(!A&!B) | (A&C) | (B&!C)}

test logic-21 {every three-input function and its expression agree on every vector} -body {
    set mismatches 0
    for {set code 0} {$code < 256} {incr code} {
        set column {}
        for {set vector 0} {$vector < 8} {incr vector} {
            if {($code * 7 + $vector * 3) % 5 == 0 && $code % 3 == 0} {
                lappend column Z
            } else {
                lappend column [expr {($code >> $vector) & 1}]
            }
        }
        if {"0" ni $column && "1" ni $column} {
            continue
        }
        set expression [jadel::logic::function {A B C} $column]
        set floating [jadel::logic::three_state {A B C} $column]
        for {set vector 0} {$vector < 8} {incr vector} {
            lassign [jadel::logic::bits 3 $vector] a b c
            set assignment [dict create A $a B $b C $c]
            set value [lindex $column $vector]
            set float [expr {$floating eq "" ? 0 : [jadel::logic::evaluate $floating $assignment]}]
            if {$float != ($value eq "Z")
                || ($value ne "Z" && [jadel::logic::evaluate $expression $assignment] != $value)} {
                incr mismatches
            }
        }
    }
    set mismatches
} -result 0

test logic-22 {a column of the wrong length, a bad value or no driven vector fails} -body {
    list [catch {jadel::logic::function {A B} {1 0 0}} one] $one \
        [catch {jadel::logic::function A {1 X}} two] $two \
        [catch {jadel::logic::function A {Z Z}} three] $three
} -result {1 {jadel: truth table column has 3 values for 4 vectors} 1 {jadel: truth table value 'X' is not 0, 1 or Z} 1 {jadel: output is Z for every vector}}

test logic-23 {a garbled expression or unknown pin fails} -body {
    list [catch {jadel::logic::evaluate {(A&} {A 1}} one] $one \
        [catch {jadel::logic::evaluate {A&B} {A 1}} two] $two
} -result {1 {jadel: cannot evaluate expression '(A&'} 1 {jadel: expression 'A&B' names pin B, which has no value}}

# OpenSTA reads when and sdf_cond

proc liberty_cell {name inputs outputs table} {
    set text "  cell ($name) {\n    area : 1;\n"
    foreach input $inputs {
        append text "    pin ($input) { direction : input; capacitance : 0.002; }\n"
    }
    set arcs [jadel::logic::arcs $inputs $outputs $table]
    foreach output $outputs {
        set column [dict get $table $output]
        append text "    pin ($output) {\n      direction : output;\n"
        append text "      function : \"[jadel::logic::function $inputs $column]\";\n"
        set floating [jadel::logic::three_state $inputs $column]
        if {$floating ne ""} {
            append text "      three_state : \"$floating\";\n"
        }
        foreach arc $arcs {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            append text "      timing () {\n"
            append text "        related_pin : \"[dict get $arc related_pin]\";\n"
            append text "        timing_sense : [dict get $arc sense];\n"
            append text "        timing_type : [dict get $arc timing_type];\n"
            append text "        when : \"[dict get $arc when]\";\n"
            append text "        sdf_cond : \"[dict get $arc sdf_cond]\";\n"
            set edges {rise fall}
            if {[dict exists $arc edge]} {
                set edges [dict get $arc edge]
            }
            foreach edge $edges {
                append text "        cell_$edge (scalar) { values (\"0.1\"); }\n"
                append text "        ${edge}_transition (scalar) { values (\"0.05\"); }\n"
            }
            append text "      }\n"
        }
        append text "    }\n"
    }
    return "$text  }\n"
}

test logic-24 {OpenSTA reads our when and sdf_cond strings without a warning} -body {
    jadel::require_tool sta
    set folder [scratch logic_sta]
    set a2bb2o_inputs {A1_N A2_N B1 B2}
    set cells [list \
        mux2i $mux2i_inputs Y [dict create Y $mux2i] \
        ebufn {A TE_B} Z [dict create Z $ebufn] \
        a2bb2o $a2bb2o_inputs X [dict create X [truth_column $a2bb2o_inputs {($B1 && $B2) || (!$A1_N && !$A2_N)}]] \
        fa {A B CIN} {COUT SUM} [dict create COUT [truth_column {A B CIN} {($A + $B + $CIN) >= 2}] \
            SUM [truth_column {A B CIN} {($A + $B + $CIN) % 2}]]]
    set library "library (logic_test) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
    append library "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  capacitive_load_unit (1, pf);\n"
    append library "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n"
    append library "  nom_voltage : 1.8;\n  nom_temperature : 25;\n  nom_process : 1;\n"
    set verilog "module top ();\n"
    set expected {}
    foreach {cell inputs outputs table} $cells {
        append library [liberty_cell $cell $inputs $outputs $table]
        set connections [lmap pin [concat $inputs $outputs] {string cat .$pin (n_${cell}_$pin)}]
        append verilog "  wire [join [lmap pin [concat $inputs $outputs] {string cat n_${cell}_$pin}] {, }];\n"
        append verilog "  $cell u_$cell ([join $connections {, }]);\n"
        foreach arc [jadel::logic::arcs $inputs $outputs $table] {
            lappend expected [list $cell $inputs $arc]
        }
    }
    append library "}\n"
    append verilog "endmodule\n"
    jadel::write_file [file join $folder logic_test.lib] $library
    jadel::write_file [file join $folder top.v] $verilog
    set script "read_liberty logic_test.lib\n"
    foreach {cell - - -} $cells {
        append script "report_lib_cell logic_test/$cell\n"
    }
    append script "read_verilog top.v\nlink_design top\nwrite_sdf -digits 3 top.sdf\nread_sdf top.sdf\n"
    jadel::write_file [file join $folder read.tcl] $script
    set output [exec sh -c {cd "$1" && sta -no_init -no_splash -exit read.tcl 2>&1} sh $folder]
    set sdf [jadel::read_file [file join $folder top.sdf]]

    # Each arc's when, as OpenSTA prints it, must hold on exactly the side state of the arc.
    set printed {}
    set cell ""
    foreach line [split $output \n] {
        if {[regexp {^Cell (\S+)} $line - cell]} {
            continue
        }
        if {[regexp {^ (\S+) -> (\S+)$} $line - from to]} {
            continue
        }
        if {[regexp {^  when (.*)$} $line - when]} {
            lappend printed [list $cell $from $to $when]
            continue
        }
        if {[regexp {^  (\S+ -> \S+)$} $line - edges] && [llength [lindex $printed end]] == 4} {
            lset printed end end+1 $edges
        }
    }
    set problems {}
    foreach item $expected printout $printed {
        lassign $item cell inputs arc
        lassign $printout printed_cell from to when edges
        set side [dict get $arc side]
        if {$printed_cell ne $cell || $from ne [dict get $arc related_pin] || $to ne [dict get $arc pin]} {
            lappend problems "arc order: $printout"
            continue
        }
        for {set vector 0} {$vector < (1 << [dict size $side])} {incr vector} {
            set assignment [dict create]
            foreach pin [dict keys $side] value [jadel::logic::bits [dict size $side] $vector] {
                dict set assignment $pin $value
            }
            if {[jadel::logic::evaluate $when $assignment] != ($assignment eq $side)} {
                lappend problems "$cell $from: '$when' differs from [dict get $arc when]"
                break
            }
        }
        set symbol [dict create rise ^ fall v]
        switch -- [dict get $arc timing_type] {
            combinational {
                set expected_edges [expr {[dict get $arc sense] eq "positive_unate" ? "^ -> ^" : "^ -> v"}]
            }
            three_state_enable {
                set expected_edges "[dict get $symbol [dict get $arc related_edge]] -> Z[expr {[dict get $arc edge] eq "rise"}]"
            }
            three_state_disable {
                set expected_edges "[dict get $symbol [dict get $arc related_edge]] -> [expr {[dict get $arc edge] eq "fall"}]Z"
            }
        }
        if {$edges ne $expected_edges} {
            lappend problems "$cell $from [dict get $arc when]: OpenSTA reads '$edges' for '$expected_edges'"
        }
        if {[string first "(COND [dict get $arc sdf_cond]\n" $sdf] < 0} {
            lappend problems "$cell $from: no COND [dict get $arc sdf_cond] in the SDF"
        }
    }
    list [regexp -nocase {warning|error} $output] [llength $expected] [llength $printed] $problems
} -result {0 41 41 {}}

# Decks

test logic-25 {nor3_1 and fa_1 pins in CDL order} -body {
    list [jadel::logic::pins nor3_1] [dict get [jadel::logic::pins fa_1] outputs]
} -result {{inputs {A B C} outputs Y ports {A B C VGND VNB VPB VPWR Y}} {COUT SUM}}

test logic-26 {the deck holds a free and a pulled copy of every vector} -body {
    set deck [jadel::logic::truth_deck nor3_1 [jadel::kit::path spice] {A B C} Y typical]
    list [regexp -all -line {^x\d+_free } $deck] [regexp -all -line {^x\d+_pull } $deck] \
        [regexp -line {^x5_pull .*$} $deck line] $line [regexp -all -line {^print } $deck] \
        [regexp {\.param mc_mm_switch=0} $deck] [regexp {@[A-Z_]+@} $deck]
} -result {8 8 1 {x5_pull vdd 0 vdd 0 0 vdd vdd y_5_pull sky130_fd_sc_hd__nor3_1} 8 1 0}

test logic-27 {a netlist whose ports leave the CDL order fails} -body {
    set folder [scratch logic_ports]
    set netlist [file join $folder nor3_1.spice]
    jadel::write_file $netlist ".subckt sky130_fd_sc_hd__nor3_1 B A C VGND VNB\n+ VPB VPWR Y\n.ends\n"
    jadel::logic::truth_deck nor3_1 $netlist {A B C} Y typical
} -returnCodes error -match glob -result {*ports {B A C VGND VNB VPB VPWR Y} differ from the kit CDL order {A B C VGND VNB VPB VPWR Y}}

test logic-28 {a netlist without the cell fails} -body {
    set folder [scratch logic_ports]
    set netlist [file join $folder other.spice]
    jadel::write_file $netlist ".subckt sky130_fd_sc_hd__nor3_10 A B C VGND VNB VPB VPWR Y\n.ends\n"
    jadel::logic::truth_deck nor3_1 $netlist {A B C} Y typical
} -returnCodes error -match glob -result {*has no .subckt sky130_fd_sc_hd__nor3_1}

# Live runs

proc cell_netlist {cell} {
    set extracted [jadel::path build extract [jadel::kit::cell_name $cell].spice]
    if {[file exists $extracted]} {
        return $extracted
    }
    return [jadel::kit::path spice]
}

test logic-29 {nor3_1 truth table from ngspice} -body {
    set result [jadel::logic::truth_table -cell nor3_1 -corner typical -netlist [cell_netlist nor3_1]]
    list [dict get $result function] [dict get $result three_state] [llength [dict get $result arcs]] \
        [dict get $result senses]
} -result {{Y (!A&!B&!C)} {Y {}} 3 {{A Y} negative_unate {B Y} negative_unate {C Y} negative_unate}}

test logic-30 {ebufn_4 truth table from ngspice} -body {
    set result [jadel::logic::truth_table -cell ebufn_4 -corner typical -netlist [cell_netlist ebufn_4]]
    list [dict get $result table] [dict get $result function] [dict get $result three_state] \
        [lmap arc [dict get $result arcs] {dict get $arc timing_type}]
} -result {{Z {0 Z 1 Z}} {Z (A)} {Z (TE_B)} {combinational three_state_enable three_state_enable three_state_disable three_state_disable}}

test logic-31 {the truth tables of the new cells from ngspice follow their functions} -body {
    set expected {
        inv_1 {A} {Y {!$A}}
        nand2_1 {A B} {Y {!($A && $B)}}
        a2bb2o_1 {A1_N A2_N B1 B2} {X {($B1 && $B2) || (!$A1_N && !$A2_N)}}
        mux2i_2 {A0 A1 S} {Y {$S ? !$A1 : !$A0}}
        fa_1 {A B CIN} {COUT {($A + $B + $CIN) >= 2} SUM {($A + $B + $CIN) % 2}}
    }
    set problems {}
    foreach {cell inputs outputs} $expected {
        set result [jadel::logic::truth_table -cell $cell -corner typical -netlist [cell_netlist $cell]]
        foreach {output body} $outputs {
            set column [truth_column $inputs $body]
            if {[dict get $result table $output] ne $column} {
                lappend problems "$cell $output: [dict get $result table $output] for $column"
            }
        }
    }
    set problems
} -result {}

cleanupTests
