source [file join [file dirname [info script]] setup.tcl]

set library [file join [file dirname $tests_dir] liberty typical]

proc cases_file {name text} {
    return [jadel::write_file [file join [scratch stage_cases_$name] stages.tcl] $text]
}

# A case as stage_case returns it, without the stage data the rows do not read.
set case [dict create name one net wire driver d1:X cell sky130_fd_sc_hd__buf_8 related A pin X when {} \
    sinks {r1:A} coupled 0]
set spice [dict create driver {delay 100e-12 slew 40e-12} sinks {r1:A {delay 110e-12 slew 42e-12 wire 10e-12}}]

proc row_of {rows node kind} {
    foreach row $rows {
        if {[dict get $row node] eq $node && [dict get $row kind] eq $kind} {
            return $row
        }
    }
    error "no row $node $kind"
}

# Cases

test stage_check-1 {the committed cases give three off-grid slews and twelve cases} -body {
    set data [jadel::check::stage_cases]
    list [dict get $data slews] [dict size [dict get $data cases]] [dict get $data cases carry_cin]
} -result {{0.035 0.1 0.25} 12 {when !B&CIN net carry instance d1 arc {A COUT}}}

test stage_check-2 {a case given twice, an unknown key, a missing key and no slews fail} -body {
    list [failure {jadel::check::stage_cases [cases_file twice "slews {0.1}\ncase a net n instance d1 arc {A X}\ncase a net n instance d1 arc {A X}\n"]}] \
        [failure {jadel::check::stage_cases [cases_file key "slews {0.1}\ncase a net n instance d1 arc {A X} edge rise\n"]}] \
        [failure {jadel::check::stage_cases [cases_file missing "slews {0.1}\ncase a net n arc {A X}\n"]}] \
        [failure {jadel::check::stage_cases [cases_file none "case a net n instance d1 arc {A X}\n"]}]
} -match glob -result {{jadel: stage cases */stages.tcl: case a is given twice} {jadel: stage cases */stages.tcl: case a has unknown key edge} {jadel: stage cases */stages.tcl: case a has no instance} {jadel: stage cases */stages.tcl give no slews}}

test stage_check-3 {a slew on an index of the driver's tables fails, one just off it passes} -body {
    set cases [dict create one [dict create cell sky130_fd_sc_hd__buf_8 related A pin X]]
    list [failure {jadel::check::off_grid {0.0281727} $cases $library}] \
        [failure {jadel::check::off_grid {0.0282} $cases $library}]
} -result {{jadel: stage case one: slew 0.0281727 ns is an index of buf_8 cell_rise} {no failure}}

test stage_check-4 {an unknown case fails listing the cases} -body {
    jadel::check -against spice -stages nocase -liberty $library
} -returnCodes error -match glob -result {jadel: check: no stage case 'nocase'; the cases are straight_m1, straight_m2, *}

# Rows

test stage_check-5 {rows: errors and allowances worked out, 5% above 40 ps and 2 ps below} -body {
    set values [dict create delay 103e-12 transition 41e-12 ceff 20.0 total 50.0 sinks {r1:A {delay 113.5e-12 wire 10.5e-12 transition 44.2e-12}}]
    set rows [jadel::check::stage_rows $case 40e-12 rise awe $values $spice]
    lmap {node kind} {d1:X delay d1:X slew r1:A delay r1:A wire r1:A slew} {
        set row [row_of $rows $node $kind]
        format "%s %s %.2f %.2f %.3f %s" $node $kind [dict get $row error_ps] [dict get $row allowed_ps] [dict get $row ratio] [dict get $row class]
    }
} -result {{d1:X delay 3.00 5.00 0.600 cell rise} {d1:X slew 1.00 2.00 0.500 cell rise} {r1:A delay 3.50 5.50 0.636 wire} {r1:A wire 0.50 2.00 0.250 wire} {r1:A slew 2.20 2.10 1.048 wire}}

test stage_check-6 {the gate judges awe's delay and slew only, and a coupled net's sinks are coupled} -body {
    set values [dict create delay 130e-12 transition 41e-12 ceff 20.0 total 50.0 sinks {r1:A {delay 140e-12 wire 13e-12 transition 42e-12}}]
    set rows [concat [jadel::check::stage_rows [dict replace $case coupled 1] 40e-12 fall awe $values $spice] \
        [jadel::check::stage_rows $case 40e-12 fall pi3 $values $spice]]
    list [llength [jadel::check::gated $rows]] [lsort -unique [lmap row [jadel::check::gated $rows] {dict get $row kind}]] \
        [dict get [row_of $rows r1:A wire] class]
} -result {4 {delay slew} coupled}

