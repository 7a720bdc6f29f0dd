namespace eval jadel::three_state {
    # A disable ends when the driver's current into the mid-rail source falls to
    # this share of its enabled value.
    variable share 0.1

    # An enabled driver at mid-rail pushes hundreds of microamps. Below this the
    # arc drives nothing, and a share of it would only time leakage.
    variable least_current 1e-6

    # The enable deck's hold switches open over 10 ps, 100 ps before the edge
    variable release 10e-12
    variable lead 0.1e-9
    variable hold_on 1.0
    variable hold_off 1e12

    # Bounds of the table check, in ns
    variable relative 0.05
    variable absolute 0.002
}

# Outputs and states

proc jadel::three_state::floats {logic pin} {
    return [expr {[dict exists $logic three_state $pin] && [dict get $logic three_state $pin] ne ""}]
}

# Every input vector in which the output floats, as a dict of all input values.
proc jadel::three_state::floating_states {logic pin} {
    set inputs [dict get $logic inputs]
    set states {}
    set vector 0
    foreach value [dict get $logic table $pin] {
        if {$value eq "Z"} {
            set state [dict create]
            foreach input $inputs bit [jadel::logic::bits [llength $inputs] $vector] {
                dict set state $input $bit
            }
            lappend states $state
        }
        incr vector
    }
    return $states
}

# Load axis

# The kit's own capacitance of an output pin in pF, a pin attribute beside its tables.
proc jadel::three_state::kit_capacitance {corner cell pin} {
    set value [jadel::kit::pin_attribute $corner $cell $pin capacitance]
    if {![jadel::table::is_number $value] || !($value > 0)} {
        jadel::fail "shipped [jadel::kit::short_name [jadel::kit::cell_name $cell]] pin $pin capacitance is not a positive number: $value"
    }
    return [expr {double($value)}]
}

# External loads of a load index that counts the pin's own capacitance.
proc jadel::three_state::external_loads {index capacitance} {
    jadel::table::check_index $index "load index"
    set loads {}
    foreach value $index {
        set load [expr {$value - $capacitance}]
        if {!($load > 0)} {
            jadel::fail [format "load index value %.7g pF less the pin's %.7g pF leaves no positive external load" \
                $value $capacitance]
        }
        lappend loads $load
    }
    return $loads
}

# Our index: the simulated external loads plus our own pin capacitance, rounded
# to the decimals the Liberty prints so that the table and its file agree.
proc jadel::three_state::written_index {loads capacitance} {
    set index [lmap load $loads {expr {double([jadel::liberty::number [expr {$load + $capacitance}]])}}]
    if {[catch {jadel::table::check_index $index "written load index"} message]} {
        jadel::fail "loads {$loads} plus the pin's [format %.7g $capacitance] pF: [string range $message 7 end]"
    }
    return $index
}

# The simulated loads of an arc in pF: the index itself, or for a three-state
# output the index less the kit's own pin capacitance.
proc jadel::three_state::simulated_loads {corner cell logic arc index} {
    set pin [dict get $arc pin]
    if {![floats $logic $pin]} {
        return $index
    }
    return [external_loads $index [kit_capacitance $corner $cell $pin]]
}

# Off-state capacitance

proc jadel::three_state::state_name {state} {
    return [join [lmap {pin value} $state {string cat $pin $value}] _]
}

proc jadel::three_state::capacitance_decks {corner cell netlist ports logic} {
    set decks {}
    foreach pin [dict get $logic outputs] {
        if {![floats $logic $pin]} {
            continue
        }
        foreach state [floating_states $logic $pin] {
            lappend decks [dict create name capacitance/$corner/$cell/${pin}_[state_name $state] \
                kind off_capacitance pin $pin state $state arguments [dict create \
                -cell $cell -netlist $netlist -ports $ports -corner $corner -pin $pin -side $state]]
        }
    }
    return $decks
}

# The largest over the floating states of the mean of rise and fall, in farads.
proc jadel::three_state::pin_capacitance {measured} {
    if {![llength $measured]} {
        jadel::fail "no off-state capacitance was measured"
    }
    set largest 0.0
    foreach result $measured {
        foreach edge {rise fall} {
            if {![dict exists $result $edge] || ![jadel::table::is_number [dict get $result $edge]]} {
                jadel::fail "off-state capacitance has no $edge value: $result"
            }
        }
        set largest [expr {max($largest, ([dict get $result rise] + [dict get $result fall]) / 2.0)}]
    }
    return $largest
}

# Decks

proc jadel::three_state::options {what defaults arguments} {
    set options [dict merge $defaults $arguments]
    foreach key {-cell -netlist -ports -corner -arc -points -waveform -thresholds} {
        if {![dict exists $options $key]} {
            jadel::fail "three_state::$what needs $key"
        }
    }
    return $options
}

