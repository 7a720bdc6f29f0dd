source [file join [file dirname [info script]] setup.tcl]
source [fixture liberty cells.tcl]

set corner typical
set vdd [dict get [jadel::kit::corner $corner] vdd]
set kit_levels [jadel::kit::thresholds [jadel::kit::header_text $corner]]
set waveform [jadel::characterise::waveform $corner]
set folder [scratch receiver]

proc levels {input_rise input_fall slew_rise slew_fall} {
    return [dict create \
        input_threshold_pct_rise $input_rise input_threshold_pct_fall $input_fall \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise [lindex $slew_rise 0] slew_upper_threshold_pct_rise [lindex $slew_rise 1] \
        slew_lower_threshold_pct_fall [lindex $slew_fall 0] slew_upper_threshold_pct_fall [lindex $slew_fall 1] \
        slew_derate_from_library 1.0]
}

proc volts {values} {
    return [lmap value $values {format %.3f $value}]
}

# Windows

test receiver-1 {window levels of both edges follow their own thresholds} -body {
    set made_up [levels 40.0 60.0 {10.0 90.0} {30.0 70.0}]
    list [volts [jadel::deck::receiver_levels $kit_levels rise $vdd]] [volts [jadel::deck::receiver_levels $kit_levels fall $vdd]] \
        [volts [jadel::deck::receiver_levels $made_up rise $vdd]] [volts [jadel::deck::receiver_levels $made_up fall $vdd]]
} -result {{0.000 0.900 1.440} {1.800 0.900 0.360} {0.000 0.720 1.620} {1.800 1.080 0.540}}

test receiver-2 {a delay threshold outside its edge's window fails, in either order} -body {
    list [failure {jadel::deck::receiver_levels [levels 85.0 50.0 {20.0 80.0} {20.0 80.0}] rise $vdd}] \
        [failure {jadel::deck::receiver_levels [levels 50.0 15.0 {20.0 80.0} {20.0 80.0}] fall $vdd}] \
        [failure {jadel::deck::receiver_levels $kit_levels up $vdd}]
} -result {{jadel: receiver windows of a rise input need the delay threshold between the edge's start and its far slew threshold, not 0.0, 85.0, 80.0 %} {jadel: receiver windows of a fall input need the delay threshold between the edge's start and its far slew threshold, not 100.0, 15.0, 20.0 %} {jadel: receiver windows need a rise or fall input, not 'up'}}

test receiver-3 {crossing times on an edge of two slopes, rising and falling, and a level it never reaches} -body {
    set rising {1.0 0.0 2.0 1.0 4.0 1.8}
    set falling {1.0 1.8 3.0 0.8 4.0 0.0}
    list [format %.3f [jadel::deck::crossing $rising 0.5]] [format %.3f [jadel::deck::crossing $rising 1.4]] \
        [format %.3f [jadel::deck::crossing $falling 1.3]] [format %.3f [jadel::deck::crossing $falling 0.4]] \
        [failure {jadel::deck::crossing $rising 1.9}]
} -result {1.500 3.000 2.000 3.500 {jadel: the input edge never reaches 1.9 V}}

test receiver-4 {integ bounds of each copy are the window times of its own edge} -body {
    set netlist [jadel::write_file [file join $folder plain.spice] ".subckt plain A VGND VNB VPB VPWR\nc1 A VGND 5f\n.ends\n"]
    set deck [jadel::deck::receiver -cell plain -netlist $netlist -ports {A VGND VNB VPB VPWR} -corner $corner \
        -pin A -side {} -waveform $waveform -slews {0.1e-9 0.3e-9} -thresholds $kit_levels]
    regexp -all -inline -line {^\.measure tran q\S+_1 integ .*$} [dict get $deck text]
} -result {{.measure tran q1rise_1 integ i(vin1) from=1e-10 to=3.5e-10} {.measure tran q2rise_1 integ i(vin1) from=3.5e-10 to=5e-10} {.measure tran q1fall_1 integ i(vin1) from=2.6e-09 to=2.85e-09} {.measure tran q2fall_1 integ i(vin1) from=2.85e-09 to=3e-09}}

