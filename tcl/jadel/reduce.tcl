namespace eval jadel::reduce {
    variable models {awe pi3 lumped}
    variable highest_order 4
    variable root_iterations 500
    variable pi3_shares {0.16666666666666666 0.3333333333333333 0.3333333333333333 0.16666666666666666}

    # The lumped figure is a step response, so its replay uses a ramp of 1 ps from rail to rail.
    variable step_slew 0.6e-12
}

proc jadel::reduce {args} {
    set options [jadel::reduce::options reduce $args [dict create -spef "" -tol 0.05 -model awe \
        -fmax 100e9 -out "" -loads {} -quiet 0]]
    dict with options {}
    if {${-spef} eq ""} {
        jadel::fail "reduce: -spef is required"
    }
    if {${-model} ni $jadel::reduce::models} {
        jadel::fail "reduce: unknown model '${-model}'; use [join $jadel::reduce::models {, }]"
    }
    foreach {name value} [list -tol ${-tol} -fmax ${-fmax}] {
        if {![string is double -strict $value] || $value <= 0} {
            jadel::fail "reduce: $name must be a positive number, not '$value'"
        }
    }
    set parasitics [jadel::rcnet::read_spef [jadel::read_file ${-spef}] ${-spef}]
    set result [jadel::reduce::parasitics $parasitics ${-model} ${-tol} ${-fmax} ${-loads}]
    if {${-out} ne ""} {
        if {[dict get $result parasitics] eq ""} {
            jadel::fail "reduce: ${-model} gives no network to write for [file tail ${-spef}]; pi3 writes one only where every net has one driver and one sink, and lumped writes none"
        }
        jadel::spef::write [dict get $result parasitics] ${-out} [list \
            "${-model} reduction of [file tail ${-spef}] by jadel::reduce, -tol ${-tol} -fmax ${-fmax}"]
    }
    if {!${-quiet}} {
        foreach line [jadel::reduce::summary $result] {
            jadel::note $line
        }
    }
    return $result
}

proc jadel::reduce::options {what arguments defaults} {
    if {[llength $arguments] % 2} {
        jadel::fail "$what: option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            jadel::fail "$what: unknown option '$name'; the options are [join [dict keys $defaults] {, }]"
        }
        dict set defaults $name $value
    }
    return $defaults
}

proc jadel::reduce::parasitics {parasitics model tol fmax loads} {
    switch -- $model {
        awe {return [jadel::reduce::awe $parasitics $tol $fmax $loads]}
        pi3 {return [jadel::reduce::pi3 $parasitics $loads]}
        lumped {return [jadel::reduce::lumped $parasitics $loads]}
    }
}

proc jadel::reduce::summary {result} {
    set lines {}
    dict for {net entry} [dict get $result nets] {
        lassign [dict get $entry before] resistorsBefore capacitorsBefore
        lassign [dict get $entry after] resistorsAfter capacitorsAfter
        lappend lines [format "reduce %s %s: %d R, %d C before; %d R, %d C after; %.1f%% removed" \
            [dict get $result model] $net $resistorsBefore $capacitorsBefore $resistorsAfter $capacitorsAfter \
            [expr {100.0 * [dict get $entry removed]}]]
    }
    return $lines
}

# Element counts

proc jadel::reduce::counts {entry} {
    return [list [llength [dict get $entry resistors]] \
        [expr {[llength [dict get $entry caps]] + [llength [dict get $entry couplings]]}]]
}

proc jadel::reduce::removed_share {before after} {
    set total [expr {[lindex $before 0] + [lindex $before 1]}]
    if {$total == 0} {
        return 0.0
    }
    return [expr {1.0 - double([lindex $after 0] + [lindex $after 1]) / $total}]
}

proc jadel::reduce::loads_of {loads net parasitics} {
    set result [dict create]
    set pins [lmap pin [dict get $parasitics nets $net pins] {dict get $pin node}]
    dict for {node value} $loads {
        if {$node in $pins} {
            dict set result $node $value
        }
    }
    return $result
}

proc jadel::reduce::check_loads {parasitics loads} {
    set pins {}
    dict for {net entry} [dict get $parasitics nets] {
        lappend pins {*}[lmap pin [dict get $entry pins] {dict get $pin node}]
    }
    dict for {node value} $loads {
        if {$node ni $pins} {
            jadel::fail "reduce: load on $node, which is no pin of the file"
        }
        if {![string is double -strict $value] || $value < 0} {
            jadel::fail "reduce: load on $node is '$value', not a capacitance in fF"
        }
    }
}

# Working state for node elimination

proc jadel::reduce::state_of {parasitics} {
    set state [dict create conductance {} ground {} coupling {} owner {} pins {} places {}]
    dict for {net entry} [dict get $parasitics nets] {
        foreach pin [dict get $entry pins] {
            dict set state owner [dict get $pin node] $net
            dict set state pins [dict get $pin node] 1
            dict set state conductance [dict get $pin node] {}
        }
        dict for {node place} [jadel::spef::optional $entry nodes] {
            dict set state places $node $place
        }
        foreach resistor [dict get $entry resistors] {
            lassign $resistor first second value
            foreach node [list $first $second] {
                dict set state owner $node $net
                if {![dict exists $state conductance $node]} {
                    dict set state conductance $node {}
                }
            }
            jadel::reduce::add_conductance state $first $second [expr {1.0 / $value}]
        }
        foreach cap [dict get $entry caps] {
            lassign $cap node value
            dict set state owner $node $net
            if {![dict exists $state conductance $node]} {
                dict set state conductance $node {}
            }
            jadel::reduce::add_ground state $node $value
        }
    }

    # Couplings are listed under both nets; each pair is held once.
    dict for {net entry} [dict get $parasitics nets] {
        foreach coupling [dict get $entry couplings] {
            lassign $coupling first second value
            set pair [lsort [list $first $second]]
            if {![dict exists $state coupling $pair]} {
                dict set state coupling $pair $value
            }
            dict set state owner $first $net
        }
    }
    return $state
}

proc jadel::reduce::add_conductance {stateName first second g} {
    upvar 1 $stateName state
    set old 0.0
    if {[dict exists $state conductance $first $second]} {
        set old [dict get $state conductance $first $second]
    }
    dict set state conductance $first $second [expr {$old + $g}]
    dict set state conductance $second $first [expr {$old + $g}]
}

proc jadel::reduce::add_ground {stateName node value} {
    upvar 1 $stateName state
    set old 0.0
    if {[dict exists $state ground $node]} {
        set old [dict get $state ground $node]
    }
    dict set state ground $node [expr {$old + $value}]
}