# PWL of one edge of the related pin, from the rail it starts at.
proc jadel::three_state::ramp {waveform slew start vdd rising} {
    set pairs [list 0 [expr {$rising ? 0.0 : $vdd}]]
    lappend pairs {*}[jadel::deck::edge $waveform $slew $start $vdd $rising]
    return [join [lmap value $pairs {jadel::deck::number $value}] " "]
}

proc jadel::three_state::level {levels name edge vdd} {
    return [jadel::deck::number [expr {[dict get $levels ${name}_$edge] / 100.0 * $vdd}]]
}

# One deck for one enable arc and side state, a copy per (slew, load) point in seconds
# and farads. Each output starts at the rail opposite to its new level.
proc jadel::three_state::enable_deck {args} {
    variable release
    variable lead
    variable hold_on
    variable hold_off
    set options [options enable_deck {-settle ""} $args]
    dict with options {}
    set vdd [dict get [jadel::kit::corner ${-corner}] vdd]
    set related [dict get ${-arc} related_pin]
    set pin [dict get ${-arc} pin]
    set in_edge [dict get ${-arc} related_edge]
    set out_edge [dict get ${-arc} edge]

    set longest 0.0
    set shortest Inf
    foreach point ${-points} {
        set length [jadel::deck::ramp_length ${-waveform} [lindex $point 0]]
        set longest [expr {max($longest, $length)}]
        set shortest [expr {min($shortest, $length)}]
    }
    if {${-settle} eq ""} {
        set heaviest [tcl::mathfunc::max {*}[lmap point ${-points} {lindex $point 1}]]
        set -settle [expr {$jadel::deck::settle + $jadel::deck::settle_per_farad * $heaviest}]
    }
    set open $jadel::deck::start
    set opened [expr {$open + $release}]
    set t1 [expr {$opened + $lead}]
    set end [expr {$t1 + $longest + ${-settle}}]

    set text [jadel::deck::template enable]
    lassign [jadel::deck::block $text copy] copy text
    lassign [jadel::deck::block $text measure] measure text
    set copies {}
    set measures {}
    set saves {}
    set mapping [jadel::deck::side_nodes [dict get ${-arc} side]]
    set k 0
    foreach point ${-points} {
        lassign $point slew load
        dict set mapping $related in$k
        dict set mapping $pin out$k
        lappend copies [jadel::deck::fill $copy [dict create K $k \
            RAMP [ramp ${-waveform} $slew $t1 $vdd [expr {$in_edge eq "rise"}]] \
            PORTS [jadel::deck::ports ${-ports} $mapping $k] CELL ${-cell} LOAD [jadel::deck::number $load] \
            RAIL [expr {$out_edge eq "rise" ? "low" : "high"}]]]
        lappend measures [jadel::deck::fill $measure [dict create K $k \
            IN [level ${-thresholds} input_threshold_pct $in_edge $vdd] \
            OUT [level ${-thresholds} output_threshold_pct $out_edge $vdd] \
            SA [jadel::deck::number [jadel::deck::slew_level ${-thresholds} $out_edge first $vdd]] \
            SB [jadel::deck::number [jadel::deck::slew_level ${-thresholds} $out_edge second $vdd]] \
            INEDGE $in_edge OUTEDGE $out_edge T1 [jadel::deck::number $t1] END [jadel::deck::number $end]]]
        lappend saves v(in$k) v(out$k)
        incr k
    }
    set deck [jadel::deck::fill $text [dict create \
        CELL ${-cell} RELATED $related PIN $pin WHEN [when ${-arc}] POINTS [llength ${-points}] \
        HEADER [jadel::spice::header ${-corner}] NETLIST ${-netlist} \
        OPEN [jadel::deck::number $open] OPENED [jadel::deck::number $opened] \
        RON [jadel::deck::number $hold_on] ROFF [jadel::deck::number $hold_off] \
        COPYS [join $copies \n] MEASURES [join $measures \n] SAVES [join $saves " "] \
        STEP [jadel::deck::number $jadel::deck::step] \
        STOP [jadel::deck::number [expr {$end + 5 * $jadel::deck::step}]] \
        TMAX [jadel::deck::number [jadel::deck::internal_step $shortest]]]]
    return [dict create text $deck count [llength ${-points}] edge $out_edge vdd $vdd settle ${-settle}]
}

proc jadel::three_state::when {arc} {
    return [expr {[dict get $arc when] eq "" ? "always" : [dict get $arc when]}]
}

