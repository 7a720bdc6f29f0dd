namespace eval jadel::grid {
    variable relative 0.025
    variable absolute 0.001
    variable most 4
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
            jadel::fail "added index value is not a positive number: $value"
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
        jadel::fail "grid sample $number is not a dict: $sample"
    }
    foreach key {axis midpoint simulated interpolated} {
        if {![dict exists $sample $key]} {
            jadel::fail "grid sample $number has no $key"
        }
    }
    set axis [dict get $sample axis]
    if {$axis ni {slew load}} {
        jadel::fail "grid sample $number has axis '$axis'; it must be slew or load"
    }
    foreach key {midpoint simulated interpolated} {
        if {![jadel::table::is_number [dict get $sample $key]]} {
            jadel::fail "grid sample $number $key is not a number: [dict get $sample $key]"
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
