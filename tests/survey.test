source [file join [file dirname [info script]] setup.tcl]

set lef_text {VERSION 5.7 ;
MACRO sky130_fd_sc_hd__nand2_1
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__nand2_1
MACRO sky130_fd_sc_hd__dfxtp_1
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
  END CLK
END sky130_fd_sc_hd__dfxtp_1
MACRO sky130_fd_sc_hd__tapvgnd_1
END sky130_fd_sc_hd__tapvgnd_1
MACRO sky130_fd_sc_hd__lpflow_isobufsrc_1
END sky130_fd_sc_hd__lpflow_isobufsrc_1
MACRO sky130_fd_sc_hd__conb_1
END sky130_fd_sc_hd__conb_1
MACRO sky130_fd_sc_hd__decap_3
END sky130_fd_sc_hd__decap_3
MACRO sky130_fd_sc_hd__a21o_1
END sky130_fd_sc_hd__a21o_1
MACRO other_library__inv_1
END other_library__inv_1
END LIBRARY
}

proc pending_file {name rows} {
    return [jadel::write_file [file join [scratch $name] pending] [join $rows \n]\n]
}

# Cell list of the kit

test survey-1 {the kit list keeps combinational cells and drops clocked, physical, tie, low-power and foreign ones} -body {
    jadel::kit::combinational_cells $lef_text
} -result {nand2_1 a21o_1}

test survey-2 {a LEF with no combinational cell or a macro with no END fails} -body {
    list [catch {jadel::kit::combinational_cells "MACRO sky130_fd_sc_hd__fill_1\nEND sky130_fd_sc_hd__fill_1\n"} first] $first \
        [catch {jadel::kit::combinational_cells "MACRO sky130_fd_sc_hd__inv_1\n  PIN A\n"} second] $second
} -result {1 {jadel: the kit LEF names no combinational cell of sky130_fd_sc_hd} 1 {jadel: LEF macro sky130_fd_sc_hd__inv_1 has no END}}

test survey-3 {the installed kit has more than 300 combinational cells, the locked eight among them, no flip-flop} -body {
    set cells [jadel::kit::combinational_cells]
    list [expr {[llength $cells] > 300}] \
        [llength [lmap cell {a2bb2o_1 mux2i_2 fa_1 ebufn_4 nor3_1 buf_8 inv_1 nand2_1} {
            if {$cell in $cells} {set cell} else continue}]] \
        [lsearch -all -inline -regexp $cells {^(df|sdf|dl[rx]|tap|fill|conb|lpflow)}]
} -result {1 8 {}}

# Cell lists

test survey-4 {a cell list is read in a safe interpreter, and a garbled or empty one fails} -body {
    set folder [scratch cell_lists]
    set good [jadel::write_file [file join $folder good.tcl] "set cells {}\nlappend cells inv_1 ;# a comment\nlappend cells nand2_1\n"]
    set garbled [jadel::write_file [file join $folder garbled.tcl] "set cells \{inv_1\n"]
    set unsafe [jadel::write_file [file join $folder unsafe.tcl] "exec true\nset cells inv_1\n"]
    set empty [jadel::write_file [file join $folder empty.tcl] "set cells {}\n"]
    set none [jadel::write_file [file join $folder none.tcl] "set other inv_1\n"]
    list [jadel::survey::cell_list $good] \
        [catch {jadel::survey::cell_list $garbled} message] [string match {*does not read*} $message] \
        [catch {jadel::survey::cell_list $unsafe} message] [string match {*does not read*} $message] \
        [catch {jadel::survey::cell_list $empty} message] [string match {*names no cell} $message] \
        [catch {jadel::survey::cell_list $none} message] [string match {*sets no variable cells} $message] \
        [catch {jadel::survey::cell_list [file join $folder missing.tcl]} message] [string match {*cannot read*} $message]
} -result {{inv_1 nand2_1} 1 1 1 1 1 1 1 1 1 1}

test survey-5 {the committed CI list holds about thirty cells, none of the locked eight, none twice} -body {
    set cells [jadel::survey::cell_list [file join $tests_dir cases kit_cells.tcl]]
    set kit [jadel::kit::combinational_cells]
    list [expr {[llength $cells] >= 20 && [llength $cells] <= 40}] \
        [llength [lsort -unique $cells]] [llength $cells] \
        [lmap cell $cells {if {$cell ni $kit} {set cell} else continue}] \
        [lmap cell {a2bb2o_1 mux2i_2 fa_1 ebufn_4 nor3_1 buf_8 inv_1 nand2_1} {if {$cell in $cells} {set cell} else continue}]
} -match glob -result {1 * * {} {}}

