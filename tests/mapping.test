source [file join [file dirname [info script]] setup.tcl]
source [fixture liberty cells.tcl]

set basics {jadel_test_inv jadel_test_nand2}
set models [list [liberty_fixture::inv] [liberty_fixture::nand2] [liberty_fixture::nor3] \
    [liberty_fixture::single jadel_test_buf A "(A)" positive_unate 4.5]]

# The fixture's three-state buffer under the kit name that the committed techmap places
set ebufn [dict replace [liberty_fixture::ebufn] name sky130_fd_sc_hd__ebufn_4]
set bus_models [concat $models [list $ebufn]]

# A Liberty folder as characterise leaves it, and a pending list with the given rows.
proc folder_with {left rows {models ""}} {
    if {$models eq ""} {
        set models $::models
    }
    set out [scratch mapping_lib]
    jadel::characterise::write_library $out typical $models $left
    jadel::write_file [file join $out pending] "build:sdf  not built yet\n[join $rows \n]\n"
    return $out
}

proc mapped {out} {
    set results [jadel::mapping::run -folder $out -pending [file join $out pending] -basics $::basics \
        -work [file join $jadel::build mapping]]
    lmap result $results {list [dict get $result name] [dict get $result status]}
}

# The bus case's result, with the Liberty files it read
proc bus_case {out args} {
    set results [jadel::mapping::run -folder $out -pending [file join $out pending] -basics $::basics \
        -work [file join $jadel::build mapping] {*}$args]
    foreach result $results {
        if {[dict get $result name] eq "ebufn_4"} {
            return [list [dict get $result status] [lmap file [dict get $result files] {file tail $file}] \
                [dict get $result detail]]
        }
    }
    error "no ebufn_4 case"
}

# A copy of the committed techmap with a deliberate-bug patch from tests/faults applied
proc patched_techmaps {patch} {
    set folder [scratch techmaps]
    file mkdir [file join $folder tests cases]
    file copy [jadel::path tests cases tbuf_ebufn_4.v] [file join $folder tests cases]
    exec patch -s -p1 -d $folder < [file join $::tests_dir faults $patch]
    return [file join $folder tests cases]
}

# A design of one output and its mapped netlist on the fixture cells
proc logic_pair {name design netlist} {
    set folder [scratch logic_$name]
    jadel::write_file [file join $folder design.v] $design
    jadel::write_file [file join $folder mapped.v] $netlist
    return $folder
}

proc same_logic {folder libraries} {
    jadel::mapping::same_logic [file join $folder design.v] top [file join $folder mapped.v] $libraries $folder
}

set row_inv "build:yosys_mapping_merged  the merged library can't map while jadel_test_inv is left out"

test mapping-1 {the merged library and each per-cell file with the basic cells map} -body {
    mapped [folder_with {} {}]
} -result {{merged ok} {jadel_test_buf ok} {jadel_test_nor3 ok}}

test mapping-2 {the longest path is reported from an input to an output} -body {
    set out [folder_with {} {}]
    set result [lindex [jadel::mapping::run -folder $out -pending [file join $out pending] -basics $basics \
        -work [file join $jadel::build mapping]] 0]
    regexp {^\S+ to \S+, [0-9.]+ ns$} [dict get $result detail]
} -result 1

test mapping-3 {with the inverter left out the merged case is skipped under its pending row} -body {
    set out [folder_with jadel_test_inv [list $row_inv]]
    set results [jadel::mapping::run -folder $out -pending [file join $out pending] -basics $basics \
        -work [file join $jadel::build mapping]]
    list [mapped $out] [dict get [lindex $results 0] detail]
} -match glob -result {{{merged skip} {jadel_test_buf ok} {jadel_test_nor3 ok}} {jadel_test_inv left out, on *pending as build:yosys_mapping_merged}}

