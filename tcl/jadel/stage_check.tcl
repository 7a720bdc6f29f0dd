namespace eval jadel::check {
    variable stage_columns {
        case net driver cell arc when slew_ns edge model node kind class
        spice_ps value_ps error_ps error_pct allowed_ps ratio ceff_ff total_ff flags
    }
    variable replay_columns {case slew_ns edge node delay_ps slew_ps wire_ps}
    variable stage_models {awe awe_pi pi3 lumped dmp}
    variable sta_models {sta_default sta_arnoldi}
    variable histogram_edges {-2 -1 -0.5 0 0.5 1 2}
}

# Stage cases

proc jadel::check::stage_cases {{file ""}} {
    if {$file eq ""} {
        set file [jadel::path tests cases stages.tcl]
    }
    set text [jadel::read_file $file]
    set interp [interp create -safe]
    try {
        $interp eval {
            set slews {}
            set cases [dict create]
            proc slews {values} {
                set ::slews $values
            }
            proc case {name args} {
                if {[dict exists $::cases $name]} {
                    error "case $name is given twice"
                }
                if {[llength $args] % 2} {
                    error "case $name: options come in pairs"
                }
                dict set ::cases $name [dict merge {when ""} $args]
            }
        }
        if {[catch {$interp eval $text} message]} {
            jadel::fail "stage cases $file: $message"
        }
        set slews [$interp eval {set slews}]
        set cases [$interp eval {set cases}]
    } finally {
        interp delete $interp
    }
    if {![llength $slews]} {
        jadel::fail "stage cases $file give no slews"
    }
    foreach slew $slews {
        if {![jadel::table::is_number $slew] || $slew <= 0} {
            jadel::fail "stage cases $file: slew '$slew' is not a positive number of ns"
        }
    }
    if {![dict size $cases]} {
        jadel::fail "stage cases $file hold no case"
    }
    dict for {name entry} $cases {
        foreach key [dict keys $entry] {
            if {$key ni {net instance arc when}} {
                jadel::fail "stage cases $file: case $name has unknown key $key"
            }
        }
        foreach key {net instance arc} {
            if {![dict exists $entry $key]} {
                jadel::fail "stage cases $file: case $name has no $key"
            }
        }
        if {[llength [dict get $entry arc]] != 2} {
            jadel::fail "stage cases $file: case $name arc is {RELATED PIN}, not '[dict get $entry arc]'"
        }
    }
    return [dict create slews $slews cases $cases]
}

# The stage data, SPEF, driver and side inputs of one case.
proc jadel::check::stage_case {name entry folder} {
    set net [dict get $entry net]
    set spef [jadel::stage::spef_of $net]
    set stage [file rootname [file tail $spef]]
    set data [jadel::nets::stage $stage]
    set parasitics [jadel::rcnet::read_spef [jadel::read_file $spef] $spef]
    set instance [dict get $entry instance]
    if {![dict exists $data instances $instance]} {
        jadel::fail "stage case $name: stage $stage has no instance $instance"
    }
    set cell [jadel::kit::cell_name [dict get $data instances $instance cell]]
    lassign [dict get $entry arc] related pin
    set model [jadel::stage::cell_model $folder $cell]
    set setup [jadel::stage::timing $model $cell $related $pin rise [dict get $entry when]]
    set driver [jadel::stage::driver_pin $parasitics $net $cell $pin $instance]
    lassign [jadel::stage::port_values $data $folder [dict merge $setup [dict create net $net instance $instance]]] \
        driven values
    return [dict create name $name stage $stage net $net data $data spef $spef parasitics $parasitics \
        instance $instance cell $cell related $related pin $pin when [dict get $setup when] \
        sense [dict get $setup sense] driver $driver driven $driven values $values \
        sinks [jadel::stage::sinks $parasitics $net $driver] \
        coupled [expr {[llength [dict get $parasitics nets $net couplings]] > 0}]]
}