# Windows in ngspice

# A linear 5 fF capacitor gives 5 fF in every window. With 100 kOhm to ground
# beside it, a window from Va to Vb on a ramp of slope s adds (Va + Vb) / (2 s R)
# on a rising input and takes it away on a falling one. At 0.1 ns the ramp runs
# 1.8 V in 0.1667 ns, s = 10.8 V/ns and 2 s R = 2.16 pF: rising C1 5 + 0.9 / 2.16
# = 5.4167 fF, C2 5 + 2.34 / 2.16 = 6.0833 fF, falling C1 5 - 2.7 / 2.16 = 3.75 fF,
# C2 5 - 1.26 / 2.16 = 4.4167 fF. At 0.3 ns, 2 s R = 0.72 pF.
test receiver-5 {window charge of a linear capacitor, alone and beside a resistor, against worked values} -body {
    set decks {}
    set built {}
    foreach {name body} {linear "c1 A VGND 5f" leaky "c1 A VGND 5f\nr1 A VGND 100k"} {
        set netlist [jadel::write_file [file join $folder $name.spice] ".subckt $name A VGND VNB VPB VPWR\n$body\n.ends\n"]
        set deck [jadel::deck::receiver -cell $name -netlist $netlist -ports {A VGND VNB VPB VPWR} -corner $corner \
            -pin A -side {} -waveform $waveform -slews {0.1e-9 0.3e-9} -thresholds $kit_levels]
        dict set built $name $deck
        lappend decks [dict create name receiver_test/$name text [dict get $deck text]]
    }
    set runs [jadel::spice::run_decks $decks]
    set worked [dict create \
        linear {{5.0 5.0 5.0 5.0} {5.0 5.0 5.0 5.0}} \
        leaky {{5.4167 6.0833 3.75 4.4167} {6.25 8.25 1.25 3.25}}]
    set result {}
    foreach name {linear leaky} {
        set rows [jadel::deck::receiver_results [dict get $built $name] [dict get $runs receiver_test/$name log]]
        foreach row $rows expected [dict get $worked $name] {
            foreach table {receiver_capacitance1_rise receiver_capacitance2_rise receiver_capacitance1_fall receiver_capacitance2_fall} value $expected {
                set found [expr {[dict get $row $table] * 1e15}]
                if {abs($found - $value) > 0.01} {
                    lappend result [format "%s %s %.4f fF, worked %.4f fF" $name $table $found $value]
                }
            }
        }
    }
    expr {[llength $result] ? $result : "all within 0.01 fF"}
} -result {all within 0.01 fF}

# Results from a log

proc results_log {values} {
    set log "  Measurements for Transient Analysis\n\n"
    foreach {name value} $values {
        append log [format "%-20s=  %s\n" $name $value]
    }
    return $log
}

set one_copy [dict create count 1 vdd 1.8 levels {rise {0.0 0.9 1.44} fall {1.8 0.9 0.36}}]
set good {q1rise_0 -4.5e-15 q2rise_0 -2.7e-15 v0rise_0 0.0 v1rise_0 0.9 v2rise_0 1.44
    q1fall_0 4.5e-15 q2fall_0 2.7e-15 v0fall_0 1.8 v1fall_0 0.9 v2fall_0 0.36}

test receiver-6 {each window's charge over the voltage it spans} -body {
    set row [lindex [jadel::deck::receiver_results $one_copy [results_log $good]] 0]
    lmap {table value} $row {list $table [format %.4g [expr {$value * 1e15}]]}
} -result {{receiver_capacitance1_rise 5} {receiver_capacitance2_rise 5} {receiver_capacitance1_fall 5} {receiver_capacitance2_fall 5}}