# Delay and transition of each copy in seconds, as for any output edge. A copy
# that did not start within 1% of the opposite rail fails, and one that has not
# settled within 1% of its new rail fails the deck as unsettled.
proc jadel::three_state::enable_results {deck log thresholds} {
    set vdd [dict get $deck vdd]
    set edge [dict get $deck edge]
    set count [dict get $deck count]
    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
    set starts [jadel::spice::values $log [lmap k [range $count] {string cat b_ $k}]]
    foreach k [range $count] {
        set start [dict get $starts b_$k]
        if {abs($start - ($vdd - $rail)) > 0.01 * $vdd} {
            jadel::fail [format "copy %d starts at %.3f V, not at the rail opposite to its %s" $k $start $edge]
        }
    }
    set finals [jadel::spice::values $log [lmap k [range $count] {string cat e_ $k}]]
    set unsettled {}
    foreach k [range $count] {
        set final [dict get $finals e_$k]
        if {abs($final - $rail) > 0.01 * $vdd} {
            lappend unsettled "copy $k $edge at [format %.3f $final] V"
        }
    }
    if {[llength $unsettled]} {
        return -code error -errorcode {JADEL UNSETTLED} \
            "jadel: output not settled: [join [lrange $unsettled 0 3] {; }]"
    }

    set names {}
    foreach k [range $count] {
        lappend names d_$k s_$k
    }
    set values [jadel::spice::values $log $names]
    set derate [dict get $thresholds slew_derate_from_library]
    set results {}
    foreach k [range $count] {
        set transition [expr {[dict get $values s_$k] / $derate}]
        if {$transition <= 0} {
            jadel::fail "copy $k $edge transition is not positive"
        }
        lappend results [dict create cell_$edge [dict get $values d_$k] ${edge}_transition $transition]
    }
    return $results
}

proc jadel::three_state::range {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $k
    }
    return $result
}

# One deck for one disable arc and side state. The output is held at mid-rail by
# an ideal source, so the load cannot matter and the deck holds one copy per
# distinct slew of the points. Its results still come one per point.
proc jadel::three_state::disable_deck {args} {
    variable share
    set options [options disable_deck {} $args]
    dict with options {}
    set vdd [dict get [jadel::kit::corner ${-corner}] vdd]
    set related [dict get ${-arc} related_pin]
    set pin [dict get ${-arc} pin]
    set in_edge [dict get ${-arc} related_edge]
    set out_edge [dict get ${-arc} edge]

    set slews {}
    set copy_of {}
    foreach point ${-points} {
        set slew [lindex $point 0]
        set k [lsearch -exact $slews $slew]
        if {$k < 0} {
            set k [llength $slews]
            lappend slews $slew
        }
        lappend copy_of $k
    }
    set longest 0.0
    set shortest Inf
    foreach slew $slews {
        set length [jadel::deck::ramp_length ${-waveform} $slew]
        set longest [expr {max($longest, $length)}]
        set shortest [expr {min($shortest, $length)}]
    }
    set t1 $jadel::deck::start
    set end [expr {$t1 + $longest + $jadel::deck::settle}]

    set text [jadel::deck::template disable]
    lassign [jadel::deck::block $text copy] copy text
    lassign [jadel::deck::block $text measure] measure text
    set copies {}
    set measures {}
    set saves {}
    set mapping [jadel::deck::side_nodes [dict get ${-arc} side]]
    set k 0
    foreach slew $slews {
        dict set mapping $related in$k
        dict set mapping $pin out$k
        lappend copies [jadel::deck::fill $copy [dict create K $k \
            RAMP [ramp ${-waveform} $slew $t1 $vdd [expr {$in_edge eq "rise"}]] \
            PORTS [jadel::deck::ports ${-ports} $mapping $k] CELL ${-cell}]]
        lappend measures [jadel::deck::fill $measure [dict create K $k \
            IN [level ${-thresholds} input_threshold_pct $in_edge $vdd] INEDGE $in_edge \
            SHARE [jadel::deck::number $share] \
            UPPER [jadel::deck::number [expr {[dict get ${-thresholds} slew_upper_threshold_pct_$out_edge] / 100.0}]] \
            LOWER [jadel::deck::number [expr {[dict get ${-thresholds} slew_lower_threshold_pct_$out_edge] / 100.0}]] \
            T1 [jadel::deck::number $t1]]]
        lappend saves v(in$k) i(vmid$k)
        incr k
    }
    set deck [jadel::deck::fill $text [dict create \
        CELL ${-cell} RELATED $related PIN $pin WHEN [when ${-arc}] POINTS [llength $slews] \
        HEADER [jadel::spice::header ${-corner}] NETLIST ${-netlist} \
        COPYS [join $copies \n] MEASURES [join $measures \n] SAVES [join $saves " "] \
        STEP [jadel::deck::number $jadel::deck::step] \
        STOP [jadel::deck::number [expr {$end + 5 * $jadel::deck::step}]] \
        TMAX [jadel::deck::number [jadel::deck::internal_step $shortest]]]]
    return [dict create text $deck count [llength ${-points}] copies [llength $slews] copy_of $copy_of \
        edge $out_edge vdd $vdd]
}

