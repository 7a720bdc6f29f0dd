source [file join [file dirname [info script]] setup.tcl]

# Corners of every cell differ, and the intervals are unequal on both axes.
set slews {0.1 0.3 0.7}
set loads {0.01 0.05 0.13}
set values {
    {1.0 2.0 4.0}
    {3.0 5.0 9.0}
    {4.0 8.0 16.0}
}

# Rounded to 1e-9 so that the hand-worked values compare exactly.
proc rounded {value} {
    return [format %.10g [expr {round($value * 1e9) / 1e9}]]
}

proc looked_up {x y} {
    set result [jadel::table::lookup $::slews $::loads $::values $x $y]
    return [list [rounded [dict get $result value]] [dict get $result extrapolated]]
}

test table-1 {first interval of both axes} -body {
    # t = u = 0.25 over corners 1, 2, 3, 5
    looked_up 0.15 0.02
} -result {1.8125 0}

test table-2 {last interval of both axes} -body {
    # t = u = 0.75 over corners 5, 9, 8, 16
    looked_up 0.6 0.11
} -result {12.5 0}

test table-3 {grid points give the table values} -body {
    list [looked_up 0.1 0.01] [looked_up 0.3 0.05] [looked_up 0.7 0.13] [looked_up 0.7 0.01] [looked_up 0.1 0.13]
} -result {{1 0} {5 0} {16 0} {4 0} {4 0}}

test table-4 {on a grid slew and off the grid in load} -body {
    looked_up 0.3 0.03
} -result {4 0}

test table-5 {off the grid in slew and on a grid load} -body {
    # t = 0.5 between 2 and 8 in the second column
    looked_up 0.5 0.05
} -result {6.5 0}

test table-6 {beyond both upper ends extrapolates from the last intervals} -body {
    # t = u = 1.5: 0.25*5 - 0.75*9 - 0.75*8 + 2.25*16
    looked_up 0.9 0.17
} -result {24.5 1}

test table-7 {beyond both lower ends extrapolates from the first intervals} -body {
    # t = u = -0.25: 1.5625*1 - 0.3125*2 - 0.3125*3 + 0.0625*5
    looked_up 0.05 0.0
} -result {0.3125 1}

test table-8 {beyond one end only is flagged} -body {
    # t = 1.25 between 5 and 8
    list [looked_up 0.8 0.05] [looked_up 0.3 0.005]
} -result {{8.75 1} {2.75 1}}

test table-9 {a single row interpolates along the load} -body {
    set result {}
    foreach {x y} {0.2 0.02 5.0 0.02 0.2 0.05} {
        set lookup [jadel::table::lookup {0.2} {0.01 0.03} {{1.0 2.0}} $x $y]
        lappend result [rounded [dict get $lookup value]] [dict get $lookup extrapolated]
    }
    set result
} -result {1.5 0 1.5 0 3 1}

test table-10 {a single column interpolates along the slew} -body {
    set result {}
    foreach {x y} {0.2 0.02 0.2 9.0 0.0 0.02} {
        set lookup [jadel::table::lookup {0.1 0.3} {0.02} {{1.0} {3.0}} $x $y]
        lappend result [rounded [dict get $lookup value]] [dict get $lookup extrapolated]
    }
    set result
} -result {2 0 2 0 0 1}

test table-11 {a repeated index value fails} -body {
    jadel::table::lookup {0.1 0.1 0.7} $loads $values 0.2 0.02
} -returnCodes error -result {jadel: index_1 is not strictly increasing at 0.1}

test table-12 {a decreasing index fails} -body {
    jadel::table::lookup $slews {0.05 0.01 0.13} $values 0.2 0.02
} -returnCodes error -result {jadel: index_2 is not strictly increasing at 0.01}

test table-13 {a missing row fails} -body {
    jadel::table::lookup $slews $loads [lrange $values 0 1] 0.2 0.02
} -returnCodes error -result {jadel: table has 2 rows for 3 index_1 values}

