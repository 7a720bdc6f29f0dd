source [file join [file dirname [info script]] setup.tcl]

set cases [file join [file dirname $tests_dir] tests cases]

proc stage_request {name args} {
    set libraries [committed_libraries]
    set pin [expr {$name eq "bus2" ? "Z" : "X"}]
    return [dict merge [dict create libraries $libraries verilog [file join $::cases $name.v] \
        spef [file join $::cases $name.spef] top $name driver d1 related A pin $pin port d1_A slew 4e-11 \
        values {} sinks r1:A folder [scratch dcalc_$name]] [dict create {*}$args]]
}

# Every time of a dcalc result, in the order calculator, driver then sinks, rise then fall
proc times {result} {
    set values {}
    dict for {calculator entry} $result {
        foreach edge {rise fall} {
            lappend values {*}[dict values [dict filter [dict get $entry driver $edge] key delay slew]]
        }
        dict for {sink edges} [dict get $entry sinks] {
            foreach edge {rise fall} {
                lappend values {*}[dict values [dict filter [dict get $edges $edge] key delay slew]]
            }
        }
    }
    return $values
}

proc all_positive {values} {
    foreach value $values {
        if {!($value > 0)} {
            return 0
        }
    }
    return 1
}

set log_fixture [fixture sta straight_m1_dcalc.log]
set fixture_request [dict create driver d1 related A pin X sinks r1:A calculators {default arnoldi}]

proc parse_text {text} {
    jadel::sta::parse_dcalc $text fixture.log $::fixture_request
}

# Saved log

test sta-1 {the saved straight_m1 log gives both calculators, driver and sink, both edges} -body {
    parse_text [jadel::read_file $log_fixture]
} -result {default {driver {rise {delay 1.10967215e-10 slew 6.89227217e-11 merged 0} fall {delay 1.27640468e-10 slew 4.18515639e-11 merged 0}} sinks {r1:A {rise {delay 7.77292033e-12 slew 7.03349948e-11 merged 0} fall {delay 7.65340048e-12 slew 4.41619762e-11 merged 0}}}} arnoldi {driver {rise {delay 1.10754399e-10 slew 7.49042078e-11 merged 0} fall {delay 1.27465483e-10 slew 4.70662745e-11 merged 0}} sinks {r1:A {rise {delay 7.77511302e-12 slew 7.57016602e-11 merged 0} fall {delay 7.79433549e-12 slew 4.83855178e-11 merged 0}}}}}

test sta-2 {removing any one line that the parser needs from the saved log fails} -body {
    set lines [split [jadel::read_file $log_fixture] \n]
    set needed 0
    set failed 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^jadel |^\S+ \S+ -> \S+ \S+$|^Delay = |^Slew = |^Driver waveform slew = |^\.+$} $line]} {
            continue
        }
        incr needed
        if {[catch {parse_text [join [lreplace $lines $index $index] \n]}]} {
            incr failed
        }
    }
    list $needed $failed
} -result {40 40}

test sta-3 {a missing wire line names the edge and the sink} -body {
    set text [jadel::read_file $log_fixture]
    parse_text [string map {"jadel wire d1/X v r1/A v delay 7.65340048e-12 slew 4.41619762e-11\n" ""} $text]
} -returnCodes error -result {jadel: OpenSTA dcalc: no fall of the wire arc from d1/X to r1:A in fixture.log}

test sta-4 {a garbled number on a graph line fails} -body {
    set text [jadel::read_file $log_fixture]
    parse_text [string map {"delay 1.10967215e-10" "delay 1.1O967215e-10"} $text]
} -returnCodes error -result {jadel: OpenSTA dcalc: cannot read line in fixture.log: jadel cell d1/A ^ d1/X ^ delay 1.1O967215e-10 slew 6.89227217e-11}

test sta-5 {a garbled number in report_dcalc fails} -body {
    set text [jadel::read_file $log_fixture]
    parse_text [string map {"Delay = 0.1309" "Delay = 0.13O9"} $text]
} -returnCodes error -result {jadel: OpenSTA dcalc: cannot read line in fixture.log: Delay = 0.13O9}

