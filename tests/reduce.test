source [file join [file dirname [info script]] setup.tcl]

proc net_of {pins caps resistors {couplings {}}} {
    return [dict create pins $pins nodes {} caps $caps couplings $couplings resistors $resistors]
}

proc uniform_line {net driver sink count ohms femtofarads {prefix ""}} {
    if {$prefix eq ""} {
        set prefix $net
    }
    set resistors {}
    set caps {}
    set previous $driver
    for {set i 1} {$i <= $count} {incr i} {
        set node [expr {$i == $count ? $sink : "$prefix:$i"}]
        lappend resistors [list $previous $node $ohms]
        lappend caps [list $node $femtofarads]
        set previous $node
    }
    return [net_of [list [list node $driver direction O] [list node $sink direction I]] $caps $resistors]
}

set folder [scratch reduce]

# Elimination rule
#
# d -100- n -300- s with 4 fF on n and 2 fF on s. Eliminating n gives 400 ohm
# and moves 4 x 100/400 = 1 fF to s. Worked out, m1(s) stays -1200 fs, m2(s) goes
# from 1.2e6 to 1.44e6 (+20%), y2 from -4800 to -3600 (-25%) and m3(s) from
# -1.152e9 to -1.728e9 (+50%), the largest change.
set two [dict create design two nets [dict create w [net_of \
    {{node d:X direction O} {node s:A direction I}} {{w:1 4.0} {s:A 2.0}} {{d:X w:1 100} {w:1 s:A 300}}]]]

test reduce-1 {the largest moment change of one elimination matches the value worked out above} -body {
    set before [jadel::reduce::port_moments $two {}]
    set state [jadel::reduce::state_of $two]
    jadel::reduce::eliminate state w:1
    set after [jadel::reduce::port_moments [jadel::reduce::state_parasitics $state $two] {}]
    lassign [jadel::reduce::moment_change $before $after] change where
    list [format %.6f $change] $where
} -result {0.500000 {w d:X to s:A m3}}

test reduce-2 {an elimination just inside -tol is kept} -body {
    set result [jadel::reduce::awe $two 0.5005 10e9 {}]
    dict get $result nets w after
} -result {1 2}

test reduce-3 {an elimination just past -tol is undone} -body {
    set result [jadel::reduce::awe $two 0.4995 10e9 {}]
    list [dict get $result nets w after] [dict get $result undone]
} -result {{2 2} 1}

test reduce-4 {an -fmax that keeps every node removes nothing} -body {
    set line [dict create design line nets [dict create w [uniform_line w d:X s:A 50 5.0 0.4]]]
    set result [jadel::reduce::awe $line 0.05 1e18 {}]
    list [dict get $result nets w before] [dict get $result nets w after] [dict get $result nets w removed]
} -result {{50 50} {50 50} 0.0}

# 64 segments of 10 ohm and 1 fF. A pass that takes every other node doubles the
# segments, and an inner node between segments of 2^k R and 2^k C has a time
# constant of 4^k R C / 2: 5, 20 and 80 fs for three passes, 320 fs after them.
# Under a 100 fs limit the chain keeps 8 resistors, where eliminating along it
# in one sweep left three of 210 ohm and one of 10 ohm.
test reduce-45 {a uniform chain coarsens evenly until its time constants reach the limit} -body {
    set line [dict create design line nets [dict create w [uniform_line w d:X s:A 64 10.0 1.0]]]
    set fmax [expr {1.0 / (2.0 * acos(-1) * 100e-15)}]
    set result [jadel::reduce::awe $line 1.0 $fmax {}]
    set values [lmap resistor [dict get $result parasitics nets w resistors] {format %.0f [lindex $resistor 2]}]
    list [dict get $result nets w after] [lsort -unique $values]
} -result {{8 9} 80}

test reduce-5 {awe keeps the first three moments within -tol at every port} -body {
    set line [dict create design line nets [dict create w [uniform_line w d:X s:A 80 4.0 0.6]]]
    set result [jadel::reduce::awe $line 0.05 10e9 {s:A 3.0}]
    set before [jadel::reduce::port_moments $line {s:A 3.0}]
    set after [jadel::reduce::port_moments [dict get $result parasitics] {s:A 3.0}]
    set change [lindex [jadel::reduce::moment_change $before $after] 0]
    list [expr {$change <= 0.05}] [expr {[lindex [dict get $result nets w after] 0] < 10}]
} -result {1 1}