test receiver-7 {a garbled or missing charge fails} -body {
    set garbled [dict replace $good q2fall_0 2.7e-15x]
    set missing [dict remove $good q1rise_0]
    list [failure {jadel::deck::receiver_results $one_copy [results_log $garbled]}] \
        [failure {jadel::deck::receiver_results $one_copy [results_log $missing]}]
} -result {{jadel: garbled value for q2fall_0: q2fall_0            =  2.7e-15x} {jadel: no value for q1rise_0 in the ngspice log}}

test receiver-8 {an input off its window level at a bound fails, just past 1% of VDD and not just inside} -body {
    list [failure {jadel::deck::receiver_results $one_copy [results_log [dict replace $good v2fall_0 0.379]]}] \
        [failure {jadel::deck::receiver_results $one_copy [results_log [dict replace $good v2fall_0 0.377]]}]
} -result {{jadel: receiver deck copy 0: the fall input stands at 0.379 V where its window needs 0.360 V} {no failure}}

test receiver-9 {a charge of the wrong sign fails} -body {
    failure {jadel::deck::receiver_results $one_copy [results_log [dict replace $good q2rise_0 2.7e-15]]}
} -result {jadel: receiver deck copy 0: C2 of the rise input has the wrong sign, -5e-15 F}

# Cell model

test receiver-10 {a pin's four tables in pF over its slews, and a row count that does not match fails} -body {
    set rows {}
    foreach scale {1.0 1.5} {
        lappend rows [dict create receiver_capacitance1_rise [expr {$scale * 2e-15}] receiver_capacitance2_rise [expr {$scale * 3e-15}] \
            receiver_capacitance1_fall [expr {$scale * 4e-15}] receiver_capacitance2_fall [expr {$scale * 5e-15}]]
    }
    set tables [jadel::characterise::receiver_tables {0.01 0.5} $rows]
    list [lmap {table body} $tables {list $table [dict get $body index_1] [lmap value [dict get $body values] {format %.4g $value}]}] \
        [failure {jadel::characterise::receiver_tables {0.01 0.5 1.5} $rows}]
} -result {{{receiver_capacitance1_rise {0.01 0.5} {0.002 0.003}} {receiver_capacitance1_fall {0.01 0.5} {0.004 0.006}} {receiver_capacitance2_rise {0.01 0.5} {0.003 0.0045}} {receiver_capacitance2_fall {0.01 0.5} {0.005 0.0075}}} {jadel: receiver deck gave 2 rows for 3 slews}}

test receiver-11 {the cell model carries each input's receiver tables beside its capacitance} -body {
    set logic {inputs A outputs Y function {Y (!A)} three_state {Y {}}}
    set plan [dict create cell sky130_fd_sc_hd__inv_1 logic $logic decks [list \
        [dict create name capacitance/A kind capacitance pin A] \
        [dict create name receiver/A kind receiver pin A slews {0.01 0.5}]]]
    set row [dict create receiver_capacitance1_rise 2e-15 receiver_capacitance2_rise 3e-15 \
        receiver_capacitance1_fall 4e-15 receiver_capacitance2_fall 5e-15]
    set results [dict create capacitance/A {rise 2e-15 fall 1e-15} receiver/A [list $row $row]]
    set model [jadel::characterise::model typical $plan $results]
    list [lsort [dict keys [dict get $model pins A]]] [dict get $model pins A receiver_capacitance receiver_capacitance2_fall index_1]
} -result {{capacitance direction fall_capacitance receiver_capacitance rise_capacitance} {0.01 0.5}}

