namespace eval jadel::logic {
    # Logic levels and the band around VDD/2 that a floating output stays in, as fractions of VDD
    variable low 0.1
    variable high 0.9
    variable band 0.05
    variable pull 1e6
    # The free copy's shunt to ground keeps a floating output solvable in .op and
    # pulls it to a rail, while it moves a driven output by microvolts.
    variable shunt 1e9
}

# Vectors

# Input values of a vector, first input as the most significant bit.
proc jadel::logic::bits {count vector} {
    set result {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend result [expr {($vector >> $k) & 1}]
    }
    return $result
}

proc jadel::logic::vector_text {inputs vector} {
    set words {}
    foreach input $inputs value [bits [llength $inputs] $vector] {
        lappend words $input=$value
    }
    return [join $words " "]
}

proc jadel::logic::node {output vector copy} {
    return [string tolower $output]_${vector}_$copy
}

proc jadel::logic::probes {inputs outputs} {
    set names {}
    for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
        foreach output $outputs {
            foreach copy {free pull} {
                lappend names v([node $output $vector $copy])
            }
        }
    }
    return $names
}

# Pins

# Signal inputs and outputs from the LEF, in the kit CDL's port order.
proc jadel::logic::pins {cell} {
    set cell [jadel::kit::cell_name $cell]
    set lef [dict get [jadel::kit::lef_cell $cell] pins]
    set ports [jadel::kit::cdl_ports $cell]
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {![dict exists $lef $port]} {
            jadel::fail "$cell port $port is in the kit CDL but not in the LEF"
        }
        set direction [dict get $lef $port direction]
        set use [dict get $lef $port use]
        if {$use ne "signal"} {
            if {$port ni [jadel::kit::supply_ports]} {
                jadel::fail "$cell port $port has USE $use and is not a supply port"
            }
            continue
        }
        switch -- $direction {
            input {lappend inputs $port}
            output {lappend outputs $port}
            default {jadel::fail "$cell signal pin $port has direction '$direction'; only input and output pins are handled"}
        }
    }
    dict for {pin -} $lef {
        if {$pin ni $ports} {
            jadel::fail "$cell pin $pin is in the LEF but not in the kit CDL"
        }
    }
    if {![llength $outputs]} {
        jadel::fail "$cell has no output signal pin"
    }
    return [dict create inputs $inputs outputs $outputs ports $ports]
}

# Ports of the cell's .subckt in a netlist file, which must follow the kit CDL's order.
proc jadel::logic::netlist_ports {netlist cell} {
    set text [jadel::read_file $netlist]
    if {![regexp -nocase -indices "(?:^|\n)\\.subckt\[ \t\]+[string map {. \\.} $cell]\[ \t\r\n\]" $text found]} {
        jadel::fail "netlist $netlist has no .subckt $cell"
    }
    set words {}
    set first 1
    foreach line [split [string range $text [lindex $found 0] end] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$first} {
            set first 0
        } elseif {[string index $line 0] eq "+"} {
            set line [string range $line 1 end]
        } else {
            break
        }
        lappend words {*}[regexp -all -inline {\S+} $line]
    }
    set ports {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] < 0} {
            lappend ports $word
        }
    }
    set expected [jadel::kit::cdl_ports $cell]
    if {$ports ne $expected} {
        jadel::fail "netlist $netlist: $cell ports {$ports} differ from the kit CDL order {$expected}"
    }
    return $ports
}

# Deck

proc jadel::logic::truth_deck {cell netlist inputs outputs corner} {
    variable pull
    variable shunt
    set cell [jadel::kit::cell_name $cell]
    set netlist [file normalize $netlist]
    set ports [netlist_ports $netlist $cell]
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            jadel::fail "$cell has no port $pin"
        }
    }
    if {![llength $outputs]} {
        jadel::fail "$cell truth table needs at least one output"
    }
    set count [llength $inputs]

    set copies {}
    set prints {}
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set levels [dict create]
        foreach input $inputs value [bits $count $vector] {
            dict set levels $input [expr {$value ? "vdd" : "0"}]
        }
        lappend copies "* [vector_text $inputs $vector]"
        foreach copy {free pull} {
            set nodes {}
            foreach port $ports {
                if {$port in {VPWR VPB}} {
                    lappend nodes vdd
                } elseif {$port in {VGND VNB}} {
                    lappend nodes 0
                } elseif {[dict exists $levels $port]} {
                    lappend nodes [dict get $levels $port]
                } elseif {$port in $outputs} {
                    lappend nodes [node $port $vector $copy]
                } else {
                    jadel::fail "$cell port $port is neither a supply, an input nor an output"
                }
            }
            lappend copies "x${vector}_$copy [join $nodes " "] $cell"
            foreach output $outputs {
                set name [node $output $vector $copy]
                if {$copy eq "free"} {
                    lappend copies "r$name $name 0 $shunt"
                } else {
                    lappend copies "r$name $name mid $pull"
                }
            }
        }
        set names {}
        foreach output $outputs {
            lappend names v([node $output $vector free]) v([node $output $vector pull])
        }
        lappend prints "print [join $names " "]"
    }

    return [jadel::deck::fill [jadel::deck::template truth] [dict create CELL $cell VECTORS [expr {1 << $count}] \
        HEADER [string trimright [jadel::spice::header $corner] \n] NETLIST $netlist \
        COPIES [join $copies \n] PRINTS [join $prints \n]]]
}