# Two parallel lines at minimum spacing, coupled node by node.
proc coupled_pair {} {
    set victim [uniform_line victim d1:Y r1:A 30 6.0 0.3]
    set aggressor [uniform_line aggressor d2:X r2:A 30 6.0 0.3]
    for {set i 1} {$i <= 30} {incr i} {
        set v [expr {$i == 30 ? "r1:A" : "victim:$i"}]
        set a [expr {$i == 30 ? "r2:A" : "aggressor:$i"}]
        dict lappend victim couplings [list $v $a 0.25]
        dict lappend aggressor couplings [list $a $v 0.25]
    }
    return [dict create design coupled nets [dict create victim $victim aggressor $aggressor]]
}

proc capacitance_sums {parasitics} {
    set grounded 0.0
    set coupling 0.0
    dict for {net entry} [dict get $parasitics nets] {
        foreach cap [dict get $entry caps] {
            set grounded [expr {$grounded + [lindex $cap 1]}]
        }
        foreach item [dict get $entry couplings] {
            set coupling [expr {$coupling + [lindex $item 2]}]
        }
    }
    return [list [format %.9f $grounded] [format %.9f $coupling]]
}

test reduce-6 {coupling capacitance is the same before and after awe and stays coupling} -body {
    set pair [coupled_pair]
    set result [jadel::reduce::awe $pair 0.05 10e9 {}]
    set reduced [dict get $result parasitics]
    list [capacitance_sums $pair] [capacitance_sums $reduced] \
        [expr {[llength [dict get $reduced nets victim couplings]] > 0}] \
        [expr {[lindex [dict get $result nets victim after] 0] < 30}]
} -result {{18.000000000 15.000000000} {18.000000000 15.000000000} 1 1}

test reduce-7 {a reduced coupled pair is written and read back whole} -body {
    set result [jadel::reduce::awe [coupled_pair] 0.05 10e9 {}]
    set file [jadel::spef::write [dict get $result parasitics] [file join $folder coupled_awe.spef]]
    lassign [capacitance_sums [jadel::rcnet::read_spef [jadel::read_file $file] $file]] grounded coupling
    list [near $grounded 18.0 1e-4] [near $coupling 15.0 1e-4]
} -result {1 1}

# Uniform line worked out: 10 x 10 ohm and 10 x 1 fF give R = 100 ohm and C = 10 fF,
# so pi3 holds 33.333 ohm three times with 1.667, 3.333, 3.333 and 1.667 fF,
# and lumped is 0.9 x 100 x 10 fF = 0.9 ps.
set line10 [dict create design line nets [dict create w [uniform_line w d:X s:A 10 10.0 1.0]]]

test reduce-8 {pi3 on a uniform line against the values worked out above} -body {
    set result [jadel::reduce::pi3 $line10 {}]
    set entry [dict get $result parasitics nets w]
    list [lmap item [dict get $entry resistors] {format %.3f [lindex $item 2]}] \
        [lmap item [dict get $entry caps] {format %.3f [lindex $item 1]}] [dict get $result nets w after]
} -result {{33.333 33.333 33.333} {1.667 3.333 3.333 1.667} {3 4}}

test reduce-9 {lumped on a uniform line against the value worked out above} -body {
    set result [jadel::reduce::lumped $line10 {}]
    format %.4f [expr {[dict get $result nets w sinks d:X s:A estimate] * 1e12}]
} -result 0.9000

test reduce-10 {pi3 for one sink takes the other sinks' loads into its capacitance} -body {
    set fork [dict create design fork nets [dict create w [net_of \
        {{node d:X direction O} {node a:A direction I} {node b:A direction I}} \
        {{w:1 2.0} {a:A 1.0} {b:A 1.0}} {{d:X w:1 100} {w:1 a:A 50} {w:1 b:A 150}}]]]
    set models [jadel::reduce::sink_models $fork {a:A 3.0 b:A 5.0}]
    set a [dict get $models w d:X a:A]
    list [dict get $a resistance] [dict get $a capacitance] [dict get $a load] \
        [failure {jadel::reduce -spef [jadel::spef::write $fork [file join $folder fork.spef]] -model pi3 -out [file join $folder fork_pi3.spef] -quiet 1}]
} -result {150.0 9.0 3.0 {jadel: reduce: pi3 gives no network to write for fork.spef; pi3 writes one only where every net has one driver and one sink, and lumped writes none}}

