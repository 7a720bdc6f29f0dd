source [file join [file dirname [info script]] setup.tcl]

proc sample {axis midpoint simulated interpolated} {
    return [dict create axis $axis midpoint $midpoint simulated $simulated interpolated $interpolated]
}

# Limits

test grid-1 {2.51% either way is added and 2.49% is not} -body {
    # 1 ns, so 2.5% is 25 ps and far above 1 ps
    jadel::grid::decide [list \
        [sample slew 0.2 1.0 1.0251] \
        [sample slew 0.5 1.0 0.9749] \
        [sample load 0.03 1.0 1.0249] \
        [sample load 0.07 1.0 0.9751]]
} -result {slew {0.2 0.5} load {} misses 2}

test grid-2 {1.01 ps either way is added and 0.99 ps is not} -body {
    # 20 ps, so 2.5% is 0.5 ps and 1 ps is the looser limit
    jadel::grid::decide [list \
        [sample slew 0.2 0.02 0.02101] \
        [sample slew 0.5 0.02 0.01899] \
        [sample load 0.03 0.02 0.02099] \
        [sample load 0.07 0.02 0.01901]]
} -result {slew {0.2 0.5} load {} misses 2}

test grid-3 {an error past 2.5% but inside 1 ps is not added} -body {
    # 4% of 20 ps is 0.8 ps
    jadel::grid::decide [list [sample slew 0.2 0.02 0.0208] [sample load 0.03 0.02 0.0192]]
} -result {slew {} load {} misses 0}

test grid-4 {a negative delay is judged by its size} -body {
    jadel::grid::decide [list [sample slew 0.2 -0.1 -0.0974] [sample slew 0.5 -0.1 -0.0976]]
} -result {slew 0.2 load {} misses 1}

# Count limit

# Errors against an allowance of 25 ps, so the worst four are not the four largest midpoints.
set six {
    {slew 0.02 1.0 1.08}
    {slew 0.05 1.0 1.03}
    {slew 0.1 1.0 0.93}
    {slew 0.2 1.0 1.04}
    {slew 0.5 1.0 1.06}
    {slew 1.0 1.0 0.95}
    {load 0.004 1.0 1.01}
}

proc samples_of {rows} {
    set result {}
    foreach row $rows {
        lappend result [sample {*}$row]
    }
    return $result
}

test grid-5 {six misses on one axis give the worst four} -body {
    jadel::grid::decide [samples_of $six]
} -result {slew {0.02 0.1 0.5 1.0} load {} misses 6}

test grid-6 {the same six in reverse order give the same four} -body {
    jadel::grid::decide [samples_of [lreverse $six]]
} -result {slew {0.02 0.1 0.5 1.0} load {} misses 6}

# 0.3 misses slightly in one arc and worst of all in another.
set repeated {
    {load 0.3 1.0 1.03}
    {load 0.01 1.0 1.07}
    {load 0.02 1.0 1.06}
    {load 0.05 1.0 1.05}
    {load 0.1 1.0 1.04}
    {load 0.3 1.0 1.2}
}

test grid-7 {a midpoint missed in two arcs ranks by its worse miss} -body {
    list [jadel::grid::decide [samples_of $repeated]] [jadel::grid::decide [samples_of [lreverse $repeated]]]
} -result {{slew {} load {0.01 0.02 0.05 0.3} misses 6} {slew {} load {0.01 0.02 0.05 0.3} misses 6}}

# The fourth place is tied between 0.2 and 0.3.
set tied {
    {slew 0.3 1.0 1.05}
    {slew 0.01 1.0 1.08}
    {slew 0.02 1.0 1.07}
    {slew 0.05 1.0 1.06}
    {slew 0.2 1.0 1.05}
}

test grid-8 {a tie for the last place takes the lower midpoint in either order} -body {
    list [jadel::grid::decide [samples_of $tied]] [jadel::grid::decide [samples_of [lreverse $tied]]]
} -result {{slew {0.01 0.02 0.05 0.2} load {} misses 5} {slew {0.01 0.02 0.05 0.2} load {} misses 5}}

test grid-9 {no samples add nothing} -body {
    jadel::grid::decide {}
} -result {slew {} load {} misses 0}

test grid-10 {a sample may name its arc} -body {
    jadel::grid::decide [list [dict create arc {A Y cell_rise} axis load midpoint 0.03 simulated 1.0 interpolated 1.1]]
} -result {slew {} load 0.03 misses 1}

