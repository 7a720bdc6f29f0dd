source [file join [file dirname [info script]] setup.tcl]
source [fixture liberty cells.tcl]

set corner typical
set vdd [dict get [jadel::kit::corner $corner] vdd]
set kit_netlist [jadel::kit::path spice]
set thresholds [jadel::kit::thresholds [jadel::kit::header_text $corner]]
set waveform [jadel::characterise::waveform $corner]
set ebufn [jadel::kit::cell_name ebufn_4]
set folder [scratch three_state]

# ebufn_4's logic as the truth table gives it: Z follows A while TE_B is low.
set logic [dict create inputs {A TE_B} outputs Z table {Z {0 Z 1 Z}} function {Z (A)} three_state {Z (TE_B)}]
dict set logic arcs [jadel::logic::arcs {A TE_B} Z [dict get $logic table]]

proc find_arc {type when} {
    foreach arc [dict get $::logic arcs] {
        if {[dict get $arc timing_type] eq $type && [dict get $arc when] eq $when} {
            return $arc
        }
    }
    error "no $type arc when $when"
}

proc results_log {values} {
    set log "  Measurements for Transient Analysis\n\n"
    foreach {name value} $values {
        append log [format "%-20s=  %s\n" $name $value]
    }
    return $log
}

proc three_state_deck {kind cell arc points {netlist ""}} {
    global corner kit_netlist waveform thresholds
    if {$netlist eq ""} {
        set netlist $kit_netlist
    }
    set cell [jadel::kit::cell_name $cell]
    return [jadel::three_state::${kind}_deck -cell $cell -netlist $netlist -ports [jadel::kit::cdl_ports $cell] \
        -corner $corner -arc $arc -points $points -waveform $waveform -thresholds $thresholds]
}

proc run_deck {name deck} {
    set runs [jadel::spice::run_decks [list [dict create name $name text [dict get $deck text]]]]
    return [dict get $runs $name log]
}

# Load axis

test three_state-1 {the kit's own Z capacitance is read from its pin attribute} -body {
    jadel::three_state::kit_capacitance $corner ebufn_4 Z
} -result 0.005204

test three_state-2 {every simulated load is positive and the written axis increases} -body {
    set arc [find_arc combinational !TE_B]
    lassign [jadel::characterise::grid_for $corner ebufn_4 $arc 0] slews index
    set loads [jadel::three_state::simulated_loads $corner ebufn_4 $logic $arc $index]
    set written [jadel::three_state::written_index $loads 0.0101282500]
    set positive [expr {[tcl::mathfunc::min {*}$loads] > 0}]
    set increasing [expr {![catch {jadel::table::check_index $written written}]}]
    list [llength $loads] [format %.4f [expr {[lindex $loads 0] * 1e3}]] [format %.4f [expr {[lindex $loads end] * 1e3}]] \
        $positive $increasing [lindex $written 0]
} -result {7 0.4999 219.7360 1 1 0.01062815}

