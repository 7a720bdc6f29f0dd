source [file join [file dirname [info script]] setup.tcl]

set supplies {VPWR VGND VPB VNB}

proc fixture_netlist {name} {
    return [jadel::read_file [fixture extract $name]]
}

# Text with the first line that matches pattern taken out or replaced.
proc edit_line {text pattern {replacement ""}} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line matches $pattern"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $replacement]
    }
    return [join $lines \n]
}

# A copy of the kit layout, under its own name so that Magic names the cell alike.
proc layout_copy {folder cell edits} {
    set cell [jadel::kit::cell_name $cell]
    set text [jadel::read_file [jadel::kit::path mag $cell]]
    set copy [file join [scratch $folder] $cell.mag]
    jadel::write_file $copy [string map $edits $text]
    return $copy
}

proc connectivity {text} {
    jadel::extract::check_connectivity nor3_1 [jadel::extract::read_netlist $text] $::supplies
}

proc devices {plain rc} {
    jadel::extract::check_devices nor3_1 [jadel::extract::read_netlist $plain] \
        [jadel::extract::read_netlist $rc] $::supplies
}

# Whole extraction

test extract-1 {nor3_1 extracts, passes LVS, and its RC netlist holds the matched devices, joined} -body {
    set result [jadel::extract -cell nor3_1]
    set plain [jadel::extract::read_netlist [jadel::read_file [dict get $result plain]]]
    set text [jadel::read_file [dict get $result netlist]]
    set rc [jadel::extract::read_netlist $text]
    set log [jadel::read_file [dict get $result lvs_log]]
    set kit [glob -nocomplain -directory [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag] \
        *.ext *.sim *.nodes]
    list [dict get $result devices] [expr {[dict get $result resistors] > 10}] \
        [expr {[dict get $result capacitors] > 40}] \
        [regexp -line {^Final result: Circuits match uniquely\.$} $log] \
        [jadel::extract::check_devices nor3_1 $plain $rc $supplies] \
        [expr {[jadel::extract::check_connectivity nor3_1 $rc $supplies] > 8}] \
        [lsearch -all -inline -regexp [split $text \n] {^\.subckt}] \
        [regexp {VPWR\.|VGND\.|VPB\.|VNB\.} $text] $kit \
        [jadel::extract::check_ports nor3_1 [dict create CDL [jadel::kit::cdl_ports nor3_1] \
            LEF [dict keys [dict get [jadel::kit::lef_cell nor3_1] pins]] \
            layout [jadel::extract::mag_ports [jadel::read_file [jadel::kit::path mag sky130_fd_sc_hd__nor3_1]]]]]
} -result {6 1 1 1 6 1 {{.subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y}} 0 {} {A B C VGND VNB VPB VPWR Y}}

test extract-2 {nor3_1 with its A and B labels swapped fails LVS with netgen's mismatch lines} -body {
    set copy [layout_copy swapped nor3_1 {
        "FreeSans 400 0 0 0 A\n" "FreeSans 400 0 0 0 B\n"
        "FreeSans 400 0 0 0 B\n" "FreeSans 400 0 0 0 A\n"
    }]
    jadel::extract -cell nor3_1 -mag $copy
} -returnCodes error -match glob -result {*nor3_1: LVS against the kit CDL failed: Final result: Top level cell failed pin matching.*A **Mismatch***}

test extract-3 {a renamed port label fails the port check naming both names} -body {
    set copy [layout_copy renamed nor3_1 {"FreeSans 400 0 0 0 A\n" "FreeSans 400 0 0 0 AA\n"}]
    jadel::extract -cell sky130_fd_sc_hd__nor3_1 -mag $copy
} -returnCodes error -result {jadel: port check of nor3_1: A is in CDL, LEF but not in layout; AA is in layout but not in CDL, LEF}

test extract-4 {a layout with labels but no geometry fails with Magic's complaint} -body {
    set text [jadel::read_file [jadel::kit::path mag sky130_fd_sc_hd__nor3_1]]
    set copy [file join [scratch empty_layout] sky130_fd_sc_hd__nor3_1.mag]
    set geometry [string first "<< nwell >>" $text]
    set labels [string first "<< labels >>" $text]
    jadel::write_file $copy [string range $text 0 $geometry-1][string range $text $labels end]
    jadel::extract -cell nor3_1 -mag $copy
} -returnCodes error -match glob -result {jadel: extract nor3_1: magic reported: Warning:  There is nothing here to extract.*}

test extract-5 {magic missing from PATH fails} -setup {
    set saved $env(PATH)
    set env(PATH) [scratch empty_path]
    unset -nocomplain ::auto_execs(magic)
} -body {
    jadel::extract -cell nor3_1
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(magic)
} -returnCodes error -result {jadel: magic is not on PATH}

