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
test report-12 {the extraction study puts each step in its own column, per cell and table kind} -body {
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

test report-13 {a study step whose figure disagrees with its CSV fails, naming the step} -body {
    jadel::report::extraction_study -runs [list first [run_folder study_bad 9.0 $three_entries] x] \
        -out [file join $jadel::build report_out bad.md] -date y
} -returnCodes error -match glob -result {*step first: the median of the CSV entries is 10.000%*}

cleanupTests