# Decoding

# One output of one vector from its free and pulled copies: 0, 1, Z, or an error message.
proc jadel::logic::level {free pull vdd} {
    variable low
    variable high
    variable band
    set top [expr {$high * $vdd}]
    set bottom [expr {$low * $vdd}]
    set free_rail [expr {$free > $top ? 1 : ($free < $bottom ? 0 : "")}]
    set pull_rail [expr {$pull > $top ? 1 : ($pull < $bottom ? 0 : "")}]
    set volts [format "free copy %.4g V, pulled copy %.4g V" $free $pull]
    if {$free_rail ne "" && $free_rail eq $pull_rail} {
        return [list $free_rail ""]
    }
    if {$free_rail eq ""} {
        return [list "" "stays between the logic levels without floating ($volts)"]
    }
    if {abs($pull - $vdd / 2.0) <= $band * $vdd} {
        return [list Z ""]
    }
    if {$pull_rail ne ""} {
        return [list "" "copies disagree ($volts)"]
    }
    return [list "" "is neither driven nor floating ($volts)"]
}

proc jadel::logic::decode {inputs outputs values vdd} {
    if {!([string is double -strict $vdd] && $vdd > 0)} {
        jadel::fail "truth table needs a positive VDD, not '$vdd'"
    }
    set table [dict create]
    foreach output $outputs {
        set column {}
        for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
            set pair {}
            foreach copy {free pull} {
                set name v([node $output $vector $copy])
                if {![dict exists $values $name]} {
                    jadel::fail "truth table has no value for $name ($output at [vector_text $inputs $vector])"
                }
                set value [dict get $values $name]
                if {![string is double -strict $value]} {
                    jadel::fail "truth table value $name is not a number: $value"
                }
                lappend pair $value
            }
            lassign [level {*}$pair $vdd] state message
            if {$state eq ""} {
                jadel::fail "truth table: output $output at [vector_text $inputs $vector] $message"
            }
            lappend column $state
        }
        dict set table $output $column
    }
    return $table
}

proc jadel::logic::table_from_log {inputs outputs log vdd} {
    if {[string trim $log] eq ""} {
        jadel::fail "truth table ngspice log is empty"
    }
    set values [jadel::spice::values $log [probes $inputs $outputs]]
    return [decode $inputs $outputs $values $vdd]
}

# Minimisation

proc jadel::logic::check_column {inputs column} {
    set count [expr {1 << [llength $inputs]}]
    if {[llength $column] != $count} {
        jadel::fail "truth table column has [llength $column] values for $count vectors"
    }
    foreach value $column {
        if {$value ni {0 1 Z}} {
            jadel::fail "truth table value '$value' is not 0, 1 or Z"
        }
    }
}

proc jadel::logic::covers {implicant vector} {
    return [string match [string map {- ?} $implicant] $vector]
}

# Prime implicants as strings of 0, 1 and - over the inputs (Quine and McCluskey).
proc jadel::logic::primes {count vectors} {
    set current [lsort -unique [lmap vector $vectors {join [bits $count $vector] ""}]]
    set primes {}
    while {[llength $current]} {
        set merged {}
        set used [dict create]
        set size [llength $current]
        for {set i 0} {$i < $size} {incr i} {
            set a [lindex $current $i]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set b [lindex $current $j]
                set differ {}
                for {set k 0} {$k < $count} {incr k} {
                    if {[string index $a $k] ne [string index $b $k]} {
                        lappend differ $k
                    }
                }
                if {[llength $differ] != 1 || "-" in [list [string index $a $differ] [string index $b $differ]]} {
                    continue
                }
                lappend merged [string replace $a $differ $differ -]
                dict set used $a 1
                dict set used $b 1
            }
        }
        foreach term $current {
            if {![dict exists $used $term]} {
                lappend primes $term
            }
        }
        set current [lsort -unique $merged]
    }
    return $primes
}

# Terms in pin order: first by the pins they use, then true literals before inverted ones.
proc jadel::logic::order {implicants} {
    set keyed {}
    foreach term $implicants {
        set used [string map {0 a 1 a - b} $term]
        set polarity [string map {1 a 0 b - c} $term]
        lappend keyed [list "$used $polarity" $term]
    }
    return [lmap item [lsort -index 0 $keyed] {lindex $item 1}]
}

