namespace eval jadel::spef {}

# Writer

# The date field stays fixed because committed SPEF files are compared with fresh ones line by line.
proc jadel::spef::write {parasitics file {comments {}}} {
    set design [dict get $parasitics design]
    set nets [dict get $parasitics nets]

    # Name map
    set map [dict create]
    set index 0
    foreach net [dict keys $nets] {
        dict set map $net *[incr index]
    }
    foreach net [dict keys $nets] {
        foreach pin [dict get $nets $net pins] {
            set node [dict get $pin node]
            if {[string first : $node] < 0} {
                continue
            }
            set instance [lindex [split $node :] 0]
            if {![dict exists $map $instance]} {
                dict set map $instance *[incr index]
            }
        }
    }

    set lines {}
    foreach comment $comments {
        lappend lines "// $comment"
    }
    lappend lines {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" {*DATE "undated"} \
        {*VENDOR "jadel"} {*PROGRAM "jadel::spef::write"} "*VERSION \"$jadel::version\"" \
        {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} {} *NAME_MAP
    dict for {name code} $map {
        lappend lines "$code $name"
    }

    # Ports
    set ports {}
    foreach net [dict keys $nets] {
        foreach pin [dict get $nets $net pins] {
            if {[string first : [dict get $pin node]] < 0} {
                lappend ports "[dict get $pin node] [jadel::spef::port_direction [dict get $pin direction]]"
            }
        }
    }
    if {[llength $ports]} {
        lappend lines {} *PORTS {*}$ports
    }

    # Nets
    foreach net [dict keys $nets] {
        set entry [dict get $nets $net]
        set total 0.0
        foreach cap [dict get $entry caps] {
            set total [expr {$total + [lindex $cap 1]}]
        }
        foreach coupling [jadel::spef::optional $entry couplings] {
            set total [expr {$total + [lindex $coupling 2]}]
        }
        lappend lines {} "*D_NET [dict get $map $net] [jadel::spef::number $total]" *CONN
        foreach pin [dict get $entry pins] {
            set node [dict get $pin node]
            set direction [jadel::spef::port_direction [dict get $pin direction]]
            if {[string first : $node] < 0} {
                set line "*P $node $direction"
            } else {
                set line "*I [jadel::spef::mapped $map $node] $direction"
            }
            if {[dict exists $pin x]} {
                append line " *C [jadel::spef::coordinate [dict get $pin x]] [jadel::spef::coordinate [dict get $pin y]]"
            }
            if {[dict exists $pin cell]} {
                append line " *D [dict get $pin cell]"
            }
            lappend lines $line
        }
        dict for {node place} [jadel::spef::optional $entry nodes] {
            set line "*N [jadel::spef::mapped $map $node]"
            if {[dict exists $place x]} {
                append line " *C [jadel::spef::coordinate [dict get $place x]] [jadel::spef::coordinate [dict get $place y]]"
            }
            lappend lines $line
        }
        lappend lines *CAP
        set count 0
        foreach cap [dict get $entry caps] {
            lassign $cap node value
            lappend lines "[incr count] [jadel::spef::mapped $map $node] [jadel::spef::number $value]"
        }
        foreach coupling [jadel::spef::optional $entry couplings] {
            lassign $coupling node other value
            lappend lines "[incr count] [jadel::spef::mapped $map $node] [jadel::spef::mapped $map $other] [jadel::spef::number $value]"
        }
        set resistors [dict get $entry resistors]
        if {[llength $resistors]} {
            lappend lines *RES
            set count 0
            foreach resistor $resistors {
                lassign $resistor first second value
                lappend lines "[incr count] [jadel::spef::mapped $map $first] [jadel::spef::mapped $map $second] [jadel::spef::number $value]"
            }
        }
        lappend lines *END
    }
    jadel::write_file $file [join $lines \n]\n
    return $file
}

proc jadel::spef::optional {entry key} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return {}
}

proc jadel::spef::port_direction {direction} {
    switch -- $direction {
        I - input {return I}
        O - output {return O}
        B - inout {return B}
    }
    jadel::fail "SPEF: unknown pin direction '$direction'"
}

proc jadel::spef::mapped {map node} {
    set parts [split $node :]
    if {[llength $parts] == 1} {
        return $node
    }
    set head [lindex $parts 0]
    if {![dict exists $map $head]} {
        jadel::fail "SPEF: node $node names neither a net nor an instance of the file"
    }
    return [dict get $map $head]:[join [lrange $parts 1 end] :]
}

proc jadel::spef::number {value} {
    if {![string is double -strict $value]} {
        jadel::fail "SPEF: '$value' is not a number"
    }
    if {$value < 0} {
        jadel::fail "SPEF: negative value $value"
    }
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.9f $value]
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Coordinates in um to the nanometre, negative ones included.
proc jadel::spef::coordinate {value} {
    if {![string is double -strict $value]} {
        jadel::fail "SPEF: coordinate '$value' is not a number"
    }
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [expr {$text eq "-0" ? "0" : $text}]
}
