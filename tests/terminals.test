source [file join [file dirname [info script]] setup.tcl]

set supplies {VPWR VGND VPB VNB}

# The committed nor3_1 extraction, assembled as jadel::extract does it.
proc nor3_1_parts {} {
    set mag [jadel::kit::path mag sky130_fd_sc_hd__nor3_1]
    set raw [jadel::extract::read_netlist [jadel::read_file [fixture extract nor3_1.rc.spice]]]
    set resistance [jadel::extract::read_res_ext [jadel::read_file [fixture extract nor3_1.res.ext]]]
    set ext [jadel::extract::read_ext [jadel::read_file [fixture extract nor3_1.ext]]]
    set unit [expr {[lindex [dict get $ext scale] 2] * 1e-8}]
    set layers [jadel::extract::diffusion_layers [jadel::extract::mag_rects [jadel::read_file $mag]]]
    set technology [jadel::extract::diffusion_resistance [jadel::read_file [jadel::kit::path tech]] \
        [dict get $ext variant]]
    return [dict create raw $raw resistance $resistance ext $ext unit $unit layers $layers technology $technology]
}

proc nor3_1_assembled {} {
    set parts [nor3_1_parts]
    dict with parts {
        set rule [jadel::extract::apply_terminal_rule nor3_1 $raw $resistance $layers $unit $technology]
        return [jadel::extract::assemble_capacitors nor3_1 [dict get $rule netlist] $ext $resistance \
            [dict get $rule moves]]
    }
}

proc conly {} {
    jadel::extract::read_netlist [jadel::read_file [fixture extract nor3_1.c.spice]]
}

# A netlist dict of capacitors alone, from lines "name node node value".
proc capacitors {lines} {
    dict create name t ports {} devices {} resistors {} capacitors [lmap line [split [string trim $lines] \n] {string trim $line}]
}

proc edit_capacitor {netlist pattern change} {
    set capacitors {}
    set found 0
    foreach element [dict get $netlist capacitors] {
        if {!$found && [regexp $pattern [join $element]]} {
            set value [jadel::extract::number [lindex $element 3]]
            lset element 3 [expr {[apply [list value $change] $value]}]
            set found 1
        }
        lappend capacitors $element
    }
    if {!$found} {
        error "no capacitor matches $pattern"
    }
    dict set netlist capacitors $capacitors
    return $netlist
}

# Capacitance conservation

test terminals-1 {the assembled nor3_1 carries the C-only capacitance of every net} -body {
    jadel::extract::check_capacitance nor3_1 [nor3_1_assembled] [conly]
} -result 10

