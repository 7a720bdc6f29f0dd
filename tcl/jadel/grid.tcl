namespace eval jadel::grid {
    variable relative 0.025
    variable absolute 0.001
    variable most 4
    variable unseen_lists [dict create]
}

# Midpoints and merging

# Midpoints are rounded to the ten decimals that the Liberty prints, so the grid
# file, the decks and the Liberty index all carry the same value.
proc jadel::grid::midpoints {index} {
    jadel::table::check_index $index index
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {!($low > 0)} {
            jadel::fail "index value $low is not positive, so it has no geometric midpoint"
        }
        lappend result [expr {double([format %.10f [expr {sqrt($low * $high)}]])}]
    }
    return $result
}

proc jadel::grid::merge {index added} {
    jadel::table::check_index $index index
    foreach value $added {
        if {![jadel::table::is_number $value] || !($value > 0)} {
            jadel::fail "added index value is not a positive number: [jadel::quote $value]"
        }
    }
    set result {}
    foreach value [lsort -real [concat $index $added]] {
        if {[llength $result] && $value <= [lindex $result end] * (1 + 1e-9)} {
            continue
        }
        lappend result $value
    }
    return $result
}

# Samples

proc jadel::grid::check_sample {sample number} {
    if {[catch {dict size $sample}]} {
        jadel::fail "grid sample $number is not a dict: [jadel::quote $sample]"
    }
    foreach key {axis midpoint simulated interpolated} {
        if {![dict exists $sample $key]} {
            jadel::fail "grid sample $number has no $key"
        }
    }
    set axis [dict get $sample axis]
    if {$axis ni {slew load}} {
        jadel::fail "grid sample $number has axis '[jadel::quote $axis]'; it must be slew or load"
    }
    foreach key {midpoint simulated interpolated} {
        if {![jadel::table::is_number [dict get $sample $key]]} {
            jadel::fail "grid sample $number $key is not a number: [jadel::quote [dict get $sample $key]]"
        }
    }
    if {!([dict get $sample midpoint] > 0)} {
        jadel::fail "grid sample $number midpoint is not positive: [dict get $sample midpoint]"
    }
}

# A delay may be negative at a slow input ramp, so the allowance scales with its size.
proc jadel::grid::allowance {simulated} {
    variable relative
    variable absolute
    return [expr {max($relative * abs($simulated), $absolute)}]
}

# Decision

proc jadel::grid::decide {samples} {
    variable most
    set number 0
    foreach sample $samples {
        check_sample $sample [incr number]
    }

    set misses 0
    set worst [dict create slew {} load {}]
    foreach sample $samples {
        set axis [dict get $sample axis]
        set midpoint [dict get $sample midpoint]
        set simulated [dict get $sample simulated]
        set interpolated [dict get $sample interpolated]
        set error [expr {abs($simulated - $interpolated)}]
        set allowed [allowance $simulated]
        if {$error <= $allowed} {
            continue
        }
        incr misses
        set ratio [expr {$error / $allowed}]
        set key [expr {double($midpoint)}]
        if {![dict exists $worst $axis $key] || $ratio > [dict get $worst $axis $key]} {
            dict set worst $axis $key $ratio
        }
    }

    set result [dict create]
    foreach axis {slew load} {
        set ranked {}
        dict for {midpoint ratio} [dict get $worst $axis] {
            lappend ranked [list $midpoint $ratio]
        }
        # lsort is stable, so equal ratios keep the lower midpoint first.
        set ranked [lsort -real -index 0 $ranked]
        set ranked [lsort -real -decreasing -index 1 $ranked]
        set added {}
        foreach entry [lrange $ranked 0 [expr {$most - 1}]] {
            lappend added [lindex $entry 0]
        }
        dict set result $axis [lsort -real $added]
    }
    dict set result misses $misses
    return $result
}

# Unseen points

# Each axis gets one unseen value in its first, middle and last interval, halfway
# along. Six significant digits are what a deck prints, so the deck and the lookup
# use the same value.
proc jadel::grid::unseen_axis {index} {
    jadel::table::check_index $index index
    set count [expr {[llength $index] - 1}]
    if {$count < 1} {
        jadel::fail "an index of one value has no interval for unseen points"
    }
    set result {}
    foreach interval [lsort -integer -unique [list 0 [expr {($count - 1) / 2}] [expr {$count - 1}]]] {
        set low [lindex $index $interval]
        set high [lindex $index $interval+1]
        set value [expr {double([format %.6g [expr {($low + $high) / 2.0}]])}]
        if {!($value > $low && $value < $high)} {
            jadel::fail "interval $low to $high is too narrow for an unseen point"
        }
        lappend result $value
    }
    return $result
}

# The load index of a three-state output is the total net capacitance, which holds
# the kit's own pin capacitance, so its decks simulate the index less that capacitance.
proc jadel::grid::external_loads {corner cell pin loads} {
    if {[catch {jadel::kit::pin_attribute $corner $cell $pin three_state} message]} {
        if {[string match "*has no three_state" $message]} {
            return $loads
        }
        jadel::fail [string range $message [string length "jadel: "] end]
    }
    set own [jadel::kit::pin_attribute $corner $cell $pin capacitance]
    return [lmap load $loads {expr {double([format %.10f [expr {$load - $own}]])}}]
}

