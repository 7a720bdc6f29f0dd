namespace eval jadel::characterise {
    # Each retry doubles the settle tail of a deck whose outputs did not settle.
    variable settle_retries 2
    variable grids [dict create]
}

# Grids

proc jadel::characterise::load_grid {corner} {
    variable grids
    set grids [dict create]
    set file [jadel::path grids $corner.tcl]
    if {[file exists $file]} {
        namespace eval ::jadel::grid [list source $file]
    }
    return $grids
}

proc jadel::characterise::added_points {cell} {
    variable grids
    set cell [jadel::kit::cell_name $cell]
    if {[dict exists $grids $cell]} {
        return [dict get $grids $cell]
    }
    return {slew {} load {}}
}

# The kit's index values for one arc, with the cell's added points.
proc jadel::characterise::grid_for {corner cell arc {with_added 1}} {
    set groups [jadel::kit::timing_indices $corner $cell]
    set match {}
    foreach group $groups {
        if {[dict get $group pin] eq [dict get $arc pin]
            && [dict get $group related_pin] eq [dict get $arc related_pin]
            && [dict get $group timing_type] eq [dict get $arc timing_type]
            && [dict exists $group tables cell_rise]} {
            lappend match $group
        }
    }
    if {![llength $match]} {
        jadel::fail "shipped $cell has no [dict get $arc timing_type] table from [dict get $arc related_pin] to [dict get $arc pin] to take the index from"
    }
    lassign [dict get [lindex $match 0] tables cell_rise] slews loads
    if {!$with_added} {
        return [list $slews $loads]
    }
    set added [added_points $cell]
    return [list [jadel::grid::merge $slews [dict get $added slew]] [jadel::grid::merge $loads [dict get $added load]]]
}

# Main job

proc jadel::characterise::options {arguments} {
    set options [dict create -corner typical -jobs "" -out "" -cells {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            jadel::fail "characterise: unknown option $key"
        }
        dict set options $key $value
    }
    if {![llength [dict get $options -cells]]} {
        jadel::fail "characterise: no cells given"
    }
    return $options
}

proc jadel::characterise {args} {
    set options [characterise::options $args]
    set corner [dict get $options -corner]
    jadel::kit::corner $corner
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [jadel::build_path lib $corner]
    }
    set jobs [dict get $options -jobs]
    set pool [expr {$jobs eq "" ? {} : [list -jobs $jobs]}]
    set cells [lmap cell [dict get $options -cells] {jadel::kit::cell_name $cell}]
    characterise::load_grid $corner

    # Netlists and logic
    set plans {}
    foreach cell $cells {
        lassign [characterise::netlist_and_logic $cell $corner] netlist logic
        lappend plans [characterise::plan $corner $cell $netlist $logic]
    }

    # Decks
    set decks {}
    foreach plan $plans {
        lappend decks {*}[dict get $plan decks]
    }
    set results [dict get [characterise::run $decks $pool] results]

    # Liberty
    set models [lmap plan $plans {characterise::model $corner $plan $results}]
    return [characterise::write_library $out $corner $models [characterise::left_out $corner]]
}

# Per-cell files of this run, then both merged files from every per-cell file in
# their folder, so that a run on some cells never drops the others.
proc jadel::characterise::write_library {out corner models left} {
    set outside [file join $out left_out]
    foreach model $models {
        set name [dict get $model name]
        jadel::delete [file join $out $name.lib] [file join $outside $name.lib]
    }
    set written {}
    foreach model $models {
        set name [dict get $model name]
        set folder [expr {$name in $left ? $outside : $out}]
        lappend written [jadel::liberty::write [file join $folder $name.lib] \
            jadel_${corner}_[jadel::kit::short_name $name] $corner [list $model]]
    }
    place $out $corner $left

    foreach {folder library} [list $out jadel_$corner $outside jadel_${corner}_left_out] {
        set merged [file join $folder $library.lib]
        jadel::delete $merged
        set sources [cell_files $folder $library.lib]
        if {[llength $sources]} {
            lappend written [jadel::liberty::merge $merged $library $corner $sources]
        }
    }
    return $written
}

proc jadel::characterise::cell_files {folder merged} {
    set files {}
    foreach file [lsort [glob -nocomplain -types f -directory $folder *.lib]] {
        if {[file tail $file] ne $merged} {
            lappend files $file
        }
    }
    return $files
}