# No slew of the list may sit on an index of the driver's tables.
proc jadel::check::off_grid {slews cases folder} {
    dict for {name entry} $cases {
        set model [jadel::stage::cell_model $folder [dict get $entry cell]]
        foreach group [dict get $model timing] {
            if {[dict get $group pin] ne [dict get $entry pin] || [dict get $group related_pin] ne [dict get $entry related]} {
                continue
            }
            dict for {kind table} [dict get $group tables] {
                foreach slew $slews {
                    foreach index [dict get $table index_1] {
                        if {abs($index - $slew) <= 1e-6 * $slew} {
                            jadel::fail "stage case $name: slew $slew ns is an index of [jadel::kit::short_name [dict get $entry cell]] $kind"
                        }
                    }
                }
            }
        }
    }
}

# Rows

proc jadel::check::stage_allowance {spice} {
    variable relative
    variable absolute
    return [expr {max($relative * abs($spice), $absolute * 1e-9)}]
}

# One row per figure of a model against the replay; times in seconds in, ps out.
proc jadel::check::stage_rows {case slew edge model values spice} {
    set class [expr {[dict get $case coupled] ? "coupled" : "wire"}]
    set common [dict create case [dict get $case name] net [dict get $case net] driver [dict get $case driver] \
        cell [jadel::kit::short_name [dict get $case cell]] arc "[dict get $case related]->[dict get $case pin]" \
        when [dict get $case when] slew_ns [format %.6g [expr {$slew * 1e9}]] edge $edge model $model]
    set flags {}
    foreach key {outside notes} {
        if {[dict exists $values $key]} {
            lappend flags {*}[dict get $values $key]
        }
    }
    # OpenSTA reports no effective capacitance through the graph.
    set ceff [expr {[dict exists $values ceff] ? [dict get $values ceff] : ""}]
    set total [expr {[dict exists $values total] ? [dict get $values total] : ""}]
    set figures [list [list [dict get $case driver] delay "cell $edge" [dict get $values delay] [dict get $spice driver delay] {}] \
        [list [dict get $case driver] slew "cell $edge" [dict get $values transition] [dict get $spice driver slew] {}]]
    foreach sink [dict get $case sinks] {
        if {![dict exists $values sinks $sink]} {
            jadel::fail "stage $model of [dict get $case name] gives no figure for sink $sink"
        }
        if {![dict exists $spice sinks $sink]} {
            jadel::fail "the replay of [dict get $case name] gives no figure for sink $sink"
        }
        set model_sink [dict get $values sinks $sink]
        set spice_sink [dict get $spice sinks $sink]
        set own [expr {[dict exists $model_sink flags] ? [dict get $model_sink flags] : {}}]
        lappend figures [list $sink delay $class [dict get $model_sink delay] [dict get $spice_sink delay] {}] \
            [list $sink wire $class [dict get $model_sink wire] [dict get $spice_sink wire] {}] \
            [list $sink slew $class [dict get $model_sink transition] [dict get $spice_sink slew] $own]
    }
    set rows {}
    foreach figure $figures {
        lassign $figure node kind row_class value reference own
        set error [expr {$value - $reference}]
        set allowed [stage_allowance $reference]
        lappend rows [dict merge $common [dict create node $node kind $kind class $row_class \
            spice_ps [expr {$reference * 1e12}] value_ps [expr {$value * 1e12}] error_ps [expr {$error * 1e12}] \
            error_pct [expr {$reference == 0 ? Inf : 100.0 * $error / abs($reference)}] \
            allowed_ps [expr {$allowed * 1e12}] ratio [expr {abs($error) / $allowed}] \
            ceff_ff $ceff total_ff $total \
            flags [join [lsort -unique [concat $flags $own]] {; }]]]
    }
    return $rows
}

proc jadel::check::stage_key {row} {
    return [list [dict get $row case] [format %.6e [dict get $row slew_ns]] [dict get $row edge] \
        [dict get $row model] [dict get $row node] [dict get $row kind]]
}