# Arcs of the shipped cell as {related_pin pin timing_type}, in the kit's order.
proc jadel::grid::kit_arcs {corner cell} {
    set arcs {}
    foreach group [jadel::kit::timing_indices $corner $cell] {
        set key [list [dict get $group related_pin] [dict get $group pin] [dict get $group timing_type]]
        if {[dict exists $group tables cell_rise] && $key ni $arcs} {
            lappend arcs $key
        }
    }
    return $arcs
}

# Every (slew, load) pair of the unseen values of both axes, per kit arc, from the
# kit index and the cell's added values. Loads are the ones the decks simulate.
proc jadel::grid::unseen_for {corner cell} {
    set cell [jadel::kit::cell_name $cell]
    set result [dict create]
    foreach key [kit_arcs $corner $cell] {
        lassign $key related pin type
        set arc [dict create related_pin $related pin $pin timing_type $type]
        lassign [jadel::characterise::grid_for $corner $cell $arc] slews loads
        set points {}
        foreach slew [unseen_axis $slews] {
            foreach load [unseen_axis [external_loads $corner $cell $pin $loads]] {
                lappend points [list $slew $load]
            }
        }
        dict set result $key $points
    }
    if {![dict size $result]} {
        jadel::fail "shipped $cell has no delay table to place unseen points in"
    }
    return $result
}

proc jadel::grid::unseen {cell related pin type points} {
    variable unseen_lists
    if {![llength $points]} {
        jadel::fail "unseen list of $cell $related -> $pin is empty"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            jadel::fail "unseen point of $cell $related -> $pin is not a slew and a load: $point"
        }
        lassign $point slew load
        if {![jadel::table::is_number $slew] || !($slew > 0) || ![jadel::table::is_number $load] || !($load > 0)} {
            jadel::fail "unseen point of $cell $related -> $pin is not two positive numbers: $point"
        }
    }
    dict set unseen_lists [jadel::kit::cell_name $cell] [list $related $pin $type] $points
}

proc jadel::grid::unseen_points {corner cell related pin type} {
    variable unseen_lists
    set cell [jadel::kit::cell_name $cell]
    if {![dict exists $unseen_lists $cell [list $related $pin $type]]} {
        jadel::fail "grids/$corner.tcl has no unseen points for $cell $related -> $pin $type; write them with\
            bin/jadel grid -cells [jadel::kit::short_name $cell] -corner $corner -points unseen"
    }
    return [dict get $unseen_lists $cell [list $related $pin $type]]
}

# Grid file

proc jadel::grid::added {cell axes} {
    variable ::jadel::characterise::grids
    foreach axis {slew load} {
        if {![dict exists $axes $axis]} {
            jadel::fail "grid entry for $cell has no $axis list"
        }
    }
    dict set grids [jadel::kit::cell_name $cell] $axes
}

# Added values per cell and unseen lists per cell and arc, as the grid file holds them.
proc jadel::grid::load {corner} {
    variable unseen_lists
    set unseen_lists [dict create]
    set entries [jadel::characterise::load_grid $corner]
    return [list $entries $unseen_lists]
}

proc jadel::grid::file_text {corner entries unseen} {
    set studied [lmap cell [lsort [dict keys $entries]] {jadel::kit::short_name $cell}]
    set listed [lmap cell [lsort [dict keys $unseen]] {jadel::kit::short_name $cell}]
    set lines [list "# Index values added to the kit grid, and unseen points, per cell at the $corner corner." \
        "# Added values come from `bin/jadel grid -cells {$studied} -corner $corner`, unseen points from" \
        "# `bin/jadel grid -cells {$listed} -corner $corner -points unseen`; rerun them rather than editing this file."]
    foreach cell [lsort -unique [concat [dict keys $entries] [dict keys $unseen]]] {
        if {[dict exists $entries $cell]} {
            set axes [dict get $entries $cell]
            lappend lines [list added $cell [list slew [dict get $axes slew] load [dict get $axes load]]]
        }
        if {[dict exists $unseen $cell]} {
            dict for {key points} [dict get $unseen $cell] {
                lappend lines [list unseen $cell {*}$key $points]
            }
        }
    }
    return [join $lines \n]\n
}

# Unseen lists alone, from the kit index and the added values already in the grid file.
proc jadel::grid::write_unseen {corner cells entries unseen} {
    variable ::jadel::characterise::grids
    set grids $entries
    foreach cell $cells {
        dict set unseen [jadel::kit::cell_name $cell] [unseen_for $corner $cell]
    }
    jadel::write_file [jadel::path grids $corner.tcl] [file_text $corner $entries $unseen]
    return $unseen
}

# Grid study