test table-14 {a short row fails} -body {
    jadel::table::lookup $slews $loads [lreplace $values 1 1 {3.0 5.0}] 0.2 0.02
} -returnCodes error -result {jadel: table row 2 has 2 values for 3 index_2 values}

test table-15 {a garbled value fails} -body {
    jadel::table::lookup $slews $loads [lreplace $values 2 2 {4.0 8.0x 16.0}] 0.2 0.02
} -returnCodes error -result {jadel: table row 3 holds a value that is not a number: 8.0x}

test table-16 {an infinite index value fails} -body {
    jadel::table::lookup {0.1 0.3 1e400} $loads $values 0.2 0.02
} -returnCodes error -match glob -result {*index_1 holds a value that is not a number*}

test table-17 {a garbled coordinate fails} -body {
    jadel::table::lookup $slews $loads $values 0.2 fast
} -returnCodes error -result {jadel: lookup y is not a number: fast}

test table-18 {an empty index fails} -body {
    jadel::table::lookup {} $loads {} 0.2 0.02
} -returnCodes error -result {jadel: index_1 is empty}

test table-19 {first interval of one axis with the last interval of the other} -body {
    # t = 0.25, u = 0.75 over corners 2, 4, 5, 9; t = 0.75, u = 0.5 over corners 3, 5, 4, 8
    list [looked_up 0.15 0.11] [looked_up 0.6 0.03]
} -result {{4.625 0} {5.5 0}}

test table-20 {on the last grid slew and off the grid in the last load interval} -body {
    # u = 0.75 between 8 and 16
    looked_up 0.7 0.11
} -result {14 0}

# OpenSTA's report_dcalc prints the value it looks up; without parasitics the load is
# the set_load value alone.
proc opensta_values {points} {
    global slews loads values
    jadel::require_tool sta
    set folder [scratch table_opensta]
    set text [lmap row $values {join $row ", "}]
    set table "index_1 (\"[join $slews {, }]\"); index_2 (\"[join $loads {, }]\");\
        values (\"[join $text {", "}]\");"
    set tables {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        append tables "$kind (delay_3x3) \{ $table \}\n"
    }
    jadel::write_file [file join $folder made_up.lib] [string map [list @TABLES@ $tables] {library (made_up) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell (made_up_inverter) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                @TABLES@
            }
        }
    }
}
}]
    jadel::write_file [file join $folder top.v] "module top (a, y);\n  input a;\n  output y;\n  made_up_inverter u1 (.A(a), .Y(y));\nendmodule\n"
    set script "read_liberty made_up.lib\nread_verilog top.v\nlink_design top\n"
    foreach point $points {
        lassign $point x y
        append script "set_input_transition $x \[get_ports a\]\nset_load $y \[get_ports y\]\n"
        append script "report_dcalc -from u1/A -to u1/Y -digits 6\n"
    }
    jadel::write_file [file join $folder lookup.tcl] $script
    set output [exec sh -c {cd "$1" && sta -no_init -no_splash -exit lookup.tcl 2>&1} sh $folder]
    set found {}
    set wanted 0
    foreach line [split $output \n] {
        if {[string trim $line] eq "A ^ -> Y v"} {
            set wanted 1
        } elseif {$wanted && [regexp {^Table value = (\S+)$} $line - value]} {
            lappend found $value
            set wanted 0
        }
    }
    return $found
}

test table-21 {lookups agree with OpenSTA inside, in the last intervals and beyond the grid} -body {
    set points {{0.15 0.02} {0.6 0.11} {0.15 0.11} {0.6 0.03} {0.9 0.17} {0.05 0.005} {0.9 0.03}}
    set theirs [opensta_values $points]
    if {[llength $theirs] != [llength $points]} {
        error "OpenSTA gave [llength $theirs] values for [llength $points] points"
    }
    set result {}
    foreach point $points value $theirs {
        set ours [dict get [jadel::table::lookup $slews $loads $values {*}$point] value]
        lappend result [expr {abs($ours - $value) <= 1e-5 * max(1.0, abs($ours)) ? "same" : "$ours against $value"}]
    }
    set result
} -result {same same same same same same same}

cleanupTests