proc jadel::logic::literals {implicants} {
    set total 0
    foreach term $implicants {
        incr total [string length [string map {- ""} $term]]
    }
    return $total
}

# Fewest terms, then fewest literals, over the candidates that cover every remaining minterm.
proc jadel::logic::branch {remaining candidates chosen bestName} {
    upvar 1 $bestName best
    if {![llength $remaining]} {
        if {$best eq "none"
            || [llength $chosen] < [llength $best]
            || ([llength $chosen] == [llength $best] && [literals $chosen] < [literals $best])} {
            set best $chosen
        }
        return
    }
    if {$best ne "none" && [llength $chosen] >= [llength $best]} {
        return
    }
    set first [lindex $remaining 0]
    foreach prime $candidates {
        if {![covers $prime $first]} {
            continue
        }
        set left {}
        foreach minterm $remaining {
            if {![covers $prime $minterm]} {
                lappend left $minterm
            }
        }
        branch $left $candidates [concat $chosen [list $prime]] best
    }
}

proc jadel::logic::cover {count ones dontcares} {
    if {![llength $ones]} {
        return {}
    }
    set minterms [lmap vector [lsort -integer -unique $ones] {join [bits $count $vector] ""}]
    set useful {}
    foreach prime [order [primes $count [concat $ones $dontcares]]] {
        foreach minterm $minterms {
            if {[covers $prime $minterm]} {
                lappend useful $prime
                break
            }
        }
    }

    # Essential primes
    set chosen {}
    foreach minterm $minterms {
        set covering {}
        foreach prime $useful {
            if {[covers $prime $minterm]} {
                lappend covering $prime
            }
        }
        if {[llength $covering] == 1 && [lindex $covering 0] ni $chosen} {
            lappend chosen [lindex $covering 0]
        }
    }
    set remaining {}
    foreach minterm $minterms {
        set covered 0
        foreach prime $chosen {
            if {[covers $prime $minterm]} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend remaining $minterm
        }
    }

    set candidates {}
    foreach prime $useful {
        if {$prime ni $chosen} {
            lappend candidates $prime
        }
    }
    set best none
    branch $remaining $candidates {} best
    return [order [concat $chosen $best]]
}

proc jadel::logic::sop {inputs implicants} {
    if {![llength $implicants]} {
        return 0
    }
    set terms {}
    foreach term [order $implicants] {
        set literals {}
        foreach input $inputs value [split $term ""] {
            switch -- $value {
                1 {lappend literals $input}
                0 {lappend literals !$input}
            }
        }
        if {![llength $literals]} {
            return 1
        }
        lappend terms ([join $literals &])
    }
    return [join $terms " | "]
}

# Minimised sum of products over the driven vectors; Z vectors are don't-cares.
proc jadel::logic::function {inputs column} {
    check_column $inputs $column
    set ones {}
    set dontcares {}
    set driven 0
    set vector 0
    foreach value $column {
        switch -- $value {
            1 {lappend ones $vector; incr driven}
            0 {incr driven}
            Z {lappend dontcares $vector}
        }
        incr vector
    }
    if {!$driven} {
        jadel::fail "output is Z for every vector"
    }
    return [sop $inputs [cover [llength $inputs] $ones $dontcares]]
}

# The expression that is true where the output floats, empty for an output that never does.
proc jadel::logic::three_state {inputs column} {
    check_column $inputs $column
    set floating {}
    set vector 0
    foreach value $column {
        if {$value eq "Z"} {
            lappend floating $vector
        }
        incr vector
    }
    if {![llength $floating]} {
        return ""
    }
    return [sop $inputs [cover [llength $inputs] $floating {}]]
}

# Liberty function of 0 and 1 values per pin, for checking a derived expression.
proc jadel::logic::evaluate {expression assignment} {
    set code ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $assignment $token]} {
                jadel::fail "expression '$expression' names pin $token, which has no value"
            }
            append code [expr {[dict get $assignment $token] ? 1 : 0}]
            continue
        }
        switch -- $token {
            0 - 1 - ( - ) - ! {append code $token}
            & - * {append code " && "}
            | - + {append code " || "}
            ^ {append code " ^ "}
            default {jadel::fail "cannot read '$token' in expression '$expression'"}
        }
    }
    if {$code eq "" || [catch {expr $code} value]} {
        jadel::fail "cannot evaluate expression '$expression'"
    }
    return [expr {$value ? 1 : 0}]
}

# Arcs

proc jadel::logic::when {side} {
    set literals {}
    dict for {pin value} $side {
        lappend literals [expr {$value ? $pin : "!$pin"}]
    }
    return [join $literals &]
}

