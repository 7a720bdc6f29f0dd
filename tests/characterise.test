source [file join [file dirname [info script]] setup.tcl]

proc pending_with {text} {
    return [jadel::write_file [file join [scratch characterise_pending] pending] $text]
}

test characterise-1 {a cell on the pending list as not present is left out at its corner only} -body {
    set file [pending_with [join {
        "jadel:liberty:sky130_fd_sc_hd__nor3_1/typical/present  misses the kit median"
        "jadel:liberty:sky130_fd_sc_hd__fa_1/slow/present        slow corner not built"
        "build:stage                                             not built yet"
    } \n]]
    jadel::characterise::left_out typical $file
} -result sky130_fd_sc_hd__nor3_1

test characterise-2 {a garbled pending row fails} -body {
    jadel::characterise::left_out typical [pending_with "jadel:liberty:sky130_fd_sc_hd__nor3_1/typical/present\n"]
} -returnCodes error -match glob -result {*has no reason*}

test characterise-3 {the kit index of an arc, with and without the added points} -setup {
    set saved $jadel::characterise::grids
    set jadel::characterise::grids [dict create sky130_fd_sc_hd__nor3_1 {slew {0.5} load {0.001 0.002}}]
} -body {
    set arc {pin Y related_pin A timing_type combinational}
    lassign [jadel::characterise::grid_for typical nor3_1 $arc 0] slews loads
    lassign [jadel::characterise::grid_for typical nor3_1 $arc] more_slews more_loads
    list [llength $slews] [llength $loads] [llength $more_slews] [llength $more_loads] \
        [expr {0.5 in $more_slews}] [lindex $more_loads 1] [expr {[lsort -real $more_slews] eq $more_slews}]
} -cleanup {
    set jadel::characterise::grids $saved
} -result {7 7 8 9 1 0.001 1}

test characterise-4 {an arc the kit has no table for fails} -body {
    jadel::characterise::grid_for typical nor3_1 {pin Y related_pin D timing_type combinational}
} -returnCodes error -match glob -result {*has no combinational table from D to Y*}

