source [file join [file dirname [info script]] setup.tcl]

proc reference_csv {text} {
    set folder [scratch report]
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    jadel::write_file [file join $folder reference.csv] [join $lines \n]\n
    return [file join $folder reference.csv]
}

test report-1 {median of an odd and an even count, in both orders} -body {
    list [jadel::report::median {3 1 2}] [jadel::report::median {1 2 3}] \
        [jadel::report::median {4 1 3 2}] [jadel::report::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

test report-2 {relative error of own against kit, own above and below} -body {
    set entries [jadel::report::reference_entries [reference_csv {
        cell,arc,timing_type,table,index,own_ps,kit_ps
        c,A-X,combinational,cell_rise,0 0,110,100
        c,A-X,combinational,cell_fall,0 0,90,100
    }]]
    lmap entry $entries {format %.1f [dict get $entry error]}
} -result {10.0 10.0}

test report-3 {medians per cell and table kind} -body {
    set entries [jadel::report::reference_entries [reference_csv {
        cell,arc,timing_type,table,index,own_ps,kit_ps
        a,A-X,combinational,cell_rise,0 0,105,100
        a,A-X,combinational,cell_rise,0 1,120,100
        a,A-X,combinational,cell_fall,0 0,80,100
        b,A-Y,combinational,cell_rise,0 0,101,100
    }]]
    lmap row [jadel::report::medians $entries] {lmap value $row {
        expr {[string is double -strict $value] && $value ne "" ? [format %.1f $value] : $value}
    }}
} -result {{a 20.0 3.0 12.5 20.0 {} {}} {b 1.0 1.0 1.0 {} {} {}}}

test report-4 {a garbled value fails} -body {
    jadel::report::reference_entries [reference_csv {
        cell,arc,timing_type,table,index,own_ps,kit_ps
        a,A-X,combinational,cell_rise,0 0,abc,100
    }]
} -returnCodes error -match glob -result {*own_ps is not a number*}

test report-5 {a missing column fails} -body {
    jadel::report::reference_entries [reference_csv {
        cell,arc,timing_type,table,index,own_ps
        a,A-X,combinational,cell_rise,0 0,100
    }]
} -returnCodes error -match glob -result {*has no column kit_ps*}

test report-6 {a CSV with no entries fails} -body {
    jadel::report::reference_entries [reference_csv {cell,arc,timing_type,table,index,own_ps,kit_ps}]
} -returnCodes error -match glob -result {*has no entries*}

test report-7 {a report without the figure fails} -body {
    set file [jadel::write_file [file join [scratch report_json] report.json] {{"figures": {"other": 1.0}}}]
    jadel::report::figure $file kit_median_error_typical_extracted_pct
} -returnCodes error -match glob -result {*has no figure kit_median_error_typical_extracted_pct*}

test report-8 {a missing run folder fails} -body {
    jadel::report::kit_median -library [file join $jadel::build no_such_run] -out [file join $jadel::build out.md] \
        -command x -date y
} -returnCodes error -match glob -result {*cannot read*report.json*}

proc run_folder {name figure csv} {
    set folder [scratch $name]
    jadel::write_file [file join $folder report.json] "{\"figures\": {\"kit_median_error_typical_extracted_pct\": $figure}}"
    set lines [lmap line [split [string trim $csv] \n] {string trim $line}]
    jadel::write_file [file join $folder models reference.typical.csv] [join $lines \n]\n
    return $folder
}

set three_entries {
    cell,arc,timing_type,table,index,own_ps,kit_ps
    a,A-X,combinational,cell_rise,0 0,105,100
    a,A-X,combinational,cell_fall,0 0,90,100
    b,A-Y,combinational,cell_rise,0 0,120,100
}

test report-9 {a figure that agrees with the CSV median gives the report} -body {
    set out [file join $jadel::build report_out kit.md]
    jadel::report::kit_median -library [run_folder run_good 10.0 $three_entries] -out $out \
        -command "signoff run signoff/jadel.toml" -date 2026-01-01
    set text [jadel::read_file $out]
    list [string match "*is 10.00% (bound 10%), over 3 entries*" $text] [string match "*| a | 7.5% | 2 |*" $text]
} -result {1 1}

test report-10 {a figure just past 0.05 points from the CSV median fails} -body {
    jadel::report::kit_median -library [run_folder run_off 10.06 $three_entries] \
        -out [file join $jadel::build report_out off.md] -command x -date y
} -returnCodes error -match glob -result {*median of the CSV entries is 10.000%, signoff's figure is 10.060%*}

test report-11 {swapped own and kit columns are caught by the figure} -body {
    set swapped [string map {own_ps,kit_ps kit_ps,own_ps} $three_entries]
    jadel::report::kit_median -library [run_folder run_swapped 10.0 $swapped] \
        -out [file join $jadel::build report_out swapped.md] -command x -date y
} -returnCodes error -match glob -result {*signoff's figure is 10.000%*}
# Kit median per cell

proc liberty_with {name cells} {
    set text "library (x) \{\n"
    foreach cell $cells {
        append text "    cell (\"$cell\") \{\n    \}\n"
    }
    return [jadel::write_file [file join [scratch $name] $name.lib] "$text\}\n"]
}

# One entry per cell with the given error in percent, and signoff's figure as their median.
proc run_with {name errors} {
    set lines {cell,arc,timing_type,table,index,own_ps,kit_ps}
    set values {}
    foreach {cell error} $errors {
        lappend lines "$cell,A-X,combinational,cell_rise,0 0,[expr {100.0 + $error}],100"
        lappend values $error
    }
    return [run_folder $name [jadel::report::median $values] [join $lines \n]]
}

proc gate_pending {rows} {
    return [jadel::write_file [file join [scratch gate_pending] pending] [join $rows \n]\n]
}

set no_rows [list "build:sdf  not built yet"]

proc left_row {cell error} {
    return "jadel:liberty:sky130_fd_sc_hd__$cell/typical/present  characterised, but signoff measures its kit median error at $error% against the 10% bound"
}

test report-12 {a library cell just past 10% fails and one just inside passes} -body {
    set result [jadel::report::cell_gate -library [run_with lib_run {a 10.1 b 9.9}] \
        -liberty [liberty_with lib {a b}] -pending [gate_pending $no_rows]]
    list [lmap row [dict get $result rows] {format "%s %s %.1f" {*}[lrange $row 0 2]}] [dict get $result problems]
} -result {{{a library 10.1} {b library 9.9}} {{a misses the kit median on its own: 10.10% against 10.0%}}}

test report-13 {a left-out cell whose listed error is 0.6 points off fails, either way} -body {
    set problems {}
    foreach measured {18.3 17.1} {
        set result [jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
            -left_out [run_with left_run [list sky130_fd_sc_hd__nor3_1 $measured]] \
            -left_liberty [liberty_with left sky130_fd_sc_hd__nor3_1] -pending [gate_pending [list [left_row nor3_1 17.7]]]]
        lappend problems {*}[dict get $result problems]
    }
    set problems
} -result {{sky130_fd_sc_hd__nor3_1: the pending list gives 17.7%, the run measures 18.30%} {sky130_fd_sc_hd__nor3_1: the pending list gives 17.7%, the run measures 17.10%}}

test report-14 {a left-out cell whose listed error is 0.4 points off passes, either way} -body {
    set problems {}
    foreach measured {18.1 17.3} {
        set result [jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
            -left_out [run_with left_run [list sky130_fd_sc_hd__nor3_1 $measured]] \
            -left_liberty [liberty_with left sky130_fd_sc_hd__nor3_1] -pending [gate_pending [list [left_row nor3_1 17.7]]]]
        lappend problems {*}[dict get $result problems]
    }
    set problems
} -result {}

test report-15 {a left-out cell that meets 10% fails} -body {
    set result [jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
        -left_out [run_with left_run {sky130_fd_sc_hd__inv_1 9.9}] \
        -left_liberty [liberty_with left sky130_fd_sc_hd__inv_1] -pending [gate_pending [list [left_row inv_1 9.9]]]]
    dict get $result problems
} -result {{sky130_fd_sc_hd__inv_1 is left out but meets the kit median: 9.90%; take its row off the pending list}}

test report-16 {a left-out cell whose row gives no error fails} -body {
    set result [jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
        -left_out [run_with left_run {sky130_fd_sc_hd__inv_1 15.0}] -left_liberty [liberty_with left sky130_fd_sc_hd__inv_1] \
        -pending [gate_pending {"jadel:liberty:sky130_fd_sc_hd__inv_1/typical/present  not characterised yet"}]]
    dict get $result problems
} -result {{sky130_fd_sc_hd__inv_1: its pending row gives no 'measures its kit median error at N%'}}

test report-17 {an error listed for a cell this run did not characterise fails} -body {
    set result [jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
        -pending [gate_pending [list [left_row nand2_1 17.0]]]]
    dict get $result problems
} -result {{sky130_fd_sc_hd__nand2_1: the pending list gives an error, but the cell was not characterised in this run}}

test report-18 {a library cell without entries and an entry without a library cell fail} -body {
    set result [jadel::report::cell_gate -library [run_with lib_run {a 5.0 c 4.0}] -liberty [liberty_with lib {a b}] \
        -pending [gate_pending $no_rows]]
    dict get $result problems
} -result {{c is in the library run's CSV but not in */lib.lib} {b has no entries in the library run's CSV}} -match glob

test report-19 {a garbled CSV fails} -body {
    set run [run_folder lib_garbled 5.0 "cell,arc,timing_type,table,index,own_ps,kit_ps\na,A-X,combinational,cell_rise,0 0,1O5,100"]
    jadel::report::cell_gate -library $run -liberty [liberty_with lib a] -pending [gate_pending $no_rows]
} -returnCodes error -match glob -result {*own_ps is not a number*}

test report-20 {a missing CSV fails} -body {
    set run [run_with lib_missing {a 5.0}]
    file delete [file join $run models reference.typical.csv]
    jadel::report::cell_gate -library $run -liberty [liberty_with lib a] -pending [gate_pending $no_rows]
} -returnCodes error -match glob -result {*cannot read*reference.typical.csv}

test report-21 {left-out cells without a run on them fail} -body {
    jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
        -left_liberty [liberty_with left sky130_fd_sc_hd__inv_1] -pending [gate_pending [list [left_row inv_1 15.0]]]
} -returnCodes error -result {jadel: cells are left out but no signoff run on them is given}

test report-22 {a CSV that disagrees with signoff's figure fails} -body {
    set run [run_with lib_disagree {a 5.0}]
    jadel::write_file [file join $run report.json] {{"figures": {"kit_median_error_typical_extracted_pct": 6.0}}}
    jadel::report::cell_gate -library $run -liberty [liberty_with lib a] -pending [gate_pending $no_rows]
} -returnCodes error -match glob -result {*library: the median of the CSV entries is 5.000%, signoff's figure is 6.000%}

test report-23 {an empty library fails} -body {
    jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib {}] -pending [gate_pending $no_rows]
} -returnCodes error -match glob -result {*no library cells in*}
test report-24 {the extraction study puts each step in its own column, per cell and table kind} -body {
    set later {
        cell,arc,timing_type,table,index,own_ps,kit_ps
        a,A-X,combinational,cell_rise,0 0,102,100
        a,A-X,combinational,cell_fall,0 0,96,100
        b,A-Y,combinational,cell_rise,0 0,110,100
    }
    set out [file join $jadel::build report_out study.md]
    jadel::report::extraction_study -runs [list first [run_folder study_first 10.0 $three_entries] "run one" \
        second [run_folder study_second 4.0 $later] "run two"] -out $out -date 2026-01-01
    set text [jadel::read_file $out]
    list [string match "*| first | `run one` | 10.00% | 3 |*" $text] \
        [string match "*| second | `run two` | 4.00% | 3 |*" $text] \
        [string match "*| a | all | 7.5% | 3.0% |*" $text] \
        [string match "*| a | cell_fall | 10.0% | 4.0% |*" $text] \
        [string match "*| b | rise_transition | none | none |*" $text]
} -result {1 1 1 1 1}

test report-25 {a study step whose figure disagrees with its CSV fails, naming the step} -body {
    jadel::report::extraction_study -runs [list first [run_folder study_bad 9.0 $three_entries] x] \
        -out [file join $jadel::build report_out bad.md] -date y
} -returnCodes error -match glob -result {*step first: the median of the CSV entries is 10.000%*}

# Three-state cells at equal external load

proc liberty_three_state {name cells three_state} {
    set text "library (x) \{\n"
    foreach cell $cells {
        append text "    cell (\"$cell\") \{\n        pin (\"Z\") \{\n"
        if {$cell in $three_state} {
            append text "            three_state : \"(TE_B)\";\n"
        }
        append text "        \}\n    \}\n"
    }
    return [jadel::write_file [file join [scratch $name] $name.lib] "$text\}\n"]
}

test report-26 {a three-state cell is judged at equal external load, just inside and just past 10%} -body {
    set result {}
    foreach external {9.9 10.1} {
        set gate [jadel::report::cell_gate -library [run_with lib_run {a 5.0 t 16.5}] \
            -liberty [liberty_three_state lib {a t} t] -pending [gate_pending $no_rows] \
            -external_load [run_with external_run [list t $external]] -external_liberty [liberty_with copies t]]
        lappend result [lmap row [dict get $gate rows] {format "%s %.1f %s" [lindex $row 0] [lindex $row 2] [lindex $row 4]}] \
            [dict get $gate problems]
    }
    set result
} -result {{{a 5.0 equal index} {t 9.9 equal external load}} {} {{a 5.0 equal index} {t 10.1 equal external load}} {{t misses the kit median on its own: 10.10% against 10.0%}}}

test report-27 {a left-out three-state cell is listed with its error at equal external load} -body {
    set gate [jadel::report::cell_gate -library [run_with lib_run {a 5.0}] -liberty [liberty_with lib a] \
        -left_out [run_with left_run {sky130_fd_sc_hd__ebufn_4 16.5}] \
        -left_liberty [liberty_three_state left sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__ebufn_4] \
        -external_load [run_with external_run {sky130_fd_sc_hd__ebufn_4 12.0}] \
        -external_liberty [liberty_with copies sky130_fd_sc_hd__ebufn_4] -pending [gate_pending [list [left_row ebufn_4 16.5]]]]
    dict get $gate problems
} -result {{sky130_fd_sc_hd__ebufn_4: the pending list gives 16.5%, the run measures 12.00%}}

test report-28 {a three-state cell without a run at equal external load, or copies of other cells, fail} -body {
    list [failure {jadel::report::cell_gate -library [run_with lib_run {t 5.0}] -liberty [liberty_three_state lib t t] \
            -pending [gate_pending $no_rows]}] \
        [failure {jadel::report::cell_gate -library [run_with lib_run {t 5.0}] -liberty [liberty_three_state lib t t] \
            -pending [gate_pending $no_rows] -external_load [run_with external_run {u 5.0}] \
            -external_liberty [liberty_with copies u]}]
} -result {{jadel: t have three-state outputs but no signoff run at equal external load is given} {jadel: the copies at equal external load hold u, not the three-state cells t}}

test report-29 {the two computations of the per-table medians agree within 0.2 points, either way} -body {
    set signoff [dict create {combinational cell_rise} 5.0 {combinational cell_fall} 3.0]
    set result {}
    foreach other {5.19 4.81 5.21 4.79} {
        lappend result [llength [jadel::report::compare_medians $signoff \
            [dict create {combinational cell_rise} $other {combinational cell_fall} 3.0] ebufn_4]]
    }
    lappend result [jadel::report::compare_medians $signoff [dict create {combinational cell_rise} 5.0] ebufn_4]
} -result {0 0 1 1 {{ebufn_4: combinational cell_fall is in one computation only}}}

cleanupTests