test stage_check-7 {a sink the model or the replay does not give fails} -body {
    set values [dict create delay 103e-12 transition 41e-12 ceff 20.0 total 50.0 sinks {}]
    list [failure {jadel::check::stage_rows $case 40e-12 rise awe $values $spice}] \
        [failure {jadel::check::stage_rows [dict replace $case sinks {r2:A}] 40e-12 rise awe \
            [dict create delay 1e-10 transition 4e-11 sinks {r2:A {delay 1e-10 wire 1e-12 transition 4e-11}}] $spice}]
} -result {{jadel: stage awe of one gives no figure for sink r1:A} {jadel: the replay of one gives no figure for sink r2:A}}

test stage_check-8 {the worst row is the one with the largest share, picked in both orders} -body {
    set small [dict create case a slew_ns 0.1 edge rise model awe node d1:X kind delay ratio 0.4]
    set large [dict create case b slew_ns 0.1 edge rise model awe node d1:X kind slew ratio 1.2]
    list [dict get [jadel::check::stage_worst [list $small $large]] case] \
        [dict get [jadel::check::stage_worst [list $large $small]] case]
} -result {b b}

test stage_check-9 {a tie goes to the first key in sorted order, in both orders} -body {
    set first [dict create case a slew_ns 0.1 edge rise model awe node d1:X kind delay ratio 0.7]
    set second [dict create case b slew_ns 0.1 edge rise model awe node d1:X kind delay ratio 0.7]
    list [dict get [jadel::check::stage_worst [list $first $second]] case] \
        [dict get [jadel::check::stage_worst [list $second $first]] case]
} -result {a a}

test stage_check-10 {histogram bins at and just past each edge, in shares of the allowance} -body {
    jadel::check::histogram {-2 -1.99 -0.01 0 0.01 1 1.01 2 2.01}
} -result {1 1 0 2 1 1 2 1}

test stage_check-14 {a miss line leads with the pin and the figure} -body {
    jadel::check::stage_miss [dict create node r3:A kind slew case tree3 cell buf_8 arc A->X when {} slew_ns 0.1 \
        edge fall value_ps 47.77 spice_ps 44.54 error_pct 7.25 allowed_ps 2.23]
} -result {r3:A slew of tree3 buf_8 A->X at 0.1 ns, output fall: 47.77 ps against 44.54 ps (+7.25%, 2.23 ps allowed)}

# Replay file

test stage_check-11 {replays written and read back} -body {
    set cases [dict create one [dict create driver d1:X]]
    set replays [dict create [list one 0.1] [dict create rise [dict merge $spice {node d1:X}] \
        fall [dict merge $spice {node d1:X}]]]
    set file [jadel::check::write_replays [file join [scratch stage_replays] replays.csv] $replays]
    set back [jadel::check::read_replays $file $cases]
    list [dict keys $back] [format %.3g [dict get $back {one 0.1} fall sinks r1:A wire]] \
        [format %.3g [dict get $back {one 0.1} rise driver slew]]
} -result {{{one 0.1}} 1e-11 4e-11}

test stage_check-12 {a missing replay file, a garbled number and an unknown case fail} -body {
    set cases [dict create one [dict create driver d1:X]]
    set folder [scratch stage_replays_bad]
    set header case,slew_ns,edge,node,delay_ps,slew_ps,wire_ps
    list [failure {jadel::check::read_replays [file join $folder none.csv] $cases}] \
        [failure {jadel::check::read_replays [jadel::write_file [file join $folder garbled.csv] "$header\none,0.1,rise,d1:X,1O0.0,40.0,\n"] $cases}] \
        [failure {jadel::check::read_replays [jadel::write_file [file join $folder unknown.csv] "$header\ntwo,0.1,rise,d1:X,100.0,40.0,\n"] $cases}]
} -match glob -result {{jadel: no stage replay results at */none.csv; run check -against spice first} {jadel: */garbled.csv line 2: '1O0.0' is not a number} {jadel: */unknown.csv line 2: unknown case or edge 'two' 'rise'}}

# Report

