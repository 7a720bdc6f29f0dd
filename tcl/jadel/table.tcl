namespace eval jadel::table {}

# Numbers, indices and values

proc jadel::table::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc jadel::table::check_index {index name} {
    if {![llength $index]} {
        jadel::fail "$name is empty"
    }
    set previous ""
    foreach value $index {
        if {![is_number $value]} {
            jadel::fail "$name holds a value that is not a number: [jadel::quote $value]"
        }
        if {$previous ne "" && !($value > $previous)} {
            jadel::fail "$name is not strictly increasing at $value"
        }
        set previous $value
    }
    return $index
}

proc jadel::table::check_values {index_1 index_2 values} {
    set rows [llength $index_1]
    set columns [llength $index_2]
    if {[llength $values] != $rows} {
        jadel::fail "table has [llength $values] rows for $rows index_1 values"
    }
    set number 0
    foreach row $values {
        incr number
        if {[llength $row] != $columns} {
            jadel::fail "table row $number has [llength $row] values for $columns index_2 values"
        }
        foreach value $row {
            if {![is_number $value]} {
                jadel::fail "table row $number holds a value that is not a number: [jadel::quote $value]"
            }
        }
    }
    return $values
}

proc jadel::table::check {index_1 index_2 values} {
    check_index $index_1 index_1
    check_index $index_2 index_2
    check_values $index_1 $index_2 $values
    return
}

# Interval along one axis

# Returns the interval's first position in the index and the fraction along it.
# Beyond either end the end interval is used and the fraction leaves 0..1.
proc jadel::table::position {index x} {
    set count [llength $index]
    set first 0
    while {$first < $count - 2 && $x > [lindex $index $first+1]} {
        incr first
    }
    set low [lindex $index $first]
    set high [lindex $index $first+1]
    return [list $first [expr {($x - $low) / double($high - $low)}]]
}

# Lookup

# An axis with one value does not depend on its variable, so its coordinate is
# ignored there and never counts as extrapolation.
proc jadel::table::lookup {index_1 index_2 values x y} {
    check $index_1 $index_2 $values
    foreach {name coordinate} [list x $x y $y] {
        if {![is_number $coordinate]} {
            jadel::fail "lookup $name is not a number: $coordinate"
        }
    }

    set extrapolated 0
    set t 0.0
    set u 0.0
    set r0 0
    set c0 0
    if {[llength $index_1] > 1} {
        lassign [position $index_1 $x] r0 t
        if {$t < 0 || $t > 1} {
            set extrapolated 1
        }
    }
    if {[llength $index_2] > 1} {
        lassign [position $index_2 $y] c0 u
        if {$u < 0 || $u > 1} {
            set extrapolated 1
        }
    }
    set r1 [expr {[llength $index_1] > 1 ? $r0 + 1 : $r0}]
    set c1 [expr {[llength $index_2] > 1 ? $c0 + 1 : $c0}]

    set v00 [lindex $values $r0 $c0]
    set v01 [lindex $values $r0 $c1]
    set v10 [lindex $values $r1 $c0]
    set v11 [lindex $values $r1 $c1]
    set value [expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01
        + $t * (1 - $u) * $v10 + $t * $u * $v11}]
    return [dict create value $value extrapolated $extrapolated]
}