# A per-cell file from an earlier run moves when its cell has joined or left the
# pending list since, so that no cell stands in both places.
proc jadel::characterise::place {out corner left} {
    set outside [file join $out left_out]
    set moves {}
    foreach file [cell_files $out jadel_$corner.lib] {
        if {[file rootname [file tail $file]] in $left} {
            lappend moves $file [file join $outside [file tail $file]]
        }
    }
    foreach file [cell_files $outside jadel_${corner}_left_out.lib] {
        if {[file rootname [file tail $file]] ni $left} {
            lappend moves $file [file join $out [file tail $file]]
        }
    }
    foreach {from to} $moves {
        if {[file exists $to]} {
            jadel::fail "[file rootname [file tail $from]] has a Liberty file in both $out and $outside; remove the stale one"
        }
        jadel::make_folder [file dirname $to]
        file rename $from $to
        jadel::note "moved [file tail $from] to [file dirname $to], following the pending list"
    }
}

# Cells whose model misses stand on the pending list as NAME:liberty:CELL/CORNER/present.
# They are characterised all the same, but written apart from the library.
proc jadel::characterise::left_out {corner {file ""}} {
    if {$file eq ""} {
        set file [jadel::path signoff pending]
    }
    if {![file exists $file]} {
        return {}
    }
    set cells {}
    foreach row [jadel::gate::pending_rows $file] {
        if {[regexp "^\[^:\]+:liberty:(\[^/\]+)/$corner/present\$" [dict get $row key] - cell]} {
            lappend cells [jadel::kit::cell_name $cell]
        }
    }
    return $cells
}

# The extracted netlist, extracting the cell first when it has none, and its logic.
proc jadel::characterise::netlist_and_logic {cell corner} {
    set netlist [jadel::build_path extract $cell.spice]
    if {![file exists $netlist]} {
        jadel::extract -cell $cell
    }
    return [list $netlist [jadel::logic::truth_table -cell $cell -corner $corner -netlist $netlist]]
}

# Runs decks, the first row of each arc ahead of the others. The default settle
# tail is sized for a weak driver at the largest load, and most of a deck's run
# time goes into it at the largest internal step. Once an arc's first row has
# run, each of its copies tells the tail that its load needs, and each later
# row of the arc runs as one deck or, where that saves a quarter of the copies'
# run, as a light and a heavy deck with a tail each.
proc jadel::characterise::run {decks pool} {
    set pilots {}
    set groups [dict create]
    foreach deck $decks {
        if {[dict get $deck kind] eq "arc" && ![dict exists $deck arguments -settle]} {
            set group [file dirname [dict get $deck name]]
            if {![dict exists $groups $group]} {
                dict set groups $group [dict get $deck name]
                lappend pilots $deck
            }
        }
    }
    if {[llength $pilots] == [llength $decks] || ![llength $pilots]} {
        return [settled_run $decks $pool]
    }
    set first [settled_run $pilots $pool]
    set needs [dict create]
    foreach deck [dict get $first built] {
        set loads [lmap point [dict get $deck arguments -points] {lindex $point 1}]
        dict set needs [file dirname [dict get $deck name]] \
            [settle_needs [dict get $first results [dict get $deck name]] $loads [dict get $deck settle]]
    }

    # Later rows, split where it pays
    set rest {}
    set parts [dict create]
    set pilot_names [dict values $groups]
    foreach deck $decks {
        set name [dict get $deck name]
        if {$name in $pilot_names} {
            continue
        }
        set group [file dirname $name]
        if {[dict get $deck kind] ne "arc" || ![dict exists $needs $group] || [dict exists $deck arguments -settle]} {
            lappend rest $deck
            continue
        }
        set points [dict get $deck arguments -points]
        set tails [lmap point $points {tail_for_load [dict get $needs $group] [lindex $point 1]}]
        set split [split_points $tails]
        dict set parts $name {}
        foreach part {light heavy} indices $split {
            if {![llength $indices]} {
                continue
            }
            set copy $deck
            set part_name [expr {[llength [lindex $split 1]] ? "$name/$part" : $name}]
            dict set copy name $part_name
            dict set copy arguments -points [lmap index $indices {lindex $points $index}]
            dict set copy arguments -settle [tcl::mathfunc::max {*}[lmap index $indices {lindex $tails $index}]]
            dict lappend parts $name [list $part_name $indices]
            lappend rest $copy
        }
    }
    set second [settled_run $rest $pool]

    # Parts back into their rows
    set results [dict merge [dict get $first results] [dict get $second results]]
    set by_name [dict create]
    foreach deck [concat [dict get $first built] [dict get $second built]] {
        dict set by_name [dict get $deck name] $deck
    }
    set built {}
    foreach deck $decks {
        set name [dict get $deck name]
        if {![dict exists $parts $name] || [llength [dict get $parts $name]] == 1} {
            lappend built [dict get $by_name $name]
            continue
        }
        set row [lrepeat [llength [dict get $deck arguments -points]] {}]
        foreach part [dict get $parts $name] {
            lassign $part part_name indices
            foreach index $indices result [dict get $results $part_name] {
                lset row $index $result
            }
            dict unset results $part_name
        }
        dict set results $name $row
        lappend built $deck
    }
    return [dict create built $built results $results]
}