test stage_check-13 {the report names the run, the verdict and the worst figure} -body {
    set values [dict create delay 103e-12 transition 41e-12 ceff 20.0 total 50.0 sinks {r1:A {delay 113.5e-12 wire 10.5e-12 transition 44.2e-12}}]
    set rows [jadel::check::stage_rows $case 40e-12 rise awe $values $spice]
    set worst [jadel::check::stage_worst [jadel::check::gated $rows]]
    set file [jadel::check::write_stage_report [file join [scratch stage_report] stages.md] typical $rows $worst \
        [dict create -command "bin/jadel check -against spice -stages one" -csv build/check/stages-typical.csv -date 2026-12-20]]
    set text [jadel::read_file $file]
    list [string match "*Run: `bin/jadel check -against spice -stages one`, on 2026-12-20.*" $text] \
        [string match "*The awe gate fails*r1:A slew*1.05 times the allowance*" $text]
} -result {1 1}

# Ceff over the total: 10 of 50 fF rising at both slews, 17 and then 14 of 50 fF
# falling, so the report gives 0.20 and 0.28 to 0.34. OpenSTA rows carry no Ceff.
test stage_check-15 {the report gives Ceff over the total per case and edge, least and greatest over the slews} -body {
    set rows {}
    foreach {slew edge ceff} {40e-12 rise 10.0 80e-12 rise 10.0 40e-12 fall 17.0 80e-12 fall 14.0} {
        set values [dict create delay 103e-12 transition 41e-12 ceff $ceff total 50.0 \
            sinks {r1:A {delay 113.5e-12 wire 10.5e-12 transition 44.2e-12}}]
        lappend rows {*}[jadel::check::stage_rows $case $slew $edge awe $values $spice]
    }
    set sta [dict create delay 103e-12 transition 41e-12 sinks {r1:A {delay 113.5e-12 wire 10.5e-12 transition 44.2e-12}}]
    foreach model {sta_default sta_arnoldi} {
        foreach edge {rise fall} {
            lappend rows {*}[jadel::check::stage_rows $case 80e-12 $edge $model $sta $spice]
        }
    }
    set worst [jadel::check::stage_worst [jadel::check::gated $rows]]
    set folder [scratch stage_report_ceff]
    set file [jadel::check::write_stage_report [file join $folder stages.md] typical $rows $worst \
        [dict create -command "bin/jadel check -against spice -stages one" -csv build/check/stages-typical.csv -date 2026-12-20]]
    set csv [jadel::check::write_stage_csv [file join $folder stages.csv] $rows]
    list [lsearch -inline [split [jadel::read_file $file] \n] "| one |*"] \
        [lindex [split [lindex [split [jadel::read_file $csv] \n] end-1] ,] end-2]
} -result {{| one | 50.00 | 0.20 | 0.28 to 0.34 |} {}}

# Repair

# long_m2 shields most of its 232 fF behind 2.5 kohm. The pi form, awe's pi model
# under the current alone, got its falling driver slew 7 to 8% fast there and the
# near sink's 10%, where the network form stays inside the bound.
test stage_check-16 {long_m2's falling slews at the driver and the near sink: the pi form misses, the network form holds} -setup {
    extracted buf_8 nand2_1 nor3_1
} -body {
    set data [jadel::check::stage_cases]
    set case [jadel::check::stage_case long_m2 [dict get $data cases long_m2] $library]
    set replay [dict get [jadel::check::replay_stages [dict create long_m2 $case] {0.1e-9} typical {}] {long_m2 0.1} fall]
    set result {}
    foreach model {awe_pi awe} {
        set arguments [dict merge [dict create -liberty $library -corner typical -parasitics [dict get $case parasitics] \
            -net long_m2 -cell [dict get $case cell] -instance d1 -arc {A X fall} -when {}] [jadel::check::model_options $model]]
        set rows [jadel::check::stage_rows $case 0.1e-9 fall $model [jadel::stage::timed $arguments 0.1e-9] $replay]
        foreach node {d1:X r1:A} {
            set row [row_of $rows $node slew]
            lappend result [format "%s %s %s" $model $node [expr {[dict get $row ratio] > 1 ? "miss" : "within"}]]
        }
        if {$model eq "awe_pi"} {
            lappend result [expr {[dict get [row_of $rows d1:X slew] error_pct] < 0 ? "fast" : "slow"}]
        }
    }
    set result
} -result {{awe_pi d1:X miss} {awe_pi r1:A miss} fast {awe d1:X within} {awe r1:A within}}

cleanupTests