# Pade fit

test reduce-11 {order one on a single RC finds the pole at -1/RC} -body {
    # 1 kohm and 10 fF: m_k = (-10 ps)^k in ohm fF
    set fit [jadel::reduce::pade {1.0 -10000.0 1e8 -1e12 1e16} 0.05]
    list [dict get $fit order] [format %.4e [lindex [dict get $fit poles] 0]] [format %.4e [lindex [dict get $fit residues] 0]]
} -result {1 -1.0000e+11 1.0000e+11}

proc moments_of {poles residues count} {
    set result {}
    for {set j 0} {$j < $count} {incr j} {
        set sum 0.0
        foreach p $poles k $residues {
            set sum [expr {$sum - $k / pow($p, $j + 1)}]
        }
        lappend result $sum
    }
    return $result
}

test reduce-12 {order two recovers two known poles} -body {
    # poles -1 and -5, residues 1.2 and -1.0, so that H(0) = 1.2 - 0.2 = 1
    set fit [jadel::reduce::pade [moments_of {-1.0 -5.0} {1.2 -1.0} 9] 0.01]
    list [dict get $fit order] [lsort -real [lmap p [dict get $fit poles] {format %.6f [expr {$p * 1e-15}]}]]
} -result {2 {-5.000000 -1.000000}}

test reduce-13 {an unstable order two falls back to order one} -body {
    # a pole at +2 makes order two unstable; order one misses its next moment
    set fit [jadel::reduce::pade [moments_of {-1.0 2.0} {1.1 0.2} 9] 0.001]
    list [dict get $fit order] [dict get $fit stop]
} -result {1 {order 2 unstable}}

# The same RC behind a ramp of T = 1 ps crosses 50% at RC ln(2 (RC/T)(exp(T/RC) - 1))
# = 7.4356 ps and 80% at RC ln(5 (RC/T)(exp(T/RC) - 1)) = 16.5985 ps after the ramp starts.
test reduce-14 {ramp response of an order one fit against the values worked out above} -body {
    set fit [jadel::reduce::pade {1.0 -10000.0 1e8 -1e12 1e16} 0.05]
    list [format %.4f [expr {[jadel::reduce::ramp_crossing $fit 1e-12 0.5] * 1e12}]] \
        [format %.4f [expr {[jadel::reduce::ramp_crossing $fit 1e-12 0.8] * 1e12}]]
} -result {7.4356 16.5985}

# Report picks

proc row {awe_delay awe_slew} {
    return [dict create sink s awe_delay_error $awe_delay awe_slew_error $awe_slew]
}

test reduce-15 {the worst awe figure is found in both orders} -body {
    set first [jadel::reduce::worst_awe [list [row 0.01 0.002] [row -0.03 0.01]]]
    set second [jadel::reduce::worst_awe [list [row -0.03 0.01] [row 0.01 0.002]]]
    list [dict get $first error] [dict get $first quantity] [dict get $second error] [dict get $second quantity]
} -result {0.03 delay 0.03 delay}

test reduce-16 {no replayed sink fails} -body {
    failure {jadel::reduce::worst_awe {}}
} -result {jadel: reduce: no sink was replayed}

# Options

test reduce-17 {an unknown model fails} -body {
    failure {jadel::reduce -spef [file join $folder coupled_awe.spef] -model elmore}
} -result {jadel: reduce: unknown model 'elmore'; use awe, pi3, lumped}

test reduce-18 {a load on a node that is no pin fails} -body {
    failure {jadel::reduce::awe $line10 0.05 10e9 {w:3 1.0}}
} -result {jadel: reduce: load on w:3, which is no pin of the file}