# Simulates every arc of the cells on the kit grid and at the midpoints of each
# interval, decides the added points per cell, and rewrites grids/CORNER.tcl with
# them and the unseen lists. With -points unseen only the unseen lists are written.
proc jadel::grid::study {args} {
    set options [dict create -corner typical -jobs "" -cells {} -points all]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            jadel::fail "grid: unknown option $key"
        }
        dict set options $key $value
    }
    set corner [dict get $options -corner]
    jadel::kit::corner $corner
    set pool [expr {[dict get $options -jobs] eq "" ? {} : [list -jobs [dict get $options -jobs]]}]
    set cells [lmap cell [dict get $options -cells] {jadel::kit::cell_name $cell}]
    if {![llength $cells]} {
        jadel::fail "grid: no cells given"
    }
    lassign [load $corner] entries unseen
    switch -- [dict get $options -points] {
        all {}
        unseen {
            set unseen [write_unseen $corner $cells $entries $unseen]
            return [join [lmap cell $cells {
                string cat "$cell: " [llength [concat {*}[dict values [dict get $unseen $cell]]]] " unseen points"
            }] \n]
        }
        default {
            jadel::fail "grid: -points must be all or unseen, not '[dict get $options -points]'"
        }
    }

    # One deck per arc and slew row: each grid row also holds the load midpoints,
    # and each slew midpoint has a row of its own on the grid loads. Loads are
    # simulated as the index less a three-state output's kit capacitance, and
    # midpoints are taken and added on the kit's index.
    set decks {}
    foreach cell $cells {
        lassign [jadel::characterise::netlist_and_logic $cell $corner] netlist logic
        set ports [jadel::kit::cdl_ports $cell]
        foreach arc [dict get $logic arcs] {
            lassign [jadel::characterise::grid_for $corner $cell $arc 0] slews index
            set loads [jadel::three_state::simulated_loads $corner $cell $logic $arc $index]
            set middle [jadel::three_state::simulated_loads $corner $cell $logic $arc [midpoints $index]]
            set name grid/$corner/$cell/[jadel::characterise::arc_name $arc]
            set rows {}
            foreach slew $slews {
                lappend rows [list grid $slew [concat $loads $middle] [concat $index [midpoints $index]]]
            }
            foreach slew [midpoints $slews] {
                lappend rows [list slew $slew $loads $index]
            }
            set row 0
            foreach entry $rows {
                lassign $entry kind slew row_loads row_index
                set points [lmap load $row_loads {list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]}]
                set deck [jadel::characterise::row_deck $name/row$row $corner $cell $netlist $ports $arc $points]
                lappend decks [dict merge $deck [dict create cell $cell arc $name tables [lindex [jadel::characterise::arc_tables $arc] 0] \
                    row_kind $kind slew $slew row_loads $row_loads row_index $row_index slews $slews loads $loads]]
                incr row
            }
        }
    }

    set done [jadel::characterise::run $decks $pool]

    # Grid tables per arc, then every midpoint against them
    set grids [dict create]
    set midpoints [dict create]
    foreach deck [dict get $done built] {
        set results [dict get $done results [dict get $deck name]]
        set arc [dict get $deck arc]
        set count [llength [dict get $deck loads]]
        if {[dict get $deck row_kind] eq "grid"} {
            dict set grids $arc [dict get $deck slew] [lrange $results 0 $count-1]
            foreach load [lrange [dict get $deck row_loads] $count end] result [lrange $results $count end] \
                at [lrange [dict get $deck row_index] $count end] {
                dict lappend midpoints $arc [list load $at [dict get $deck slew] $load $result [dict get $deck cell]]
            }
        } else {
            foreach load [dict get $deck row_loads] result $results {
                dict lappend midpoints $arc [list slew [dict get $deck slew] [dict get $deck slew] $load $result [dict get $deck cell]]
            }
        }
        dict set grids $arc axes [list [dict get $deck slews] [dict get $deck loads]]
        dict set grids $arc tables [dict get $deck tables]
    }
    set samples [dict create]
    dict for {arc points} $midpoints {
        lassign [dict get $grids $arc axes] slews loads
        foreach table [dict get $grids $arc tables] {
            set values [lmap slew $slews {lmap result [dict get $grids $arc $slew] {expr {[dict get $result $table] * 1e9}}}]
            foreach point $points {
                lassign $point axis midpoint slew load result cell
                set interpolated [dict get [jadel::table::lookup $slews $loads $values $slew $load] value]
                dict lappend samples $cell [dict create axis $axis midpoint $midpoint \
                    simulated [expr {[dict get $result $table] * 1e9}] interpolated $interpolated \
                    table $table arc $arc]
            }
        }
    }

    set summary {}
    foreach cell $cells {
        set decision [decide [dict get $samples $cell]]
        dict set entries $cell [dict create slew [dict get $decision slew] load [dict get $decision load]]
        lappend summary "$cell: [dict get $decision misses] midpoint misses, slew +{[dict get $decision slew]} load +{[dict get $decision load]}"
    }
    write_unseen $corner $cells $entries $unseen
    return [join $summary \n]
}
