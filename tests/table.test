source [file join [file dirname [info script]] setup.tcl]

# Corners of every cell differ, and the intervals are unequal on both axes.
set slews {0.1 0.3 0.7}
set loads {0.01 0.05 0.13}
set values {
    {1.0 2.0 4.0}
    {3.0 5.0 9.0}
    {4.0 8.0 16.0}
}

# Rounded to 1e-9 so that the hand-worked values compare exactly.
proc rounded {value} {
    return [format %.10g [expr {round($value * 1e9) / 1e9}]]
}

proc looked_up {x y} {
    set result [jadel::table::lookup $::slews $::loads $::values $x $y]
    return [list [rounded [dict get $result value]] [dict get $result extrapolated]]
}

test table-1 {first interval of both axes} -body {
    # t = u = 0.25 over corners 1, 2, 3, 5
    looked_up 0.15 0.02
} -result {1.8125 0}

test table-2 {last interval of both axes} -body {
    # t = u = 0.75 over corners 5, 9, 8, 16
    looked_up 0.6 0.11
} -result {12.5 0}

test table-3 {grid points give the table values} -body {
    list [looked_up 0.1 0.01] [looked_up 0.3 0.05] [looked_up 0.7 0.13] [looked_up 0.7 0.01] [looked_up 0.1 0.13]
} -result {{1 0} {5 0} {16 0} {4 0} {4 0}}

test table-4 {on a grid slew and off the grid in load} -body {
    looked_up 0.3 0.03
} -result {4 0}

test table-5 {off the grid in slew and on a grid load} -body {
    # t = 0.5 between 2 and 8 in the second column
    looked_up 0.5 0.05
} -result {6.5 0}

test table-6 {beyond both upper ends extrapolates from the last intervals} -body {
    # t = u = 1.5: 0.25*5 - 0.75*9 - 0.75*8 + 2.25*16
    looked_up 0.9 0.17
} -result {24.5 1}

test table-7 {beyond both lower ends extrapolates from the first intervals} -body {
    # t = u = -0.25: 1.5625*1 - 0.3125*2 - 0.3125*3 + 0.0625*5
    looked_up 0.05 0.0
} -result {0.3125 1}

test table-8 {beyond one end only is flagged} -body {
    # t = 1.25 between 5 and 8
    list [looked_up 0.8 0.05] [looked_up 0.3 0.005]
} -result {{8.75 1} {2.75 1}}

test table-9 {a single row interpolates along the load} -body {
    set result {}
    foreach {x y} {0.2 0.02 5.0 0.02 0.2 0.05} {
        set lookup [jadel::table::lookup {0.2} {0.01 0.03} {{1.0 2.0}} $x $y]
        lappend result [rounded [dict get $lookup value]] [dict get $lookup extrapolated]
    }
    set result
} -result {1.5 0 1.5 0 3 1}

test table-10 {a single column interpolates along the slew} -body {
    set result {}
    foreach {x y} {0.2 0.02 0.2 9.0 0.0 0.02} {
        set lookup [jadel::table::lookup {0.1 0.3} {0.02} {{1.0} {3.0}} $x $y]
        lappend result [rounded [dict get $lookup value]] [dict get $lookup extrapolated]
    }
    set result
} -result {2 0 2 0 0 1}

test table-11 {a repeated index value fails} -body {
    jadel::table::lookup {0.1 0.1 0.7} $loads $values 0.2 0.02
} -returnCodes error -result {jadel: index_1 is not strictly increasing at 0.1}

test table-12 {a decreasing index fails} -body {
    jadel::table::lookup $slews {0.05 0.01 0.13} $values 0.2 0.02
} -returnCodes error -result {jadel: index_2 is not strictly increasing at 0.01}

test table-13 {a missing row fails} -body {
    jadel::table::lookup $slews $loads [lrange $values 0 1] 0.2 0.02
} -returnCodes error -result {jadel: table has 2 rows for 3 index_1 values}

test table-14 {a short row fails} -body {
    jadel::table::lookup $slews $loads [lreplace $values 1 1 {3.0 5.0}] 0.2 0.02
} -returnCodes error -result {jadel: table row 2 has 2 values for 3 index_2 values}

test table-15 {a garbled value fails} -body {
    jadel::table::lookup $slews $loads [lreplace $values 2 2 {4.0 8.0x 16.0}] 0.2 0.02
} -returnCodes error -result {jadel: table row 3 holds a value that is not a number: 8.0x}

test table-16 {an infinite index value fails} -body {
    jadel::table::lookup {0.1 0.3 1e400} $loads $values 0.2 0.02
} -returnCodes error -match glob -result {*index_1 holds a value that is not a number*}

test table-17 {a garbled coordinate fails} -body {
    jadel::table::lookup $slews $loads $values 0.2 fast
} -returnCodes error -result {jadel: lookup y is not a number: fast}

test table-18 {an empty index fails} -body {
    jadel::table::lookup {} $loads {} 0.2 0.02
} -returnCodes error -result {jadel: index_1 is empty}

cleanupTests