# Rows the stage gate judges: awe's delay and slew at the driver and every sink.
proc jadel::check::gated {rows} {
    return [lmap row $rows {
        if {[dict get $row model] ne "awe" || [dict get $row kind] ni {delay slew}} continue
        set row
    }]
}

# The row with the largest share of its allowance; a tie goes to the first key in sorted order.
proc jadel::check::stage_worst {rows} {
    set best {}
    foreach row $rows {
        if {![llength $best]} {
            set best $row
            continue
        }
        set ratio [dict get $row ratio]
        set other [dict get $best ratio]
        if {$ratio > $other || ($ratio == $other
                && [lindex [lsort [list [stage_key $row] [stage_key $best]]] 0] eq [stage_key $row])} {
            set best $row
        }
    }
    return $best
}

# Replays are keyed by case and slew in ns as written in the files.
proc jadel::check::slew_key {slew} {
    return [format %.6g [expr {$slew * 1e9}]]
}

# Replay results as a file, so that OpenSTA can be compared with them in a later run

proc jadel::check::write_replays {file replays} {
    variable replay_columns
    set lines [list [csv_line $replay_columns]]
    foreach key [lsort [dict keys $replays]] {
        lassign $key case slew
        dict for {edge result} [dict get $replays $key] {
            lappend lines [csv_line [list $case $slew $edge [dict get $result node] \
                [format %.6f [expr {[dict get $result driver delay] * 1e12}]] \
                [format %.6f [expr {[dict get $result driver slew] * 1e12}]] ""]]
            dict for {sink values} [dict get $result sinks] {
                lappend lines [csv_line [list $case $slew $edge $sink \
                    [format %.6f [expr {[dict get $values delay] * 1e12}]] \
                    [format %.6f [expr {[dict get $values slew] * 1e12}]] \
                    [format %.6f [expr {[dict get $values wire] * 1e12}]]]]
            }
        }
    }
    return [jadel::write_file $file [join $lines \n]\n]
}

proc jadel::check::read_replays {file cases} {
    variable replay_columns
    package require csv
    if {![file readable $file]} {
        jadel::fail "no stage replay results at $file; run check -against spice first"
    }
    set lines [split [string trim [jadel::read_file $file]] \n]
    if {[csv::split [lindex $lines 0]] ne $replay_columns} {
        jadel::fail "$file header is not '[join $replay_columns ,]'"
    }
    set replays [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $replay_columns]} {
            jadel::fail "$file line $number does not have [llength $replay_columns] fields"
        }
        lassign $fields case slew edge node delay slew_value wire
        foreach value [list $slew $delay $slew_value] {
            if {![jadel::table::is_number $value]} {
                jadel::fail "$file line $number: '[jadel::quote $value]' is not a number"
            }
        }
        if {![dict exists $cases $case] || $edge ni {rise fall}} {
            jadel::fail "$file line $number: unknown case or edge '[jadel::quote $case]' '[jadel::quote $edge]'"
        }
        set key [list $case [format %.6g $slew]]
        if {$node eq [dict get $cases $case driver]} {
            dict set replays $key $edge node $node
            dict set replays $key $edge driver [dict create delay [expr {$delay * 1e-12}] slew [expr {$slew_value * 1e-12}]]
        } else {
            if {![jadel::table::is_number $wire]} {
                jadel::fail "$file line $number: '[jadel::quote $wire]' is not a number"
            }
            dict set replays $key $edge sinks $node [dict create delay [expr {$delay * 1e-12}] \
                slew [expr {$slew_value * 1e-12}] wire [expr {$wire * 1e-12}]]
        }
    }
    return $replays
}

# Stage check