proc jadel::reduce::node_capacitance {state node} {
    set sum 0.0
    if {[dict exists $state ground $node]} {
        set sum [dict get $state ground $node]
    }
    dict for {pair value} [dict get $state coupling] {
        if {$node in $pair} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc jadel::reduce::time_constant {state node} {
    set g [tcl::mathop::+ 0.0 {*}[dict values [dict get $state conductance $node]]]
    if {$g == 0} {
        return Inf
    }
    return [expr {[jadel::reduce::node_capacitance $state $node] / $g * 1e-15}]
}

# An elimination may add no resistors: fill-in must replace at least as many as it removes.
proc jadel::reduce::can_eliminate {state node treeOnly} {
    set neighbours [dict keys [dict get $state conductance $node]]
    set degree [llength $neighbours]
    if {$treeOnly} {
        return [expr {$degree <= 2}]
    }
    set added 0
    foreach i $neighbours {
        foreach j $neighbours {
            if {$i < $j && ![dict exists $state conductance $i $j]} {
                incr added
            }
        }
    }
    return [expr {$added <= $degree}]
}

# Star-mesh elimination: capacitance and coupling move to the neighbours in proportion to conductance.
proc jadel::reduce::eliminate {stateName node} {
    upvar 1 $stateName state
    set neighbours [dict get $state conductance $node]
    set total [tcl::mathop::+ 0.0 {*}[dict values $neighbours]]
    set names [dict keys $neighbours]
    foreach i $names {
        dict unset state conductance $i $node
    }
    for {set a 0} {$a < [llength $names]} {incr a} {
        for {set b [expr {$a + 1}]} {$b < [llength $names]} {incr b} {
            set i [lindex $names $a]
            set j [lindex $names $b]
            jadel::reduce::add_conductance state $i $j \
                [expr {[dict get $neighbours $i] * [dict get $neighbours $j] / $total}]
        }
    }
    if {[dict exists $state ground $node]} {
        set value [dict get $state ground $node]
        dict for {i g} $neighbours {
            jadel::reduce::add_ground state $i [expr {$value * $g / $total}]
        }
        dict unset state ground $node
    }
    dict for {pair value} [dict get $state coupling] {
        if {$node ni $pair} {
            continue
        }
        set other [lindex $pair [expr {[lindex $pair 0] eq $node}]]
        dict unset state coupling $pair
        dict for {i g} $neighbours {
            set moved [lsort [list $i $other]]
            set old [expr {[dict exists $state coupling $moved] ? [dict get $state coupling $moved] : 0.0}]
            dict set state coupling $moved [expr {$old + $value * $g / $total}]
        }
    }
    dict unset state conductance $node
    dict unset state owner $node
}

proc jadel::reduce::state_parasitics {state original} {
    set nets [dict create]
    dict for {net entry} [dict get $original nets] {
        dict set nets $net [dict create pins [dict get $entry pins] nodes {} caps {} couplings {} resistors {}]
    }
    set done [dict create]
    dict for {node neighbours} [dict get $state conductance] {
        set net [dict get $state owner $node]
        if {![dict exists $state pins $node] && [dict exists $state places $node]} {
            dict set nets $net nodes $node [dict get $state places $node]
        }
        dict for {other g} $neighbours {
            set pair [lsort [list $node $other]]
            if {[dict exists $done $pair]} {
                continue
            }
            dict set done $pair 1
            dict with nets $net {
                lappend resistors [list $node $other [expr {1.0 / $g}]]
            }
        }
        if {[dict exists $state ground $node]} {
            dict with nets $net {
                lappend caps [list $node [dict get $state ground $node]]
            }
        }
    }
    dict for {pair value} [dict get $state coupling] {
        lassign $pair first second
        set firstNet [dict get $state owner $first]
        set secondNet [dict get $state owner $second]
        dict with nets $firstNet {
            lappend couplings [list $first $second $value]
        }
        dict with nets $secondNet {
            lappend couplings [list $second $first $value]
        }
    }
    return [dict create design [dict get $original design] nets $nets]
}

# Moments kept by the elimination

proc jadel::reduce::port_moments {parasitics loads} {
    set result [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        set network [jadel::rcnet::network $parasitics $net $loads]
        foreach driver [dict get $network drivers] {
            set moments [jadel::rcnet::moments $network $driver 3]
            dict set result $net $driver admittance [jadel::rcnet::admittance $network $moments 3]
            foreach pin [dict get $network pins] {
                set node [dict get $pin node]
                if {$node ne $driver} {
                    dict set result $net $driver sinks $node [lrange [dict get $moments $node] 1 3]
                }
            }
        }
    }
    return $result
}

# Largest relative change of m1 to m3 at any pin and of y1 to y3 at any driver.
proc jadel::reduce::moment_change {reference current} {
    set worst 0.0
    set where ""
    dict for {net drivers} $reference {
        dict for {driver entry} $drivers {
            set pairs [list "$driver admittance" [dict get $entry admittance] \
                [dict get $current $net $driver admittance]]
            if {[dict exists $entry sinks]} {
                dict for {sink values} [dict get $entry sinks] {
                    lappend pairs "$driver to $sink" $values [dict get $current $net $driver sinks $sink]
                }
            }
            foreach {label before after} $pairs {
                foreach old $before new $after order {1 2 3} {
                    set change [expr {$old == 0 ? ($new == 0 ? 0.0 : Inf) : abs($new - $old) / abs($old)}]
                    if {$change > $worst} {
                        set worst $change
                        set where "$net $label m$order"
                    }
                }
            }
        }
    }
    return [list $worst $where]
}

# AWE

proc jadel::reduce::awe {parasitics tol fmax loads} {
    jadel::reduce::check_loads $parasitics $loads
    set limit [expr {1.0 / (2.0 * acos(-1) * $fmax)}]
    set reference [jadel::reduce::port_moments $parasitics $loads]
    set state [jadel::reduce::state_of $parasitics]
    set frozen [dict create]
    set undone 0
    set checks 0

    # Tree-preserving eliminations come first so that moments stay on path tracing while the net is large.
    foreach treeOnly {1 0} {
        while 1 {
            set candidates {}
            dict for {node neighbours} [dict get $state conductance] {
                if {[dict exists $state pins $node] || [dict exists $frozen $node]} {
                    continue
                }
                set tau [jadel::reduce::time_constant $state $node]
                if {$tau < $limit && [jadel::reduce::can_eliminate $state $node $treeOnly]} {
                    lappend candidates [list $node $tau]
                }
            }
            if {![llength $candidates]} {
                break
            }
            set batch [lmap item [lsort -real -index 1 [lsort -dictionary -index 0 $candidates]] {lindex $item 0}]
            while 1 {
                set saved $state
                set eliminated {}
                set touched [dict create]
                foreach node $batch {
                    if {[dict exists $touched $node]} {
                        continue
                    }
                    if {[jadel::reduce::time_constant $state $node] < $limit
                            && [jadel::reduce::can_eliminate $state $node $treeOnly]} {
                        foreach neighbour [dict keys [dict get $state conductance $node]] {
                            dict set touched $neighbour 1
                        }
                        jadel::reduce::eliminate state $node
                        lappend eliminated $node
                    }
                }
                if {![llength $eliminated]} {
                    foreach node $batch {
                        dict set frozen $node 1
                    }
                    break
                }
                incr checks
                set current [jadel::reduce::port_moments [jadel::reduce::state_parasitics $state $parasitics] $loads]
                if {[lindex [jadel::reduce::moment_change $reference $current] 0] <= $tol} {
                    break
                }
                set state $saved
                incr undone
                if {[llength $batch] == 1} {
                    dict set frozen [lindex $batch 0] 1
                    break
                }
                set batch [lrange $batch 0 [expr {[llength $batch] / 2 - 1}]]
            }
        }
    }

    set reduced [jadel::reduce::state_parasitics $state $parasitics]
    set final [jadel::reduce::port_moments $reduced $loads]
    lassign [jadel::reduce::moment_change $reference $final] change where
    set nets [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        set before [jadel::reduce::counts $entry]
        set after [jadel::reduce::counts [dict get $reduced nets $net]]
        set network [jadel::rcnet::network $reduced $net $loads]
        set fits [dict create]
        foreach driver [dict get $network drivers] {
            set moments [jadel::rcnet::moments $network $driver [expr {2 * $jadel::reduce::highest_order}]]
            foreach pin [dict get $network pins] {
                set node [dict get $pin node]
                if {$node ne $driver} {
                    dict set fits $driver $node [jadel::reduce::pade [dict get $moments $node] $tol]
                }
            }
        }
        dict set nets $net [dict create before $before after $after \
            removed [jadel::reduce::removed_share $before $after] poles $fits]
    }
    return [dict create model awe tol $tol fmax $fmax parasitics $reduced nets $nets \
        moment_change $change moment_change_at $where checks $checks undone $undone]
}

# Pade fit

# Moments are scaled by the Elmore delay so that the Hankel system stays well conditioned up to order four.
proc jadel::reduce::pade {moments tol} {
    set elmore [expr {-[lindex $moments 1]}]
    if {[lindex $moments 0] == 0 || $elmore <= 0} {
        jadel::fail "reduce: a sink with moments $moments has no positive Elmore delay"
    }
    set scaled {}
    set k 0
    foreach moment $moments {
        lappend scaled [expr {$moment / pow($elmore, $k)}]
        incr k
    }
    set chosen {}
    set highest [expr {min($jadel::reduce::highest_order, ([llength $moments] - 1) / 2)}]
    set stop ""
    for {set order 1} {$order <= $highest} {incr order} {
        set fit [jadel::reduce::pade_order $scaled $order]
        if {$fit eq ""} {
            set stop "order $order unstable"
            break
        }
        set chosen $fit
        set predicted [jadel::reduce::fit_moment $fit [expr {2 * $order}]]
        set actual [lindex $scaled [expr {2 * $order}]]
        dict set chosen next_moment_error [expr {abs($predicted - $actual) / abs($actual)}]
        if {[dict get $chosen next_moment_error] <= $tol} {
            set stop "order $order within tolerance"
            break
        }
    }
    if {$chosen eq ""} {
        jadel::fail "reduce: no stable Pade fit for moments $moments"
    }
    if {$stop eq ""} {
        set stop "order $highest reached"
    }

    # Scaled back to seconds; moments are in ohm times fF.
    set unit [expr {$elmore * 1e-15}]
    dict set chosen poles [lmap pole [dict get $chosen poles] {expr {$pole / $unit}}]
    dict set chosen residues [lmap residue [dict get $chosen residues] {expr {$residue / $unit}}]
    dict set chosen stop $stop
    return $chosen
}

proc jadel::reduce::fit_moment {fit k} {
    set sum 0.0
    foreach pole [dict get $fit poles] residue [dict get $fit residues] {
        set sum [expr {$sum - $residue / pow($pole, $k + 1)}]
    }
    return $sum
}

# Returns {} when the denominator has a root that is complex, zero or in the right half plane.
proc jadel::reduce::pade_order {moments order} {
    set matrix {}
    set right {}
    for {set k $order} {$k < 2 * $order} {incr k} {
        set row {}
        for {set j 1} {$j <= $order} {incr j} {
            lappend row [lindex $moments [expr {$k - $j}]]
        }
        lappend matrix $row
        lappend right [expr {-[lindex $moments $k]}]
    }
    if {[catch {math::linearalgebra::solvePGauss $matrix $right} denominator]} {
        return {}
    }
    set leading [lindex $denominator end]
    if {$leading == 0 || ![jadel::reduce::finite $denominator]} {
        return {}
    }

    # Roots of 1 + b1 s + ... + bq s^q are the poles.
    set coefficients [list 1.0 {*}$denominator]
    set roots [jadel::reduce::roots $coefficients]
    if {$roots eq ""} {
        return {}
    }
    set poles {}
    foreach root $roots {
        lassign $root re im
        if {abs($im) > 1e-6 * abs($re) || $re >= 0} {
            return {}
        }
        lappend poles $re
    }

    # Residues from the first q moments: m_j = -sum k_i / p_i^(j+1).
    set matrix {}
    set right {}
    for {set j 0} {$j < $order} {incr j} {
        lappend matrix [lmap pole $poles {expr {-1.0 / pow($pole, $j + 1)}}]
        lappend right [lindex $moments $j]
    }
    if {[catch {math::linearalgebra::solvePGauss $matrix $right} residues] || ![jadel::reduce::finite $residues]} {
        return {}
    }
    return [dict create order $order poles $poles residues $residues]
}

proc jadel::reduce::finite {values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            return 0
        }
    }
    return 1
}