# Settle tail each copy of a first row needs, as pairs of load and tail: 1.25
# times its slower delay plus two of its slower transitions (a 1% settle from
# the 50% point of an RC edge takes 1.8 of its 10-90% transitions), at least
# 1 ns and at most the tail the row ran with.
proc jadel::characterise::settle_needs {results loads tail} {
    set needs {}
    foreach result $results load $loads {
        set delay 0.0
        set transition 0.0
        foreach table {cell_rise cell_fall} {
            if {[dict exists $result $table]} {
                set delay [expr {max($delay, [dict get $result $table])}]
            }
        }
        foreach table {rise_transition fall_transition} {
            if {[dict exists $result $table]} {
                set transition [expr {max($transition, [dict get $result $table])}]
            }
        }
        if {$delay + $transition <= 0 || $load eq ""} {
            jadel::fail "settle tail from a first row without delays or transitions"
        }
        lappend needs [list $load [format %.4g [expr {min($tail, max(1e-9, 1.25 * ($delay + 2.0 * $transition)))}]]]
    }
    return [lsort -real -index 0 $needs]
}

# The tail of the lightest first-row load at or above load, or a lighter one's
# if that is longer, and the longest tail for a load above them all.
proc jadel::characterise::tail_for_load {needs load} {
    foreach need $needs {
        if {[lindex $need 0] >= $load * (1 - 1e-9)} {
            return [lindex [lsort -real -index 1 [lrange $needs 0 [lsearch -exact $needs $need]]] end 1]
        }
    }
    return [lindex [lsort -real -index 1 $needs] end 1]
}

# Indices of a row's copies in a light and a heavy group, by their tails. The
# split is the one that makes copies times tails least, and none is made unless
# it saves a quarter.
proc jadel::characterise::split_points {tails} {
    set order [lsort -real -indices $tails]
    set count [llength $order]
    set whole [expr {$count * [tcl::mathfunc::max {*}$tails]}]
    set best $whole
    set cut $count
    for {set k 1} {$k < $count} {incr k} {
        set light [lindex $tails [lindex $order $k-1]]
        set heavy [lindex $tails [lindex $order end]]
        set cost [expr {$k * $light + ($count - $k) * $heavy}]
        if {$cost < $best} {
            set best $cost
            set cut $k
        }
    }
    if {$best > 0.75 * $whole} {
        set cut $count
    }
    return [list [lsort -integer [lrange $order 0 $cut-1]] [lsort -integer [lrange $order $cut end]]]
}