proc jadel::logic::sdf_cond {side} {
    set terms {}
    dict for {pin value} $side {
        lappend terms "$pin == 1'b$value"
    }
    return [join $terms " && "]
}

proc jadel::logic::arc {related pin type sense side args} {
    return [dict create related_pin $related pin $pin timing_type $type sense $sense \
        side $side when [when $side] sdf_cond [sdf_cond $side] {*}$args]
}

# One arc per input, output and side state in which the input moves the output.
# Three-state arcs also carry related_edge, the enable pin's edge, and edge, the
# Liberty table edge (enable: the output's new level; disable: 0 to Z is rise).
proc jadel::logic::arcs {inputs outputs table} {
    set count [llength $inputs]
    set result {}
    foreach output $outputs {
        if {![dict exists $table $output]} {
            jadel::fail "truth table has no column for $output"
        }
        set column [dict get $table $output]
        check_column $inputs $column
        foreach input $inputs {
            set k [lsearch -exact $inputs $input]
            set mask [expr {1 << ($count - 1 - $k)}]
            set combinational {}
            set enable {}
            set disable {}
            for {set vector 0} {$vector < (1 << $count)} {incr vector} {
                if {$vector & $mask} {
                    continue
                }
                set y0 [lindex $column $vector]
                set y1 [lindex $column [expr {$vector | $mask}]]
                set side [dict create]
                foreach other $inputs value [bits $count $vector] {
                    if {$other ne $input} {
                        dict set side $other $value
                    }
                }
                if {$y0 ne "Z" && $y1 ne "Z"} {
                    if {$y0 ne $y1} {
                        set sense [expr {$y1 ? "positive_unate" : "negative_unate"}]
                        lappend combinational [arc $input $output combinational $sense $side]
                    }
                    continue
                }
                if {$y0 eq "Z" && $y1 eq "Z"} {
                    continue
                }
                if {$y0 eq "Z"} {
                    set driven $y1
                    set on rise
                    set off fall
                } else {
                    set driven $y0
                    set on fall
                    set off rise
                }
                lappend enable [arc $input $output three_state_enable \
                    [expr {$on eq "rise" ? "positive_unate" : "negative_unate"}] $side \
                    related_edge $on edge [expr {$driven ? "rise" : "fall"}]]
                lappend disable [arc $input $output three_state_disable \
                    [expr {$off eq "rise" ? "positive_unate" : "negative_unate"}] $side \
                    related_edge $off edge [expr {$driven ? "fall" : "rise"}]]
            }
            lappend result {*}$combinational {*}$enable {*}$disable
        }
    }
    return $result
}

# Overall timing_sense of each (related pin, pin) pair over its combinational arcs.
proc jadel::logic::senses {arcs} {
    set result [dict create]
    foreach arc $arcs {
        if {[dict get $arc timing_type] ne "combinational"} {
            continue
        }
        set key [list [dict get $arc related_pin] [dict get $arc pin]]
        set sense [dict get $arc sense]
        if {![dict exists $result $key]} {
            dict set result $key $sense
        } elseif {[dict get $result $key] ne $sense} {
            dict set result $key non_unate
        }
    }
    return $result
}

# Whole flow

proc jadel::logic::truth_table {args} {
    set options [dict create -corner typical]
    foreach {key value} $args {
        if {$key ni {-cell -corner -netlist}} {
            jadel::fail "truth_table: unknown option $key"
        }
        dict set options $key $value
    }
    if {![dict exists $options -cell]} {
        jadel::fail "truth_table needs -cell"
    }
    set cell [jadel::kit::cell_name [dict get $options -cell]]
    set corner [dict get $options -corner]
    if {[dict exists $options -netlist]} {
        set netlist [dict get $options -netlist]
    } else {
        set netlist [jadel::build_path extract $cell.spice]
    }
    set vdd [dict get [jadel::kit::corner $corner] vdd]
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set outputs [dict get $pins outputs]

    set deck [truth_deck $cell $netlist $inputs $outputs $corner]
    set name truth/$cell
    set runs [jadel::spice::run_decks [list [dict create name $name text $deck values [probes $inputs $outputs]]]]
    if {![dict exists $runs $name log]} {
        jadel::fail "no ngspice log for $name"
    }
    set table [table_from_log $inputs $outputs [dict get $runs $name log] $vdd]

    set functions [dict create]
    set states [dict create]
    foreach output $outputs {
        set column [dict get $table $output]
        dict set functions $output [function $inputs $column]
        dict set states $output [three_state $inputs $column]
    }
    set arcs [arcs $inputs $outputs $table]
    return [dict create inputs $inputs outputs $outputs table $table function $functions \
        three_state $states arcs $arcs senses [senses $arcs]]
}