# Survey runs

test survey-6 {a passing and a failing cell against the pending list, both ways} -body {
    set pending [pending_file survey_pending {
        "build:extract:no_such_cell   not in the kit"
        "build:extract:inv_1   stood here once"
        "jadel:liberty:slow/present   not characterised yet"
    }]
    set summary [jadel::survey::run {inv_1 no_such_cell} -jobs 2 -pending $pending]
    set unlisted [jadel::survey::run {no_such_cell} -jobs 1 -pending [pending_file survey_empty {}]]
    list [dict keys [dict get $summary failed]] [dict get $summary unlisted] [dict get $summary stale] \
        [dict get $unlisted unlisted] [dict get $unlisted stale] \
        [string match {*no_such_cell*} [dict get $summary failed no_such_cell]]
} -result {no_such_cell {} inv_1 no_such_cell {} 1}

test survey-7 {a child that dies without a result fails its cell, naming its last line} -setup {
    set saved $env(PATH)
    set folder [scratch dying_tclsh]
    jadel::write_file [file join $folder tclsh] "#!/bin/sh\necho 'Segmentation fault'\nexit 139\n"
    file attributes [file join $folder tclsh] -permissions 0755
    set env(PATH) $folder:$saved
    unset -nocomplain ::auto_execs(tclsh)
} -body {
    set summary [jadel::survey::run {inv_1 nand2_1} -jobs 2]
    dict get $summary failed
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(tclsh)
} -result {inv_1 {the extraction process ended without a result: Segmentation fault} nand2_1 {the extraction process ended without a result: Segmentation fault}}

test survey-8 {bad options fail} -body {
    list [catch {jadel::survey::run {inv_1} -jobs 0} first] $first \
        [catch {jadel::survey::run {} -jobs 1} second] $second \
        [catch {jadel::survey::run {inv_1 inv_1} -jobs 1} third] $third \
        [catch {jadel::survey::run {inv_1} -job 1} fourth] $fourth \
        [catch {jadel::survey::run {inv_1} -jobs} fifth] $fifth
} -result {1 {jadel: survey: -jobs must be a positive count, not '0'} 1 {jadel: survey: no cells to extract} 1 {jadel: survey: a cell is named twice} 1 {jadel: survey: unknown option '-job'} 1 {jadel: survey: option -jobs has no value}}

# Report

test survey-9 {the report counts, lists each failing cell with its message cut at 200 characters, and names the run} -body {
    set long [string repeat x 300]
    set text [jadel::survey::report [dict create cells {inv_1 a21oi_2 ha_4} \
        failed [dict create a21oi_2 "LVS | mismatch" ha_4 $long] unlisted {ha_4} stale {} seconds 12.4 jobs 3] \
        "bin/jadel extract -kit"]
    list [regexp {Generated by `bin/jadel extract -kit` on \d{4}-\d\d-\d\d, with 3 jobs in 12 s\.} $text] \
        [regexp {\n\| 3 \| 1 \| 2 \|\n} $text] \
        [regexp {\n\| a21oi_2 \| LVS \\\| mismatch \|\n} $text] \
        [regexp "\n\\| ha_4 \\| x{200}\\.\\.\\. \\|\n" $text] \
        [regexp {no `build:extract` row in `signoff/pending`: ha_4\.} $text] \
        [regexp {now extract} $text]
} -result {1 1 1 1 1 0}

# Front end

test survey-10 {bin/jadel extract -list exits 1 on a failing cell with no row, and 0 once the row stands} -body {
    set folder [scratch survey_front_end]
    set list [jadel::write_file [file join $folder cells.tcl] "set cells no_such_cell\n"]
    set report [file join $folder report.md]
    set front [file join [file dirname $tests_dir] bin jadel]
    set unlisted [catch {exec tclsh $front extract -list $list -jobs 1 -report $report \
        -pending [pending_file survey_front_empty {}] 2>@1} first]
    set listed [catch {exec tclsh $front extract -list $list -jobs 1 -report $report \
        -pending [pending_file survey_front_row {"build:extract:no_such_cell   not in the kit"}] 2>/dev/null} second]
    set mixed [catch {exec tclsh $front extract -kit -cells inv_1 2>@1} third]
    list $unlisted [regexp {0 of 1 cells extract} $first] [regexp {no build:extract row in \S+: no_such_cell} $first] \
        $listed [file exists $report] $mixed [string match {*-kit takes every combinational cell*} $third]
} -result {1 1 1 0 1 1 1}

cleanupTests