# Builds and runs decks, doubling the settle tail of a deck whose outputs did not settle.
proc jadel::characterise::settled_run {decks pool} {
    variable settle_retries
    set tails [dict create]
    set attempt 0
    while 1 {
        set current {}
        foreach deck $decks {
            set name [dict get $deck name]
            if {[dict exists $tails $name]} {
                dict set deck arguments -settle [dict get $tails $name]
            }
            lappend current $deck
        }
        set built [build_decks $current]
        set runs [jadel::spice::run_decks [lmap deck $built {
            dict create name [dict get $deck name] text [dict get $deck text] values [log_values $deck]
        }] {*}$pool]
        set unsettled {}
        set results [dict create]
        foreach deck $built {
            set name [dict get $deck name]
            set log [dict get $runs $name log]
            if {[catch {results $deck $log} result options]} {
                if {[dict get $options -errorcode] eq {JADEL UNSETTLED}} {
                    lappend unsettled $name
                    dict set tails $name [expr {2.0 * [dict get $deck settle]}]
                    continue
                }
                return -options $options "$result (deck $name, log in [dict get $runs $name folder])"
            }
            dict set results $name $result
        }
        if {![llength $unsettled]} {
            return [dict create built $built results $results]
        }
        if {[incr attempt] > $settle_retries} {
            jadel::fail "outputs still not settled after $settle_retries longer runs: [join $unsettled {, }]"
        }
        jadel::note "rerunning [llength $unsettled] deck(s) with a longer settle tail: [join $unsettled {, }]"
    }
}

# Values that a deck's log must hold, cached or fresh, before its results are
# read. Delays and transitions are left out, because an unsettled copy fails its
# measures and its deck then runs again with a longer tail.
proc jadel::characterise::log_values {deck} {
    set names {}
    switch -- [dict get $deck kind] {
        arc {
            for {set k 0} {$k < [dict get $deck count]} {incr k} {
                lappend names e1_$k e2_$k
            }
        }
        enable {
            for {set k 0} {$k < [dict get $deck count]} {incr k} {
                lappend names b_$k e_$k
            }
        }
        disable {
            for {set k 0} {$k < [dict get $deck copies]} {incr k} {
                lappend names on_$k
            }
        }
        capacitance - off_capacitance {
            set names {q1 q2 e1 e2}
        }
        receiver {
            set names [jadel::deck::receiver_names [dict get $deck count]]
        }
        default {
            jadel::fail "no log values for a [dict get $deck kind] deck"
        }
    }
    return $names
}

# Plan of one cell: every arc deck, every input capacitance and receiver deck,
# and the capacitance of each three-state output with its driver off.
proc jadel::characterise::plan {corner cell netlist logic} {
    set ports [jadel::kit::cdl_ports $cell]
    set header [jadel::kit::header_text $corner]
    set decks {}
    set arcs {}
    set pin_slews [dict create]
    foreach arc [dict get $logic arcs] {
        lassign [grid_for $corner $cell $arc] slews index
        if {![dict exists $pin_slews [dict get $arc related_pin]]} {
            dict set pin_slews [dict get $arc related_pin] $slews
        }
        set loads [jadel::three_state::simulated_loads $corner $cell $logic $arc $index]
        set row 0
        foreach slew $slews {
            set points [lmap load $loads {list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]}]
            set deck [row_deck arc/$corner/$cell/[arc_name $arc]/slew$row $corner $cell $netlist $ports $arc $points]
            lappend decks [dict merge $deck [dict create slews $slews loads $loads row $row]]
            incr row
        }
        lappend arcs $arc
    }
    foreach pin [dict get $logic inputs] {
        set side [dict create]
        foreach other [dict get $logic inputs] {
            if {$other ne $pin} {
                dict set side $other 0
            }
        }
        foreach arc $arcs {
            if {[dict get $arc related_pin] eq $pin} {
                set side [dict get $arc side]
                break
            }
        }
        lappend decks [dict create name capacitance/$corner/$cell/$pin kind capacitance pin $pin arguments [dict create \
            -cell $cell -netlist $netlist -ports $ports -corner $corner -pin $pin -side $side]]

        # Receiver tables over the slew index of the pin's first arc
        if {![dict exists $pin_slews $pin]} {
            jadel::fail "$cell $pin starts no arc to take a slew index for its receiver tables from"
        }
        set slews [dict get $pin_slews $pin]
        lappend decks [dict create name receiver/$corner/$cell/$pin kind receiver pin $pin slews $slews \
            arguments [dict create -cell $cell -netlist $netlist -ports $ports -corner $corner -pin $pin -side $side \
                -slews [lmap slew $slews {expr {$slew * 1e-9}}]]]
    }
    lappend decks {*}[jadel::three_state::capacitance_decks $corner $cell $netlist $ports $logic]
    return [dict create cell $cell corner $corner logic $logic decks $decks]
}