# Tables keep slews on rows and loads on columns, whatever order the rows finish in.
test characterise-5 {row results land in index_1 order and load order} -body {
    set arc {related_pin A pin Y sense negative_unate timing_type combinational side {B 0} when !B sdf_cond {B == 1'b0}}
    set slews {0.01 0.1}
    set loads {0.001 0.002 0.004}
    set decks {}
    set results [dict create]
    foreach row {1 0} {
        set name arc/$row
        lappend decks [dict create name $name kind arc arc $arc slews $slews loads $loads row $row]
        set points {}
        foreach load $loads {
            set value [expr {([lindex $slews $row] * 1000 + $load * 1000) * 1e-9}]
            lappend points [dict create cell_rise $value cell_fall $value rise_transition $value fall_transition $value]
        }
        dict set results $name $points
    }
    foreach pin {A B} {
        lappend decks [dict create name capacitance/$pin kind capacitance pin $pin]
        dict set results capacitance/$pin {rise 2e-15 fall 1e-15}
    }
    set logic {inputs {A B} outputs Y function {Y (!A&!B)} three_state {Y {}}}
    set plan [dict create cell sky130_fd_sc_hd__nor2_1 logic $logic decks $decks]
    set model [jadel::characterise::model typical $plan $results]
    set group [lindex [dict get $model timing] 0]
    list [lmap row [dict get $group cell_rise] {lmap value $row {format %.1f $value}}] \
        [format %.4f [dict get $model pins A capacitance]] [dict get $model pins Y max_capacitance]
} -result {{{11.0 12.0 14.0} {101.0 102.0 104.0}} 0.0015 0.004}

# Per-cell and merged files

source [fixture liberty cells.tcl]

proc library_cells {file} {
    if {![file exists $file]} {
        return missing
    }
    return [regexp -all -inline {cell \("[^"]+"\)} [jadel::read_file $file]]
}

proc placed {out} {
    list [lsort [lmap file [glob -nocomplain -directory $out *.lib] {file tail $file}]] \
        [lsort [lmap file [glob -nocomplain -directory [file join $out left_out] *.lib] {file tail $file}]] \
        [library_cells [file join $out jadel_typical.lib]] \
        [library_cells [file join $out left_out jadel_typical_left_out.lib]]
}

set nor3 [liberty_fixture::nor3]
set ebufn [liberty_fixture::ebufn]

test characterise-6 {characterising one cell keeps the others in the merged file} -body {
    set out [scratch characterise_merge]
    jadel::characterise::write_library $out typical [list $nor3 $ebufn] {}
    set changed $nor3
    dict set changed area 6.0
    jadel::characterise::write_library $out typical [list $changed] {}
    list [placed $out] [expr {[jadel::read_file [file join $out jadel_typical.lib]]
        eq [jadel::liberty::text jadel_typical typical [list $changed $ebufn]]}]
} -result {{{jadel_test_ebufn.lib jadel_test_nor3.lib jadel_typical.lib} {} {{cell ("jadel_test_ebufn")} {cell ("jadel_test_nor3")}} missing} 1}

test characterise-7 {a cell characterised again while left out leaves the library} -body {
    set out [scratch characterise_merge]
    jadel::characterise::write_library $out typical [list $nor3 $ebufn] {}
    jadel::characterise::write_library $out typical [list $nor3] jadel_test_nor3
    placed $out
} -result {{jadel_test_ebufn.lib jadel_typical.lib} {jadel_test_nor3.lib jadel_typical_left_out.lib} {{cell ("jadel_test_ebufn")}} {{cell ("jadel_test_nor3")}}}

test characterise-8 {a left-out cell characterised again while no longer listed joins the library} -body {
    set out [scratch characterise_merge]
    jadel::characterise::write_library $out typical [list $nor3 $ebufn] jadel_test_nor3
    jadel::characterise::write_library $out typical [list $nor3] {}
    placed $out
} -result {{jadel_test_ebufn.lib jadel_test_nor3.lib jadel_typical.lib} {} {{cell ("jadel_test_ebufn")} {cell ("jadel_test_nor3")}} missing}

test characterise-9 {a cell from an earlier run follows the pending list both ways} -body {
    set out [scratch characterise_merge]
    jadel::characterise::write_library $out typical [list $nor3 $ebufn] jadel_test_nor3
    set before [placed $out]
    jadel::characterise::write_library $out typical [list $ebufn] {}
    set back [placed $out]
    jadel::characterise::write_library $out typical [list $nor3] jadel_test_ebufn
    list $before $back [placed $out]
} -result [list \
    {{jadel_test_ebufn.lib jadel_typical.lib} {jadel_test_nor3.lib jadel_typical_left_out.lib} {{cell ("jadel_test_ebufn")}} {{cell ("jadel_test_nor3")}}} \
    {{jadel_test_ebufn.lib jadel_test_nor3.lib jadel_typical.lib} {} {{cell ("jadel_test_ebufn")} {cell ("jadel_test_nor3")}} missing} \
    {{jadel_test_nor3.lib jadel_typical.lib} {jadel_test_ebufn.lib jadel_typical_left_out.lib} {{cell ("jadel_test_nor3")}} {{cell ("jadel_test_ebufn")}}}]

test characterise-10 {with every cell left out no merged library is left behind} -body {
    set out [scratch characterise_merge]
    jadel::characterise::write_library $out typical [list $nor3] {}
    jadel::characterise::write_library $out typical [list $nor3] jadel_test_nor3
    placed $out
} -result {{} {jadel_test_nor3.lib jadel_typical_left_out.lib} missing {{cell ("jadel_test_nor3")}}}

test characterise-11 {a cell with a file in both places fails} -body {
    set out [scratch characterise_merge]
    jadel::characterise::write_library $out typical [list $nor3 $ebufn] {}
    file mkdir [file join $out left_out]
    file copy [file join $out jadel_test_nor3.lib] [file join $out left_out jadel_test_nor3.lib]
    jadel::characterise::write_library $out typical [list $ebufn] {}
} -returnCodes error -match glob -result {*jadel_test_nor3 has a Liberty file in both*}

test characterise-12 {each first-row copy gives the tail its load needs, within its bounds} -body {
    set row [list [dict create cell_rise 0.2e-9 cell_fall 0.1e-9 rise_transition 0.3e-9 fall_transition 0.1e-9] \
        [dict create cell_rise 0.1e-9 cell_fall 0.4e-9 rise_transition 0.2e-9 fall_transition 2.5e-9] \
        [dict create cell_rise 1e-11 cell_fall 1e-11 rise_transition 1e-11 fall_transition 1e-11]]
    # 1.25 * (0.2 + 2 * 0.3) = 1.0 ns; 1.25 * (0.4 + 2 * 2.5) = 6.75 ns, capped at 6 ns; 10 ps copies get 1 ns
    list [jadel::characterise::settle_needs $row {2e-15 9e-15 1e-15} 6e-9] \
        [jadel::characterise::settle_needs [lreverse $row] {1e-15 9e-15 2e-15} 6e-9]
} -result {{{1e-15 1e-09} {2e-15 1e-09} {9e-15 6e-09}} {{1e-15 1e-09} {2e-15 1e-09} {9e-15 6e-09}}}

test characterise-13 {a first row without delays or transitions fails} -body {
    jadel::characterise::settle_needs [list [dict create capacitance 1e-15]] {1e-15} 8e-9
} -returnCodes error -result {jadel: settle tail from a first row without delays or transitions}

test characterise-14 {a load between first-row loads takes the heavier one's tail, one beyond them the longest} -body {
    set needs {{1e-15 1e-09} {4e-15 2e-09} {9e-15 6e-09}}
    lmap load {1e-15 2e-15 4e-15 5e-15 9e-15 2e-14} {jadel::characterise::tail_for_load $needs $load}
} -result {1e-09 2e-09 2e-09 6e-09 6e-09 6e-09}

test characterise-15 {a row splits when that saves a quarter of its run, and only then} -body {
    list [jadel::characterise::split_points {1 1 1 1 10}] [jadel::characterise::split_points {10 1 1 1 1}] \
        [jadel::characterise::split_points {2 2 2 3}] [jadel::characterise::split_points {2.01 2.01 2.01 3}] \
        [jadel::characterise::split_points {5 5 5}]
} -result {{{0 1 2 3} 4} {{1 2 3 4} 0} {{0 1 2} 3} {{0 1 2 3} {}} {{0 1 2} {}}}

# Cache

# Two rows of inv_1's A arc on the kit netlist at the first two kit slews and loads.
proc inv_rows {} {
    set cell sky130_fd_sc_hd__inv_1
    set arc {related_pin A pin Y sense negative_unate timing_type combinational side {} when {}}
    lassign [jadel::characterise::grid_for typical inv_1 $arc 0] slews loads
    set slews [lrange $slews 0 1]
    set loads [lrange $loads 0 1]
    set decks {}
    foreach slew $slews row {0 1} {
        set points [lmap load $loads {list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]}]
        set deck [jadel::characterise::row_deck arc/typical/inv_1_cache/A_Y/slew$row typical $cell \
            [jadel::kit::path spice] [jadel::kit::cdl_ports $cell] $arc $points]
        lappend decks [dict merge $deck [dict create slews $slews loads $loads row $row]]
    }
    return $decks
}

proc inv_table {decks} {
    set results [dict get [jadel::characterise::run $decks {-jobs 2}] results]
    return [lmap deck $decks {
        lmap point [dict get $results [dict get $deck name]] {dict values $point}
    }]
}

test characterise-16 {a cached row deck's log edited gives the original table} -setup {
    set notes {}
    rename ::jadel::note ::jadel::note_saved
    proc ::jadel::note {message} {lappend ::notes $message}
} -body {
    set decks [inv_rows]
    set first [inv_table $decks]
    set pilot [lindex [jadel::characterise::build_decks [lrange $decks 0 0]] 0]
    set entry [jadel::spice::cache_folder [jadel::spice::cache_key [dict get $pilot text]]]
    set file [file join $entry ngspice.log]
    set log [jadel::read_file $file]
    set edited [regsub {(\nd1_0\s*=\s*)\S+} $log {\19.000000e-11}]
    set channel [open $file w]
    puts -nonewline $channel $edited
    close $channel
    set second [inv_table $decks]
    list [expr {$edited ne $log}] [expr {$second eq $first}] [llength [lsearch -all -glob $notes "cache entry $entry of deck * is removed and run again: *checksum"]]
} -cleanup {
    rename ::jadel::note {}
    rename ::jadel::note_saved ::jadel::note
} -result {1 1 1}

cleanupTests