# Disable delay and the current's fall time per point, in seconds. A disabled
# output has no rail to settle to, so there is no settle rule.
proc jadel::three_state::disable_results {deck log thresholds} {
    variable share
    variable least_current
    set edge [dict get $deck edge]
    set derate [dict get $thresholds slew_derate_from_library]
    set copies {}
    foreach k [range [dict get $deck copies]] {
        set on [dict get [jadel::spice::values $log [list on_$k]] on_$k]
        if {abs($on) < $least_current} {
            jadel::fail [format "copy %d: the enabled driver pushes only %.3g A into the mid-rail source" $k $on]
        }
        if {[catch {jadel::spice::values $log [list d_$k s_$k]} values]} {
            jadel::fail [format "copy %d: the driver's current never fell to %g%% of its enabled %.3g A (%s)" \
                $k [expr {100 * $share}] $on [string range $values 7 end]]
        }
        set transition [expr {[dict get $values s_$k] / $derate}]
        if {$transition <= 0} {
            jadel::fail "copy $k: the driver's current does not fall"
        }
        lappend copies [dict create cell_$edge [dict get $values d_$k] ${edge}_transition $transition]
    }
    return [lmap k [dict get $deck copy_of] {lindex $copies $k}]
}

# Our Liberty

# Pins and timing groups of one cell of a Liberty file that jadel wrote. Tables
# come as {index_1 index_2 values}, scalars as their one value.
proc jadel::three_state::liberty_cell {file cell} {
    set text [jadel::read_file $file]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        jadel::fail "$file has no cell $cell"
    }
    set body [jadel::kit::group_at $text $start]
    set pins [dict create]
    set position 0
    while {[regexp -indices -start $position {\n\s*pin \("([^"]+)"\)} $body match name]} {
        set pin [string range $body {*}$name]
        set group [jadel::kit::group_at $body [lindex $match 0]]
        set position [expr {[lindex $match 0] + [string length $group]}]
        set attributes [dict create groups {}]
        foreach key {direction capacitance three_state} {
            if {[regexp "\\n\\s*$key : \"?(\[^\";\]*)\"?;" $group - value]} {
                dict set attributes $key $value
            }
        }
        set timing_position 0
        while {[regexp -indices -start $timing_position {timing \(\)} $group timing]} {
            set block [jadel::kit::group_at $group [lindex $timing 0]]
            set timing_position [expr {[lindex $timing 0] + [string length $block]}]
            dict lappend attributes groups [liberty_timing $block "$cell pin $pin"]
        }
        dict set pins $pin $attributes
    }
    return $pins
}

proc jadel::three_state::liberty_timing {block what} {
    set timing [dict create when "" tables {} scalars {}]
    foreach key {related_pin timing_type timing_sense when} {
        if {[regexp "\\n\\s*$key : \"(\[^\"\]*)\";" $block - value]} {
            dict set timing $key $value
        }
    }
    foreach key {related_pin timing_type} {
        if {![dict exists $timing $key]} {
            jadel::fail "$what has a timing group without $key"
        }
    }
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set start [string first "$table (" $block]
        if {$start < 0} {
            continue
        }
        set group [jadel::kit::group_at $block $start]
        if {![regexp {values \((.*)\);} $group - values]} {
            jadel::fail "$what $table has no values"
        }
        set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {jadel::kit::split_numbers [string trim $row "\""]}]
        if {[regexp {^\S+ \("scalar"\)} $group]} {
            dict set timing scalars $table [lindex $rows 0 0]
            continue
        }
        if {![regexp {index_1 \("([^"]*)"\)} $group - first] || ![regexp {index_2 \("([^"]*)"\)} $group - second]} {
            jadel::fail "$what $table has no index"
        }
        set first [jadel::kit::split_numbers $first]
        set second [jadel::kit::split_numbers $second]
        jadel::table::check $first $second $rows
        dict set timing tables $table [list $first $second $rows]
    }
    return $timing
}

# Table check

# Worst error over samples of a table value against a fresh ngspice value, in ns.
# A sample misses when its error is over both 5% and 2 ps.
proc jadel::three_state::judge {samples} {
    variable relative
    variable absolute
    if {![llength $samples]} {
        jadel::fail "no table samples to judge"
    }
    set number 0
    set misses 0
    set worst ""
    foreach sample $samples {
        incr number
        if {[catch {dict size $sample}]} {
            jadel::fail "table sample $number is not a dict: [jadel::quote $sample]"
        }
        foreach key {simulated liberty} {
            if {![dict exists $sample $key]} {
                jadel::fail "table sample $number has no $key value"
            }
            if {![jadel::table::is_number [dict get $sample $key]]} {
                jadel::fail "table sample $number $key is not a number: [jadel::quote [dict get $sample $key]]"
            }
        }
        set simulated [dict get $sample simulated]
        set error [expr {abs([dict get $sample liberty] - $simulated)}]
        set allowed [expr {max($relative * abs($simulated), $absolute)}]
        set ratio [expr {$error / $allowed}]
        if {$ratio > 1} {
            incr misses
        }
        if {$worst eq "" || $ratio > [dict get $worst ratio]} {
            set worst [dict merge $sample [dict create error $error allowed $allowed ratio $ratio]]
        }
    }
    return [dict create count $number misses $misses worst $worst]
}