# One deck of an arc over (slew, load) points in seconds and farads, of the kind its timing type needs.
proc jadel::characterise::row_deck {name corner cell netlist ports arc points} {
    set kinds {combinational arc three_state_enable enable three_state_disable disable}
    set type [dict get $arc timing_type]
    if {![dict exists $kinds $type]} {
        jadel::fail "$cell: $type arcs are not characterised yet"
    }
    return [dict create name $name kind [dict get $kinds $type] arc $arc arguments [dict create \
        -cell $cell -netlist $netlist -ports $ports -corner $corner -arc $arc -points $points]]
}

# Tables each arc fills over its grid, and those written as one scalar. A
# three-state arc drives one edge. A disabled output has no edge of its own, and
# STA takes the disable transition as Z's slew beside the driven ones, so we
# write the driver's turn-off time at its fastest, the least over the grid.
proc jadel::characterise::arc_tables {arc} {
    switch -- [dict get $arc timing_type] {
        combinational {
            return {{cell_rise cell_fall rise_transition fall_transition} {}}
        }
        three_state_enable {
            set edge [dict get $arc edge]
            return [list [list cell_$edge ${edge}_transition] {}]
        }
        three_state_disable {
            set edge [dict get $arc edge]
            return [list [list cell_$edge] [list ${edge}_transition]]
        }
    }
    jadel::fail "no tables for [dict get $arc timing_type] arcs"
}

proc jadel::characterise::arc_name {arc} {
    set state [join [lmap {pin value} [dict get $arc side] {string cat $pin $value}] _]
    set name [dict get $arc related_pin]_[dict get $arc pin]
    if {$state ne ""} {
        append name _$state
    }
    switch -- [dict get $arc timing_type] {
        three_state_enable {append name _enable}
        three_state_disable {append name _disable}
    }
    return $name
}

proc jadel::characterise::waveform {corner} {
    set header [jadel::kit::header_text $corner]
    set waveform [jadel::kit::driver_waveform $header]
    set unit [dict get [jadel::kit::header_parts $header] time_unit]
    if {![regexp {^([0-9.]+)(ns|ps)$} $unit - scale suffix]} {
        jadel::fail "Liberty time_unit '$unit' is not one jadel reads"
    }
    dict set waveform time_unit [expr {$scale * ($suffix eq "ns" ? 1e-9 : 1e-12)}]
    return $waveform
}

proc jadel::characterise::build_decks {decks} {
    set built {}
    foreach deck $decks {
        set arguments [dict get $deck arguments]
        set corner [dict get $arguments -corner]
        dict set arguments -waveform [waveform $corner]
        switch -- [dict get $deck kind] {
            arc {
                dict set arguments -thresholds [jadel::kit::thresholds [jadel::kit::header_text $corner]]
                set made [jadel::deck::arc {*}$arguments]
            }
            enable - disable {
                dict set arguments -thresholds [jadel::kit::thresholds [jadel::kit::header_text $corner]]
                set made [jadel::three_state::[dict get $deck kind]_deck {*}$arguments]
            }
            capacitance - off_capacitance {
                set made [jadel::deck::capacitance {*}$arguments]
            }
            receiver {
                dict set arguments -thresholds [jadel::kit::thresholds [jadel::kit::header_text $corner]]
                set made [jadel::deck::receiver {*}$arguments]
            }
        }
        lappend built [dict merge $deck $made]
    }
    return $built
}

proc jadel::characterise::results {deck log} {
    set kind [dict get $deck kind]
    switch -- $kind {
        arc - enable - disable {
            set corner [dict get $deck arguments -corner]
            set thresholds [jadel::kit::thresholds [jadel::kit::header_text $corner]]
            if {$kind eq "arc"} {
                return [jadel::deck::arc_results $deck $log $thresholds]
            }
            return [jadel::three_state::${kind}_results $deck $log $thresholds]
        }
        capacitance - off_capacitance {
            return [jadel::deck::capacitance_results $deck $log]
        }
        receiver {
            return [jadel::deck::receiver_results $deck $log]
        }
    }
}

# The four receiver tables of a pin in pF over its slews in ns, from the rows of
# its receiver deck.
proc jadel::characterise::receiver_tables {slews rows} {
    if {[llength $rows] != [llength $slews]} {
        jadel::fail "receiver deck gave [llength $rows] rows for [llength $slews] slews"
    }
    set tables [dict create]
    foreach table $jadel::liberty::receiver_tables {
        dict set tables $table [dict create index_1 $slews values [lmap row $rows {expr {[dict get $row $table] * 1e12}}]]
    }
    return $tables
}