test mapping-4 {a left-out basic cell without the pending row fails} -body {
    mapped [folder_with jadel_test_nand2 {}]
} -returnCodes error -match glob -result {*jadel_test_nand2 left out, so the merged library can't map, but *pending has no build:yosys_mapping_merged row}

test mapping-5 {a pending row that does not name a left-out basic cell fails} -body {
    mapped [folder_with {jadel_test_inv jadel_test_nand2} [list $row_inv]]
} -returnCodes error -match glob -result {*build:yosys_mapping_merged does not name jadel_test_nand2, which is left out}

test mapping-6 {the pending row while both basic cells are in the library fails} -body {
    mapped [folder_with {} [list $row_inv]]
} -returnCodes error -match glob -result {*build:yosys_mapping_merged stands while jadel_test_inv and jadel_test_nand2 are in the library; remove it}

test mapping-7 {a missing Liberty folder fails} -body {
    mapped [file join $jadel::build no_such_folder]
} -returnCodes error -match glob -result {*no Liberty folder *no_such_folder}

test mapping-8 {a basic cell never characterised fails} -body {
    set out [folder_with {} {}]
    file delete [file join $out jadel_test_inv.lib]
    mapped $out
} -returnCodes error -match glob -result {*no Liberty file for jadel_test_inv in *; characterise it first}

test mapping-9 {a missing merged library fails its case} -body {
    set out [folder_with {} {}]
    file delete [file join $out jadel_typical.lib]
    lindex [mapped $out] 0
} -result {merged fail}

test mapping-10 {a Liberty without an inverter fails on ABC's warning} -body {
    set out [folder_with {} {}]
    jadel::mapping::synthesise [jadel::path tests cases adder4.v] adder4 \
        [lmap cell {nand2 nor3 buf} {file join $out jadel_test_$cell.lib}] typical [file join $jadel::build mapping no_inverter]
} -returnCodes error -match glob -result {*yosys: ABC: Warnings: genlib library reader cannot detect the invertor gate.*}

test mapping-11 {an OpenSTA warning fails} -body {
    set out [folder_with {} {}]
    set folder [file join $jadel::build mapping sta_warning]
    file mkdir $folder
    set netlist [jadel::write_file [file join $folder mapped.v] \
        "module adder4 (a, y);\n  input a;\n  output y;\n  jadel_test_nor3 u1 (.A(a), .B(a), .C(a), .Y(y));\nendmodule\n"]
    jadel::mapping::longest_path adder4 $netlist [list [file join $out jadel_test_inv.lib]] jadel_test_inv $folder
} -returnCodes error -match glob -result {*sta: *arning*}

test mapping-12 {a netlist with no path fails} -body {
    set out [folder_with {} {}]
    set folder [file join $jadel::build mapping no_path]
    file mkdir $folder
    set netlist [jadel::write_file [file join $folder mapped.v] "module adder4 (a, y);\n  input a;\n  output y;\nendmodule\n"]
    jadel::mapping::longest_path adder4 $netlist [list [file join $out jadel_test_inv.lib]] jadel_test_inv $folder
} -returnCodes error -match glob -result {*OpenSTA reported no path*}

test mapping-13 {a per-cell case's mapped netlist uses only cells of its files} -body {
    set out [folder_with {} {}]
    set netlist [jadel::mapping::synthesise [jadel::path tests cases adder4.v] adder4 \
        [lmap cell {inv nand2 nor3} {file join $out jadel_test_$cell.lib}] typical [file join $jadel::build mapping cells]]
    lsort -unique [regexp -all -inline {jadel_test_\w+} [jadel::read_file $netlist]]
} -match regexp -result {^(jadel_test_(inv|nand2|nor3) ?)+$}

test mapping-14 {a failing per-cell case listed on the pending list is a listed miss} -body {
    set out [folder_with {} {}]
    jadel::write_file [file join $out pending] "build:yosys_mapping_jadel_test_nor3  the case fails in ABC\n"
    set statuses [dict create]
    foreach result [jadel::mapping::listed_misses [list [dict create name jadel_test_nor3 files {} status fail detail x] \
        [dict create name jadel_test_buf files {} status ok detail y]] [file join $out pending]] {
        dict set statuses [dict get $result name] [dict get $result status]
    }
    set statuses
} -result {jadel_test_nor3 miss jadel_test_buf ok}

test mapping-15 {a listed case that maps, or a row naming no case, fails} -body {
    set out [folder_with {} {}]
    jadel::write_file [file join $out pending] "build:yosys_mapping_jadel_test_nor3  listed\n"
    set result [lindex [jadel::mapping::listed_misses [list [dict create name jadel_test_nor3 files {} status ok detail x]] \
        [file join $out pending]] 0]
    jadel::write_file [file join $out other] "build:yosys_mapping_jadel_test_xor2  listed\n"
    list [dict get $result status] [dict get $result detail] \
        [catch {jadel::mapping::listed_misses [list [dict create name jadel_test_nor3 files {} status ok detail x]] \
            [file join $out other]} message] $message
} -match glob -result {fail {maps, but * lists build:yosys_mapping_jadel_test_nor3; remove the row} 1 {*build:yosys_mapping_jadel_test_xor2 names no mapping case}}

# Three-state bus

test mapping-16 {a left-out three-state cell maps bus4 on the merged library and its own file, through the cell} -body {
    bus_case [folder_with sky130_fd_sc_hd__ebufn_4 {} $bus_models]
} -match glob -result {ok {jadel_typical.lib sky130_fd_sc_hd__ebufn_4.lib} {* to * through * (ebufn_4, * to Z), * ns}}

test mapping-17 {a three-state cell inside the merged library is read from there alone} -body {
    bus_case [folder_with {} {} $bus_models]
} -match glob -result {ok jadel_typical.lib {* through * (ebufn_4, * to Z), * ns}}

test mapping-18 {the mapped bus4 holds the cell for each bus bit and source} -body {
    bus_case [folder_with {} {} $bus_models]
    set netlist [jadel::read_file [file join $jadel::build mapping ebufn_4 mapped.v]]
    llength [regexp -all -inline {sky130_fd_sc_hd__ebufn_4 } $netlist]
} -result 8

test mapping-19 {a techmap with TE_B's sense swapped fails the logic check} -body {
    bus_case [folder_with {} {} $bus_models] -techmaps [patched_techmaps tbuf_te_b_sense.patch]
} -match glob -result {fail jadel_typical.lib {*two three-state drivers drive one net at *}}

test mapping-20 {a missing techmap fails the case} -body {
    bus_case [folder_with {} {} $bus_models] -techmaps [scratch no_techmaps]
} -match glob -result {fail jadel_typical.lib {*no techmap file *tbuf_ebufn_4.v}}

test mapping-21 {the bus case listed on the pending list fails once it maps} -body {
    set out [folder_with {} {} $bus_models]
    jadel::write_file [file join $out pending] "build:yosys_mapping_ebufn_4  listed\n"
    bus_case $out
} -match glob -result {fail jadel_typical.lib {maps, but * lists build:yosys_mapping_ebufn_4; remove the row}}

test mapping-22 {with a basic cell left out the bus case is skipped with the merged case} -body {
    bus_case [folder_with {jadel_test_inv sky130_fd_sc_hd__ebufn_4} [list $row_inv] $bus_models]
} -match glob -result {skip {jadel_typical.lib sky130_fd_sc_hd__ebufn_4.lib} {maps on the merged library, which is skipped: jadel_test_inv left out*}}

test mapping-23 {a longest path without the three-state cell fails} -body {
    set path [dict create from a to y pins [list [dict create instance u1 pin A cell jadel_test_inv] \
        [dict create instance u1 pin Y cell jadel_test_inv]]]
    list [jadel::mapping::passes_through [dict set path pins [linsert [dict get $path pins] 1 \
            [dict create instance u2 pin TE_B cell sky130_fd_sc_hd__ebufn_4] \
            [dict create instance u2 pin Z cell sky130_fd_sc_hd__ebufn_4]]] sky130_fd_sc_hd__ebufn_4 here] \
        [catch {jadel::mapping::passes_through [dict create from a to y pins [lrange [dict get $path pins] 0 0]] \
            sky130_fd_sc_hd__ebufn_4 here} message] $message
} -match glob -result {{u2 (ebufn_4, TE_B to Z)} 1 {*the longest path, a to y, passes no sky130_fd_sc_hd__ebufn_4 (log in here)}}

# Logic check

test mapping-24 {a netlist equal to its design passes the logic check} -body {
    set out [folder_with {} {}]
    set folder [logic_pair equal "module top (input a, input b, output y);\n  assign y = a & b;\nendmodule\n" \
        "module top (a, b, y);\n  input a, b;\n  output y;\n  wire n;\n  jadel_test_nand2 u1 (.A(a), .B(b), .Y(n));\n  jadel_test_inv u2 (.A(n), .Y(y));\nendmodule\n"]
    same_logic $folder [list [file join $out jadel_typical.lib]]
} -result {}

test mapping-25 {a netlist that differs from its design fails with the inputs that show it} -body {
    set out [folder_with {} {}]
    set folder [logic_pair differs "module top (input a, input b, output y);\n  assign y = a & b;\nendmodule\n" \
        "module top (a, b, y);\n  input a, b;\n  output y;\n  jadel_test_nand2 u1 (.A(a), .B(b), .Y(y));\nendmodule\n"]
    same_logic $folder [list [file join $out jadel_typical.lib]]
} -returnCodes error -match glob -result {*the mapped netlist differs from design.v at a=? b=? (log in *)}

test mapping-26 {a netlist without the design's output fails the logic check} -body {
    set out [folder_with {} {}]
    set folder [logic_pair port "module top (input a, output y, output z);\n  assign y = ~a;\n  assign z = a;\nendmodule\n" \
        "module top (a, y);\n  input a;\n  output y;\n  jadel_test_inv u1 (.A(a), .Y(y));\nendmodule\n"]
    same_logic $folder [list [file join $out jadel_typical.lib]]
} -returnCodes error -match glob -result {*logic check: ERROR*}

test mapping-27 {a netlist of a cell without a Liberty model fails the logic check} -body {
    set out [folder_with {} {}]
    set folder [logic_pair model "module top (input a, output y);\n  assign y = ~a;\nendmodule\n" \
        "module top (a, y);\n  input a;\n  output y;\n  jadel_test_xor2 u1 (.A(a), .B(a), .Y(y));\nendmodule\n"]
    same_logic $folder [list [file join $out jadel_typical.lib]]
} -returnCodes error -match glob -result {*logic check: ERROR*}

test mapping-28 {a bus driven by two buffers at once fails the logic check} -body {
    set out [folder_with {} {} $bus_models]
    set design "module top (input a, input b, input e, output y);\n  tri t;\n  assign t = e ? a : 1'bz;\n  assign t = e ? b : 1'bz;\n  assign y = t;\nendmodule\n"
    set folder [logic_pair clash $design "module top (a, b, e, y);\n  input a, b, e;\n  output y;\n  wire n;\n  jadel_test_inv u1 (.A(e), .Y(n));\n  sky130_fd_sc_hd__ebufn_4 u2 (.A(a), .TE_B(n), .Z(y));\n  sky130_fd_sc_hd__ebufn_4 u3 (.A(b), .TE_B(n), .Z(y));\nendmodule\n"]
    same_logic $folder [list [file join $out jadel_typical.lib]]
} -returnCodes error -match glob -result {*two three-state drivers drive one net at *}

# Yosys log

test mapping-29 {a net of several three-state drivers and Yosys's tri-state notice pass, other warnings fail} -body {
    set log [join {
        {design.v:16: Warning: Yosys has only limited support for tri-state logic at the moment.}
        {Warning: multiple conflicting drivers for top.\bus [0]:}
        {    port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$1 ($_TBUF_)}
        {    port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$2 ($_TBUF_)}
        {Warning: multiple conflicting drivers for top.\bus [1]:}
        {    port Y[1] of cell $ternary$design.v:17$12 ($tribuf)}
        {    port Y[1] of cell $ternary$design.v:16$11 ($mux)}
        {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}
        {my design.v:3: Warning: Identifier `\x' is implicitly declared.}
        {Warnings: 3 unique messages, 4 total}
    } \n]
    jadel::mapping::yosys_problems $log
} -result {{Warning: multiple conflicting drivers for top.\bus [1]:} {my design.v:3: Warning: Identifier `\x' is implicitly declared.}}

cleanupTests