# Stage options of each model the check times. dmp is the awe net driven by the
# Thevenin source of Dartu, Menezes and Pileggi. awe_pi is awe's pi model under
# the current alone, reduced at the 5% and 10 GHz the stage used before the
# network form.
proc jadel::check::model_options {model} {
    switch -- $model {
        awe - pi3 - lumped {return [list -model $model -source current]}
        awe_pi {return {-model awe -source current -form pi -tol 0.05 -fmax 10e9}}
        dmp {return {-model awe -source thevenin}}
    }
    jadel::fail "check: no stage model '$model'"
}

proc jadel::check::stage_run {options} {
    variable stage_models
    variable sta_models
    set corner [dict get $options -corner]
    lassign [places $options stages] folder out report
    set against [dict get $options -against]
    foreach item $against {
        if {$item ni {spice sta}} {
            jadel::fail "check: -against takes spice, sta or both, not '$item'"
        }
    }
    set data [stage_cases [dict get $options -cases]]
    set slews [lmap slew [dict get $data slews] {expr {$slew * 1e-9}}]
    set names [dict get $options -stages]
    if {$names in {"" all}} {
        set names [dict keys [dict get $data cases]]
    }
    set cases [dict create]
    foreach name $names {
        if {![dict exists $data cases $name]} {
            jadel::fail "check: no stage case '$name'; the cases are [join [dict keys [dict get $data cases]] {, }]"
        }
        dict set cases $name [stage_case $name [dict get $data cases $name] $folder]
    }
    off_grid [dict get $data slews] $cases $folder
    set jobs [dict get $options -jobs]
    set pool [expr {$jobs eq "" ? {} : [list -jobs $jobs]}]
    set replay_file [file join $out stages-$corner-spice.csv]

    # ngspice replays
    if {"spice" in $against} {
        jadel::check::lumped_checks $cases $folder $corner
        set replays [jadel::check::replay_stages $cases $slews $corner $pool]
        write_replays $replay_file $replays
    } else {
        set replays [read_replays $replay_file $cases]
    }

    # Our models
    set rows {}
    set stages {}
    dict for {name case} $cases {
        foreach edge {rise fall} {
            foreach model $stage_models {
                set arguments [dict merge [dict create -liberty $folder -corner $corner \
                    -parasitics [dict get $case parasitics] -net [dict get $case net] -cell [dict get $case cell] \
                    -instance [dict get $case instance] -arc [list [dict get $case related] [dict get $case pin] $edge] \
                    -when [dict get $case when]] [model_options $model]]
                foreach slew $slews {
                    set key [list $name [slew_key $slew]]
                    if {![dict exists $replays $key $edge]} {
                        jadel::fail "no replay of $name at [expr {$slew * 1e9}] ns, output $edge"
                    }
                    set stage [dict replace [jadel::stage::timed $arguments $slew] model $model]
                    if {$model eq "awe" && $slew == [lindex $slews [expr {[llength $slews] / 2}]]} {
                        lappend stages [dict merge $stage [dict create case $name]]
                    }
                    lappend rows {*}[stage_rows $case $slew $edge $model $stage [dict get $replays $key $edge]]
                }
            }
        }
    }

    # OpenSTA
    set sdf {}
    if {"sta" in $against} {
        lappend rows {*}[jadel::check::sta_stages $cases $slews $folder $corner $replays $out]
        set sdf [jadel::check::sdf_stages $cases $stages $folder $out]
    }

    set csv [file join $out stages-$corner.csv]
    write_stage_csv $csv $rows
    set gate [gated $rows]
    set worst [stage_worst $gate]
    set command [dict get $options -command]
    if {$command eq ""} {
        set given [dict get $options -stages]
        set command "bin/jadel check -against \"$against\" -stages [expr {[llength $given] == 1 ? $given : "\"$given\""}] -corner $corner"
    }
    write_stage_report $report $corner $rows $worst [dict create -command $command -csv $csv -date [dict get $options -date]]
    set passed [expr {[dict get $worst ratio] <= 1}]
    set misses [lmap row [lsort -decreasing -command [list apply {{a b} {
        expr {[dict get $a ratio] < [dict get $b ratio] ? -1 : [dict get $a ratio] > [dict get $b ratio] ? 1 : 0}
    }}] $gate] {expr {[dict get $row ratio] > 1 ? [stage_miss $row] : [continue]}}]
    return [dict create passed $passed worst $worst misses $misses csv $csv report $report rows [llength $rows] \
        summary [format "stages: %d rows; awe worst %s, %.2f of its allowance; %s" [llength $rows] \
            [stage_describe $worst] [dict get $worst ratio] [expr {$passed ? "passes" : "fails"}]]]
}