# Garbled samples

test grid-11 {a sample without a simulated value fails} -body {
    jadel::grid::decide [list [sample slew 0.2 1.0 1.0] [dict create axis load midpoint 0.03 interpolated 1.0]]
} -returnCodes error -result {jadel: grid sample 2 has no simulated}

test grid-12 {a sample with a garbled number fails} -body {
    jadel::grid::decide [list [sample slew 0.2 1.0 1.0x]]
} -returnCodes error -result {jadel: grid sample 1 interpolated is not a number: 1.0x}

test grid-13 {a sample with a negative midpoint fails} -body {
    jadel::grid::decide [list [sample load -0.03 1.0 1.0]]
} -returnCodes error -result {jadel: grid sample 1 midpoint is not positive: -0.03}

test grid-14 {a sample on an unknown axis fails} -body {
    jadel::grid::decide [list [sample slews 0.2 1.0 1.0]]
} -returnCodes error -result {jadel: grid sample 1 has axis 'slews'; it must be slew or load}

test grid-15 {a sample that is not a dict fails} -body {
    jadel::grid::decide [list {axis slew midpoint}]
} -returnCodes error -match glob -result {jadel: grid sample 1 is not a dict*}

# Midpoints and merging

test grid-16 {midpoints are geometric} -body {
    jadel::grid::midpoints {0.01 0.04 0.16 1.0}
} -result {0.02 0.08 0.4}

test grid-17 {a zero index value has no geometric midpoint} -body {
    jadel::grid::midpoints {0.0 0.04}
} -returnCodes error -match glob -result {*not positive*}

test grid-18 {a garbled index fails} -body {
    jadel::grid::midpoints {0.01 0.04 0.02}
} -returnCodes error -result {jadel: index is not strictly increasing at 0.02}

test grid-19 {merge is the sorted union} -body {
    jadel::grid::merge {0.01 0.04 0.16} {0.08 0.02 0.04}
} -result {0.01 0.02 0.04 0.08 0.16}

test grid-20 {merge refuses a garbled added value} -body {
    jadel::grid::merge {0.01 0.04 0.16} {0.08 -0.02}
} -returnCodes error -result {jadel: added index value is not a positive number: -0.02}