test sta-6 {report_dcalc may differ from the delay graph by half its last digit and no more} -body {
    set text [jadel::read_file $log_fixture]
    # The graph holds 0.110967 ns for the default rise.
    list [catch {parse_text [string map {"Delay = 0.1110\n" "Delay = 0.11101\n"} $text]}] \
        [catch {parse_text [string map {"Delay = 0.1110\n" "Delay = 0.11102\n"} $text]} message] $message \
        [catch {parse_text [string map {"Delay = 0.1110\n" "Delay = 0.11092\n"} $text]}] \
        [catch {parse_text [string map {"Delay = 0.1110\n" "Delay = 0.11091\n"} $text]}]
} -result {0 1 {jadel: OpenSTA dcalc: report_dcalc gives the rise delay as 0.11102 and the delay graph as 1.10967e-10 s in fixture.log} 0 1}

test sta-7 {report_dcalc's slew lines are read but not held to the graph's slew} -body {
    set text [jadel::read_file $log_fixture]
    list [catch {parse_text [string map {"Driver waveform slew = 0.0419" "Driver waveform slew = 0.0430"} $text]}] \
        [catch {parse_text [string map {"Slew = 0.0413" "Slew = 0.0500"} $text]}] \
        [catch {parse_text [string map {"Driver waveform slew = 0.0419" "Driver waveform slew = 0.04X9"} $text]}]
} -result {0 0 1}

