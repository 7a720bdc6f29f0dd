source [file join [file dirname [info script]] setup.tcl]

set committed [file join [file dirname $tests_dir] liberty typical]
set cases [file join [file dirname $tests_dir] tests cases]

# Path list

set two_paths {
    path p1 {
        design d
        input {a[0]}
        edge rise
        output y
        output_edge fall
        stages {
            {instance u1 cell sky130_fd_sc_hd__nand2_1 from A to Y edge fall when B}
        }
    }
    path p2 {
        design d
        input b
        edge fall
        output y
        output_edge rise
        stages {
            {instance u2 cell sky130_fd_sc_hd__inv_1 from A to Y edge rise when {}}
            {instance u3 cell sky130_fd_sc_hd__inv_1 from A to Y edge rise when {}}
        }
    }
}

proc list_file {name text} {
    return [jadel::write_file [file join [scratch $name] paths.tcl] $text]
}

proc canonical {listed} {
    set result [dict get $listed designs]
    dict for {name path} [dict get $listed paths] {
        lappend result $name [lmap key {design input edge output output_edge} {dict get $path $key}] \
            [lmap stage [dict get $path stages] {list {*}$stage}]
    }
    return $result
}

test paths-1 {the path list reads back as written} -body {
    set listed [jadel::paths::read_list [list_file read "design d top d netlist d.v\n$two_paths"]]
    set again [jadel::paths::read_list [jadel::paths::write_list [file join [scratch written] paths.tcl] \
        [dict get $listed designs] [dict get $listed paths]]]
    list [expr {[canonical $again] eq [canonical $listed]}] [dict keys [dict get $again paths]] [dict get $again paths p1 input] \
        [llength [dict get $again paths p2 stages]]
} -result {1 {p1 p2} {a[0]} 2}