# A miss leads with its pin and figure, so that a fault's expected words name them.
proc jadel::check::stage_miss {row} {
    set when [dict get $row when]
    return [format "%s %s of %s %s %s at %s ns, output %s: %.2f ps against %.2f ps (%+.2f%%, %.2f ps allowed)" \
        [dict get $row node] [dict get $row kind] [dict get $row case] [dict get $row cell] \
        [dict get $row arc][expr {$when eq "" ? "" : " when $when"}] [dict get $row slew_ns] [dict get $row edge] \
        [dict get $row value_ps] [dict get $row spice_ps] [dict get $row error_pct] [dict get $row allowed_ps]]
}

proc jadel::check::stage_describe {row} {
    set when [dict get $row when]
    return [format "%s %s %s at %s ns, output %s, %s %s: %.2f ps against %.2f ps (%+.2f%%, %.2f ps allowed)" \
        [dict get $row case] [dict get $row cell] [dict get $row arc][expr {$when eq "" ? "" : " when $when"}] \
        [dict get $row slew_ns] [dict get $row edge] [dict get $row node] [dict get $row kind] \
        [dict get $row value_ps] [dict get $row spice_ps] [dict get $row error_pct] [dict get $row allowed_ps]]
}

# The driver on a lumped load at one grid point must give its own table back.
proc jadel::check::lumped_checks {cases folder corner} {
    set seen {}
    dict for {name case} $cases {
        set key [list [dict get $case cell] [dict get $case related] [dict get $case pin] [dict get $case when]]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        lassign [liberty_file $folder [dict get $case cell]] place file
        jadel::replay::lumped_check [dict get $case cell] [dict get $case related] [dict get $case pin] $file \
            -when [dict get $case when] -corner $corner
    }
}

# The ngspice replay deck of one stage case at one input slew
proc jadel::check::replay_deck {case slew corner title} {
    return [jadel::replay::deck [dict create corner $corner \
        parasitics [dict get $case parasitics] instances [dict get $case data instances] \
        driven [dict get $case driven] values [dict get $case values] slew $slew \
        driver [dict get $case driver] sinks [dict get $case sinks] sense [dict get $case sense] title $title]]
}

proc jadel::check::replay_stages {cases slews corner pool} {
    set keys {}
    set decks {}
    dict for {name case} $cases {
        foreach slew $slews {
            lappend keys [list $name [slew_key $slew]]
            lappend decks [replay_deck $case $slew $corner "stage $corner $name [format %.4g [expr {$slew * 1e12}]] ps"]
        }
    }
    set replays [dict create]
    foreach key $keys result [jadel::replay::run $decks {*}$pool] {
        lassign $key name slew
        foreach edge {rise fall} {
            dict set replays $key $edge [dict merge [dict get $result $edge] \
                [dict create node [dict get $cases $name driver]]]
        }
    }
    return $replays
}

# OpenSTA

proc jadel::check::stage_libraries {case folder} {
    set files {}
    dict for {instance entry} [dict get $case data instances] {
        set file [lindex [liberty_file $folder [dict get $entry cell]] 1]
        if {$file ni $files} {
            lappend files $file
        }
    }
    return $files
}