test sta-8 {a slew that moves with the other inputs' transition is kept and marked, a delay that moves fails} -body {
    set text [jadel::read_file $log_fixture]
    set probe [string range $text [string first "jadel calculator arnoldi probe" $text] end]
    set moved [string map {"slew 7.57016602e-11" "slew 7.60000000e-11"} $probe]
    set result [parse_text [string map [list $probe $moved] $text]]
    set slower [string map {"delay 1.10754399e-10" "delay 1.20000000e-10"} $probe]
    list [dict get $result arnoldi sinks r1:A rise] [dict get $result arnoldi sinks r1:A fall merged] \
        [catch {parse_text [string map [list $probe $slower] $text]} message] $message
} -match glob -result {{delay * slew 7.57016602e-11 merged 1} 0 1 {jadel: OpenSTA dcalc: the rise delay of the cell arc to d1 under arnoldi moves from * to 1.2e-10 s when the other inputs' transition moves off zero; see fixture.log}}

test sta-9 {two arcs for one output edge fail as undecided} -body {
    set text [jadel::read_file $log_fixture]
    set line "jadel cell d1/A ^ d1/X ^ delay 1.10967215e-10 slew 6.89227217e-11\n"
    parse_text [string map [list $line "$line[string map {"A ^" "A v"} $line]"] $text]
} -returnCodes error -result {jadel: OpenSTA dcalc: two rises of the arc d1/A to d1/X in fixture.log; tie the side inputs so that one remains}

test sta-10 {a wire arc to a pin that is not a sink fails} -body {
    set text [jadel::read_file $log_fixture]
    parse_text [string map {"jadel wire d1/X v r1/A v delay 7.65340048e-12" "jadel wire d1/X v r2/A v delay 7.65340048e-12"} $text]
} -returnCodes error -result {jadel: OpenSTA dcalc: a wire arc from d1/X to r2/A is not one of the stage's in fixture.log: jadel wire d1/X v r2/A v delay 7.65340048e-12 slew 4.41619762e-11}

test sta-11 {a log without the arnoldi sections fails} -body {
    set text [jadel::read_file $log_fixture]
    set start [string first "jadel calculator arnoldi\n" $text]
    set end [string first "jadel end" $text]
    parse_text [string replace $text $start [expr {$end - 1}]]
} -returnCodes error -result {jadel: OpenSTA dcalc: no section for calculator 'arnoldi' in fixture.log}

# OpenSTA runs

test sta-12 {straight_m1 gives positive delays and slews for both calculators and edges, and arnoldi differs} -body {
    set result [jadel::sta::dcalc [stage_request straight_m1]]
    list [dict keys $result] [dict keys [dict get $result default sinks]] [llength [times $result]] \
        [all_positive [times $result]] [expr {[dict get $result default] ne [dict get $result arnoldi]}] \
        [expr {[dict get $result default driver rise delay] != [dict get $result arnoldi driver rise delay]}]
} -result {{default arnoldi} r1:A 16 1 1 1}

test sta-13 {straight_m2 with the receiver's side input tied to 1 gives positive times} -body {
    set result [jadel::sta::dcalc [stage_request straight_m2 values {r1_B 1}]]
    list [llength [times $result]] [all_positive [times $result]] \
        [expr {[dict get $result default] ne [dict get $result arnoldi]}]
} -result {16 1 1}

test sta-14 {bus2, driven by d1 with d2 off, gives positive times} -body {
    set result [jadel::sta::dcalc [stage_request bus2 values {d1_TE_B 0 d2_TE_B 1 d2_A 0}]]
    list [llength [times $result]] [all_positive [times $result]] \
        [expr {[dict get $result default] ne [dict get $result arnoldi]}]
} -result {16 1 1}

test sta-15 {arnoldi after the default in one session gives what a session of its own gives} -body {
    set same {}
    foreach {name values} {straight_m1 {} straight_m2 {r1_B 1} bus2 {d1_TE_B 0 d2_TE_B 1 d2_A 0}} {
        set both [jadel::sta::dcalc [stage_request $name values $values]]
        set alone [jadel::sta::dcalc [stage_request $name values $values calculators arnoldi \
            folder [scratch alone_$name]]]
        lappend same [expr {[dict get $both arnoldi] eq [dict get $alone arnoldi]}]
    }
    set same
} -result {1 1 1}

# With d2's inputs at 0.9 ns, d2's disabled arcs give r1/A a slower slew than d1 does.
test sta-16 {on bus2 a sink slew set by the driver that is off is marked} -setup {
    set saved $jadel::sta::probe
    set jadel::sta::probe 9e-10
} -body {
    set result [jadel::sta::dcalc [stage_request bus2 values {d1_TE_B 0 d2_TE_B 1 d2_A 0}]]
    list [dict get $result default sinks r1:A rise merged] [dict get $result default driver rise merged]
} -cleanup {
    set jadel::sta::probe $saved
} -result {1 0}

test sta-17 {an input port that is neither driven nor tied fails} -body {
    jadel::sta::dcalc [stage_request straight_m2]
} -returnCodes error -match glob -result {jadel: OpenSTA run */dcalc_straight_m2.log: Error: *input port r1_B is neither the driven port nor tied*}

test sta-18 {a SPEF net that the netlist lacks fails with OpenSTA's warning, naming the log} -body {
    set folder [scratch dcalc_warning]
    set text [jadel::read_file [file join $cases straight_m1.spef]]
    set spef [jadel::write_file [file join $folder nowire.spef] [string map {{*1 straight_m1} {*1 nowire}} $text]]
    jadel::sta::dcalc [stage_request straight_m1 spef $spef folder $folder]
} -returnCodes error -match glob -result {jadel: OpenSTA run */dcalc_straight_m1.log: Warning 1650: */nowire.spef line 23, net nowire not found.}

test sta-19 {a wrong top module fails with OpenSTA's error} -body {
    jadel::sta::dcalc [stage_request straight_m1 top nokit]
} -returnCodes error -match glob -result {jadel: OpenSTA run */dcalc_nokit.log: Error*}

test sta-20 {a sink that the driver's net does not reach fails} -body {
    jadel::sta::dcalc [stage_request straight_m2 values {r1_B 1} sinks {r1:A r1:B}]
} -returnCodes error -match glob -result {jadel: OpenSTA run *: Error: *no wire arc from d1/X to r1:B*}

test sta-21 {a tie other than 0 or 1, a non-positive slew and a missing key fail before OpenSTA runs} -body {
    list [catch {jadel::sta::dcalc [stage_request straight_m2 values {r1_B x}]} first] $first \
        [catch {jadel::sta::dcalc [stage_request straight_m1 slew 0]} second] $second \
        [catch {jadel::sta::dcalc [dict remove [stage_request straight_m1] sinks]} third] $third
} -result {1 {jadel: OpenSTA dcalc of straight_m2: port r1_B is tied to 'x'; use 0 or 1} 1 {jadel: OpenSTA dcalc of straight_m1: input slew '0' is not a positive time in seconds} 1 {jadel: OpenSTA dcalc: no sinks given}}

test sta-22 {the stage dcalc fails when sta is not on the path} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    jadel::sta::dcalc [stage_request straight_m1]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {jadel: sta is not on PATH}

cleanupTests