# Durand-Kerner on the monic polynomial, a fixed count of sweeps; {} when it does not settle.
proc jadel::reduce::roots {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set leading [lindex $coefficients end]
    set monic [lmap value $coefficients {expr {double($value) / $leading}}]
    set roots {}
    for {set i 0} {$i < $degree} {incr i} {
        set angle [expr {2.0 * acos(-1) * $i / $degree + 0.4}]
        set radius [expr {1.0 + [tcl::mathfunc::max {*}[lmap value [lrange $monic 0 end-1] {expr {abs($value)}}]]}]
        lappend roots [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set sweep 0} {$sweep < $jadel::reduce::root_iterations} {incr sweep} {
        set largest 0.0
        set next {}
        for {set i 0} {$i < $degree} {incr i} {
            lassign [lindex $roots $i] re im
            lassign [jadel::reduce::polynomial $monic $re $im] pr pi
            set dr 1.0
            set di 0.0
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $i} {
                    continue
                }
                lassign [lindex $roots $j] qr qi
                set ar [expr {$re - $qr}]
                set ai [expr {$im - $qi}]
                set tr [expr {$dr * $ar - $di * $ai}]
                set di [expr {$dr * $ai + $di * $ar}]
                set dr $tr
            }
            set size [expr {$dr * $dr + $di * $di}]
            if {$size == 0} {
                return {}
            }
            set stepRe [expr {($pr * $dr + $pi * $di) / $size}]
            set stepIm [expr {($pi * $dr - $pr * $di) / $size}]
            lappend next [list [expr {$re - $stepRe}] [expr {$im - $stepIm}]]
            set largest [expr {max($largest, hypot($stepRe, $stepIm) / max(1e-300, hypot($re, $im)))}]
        }
        set roots $next
        if {$largest < 1e-13} {
            return $roots
        }
    }
    return {}
}