proc jadel::three_state::describe {sample} {
    set text [format "%.3f ps off, %.3f ps allowed" [expr {[dict get $sample error] * 1e3}] \
        [expr {[dict get $sample allowed] * 1e3}]]
    set where {}
    foreach key {cell arc table place slew index} {
        if {[dict exists $sample $key]} {
            lappend where "$key [dict get $sample $key]"
        }
    }
    append text [format " (Liberty %.2f ps, ngspice %.2f ps" [expr {[dict get $sample liberty] * 1e3}] \
        [expr {[dict get $sample simulated] * 1e3}]]
    if {[llength $where]} {
        append text ", [join $where {, }]"
    }
    return "$text)"
}

# The table check of a cell's three-state outputs. Every timing group of such
# an output is simulated afresh at its grid points and at the geometric
# midpoints of both axes, with the external load taken from the written index
# less the written pin capacitance, as OpenSTA counts it. Scalar disable
# transitions are a chosen bound, not a lookup, and are not compared.
proc jadel::three_state::check {args} {
    set options [dict merge [dict create -corner typical -jobs "" -cells {}] $args]
    foreach key {-liberty} {
        if {![dict exists $options $key]} {
            jadel::fail "three_state::check needs $key"
        }
    }
    set corner [dict get $options -corner]
    set file [dict get $options -liberty]
    set pool [list -fresh 1]
    if {[dict get $options -jobs] ne ""} {
        lappend pool -jobs [dict get $options -jobs]
    }
    if {![llength [dict get $options -cells]]} {
        jadel::fail "three_state::check: no cells given"
    }

    set decks {}
    set sampled {}
    foreach cell [lmap cell [dict get $options -cells] {jadel::kit::cell_name $cell}] {
        set pins [liberty_cell $file $cell]
        set netlist [jadel::build_path extract $cell.spice]
        if {![file exists $netlist]} {
            jadel::fail "no extracted netlist $netlist to check $cell against"
        }
        set logic [jadel::logic::truth_table -cell $cell -corner $corner -netlist $netlist]
        set ports [jadel::kit::cdl_ports $cell]
        set outputs [lmap pin [dict get $logic outputs] {expr {[floats $logic $pin] ? $pin : [continue]}}]
        if {![llength $outputs]} {
            jadel::fail "$cell has no three-state output"
        }
        foreach pin $outputs {
            if {![dict exists $pins $pin capacitance]} {
                jadel::fail "$file: $cell pin $pin has no capacitance"
            }
            set own [dict get $pins $pin capacitance]
            foreach arc [dict get $logic arcs] {
                if {[dict get $arc pin] ne $pin} {
                    continue
                }
                set group [find_group [dict get $pins $pin groups] $arc "$file: $cell"]
                lassign [jadel::characterise::arc_tables $arc] tables
                set first [dict get $group tables [lindex $tables 0]]
                lassign $first slews index
                foreach table $tables {
                    if {![dict exists $group tables $table]} {
                        jadel::fail "$file: $cell [jadel::characterise::arc_name $arc] has no $table table"
                    }
                }
                set all_slews [jadel::grid::merge $slews [jadel::grid::midpoints $slews]]
                set all_index [jadel::grid::merge $index [jadel::grid::midpoints $index]]
                set loads [external_loads $all_index $own]
                set row 0
                foreach slew $all_slews {
                    set points [lmap load $loads {list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]}]
                    set name check/$corner/$cell/[jadel::characterise::arc_name $arc]/row$row
                    lappend decks [jadel::characterise::row_deck $name $corner $cell $netlist $ports $arc $points]
                    lappend sampled [dict create name $name cell $cell arc [jadel::characterise::arc_name $arc] \
                        group $group tables $tables slew $slew index $all_index grid_slews $slews grid_index $index]
                    incr row
                }
            }
        }
    }

    set results [dict get [jadel::characterise::run $decks $pool] results]
    set samples {}
    foreach entry $sampled {
        dict with entry {}
        foreach at $index result [dict get $results $name] {
            set place [expr {$slew in $grid_slews && $at in $grid_index ? "grid" : "between"}]
            foreach table $tables {
                lassign [dict get $group tables $table] first second values
                set value [dict get [jadel::table::lookup $first $second $values $slew $at] value]
                lappend samples [dict create cell [jadel::kit::short_name $cell] arc $arc table $table \
                    place $place slew $slew index $at liberty $value simulated [expr {[dict get $result $table] * 1e9}]]
            }
        }
    }
    set verdict [judge $samples]
    set summary "[dict get $verdict count] samples, [dict get $verdict misses] over 5% and 2 ps; worst [describe [dict get $verdict worst]]"
    if {[dict get $verdict misses]} {
        jadel::fail "three-state tables miss ngspice: $summary"
    }
    return $summary
}