test receiver-12 {the plan gives each input a receiver deck over its first arc's slews, with its capacitance deck's side state} -body {
    set cell [jadel::kit::cell_name nand2_1]
    set arcs {}
    foreach {related other} {A B B A} {
        lappend arcs [dict create related_pin $related pin Y timing_type combinational sense negative_unate \
            side [dict create $other 1] when $other sdf_cond "$other == 1'b1"]
    }
    set logic [dict create inputs {A B} outputs Y function {Y (!A|!B)} three_state {Y {}} arcs $arcs]
    set plan [jadel::characterise::plan $corner $cell [file join $folder none.spice] $logic]
    set result {}
    foreach deck [dict get $plan decks] {
        if {[dict get $deck kind] eq "receiver"} {
            set slews [lindex [jadel::characterise::grid_for $corner $cell [lindex $arcs [expr {[dict get $deck pin] eq "B"}]]] 0]
            lappend result [dict get $deck name] [dict get $deck arguments -side] \
                [expr {[dict get $deck slews] eq $slews}] \
                [expr {[dict get $deck arguments -slews] == [lmap slew $slews {expr {$slew * 1e-9}}]}]
        }
    }
    set lost [dict replace $logic arcs [lrange $arcs 0 0]]
    list $result [failure {jadel::characterise::plan $corner $cell [file join $folder none.spice] $lost}]
} -result {{receiver/typical/sky130_fd_sc_hd__nand2_1/A {B 1} 1 1 receiver/typical/sky130_fd_sc_hd__nand2_1/B {A 1} 1 1} {jadel: sky130_fd_sc_hd__nand2_1 B starts no arc to take a slew index for its receiver tables from}}

# Liberty writer

# Receiver tables whose values all differ, in pF over slews in ns
proc receiver_tables {slews base} {
    set tables [dict create]
    set offset 0.0
    foreach table $jadel::liberty::receiver_tables {
        set values [lmap slew $slews {format %.6f [expr {$base + $offset + 0.0004 * $slew + 0.00002 * $slew * $slew}]}]
        dict set tables $table [dict create index_1 $slews values $values]
        set offset [expr {$offset + 0.00031}]
    }
    return $tables
}

set nor3 [liberty_fixture::nor3]
dict set nor3 pins A receiver_capacitance [receiver_tables {0.01 0.04 0.16 0.64 1.5} 0.0021]
dict set nor3 pins B receiver_capacitance [receiver_tables {0.01 0.04 0.16 0.64 1.5} 0.0022]
set ebufn [liberty_fixture::ebufn]
dict set ebufn pins A receiver_capacitance [receiver_tables {0.02 0.1 0.5 1.5} 0.0041]