test grid-21 {merged midpoints of the kit index keep seven plus the added values} -body {
    set index {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    set middle [jadel::grid::midpoints $index]
    set merged [jadel::grid::merge $index [lrange $middle end-1 end]]
    list [llength $merged] [expr {[lindex $merged end-1] == [lindex $middle end]}]
} -result {9 1}

# Unseen points

test grid-22 {unseen values lie halfway along the first, middle and last intervals} -body {
    jadel::grid::unseen_axis {0.01 0.02 0.04 0.08 0.16 0.32 0.64}
} -result {0.015 0.06 0.48}

test grid-23 {short axes give one value per interval} -body {
    list [jadel::grid::unseen_axis {0.1 0.3}] [jadel::grid::unseen_axis {0.1 0.3 0.7}] [jadel::grid::unseen_axis {0.1 0.3 0.7 1.5}]
} -result {0.2 {0.2 0.5} {0.2 0.5 1.1}}

test grid-24 {an interval too narrow for six digits fails} -body {
    jadel::grid::unseen_axis {1.0 1.0000001 2.0}
} -returnCodes error -result {jadel: interval 1.0 to 1.0000001 is too narrow for an unseen point}

test grid-25 {an axis of one value has no unseen value} -body {
    jadel::grid::unseen_axis {0.1}
} -returnCodes error -result {jadel: an index of one value has no interval for unseen points}

set locked {a2bb2o_1 mux2i_2 fa_1 ebufn_4 nor3_1 buf_8 inv_1 nand2_1}

test grid-26 {the committed lists are the rule's output from the kit index and the added values} -setup {
    set saved [list $jadel::characterise::grids $jadel::grid::unseen_lists]
} -body {
    lassign [jadel::grid::load typical] entries unseen
    set differ {}
    foreach cell $locked {
        set cell [jadel::kit::cell_name $cell]
        if {![dict exists $unseen $cell] || [dict get $unseen $cell] ne [jadel::grid::unseen_for typical $cell]} {
            lappend differ $cell
        }
    }
    set differ
} -cleanup {
    lassign $saved jadel::characterise::grids jadel::grid::unseen_lists
} -result {}

# The simulated loads of a three-state output are its index less the kit's own pin capacitance.
proc simulated_grid {cell key} {
    lassign $key related pin type
    lassign [jadel::characterise::grid_for typical $cell [dict create related_pin $related pin $pin timing_type $type]] slews loads
    return [list $slews [jadel::grid::external_loads typical $cell $pin $loads]]
}

test grid-27 {every unseen point is off the grid and the last intervals of both axes are covered} -setup {
    set saved [list $jadel::characterise::grids $jadel::grid::unseen_lists]
} -body {
    lassign [jadel::grid::load typical] entries unseen
    set wrong {}
    foreach cell $locked {
        set cell [jadel::kit::cell_name $cell]
        dict for {key points} [dict get $unseen $cell] {
            lassign [simulated_grid $cell $key] slews loads
            set corner 0
            foreach point $points {
                lassign $point slew load
                if {$slew in $slews || $load in $loads || $slew <= [lindex $slews 0] || $slew >= [lindex $slews end]
                    || $load <= [lindex $loads 0] || $load >= [lindex $loads end]} {
                    lappend wrong "$cell $key $point"
                }
                if {$slew > [lindex $slews end-1] && $load > [lindex $loads end-1]} {
                    incr corner
                }
            }
            if {$corner != 1} {
                lappend wrong "$cell $key has $corner points in the last intervals"
            }
        }
    }
    set wrong
} -cleanup {
    lassign $saved jadel::characterise::grids jadel::grid::unseen_lists
} -result {}

test grid-28 {ebufn_4 simulates its Z index less 5.204 fF, every load positive and increasing} -body {
    set loads [jadel::grid::external_loads typical ebufn_4 Z {0.0057039 0.00658256 0.00900533 0.22494}]
    set plain [jadel::grid::external_loads typical inv_1 Y {0.0005 0.0013}]
    list $loads $plain
} -result {{0.0004999 0.00137856 0.00380133 0.219736} {0.0005 0.0013}}

test grid-29 {the grid file reads back as written} -setup {
    set saved [list $jadel::characterise::grids $jadel::grid::unseen_lists]
} -body {
    set entries {sky130_fd_sc_hd__buf_8 {slew {0.1332205313 2.978900804} load {}}}
    set unseen [dict create \
        sky130_fd_sc_hd__buf_8 [dict create {A X combinational} {{0.0190863 0.0014104} {3.98945 3.03861}}] \
        sky130_fd_sc_hd__inv_1 [dict create {A Y combinational} {{0.0165253 0.000917585}}]]
    set file [jadel::write_file [file join [scratch grid_file] typical.tcl] [jadel::grid::file_text typical $entries $unseen]]
    set jadel::characterise::grids [dict create]
    set jadel::grid::unseen_lists [dict create]
    namespace eval ::jadel::grid [list source $file]
    list [expr {$jadel::characterise::grids eq $entries}] [expr {$jadel::grid::unseen_lists eq $unseen}] \
        [lindex [split [jadel::read_file $file] \n] 2]
} -cleanup {
    lassign $saved jadel::characterise::grids jadel::grid::unseen_lists
} -result {1 1 {# `bin/jadel grid -cells {buf_8 inv_1} -corner typical -points unseen`; rerun them rather than editing this file.}}

test grid-30 {garbled unseen points fail} -body {
    lmap points {{} {{0.02}} {{0.02 -0.001}} {{0.02 0.001x}}} {
        catch {jadel::grid::unseen inv_1 A Y combinational $points} message
        set message
    }
} -result {{jadel: unseen list of inv_1 A -> Y is empty} {jadel: unseen point of inv_1 A -> Y is not a slew and a load: 0.02} {jadel: unseen point of inv_1 A -> Y is not two positive numbers: 0.02 -0.001} {jadel: unseen point of inv_1 A -> Y is not two positive numbers: 0.02 0.001x}}

test grid-31 {grid refuses an unknown -points value and an unknown option} -body {
    list [catch {jadel::grid::study -cells inv_1 -points some} first] $first \
        [catch {jadel::grid::study -cells inv_1 -point unseen} second] $second
} -result {1 {jadel: grid: -points must be all or unseen, not 'some'} 1 {jadel: grid: unknown option -point}}

cleanupTests