# The timing group that holds an arc, by related pin, timing type and when.
proc jadel::three_state::find_group {groups arc what} {
    foreach group $groups {
        if {[dict get $group related_pin] eq [dict get $arc related_pin]
            && [dict get $group timing_type] eq [dict get $arc timing_type]
            && [dict get $group when] eq [dict get $arc when]} {
            return $group
        }
    }
    jadel::fail "$what has no [dict get $arc timing_type] group from [dict get $arc related_pin] to [dict get $arc pin] when '[dict get $arc when]'"
}

# OpenSTA

# FOLDER/top.v: one instance u1 of the cell, every signal pin on a port of its
# name in lower case, the given pin the only output.
proc jadel::three_state::one_cell_netlist {cell pin folder} {
    set ports [lmap port [jadel::kit::cdl_ports $cell] {expr {$port in [jadel::kit::supply_ports] ? [continue] : $port}}]
    jadel::make_folder $folder
    set inputs [lmap port $ports {expr {$port eq $pin ? [continue] : [string tolower $port]}}]
    set connections [join [lmap port $ports {string cat .$port ( [string tolower $port] )}] ", "]
    return [jadel::write_file [file join $folder top.v] [join [list \
        "module top ([join [concat $inputs [string tolower $pin]] {, }]);" \
        "  input [join $inputs {, }];" \
        "  output [string tolower $pin];" \
        "  $cell u1 ($connections);" \
        "endmodule"] \n]\n]
}

# Delay and slew of each output edge of one arc as OpenSTA's report_dcalc gives
# them, in ns, with the input transition and the pin load set as given.
proc jadel::three_state::sta_dcalc {args} {
    foreach key {-liberty -cell -related -pin -slew -load} {
        if {![dict exists $args $key]} {
            jadel::fail "sta_dcalc needs $key"
        }
    }
    dict with args {}
    set sta [jadel::require_tool sta]
    set cell [jadel::kit::cell_name ${-cell}]
    set folder [jadel::build_path dcalc [jadel::kit::short_name $cell]]
    one_cell_netlist $cell ${-pin} $folder
    set script [jadel::write_file [file join $folder dcalc.tcl] [join [list \
        "read_liberty {[file normalize ${-liberty}]}" \
        "read_verilog {[file join $folder top.v]}" \
        "link_design top" \
        "set_input_transition ${-slew} \[get_ports [string tolower ${-related}]\]" \
        "set_load ${-load} \[get_ports [string tolower ${-pin}]\]" \
        "report_dcalc -from \[get_pins u1/${-related}\] -to \[get_pins u1/${-pin}\] -digits 6" \
        exit] \n]\n]
    if {[catch {exec $sta -no_init -no_splash -exit $script 2>@1} output]} {
        jadel::fail "OpenSTA failed: $output"
    }
    if {[regexp -line {^.*(?:Warning|Error).*$} $output problem]} {
        jadel::fail "OpenSTA: $problem"
    }
    set result [dict create]
    set edge ""
    foreach line [split $output \n] {
        if {[regexp {^(\S+) ([\^v]) -> (\S+) (\S+)$} $line - from - to level]} {
            set edge ""
            if {$from eq ${-related} && $to eq ${-pin} && $level in {^ v}} {
                set edge [expr {$level eq "^" ? "rise" : "fall"}]
            }
        } elseif {$edge ne "" && [regexp {^(Delay|Slew) = (\S+)$} $line - name value]} {
            dict set result $edge [string tolower $name] $value
        }
    }
    dict for {edge values} $result {
        if {![dict exists $values delay] || ![dict exists $values slew]} {
            jadel::fail "OpenSTA report_dcalc has no delay or slew for ${-related} to ${-pin} $edge"
        }
    }
    if {![dict size $result]} {
        jadel::fail "OpenSTA reported no arc from ${-related} to ${-pin}: [string range $output 0 400]"
    }
    return $result
}

# Kit comparison at equal external load

