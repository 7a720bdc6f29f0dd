source [file join [file dirname [info script]] setup.tcl]
source [fixture liberty cells.tcl]

set basics {jadel_test_inv jadel_test_nand2}
set models [list [liberty_fixture::inv] [liberty_fixture::nand2] [liberty_fixture::nor3] \
    [liberty_fixture::single jadel_test_buf A "(A)" positive_unate 4.5]]

# A Liberty folder as characterise leaves it, and a pending list with the given rows.
proc folder_with {left rows} {
    set out [scratch mapping_lib]
    jadel::characterise::write_library $out typical $::models $left
    jadel::write_file [file join $out pending] "build:sdf  not built yet\n[join $rows \n]\n"
    return $out
}

proc mapped {out} {
    set results [jadel::mapping::run -folder $out -pending [file join $out pending] -basics $::basics \
        -work [file join $jadel::build mapping]]
    lmap result $results {list [dict get $result name] [dict get $result status]}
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

cleanupTests