test terminals-2 {Magic's own RC netlist fails the capacitance check on a signal net} -body {
    set raw [jadel::extract::read_netlist [jadel::read_file [fixture extract nor3_1.rc.spice]]]
    jadel::extract::check_capacitance nor3_1 $raw [conly]
} -returnCodes error -match glob -result {jadel: capacitance check of nor3_1: net * carries * fF * in the RC netlist against * fF in Magic's C-only extraction}

test terminals-3 {one fragment capacitor doubled fails, naming its net} -body {
    set netlist [edit_capacitor [nor3_1_assembled] {Y\.n1 VNB|VNB Y\.n1} {expr {2 * $value}}]
    jadel::extract::check_capacitance nor3_1 $netlist [conly]
} -returnCodes error -match glob -result {jadel: capacitance check of nor3_1: net VNB carries * fF to Y in the RC netlist against 0.0756 fF in Magic's C-only extraction}

test terminals-4 {a fragment capacitor 0.0099 fF larger passes and 0.0101 fF larger fails} -body {
    set inside [edit_capacitor [nor3_1_assembled] {Y\.n1 VNB|VNB Y\.n1} {expr {$value + 0.0099e-15}}]
    set outside [edit_capacitor [nor3_1_assembled] {Y\.n1 VNB|VNB Y\.n1} {expr {$value + 0.0101e-15}}]
    list [jadel::extract::check_capacitance nor3_1 $inside [conly]] \
        [catch {jadel::extract::check_capacitance nor3_1 $outside [conly]}]
} -result {10 1}

test terminals-5 {above 1 fF the bound is 1%, in both directions} -body {
    set reference [capacitors {
        C0 a b 2f
        C1 a 0 1f
    }]
    set results {}
    foreach value {2.019f 2.021f 1.981f 1.979f} {
        lappend results [catch {jadel::extract::check_capacitance t [capacitors "C0 a.n1 b $value\nC1 a 0 1f"] $reference}]
    }
    set results
} -result {0 1 0 1}

test terminals-6 {capacitance moved from a coupling to ground keeps the total but fails} -body {
    jadel::extract::check_capacitance t [capacitors {
        C0 a b 1f
        C1 a 0 1.5f
    }] [capacitors {
        C0 a b 1.5f
        C1 a 0 1f
    }]
} -returnCodes error -result {jadel: capacitance check of t: net 0 carries 1.5000 fF to a in the RC netlist against 1.0000 fF in Magic's C-only extraction}

test terminals-7 {a net that the C-only extraction holds and the RC netlist lacks fails} -body {
    jadel::extract::check_capacitance t [capacitors {C0 a 0 1f}] [capacitors "C0 a 0 1f\nC1 b 0 0.5f"]
} -returnCodes error -match glob -result {*net 0 carries 0.0000 fF to b in the RC netlist against 0.5000 fF*}

test terminals-8 {port shares that Magic writes more than once add up, negative ones too} -body {
    set resistance [jadel::extract::read_res_ext {rnode "A" 0 10.5 1 2 0
rnode "A" 0 -2.5 3 4 0
rnode "A.t0" 0 4 5 6 0}]
    list [dict get $resistance nodes A capacitance] [dict get $resistance nodes A.t0 capacitance]
} -result {8.0 4}

test terminals-9 {garbled or incomplete extraction files fail} -body {
    set results {}
    foreach text {
        {rnode "A" 0 ten 1 2 0}
        {resist "A" "B"}
        {device msubckt m 1 2}
        {wire "A"}
    } {
        lappend results [catch {jadel::extract::read_res_ext $text}]
    }
    foreach text {
        "scale 1000 1 500000\nstyle ngspice()\nnode \"A\" 1 x 0 0 li"
        "scale 1000 1 500000\nstyle ngspice()\nnode \"A\" 1 2 0 0 li"
        "scale 1000 10 500000\nstyle ngspice()\nsubstrate \"VNB\" 0 0 0 0 pw"
        "scale 1000 1 500000\nsubstrate \"VNB\" 0 0 0 0 pw"
        "scale 1000 1 500000\nstyle ngspice()\nsubstrate \"VNB\" 0 0 0 0 pw\ncap \"A\" \"B\""
        "scale 1000 1 500000\nstyle ngspice()\nsubstrate \"VNB\" 0 0 0 0 pw\nuse sub u1 1 0 0 0 1 0"
    } {
        lappend results [catch {jadel::extract::read_ext $text}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

# Source and drain resistance

test terminals-10 {X4 and X5 of nor3_1 carry the values worked from the layout} -body {
    # X4 is the pfet of C, gate x 79 to 109 in 0.005 um units, width 1 um. Its
    # source Y has three pdiffc cuts at x 35 to 69, middle 52: (79 - 52) * 0.005 / 1 = 0.135.
    # Its drain a_109_297 is the uncontacted stack diffusion: 0. The p diffusion runs
    # from x 27 to 329: sa = (79 - 27) * 0.005 = 0.26, sb = (329 - 109) * 0.005 = 1.1, and
    # the next gate starts at 163: sd = (163 - 109) * 0.005 = 0.27. X5 is the nfet of C,
    # width 0.65, with one ndiffc at x 35 to 69 on Y: 0.135 / 0.65 = 0.207692.
    set devices [dict get [nor3_1_assembled] devices]
    set results {}
    foreach name {X4 X5} {
        set parameters [dict get $devices $name parameters]
        lappend results [lmap key {nrd nrs sa sb sd} {dict get $parameters $key}]
    }
    set results
} -result {{0 0.135 0.26 1.1 0.27} {0.207692 0.207692 0.26 1.1 0.27}}

test terminals-11 {contacted terminals move to their contact and keep only Magic's interconnect} -body {
    # Y's contact on X4 is 223.29 Ohm in Magic: three pdc cuts at 585 Ohm give 195 and
    # 0.135 um of p diffusion at 197 Ohm per square gives 26.6, so 1.7 Ohm of
    # local interconnect stays. The nfets of A and B meet on one contact cut (185 Ohm)
    # behind 24.9 Ohm branches, and the 192.9 Ohm link keeps 7.9 Ohm.
    set netlist [nor3_1_assembled]
    set resistors [dict create]
    foreach element [dict get $netlist resistors] {
        dict set resistors [lsort [lrange $element 1 2]] [format %.1f [lindex $element 3]]
    }
    set terminals [lmap name {X2 X3 X4} {lindex [dict get $netlist devices $name terminals] 2}]
    list $terminals [dict get $resistors {Y.c3 Y.n2}] [dict get $resistors {Y.n0 Y.n1}] \
        [dict exists $resistors {Y.n0 Y.t0}]
} -result {{VGND.n0 Y.n0 Y.c3} 1.7 7.9 0}

test terminals-12 {a terminal given nrd on Magic's gate-edge node with its resistor fails} -body {
    set parts [nor3_1_parts]
    set netlist [nor3_1_assembled]
    dict set netlist devices X1 parameters nrd 0.135
    set edges {}
    foreach device [dict get $parts resistance devices] {
        lappend edges {*}[dict get $device terminals]
    }
    list [jadel::extract::check_terminal_resistance nor3_1 [nor3_1_assembled] $edges] \
        [catch {jadel::extract::check_terminal_resistance nor3_1 $netlist $edges} message] $message
} -result {6 1 {jadel: terminal check of nor3_1: X1 carries nrd=0.135 on a_193_297.t1 and Magic's diffusion resistor R28 as well}}

test terminals-13 {a terminal without nrs, or with a garbled one, fails} -body {
    set netlist [nor3_1_assembled]
    set missing $netlist
    dict set missing devices X0 parameters [dict remove [dict get $netlist devices X0 parameters] nrs]
    set garbled $netlist
    dict set garbled devices X0 parameters nrs -0.1
    list [catch {jadel::extract::check_terminal_resistance nor3_1 $missing {}} one] $one \
        [catch {jadel::extract::check_terminal_resistance nor3_1 $garbled {}} two] $two
} -result {1 {jadel: terminal check of nor3_1: X0 has no nrs} 1 {jadel: terminal check of nor3_1: X0 has nrs=-0.1}}

test terminals-14 {a gate rectangle that is not l by w fails} -body {
    set layers [dict create n [dict create gates {{0 0 30 130}} od {{-50 0 80 130}} contacts {}]]
    list [dict get [jadel::extract::gate_geometry $layers n {0 0 30 130} 30 130] sa] \
        [catch {jadel::extract::gate_geometry $layers n {0 0 30 130} 30 100} message] $message
} -result {50 1 {gate rectangle 0 0 30 130 is not 30 by 100}}

test terminals-15 {contacts count by the output style's cut rule} -body {
    # 0.17 um cuts at 0.17 um spacing: 0.51 um holds two a side, 0.34 um holds one.
    lmap rect {{0 0 34 34} {0 0 102 102} {0 0 68 34} {0 0 34 170}} {
        jadel::extract::cut_count $rect {0 170 170} 0.005
    }
} -result {1 4 1 3}

test terminals-16 {the kit's technology file gives Magic's diffusion values for style ngspice()} -body {
    set values [jadel::extract::diffusion_resistance [jadel::read_file [jadel::kit::path tech]] ()]
    list [dict get $values n] [dict get $values p] [dict get $values cuts]
} -result {{sheet 120.0 contact 185.0} {sheet 197.0 contact 585.0} {0 170 170}}

test terminals-17 {a technology file without diffusion contacts fails} -body {
    jadel::extract::diffusion_resistance "types\n active ndiffc,ndc\n active pdiffc,pdc\nend\nextract\n resist (*ndiff)/active 120000\nend\n" ()
} -returnCodes error -result {jadel: the technology file gives no contact cut size}

test terminals-18 {a terminal that Magic joins to another terminal across a contact fails} -body {
    set parts [nor3_1_parts]
    dict with parts {}
    # Join Y's contacted X4 terminal straight to X2's terminal.
    set resistors [lmap element [dict get $raw resistors] {
        expr {[lindex $element 0] eq "R7" ? {R7 Y.t1 Y.t3 223.29} : $element}
    }]
    dict set raw resistors $resistors
    jadel::extract::apply_terminal_rule nor3_1 $raw $resistance $layers $unit $technology
} -returnCodes error -match glob -result {jadel: terminal rule of nor3_1: the layout contacts terminal * but Magic joins it straight to terminal *}

test terminals-19 {a port node that Magic puts on a contact keeps its name when the contact goes} -body {
    set parts [nor3_1_parts]
    dict with parts {}
    # Y's label moved onto the nfet contact of X2 and X3: Y takes the place of Y.n1,
    # and its link to Y.n0 holds the 185 Ohm cut with 0.4 Ohm of local interconnect.
    set resistors [lmap element [dict get $raw resistors] {
        lassign $element name first second value
        if {$name eq "R8"} {
            set value 185.4
        }
        list $name {*}[string map {Y.n1 Y} [list $first $second]] $value
    }]
    dict set raw resistors $resistors
    set rule [jadel::extract::apply_terminal_rule nor3_1 $raw $resistance $layers $unit $technology]
    set netlist [jadel::extract::assemble_capacitors nor3_1 [dict get $rule netlist] $ext $resistance \
        [dict get $rule moves]]
    list [lmap name {X2 X3} {lsearch -inline [dict get $netlist devices $name terminals] Y*}] \
        [jadel::extract::check_connectivity nor3_1 $netlist $supplies]
} -result {{Y Y} 10}
test terminals-20 {a poly resistor body without capacitance leaves the .ext nodes, and one with capacitance fails} -body {
    set head "scale 1000 1 500000\nstyle ngspice()\nsubstrate \"VNB\" 0 0 0 0 pw\n"
    set device "device rsubckt sky130_fd_pr__res_generic_po 1355 232 1356 233 l=9 w=96 \"None\" \"a_1355_232#\" 0 0 \"LO\" 96 27072,756 \"VGND\" 96 20256,614\n"
    set results [list [dict keys [dict get [jadel::extract::read_ext \
        "$head\nnode \"LO\" 10 5 0 0 li\nnode \"a_1355_232#\" 514 0 1355 232 rmp\n$device"] ground]]]
    foreach extra {
        "node \"a_1355_232#\" 514 3 1355 232 rmp"
        "node \"a_1355_232#\" 514 0 1355 232 rmp\ncap \"LO\" \"a_1355_232#\" 2"
        "node \"a_1355_232#\" 514 0 1355 232 rmp\ncap \"a_1355_232#\" \"LO\" 2"
    } {
        catch {jadel::extract::read_ext "$head\nnode \"LO\" 10 5 0 0 li\n$extra\n$device"} message
        lappend results $message
    }
    catch {jadel::extract::read_ext "$head\ndevice rsubckt sky130_fd_pr__res_generic_po 1 2 3 4 l=9 w=96\n"} message
    lappend results $message
} -result {LO {jadel: extraction file gives the poly resistor body a_1355_232# capacitance, which the RC netlist has no node for} {jadel: extraction file gives the poly resistor body a_1355_232# capacitance, which the RC netlist has no node for} {jadel: extraction file gives the poly resistor body a_1355_232# capacitance, which the RC netlist has no node for} {jadel: extraction file resistor not understood: device rsubckt sky130_fd_pr__res_generic_po 1 2 3 4 l=9 w=96}}
# Terminal rule across the kit

# Magic's work files of a kit cell, extracted once per test run.
proc kit_parts {short} {
    set folder [jadel::build_path extract $short]
    if {![file exists [file join $folder terminals.txt]]} {
        jadel::extract -cell $short
    }
    set cell [jadel::kit::cell_name $short]
    set mag [jadel::kit::path mag $cell]
    set raw [jadel::extract::read_netlist [jadel::read_file [file join $folder rc.spice]]]
    set resistance [jadel::extract::read_res_ext [jadel::read_file [file join $folder $cell.res.ext]]]
    set ext [jadel::extract::read_ext [jadel::read_file [file join $folder $cell.ext]]]
    set unit [expr {[lindex [dict get $ext scale] 2] * 1e-8}]
    set layers [jadel::extract::diffusion_layers [jadel::extract::mag_rects [jadel::read_file $mag]]]
    set technology [jadel::extract::diffusion_resistance [jadel::read_file [jadel::kit::path tech]] \
        [dict get $ext variant]]
    return [dict create raw $raw resistance $resistance unit $unit layers $layers technology $technology]
}

proc terminal_lines {short pattern} {
    jadel::extract -cell $short
    set text [jadel::read_file [jadel::build_path extract $short terminals.txt]]
    lsearch -all -inline -regexp [split $text \n] $pattern
}

proc rule_resistor {short edits name} {
    set parts [kit_parts $short]
    dict with parts {}
    set resistors [lmap element [dict get $raw resistors] {
        expr {[dict exists $edits [lindex $element 0]] ? [lreplace $element 3 3 [dict get $edits [lindex $element 0]]] : $element}
    }]
    dict set raw resistors $resistors
    set rule [jadel::extract::apply_terminal_rule $short $raw $resistance $layers $unit $technology]
    lsearch -inline -index 0 [dict get $rule netlist resistors] $name
}

test terminals-21 {and2_0: terminals on different cuts of one diffusion, which Magic joins, share all its cuts} -body {
    # X0 and X1 face cuts 0.14 um apart in one p diffusion and reach VPWR.n0 over
    # 74.8 and 28.5 Ohm. R7 on from there is 218.9 Ohm and holds the three cuts in
    # parallel, 195 Ohm.
    terminal_lines and2_0 {^X[01] .*VPWR}
} -result {{X0 nrd VPWR.t2 VPWR.n0 1 0.333333 74.7554 0} {X1 nrs VPWR.t1 VPWR.n0 1 0.21875 28.5349 0}}

test terminals-22 {nand2b_2: a cut of the terminal's diffusion beside the gate holds its part of the contact} -body {
    # X1's drain has one ndiffc in front of the gate and one below it. Magic's
    # 168.5 Ohm holds 0.27 um of diffusion (38.6 Ohm) and both cuts (92.5 Ohm).
    terminal_lines nand2b_2 {^X1 nrd}
} -result {{X1 nrd VGND.t0 VGND.c0 1 0.321429 168.487 37.4156}}

test terminals-23 {o221ai_1: a dead-end stub of diffusion on a terminal carries none of its current} -body {
    # X9's drain has a 69.6 Ohm stub to a_109_47.n0 and a 456.8 Ohm resistor that
    # holds its own diffusion and cut and the shared cut of X0 and X3.
    list [terminal_lines o221ai_1 {^X9 nrd}] \
        [lsearch -all -inline -regexp [split [jadel::read_file [jadel::build_path extract sky130_fd_sc_hd__o221ai_1.spice]] \n] {^R5[67] }]
} -result {{{X9 nrd a_109_47.t0 a_109_47.c0 1 0.207692 456.844 61.9209}} {{R56 a_109_47.n0 a_109_47.c0 69.6005} {R57 a_109_47.c0 a_109_47.n1 61.9209}}}

test terminals-24 {mux2i_1: the one resistor of a net of two contacted terminals holds both contacts} -body {
    # Each end has three pdc cuts (195 Ohm) 0.135 um from its gate (26.6 Ohm), so
    # 653.6 Ohm keeps 210.4 Ohm of interconnect.
    list [terminal_lines mux2i_1 {a_27_297}] \
        [lsearch -all -inline -regexp [split [jadel::read_file [jadel::build_path extract sky130_fd_sc_hd__mux2i_1.spice]] \n] {^R46 }]
} -result {{{X0 nrd a_27_297.t0 a_27_297.c0 3 0.135 653.556 210.366} {X4 nrs a_27_297.t1 a_27_297.c1 3 0.135 653.556 210.366}} {{R46 a_27_297.c0 a_27_297.c1 210.366}}}

test terminals-25 {a resistor between two contacted terminals that cannot hold both contacts fails} -body {
    # Both ends give 443.19 Ohm, and the allowance is 5 + 44.32 Ohm: 393.87 Ohm at least.
    list [rule_resistor mux2i_1 {R46 393.9} R46] \
        [catch {rule_resistor mux2i_1 {R46 393.8} R46} message] $message
} -result {{} 1 {jadel: terminal rule of mux2i_1: the layout contacts terminal a_27_297.t0 of X0, but Magic joins it straight to terminal a_27_297.t1}}

test terminals-26 {xor3_4: a link to an uncontacted terminal stays that terminal's diffusion} -body {
    # X15's source lies in X11's diffusion but no cut stands in front of its gate,
    # so it keeps Magic's 51.4 Ohm to X11's contact node with nrs = 0.
    set lines [terminal_lines xor3_4 {^X1[15] .*VGND}]
    set parts [kit_parts xor3_4]
    dict with parts {}
    set rule [jadel::extract::apply_terminal_rule xor3_4 $raw $resistance $layers $unit $technology]
    list $lines [lsearch -inline -index 0 [dict get $rule netlist resistors] R6]
} -result {{{X11 nrd VGND.t7 VGND.c7 1 0.207692 257.88 47.9569} {X15 nrs VGND.t1 VGND.t1 0 0 0 0}} {R6 VGND.c7 VGND.t1 51.4291}}

test terminals-27 {the cuts of a gate's side are those its diffusion reaches without crossing a gate} -body {
    # Left of the gate: a cut in front of it and one in the diffusion below it.
    # Right: a cut before the next gate, and one beyond it, which is not reached.
    set layers [dict create n [dict create \
        gates {{100 0 130 100} {250 0 280 100}} \
        od {{0 0 100 100} {0 -60 60 0} {20 60 54 94} {10 -50 44 -16} {100 0 130 100}
            {130 0 250 100} {150 20 184 54} {250 0 280 100} {280 0 350 100} {300 20 334 54}} \
        contacts {{20 60 54 94} {10 -50 44 -16} {150 20 184 54} {300 20 334 54}}]]
    lmap side {low high} {
        lmap cut [jadel::extract::diffusion_cuts $layers n {100 0 130 100} 0 $side] {
            list [lindex $cut 0] [format %.2f [lindex $cut 1]]
        }
    }
} -result {{{{20 60 54 94} 63.00} {{10 -50 44 -16} 80.11}} {{{150 20 184 54} 37.00}}}

test terminals-28 {a stub is dead only where it reaches no terminal and no port} -body {
    set neighbours [dict create \
        A.t0 {{A.n0 R0 1} {A.n1 R1 1}} A.n0 {{A.t0 R0 1} {A.n2 R2 1}} A.n2 {{A.n0 R2 1}} \
        A.n1 {{A.t0 R1 1} {A A.R3 1}} A {{A.n1 R3 1}}]
    list [jadel::extract::dead_end $neighbours A.t0 A.n0 {A.t0 X0} A] \
        [jadel::extract::dead_end $neighbours A.t0 A.n1 {A.t0 X0} A] \
        [jadel::extract::dead_end $neighbours A.t0 A.n1 {A.t0 X0} {}]
} -result {1 0 1}

cleanupTests