# A copy of our Liberty text in which every three-state output's load index
# counts the kit's own pin capacitance in place of ours. Compared with the kit
# at that index, each of our values meets the kit's value at the same external
# load, which is where the two libraries meet in STA. Kit gives the kit's
# capacitance in pF by cell and pin.
proc jadel::three_state::external_load_text {text kit} {
    set lines [split $text \n]

    # Three-state pins and their own capacitance
    set cell ""
    set pin ""
    set depth 0
    set pins [dict create]
    foreach line $lines {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line - cell]} {
            set pin ""
        } elseif {$cell ne "" && [regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line - pin]} {
            set depth 0
        }
        if {$pin ne ""} {
            if {[regexp {^\s*three_state\s*:} $line]} {
                dict set pins $cell $pin three_state 1
            } elseif {$depth == 1 && [regexp {^\s*capacitance\s*:\s*([^;\s]+)\s*;} $line - value]} {
                dict set pins $cell $pin capacitance $value
            }
            incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
            if {$depth <= 0} {
                set pin ""
            }
        }
    }
    set shifts [dict create]
    dict for {cell entries} $pins {
        dict for {name entry} $entries {
            if {![dict exists $entry three_state]} {
                continue
            }
            if {![dict exists $entry capacitance] || ![jadel::table::is_number [dict get $entry capacitance]]} {
                jadel::fail "$cell pin $name is three-state but has no capacitance to take from its index"
            }
            if {![dict exists $kit $cell $name]} {
                jadel::fail "no kit capacitance is given for $cell pin $name"
            }
            dict set shifts $cell $name [expr {[dict get $kit $cell $name] - [dict get $entry capacitance]}]
        }
    }
    if {![dict size $shifts]} {
        jadel::fail "the Liberty text has no three-state output"
    }

    # Shifted load indices
    set result {}
    set cell ""
    set pin ""
    set shifted 0
    foreach line $lines {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line - cell]} {
            set pin ""
        } elseif {$cell ne "" && [regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line - name]} {
            set pin [expr {[dict exists $shifts $cell $name] ? $name : ""}]
            set depth 0
        }
        if {$pin ne ""} {
            if {[regexp {^(\s*index_2\s*\(\s*")([^"]*)("\s*\)\s*;\s*)$} $line - before values after]} {
                set index [lmap value [split $values ,] {string trim $value}]
                set moved [lmap value $index {expr {$value + [dict get $shifts $cell $pin]}}]
                jadel::table::check_index $moved "$cell pin $pin load index at the kit's own capacitance"
                if {!([lindex $moved 0] > 0)} {
                    jadel::fail "$cell pin $pin: the load index at the kit's own capacitance starts at [lindex $moved 0] pF"
                }
                set line "$before[join [lmap value $moved {jadel::liberty::number $value}] {, }]$after"
                incr shifted
            }
            incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
            if {$depth <= 0} {
                set pin ""
            }
        }
        lappend result $line
    }
    if {!$shifted} {
        jadel::fail "no load index of a three-state output was found to shift"
    }
    return [join $result \n]
}

# Every three-state cell of a library folder and its left_out folder, as copies
# at the kit's own capacitance merged into FOLDER/external_load. Returns the
# merged file, or "" when the folder holds no three-state cell.
proc jadel::three_state::external_load_library {folder corner} {
    set out [file join $folder external_load]
    jadel::delete -force $out
    set copies {}
    foreach file [jadel::mapping::per_cell_files $folder $corner] {
        set text [jadel::read_file $file]
        if {![regexp -line {^\s*three_state\s*:} $text]} {
            continue
        }
        set cell [file rootname [file tail $file]]
        set kit [dict create]
        foreach pin [three_state_pins $text] {
            dict set kit $cell $pin [kit_capacitance $corner $cell $pin]
        }
        lappend copies [jadel::write_file [file join $out [file tail $file]] [external_load_text $text $kit]]
    }
    if {![llength $copies]} {
        return ""
    }
    return [jadel::liberty::merge [file join $out jadel_${corner}_external_load.lib] \
        jadel_${corner}_external_load $corner $copies]
}

proc jadel::three_state::three_state_pins {text} {
    set pins {}
    set pin ""
    foreach line [split $text \n] {
        regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} $line - pin
        if {$pin ne "" && [regexp {^\s*three_state\s*:} $line]} {
            lappend pins $pin
        }
    }
    return [lsort -unique $pins]
}

# The same comparison in OpenSTA: one run per library on a one-cell netlist,
# at our table's slews and at each of the kit's external loads, which OpenSTA
# adds to each library's own pin capacitance. Returns the median error in
# percent per timing type and table, over every three-state output's tables
# of timing types combinational and three_state_enable.
proc jadel::three_state::sta_kit_medians {corner cell liberty} {
    set cell [jadel::kit::cell_name $cell]
    set model [dict get [jadel::check::read_liberty $liberty] $cell]
    set pins [lmap pin [dict keys [dict get $model pins]] {
        expr {[dict exists $model pins $pin three_state] ? $pin : [continue]}
    }]
    if {![llength $pins]} {
        jadel::fail "[jadel::kit::short_name $cell] in $liberty has no three-state output"
    }
    set errors [dict create]
    foreach pin $pins {
        set own [dict get $model pins $pin capacitance]
        set slews ""
        set related {}
        foreach group [dict get $model timing] {
            if {[dict get $group pin] ne $pin || [dict get $group timing_type] ni {combinational three_state_enable}} {
                continue
            }
            lappend related [dict get $group related_pin]
            dict for {kind table} [dict get $group tables] {
                set slews [dict get $table index_1]
                set loads [lmap value [dict get $table index_2] {expr {$value - $own}}]
            }
        }
        if {$slews eq ""} {
            jadel::fail "[jadel::kit::short_name $cell] $pin has no table to compare"
        }
        set kit_loads [external_loads [kit_index $corner $cell $pin] [kit_capacitance $corner $cell $pin]]
        foreach load $loads kit_load $kit_loads {
            if {abs($load - $kit_load) > 1e-9} {
                jadel::fail [format "%s %s: our external load %.7g pF is not the kit's %.7g pF" \
                    [jadel::kit::short_name $cell] $pin $load $kit_load]
            }
        }
        set ours [sta_grid $liberty $cell $pin [lsort -unique $related] $slews $kit_loads ours]
        set theirs [sta_grid [jadel::kit::path liberty $corner] $cell $pin [lsort -unique $related] $slews $kit_loads kit]
        dict for {key value} $ours {
            if {![dict exists $theirs $key]} {
                jadel::fail "OpenSTA gives the kit's [jadel::kit::short_name $cell] no value for [join $key { }]"
            }
            set kit_value [dict get $theirs $key]
            if {$kit_value == 0} {
                jadel::fail "OpenSTA gives the kit's [jadel::kit::short_name $cell] zero for [join $key { }]"
            }
            dict lappend errors [lrange $key 0 1] [expr {100.0 * abs($value - $kit_value) / abs($kit_value)}]
        }
    }
    set medians [dict create]
    dict for {key values} $errors {
        dict set medians $key [jadel::report::median $values]
    }
    return $medians
}