# S1 of the design review: our Z capacitance is larger than the kit's, so the
# kit index less ours leaves a negative external load at the second point.
test three_state-3 {the kit index less our own Z capacitance leaves no positive load and fails} -body {
    set arc [find_arc combinational !TE_B]
    lassign [jadel::characterise::grid_for $corner ebufn_4 $arc 0] slews index
    jadel::three_state::external_loads $index 0.0087
} -returnCodes error -result {jadel: load index value 0.0057039 pF less the pin's 0.0087 pF leaves no positive external load}

test three_state-4 {loads that would not give an increasing written axis fail} -body {
    list [failure {jadel::three_state::written_index {0.0005 0.002 0.0019} 0.0101}] \
        [failure {jadel::three_state::written_index {0.0005 0.00050000000001} 0.0101}]
} -match glob -result {{*not strictly increasing at 0.012*} {*not strictly increasing at 0.0106*}}

test three_state-5 {an output that never floats is simulated at the index itself} -body {
    set plain [dict replace $logic three_state {Z {}}]
    jadel::three_state::simulated_loads $corner ebufn_4 $plain [find_arc combinational !TE_B] {0.0057039 0.2249400}
} -result {0.0057039 0.2249400}

# Off-state capacitance

test three_state-6 {Z is measured in every state that floats it} -body {
    lmap deck [jadel::three_state::capacitance_decks $corner $ebufn $kit_netlist {A TE_B VGND VNB VPB VPWR Z} $logic] {
        list [dict get $deck name] [dict get $deck arguments -pin] [dict get $deck arguments -side]
    }
} -result {{capacitance/typical/sky130_fd_sc_hd__ebufn_4/Z_A0_TE_B1 Z {A 0 TE_B 1}} {capacitance/typical/sky130_fd_sc_hd__ebufn_4/Z_A1_TE_B1 Z {A 1 TE_B 1}}}

test three_state-7 {the larger state's capacitance is taken, in either order} -body {
    set low {rise 8.1e-15 fall 9.3e-15}
    set high {rise 10.2e-15 fall 10.4e-15}
    lmap states [list [list $low $high] [list $high $low]] {format %.2f [expr {[jadel::three_state::pin_capacitance $states] * 1e15}]}
} -result {10.30 10.30}

test three_state-8 {no state or a state without its fall value fails} -body {
    list [failure {jadel::three_state::pin_capacitance {}}] \
        [failure {jadel::three_state::pin_capacitance {{rise 8e-15 fall 9e-15} {rise 1e-14}}}]
} -result {{jadel: no off-state capacitance was measured} {jadel: off-state capacitance has no fall value: rise 1e-14}}

# Enable deck

test three_state-9 {an enabled output starts at the rail opposite to its new level} -body {
    set rising [three_state_deck enable ebufn_4 [find_arc three_state_enable A] {{0.01e-9 1e-15}}]
    set falling [three_state_deck enable ebufn_4 [find_arc three_state_enable !A] {{0.01e-9 1e-15}}]
    lmap deck [list $rising $falling] {lindex [regexp -inline -line {^shold0 .*$} [dict get $deck text]] 0}
} -result {{shold0 out0 low hold 0 holdswitch} {shold0 out0 high hold 0 holdswitch}}

test three_state-10 {both enable edges of ebufn_4 are measured and slow down with load} -body {
    set result {}
    foreach when {A !A} {
        set arc [find_arc three_state_enable $when]
        set edge [dict get $arc edge]
        set deck [three_state_deck enable ebufn_4 $arc {{0.0531329e-9 0.5e-15} {0.0531329e-9 50e-15}}]
        set rows [jadel::three_state::enable_results $deck [run_deck three_state/enable_$edge $deck] $thresholds]
        lassign [lmap row $rows {dict get $row cell_$edge}] light heavy
        lassign [lmap row $rows {dict get $row ${edge}_transition}] sharp slow
        lappend result $edge [expr {$light > 0 && $heavy > $light}] [expr {$sharp > 0 && $slow > $sharp}]
    }
    set result
} -result {rise 1 1 fall 1 1}

set enable_deck [three_state_deck enable ebufn_4 [find_arc three_state_enable A] {{0.01e-9 1e-15}}]

test three_state-11 {an enable copy that did not start at the opposite rail fails} -body {
    jadel::three_state::enable_results $enable_deck [results_log {b_0 0.0181 e_0 1.8 d_0 5e-11 s_0 3e-11}] $thresholds
} -returnCodes error -result {jadel: copy 0 starts at 0.018 V, not at the rail opposite to its rise}

test three_state-12 {a settled enable copy passes and one just past 1% of its rail is unsettled} -body {
    set result {}
    foreach final {1.7821 1.7819} {
        set log [results_log [list b_0 0.0179 e_0 $final d_0 5e-11 s_0 3e-11]]
        if {[catch {jadel::three_state::enable_results $enable_deck $log $thresholds} message options]} {
            lappend result [dict get $options -errorcode]
        } else {
            lappend result [format %.0f [expr {[dict get [lindex $message 0] cell_rise] * 1e12}]]
        }
    }
    set result
} -result {50 {JADEL UNSETTLED}}

# Disable deck

test three_state-13 {a disable deck holds one copy per slew and gives a result per point} -body {
    set arc [find_arc three_state_disable !A]
    set deck [three_state_deck disable ebufn_4 $arc {{0.01e-9 1e-15} {0.01e-9 100e-15} {0.1224745e-9 1e-15}}]
    set rows [jadel::three_state::disable_results $deck [run_deck three_state/disable_rows $deck] $thresholds]
    lassign $rows first second third
    list [dict get $deck copies] [llength $rows] [regexp -all -line {^xdut} [dict get $deck text]] \
        [expr {$first eq $second}] [expr {$first ne $third}] [expr {[dict get $first cell_rise] > 0}]
} -result {2 3 2 1 1 1}

# nand2_1 with B low keeps Y high whatever A does, so the current into the
# mid-rail source never falls.
test three_state-14 {a disable whose current never falls to 10% fails} -body {
    set arc [dict create related_pin A pin Y timing_type three_state_disable sense positive_unate \
        side {B 0} when !B sdf_cond {B == 1'b0} related_edge rise edge fall]
    set deck [three_state_deck disable nand2_1 $arc {{0.01e-9 1e-15}}]
    jadel::three_state::disable_results $deck [run_deck three_state/never_disabled $deck] $thresholds
} -returnCodes error -match glob -result {jadel: copy 0: the driver's current never fell to 10% of its enabled * A (measure d_0 failed)}

test three_state-15 {a driver that pushes almost nothing into the source fails} -body {
    set deck [three_state_deck disable ebufn_4 [find_arc three_state_disable A] {{0.01e-9 1e-15}}]
    jadel::three_state::disable_results $deck [results_log {on_0 2e-9 d_0 3e-11 s_0 1e-11}] $thresholds
} -returnCodes error -result {jadel: copy 0: the enabled driver pushes only 2e-09 A into the mid-rail source}

# Hand estimate

# With A low, TE_B rising turns off the lower nfet of Z's pull-down stack through
# the TE_B inverter. We estimate the disable delay at the fastest slew as the sum
# of three first-order terms, each from single-device figures:
#   input   the inverter reaches full drive half a 0-100% ramp after TE_B's 50% point
#   gate    the inverter's nfet (0.65/0.15, 1.8 V gate, 0.9 V drain) discharges the four
#           0.65/0.15 gates from VDD to the level where the stack passes 10% of its current
#   tail    Z then charges the stack's middle node through the upper nfet, an RC whose
#           current falls to 10% in ln(10) time constants; R is the upper nfet's on
#           resistance and C the middle node's junctions and overlaps with both gates low,
#           plus half the upper nfet's gate capacitance for its channel
# On 2026-12-19 the figures were C gate 3.27 fF, I 263 uA, 10% level 0.878 V, middle node
# 0.274 V at 637 uA and 2.22 fF, which give 8.3 + 11.5 + 8.7 = 28.5 ps against 32.4 ps
# from the disable deck on the kit netlist.
test three_state-16 {ebufn_4's disable delay with A low lies within 25% of the hand estimate} -body {
    set header [jadel::spice::header $corner]
    set text [join [list "* jadel hand estimate figures" $header \
        "vz z 0 0.9" "vh h 0 1.8" "vx x 0 1.8" "vd d 0 0.9" "vlow lo 0 0" \
        "vg g 0 pwl(0 0 1n 1.8)" \
        "xg 0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4" \
        "xi d h 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" \
        "xu z h s 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4" \
        "xl s x 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4" \
        "vn n 0 pwl(0 0 1n 0.9)" \
        "xu2 z lo n 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4" \
        "xl2 n lo 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4" \
        ".control" "op" "print v(s) i(vz) i(vd)" "tran 1p 1n" \
        "meas tran qg integ i(vg) from=0 to=1n" "meas tran qn integ i(vn) from=0 to=1n" \
        "dc vx 0 1.8 0.001" "meas dc on find i(vz) at=1.799" "let tenth = 0.1 * on" \
        "meas dc level when i(vz)=\$&tenth" ".endc" ".end"] \n]
    set values [jadel::spice::values [dict get [jadel::spice::run_decks [list [dict create name three_state/estimate text $text]]] \
        three_state/estimate log] {v(s) i(vz) i(vd) qg qn level}]
    set gate [expr {-[dict get $values qg] / 1.8}]
    set drive [expr {abs([dict get $values i(vd)])}]
    set resistance [expr {(0.9 - [dict get $values v(s)]) / abs([dict get $values i(vz)])}]
    set middle [expr {-[dict get $values qn] / 0.9 + $gate / 2.0}]
    set level [dict get $values level]
    set ramp [jadel::deck::ramp_length $waveform 0.01e-9]
    set estimate [expr {$ramp / 2.0 + $gate * (1.8 - $level) / $drive + log(10.0) * $resistance * $middle}]

    set deck [three_state_deck disable ebufn_4 [find_arc three_state_disable !A] {{0.01e-9 1e-15}}]
    set delay [dict get [lindex [jadel::three_state::disable_results $deck [run_deck three_state/estimated $deck] $thresholds] 0] cell_rise]
    set ratio [expr {$delay / $estimate}]
    expr {abs($ratio - 1.0) <= 0.25 ? "within 25%" : [format "estimate %.1f ps, deck %.1f ps" [expr {$estimate * 1e12}] [expr {$delay * 1e12}]]}
} -result {within 25%}

# Tables in the model

test three_state-17 {Z's index is the loads plus the larger off-state capacitance, a disable transition the least} -body {
    set decks {}
    set results [dict create]
    set slews {0.01 0.1}
    set loads {0.0005 0.002}
    foreach {type when} {combinational !TE_B three_state_disable A} {
        set arc [find_arc $type $when]
        set edge [expr {$type eq "combinational" ? "" : [dict get $arc edge]}]
        foreach row {0 1} {
            set name [jadel::characterise::arc_name $arc]/$row
            lappend decks [dict create name $name kind arc arc $arc slews $slews loads $loads row $row]
            set points {}
            foreach load $loads {
                set value [expr {([lindex $slews $row] + 10 * $load) * 1e-9}]
                lappend points [dict create cell_rise $value cell_fall $value rise_transition $value fall_transition $value]
            }
            dict set results $name $points
        }
    }
    foreach pin {A TE_B} {
        lappend decks [dict create name capacitance/$pin kind capacitance pin $pin]
        dict set results capacitance/$pin {rise 2e-15 fall 2e-15}
    }
    foreach state {A0 A1} value {{rise 8e-15 fall 9e-15} {rise 10e-15 fall 11e-15}} {
        lappend decks [dict create name capacitance/Z_$state kind off_capacitance pin Z]
        dict set results capacitance/Z_$state $value
    }
    set model [jadel::characterise::model $corner [dict create cell $ebufn logic $logic decks $decks] $results]
    set disable [lindex [dict get $model timing] 1]
    list [format %.6f [dict get $model pins Z capacitance]] [dict get [lindex [dict get $model timing] 0] index_2] \
        [lsort [dict keys $disable]] [dict get $disable fall_transition]
} -result {0.010500 {0.011 0.0125} {cell_fall fall_transition index_1 index_2 pin related_pin sdf_cond timing_sense timing_type when} 0.015}

# Table check

proc sample {simulated liberty} {
    return [dict create simulated $simulated liberty $liberty]
}

test three_state-18 {an error just past 5% misses and one just inside passes} -body {
    # 1 ns, so 5% is 50 ps and far above 2 ps
    list [dict get [jadel::three_state::judge [list [sample 1.0 1.0501]]] misses] \
        [dict get [jadel::three_state::judge [list [sample 1.0 1.0499]]] misses] \
        [dict get [jadel::three_state::judge [list [sample 1.0 0.9499]]] misses]
} -result {1 0 1}

test three_state-19 {an error just past 2 ps misses and one just inside passes} -body {
    # 20 ps, so 5% is 1 ps and 2 ps is the looser bound
    list [dict get [jadel::three_state::judge [list [sample 0.020 0.02201]]] misses] \
        [dict get [jadel::three_state::judge [list [sample 0.020 0.02199]]] misses] \
        [dict get [jadel::three_state::judge [list [sample 0.020 0.01799]]] misses]
} -result {1 0 1}

test three_state-20 {the worst sample is picked in either order} -body {
    set small [dict merge [sample 1.0 1.06] {table cell_rise}]
    set large [dict merge [sample 0.020 0.0235] {table cell_fall}]
    lmap samples [list [list $small $large] [list $large $small]] {
        set verdict [jadel::three_state::judge $samples]
        list [dict get $verdict misses] [dict get $verdict worst table]
    }
} -result {{2 cell_fall} {2 cell_fall}}

test three_state-21 {no samples, a sample without its ngspice value, or a garbled one fail} -body {
    list [failure {jadel::three_state::judge {}}] \
        [failure {jadel::three_state::judge [list [sample 1.0 1.0] {liberty 1.0}]}] \
        [failure {jadel::three_state::judge [list [sample 1.0 1.0x]]}]
} -result {{jadel: no table samples to judge} {jadel: table sample 2 has no simulated value} {jadel: table sample 1 liberty is not a number: 1.0x}}

proc same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {abs($a - $b) > 1e-12} {
            return 0
        }
    }
    return 1
}

set fixture_lib [jadel::liberty::write [file join $folder fixture.lib] jadel_test typical [list [liberty_fixture::ebufn]]]

test three_state-22 {our Liberty reads back with its tables and its scalar transitions} -body {
    set pins [jadel::three_state::liberty_cell $fixture_lib jadel_test_ebufn]
    set groups [dict get $pins Z groups]
    set disable [lindex $groups 1]
    set model [lindex [dict get [liberty_fixture::ebufn] timing] 4]
    lassign [dict get $disable tables cell_rise] first second values
    list [dict get $pins Z capacitance] [llength $groups] [dict get $disable timing_type] [dict get $disable when] \
        [dict get $disable scalars] [same_numbers $first [dict get $model index_1]] \
        [same_numbers [concat {*}$values] [concat {*}[dict get $model cell_rise]]]
} -result {0.0051200000 5 three_state_disable !A {rise_transition 0.0117} 1 1}

test three_state-23 {a missing Liberty, cell or group fails the check} -body {
    set pins [jadel::three_state::liberty_cell $fixture_lib jadel_test_ebufn]
    set without [lreplace [dict get $pins Z groups] 2 2]
    list [failure {jadel::three_state::check -liberty [file join $folder none.lib] -cells ebufn_4}] \
        [failure {jadel::three_state::check -liberty $fixture_lib -cells ebufn_4}] \
        [failure {jadel::three_state::find_group $without [find_arc three_state_disable A] fixture.lib}]
} -match glob -result {{jadel: cannot read */none.lib} {jadel: */fixture.lib has no cell sky130_fd_sc_hd__ebufn_4} {jadel: fixture.lib has no three_state_disable group from TE_B to Z when 'A'}}

test three_state-24 {the CI entry exits non-zero when it cannot check} -body {
    set script [file join [file dirname $tests_dir] tests tools three_state_check.tcl]
    list [catch {exec [info nameofexecutable] $script [file join $folder none.lib] ebufn_4 2>@1} output] \
        [string match "FAIL jadel: cannot read *" $output]
} -result {1 1}

# OpenSTA against ngspice

# OpenSTA adds Z's own capacitance to set_load, so with 0.5 fF it looks up our
# first index point, where the deck held 0.5 fF of external load. The slew is an
# index slew, so only the load axis is under test.
test three_state-25 {report_dcalc for ebufn_4 at set_load 0.0005 matches ngspice within 2 ps} -body {
    set netlist $kit_netlist
    set real [jadel::logic::truth_table -cell ebufn_4 -corner $corner -netlist $netlist]
    set plan [jadel::characterise::plan $corner $ebufn $netlist $real]
    set decks [lmap deck [dict get $plan decks] {
        expr {[dict get $deck kind] ne "arc" || [dict get $deck arc related_pin] eq "A" ? $deck : [continue]}
    }]
    dict set plan decks $decks
    set results [dict get [jadel::characterise::run $decks {}] results]
    set model [jadel::characterise::model $corner $plan $results]
    set library [jadel::liberty::write [file join $folder ebufn_4_a.lib] jadel_test_ebufn_4 $corner [list $model]]

    set slew 0.1224740
    set sta [jadel::three_state::sta_dcalc -liberty $library -cell ebufn_4 -related A -pin Z -slew $slew -load 0.0005]
    set arc [find_arc combinational !TE_B]
    set deck [jadel::deck::arc -cell $ebufn -netlist $netlist -ports [jadel::kit::cdl_ports $ebufn] -corner $corner \
        -arc $arc -points [list [list [expr {$slew * 1e-9}] 0.5e-15]] \
        -waveform $waveform -thresholds $thresholds]
    set fresh [lindex [jadel::deck::arc_results $deck [run_deck three_state/dcalc_point $deck] $thresholds] 0]
    set result {}
    foreach edge {rise fall} {
        foreach {quantity key} [list delay cell_$edge slew ${edge}_transition] {
            set difference [expr {abs([dict get $sta $edge $quantity] * 1e-9 - [dict get $fresh $key])}]
            lappend result "$edge $quantity [expr {$difference <= 2e-12 ? "within 2 ps" : [format "off by %.2f ps" [expr {$difference * 1e12}]]}]"
        }
    }
    set result
} -result {{rise delay within 2 ps} {rise slew within 2 ps} {fall delay within 2 ps} {fall slew within 2 ps}}

# Kit comparison at equal external load

# A made-up three-state cell x whose kit twin is the same cell with the kit's
# own Z capacitance: both tables hold f(slew, external load) at the same
# external loads, so only the index differs.
set twin_slews {0.01 0.1 0.5}
set twin_loads {0.0005 0.001 0.002 0.004 0.008 0.016 0.032}
proc twin_value {slew load} {
    return [expr {0.01 + 0.5 * $slew + 5.0 * $load}]
}
proc twin_table {capacitance} {
    set index_2 [lmap load $::twin_loads {expr {$load + $capacitance}}]
    set values [lmap slew $::twin_slews {lmap load $::twin_loads {twin_value $slew $load}}]
    return [list $::twin_slews $index_2 $values]
}
proc twin_liberty {capacitance} {
    lassign [twin_table $capacitance] index_1 index_2 values
    set rows [join [lmap row $values {string cat \" [join [lmap v $row {jadel::liberty::number $v}] {, }] \"}] ", \\\n"]
    return [join [list "library (\"x\") \{" \
        "    cell (\"x\") \{" \
        "        pin (\"A\") \{" "            direction : \"input\";" "            capacitance : 0.002;" "        \}" \
        "        pin (\"Z\") \{" "            direction : \"output\";" "            capacitance : $capacitance;" \
        "            three_state : \"(TE_B)\";" "            timing () \{" "                related_pin : \"A\";" \
        "                cell_rise (\"delay_3x7\") \{" \
        "                    index_1 (\"[join [lmap v $index_1 {jadel::liberty::number $v}] {, }]\");" \
        "                    index_2 (\"[join [lmap v $index_2 {jadel::liberty::number $v}] {, }]\");" \
        "                    values ($rows);" "                \}" "            \}" "        \}" "    \}" "\}"] \n]
}

# The median error of a Liberty text's Z table against the kit twin, the twin
# looked up at the text's index as signoff's reference does.
proc twin_median {text} {
    regexp {index_2 \("([^"]*)"\)} $text - index
    set index [lmap value [split $index ,] {string trim $value}]
    lassign [twin_table 0.005] kit_1 kit_2 kit_values
    set errors {}
    foreach slew $::twin_slews row [lindex [twin_table 0.009] 2] {
        foreach load $index own $row {
            set kit [dict get [jadel::table::lookup $kit_1 $kit_2 $kit_values $slew $load] value]
            lappend errors [expr {100.0 * abs($own - $kit) / $kit}]
        }
    }
    return [jadel::report::median $errors]
}

test three_state-26 {a twin at a shifted index meets 10% only with the shift, and a wrong sign fails} -body {
    set ours [twin_liberty 0.009]
    set shifted [jadel::three_state::external_load_text $ours {x {Z 0.005}}]
    set wrong [jadel::three_state::external_load_text $ours {x {Z 0.013}}]
    lmap text [list $ours $shifted $wrong] {
        expr {[twin_median $text] <= 10.0 ? "meets" : "misses"}
    }
} -result {misses meets misses}

test three_state-27 {the copy moves only the three-state pin's load index} -body {
    set ours [twin_liberty 0.009]
    set shifted [jadel::three_state::external_load_text $ours {x {Z 0.005}}]
    set changed {}
    foreach old [split $ours \n] new [split $shifted \n] {
        if {$old ne $new} {
            lappend changed [string trim $new]
        }
    }
    set changed
} -result {{index_2 ("0.0055000000, 0.0060000000, 0.0070000000, 0.0090000000, 0.0130000000, 0.0210000000, 0.0370000000");}}

test three_state-28 {no three-state pin, no own capacitance, a missing kit figure or a negative load fail} -body {
    set ours [twin_liberty 0.009]
    list [failure {jadel::three_state::external_load_text [string map {three_state other} $ours] {x {Z 0.005}}}] \
        [failure {jadel::three_state::external_load_text [string map {"capacitance : 0.009;" ""} $ours] {x {Z 0.005}}}] \
        [failure {jadel::three_state::external_load_text $ours {y {Z 0.005}}}] \
        [failure {jadel::three_state::external_load_text [string map {"capacitance : 0.009;" "capacitance : 0.02;"} $ours] {x {Z 0.005}}}]
} -result {{jadel: the Liberty text has no three-state output} {jadel: x pin Z is three-state but has no capacitance to take from its index} {jadel: no kit capacitance is given for x pin Z} {jadel: x pin Z: the load index at the kit's own capacitance starts at -0.0055 pF}}

test three_state-29 {OpenSTA gives the committed ebufn_4 every per-table median, and fails on a cell with no three-state output} -body {
    set committed [file join [file dirname $tests_dir] liberty typical]
    set medians [jadel::three_state::sta_kit_medians typical ebufn_4 [file join $committed sky130_fd_sc_hd__ebufn_4.lib]]
    list [lsort [dict keys $medians]] \
        [failure {jadel::three_state::sta_kit_medians typical inv_1 [file join $committed sky130_fd_sc_hd__inv_1.lib]}]
} -match glob -result {{{combinational cell_fall} {combinational cell_rise} {combinational fall_transition} {combinational rise_transition} {three_state_enable cell_fall} {three_state_enable cell_rise} {three_state_enable fall_transition} {three_state_enable rise_transition}} {jadel: inv_1 in */sky130_fd_sc_hd__inv_1.lib has no three-state output}}

cleanupTests