test paths-2 {a missing or garbled path list fails} -body {
    set design "design d top d netlist d.v\n"
    list [failure {jadel::paths::read_list [file join [scratch none] paths.tcl]}] \
        [failure {jadel::paths::read_list [list_file syntax "$design path p1 \{"]}] \
        [failure {jadel::paths::read_list [list_file key "$design[string map {{edge rise} {edge rise colour red}} $two_paths]"]}] \
        [failure {jadel::paths::read_list [list_file edge "$design[string map {{edge rise} {edge up}} $two_paths]"]}] \
        [failure {jadel::paths::read_list [list_file design $two_paths]}] \
        [failure {jadel::paths::read_list [list_file last "$design[string map {{output_edge fall} {output_edge rise}} $two_paths]"]}] \
        [failure {jadel::paths::read_list [list_file empty $design]}]
} -match glob -result {{jadel: cannot read the path list */paths.tcl; write it with bin/jadel paths -update} {jadel: path list *: missing close-brace} {jadel: path list *: path p1 has unknown key colour} {jadel: path list *: path p1: edge is 'up', not rise or fall} {jadel: path list *: path p1 names design d, which the list does not give} {jadel: path list *: path p1: the last stage's edge is not the output edge} {jadel: path list * holds no path}}

# Gate

proc path_row {name sta stages} {
    return [dict create path $name status timed sta_error_pct $sta stages_error_pct $stages]
}

test paths-3 {a path just past 10% fails and one just inside passes, for either model and sign} -body {
    set result {}
    foreach {sta stages} {9.99 -9.99 10.01 0 0 -10.01} {
        set verdict [jadel::paths::judge [list [path_row p $sta $stages]]]
        lappend result [dict get $verdict passed] [llength [dict get $verdict misses]]
    }
    set result
} -result {1 0 0 1 0 1}

test paths-4 {the worst path is the same in either order} -body {
    set rows [list [path_row p1 3.0 -6.0] [path_row p2 -4.0 5.0]]
    set first [dict get [jadel::paths::judge $rows] worst]
    set second [dict get [jadel::paths::judge [lreverse $rows]] worst]
    list [expr {$first eq $second}] [dict get $first sta path] [dict get $first stages path]
} -result {1 p2 p1}

test paths-5 {a path through a left-out cell is not timed, and is timed again once its row is gone} -body {
    set listed [jadel::paths::read_list [list_file select "design d top d netlist d.v\n$two_paths"]]
    set left [jadel::characterise::left_out typical [jadel::write_file [file join [scratch pending] pending] \
        "jadel:liberty:sky130_fd_sc_hd__nand2_1/typical/present  characterised, but it misses\n"]]
    lassign [jadel::paths::select [dict get $listed paths] "" $left typical] timed rows
    lassign [jadel::paths::select [dict get $listed paths] "" {} typical] again none
    list [dict keys $timed] [lmap row $rows {dict get $row detail}] [dict keys $again] $none \
        [failure {jadel::paths::judge $rows}]
} -result {p2 {{through nand2_1, not timed under jadel:liberty:sky130_fd_sc_hd__nand2_1/typical/present}} {p1 p2} {} {jadel: no path was timed}}

# Netlists

# A failure's message without the folders of its file
proc short {message} {
    return [regsub -all {/\S*/} $message ""]
}

proc netlist_file {name text} {
    return [jadel::write_file [file join [scratch $name] $name.v] $text]
}

set two_stage_netlist {
module two (in1, in2, out);
  input in1;
  input in2;
  output out;
  wire n1;
  sky130_fd_sc_hd__nand2_1 u1 (.A(in1), .B(in2), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(out));
endmodule
}

test paths-6 {the netlist reader splits buses and fails on what it cannot read} -body {
    set bus [jadel::paths::read_netlist [netlist_file bus "module b (a, y);\n  input \[1:0\] a;\n  output y;\n  sky130_fd_sc_hd__nand2_1 u1 (.A(a\[0\]), .B(a\[1\]), .Y(y));\nendmodule\n"] b]
    list [dict get $bus ports] [dict get $bus instances u1 pins] \
        [short [failure {jadel::paths::read_netlist [netlist_file other "module c (y);\n  output y;\nendmodule\n"] b}]] \
        [short [failure {jadel::paths::read_netlist [netlist_file assign "module b (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"] b}]] \
        [short [failure {jadel::paths::read_netlist [netlist_file garbled "module b (a, y);\n  input a;\n  output y;\n  this is not verilog;\nendmodule\n"] b}]]
} -result {{{a[0]} input {a[1]} input y output} {A {a[0]} B {a[1]} Y y} {jadel: other.v holds no module b} {jadel: assign.v: 'assign y = a'; a path design is written without assign statements} {jadel: garbled.v: cannot read 'this is not verilog'}}

# Side states

test paths-7 {a side state that reconverges from the path input is unreachable, one from another input is not} -body {
    set file [netlist_file reconverge {
module r (a, b, y1, y2);
  input a;
  input b;
  output y1;
  output y2;
  wire na;
  sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(na));
  sky130_fd_sc_hd__nand2_1 u1 (.A(a), .B(na), .Y(y1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(b), .Y(y2));
endmodule
}]
    set netlist [jadel::paths::read_netlist $file r]
    set nets [jadel::paths::connectivity $netlist $committed]
    lmap instance {u1 u2} {
        set path [dict create design r input a edge rise output y output_edge fall stages [list \
            [dict create instance $instance cell sky130_fd_sc_hd__nand2_1 from A to Y edge fall when B]]]
        jadel::paths::reachable $path $netlist $nets $committed
    }
} -result {0 1}

test paths-8 {a side input with no state fails the deck} -body {
    set netlist [jadel::paths::read_netlist [netlist_file two $two_stage_netlist] two]
    set context [dict create liberty $committed corner typical netlist $netlist \
        nets [jadel::paths::connectivity $netlist $committed] drawn "" drawn_nets {} extract [jadel::build_path extract]]
    set path [dict create design two input in1 edge rise output out output_edge rise stages [list \
        [dict create instance u1 cell sky130_fd_sc_hd__nand2_1 from A to Y edge fall when ""] \
        [dict create instance u2 cell sky130_fd_sc_hd__inv_1 from A to Y edge rise when ""]]]
    failure {jadel::paths::deck two $path $context}
} -result {jadel: two u1: the state '' leaves side input B without a value}

# Deck results

proc path_log {values} {
    set log "  Measurements for Transient Analysis\n\n"
    foreach {name value} $values {
        append log [format "%-20s=  %s\n" $name $value]
    }
    return $log
}

test paths-9 {a path output that starts or ends off its rails, or crosses twice, fails} -body {
    set deck [dict create title t vdd 1.8 output_edge fall derate 1.0]
    set good {delay 5e-10 last 5e-10 transition 4e-11 before 1.8 after 0.0}
    list [jadel::paths::deck_results $deck [path_log $good]] \
        [failure {jadel::paths::deck_results $deck [path_log [dict replace $good before 1.7]]}] \
        [failure {jadel::paths::deck_results $deck [path_log [dict replace $good after 0.03]]}] \
        [failure {jadel::paths::deck_results $deck [path_log [dict replace $good last 6e-10]]}] \
        [failure {jadel::paths::deck_results $deck [path_log [dict remove $good transition]]}]
} -result {{delay 5e-10 slew 4e-11} {jadel: path deck t: the output starts at 1.700 V, not at the rail it leaves} {jadel: path deck t: the output ends at 0.030 V, not settled} {jadel: path deck t: the output crosses its threshold more than once} {jadel: no value for transition in the ngspice log}}

# OpenSTA

# nand2_1's slow B carries its slew into the inverter unless the case analysis
# ties B to the state the deck holds.
test paths-10 {a side input slower than the path input changes OpenSTA's path only without the case analysis} -body {
    set file [netlist_file two $two_stage_netlist]
    set path [dict create design two input in1 edge rise output out output_edge rise stages [list \
        [dict create instance u1 cell sky130_fd_sc_hd__nand2_1 from A to Y edge fall when B] \
        [dict create instance u2 cell sky130_fd_sc_hd__inv_1 from A to Y edge rise when ""]]]
    set sta [jadel::paths::sta_time [list [file join $committed jadel_typical.lib]] $committed $file two "" \
        [jadel::paths::output_capacitance $committed] [dict create p $path] [scratch sta_two] {in1 0.053 in2 0.28}]
    set natural [dict get $sta p natural]
    set case [dict get $sta p case]
    list [expr {[dict get $natural delay] - [dict get $case delay] > 0.002}] \
        [expr {[dict get $natural slew] > [dict get $case slew]}]
} -result {1 1}

# Equivalent slew

set waveform [jadel::characterise::waveform typical]

# The tail of the driver waveform itself at a slew, from its 50% crossing.
proc driver_tail {slew} {
    set unit [dict get $::waveform time_unit]
    set times [jadel::deck::waveform_times $::waveform [expr {$slew / $unit}]]
    set middle [jadel::paths::interpolate_time [dict get $::waveform voltages] $times 0.5]
    set tail {0.5 0.0}
    foreach share {0.6 0.7 0.8 0.9 0.95} {
        lappend tail $share [expr {([jadel::paths::interpolate_time [dict get $::waveform voltages] $times $share] - $middle) * $unit}]
    }
    return $tail
}

test paths-11 {the driver waveform's own tail gives its slew back, and a longer tail a larger slew} -body {
    set slew 80e-12
    set same [jadel::paths::equal_area_slew [driver_tail $slew] 60e-12 $::waveform]
    set tail [driver_tail $slew]
    lset tail end [expr {2 * [lindex $tail end]}]
    lset tail end-2 [expr {1.5 * [lindex $tail end-2]}]
    set longer [jadel::paths::equal_area_slew $tail 60e-12 $::waveform]
    list [format %.2f [expr {$same * 1e12}]] [expr {$longer > 1.02 * $slew}]
} -result {80.00 1}

test paths-12 {a garbled tail or window fails} -body {
    list [failure {jadel::paths::equal_area_slew {0.5 0.0} 60e-12 $::waveform}] \
        [failure {jadel::paths::equal_area_slew {0.5 0.0 0.6 -1e-12} 60e-12 $::waveform}] \
        [failure {jadel::paths::equal_area_slew {0.5 1e-12 0.6 2e-12} 60e-12 $::waveform}] \
        [failure {jadel::paths::equal_area_slew [driver_tail 80e-12] 0 $::waveform}]
} -result {{jadel: a waveform tail needs at least two {share time} points, not '0.5 0.0'} {jadel: a waveform tail must rise in share and time: '0.5 0.0 0.6 -1e-12'} {jadel: a waveform tail starts at its threshold crossing, not at 1e-12 s} {jadel: equal_area_slew: the window 0 s is not positive}}

# The chain's second stage takes the slew at which the driver waveform, from its
# 50% point, encloses the area of the first stage's sink waveform up to the
# second stage's output crossing. Here both areas are integrated on a 0.05 ps
# grid, and the delay is the sum of two calls of jadel::stage.
test paths-13 {a two-stage chain is the sum of two jadel::stage calls, the second at a slew of equal area} -body {
    extracted nand2_1 inv_1
    set netlist [jadel::paths::read_netlist [netlist_file two $two_stage_netlist] two]
    set nets [jadel::paths::connectivity $netlist $committed]
    lassign [jadel::paths::wireless_spef two $netlist $nets {}] text names
    set spef [jadel::write_file [file join [scratch two_spef] two.spef] $text]
    set context [dict create liberty $committed corner typical netlist $netlist drawn_nets {} drawn "" \
        wireless [jadel::rcnet::read_spef $text two] wireless_names $names]
    set path [dict create design two input in1 edge rise output out output_edge rise stages [list \
        [dict create instance u1 cell sky130_fd_sc_hd__nand2_1 from A to Y edge fall when B] \
        [dict create instance u2 cell sky130_fd_sc_hd__inv_1 from A to Y edge rise when ""]]]
    set chain [jadel::paths::stage_chain $path $context]
    set slew [dict get [lindex [dict get $chain stages] 1] input_slew]

    set first [jadel::stage -driver nand2_1 -arc {A Y fall} -slew 0.1n -net [dict get $names n1] -spef $spef \
        -when B -instance u1 -liberty $committed]
    set second [jadel::stage -driver inv_1 -arc {A Y rise} -slew $slew -net [dict get $names out] -spef $spef \
        -instance u2 -liberty $committed]
    set sum [expr {[dict get $first sinks u2:A delay] + [dict get $second delay]}]

    # Areas from the 50% point to the inverter's output crossing
    set tail [dict get [jadel::stage::timed [dict create -liberty $committed -corner typical \
        -parasitics [dict get $context wireless] -net [dict get $names n1] -cell sky130_fd_sc_hd__nand2_1 \
        -instance u1 -arc {A Y fall} -when B -until 0.99] 1e-10] tails u2:A]
    set window [dict get $second delay]
    set unit [dict get $::waveform time_unit]
    set times [jadel::deck::waveform_times $::waveform [expr {$slew / $unit}]]
    set half [expr {([lindex $times end] - [lindex $times 1]) * $unit}]
    set actual 0.0
    set ramp 0.0
    set step 0.05e-12
    for {set t [expr {$step / 2}]} {$t < $window} {set t [expr {$t + $step}]} {
        set ramp [expr {$ramp + $step * min(1.0, 0.5 + 0.5 * $t / $half)}]
        foreach {s0 t0} [lrange $tail 0 end-2] {s1 t1} [lrange $tail 2 end] {
            if {$t <= $t1 || $t1 eq [lindex $tail end]} {
                set actual [expr {$actual + $step * min(1.0, $s0 + ($s1 - $s0) * ($t - $t0) / ($t1 - $t0))}]
                break
            }
        }
    }
    list [expr {abs($sum - [dict get $chain delay]) < 0.05e-12}] [expr {abs($ramp - $actual) / $actual < 0.002}] \
        [expr {$slew > [dict get [lindex [dict get $chain stages] 0] slew]}]
} -result {1 1 1}

test paths-14 {the integration runs to a share from 0.9 to 0.99 and no further} -body {
    list [jadel::stage::until 0.9] [jadel::stage::until 0.99] [failure {jadel::stage::until 0.89}] \
        [failure {jadel::stage::until 0.995}] [failure {jadel::stage::until most}]
} -result {0.9 0.99 {jadel: stage: -until is a share of the edge from 0.9 to 0.99, not '0.89'} {jadel: stage: -until is a share of the edge from 0.9 to 0.99, not '0.995'} {jadel: stage: -until is a share of the edge from 0.9 to 0.99, not 'most'}}

set path_report {Startpoint: in1 (input port clocked by virtual)
Endpoint: out (output port clocked by virtual)

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000 ^ input external delay
   0.0530    0.0000    0.0000 ^ in1 (in)
   0.0530    0.0000    0.0000 ^ u1/A (sky130_fd_sc_hd__nand2_1)
   0.0335    0.0482    0.0482 v u1/Y (sky130_fd_sc_hd__nand2_1)
   0.0335    0.0000    0.0482 v u2/A (sky130_fd_sc_hd__inv_1)
   0.0363    0.0454    0.0936 ^ u2/Y (sky130_fd_sc_hd__inv_1)
   0.0363    0.0000    0.0936 ^ out (out)
                       0.0936   data arrival time
}

test paths-15 {a path report reads into stages, and a cut or unpaired one fails} -body {
    set paths [jadel::paths::parse_paths $path_report report]
    set stages [jadel::paths::stages_of [dict get [lindex $paths 0] pins] report]
    set cut [string range $path_report 0 [string first "   0.0363    0.0000" $path_report]-1]
    set unpaired [regsub -line {^.*u2/A.*\n} $path_report ""]
    list [dict get [lindex $paths 0] arrival] [lmap stage $stages {list [dict get $stage instance] [dict get $stage edge] [format %.4f [dict get $stage delay]]}] \
        [failure {jadel::paths::parse_paths $cut report}] \
        [failure {jadel::paths::stages_of [dict get [lindex [jadel::paths::parse_paths $unpaired report] 0] pins] report}]
} -result {0.0936 {{u1 fall 0.0482} {u2 rise 0.0454}} {jadel: report: a path report ends without its data arrival time} {jadel: report: the path's cell pins do not come in pairs}}

cleanupTests