# The kit's load index of an output pin, the same in every table of the pin.
proc jadel::three_state::kit_index {corner cell pin} {
    set index ""
    foreach group [jadel::kit::timing_indices $corner $cell] {
        if {[dict get $group pin] ne $pin} {
            continue
        }
        dict for {table axes} [dict get $group tables] {
            if {$index eq ""} {
                set index [lindex $axes 1]
            } elseif {[lindex $axes 1] ne $index} {
                jadel::fail "the kit's [jadel::kit::short_name $cell] $pin tables differ in their load index"
            }
        }
    }
    if {$index eq ""} {
        jadel::fail "the kit's [jadel::kit::short_name $cell] has no table on $pin"
    }
    return $index
}

# Delay and slew of every combinational and enable arc into PIN at each slew and
# external load, keyed by {timing_type table slew load}, in ns.
proc jadel::three_state::sta_grid {liberty cell pin related slews loads name} {
    set sta [jadel::require_tool sta]
    set folder [jadel::build_path dcalc [jadel::kit::short_name $cell]_$name]
    one_cell_netlist $cell $pin $folder
    set lines [list "read_liberty {[file normalize $liberty]}" "read_verilog {[file join $folder top.v]}" "link_design top"]
    foreach load $loads {
        lappend lines "set_load $load \[get_ports [string tolower $pin]\]"
        foreach slew $slews {
            lappend lines "set_input_transition $slew \[all_inputs\]" "puts \"point $slew $load\""
            foreach from $related {
                lappend lines "report_dcalc -from \[get_pins u1/$from\] -to \[get_pins u1/$pin\] -digits 6"
            }
        }
    }
    set script [jadel::write_file [file join $folder grid.tcl] "[join $lines \n]\n"]
    if {[catch {exec $sta -no_init -no_splash -exit $script 2>@1} output]} {
        jadel::fail "OpenSTA failed on $liberty: [string range $output 0 400]"
    }
    jadel::write_file [file join $folder grid.log] $output
    if {[regexp -line {^.*(?:Warning|Error).*$} $output problem]} {
        jadel::fail "OpenSTA: $problem (log in $folder)"
    }
    set result [dict create]
    set point ""
    set type ""
    set edge ""
    foreach line [split $output \n] {
        if {[regexp {^point (\S+) (\S+)$} $line - slew load]} {
            set point [list $slew $load]
        } elseif {[regexp {^Arc type: (.+)$} $line - kind]} {
            set type [dict get {combinational combinational {tristate enable} three_state_enable
                {tristate disable} three_state_disable} [string trim $kind]]
        } elseif {[regexp {^(\S+) ([\^v]) -> (\S+) (\S+)$} $line - from - to level]} {
            set edge [dict get {^ rise v fall Z1 rise Z0 fall 0Z "" 1Z ""} $level]
            if {$to ne $pin || $type eq "three_state_disable"} {
                set edge ""
            }
        } elseif {$edge ne "" && $point ne "" && [regexp {^(Delay|Slew) = (\S+)$} $line - measure value]} {
            set table [expr {$measure eq "Delay" ? "cell_$edge" : "${edge}_transition"}]
            set key [list $type $table {*}$point]
            if {[dict exists $result $key]} {
                jadel::fail "OpenSTA gives two values for [join $key { }] (log in $folder)"
            }
            dict set result $key $value
        }
    }
    set expected [expr {[llength $slews] * [llength $loads]}]
    set counts [dict create]
    dict for {key value} $result {
        dict incr counts [lrange $key 0 1]
    }
    if {![dict size $counts]} {
        jadel::fail "OpenSTA reported no arc into $pin of [jadel::kit::short_name $cell] (log in $folder)"
    }
    dict for {table count} $counts {
        if {$count != $expected} {
            jadel::fail "OpenSTA gives [join $table { }] at $count points, not $expected (log in $folder)"
        }
    }
    return $result
}