# OpenSTA's figures as stage results, a sink's delay being the driver's and its wire's.
proc jadel::check::sta_stages {cases slews folder corner replays out} {
    variable sta_models
    set rows {}
    dict for {name case} $cases {
        set stage [dict get $case stage]
        foreach slew $slews {
            set result [jadel::sta::dcalc [dict create libraries [stage_libraries $case $folder] \
                verilog [jadel::path tests cases $stage.v] spef [dict get $case spef] top $stage \
                driver [dict get $case instance] related [dict get $case related] pin [dict get $case pin] \
                port [dict get $case driven] slew $slew values [dict get $case values] sinks [dict get $case sinks] \
                folder [file join $out sta $name [slew_key $slew]]]]
            foreach model $sta_models calculator {default arnoldi} {
                foreach edge {rise fall} {
                    set driver [dict get $result $calculator driver $edge]
                    set values [dict create delay [dict get $driver delay] transition [dict get $driver slew] sinks {}]
                    dict for {sink entry} [dict get $result $calculator sinks] {
                        set figures [dict get $entry $edge]
                        dict set values sinks $sink [dict create wire [dict get $figures delay] \
                            delay [expr {[dict get $driver delay] + [dict get $figures delay]}] \
                            transition [dict get $figures slew] \
                            flags [expr {[dict get $figures merged] ? {{OpenSTA's slew is the larger over another arc into the pin}} : {}}]]
                    }
                    lappend rows {*}[stage_rows $case $slew $edge $model $values \
                        [dict get $replays [list $name [slew_key $slew]] $edge]]
                }
            }
        }
    }
    return $rows
}

# Each case's awe stages at one slew, both edges, as SDF that OpenSTA must read
# back with every written value and no warning.
proc jadel::check::sdf_stages {cases stages folder out} {
    set files {}
    dict for {name case} $cases {
        set own [lmap stage $stages {expr {[dict get $stage case] eq $name ? $stage : [continue]}}]
        set design [dict get $case stage]
        set file [jadel::sdf::write [file join $out sdf $name.sdf] $design $own]
        set annotated [jadel::sta::read_sdf [stage_libraries $case $folder] [jadel::path tests cases $design.v] \
            $design $file [file join $out sdf $name]]
        set written [dict create]
        foreach stage $own {
            set instance [dict get $stage instance]
            set edge [dict get $stage edge]
            dict set written [list $instance/[dict get $stage related] $instance/[dict get $stage pin]] $edge \
                [dict get $stage delay]
            dict for {sink entry} [dict get $stage sinks] {
                dict set written [list $instance/[dict get $stage pin] [string map {: /} $sink]] $edge [dict get $entry wire]
            }
        }
        dict for {arc edges} $written {
            set found {}
            dict for {key values} $annotated {
                if {[lrange $key 0 1] eq $arc} {
                    lappend found $values
                }
            }
            if {[llength $found] != 1} {
                jadel::fail "SDF of $name: OpenSTA annotates [llength $found] arcs [join $arc { to }], not one"
            }
            dict for {edge value} $edges {
                set held [lindex $found 0]
                if {![dict exists $held $edge] || abs([dict get $held $edge] - $value) > 0.6e-15} {
                    jadel::fail "SDF of $name: OpenSTA holds [expr {[dict exists $held $edge] ? [dict get $held $edge] : "nothing"}] for [join $arc { to }] $edge, written [format %.6e $value] s"
                }
            }
        }
        lappend files $file
    }
    return $files
}

proc jadel::check::write_stage_csv {file rows} {
    variable stage_columns
    set lines [list [csv_line $stage_columns]]
    foreach row [lsort -command [list apply {{a b} {
        string compare [jadel::check::stage_key $a] [jadel::check::stage_key $b]
    }}] $rows] {
        set fields {}
        foreach column $stage_columns {
            set value [dict get $row $column]
            if {$column in {spice_ps value_ps error_ps error_pct allowed_ps ratio}
                    || ($column in {ceff_ff total_ff} && $value ne "")} {
                set value [format %.4f $value]
            }
            lappend fields $value
        }
        lappend lines [csv_line $fields]
    }
    return [jadel::write_file $file [join $lines \n]\n]
}

# Report

proc jadel::check::histogram {values} {
    variable histogram_edges
    set counts [lrepeat [expr {[llength $histogram_edges] + 1}] 0]
    foreach value $values {
        set bin 0
        foreach edge $histogram_edges {
            if {$value > $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc jadel::check::bin_labels {} {
    variable histogram_edges
    set labels [list "up to [lindex $histogram_edges 0]"]
    foreach low [lrange $histogram_edges 0 end-1] high [lrange $histogram_edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "above [lindex $histogram_edges end]"
    return $labels
}

proc jadel::check::write_stage_report {file corner rows worst options} {
    variable stage_models
    variable sta_models
    set date [dict get $options -date]
    if {$date eq ""} {
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    }
    set models [lsort -unique [lmap row $rows {dict get $row model}]]
    set models [concat [lmap model [concat $stage_models $sta_models] {expr {$model in $models ? $model : [continue]}}]]
    set verdict [expr {[dict get $worst ratio] > 1 ? "fails" : "passes"}]
    set totals [dict create]
    set lines [list "# Stage delays, $corner corner" ""]
    lappend lines "Run: `[dict get $options -command]`, on $date. Every value is in `[relative [dict get $options -csv]]`." ""
    lappend lines "Each case in `tests/cases/stages.tcl` is a driver arc on a drawn net, timed at three input slews that lie off every index of the driver's tables and at both output edges. The reference is ngspice on each cell's characterised netlist joined by the net's unreduced SPEF, with the header's driver waveform on the driver input and every side input tied. The awe stage drives the reduced network of the loaded net with the cell's own output current and the output's own capacitance, gated so that a lumped load of the net's capacitance gives the table back. Neighbours of a coupled net are held by their drivers' own output current. OpenSTA reads the same Liberty, netlist and SPEF." ""
    lappend lines "The awe gate $verdict: its worst figure is [stage_describe $worst], [format %.2f [dict get $worst ratio]] times the allowance of 5% or 2 ps. The other models are reported and not gated. awe_pi is awe's driving-point pi model under the current alone, with each sink through its poles and residues, reduced at the 5% and 10 GHz of the stage before the long lines. pi3 and lumped drive their own pi models that way, and dmp is the awe net behind the Thevenin source of Dartu, Menezes and Pileggi." ""

    # Histograms per class
    lappend lines "## Error histograms" ""
    lappend lines "Counts of errors against ngspice in units of each figure's allowance, signed, so that the gate's bound is -1 to 1. Cell rows hold the driver's delay and slew, wire and coupled rows each sink's delay from the driver pin and its slew."
    foreach class {{cell rise} {cell fall} wire coupled} {
        lappend lines "" "### [string totitle $class 0 0]" ""
        lappend lines "| error | [join $models { | }] |" "|---|[string repeat ---| [llength $models]]"
        set columns {}
        foreach model $models {
            set values {}
            foreach row $rows {
                if {[dict get $row model] eq $model && [dict get $row class] eq $class
                        && [dict get $row kind] in [expr {[string match cell* $class] ? {delay slew} : {wire slew}}]} {
                    lappend values [expr {[dict get $row error_ps] / [dict get $row allowed_ps]}]
                }
            }
            lappend columns [histogram $values]
        }
        foreach label [bin_labels] index [lsearch -all [bin_labels] *] {
            lappend lines "| $label | [join [lmap column $columns {lindex $column $index}] { | }] |"
        }
    }

    # Effective capacitance
    lappend lines "" "## Effective capacitance" ""
    lappend lines "awe's Ceff over the net's whole capacitance, receiver pins included, least and greatest over the input slews. Ceff holds the charge delivered to the net by the driver's delay, counted as the driver's load index counts it: the driver's own output capacitance is left out, and a three-state driver's Liberty pin capacitance is in." ""
    lappend lines "| case | total (fF) | rise | fall |" "|---|---|---|---|"
    set shares [dict create]
    foreach row $rows {
        if {[dict get $row model] ne "awe" || [dict get $row kind] ne "delay" || [dict get $row node] ne [dict get $row driver]} {
            continue
        }
        dict lappend shares [list [dict get $row case] [dict get $row edge]] [expr {[dict get $row ceff_ff] / [dict get $row total_ff]}]
        dict set totals [dict get $row case] [dict get $row total_ff]
    }
    foreach name [lsort [dict keys $totals]] {
        set cells {}
        foreach edge {rise fall} {
            if {![dict exists $shares [list $name $edge]]} {
                lappend cells ""
                continue
            }
            set values [dict get $shares [list $name $edge]]
            set least [format %.2f [tcl::mathfunc::min {*}$values]]
            set most [format %.2f [tcl::mathfunc::max {*}$values]]
            if {$least eq $most} {
                lappend cells $least
            } else {
                lappend cells "$least to $most"
            }
        }
        lappend lines [format "| %s | %.2f | %s | %s |" $name [dict get $totals $name] {*}$cells]
    }

    # Worst per model
    lappend lines "" "## Worst figure per model" "" "| model | worst | of allowance |" "|---|---|---|"
    foreach model $models {
        set own [lmap row $rows {expr {[dict get $row model] eq $model && [dict get $row kind] in {delay slew} ? $row : [continue]}}]
        set row [stage_worst $own]
        lappend lines [format "| %s | %s | %.2f |" $model [stage_describe $row] [dict get $row ratio]]
    }

    # Against OpenSTA
    if {[llength [lsearch -all -inline $models sta_*]]} {
        lappend lines "" "## awe and OpenSTA per stage" ""
        lappend lines "Delays in ps from the input threshold at the middle slew, at the driver pin and at the sink with the largest ngspice delay. The last two columns are awe less OpenSTA." ""
        lappend lines "| case | slew (ns) | edge | node | ngspice | awe | OpenSTA default | OpenSTA arnoldi | awe less default | awe less arnoldi |"
        lappend lines "|---|---|---|---|---|---|---|---|---|---|"
        set slews [lsort -real -unique [lmap row $rows {dict get $row slew_ns}]]
        set middle [lindex $slews [expr {[llength $slews] / 2}]]
        set figures [dict create]
        set stages [dict create]
        foreach row $rows {
            if {[dict get $row kind] ne "delay"} {
                continue
            }
            if {[dict get $row slew_ns] != $middle} {
                continue
            }
            set stage [list [dict get $row case] [dict get $row slew_ns] [dict get $row edge]]
            set node [dict get $row node]
            dict set figures [list {*}$stage $node] [dict get $row model] [dict get $row value_ps]
            dict set figures [list {*}$stage $node] spice [dict get $row spice_ps]
            if {[dict get $row model] ne "awe"} {
                continue
            }
            if {$node eq [dict get $row driver]} {
                dict set stages $stage driver $node
            } elseif {![dict exists $stages $stage sink] || [dict get $row spice_ps] > [dict get $stages $stage latest]} {
                dict set stages $stage sink $node
                dict set stages $stage latest [dict get $row spice_ps]
            }
        }
        foreach stage [lsort [dict keys $stages]] {
            foreach role {driver sink} {
                if {![dict exists $stages $stage $role]} {
                    continue
                }
                set node [dict get $stages $stage $role]
                set entry [dict get $figures [list {*}$stage $node]]
                set values {}
                foreach model [list spice awe {*}$sta_models] {
                    lappend values [expr {[dict exists $entry $model] ? [dict get $entry $model] : "NaN"}]
                }
                lassign $values spice own default arnoldi
                lappend lines [format "| %s | %s | %s | %s | %.2f | %.2f | %.2f | %.2f | %+.2f | %+.2f |" \
                    {*}$stage $node $spice $own $default $arnoldi [expr {$own - $default}] [expr {$own - $arnoldi}]]
            }
        }
    }
    return [jadel::write_file $file [join $lines \n]\n]
}