test extract-6 {netgen missing from PATH fails} -setup {
    set saved $env(PATH)
    set folder [scratch magic_only_path]
    file link -symbolic [file join $folder magic] [auto_execok magic]
    set env(PATH) $folder
    unset -nocomplain ::auto_execs(magic) ::auto_execs(netgen)
} -body {
    jadel::extract -cell nor3_1
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(magic) ::auto_execs(netgen)
} -returnCodes error -result {jadel: netgen is not on PATH}

test extract-7 {unknown option and missing cell fail} -body {
    list [catch {jadel::extract -cel nor3_1} first] $first [catch {jadel::extract} second] $second
} -result {1 {jadel: extract: unknown option '-cel'; use -cell C and optionally -mag FILE} 1 {jadel: extract: -cell is required}}

test extract-7.1 {a setarch that cannot turn off address-space randomisation stops the run} -setup {
    set saved $env(PATH)
    set folder [scratch refusing_setarch]
    foreach tool {magic netgen} {
        file link -symbolic [file join $folder $tool] [auto_execok $tool]
    }
    jadel::write_file [file join $folder setarch] \
        "#!/bin/sh\necho 'setarch: failed to set personality to x86_64: Operation not permitted' >&2\nexit 1\n"
    file attributes [file join $folder setarch] -permissions 0755
    set env(PATH) $folder
    unset -nocomplain ::auto_execs(magic) ::auto_execs(netgen) ::auto_execs(setarch)
} -body {
    jadel::extract -cell nor3_1
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(magic) ::auto_execs(netgen) ::auto_execs(setarch)
} -returnCodes error -result {jadel: extract nor3_1: setarch -R cannot turn off address-space randomisation, so Magic's extraction would not repeat: setarch: failed to set personality to x86_64: Operation not permitted}

test extract-7.2 {three extractions of fa_1 give the same netlists, byte for byte} -body {
    set texts {}
    foreach run {1 2 3} {
        set result [jadel::extract -cell fa_1]
        lappend texts [list [jadel::read_file [dict get $result netlist]] \
            [jadel::read_file [dict get $result plain]]]
    }
    list [expr {[lindex $texts 0] eq [lindex $texts 1]}] [expr {[lindex $texts 0] eq [lindex $texts 2]}] \
        [string length [lindex $texts 0 0]]
} -match glob -result {1 1 [1-9]*}

# Units and simulation under the sign-off header

proc kit_spice_subckt {cell} {
    set text [jadel::read_file [jadel::kit::path spice]]
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends" $text $start]
    return [string range $text $start [expr {$end + 4}]]
}

test extract-8 {extracted inv_1 matches the kit netlist's units, and its RC netlist simulates} -body {
    set result [jadel::extract -cell inv_1]
    set cell sky130_fd_sc_hd__inv_1
    set plain [jadel::read_file [dict get $result plain]]
    set folder [scratch units]
    jadel::write_file [file join $folder .spiceinit] \
        [join [lmap line [split [string trim $jadel::spice::init_lines] \n] {string trim $line}] \n]\n
    set deck [list [jadel::spice::header typical] [kit_spice_subckt $cell] \
        [string map [list $cell bare] [regsub -all {\s(ad|as|pd|ps)=\S+} $plain ""]] \
        [string map [list $cell plain] $plain] \
        [string map [list $cell rc] [jadel::read_file [dict get $result netlist]]] \
        {VDD vdd 0 {vdd}} {VIN in 0 pulse(0 {vdd} 100p 40p 40p 1n 2.2n)}]
    foreach copy {kit bare plain rc} {
        set subckt [expr {$copy eq "kit" ? $cell : $copy}]
        lappend deck "X$copy in 0 0 vdd vdd out_$copy $subckt" "C$copy out_$copy 0 5f" \
            ".measure tran fall_$copy trig v(in) val=0.9 rise=1 targ v(out_$copy) val=0.9 fall=1" \
            ".measure tran rise_$copy trig v(in) val=0.9 fall=1 targ v(out_$copy) val=0.9 rise=1"
    }
    lappend deck {.tran 1p 2.5n} .end
    jadel::write_file [file join $folder units.sp] "* inv_1 units\n[join $deck \n]\n"
    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b units.sp 2>@1} log
    cd $here
    set delays [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.e]+)} $log] {
        dict set delays $name $value
    }
    set checks {}
    foreach edge {fall rise} {
        set kit [dict get $delays ${edge}_kit]
        # Magic adds junction area and perimeter, which the kit netlist leaves out; about 6% slower.
        # The RC netlist adds wiring but also the layout's nrd, nrs, sa and sb, so it
        # may come out either side of the plain one.
        lappend checks [expr {abs([dict get $delays ${edge}_bare] / $kit - 1) < 0.001}] \
            [expr {abs([dict get $delays ${edge}_plain] / $kit - 1) < 0.10}] \
            [expr {[dict get $delays ${edge}_rc] > 0.75 * [dict get $delays ${edge}_plain]}] \
            [expr {[dict get $delays ${edge}_rc] < 1.5 * [dict get $delays ${edge}_plain]}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1}

# Connectivity

test extract-9 {the committed nor3_1 RC fixture is connected} -body {
    connectivity [fixture_netlist nor3_1.rc.spice]
} -result 10

test extract-10 {a deleted resistor leaves one finger of Y loose} -body {
    connectivity [edit_line [fixture_netlist nor3_1.rc.spice] {^R7 Y.n2 Y.t3 }]
} -returnCodes error -result {jadel: connectivity of nor3_1: net Y has fragment Y.t3 (terminal of X4) with no resistor path to Y}

test extract-11 {a deleted resistor splits an inner net} -body {
    connectivity [edit_line [fixture_netlist nor3_1.rc.spice] {^R28 }]
} -returnCodes error -match glob -result {*net a_193_297 has fragment a_193_297.t* (terminal of X*) with no resistor path to a_193_297.t*}

test extract-12 {a drain fragment with no resistor at all is loose, though its name looks right} -body {
    connectivity [edit_line [fixture_netlist nor3_1.rc.spice] {^X4 } \
        {X4 a_109_297.t0 C.t1 Y.n9 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}]
} -returnCodes error -result {jadel: connectivity of nor3_1: net Y has fragment Y.n9 (terminal of X4) with no resistor path to Y}

test extract-13 {a resistor joining two signal nets fails} -body {
    connectivity [edit_line [fixture_netlist nor3_1.rc.spice] {^R13 } {R13 A.n0 B.t1 229.001}]
} -returnCodes error -result {jadel: connectivity of nor3_1: resistor R13 joins net A (A.n0) to net B (B.t1)}

test extract-14 {a resistor joining a supply to a signal fails} -body {
    connectivity [edit_line [fixture_netlist nor3_1.rc.spice] {^R5 } {R5 VPWR Y.n2 345.317}]
} -returnCodes error -result {jadel: connectivity of nor3_1: resistor R5 joins net VPWR (VPWR) to net Y (Y.n2)}

test extract-31 {a port node whose resistors all moved to another name leaves the port loose} -body {
    connectivity [edit_line [fixture_netlist nor3_1.rc.spice] {^R12 Y } {R12 Y.n9 Y.n2 2.7631}]
} -returnCodes error -result {jadel: connectivity of nor3_1: net Y has fragment Y.t1 (terminal of X2) with no resistor path to Y}

test extract-15 {a signal port that reaches no device fails} -body {
    set text [fixture_netlist nor3_1.rc.spice]
    foreach pattern {{^R19 } {^R20 } {^R21 }} {
        set text [edit_line $text $pattern]
    }
    connectivity [string map {" C.t1 " " n_c1 " " C.t0 " " n_c0 "} $text]
} -returnCodes error -match glob -result {*port C reaches no device}

# Devices against the LVS netlist

test extract-16 {the fixture RC devices equal the plain devices} -body {
    devices [fixture_netlist nor3_1.plain.spice] [fixture_netlist nor3_1.rc.spice]
} -result 6

test extract-17 {a width that differs fails naming the device} -body {
    set rc [edit_line [fixture_netlist nor3_1.rc.spice] {^X2 } \
        {X2 Y.t1 B.t0 VGND.t1 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.42 l=0.15}]
    devices [fixture_netlist nor3_1.plain.spice] $rc
} -returnCodes error -result {jadel: device check of nor3_1: X2 has w=0.42 in the RC netlist and w=0.65 in the LVS netlist}

test extract-18 {a terminal on another net fails naming the device} -body {
    set rc [edit_line [fixture_netlist nor3_1.rc.spice] {^X3 } \
        {X3 VGND.t0 B.t0 Y.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15}]
    devices [fixture_netlist nor3_1.plain.spice] $rc
} -returnCodes error -result {jadel: device check of nor3_1: X3 connects VGND B Y VNB in the RC netlist and VGND A Y VNB in the LVS netlist}

test extract-19 {a missing device fails on the count, in both orders} -body {
    set plain [fixture_netlist nor3_1.plain.spice]
    set rc [fixture_netlist nor3_1.rc.spice]
    list [catch {devices $plain [edit_line $rc {^X5 }]} first] $first \
        [catch {devices [edit_line $plain {^X5 }] $rc} second] $second
} -result {1 {jadel: device check of nor3_1: the RC netlist holds 5 devices, LVS matched 6} 1 {jadel: device check of nor3_1: the RC netlist holds 6 devices, LVS matched 5}}

test extract-20 {a model that differs fails naming the device} -body {
    set rc [string map {"X1 a_193_297.t1 B.t1 a_109_297.t1 VPB.t2 sky130_fd_pr__pfet_01v8_hvt"
        "X1 a_193_297.t1 B.t1 a_109_297.t1 VPB.t2 sky130_fd_pr__pfet_01v8"} [fixture_netlist nor3_1.rc.spice]]
    devices [fixture_netlist nor3_1.plain.spice] $rc
} -returnCodes error -result {jadel: device check of nor3_1: X1 is sky130_fd_pr__pfet_01v8 in the RC netlist and sky130_fd_pr__pfet_01v8_hvt in the LVS netlist}

# Supply merge

test extract-21 {supply fragments merge to the port and signal elements stay} -body {
    set netlist [jadel::extract::merge_supplies \
        [jadel::extract::read_netlist [fixture_netlist nor3_1.rc.spice]] $supplies]
    set nodes {}
    foreach element [concat [dict get $netlist resistors] [dict get $netlist capacitors]] {
        lappend nodes {*}[lrange $element 1 2]
    }
    dict for {name device} [dict get $netlist devices] {
        lappend nodes {*}[dict get $device terminals]
    }
    list [llength [dict get $netlist resistors]] [llength [dict get $netlist capacitors]] \
        [lsort -unique [lsearch -all -inline -regexp $nodes {^(VPWR|VGND|VPB|VNB)}]] \
        [lsearch -inline [dict get $netlist capacitors] C31*]
} -result {18 56 {VGND VNB VPB VPWR} {C31 VPB VNB 0.07556f}}

test extract-22 {capacitors come out in one order whatever order and orientation Magic used} -body {
    set first [dict create capacitors {{C0 VNB Y.t0 1f} {C1 B A 2f} {C2 VPB VNB 3f} {C3 VPB VNB 4f}}]
    set second [dict create capacitors {{C9 VNB VPB 4f} {C8 A B 2f} {C7 Y.t0 VNB 1f} {C6 VNB VPB 3f}}]
    set one [jadel::extract::order_capacitors $first $supplies]
    set two [jadel::extract::order_capacitors $second $supplies]
    list [expr {$one eq $two}] [dict get $one capacitors]
} -result {1 {{C0 A B 2f} {C1 VNB VPB 3f} {C2 VNB VPB 4f} {C3 Y.t0 VNB 1f}}}

# Netlist reading

test extract-23 {garbled netlist lines fail} -body {
    set text [fixture_netlist nor3_1.rc.spice]
    set results {}
    foreach {pattern replacement} {
        {^R7 } {R7 Y.n2 Y.t3 fast}
        {^R7 } {R7 Y.n2 Y.t3 0}
        {^R7 } {Q7 Y.n2 Y.t3 Y.n1 npn}
        {^C43 } {C43 Y.t3 VNB}
        {^X4 } {X4 a_109_297.t0 C.t1 Y.t3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}
        {^\.ends} {* no end}
    } {
        catch {jadel::extract::read_netlist [edit_line $text $pattern $replacement]} message
        lappend results $message
    }
    set results
} -result {{jadel: netlist element is not 'name node node value': R7 Y.n2 Y.t3 fast} {jadel: netlist resistor R7 has value 0} {jadel: netlist line not understood: Q7 Y.n2 Y.t3 Y.n1 npn} {jadel: netlist element is not 'name node node value': C43 Y.t3 VNB} {jadel: netlist device is not a sky130_fd_pr__ transistor: X4 a_109_297.t0 C.t1 Y.t3 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {jadel: netlist subcircuit sky130_fd_sc_hd__nor3_1 has no .ends}}

test extract-32 {a negative capacitor fails unless the reader keeps it, and the mode must be known} -body {
    set text [edit_line [fixture_netlist nor3_1.rc.spice] {^C43 } {C43 Y.t3 VNB -0.00306f}]
    set kept [jadel::extract::read_netlist $text keep]
    list [catch {jadel::extract::read_netlist $text} message] $message \
        [lsearch -inline -index 0 [dict get $kept capacitors] C43] \
        [catch {jadel::extract::read_netlist $text clip} message] $message
} -result {1 {jadel: netlist capacitor C43 has value -0.00306f} {C43 Y.t3 VNB -0.00306f} 1 {jadel: netlist reader: negative capacitors must 'fail' or 'keep', not 'clip'}}

test extract-24 {fragment names map to their net} -body {
    lmap node {Y Y.t3 Y.n12 a_27_47# a_27_47.t0 A1_N.n2 Y.p1} {jadel::extract::net_of $node}
} -result {Y Y Y a_27_47 a_27_47 A1_N Y.p1}

# Ports

test extract-25 {port sets that differ fail naming each port and source, in both orders} -body {
    set results {}
    foreach sources {
        {CDL {A B Y} LEF {A B Y VPWR} layout {A B Y}}
        {CDL {A B Y VPWR} LEF {A B Y} layout {A B Y VPWR}}
        {CDL {A B Y} LEF {A B Y} layout {}}
    } {
        catch {jadel::extract::check_ports nand2_1 $sources} message
        lappend results $message
    }
    lappend results [jadel::extract::check_ports nand2_1 {CDL {A B Y} LEF {Y B A} layout {B A Y}}]
} -result {{jadel: port check of nand2_1: VPWR is in LEF but not in CDL, layout} {jadel: port check of nand2_1: VPWR is in CDL, layout but not in LEF} {jadel: port check of nand2_1: layout has no ports} {A B Y}}

test extract-26 {port labels of the kit nor3_1 layout} -body {
    lsort [jadel::extract::mag_ports [jadel::read_file [jadel::kit::path mag sky130_fd_sc_hd__nor3_1]]]
} -result {A B C VGND VNB VPB VPWR Y}

# LVS

test extract-27 {CDL devices become sky130_fd_pr__ X-cards with their multiplier} -body {
    jadel::extract::cdl_as_subcircuits [jadel::kit::cdl_subckt buf_8]
} -result {.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
XMMIN1 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3
XMMIN2 X Ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
XMMIP1 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=3
XMMIP2 X Ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=8
.ends
}

test extract-28 {CDL cards that are not transistors fail} -body {
    list [catch {jadel::extract::cdl_as_subcircuits ".SUBCKT c A B\nR1 A B 10\n.ENDS"} first] $first \
        [catch {jadel::extract::cdl_as_subcircuits ".SUBCKT c A B\nM1 A B A B nfet_01v8 l=0.15\n.ENDS"} second] $second
} -result {1 {jadel: CDL card not understood: R1 A B 10} 1 {jadel: CDL device M1 has no w}}

test extract-29 {netgen reports other than a unique match give their own lines} -body {
    set unique "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n"
    set property [join {
        {Netlists match uniquely with property errors.}
        {sky130_fd_pr__nfet_01v8:2 vs. sky130_fd_pr__nfet_01v8:MN1:}
        { w circuit1: 0.65   circuit2: 0.42   (delta=43%, cutoff=1%)}
        {Final result: Circuits match uniquely.}
        {Property errors were found.}
    } \n]
    set different "Netlists do not match.\nFinal result: Netlists do not match.\n"
    list [jadel::extract::lvs_problems $unique] [jadel::extract::lvs_problems $property] \
        [jadel::extract::lvs_problems $different] [jadel::extract::lvs_problems "LVS Done.\n"]
} -result {{} {{Final result: Circuits match uniquely.} {Netlists match uniquely with property errors.} {sky130_fd_pr__nfet_01v8:2 vs. sky130_fd_pr__nfet_01v8:MN1:} {w circuit1: 0.65 circuit2: 0.42 (delta=43%, cutoff=1%)} {Property errors were found.}} {{Final result: Netlists do not match.} {Netlists do not match.}} {{netgen report has no final result}}}

# Cells beyond the eight

test extract-33 {and2_1, where extresist gives a VGND fragment a negative share, extracts with no negative capacitor} -body {
    set result [jadel::extract -cell and2_1]
    set folder [jadel::build_path extract and2_1]
    set magic [jadel::extract::read_netlist [jadel::read_file [file join $folder rc.spice]] keep]
    set negative [lsearch -all -inline -regexp [dict get $magic capacitors] { -[0-9.]+f$}]
    set netlist [jadel::extract::read_netlist [jadel::read_file [dict get $result netlist]]]
    set conly [jadel::extract::read_netlist [jadel::read_file [file join $folder c.spice]]]
    list [llength $negative] [lindex $negative 0 1] [dict get $result devices] \
        [jadel::extract::check_capacitance and2_1 $netlist $conly]
} -result {1 VGND.t1 6 9}

test extract-34 {einvp_2, whose Z label sits on the nfet contact, keeps Z's port node joined} -body {
    # Magic puts Z's port node on the contact, 0.2 Ohm beyond the contact cut, so the
    # terminal rule joins it with the node behind the cut.
    set result [jadel::extract -cell einvp_2]
    set netlist [jadel::extract::read_netlist [jadel::read_file [dict get $result netlist]]]
    set links [lsearch -all -inline -regexp [dict get $netlist resistors] {^R\S+ (Z \S+|\S+ Z) }]
    list [dict get $result devices] [expr {[llength $links] >= 2}] \
        [jadel::extract::check_connectivity einvp_2 $netlist $supplies]
} -result {10 1 10}
# Symmetric stack nets

proc joined {lines {ports {A B VGND VNB Y}}} {
    set netlist [jadel::extract::read_netlist ".subckt chains $ports\n[join $lines \n]\n.ends\n"]
    set result {}
    dict for {name device} [dict get [jadel::extract::join_symmetric_nets $netlist] devices] {
        lappend result $name [dict get $device terminals]
    }
    return $result
}

proc nfet {name drain gate source {size "w=0.65 l=0.15"}} {
    return "$name $drain $gate $source VNB sky130_fd_pr__nfet_01v8 $size"
}

test extract-45 {a21oi_2 passes LVS with its two A chains' middle nets joined, and its RC netlist keeps them apart} -body {
    set result [jadel::extract -cell a21oi_2]
    set folder [file join $jadel::build extract a21oi_2]
    set compared [jadel::extract::read_netlist [jadel::read_file [file join $folder lvs.spice]]]
    set rc [jadel::extract::read_netlist [jadel::read_file [dict get $result netlist]]]
    list [dict get $result devices] \
        [regexp -line {^Final result: Circuits match uniquely\.$} [jadel::read_file [dict get $result lvs_log]]] \
        [dict get $compared devices X0 terminals] [dict get $compared devices X10 terminals] \
        [jadel::extract::net_of [lindex [dict get $rc devices X0 terminals] 2]] \
        [jadel::extract::net_of [lindex [dict get $rc devices X10 terminals] 0]]
} -result {12 1 {VGND A2 a_114_47# VNB} {a_114_47# A1 Y VNB} a_285_47 a_285_47}

test extract-46 {chains of equal devices between the same nets share one middle net, however deep and however many fingers} -body {
    list [joined [list [nfet X1 Y A n1] [nfet X2 n1 B VGND] [nfet X3 n2 A Y] [nfet X4 VGND B n2]]] \
        [joined [list [nfet X1 Y A p1] [nfet X2 p1 B q1] [nfet X3 q1 A VGND] \
            [nfet X4 Y A p2] [nfet X5 p2 B q2] [nfet X6 q2 A VGND]]] \
        [joined [list [nfet X1 Y A n2] [nfet X2 n2 A Y] [nfet X3 n2 B VGND] [nfet X4 VGND B n2] \
            [nfet X5 Y A n1] [nfet X6 n1 B VGND]]] \
        [joined [list [nfet X1 Y A n1 "w=0.65 l=0.15 m=4"] [nfet X2 n1 B VGND "w=0.65 l=0.15 m=4"] \
            [nfet X3 Y A n2 "w=0.65 l=0.15 m=2"] [nfet X4 n2 B VGND "w=0.65 l=0.15 m=2"]]]
} -result {{X1 {Y A n1 VNB} X2 {n1 B VGND VNB} X3 {n1 A Y VNB} X4 {VGND B n1 VNB}} {X1 {Y A p1 VNB} X2 {p1 B q1 VNB} X3 {q1 A VGND VNB} X4 {Y A p1 VNB} X5 {p1 B q1 VNB} X6 {q1 A VGND VNB}} {X1 {Y A n1 VNB} X2 {n1 A Y VNB} X3 {n1 B VGND VNB} X4 {VGND B n1 VNB} X5 {Y A n1 VNB} X6 {n1 B VGND VNB}} {X1 {Y A n1 VNB} X2 {n1 B VGND VNB} X3 {Y A n1 VNB} X4 {n1 B VGND VNB}}}

test extract-47 {middle nets stay apart when the chains differ, in both orders, or when a port or a gate touches them} -body {
    set narrow "w=0.42 l=0.15"
    set results {}
    foreach lines [list \
        [list [nfet X1 Y A n1 $narrow] [nfet X2 n1 B VGND] [nfet X3 Y A n2] [nfet X4 n2 B VGND]] \
        [list [nfet X1 Y A n1] [nfet X2 n1 B VGND] [nfet X3 Y A n2 $narrow] [nfet X4 n2 B VGND]] \
        [list [nfet X1 Y A n1] [nfet X2 n1 B VGND] [nfet X3 Y B n2] [nfet X4 n2 A VGND]] \
        [list [nfet X1 Y A n1] [nfet X2 n1 B VGND] [nfet X3 Y A n2] [nfet X4 n2 A n2] [nfet X5 n2 B VGND]] \
        [list [nfet X1 Y A n1] [nfet X2 n1 B VGND] [nfet X3 Y A n2] [nfet X4 n2 B VGND] [nfet X5 Y n2 VGND]] \
    ] {
        lappend results [expr {[joined $lines] eq [concat {*}[lmap line $lines {
            list [lindex $line 0] [lrange $line 1 4]
        }]]}]
    }
    set lines [list [nfet X1 Y A n1] [nfet X2 n1 B VGND] [nfet X3 Y A n2] [nfet X4 n2 B VGND]]
    lappend results [expr {[joined $lines {A B VGND VNB Y n2}] eq [concat {*}[lmap line $lines {
        list [lindex $line 0] [lrange $line 1 4]
    }]]}]
} -result {1 1 1 1 1 1}

test extract-48 {a multiplier that is not a positive whole number fails} -body {
    lmap size {"w=0.65 l=0.15 m=1.5" "w=0.65 l=0.15 m=0" "w=0.65 l=0.15 m=two"} {
        catch {joined [list [nfet X1 Y A n1 $size] [nfet X2 n1 B VGND]]} message
        set message
    }
} -result {{jadel: netlist device X1 has multiplier m=1.5} {jadel: netlist device X1 has multiplier m=0} {jadel: netlist device X1 has multiplier m=two}}

test extract-49 {a21oi_2 with one A chain upside down fails LVS, and so does a chain on the wrong middle net} -body {
    set result [jadel::extract -cell a21oi_2]
    set plain [jadel::read_file [dict get $result plain]]
    set folder [scratch a21oi_2_lvs]
    set results {}
    foreach edits {
        {{^X2 } {X2 Y A2 a_114_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}
         {^X3 } {X3 a_114_47# A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}}
        {{^X0 } {X0 VGND A2 a_27_297# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}}
    } {
        set text $plain
        foreach {pattern replacement} $edits {
            set text [edit_line $text $pattern $replacement]
        }
        catch {jadel::extract::lvs a21oi_2 [jadel::extract::read_netlist $text] \
            [jadel::kit::cdl_subckt a21oi_2] $folder} message
        lappend results [string match {*a21oi_2: LVS against the kit CDL failed: Final result: *} $message]
    }
    set results
} -result {1 1}

test extract-50 {the device check compares Magic's own nets, so an RC device on the joined net fails} -body {
    set result [jadel::extract -cell a21oi_2]
    set folder [file join $jadel::build extract a21oi_2]
    set rc [string map {a_285_47.t1 a_114_47.t2} [jadel::read_file [file join $folder rc.spice]]]
    jadel::extract::check_devices a21oi_2 [jadel::extract::read_netlist [jadel::read_file [dict get $result plain]]] \
        [jadel::extract::read_netlist $rc] $supplies
} -returnCodes error -result {jadel: device check of a21oi_2: X10 connects a_114_47 A1 Y VNB in the RC netlist and a_285_47 A1 Y VNB in the LVS netlist}

# Hierarchical layout

test extract-51 {macro_sparecell extracts flat, its poly resistors kept as Magic wrote them, and passes LVS against the flattened CDL} -body {
    set result [jadel::extract -cell macro_sparecell]
    set folder [file join $jadel::build extract macro_sparecell]
    set text [jadel::read_file [dict get $result netlist]]
    set rc [jadel::extract::read_netlist $text]
    set raw [jadel::extract::read_netlist [jadel::read_file [file join $folder rc.spice]]]
    list [dict get $result devices] \
        [regexp -line {^Final result: Circuits match uniquely\.$} [jadel::read_file [dict get $result lvs_log]]] \
        [llength [lsearch -all -regexp [split $text \n] {^\.subckt}]] \
        [lsearch -all -inline -regexp [split $text \n] {res_generic_po}] \
        [lmap name {X19 X28} {expr {[dict get $rc devices $name parameters] eq [dict get $raw devices $name parameters]
            && [lmap node [dict get $raw devices $name terminals] {jadel::extract::supply_node $node $supplies}]
            eq [dict get $rc devices $name terminals]}}] \
        [lsearch -inline [split [jadel::read_file [file join $folder lvs.spice]] \n] {*not compared*}]
} -result {42 1 1 {{X19 VPWR a_1217_21.t0 sky130_fd_pr__res_generic_po w=0.48 l=0.045} {X28 LO.t0 VGND sky130_fd_pr__res_generic_po w=0.48 l=0.045}} {1 1} {* not in the kit CDL, so not compared: sky130_fd_pr__nfet_01v8 ad as pd ps; sky130_fd_pr__pfet_01v8_hvt ad as pd ps; sky130_fd_pr__res_generic_po l w}}

test extract-52 {macro_sparecell with LO tied to VPWR, or one inverter's input cut from its nor2, fails LVS} -body {
    set result [jadel::extract -cell macro_sparecell]
    set plain [jadel::read_file [dict get $result plain]]
    set folder [scratch macro_sparecell_lvs]
    set results {}
    foreach {pattern replacement} {
        {^X28 } {X28 LO VPWR sky130_fd_pr__res_generic_po w=0.48 l=0.045}
        {^X3 } {X3 VPWR a_1581_297# a_2503_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15}
    } {
        catch {jadel::extract::lvs macro_sparecell [jadel::extract::read_netlist [edit_line $plain $pattern $replacement]] \
            [jadel::kit::cdl_subckt macro_sparecell] $folder} message
        lappend results [string match {*macro_sparecell: LVS against the kit CDL failed: Final result: *} $message]
    }
    set results
} -result {1 1}

test extract-53 {a CDL instance of a kit cell gives way to its devices, named after the instance} -body {
    jadel::extract::cdl_as_subcircuits [join {
        {.SUBCKT top IN OUT VGND VNB VPB VPWR}
        {XI1 IN VGND VNB VPB VPWR mid / sky130_fd_sc_hd__inv_1}
        {XI2 mid VGND VNB VPB VPWR OUT sky130_fd_sc_hd__inv_1}
        {rI3 OUT VGND sky130_fd_pr__res_generic_po W=0.48}
        {.ENDS}
    } \n]
} -result {.subckt top IN OUT VGND VNB VPB VPWR
XI1/MMIN1 mid IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XI1/MMIP1 mid IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1
XI2/MMIN1 OUT mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XI2/MMIP1 OUT mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=1
XrI3 OUT VGND sky130_fd_pr__res_generic_po w=0.48
.ends
}

test extract-54 {CDL instances and resistors that do not fit fail} -body {
    lmap card {
        {XI1 IN VGND VNB VPB VPWR / sky130_fd_sc_hd__inv_1}
        {XI1 IN VGND VNB VPB VPWR OUT sky130_fd_sc_hd__inv_1 m=2}
        {XI1 IN VGND VNB VPB VPWR OUT sky130_fd_sc_hd__inv_99}
        {rI3 OUT VGND sky130_fd_pr__res_generic_po 12}
    } {
        catch {jadel::extract::cdl_as_subcircuits ".SUBCKT top IN OUT VGND VNB VPB VPWR\n$card\n.ENDS"} message
        set message
    }
} -result {{jadel: CDL instance XI1 ties 5 nets to the 6 ports of sky130_fd_sc_hd__inv_1} {jadel: CDL instance not understood: XI1 IN VGND VNB VPB VPWR OUT sky130_fd_sc_hd__inv_1 m=2} {jadel: cell sky130_fd_sc_hd__inv_99 is not in the kit CDL} {jadel: CDL device rI3 has a stray word '12'}}

test extract-55 {a resistor device needs two terminals, and a property the CDL leaves out goes from the compared layout netlist} -body {
    set text ".subckt c A B C\nX1 A B C sky130_fd_pr__res_generic_po w=0.48 l=0.045\n.ends\n"
    catch {jadel::extract::read_netlist $text} message
    set layout [jadel::extract::read_netlist ".subckt c A B\nX1 A B sky130_fd_pr__res_generic_po w=0.48 l=0.045\nX2 A B A B sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n.ends\n"]
    set schematic [jadel::extract::read_netlist ".subckt c A B\nXr1 A B sky130_fd_pr__res_generic_po\nXM2 A B A B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1\n.ends\n"]
    lassign [jadel::extract::cdl_properties $schematic $layout] compared dropped
    list $message [dict get $compared devices X1 parameters] [dict get $compared devices X2 parameters] $dropped
} -result {{jadel: netlist device is not a two-terminal sky130_fd_pr__ resistor: X1 A B C sky130_fd_pr__res_generic_po w=0.48 l=0.045} {} {w 0.65 l 0.15} {{sky130_fd_pr__nfet_01v8 ad} {sky130_fd_pr__res_generic_po l w}}}

# Kit folder

test extract-30 {an extraction file in the kit layout folder fails} -setup {
    set saved $env(PDK_ROOT)
    set root [scratch fake_kit]
    set folder [file join $root sky130A libs.ref sky130_fd_sc_hd mag]
    file mkdir $folder
    jadel::write_file [file join $folder sky130_fd_sc_hd__nor3_1.mag] "magic\n"
    jadel::write_file [file join $folder sky130_fd_sc_hd__nor3_1.ext] "tech sky130A\n"
    set env(PDK_ROOT) $root
    jadel::kit::select sky130A
} -body {
    jadel::extract::check_kit_folder
} -cleanup {
    set env(PDK_ROOT) $saved
    jadel::kit::select sky130A
} -returnCodes error -match glob -result {*extraction files appeared in the kit folder *: sky130_fd_sc_hd__nor3_1.ext}

cleanupTests