test receiver-13 {each input with tables gets a receiver group over a template of its own size} -body {
    set text [jadel::liberty::text jadel_test typical [list $nor3 $ebufn]]
    regexp {pin \("A"\) \{.*?receiver_capacitance \(\) \{(.*?)\n            \}\n} $text - group
    list [regexp -all {lu_table_template \("receiver_5"\) \{\n        variable_1 : "input_net_transition";\n        index_1 \("1, 2, 3, 4, 5"\);\n    \}} $text] \
        [regexp -all {lu_table_template \("receiver_4"\)} $text] \
        [regexp -all {receiver_capacitance \(\)} $text] \
        [regexp -all -inline {receiver_capacitance[12]_(?:rise|fall)} $group] \
        [regexp -all {values \("0\.0021040000, 0\.0021160000, 0\.0021650000, 0\.0023640000, 0\.0027450000"\);} $text]
} -result {1 1 3 {receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} 1}

test receiver-14 {OpenSTA and Yosys read the receiver groups without a warning} -body {
    set file [jadel::liberty::write [file join $folder jadel_receiver.lib] jadel_receiver typical [list $nor3 $ebufn]]
    list [regexp {cells read: 2} [jadel::gate::read_liberty sta $file]] \
        [regexp {Imported 2 cell types} [jadel::gate::read_liberty yosys $file]]
} -result {1 1}

test receiver-15 {merged per-cell files keep the receiver groups and templates} -body {
    set files {}
    foreach cell [list $nor3 $ebufn] {
        set name [dict get $cell name]
        lappend files [jadel::liberty::write [file join $folder merge $name.lib] jadel_typical_$name typical [list $cell]]
    }
    set merged [jadel::liberty::merge [file join $folder merge merged.lib] jadel_test typical $files]
    list [expr {[jadel::read_file $merged] eq [jadel::liberty::text jadel_test typical [list $nor3 $ebufn]]}] \
        [dict get [jadel::liberty::cell_block [lindex $files 1] typical] receivers]
} -result {1 4}

proc written {cell} {
    return [jadel::liberty::text jadel_test typical [list $cell]]
}

test receiver-16 {garbled receiver tables fail in the writer} -body {
    set short $nor3
    dict set short pins A receiver_capacitance receiver_capacitance2_rise values {0.002 0.003}
    set negative $nor3
    dict set negative pins B receiver_capacitance receiver_capacitance1_fall values {0.002 0.003 -0.001 0.004 0.005}
    set lost $nor3
    dict unset lost pins A receiver_capacitance receiver_capacitance2_fall
    set output $nor3
    dict set output pins Y receiver_capacitance [dict get $nor3 pins A receiver_capacitance]
    set unordered $nor3
    dict set unordered pins A receiver_capacitance receiver_capacitance1_rise index_1 {0.01 0.16 0.04 0.64 1.5}
    lmap cell [list $short $negative $lost $output $unordered] {failure {written $cell}}
} -result {{jadel: cell jadel_test_nor3 pin A receiver_capacitance2_rise has 2 values for 5 index_1 values} {jadel: cell jadel_test_nor3 pin B receiver_capacitance1_fall holds a negative capacitance: -0.001} {jadel: cell jadel_test_nor3 pin A receiver_capacitance has no receiver_capacitance2_fall} {jadel: cell jadel_test_nor3 pin Y has receiver tables but is no input} {jadel: cell jadel_test_nor3 pin A receiver_capacitance1_rise: index_1 is not strictly increasing at 0.04}}

# Liberty reader

set written_file [jadel::liberty::write [file join $folder reader sky130_fd_sc_hd__nor3_1.lib] jadel_typical_nor3 typical [list $nor3]]

test receiver-17 {the reader returns each pin's four tables, and none for a pin without them} -body {
    set pins [dict get [jadel::check::read_liberty $written_file] jadel_test_nor3 pins]
    set tables [dict get $pins B receiver_capacitance]
    list [dict keys $tables] [dict get $tables receiver_capacitance1_fall index_1] \
        [expr {[dict get $tables receiver_capacitance1_fall values] == [dict get $nor3 pins B receiver_capacitance receiver_capacitance1_fall values]}] \
        [dict exists $pins C receiver_capacitance]
} -result {{receiver_capacitance1_rise receiver_capacitance1_fall receiver_capacitance2_rise receiver_capacitance2_fall} {0.01 0.04 0.16 0.64 1.5} 1 0}

proc garbled_file {from to} {
    set text [jadel::read_file $::written_file]
    if {[string first $from $text] < 0} {
        error "no '$from' in the written file"
    }
    set index [string first $from $text]
    set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    return [jadel::write_file [file join $::folder garbled sky130_fd_sc_hd__nor3_1.lib] $text]
}

test receiver-18 {a garbled receiver table fails in the reader} -body {
    set cases [list \
        {values ("0.0021040000, } {values ("0.0021040000x, } \
        {values ("0.0021040000, 0.0021160000, } {values ("0.0021040000, } \
        {index_1 ("0.0100000000, 0.0400000000, 0.1600000000} {index_1 ("0.0100000000, 0.1600000000, 0.0400000000} \
        {receiver_capacitance1_rise ("receiver_5") } {receiver_capacitance3_rise ("receiver_5") }]
    lmap {from to} $cases {
        regsub {^jadel: garbled Liberty \S+: } [failure {jadel::check::read_liberty [garbled_file $from $to]}] ""
    }
} -result {{jadel_test_nor3 pin A receiver_capacitance1_rise values holds '0.0021040000x', which is not a number} {jadel_test_nor3 pin A receiver_capacitance1_rise has 4 values for 5 index_1 values} {jadel_test_nor3 pin A receiver_capacitance1_rise: index_1 is not strictly increasing at 0.04} {jadel_test_nor3 pin A receiver_capacitance holds group receiver_capacitance3_rise, which is no receiver table}}

# Lookup

# C1 of a rising input is 0.002, 0.003, 0.006 pF at 0.1, 0.3 and 1.5 ns; the
# other three tables differ from it and from each other.
set lookup_model [dict create pins [dict create \
    A [dict create direction input receiver_capacitance [dict create \
        receiver_capacitance1_rise {index_1 {0.1 0.3 1.5} values {0.002 0.003 0.006}} \
        receiver_capacitance1_fall {index_1 {0.1 0.3 1.5} values {0.0015 0.0025 0.0055}} \
        receiver_capacitance2_rise {index_1 {0.1 0.3 1.5} values {0.004 0.0052 0.0076}} \
        receiver_capacitance2_fall {index_1 {0.1 0.3 1.5} values {0.0033 0.0041 0.0107}}]] \
    B [dict create direction input capacitance 0.002]]]

proc looked_up {pin edge which slew} {
    set found [jadel::stage::receiver_capacitance $::lookup_model $pin $edge $which $slew]
    return [list [format %.6f [dict get $found value]] [dict get $found extrapolated]]
}

test receiver-19 {linear in slew off the grid, in the first and the last interval, and on a point} -body {
    list [looked_up A rise 1 0.2] [looked_up A rise 1 0.9] [looked_up A fall 2 0.9] [looked_up A rise 2 0.3] \
        [looked_up A fall 1 1.2]
} -result {{0.002500 0} {0.004500 0} {0.007400 0} {0.005200 0} {0.004750 0}}

test receiver-20 {beyond both ends of the index the end interval goes on and is flagged} -body {
    list [looked_up A rise 1 0.05] [looked_up A rise 1 2.1] [looked_up A fall 2 2.1]
} -result {{0.001750 1} {0.007500 1} {0.014000 1}}

test receiver-21 {a pin without receiver tables, or with a table missing, fails} -body {
    set lost $lookup_model
    dict unset lost pins A receiver_capacitance receiver_capacitance2_fall
    list [failure {looked_up B rise 1 0.2}] [failure {looked_up C rise 1 0.2}] \
        [failure {jadel::stage::receiver_capacitance $lost A fall 2 0.2}] \
        [failure {looked_up A up 1 0.2}] [failure {looked_up A rise 3 0.2}] [failure {looked_up A rise 1 0.2x}]
} -result {{jadel: stage: pin B has no receiver capacitance tables} {jadel: stage: the cell has no pin C} {jadel: stage: pin A has no receiver_capacitance2_fall table} {jadel: stage: receiver input edge is rise or fall, not 'up'} {jadel: stage: receiver capacitance is 1 or 2, not '3'} {jadel: lookup x is not a number: 0.2x}}

# Committed library

test receiver-22 {every input of the committed library has its four tables over the slew index of one of its arcs} -body {
    set cells [jadel::check::read_liberty [jadel::path liberty typical jadel_typical.lib]]
    set problems {}
    set inputs 0
    dict for {cell model} $cells {
        dict for {pin attributes} [dict get $model pins] {
            if {[dict get $attributes direction] ne "input"} {
                continue
            }
            incr inputs
            set indices {}
            foreach group [dict get $model timing] {
                if {[dict get $group related_pin] eq $pin} {
                    dict for {- table} [dict get $group tables] {
                        lappend indices [dict get $table index_1]
                    }
                }
            }
            foreach table $jadel::liberty::receiver_tables {
                if {![dict exists $attributes receiver_capacitance $table]} {
                    lappend problems "$cell $pin has no $table"
                } elseif {[dict get $attributes receiver_capacitance $table index_1] ni $indices} {
                    lappend problems "$cell $pin $table is over no slew index of its arcs"
                }
            }
        }
    }
    list [expr {$inputs > 0}] $problems
} -result {1 {}}

cleanupTests