# Cell model for the Liberty writer, in ns and pF.
proc jadel::characterise::model {corner plan results} {
    set cell [dict get $plan cell]
    set logic [dict get $plan logic]
    set lef [jadel::kit::lef_cell $cell]
    set pg_pins [dict create]
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        if {[dict exists $lef pins $pin]} {
            dict set pg_pins $pin [dict create pg_type $type voltage_name $pin]
        }
    }
    set pins [dict create]
    set timing {}
    set rows [dict create]
    set arcs {}
    set off [dict create]
    set receivers [dict create]
    foreach deck [dict get $plan decks] {
        set result [dict get $results [dict get $deck name]]
        switch -- [dict get $deck kind] {
            off_capacitance {
                dict lappend off [dict get $deck pin] $result
            }
            receiver {
                dict set receivers [dict get $deck pin] [receiver_tables [dict get $deck slews] $result]
            }
            capacitance {
                set rise [expr {[dict get $result rise] * 1e12}]
                set fall [expr {[dict get $result fall] * 1e12}]
                dict set pins [dict get $deck pin] [dict create direction input \
                    capacitance [expr {($rise + $fall) / 2.0}] rise_capacitance $rise fall_capacitance $fall]
            }
            arc - enable - disable {
                set key [arc_name [dict get $deck arc]]
                if {![dict exists $rows $key]} {
                    lappend arcs $key [dict get $deck arc] [dict get $deck slews] [dict get $deck loads]
                }
                dict set rows $key [dict get $deck row] $result
            }
        }
    }
    dict for {pin tables} $receivers {
        if {![dict exists $pins $pin]} {
            jadel::fail "$cell $pin has receiver tables but no capacitance"
        }
        dict set pins $pin receiver_capacitance $tables
    }
    set own [dict create]
    dict for {pin measured} $off {
        dict set own $pin [expr {[jadel::three_state::pin_capacitance $measured] * 1e12}]
    }
    foreach {key arc slews loads} $arcs {
        set index $loads
        if {[jadel::three_state::floats $logic [dict get $arc pin]]} {
            if {![dict exists $own [dict get $arc pin]]} {
                jadel::fail "$cell [dict get $arc pin] has no off-state capacitance for its load index"
            }
            set index [jadel::three_state::written_index $loads [dict get $own [dict get $arc pin]]]
        }
        set group [dict create pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
            timing_sense [dict get $arc sense] timing_type [dict get $arc timing_type] \
            when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] index_1 $slews index_2 $index]
        lassign [arc_tables $arc] tables scalars
        foreach table [concat $tables $scalars] {
            set values {}
            for {set row 0} {$row < [llength $slews]} {incr row} {
                if {![dict exists $rows $key $row]} {
                    jadel::fail "$cell $key has no results for slew row $row"
                }
                lappend values [lmap point [dict get $rows $key $row] {expr {[dict get $point $table] * 1e9}}]
            }
            if {$table in $scalars} {
                set values [list [list [tcl::mathfunc::min {*}[concat {*}$values]]]]
            }
            dict set group $table $values
        }
        lappend timing $group
    }
    foreach pin [dict get $logic outputs] {
        set loads {}
        foreach group $timing {
            if {[dict get $group pin] eq $pin} {
                lappend loads {*}[dict get $group index_2]
            }
        }
        set entry [dict create direction output function [dict get $logic function $pin]]
        if {[dict exists $logic three_state $pin] && [dict get $logic three_state $pin] ne ""} {
            dict set entry three_state [dict get $logic three_state $pin]
        }
        if {[dict exists $own $pin]} {
            dict set entry capacitance [dict get $own $pin]
        }
        if {[llength $loads]} {
            dict set entry max_capacitance [tcl::mathfunc::max {*}$loads]
        }
        dict set pins $pin $entry
    }
    set ordered [dict create]
    foreach port [jadel::kit::cdl_ports $cell] {
        if {[dict exists $pins $port]} {
            dict set ordered $port [dict get $pins $port]
        }
    }
    return [dict create name $cell area [jadel::kit::area $cell] pg_pins $pg_pins pins $ordered timing $timing]
}
