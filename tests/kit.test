source [file join [file dirname [info script]] setup.tcl]

test kit-1 {unknown kit fails with its name} -body {
    jadel::kit::select nokit
} -returnCodes error -result {jadel: unknown kit 'nokit'; jadel knows sky130A}

test kit-2 {unknown corner fails} -body {
    jadel::kit::corner nocorner
} -returnCodes error -match glob -result {*unknown corner 'nocorner'*}

test kit-3 {typical maps to the tt header at 1.80 V and 25 C} -body {
    set corner [jadel::kit::corner typical]
    list [dict get $corner header] [dict get $corner models] [dict get $corner vdd] [dict get $corner temp]
} -result {sky130_fd_sc_hd__tt_025C_1v80 tt 1.8 25}

test kit-4 {missing PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $jadel::build no_such_kit_root]
    catch {jadel::kit::root} message
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result {*kit sky130A not found*}

test kit-5 {missing kit file fails with its path} -body {
    jadel::kit::path mag sky130_fd_sc_hd__no_such_cell
} -returnCodes error -match glob -result {*kit file missing*no_such_cell.mag}

set unequal_header {
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 60.0;
    output_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 55.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
}

test kit-6 {unequal rise and fall thresholds are kept apart} -body {
    set levels [jadel::kit::thresholds $unequal_header]
    list [dict get $levels input_threshold_pct_rise] [dict get $levels input_threshold_pct_fall] \
        [dict get $levels slew_lower_threshold_pct_rise] [dict get $levels slew_upper_threshold_pct_fall] \
        [dict get $levels slew_derate_from_library]
} -result {40.0 60.0 10.0 70.0 0.5}

test kit-7 {a header missing a threshold fails} -body {
    jadel::kit::thresholds [string map {"slew_upper_threshold_pct_fall : 70.0;" ""} $unequal_header]
} -returnCodes error -result {jadel: Liberty header has no slew_upper_threshold_pct_fall}

test kit-8 {slew thresholds given upper before lower fail} -body {
    jadel::kit::thresholds [string map {"slew_lower_threshold_pct_fall : 30.0;" "slew_lower_threshold_pct_fall : 75.0;"} $unequal_header]
} -returnCodes error -match glob -result {*out of order*}

test kit-9 {shipped header reads the thresholds} -body {
    dict get [jadel::kit::thresholds [jadel::kit::header_text typical]] slew_upper_threshold_pct_rise
} -result 80.0

test kit-10 {index values of buf_8 reach 5 ns and 5 pF} -body {
    set group [lindex [jadel::kit::timing_indices typical buf_8] 0]
    lassign [dict get $group tables cell_rise] slews loads
    list [llength $slews] [lindex $slews end] [lindex $loads end]
} -result {7 5.0 5.0}

test kit-11 {area comes from the LEF size} -body {
    format %.4f [jadel::kit::area nor3_1]
} -result 5.0048

test kit-12 {the package loads inside OpenSTA's Tcl} -body {
    set script [jadel::write_file [file join [scratch sta_package] load.tcl] [string map [list @TCL@ [file join [file dirname $tests_dir] tcl]] {
        set auto_path [linsert $auto_path 0 {@TCL@}]
        package require jadel
        puts "corner [dict get [jadel::kit::corner typical] header]"
        exit
    }]]
    exec sta -no_init -no_splash -exit $script 2>@1
} -match glob -result {*corner sky130_fd_sc_hd__tt_025C_1v80*}
cleanupTests