test reduce-18.1 {a SPEF net whose only driver is marked I fails before any reduction} -body {
    set undriven [dict create design undriven nets [dict create w [net_of \
        {{node d:X direction I} {node s:A direction I}} {{w:1 4.0} {s:A 2.0}} {{d:X w:1 100} {w:1 s:A 300}}]]]
    set file [jadel::spef::write $undriven [file join $folder undriven.spef]]
    failure {jadel::reduce -spef $file -quiet 1}
} -match glob -result {jadel: */undriven.spef line 21: net w has no driver; a driver is a *P port of direction I or B or a *I pin of direction O or B}

# Receiver loads from our Liberty

set liberty_cells [jadel::check::read_liberty [jadel::path liberty typical jadel_typical.lib]]
set sinks [dict create design sinks nets [dict create w [net_of \
    {{node d:X direction O cell sky130_fd_sc_hd__buf_8} {node a:A direction I cell sky130_fd_sc_hd__nand2_1} {node b:B direction I cell sky130_fd_sc_hd__nand2_1}} \
    {{a:A 1.0} {b:B 1.0}} {{d:X a:A 100} {d:X b:B 100}}]]]

test reduce-19 {receiver loads are the edge's pin capacitance in fF} -body {
    set rise [jadel::reduce::pin_loads $sinks $liberty_cells d:X rise]
    set fall [jadel::reduce::pin_loads $sinks $liberty_cells d:X fall]
    set pins [dict get $liberty_cells sky130_fd_sc_hd__nand2_1 pins]
    list [expr {[dict get $rise a:A] == 1e3 * [dict get $pins A rise_capacitance]}] \
        [expr {[dict get $fall b:B] == 1e3 * [dict get $pins B fall_capacitance]}]
} -result {1 1}

test reduce-20 {a receiver missing from the Liberty fails} -body {
    set odd [dict create design odd nets [dict create w [net_of \
        {{node d:X direction O cell sky130_fd_sc_hd__buf_8} {node a:A direction I cell sky130_fd_sc_hd__nokit_1}} \
        {{a:A 1.0}} {{d:X a:A 100}}]]]
    failure {jadel::reduce::pin_loads $odd $liberty_cells d:X rise}
} -result {jadel: reduce: no Liberty pin sky130_fd_sc_hd__nokit_1/A for a:A}

# Replays

test reduce-21 {a replay that has not settled fails} -body {
    set deck [dict create sinks {s:A} target 1.8 vdd 1.8]
    failure {jadel::reduce::network_results $deck "delay1 = 1e-12\nslew1 = 2e-12\nlate1 = 3e-12\nfinal1 = 1.79\n"}
} -result {jadel: reduce: s:A ends at 1.79 V, not settled to 1.8 V}

test reduce-22 {a replay with a failed measure fails} -body {
    set deck [dict create sinks {s:A} target 1.8 vdd 1.8]
    failure {jadel::reduce::network_results $deck "delay1 = failed\nslew1 = 2e-12\nlate1 = 3e-12\nfinal1 = 1.8\n"}
} -result {jadel: measure delay1 failed}

# A second simulation of one RC: 1 kohm into 10 fF behind a ramp of T = 1 ps. Worked out, the sink
# crosses 50% at RC ln(2 (RC/T)(exp(T/RC) - 1)) = 7.436 ps, 6.936 ps after the ramp's midpoint,
# and its 20% to 80% time is RC ln 4 = 13.863 ps.
test reduce-23 {ngspice replay of one RC against the value worked out above} -body {
    set one [dict create design one nets [dict create w [net_of \
        {{node d:X direction O} {node s:A direction I}} {{s:A 10.0}} {{d:X s:A 1000}}]]]
    set deck [jadel::reduce::network_deck "one RC" $one w d:X rise {} {s:A} 0.6e-12 1.8]
    set runs [jadel::spice::run_decks [list [dict create name reduce_test/one text [dict get $deck text]]]]
    set values [jadel::reduce::network_results $deck [dict get $runs reduce_test/one log]]
    list [format %.2f [expr {[dict get $values s:A delay] * 1e12}]] \
        [format %.2f [expr {[dict get $values s:A slew] * 1e12}]]
} -result {6.94 13.86}

cleanupTests