proc jadel::reduce::polynomial {coefficients re im} {
    set vr 0.0
    set vi 0.0
    foreach coefficient [lreverse $coefficients] {
        set tr [expr {$vr * $re - $vi * $im + $coefficient}]
        set vi [expr {$vr * $im + $vi * $re}]
        set vr $tr
    }
    return [list $vr $vi]
}

# Response of a fit to a ramp from 0 to 1 over duration: the difference of the
# step response's integral, t + sum k_i / p_i^2 (exp(p_i t) - 1), over the ramp.
proc jadel::reduce::ramp_response {fit duration time} {
    set integral [list apply {{fit time} {
        if {$time <= 0} {
            return 0.0
        }
        set value $time
        foreach pole [dict get $fit poles] residue [dict get $fit residues] {
            set value [expr {$value + $residue / ($pole * $pole) * (exp($pole * $time) - 1.0)}]
        }
        return $value
    }}]
    return [expr {([{*}$integral $fit $time] - [{*}$integral $fit [expr {$time - $duration}]]) / $duration}]
}

# First time the ramp response reaches level, by a march of 10000 steps over the
# ramp and 50 of the slowest time constants, then bisection.
proc jadel::reduce::ramp_crossing {fit duration level} {
    set slowest [tcl::mathfunc::max {*}[lmap pole [dict get $fit poles] {expr {-1.0 / $pole}}]]
    set step [expr {($duration + 50.0 * $slowest) / 10000.0}]
    set low 0.0
    set high ""
    for {set i 1} {$i <= 10000} {incr i} {
        set time [expr {$i * $step}]
        if {[jadel::reduce::ramp_response $fit $duration $time] >= $level} {
            set high $time
            break
        }
        set low $time
    }
    if {$high eq ""} {
        jadel::fail "reduce: the fitted response never reaches $level"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[jadel::reduce::ramp_response $fit $duration $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# pi3 and lumped

# Per driver and sink: the path resistance and the net's capacitance with every load but the sink's own.
proc jadel::reduce::sink_models {parasitics loads} {
    jadel::reduce::check_loads $parasitics $loads
    set result [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        set network [jadel::rcnet::network $parasitics $net]
        set wire [jadel::rcnet::total_capacitance $network]
        set netLoads [jadel::reduce::loads_of $loads $net $parasitics]
        set loadTotal [tcl::mathop::+ 0.0 {*}[dict values $netLoads]]
        foreach driver [dict get $network drivers] {
            set paths [jadel::rcnet::path_resistance $network $driver]
            foreach pin [dict get $network pins] {
                set sink [dict get $pin node]
                if {$sink eq $driver} {
                    continue
                }
                set own [expr {[dict exists $netLoads $sink] ? [dict get $netLoads $sink] : 0.0}]
                dict set result $net $driver $sink [dict create resistance [dict get $paths $sink] \
                    wire $wire capacitance [expr {$wire + $loadTotal - $own}] load $own]
            }
        }
    }
    return $result
}

proc jadel::reduce::single_sink {parasitics} {
    dict for {net entry} [dict get $parasitics nets] {
        if {[llength [dict get $entry pins]] != 2} {
            return 0
        }
    }
    return 1
}

# Three segments of R/3 from driver to sink with C/6, C/3, C/3 and C/6.
proc jadel::reduce::chain {net driver sink resistance capacitance} {
    variable pi3_shares
    set nodes [list $driver $net:1 $net:2 $sink]
    set caps [lmap node $nodes share $pi3_shares {list $node [expr {$capacitance * $share}]}]
    set resistors [lmap first [lrange $nodes 0 2] second [lrange $nodes 1 3] {
        list $first $second [expr {$resistance / 3.0}]
    }]
    return [dict create nodes $nodes caps $caps resistors $resistors]
}

proc jadel::reduce::pi3 {parasitics loads} {
    variable pi3_shares
    set models [jadel::reduce::sink_models $parasitics $loads]
    set nets [dict create]
    dict for {net drivers} $models {
        set count 0
        dict for {driver sinks} $drivers {
            incr count [dict size $sinks]
        }
        set before [jadel::reduce::counts [dict get $parasitics nets $net]]
        set couplingCount [llength [dict get $parasitics nets $net couplings]]
        set after [list [expr {3 * $count}] [expr {4 * $count * (1 + ($couplingCount > 0))}]]
        dict set nets $net [dict create before $before after $after \
            removed [jadel::reduce::removed_share $before $after] sinks $drivers]
    }

    # A written network needs one line per net; the coupling of two nets is shared out node by node.
    set reduced ""
    if {[jadel::reduce::single_sink $parasitics]} {
        set reduced [dict create design [dict get $parasitics design] nets {}]
        set chains [dict create]
        dict for {net drivers} $models {
            dict for {driver sinks} $drivers {
                dict for {sink model} $sinks {
                    set grounded [expr {[dict get $model wire] - [jadel::reduce::coupling_total $parasitics $net]}]
                    set chain [jadel::reduce::chain $net $driver $sink [dict get $model resistance] $grounded]
                    dict set chains $net [dict get $chain nodes]
                    dict set reduced nets $net [dict create pins [dict get $parasitics nets $net pins] \
                        nodes {} caps [dict get $chain caps] couplings {} resistors [dict get $chain resistors]]
                }
            }
        }
        dict for {pair value} [jadel::reduce::coupling_pairs $parasitics] {
            lassign $pair first second
            foreach a [dict get $chains $first] b [dict get $chains $second] share $pi3_shares {
                dict with reduced nets $first {
                    lappend couplings [list $a $b [expr {$value * $share}]]
                }
                dict with reduced nets $second {
                    lappend couplings [list $b $a [expr {$value * $share}]]
                }
            }
        }
    }
    return [dict create model pi3 parasitics $reduced nets $nets]
}

proc jadel::reduce::coupling_total {parasitics net} {
    set sum 0.0
    foreach coupling [dict get $parasitics nets $net couplings] {
        set sum [expr {$sum + [lindex $coupling 2]}]
    }
    return $sum
}

# Coupling capacitance summed over each pair of nets.
proc jadel::reduce::coupling_pairs {parasitics} {
    set owner [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        foreach pin [dict get $entry pins] {
            dict set owner [dict get $pin node] $net
        }
    }
    set pairs [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        foreach coupling [dict get $entry couplings] {
            lassign $coupling first second value
            set other [jadel::rcnet::net_of_node $second $owner]
            if {$net < $other} {
                dict set pairs [list $net $other] [expr {([dict exists $pairs [list $net $other]] \
                    ? [dict get $pairs [list $net $other]] : 0.0) + $value}]
            }
        }
    }
    return $pairs
}

# The lumped figure is 0.9 R C, the time from 10% at the driver to 90% at the sink.
proc jadel::reduce::lumped {parasitics loads} {
    set models [jadel::reduce::sink_models $parasitics $loads]
    set nets [dict create]
    dict for {net drivers} $models {
        dict for {driver sinks} $drivers {
            dict for {sink model} $sinks {
                dict set drivers $driver $sink estimate [expr {0.9 * [dict get $model resistance] \
                    * ([dict get $model capacitance] + [dict get $model load]) * 1e-15}]
            }
        }
        set before [jadel::reduce::counts [dict get $parasitics nets $net]]
        set couplingCount [llength [jadel::reduce::coupling_pairs_of $parasitics $net]]
        set after [list 0 [expr {1 + $couplingCount}]]
        dict set nets $net [dict create before $before after $after \
            removed [jadel::reduce::removed_share $before $after] sinks $drivers]
    }
    return [dict create model lumped parasitics "" nets $nets]
}

proc jadel::reduce::coupling_pairs_of {parasitics net} {
    set result {}
    dict for {pair value} [jadel::reduce::coupling_pairs $parasitics] {
        if {$net in $pair} {
            lappend result $pair
        }
    }
    return $result
}

# Second simulation

proc jadel::reduce::spice_names {parasitics} {
    set names [dict create]
    set taken [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        set nodes [lmap pin [dict get $entry pins] {dict get $pin node}]
        foreach resistor [dict get $entry resistors] {
            lappend nodes {*}[lrange $resistor 0 1]
        }
        foreach cap [dict get $entry caps] {
            lappend nodes [lindex $cap 0]
        }
        foreach coupling [dict get $entry couplings] {
            lappend nodes [lindex $coupling 0]
        }
        foreach node $nodes {
            if {[dict exists $names $node]} {
                continue
            }
            set name [string tolower [regsub -all {[^A-Za-z0-9_]} $node _]]
            if {[dict exists $taken $name]} {
                jadel::fail "reduce: nodes $node and [dict get $taken $name] both become $name in SPICE"
            }
            dict set taken $name $node
            dict set names $node $name
        }
    }
    return $names
}

proc jadel::reduce::element_lines {parasitics names} {
    set lines {}
    set count 0
    set seen [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        foreach resistor [dict get $entry resistors] {
            lassign $resistor first second value
            lappend lines [format "r%d %s %s %.9g" [incr count] [dict get $names $first] [dict get $names $second] $value]
        }
        foreach cap [dict get $entry caps] {
            lassign $cap node value
            lappend lines [format "c%d %s 0 %.9g" [incr count] [dict get $names $node] [expr {$value * 1e-15}]]
        }
        foreach coupling [dict get $entry couplings] {
            lassign $coupling first second value
            set pair [lsort [list $first $second]]
            if {[dict exists $seen $pair]} {
                continue
            }
            dict set seen $pair 1
            lappend lines [format "cc%d %s %s %.9g" [incr count] [dict get $names $first] [dict get $names $second] [expr {$value * 1e-15}]]
        }
    }
    return $lines
}

# Receiver and three-state pin capacitance for one output edge, from our Liberty.
proc jadel::reduce::pin_loads {parasitics cells driver edge} {
    set loads [dict create]
    dict for {net entry} [dict get $parasitics nets] {
        set drivers [dict get [jadel::rcnet::network $parasitics $net] drivers]
        foreach pin [dict get $entry pins] {
            set node [dict get $pin node]
            if {$node eq $driver || [string first : $node] < 0} {
                continue
            }
            set direction [dict get $pin direction]
            if {$node in $drivers && $net ne [jadel::reduce::net_of_pin $parasitics $driver]} {
                continue
            }
            if {![dict exists $pin cell]} {
                jadel::fail "reduce: pin $node names no cell in the SPEF"
            }
            set cell [dict get $pin cell]
            set name [lindex [split $node :] end]
            if {![dict exists $cells $cell pins $name]} {
                jadel::fail "reduce: no Liberty pin $cell/$name for $node"
            }
            set attributes [dict get $cells $cell pins $name]
            if {$direction ne "I" && ![dict exists $attributes three_state]} {
                jadel::fail "reduce: $node drives net $net beside $driver and is not a three-state output"
            }
            set value [jadel::check::own_capacitance $attributes ${edge}_transition]
            if {$value <= 0} {
                jadel::fail "reduce: Liberty pin $cell/$name has no capacitance"
            }
            dict set loads $node [expr {$value * 1e3}]
        }
    }
    return $loads
}

proc jadel::reduce::net_of_pin {parasitics node} {
    dict for {net entry} [dict get $parasitics nets] {
        foreach pin [dict get $entry pins] {
            if {[dict get $pin node] eq $node} {
                return $net
            }
        }
    }
    jadel::fail "reduce: $node is no pin of the file"
}

# Elmore delay with the loads on, as the settle time scale of a replay.
proc jadel::reduce::longest_elmore {parasitics net driver loads} {
    set network [jadel::rcnet::network $parasitics $net $loads]
    set moments [jadel::rcnet::moments $network $driver 1]
    set longest 0.0
    dict for {node values} $moments {
        set longest [expr {max($longest, -[lindex $values 1] * 1e-15)}]
    }
    return $longest
}

proc jadel::reduce::network_deck {title parasitics net driver edge loads sinks slew vdd} {
    set names [jadel::reduce::spice_names $parasitics]
    set full [expr {$slew / 0.6}]
    set start 10e-12
    set low [expr {$edge eq "rise" ? 0 : $vdd}]
    set high [expr {$edge eq "rise" ? $vdd : 0}]
    set elmore [jadel::reduce::longest_elmore $parasitics $net $driver $loads]
    set stop [expr {$start + $full + max(40 * $elmore, 200e-12)}]
    set sense [expr {$edge eq "rise" ? "rise" : "fall"}]

    set quiet {}
    set count 0
    dict for {other entry} [dict get $parasitics nets] {
        if {$other eq $net} {
            continue
        }
        foreach node [dict get [jadel::rcnet::network $parasitics $other] drivers] {
            lappend quiet "vquiet[incr count] [dict get $names $node] 0 0"
        }
    }
    set loadLines {}
    set count 0
    dict for {node value} $loads {
        lappend loadLines [format "cload%d %s 0 %.9g" [incr count] [dict get $names $node] [expr {$value * 1e-15}]]
    }
    set measures {}
    set index 0
    set drive [dict get $names $driver]
    foreach sink $sinks {
        incr index
        set node [dict get $names $sink]
        set twenty [expr {$edge eq "rise" ? 0.2 : 0.8}]
        set eighty [expr {$edge eq "rise" ? 0.8 : 0.2}]
        set ten [expr {$edge eq "rise" ? 0.1 : 0.9}]
        set ninety [expr {$edge eq "rise" ? 0.9 : 0.1}]
        lappend measures \
            [format ".measure tran delay%d trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" $index $drive [expr {0.5 * $vdd}] $sense $node [expr {0.5 * $vdd}] $sense] \
            [format ".measure tran slew%d trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" $index $node [expr {$twenty * $vdd}] $sense $node [expr {$eighty * $vdd}] $sense] \
            [format ".measure tran late%d trig v(%s) val=%.6g %s=1 targ v(%s) val=%.6g %s=1" $index $drive [expr {$ten * $vdd}] $sense $node [expr {$ninety * $vdd}] $sense] \
            [format ".measure tran final%d find v(%s) at=%.6g" $index $node [expr {0.999 * $stop}]]
    }
    set text [jadel::deck::fill [jadel::deck::template network] [dict create \
        TITLE $title DRIVER $drive \
        RAMP [format "0 %g %.6g %g %.6g %g" $low $start $low [expr {$start + $full}] $high] \
        QUIET [join $quiet \n] ELEMENTS [join [jadel::reduce::element_lines $parasitics $names] \n] \
        LOADS [join $loadLines \n] MEASURES [join $measures \n] \
        STEP [format %.6g [expr {$stop / 2000}]] STOP [format %.6g $stop] TMAX 0.1p]]
    return [dict create text $text sinks $sinks stop $stop target $high vdd $vdd]
}

proc jadel::reduce::network_results {deck log} {
    set sinks [dict get $deck sinks]
    set names {}
    for {set i 1} {$i <= [llength $sinks]} {incr i} {
        lappend names delay$i slew$i late$i final$i
    }
    set values [jadel::spice::values $log $names]
    set result [dict create]
    set index 0
    foreach sink $sinks {
        incr index
        set final [dict get $values final$index]
        if {abs($final - [dict get $deck target]) > 1e-3 * [dict get $deck vdd]} {
            jadel::fail "reduce: $sink ends at $final V, not settled to [dict get $deck target] V"
        }
        dict set result $sink [dict create delay [dict get $values delay$index] \
            slew [dict get $values slew$index] late [dict get $values late$index]]
    }
    return $result
}

# pi3 for one sink as a network of its own, the other loads spread with the wire.
proc jadel::reduce::pi3_chain {parasitics net driver sink model} {
    if {[llength [dict get $parasitics nets $net couplings]]} {
        jadel::fail "reduce: pi3 for one sink of net $net would ground its coupling capacitance"
    }
    set chain [jadel::reduce::chain $net $driver $sink [dict get $model resistance] [dict get $model capacitance]]
    set pins [lmap pin [dict get $parasitics nets $net pins] {
        if {[dict get $pin node] ni [list $driver $sink]} continue
        set pin
    }]
    return [dict create design [dict get $parasitics design] nets [dict create $net \
        [dict create pins $pins nodes {} caps [dict get $chain caps] couplings {} resistors [dict get $chain resistors]]]]
}

proc jadel::reduce::compare {args} {
    set options [jadel::reduce::options "reduce compare" $args [dict create -spef {} -liberty {} -tol 0.05 \
        -fmax 100e9 -slew 40e-12 -corner typical -jobs "" -csv "" -report "" -command "" -date ""]]
    dict with options {}
    if {![llength ${-spef}] || ![llength ${-liberty}]} {
        jadel::fail "reduce compare: -spef and -liberty name the files to read"
    }
    set vdd [dict get [jadel::kit::corner ${-corner}] vdd]
    set files [jadel::reduce::liberty_files ${-liberty} ${-spef}]
    dict set options -liberty $files
    set cells [dict create]
    foreach file $files {
        set cells [dict merge $cells [jadel::check::read_liberty $file]]
    }

    # Decks
    set jobs {}
    set cases {}
    set counts {}
    foreach file ${-spef} {
        set stem [file rootname [file tail $file]]
        set parasitics [jadel::rcnet::read_spef [jadel::read_file $file] $file]
        set awe [jadel::reduce::awe $parasitics ${-tol} ${-fmax} {}]
        set pi3 [jadel::reduce::pi3 $parasitics {}]
        set lumped [jadel::reduce::lumped $parasitics {}]
        foreach model {awe pi3 lumped} {
            dict for {net entry} [dict get [set $model] nets] {
                lappend counts [dict create file $stem net $net model $model before [dict get $entry before] \
                    after [dict get $entry after] removed [dict get $entry removed]]
            }
        }
        dict for {net entry} [dict get $parasitics nets] {
            set network [jadel::rcnet::network $parasitics $net]
            foreach driver [dict get $network drivers] {
                set sinks [lmap pin [dict get $entry pins] {
                    if {[dict get $pin node] eq $driver} continue
                    dict get $pin node
                }]
                foreach edge {rise fall} {
                    set loads [jadel::reduce::pin_loads $parasitics $cells $driver $edge]
                    set models [jadel::reduce::sink_models $parasitics $loads]
                    set label "$stem $net from $driver, $edge"
                    set base "reduce/$stem/[regsub -all {[^A-Za-z0-9_]} $net/$driver _]/$edge"
                    set case [dict create file $stem net $net driver $driver edge $edge loads $loads decks {}]
                    foreach {model network slew} [list full $parasitics ${-slew} awe [dict get $awe parasitics] ${-slew} \
                            step $parasitics $jadel::reduce::step_slew] {
                        set deck [jadel::reduce::network_deck "$label, $model" $network $net $driver $edge $loads $sinks $slew $vdd]
                        lappend jobs [dict create name $base/$model text [dict get $deck text]]
                        dict lappend case decks [list $model "" $base/$model $deck]
                    }
                    if {[dict get $pi3 parasitics] ne ""} {
                        set deck [jadel::reduce::network_deck "$label, pi3" [dict get $pi3 parasitics] $net $driver $edge $loads $sinks ${-slew} $vdd]
                        lappend jobs [dict create name $base/pi3 text [dict get $deck text]]
                        dict lappend case decks [list pi3 "" $base/pi3 $deck]
                    } else {
                        set index 0
                        foreach sink $sinks {
                            set model [dict get $models $net $driver $sink]
                            set chain [jadel::reduce::pi3_chain $parasitics $net $driver $sink $model]
                            set deck [jadel::reduce::network_deck "$label, pi3 for $sink" $chain $net $driver $edge \
                                [dict create $sink [dict get $model load]] [list $sink] ${-slew} $vdd]
                            lappend jobs [dict create name $base/pi3_[incr index] text [dict get $deck text]]
                            dict lappend case decks [list pi3 $sink $base/pi3_$index $deck]
                        }
                    }
                    set estimates [jadel::reduce::lumped $parasitics $loads]
                    dict set case lumped [dict map {sink model} [dict get $estimates nets $net sinks $driver] {
                        dict get $model estimate
                    }]
                    set fitted [jadel::reduce::awe $parasitics ${-tol} ${-fmax} $loads]
                    dict set case poles [dict get $fitted nets $net poles $driver]
                    lappend cases $case
                }
            }
        }
    }
    set pool [expr {${-jobs} eq "" ? {} : [list -jobs ${-jobs}]}]
    set runs [jadel::spice::run_decks $jobs {*}$pool]

    # Results per sink
    set rows {}
    foreach case $cases {
        set measured [dict create]
        foreach item [dict get $case decks] {
            lassign $item model only name deck
            set values [jadel::reduce::network_results $deck [dict get $runs $name log]]
            dict for {sink value} $values {
                dict set measured $model $sink $value
            }
        }
        dict for {sink full} [dict get $measured full] {
            set row [dict create file [dict get $case file] net [dict get $case net] driver [dict get $case driver] \
                edge [dict get $case edge] sink $sink \
                load_ff [expr {[dict exists $case loads $sink] ? [dict get $case loads $sink] : 0.0}] \
                full_delay [dict get $full delay] full_slew [dict get $full slew] \
                full_late [dict get $measured step $sink late]]
            foreach model {awe pi3} {
                set value [dict get $measured $model $sink]
                dict set row ${model}_delay [dict get $value delay]
                dict set row ${model}_slew [dict get $value slew]
                dict set row ${model}_delay_error [jadel::reduce::relative_error [dict get $value delay] [dict get $full delay]]
                dict set row ${model}_slew_error [jadel::reduce::relative_error [dict get $value slew] [dict get $full slew]]
            }
            set estimate [dict get $case lumped $sink]
            dict set row lumped_late $estimate
            dict set row lumped_late_error [jadel::reduce::relative_error $estimate [dict get $row full_late]]
            set fit [dict get $case poles $sink]
            set duration [expr {${-slew} / 0.6}]
            dict set row pade_order [dict get $fit order]
            dict set row pade_delay [expr {[jadel::reduce::ramp_crossing $fit $duration 0.5] - $duration / 2.0}]
            dict set row pade_slew [expr {[jadel::reduce::ramp_crossing $fit $duration 0.8] \
                - [jadel::reduce::ramp_crossing $fit $duration 0.2]}]
            dict set row pade_delay_error [jadel::reduce::relative_error [dict get $row pade_delay] [dict get $row full_delay]]
            dict set row pade_slew_error [jadel::reduce::relative_error [dict get $row pade_slew] [dict get $row full_slew]]
            lappend rows $row
        }
    }
    set worst [jadel::reduce::worst_awe $rows]
    if {${-csv} ne ""} {
        jadel::reduce::write_csv ${-csv} $rows
    }
    if {${-report} ne ""} {
        jadel::reduce::write_report ${-report} $rows $counts $worst $options
    }
    return [dict create rows $rows counts $counts worst $worst passed [expr {[dict get $worst error] <= ${-tol}}]]
}

# A folder among the Liberty names stands for each cell's own file in it or under
# its left_out folder, for every cell that the SPEF files name.
proc jadel::reduce::liberty_files {names spefs} {
    set cells {}
    foreach file $spefs {
        dict for {net entry} [dict get [jadel::rcnet::read_spef [jadel::read_file $file] $file] nets] {
            foreach pin [dict get $entry pins] {
                if {[dict exists $pin cell] && [dict get $pin cell] ni $cells} {
                    lappend cells [dict get $pin cell]
                }
            }
        }
    }
    set files {}
    foreach name $names {
        if {![file isdirectory $name]} {
            lappend files $name
            continue
        }
        foreach cell [lsort $cells] {
            lappend files [lindex [jadel::check::liberty_file $name $cell] 1]
        }
    }
    return $files
}

proc jadel::reduce::relative_error {value reference} {
    if {$reference == 0} {
        jadel::fail "reduce: a reference value of zero leaves no relative error"
    }
    return [expr {($value - $reference) / $reference}]
}

# Worst awe figure over every sink, delay and slew; the first one found wins a tie.
proc jadel::reduce::worst_awe {rows} {
    if {![llength $rows]} {
        jadel::fail "reduce: no sink was replayed"
    }
    set worst [dict create error -1.0]
    foreach row $rows {
        foreach quantity {delay slew} {
            set error [expr {abs([dict get $row awe_${quantity}_error])}]
            if {$error > [dict get $worst error]} {
                set worst [dict create error $error quantity $quantity row $row]
            }
        }
    }
    return $worst
}

proc jadel::reduce::write_csv {file rows} {
    set lines [list [join {file net driver edge sink load_ff full_delay_ps full_slew_ps full_late_ps
        awe_delay_ps awe_slew_ps awe_delay_error awe_slew_error pi3_delay_ps pi3_slew_ps pi3_delay_error
        pi3_slew_error lumped_late_ps lumped_late_error pade_order pade_delay_ps pade_slew_ps pade_delay_error
        pade_slew_error} ,]]
    foreach row $rows {
        set fields [lmap key {file net driver edge sink} {dict get $row $key}]
        lappend fields [format %.4f [dict get $row load_ff]]
        foreach key {full_delay full_slew full_late awe_delay awe_slew} {
            lappend fields [format %.4f [expr {[dict get $row $key] * 1e12}]]
        }
        lappend fields [format %.5f [dict get $row awe_delay_error]] [format %.5f [dict get $row awe_slew_error]]
        foreach key {pi3_delay pi3_slew} {
            lappend fields [format %.4f [expr {[dict get $row $key] * 1e12}]]
        }
        lappend fields [format %.5f [dict get $row pi3_delay_error]] [format %.5f [dict get $row pi3_slew_error]] \
            [format %.4f [expr {[dict get $row lumped_late] * 1e12}]] [format %.5f [dict get $row lumped_late_error]] \
            [dict get $row pade_order] [format %.4f [expr {[dict get $row pade_delay] * 1e12}]] \
            [format %.4f [expr {[dict get $row pade_slew] * 1e12}]] [format %.5f [dict get $row pade_delay_error]] \
            [format %.5f [dict get $row pade_slew_error]]
        lappend lines [join $fields ,]
    }
    return [jadel::write_file $file [join $lines \n]\n]
}

proc jadel::reduce::percent {value} {
    return [format %+.2f%% [expr {100.0 * $value}]]
}

proc jadel::reduce::write_report {file rows counts worst options} {
    set date [dict get $options -date]
    if {$date eq ""} {
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    }
    set command [dict get $options -command]
    if {$command eq ""} {
        set command "jadel::reduce::compare"
    }
    set tol [dict get $options -tol]
    set read [lmap name [concat [dict get $options -spef] [dict get $options -liberty]] {
        format `%s` [jadel::check::relative $name]
    }]
    set verdict [expr {[dict get $worst error] <= $tol ? "passes" : "fails"}]
    set row [dict get $worst row]

    set lines [list "# Net reduction, [dict get $options -corner] corner" ""]
    lappend lines "Run: `$command`, on $date, reading [join $read {, }]." ""
    lappend lines "Each drawn net is reduced by `jadel::reduce` with `-tol $tol -fmax [dict get $options -fmax]` (awe), and by pi3 and lumped. ngspice then drives the unreduced SPEF network and the awe network from each driver pin with the same ideal ramp ([format %.0f [expr {[dict get $options -slew] * 1e12}]] ps from 20% to 80%), for a rising and a falling edge, with every receiver and three-state pin loaded by its capacitance from our Liberty for that edge. Drivers of other nets in the file are held at 0 V, so coupling capacitance loads the driven net as it would behind a quiet aggressor. Delay is from 50% at the driver pin to 50% at the sink, slew from 20% to 80% at the sink. pi3 is replayed the same way, one network per sink where the net has several. The lumped figure, 0.9 R C, is compared with the time from 10% at the driver pin to 90% at the sink in a replay of the unreduced network behind a 1 ps ramp, since it estimates a step response. The awe poles and residues of each sink, fitted with the loads on, give the sink's response to the same 40 ps ramp in closed form, and its delay and slew are compared with the unreduced replay. Only the awe network is gated, within [format %g [expr {100.0 * $tol}]]% of the unreduced replay for every delay and slew." ""
    lappend lines "The awe check $verdict. Its worst figure is the [dict get $worst quantity] at [dict get $row sink] of [dict get $row file] ([dict get $row net] driven from [dict get $row driver], [dict get $row edge]), [jadel::reduce::percent [dict get $row awe_[dict get $worst quantity]_error]] against the unreduced network." ""
    lappend lines "## Elements" "" "| file | net | model | R before | C before | R after | C after | removed |" "|---|---|---|---|---|---|---|---|"
    foreach count $counts {
        lassign [dict get $count before] resistorsBefore capacitorsBefore
        lassign [dict get $count after] resistorsAfter capacitorsAfter
        lappend lines [format "| %s | %s | %s | %d | %d | %d | %d | %.1f%% |" [dict get $count file] [dict get $count net] \
            [dict get $count model] $resistorsBefore $capacitorsBefore $resistorsAfter $capacitorsAfter \
            [expr {100.0 * [dict get $count removed]}]]
    }
    lappend lines "" "pi3 counts three resistors and four capacitors for each driver and sink, and four more capacitors for each where the net is coupled. lumped keeps one capacitor and each coupling, and writes no network." ""
    lappend lines "## Sinks" "" "| file | net | driver | edge | sink | load (fF) | delay (ps) | slew (ps) | awe delay | awe slew | pi3 delay | pi3 slew | lumped 10-90 | Pade order | Pade delay | Pade slew |" "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %s | %s | %.2f | %.3f | %.3f | %s | %s | %s | %s | %s | %d | %s | %s |" \
            [dict get $row file] [dict get $row net] [dict get $row driver] [dict get $row edge] [dict get $row sink] \
            [dict get $row load_ff] [expr {[dict get $row full_delay] * 1e12}] [expr {[dict get $row full_slew] * 1e12}] \
            [jadel::reduce::percent [dict get $row awe_delay_error]] [jadel::reduce::percent [dict get $row awe_slew_error]] \
            [jadel::reduce::percent [dict get $row pi3_delay_error]] [jadel::reduce::percent [dict get $row pi3_slew_error]] \
            [jadel::reduce::percent [dict get $row lumped_late_error]] [dict get $row pade_order] \
            [jadel::reduce::percent [dict get $row pade_delay_error]] [jadel::reduce::percent [dict get $row pade_slew_error]]]
    }
    lappend lines "" "Errors are against the unreduced network's replay. Every value is in `[jadel::check::relative [dict get $options -csv]]`."
    return [jadel::write_file $file [join $lines \n]\n]
}

# Front end of the second simulation, as bin/jadel and CI call it.
proc jadel::reduce::against {args} {
    set options [jadel::reduce::options "reduce -against" $args [dict create -against "" -spef {} -liberty {} \
        -tol 0.05 -fmax 100e9 -corner typical -jobs "" -csv "" -report ""]]
    dict with options {}
    if {${-against} ne "spice"} {
        jadel::fail "reduce: only -against spice is built"
    }
    set files {}
    foreach pattern ${-spef} {
        set found [lsort [glob -nocomplain $pattern]]
        if {![llength $found]} {
            jadel::fail "reduce: no SPEF file matches $pattern"
        }
        lappend files {*}$found
    }
    if {${-csv} eq ""} {
        set -csv [jadel::build_path check reduce-${-corner}.csv]
    }
    if {${-report} eq ""} {
        set -report [jadel::path doc reports reduce-${-corner}.md]
    }
    set command "bin/jadel reduce -against spice -spef {[lmap file $files {jadel::check::relative $file}]} -liberty {[lmap file ${-liberty} {jadel::check::relative $file}]} -tol ${-tol}"
    set result [jadel::reduce::compare -spef $files -liberty ${-liberty} -tol ${-tol} -fmax ${-fmax} \
        -corner ${-corner} -jobs ${-jobs} -csv ${-csv} -report ${-report} -command $command]
    set worst [dict get $result worst]
    set row [dict get $worst row]
    dict set result summary [format "reduce: awe %s; worst %s at %s of %s (%s from %s, %s) %s against %s allowed; %s, %s" \
        [expr {[dict get $result passed] ? "passes" : "FAILS"}] [dict get $worst quantity] [dict get $row sink] \
        [dict get $row file] [dict get $row net] [dict get $row driver] [dict get $row edge] \
        [jadel::reduce::percent [dict get $row awe_[dict get $worst quantity]_error]] \
        [format %.1f%% [expr {100.0 * ${-tol}}]] ${-csv} ${-report}]
    return $result
}
