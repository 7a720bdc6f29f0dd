namespace eval jadel::stage {
    variable models {awe pi3 lumped}
    variable sources {current thevenin}
    variable forms {network pi}
    variable receiver_passes 12

    # Steps a transition of the lumped-load table's slew at the fit load.
    variable steps_per_slew 400
    variable step_limit 200000
    variable ceff_iterations 100
    variable ceff_tolerance 1e-6
    variable bisections 80

    # The second load of the driver resistance fit, as a share above Ceff.
    variable rd_load_step 0.25

    variable liberty_cache [dict create]

    # Shares of the edge at which a waveform's tail is kept
    variable tail_shares {0.6 0.7 0.8 0.85 0.9 0.93 0.95 0.97 0.98 0.99}

    # Each half of the output charge deck's triangle
    variable charge_ramp 1e-9
}

proc jadel::stage {args} {
    set options [jadel::reduce::options stage $args [dict create -driver "" -arc "" -slew "" -net "" \
        -when "" -instance "" -model awe -source current -form "" -spef "" -liberty "" -corner typical -tol 0.01 \
        -fmax 100e9 -sdf ""]]
    dict with options {}
    foreach name {-driver -arc -slew -net} {
        if {[dict get $options $name] eq ""} {
            jadel::fail "stage: $name is required"
        }
    }
    if {${-model} ni $jadel::stage::models} {
        jadel::fail "stage: unknown model '${-model}'; use [join $jadel::stage::models {, }]"
    }
    if {${-source} ni $jadel::stage::sources} {
        jadel::fail "stage: unknown source '${-source}'; use [join $jadel::stage::sources {, }]"
    }
    jadel::stage::form ${-model} ${-form} ${-source}
    if {[llength ${-arc}] != 3 || [lindex ${-arc} 2] ni {rise fall}} {
        jadel::fail "stage: -arc is {RELATED PIN EDGE} with the output edge rise or fall, not '${-arc}'"
    }
    set slew [jadel::stage::seconds ${-slew} -slew]
    jadel::kit::corner ${-corner}
    if {${-liberty} eq ""} {
        set -liberty [jadel::build_path lib ${-corner}]
    }
    if {${-spef} eq ""} {
        set -spef [jadel::stage::spef_of ${-net}]
    }
    set parasitics [jadel::rcnet::read_spef [jadel::read_file ${-spef}] ${-spef}]
    set result [jadel::stage::timed [dict create -liberty ${-liberty} -corner ${-corner} -parasitics $parasitics \
        -net ${-net} -cell [jadel::kit::cell_name ${-driver}] -instance ${-instance} -arc ${-arc} \
        -when ${-when} -model ${-model} -source ${-source} -form ${-form} -tol ${-tol} -fmax ${-fmax}] $slew]
    if {${-sdf} ne ""} {
        jadel::sdf::write ${-sdf} [dict get $parasitics design] [list $result]
    }
    return $result
}

# Times as seconds, or with a unit suffix as in 40p or 0.04n.
proc jadel::stage::seconds {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp {^([-+0-9.eE]+)([fpnu])s?$} $text - number unit] && [string is double -strict $number]} {
        set value [expr {$number * [dict get $scales $unit]}]
    } elseif {[string is double -strict $text]} {
        set value [expr {double($text)}]
    } else {
        jadel::fail "stage: $what '$text' is not a time"
    }
    if {$value <= 0 || $value > 1e-6} {
        jadel::fail "stage: $what '$text' is not a transition between 0 and 1 us"
    }
    return $value
}

proc jadel::stage::spef_of {net} {
    dict for {name data} [jadel::nets::stages] {
        if {$net in [jadel::nets::drawn_nets $data]} {
            return [jadel::path tests cases $name.spef]
        }
    }
    jadel::fail "stage: no drawn stage holds net $net"
}

# Written Liberty

# Each cell's own file, read once per file and modification time.
proc jadel::stage::cell_model {folder cell} {
    variable liberty_cache
    lassign [jadel::check::liberty_file $folder $cell] place file
    set key [list [file normalize $file] [file mtime $file]]
    if {![dict exists $liberty_cache $key]} {
        dict set liberty_cache $key [jadel::check::read_liberty $file]
    }
    set cells [dict get $liberty_cache $key]
    if {![dict exists $cells $cell]} {
        jadel::fail "stage: $file holds no cell $cell"
    }
    return [dict get $cells $cell]
}

# Arc and side state

# The one timing group that the stage, the ngspice replay and OpenSTA share.
proc jadel::stage::timing {cell_model cell related pin edge when} {
    set groups {}
    foreach group [dict get $cell_model timing] {
        if {[dict get $group pin] eq $pin && [dict get $group related_pin] eq $related
                && [dict get $group timing_type] eq "combinational"} {
            lappend groups $group
        }
    }
    set what "$cell $related->$pin"
    if {![llength $groups]} {
        jadel::fail "stage: the written Liberty has no combinational arc $what"
    }
    set states [lmap group $groups {dict get $group when}]
    set wanted [string map {" " ""} $when]
    if {$wanted eq ""} {
        if {[llength $groups] > 1} {
            jadel::fail "stage: arc $what has [llength $groups] side states; give -when with one of [join $states {, }]"
        }
        set group [lindex $groups 0]
    } else {
        set found [lsearch -exact [lmap state $states {string map {" " ""} $state}] $wanted]
        if {$found < 0} {
            jadel::fail "stage: arc $what has no state '$when'; its states are [join $states {, }]"
        }
        set group [lindex $groups $found]
    }
    foreach table [list cell_$edge ${edge}_transition] {
        if {![dict exists $group tables $table]} {
            jadel::fail "stage: arc $what when '[dict get $group when]' has no $table table"
        }
    }
    switch -- [dict get $group timing_sense] {
        positive_unate {set input $edge}
        negative_unate {set input [expr {$edge eq "rise" ? "fall" : "rise"}]}
        default {jadel::fail "stage: arc $what when '[dict get $group when]' is [dict get $group timing_sense]"}
    }
    return [dict create cell $cell related $related pin $pin edge $edge input_edge $input \
        sense [dict get $group timing_sense] when [dict get $group when] sdf_cond [dict get $group sdf_cond] \
        side [jadel::stage::side_of [dict get $group when] $cell_model $related] \
        delay [dict get $group tables cell_$edge] transition [dict get $group tables ${edge}_transition]]
}

# Our when strings name every side input as a literal joined by &.
proc jadel::stage::side_of {when cell_model related} {
    set side [dict create]
    if {$when ne ""} {
        foreach literal [split [string map {" " ""} $when] &] {
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal - negation name]} {
                jadel::fail "stage: cannot read the state '$when'"
            }
            dict set side $name [expr {$negation eq "" ? 1 : 0}]
        }
    }
    foreach input [jadel::stage::inputs $cell_model] {
        if {$input ne $related && ![dict exists $side $input]} {
            jadel::fail "stage: the state '$when' leaves side input $input without a value"
        }
    }
    return $side
}

proc jadel::stage::inputs {cell_model} {
    set result {}
    dict for {name attributes} [dict get $cell_model pins] {
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
            lappend result $name
        }
    }
    return $result
}

# Every top-level input port but the driven one, tied for the stage: the
# driver's side inputs to the state, each receiver's side inputs to the state
# of its first arc from that pin, each other three-state driver on the net to
# Z, and the drivers of other nets so that they hold their net low.
proc jadel::stage::port_values {data folder setup} {
    set net [dict get $setup net]
    set drawn [jadel::nets::drawn_nets $data]
    if {![dict exists $data instances [dict get $setup instance]]} {
        jadel::fail "stage: no instance [dict get $setup instance] in the stage data"
    }
    set values [dict create]
    set driven ""
    dict for {name entry} [dict get $data instances] {
        set cell [jadel::kit::cell_name [dict get $entry cell]]
        set model [jadel::stage::cell_model $folder $cell]
        set pins [dict get $entry pins]
        set inputs [jadel::stage::inputs $model]
        set outputs {}
        set on {}
        dict for {pin node} $pins {
            if {$pin ni $inputs} {
                lappend outputs $pin
            } elseif {$node eq $net} {
                lappend on $pin
            }
        }
        if {[llength $outputs] != 1 && $name ne [dict get $setup instance]} {
            jadel::fail "stage: instance $name has outputs [join $outputs {, }]; a stage cell other than the driver has one"
        }
        if {$name eq [dict get $setup instance]} {
            set driven [dict get $pins [dict get $setup related]]
            set state [dict get $setup side]
        } elseif {[dict get $pins [lindex $outputs 0]] eq $net} {
            set state [jadel::stage::assignment $model $inputs [lindex $outputs 0] z "$cell on net $net"]
        } elseif {[llength $on]} {
            set state [jadel::stage::receiver_state $model $cell [lindex $on 0]]
        } else {
            set state [jadel::stage::assignment $model $inputs [lindex $outputs 0] 0 \
                "$cell driving [dict get $pins [lindex $outputs 0]]"]
        }
        dict for {pin value} $state {
            set node [dict get $pins $pin]
            if {$node ni $drawn} {
                dict set values $node $value
            }
        }
    }
    return [list $driven $values]
}

proc jadel::stage::receiver_state {model cell pin} {
    foreach group [dict get $model timing] {
        if {[dict get $group related_pin] eq $pin && [dict get $group timing_type] eq "combinational"} {
            return [jadel::stage::side_of [dict get $group when] $model $pin]
        }
    }
    jadel::fail "stage: receiver $cell has no arc from pin $pin"
}

# First input vector, counting up, that sets the output to the level wanted (0, 1 or z).
proc jadel::stage::assignment {model inputs output level what} {
    set attributes [dict get $model pins $output]
    if {![dict exists $attributes function]} {
        jadel::fail "stage: $what has no function on $output"
    }
    set count [llength $inputs]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set state [dict create]
        foreach input $inputs value [jadel::logic::bits $count $vector] {
            dict set state $input $value
        }
        set off [expr {[dict exists $attributes three_state]
            && [jadel::logic::evaluate [dict get $attributes three_state] $state]}]
        if {$level eq "z" ? $off : (!$off && [jadel::logic::evaluate [dict get $attributes function] $state] == $level)} {
            return $state
        }
    }
    jadel::fail "stage: no input state of $what sets $output to $level"
}

# Loads

# Receiver pin capacitance for the edge, every three-state output's
# capacitance, and the active driver's own when it is a three-state output,
# since its tables are indexed by the whole net's capacitance.
# With receivers, a dict of sink pins to {1|2 SLEW}, each such pin
# takes its receiver capacitance for that part of its edge at its slew in seconds.
proc jadel::stage::loads {parasitics folder driver net edge {receivers {}}} {
    set cells [dict create]
    foreach pin [dict get $parasitics nets $net pins] {
        if {[dict exists $pin cell]} {
            set cell [dict get $pin cell]
            dict set cells $cell [jadel::stage::cell_model $folder $cell]
        }
    }
    dict for {other entry} [dict get $parasitics nets] {
        foreach pin [dict get $entry pins] {
            if {[dict exists $pin cell] && ![dict exists $cells [dict get $pin cell]]} {
                dict set cells [dict get $pin cell] [jadel::stage::cell_model $folder [dict get $pin cell]]
            }
        }
    }
    set loads [jadel::reduce::pin_loads $parasitics $cells $driver $edge]
    dict for {node choice} $receivers {
        lassign $choice which slew
        set model [dict get $cells [jadel::stage::pin_cell $parasitics $net $node]]
        set lookup [jadel::stage::receiver_capacitance $model [lindex [split $node :] end] $edge $which [expr {$slew * 1e9}]]
        dict set loads $node [expr {[dict get $lookup value] * 1e3}]
    }
    set cell [jadel::stage::pin_cell $parasitics $net $driver]
    set attributes [dict get $cells $cell pins [lindex [split $driver :] end]]
    if {[dict exists $attributes three_state]} {
        dict set loads $driver [expr {[jadel::check::own_capacitance $attributes ${edge}_transition] * 1e3}]
    }
    return $loads
}

proc jadel::stage::pin_cell {parasitics net node} {
    foreach pin [dict get $parasitics nets $net pins] {
        if {[dict get $pin node] eq $node} {
            if {![dict exists $pin cell]} {
                jadel::fail "stage: pin $node names no cell in the SPEF"
            }
            return [dict get $pin cell]
        }
    }
    jadel::fail "stage: $node is no pin of net $net"
}

# The driver pin of a cell on the net, named by its instance when there are several.
proc jadel::stage::driver_pin {parasitics net cell pin instance} {
    if {![dict exists $parasitics nets $net]} {
        jadel::fail "stage: no net $net; the file holds [join [dict keys [dict get $parasitics nets]] {, }]"
    }
    set found {}
    foreach entry [dict get $parasitics nets $net pins] {
        set node [dict get $entry node]
        if {[dict get $entry direction] in {O B} && [dict exists $entry cell] && [dict get $entry cell] eq $cell
                && [lindex [split $node :] end] eq $pin} {
            lappend found $node
        }
    }
    if {$instance ne ""} {
        if {"$instance:$pin" ni $found} {
            jadel::fail "stage: $instance:$pin is no $cell output on net $net"
        }
        return $instance:$pin
    }
    if {![llength $found]} {
        jadel::fail "stage: no $cell drives net $net from pin $pin"
    }
    if {[llength $found] > 1} {
        jadel::fail "stage: [llength $found] $cell outputs drive net $net; give -instance, one of [join [lmap node $found {lindex [split $node :] 0}] {, }]"
    }
    return [lindex $found 0]
}

proc jadel::stage::sinks {parasitics net driver} {
    set result {}
    foreach entry [dict get $parasitics nets $net pins] {
        set node [dict get $entry node]
        if {$node ne $driver && [dict get $entry direction] eq "I" && [string first : $node] > 0} {
            lappend result $node
        }
    }
    return $result
}

# Net models

# Driving-point pi model (C1 and C2 in fF, R in ohm) and each sink's poles and
# residues from the driver pin, all with the loads attached.
proc jadel::stage::net_model {parasitics net driver loads model tol fmax} {
    set sinks [jadel::stage::sinks $parasitics $net $driver]
    set fits [dict create]
    set whole ""
    switch -- $model {
        awe {
            set reduced [jadel::reduce::awe $parasitics $tol $fmax $loads]
            set network [jadel::rcnet::network [dict get $reduced parasitics] $net $loads]
            foreach sink $sinks {
                dict set fits $sink [dict get $reduced nets $net poles $driver $sink]
            }
            set pi [jadel::stage::pi_of $network $driver]
            set whole $network
        }
        pi3 {
            set reduced [dict get [jadel::reduce::pi3 $parasitics $loads] parasitics]
            if {$reduced ne ""} {
                set network [jadel::rcnet::network $reduced $net $loads]
                set moments [jadel::rcnet::moments $network $driver [expr {2 * $jadel::reduce::highest_order}]]
                foreach sink $sinks {
                    dict set fits $sink [jadel::reduce::pade [dict get $moments $sink] $tol]
                }
                set pi [jadel::stage::pi_of $network $driver]
                set whole $network
            } else {
                # One chain a sink; the driver sees the chain of the sink with the most resistance.
                set models [dict get [jadel::reduce::sink_models $parasitics $loads] $net $driver]
                set farthest ""
                foreach sink $sinks {
                    set entry [dict get $models $sink]
                    set chain [jadel::reduce::pi3_chain $parasitics $net $driver $sink $entry]
                    set own [dict create $sink [dict get $entry load]]
                    set network [jadel::rcnet::network $chain $net $own]
                    set moments [jadel::rcnet::moments $network $driver [expr {2 * $jadel::reduce::highest_order}]]
                    dict set fits $sink [jadel::reduce::pade [dict get $moments $sink] $tol]
                    if {$farthest eq "" || [dict get $entry resistance] > [lindex $farthest 0]} {
                        set farthest [list [dict get $entry resistance] $network]
                    }
                }
                set pi [jadel::stage::pi_of [lindex $farthest 1] $driver]
            }
        }
        lumped {
            set models [dict get [jadel::reduce::sink_models $parasitics $loads] $net $driver]
            set total ""
            foreach sink $sinks {
                set entry [dict get $models $sink]
                set total [expr {[dict get $entry capacitance] + [dict get $entry load]}]
                set tau [expr {0.9 * [dict get $entry resistance] * $total * 1e-15 / log(10.0)}]
                if {$tau <= 0} {
                    jadel::fail "stage: sink $sink of net $net has no resistance to its driver"
                }
                dict set fits $sink [dict create order 1 poles [list [expr {-1.0 / $tau}]] residues [list [expr {1.0 / $tau}]]]
            }
            if {$total eq ""} {
                set network [jadel::rcnet::network $parasitics $net $loads]
                set total [jadel::rcnet::total_capacitance $network]
            }
            set pi [dict create c1 $total r 0.0 c2 0.0]
        }
    }
    return [dict create pi $pi sinks $fits network $whole]
}

proc jadel::stage::pi_of {network driver} {
    set moments [jadel::rcnet::moments $network $driver 3]
    return [jadel::stage::pi_model {*}[jadel::rcnet::admittance $network $moments 3]]
}

# Pi model from y1 to y3 of Y(s) = y1 s + y2 s^2 + y3 s^3: C2 = y2^2 / y3,
# R = -y3^2 / y2^3, C1 = y1 - C2.
proc jadel::stage::pi_model {y1 y2 y3} {
    if {$y1 <= 0} {
        jadel::fail "stage: the net has no capacitance at its driver"
    }
    if {$y2 >= 0 || $y3 <= 0} {
        return [dict create c1 $y1 r 0.0 c2 0.0]
    }
    set c2 [expr {$y2 * $y2 / $y3}]
    set r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    set c1 [expr {$y1 - $c2}]

    # A pi whose C1 comes out below zero keeps its total, nearly all behind R,
    # and a C1 small enough to hold no charge but to keep the form proper.
    if {$c1 < 1e-6 * $y1} {
        set c1 [expr {1e-6 * $y1}]
        set c2 [expr {$y1 - $c1}]
    }
    return [dict create c1 $c1 r $r c2 $c2]
}

# Levels

# Fractions of the swing, counted along the output edge, where delay and slew are measured.
proc jadel::stage::levels {thresholds edge} {
    set derate [dict get $thresholds slew_derate_from_library]
    set middle [expr {[dict get $thresholds output_threshold_pct_$edge] / 100.0}]
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
    if {$edge eq "fall"} {
        return [dict create middle [expr {1.0 - $middle}] low [expr {1.0 - $upper}] high [expr {1.0 - $lower}] derate $derate]
    }
    return [dict create middle $middle low $lower high $upper derate $derate]
}

# Waveforms

# A waveform is a fit {poles residues} driven by a unit ramp from t0 over dt;
# its value at a time comes from jadel::reduce::ramp_response.
proc jadel::stage::value {waveform time} {
    return [jadel::reduce::ramp_response [dict get $waveform fit] [dict get $waveform dt] \
        [expr {$time - [dict get $waveform t0]}]]
}

# First time a rising waveform reaches level, by doubling and then bisection.
proc jadel::stage::crossing {waveform level} {
    variable bisections
    set low [dict get $waveform t0]
    set slowest [tcl::mathfunc::max {*}[lmap pole [dict get $waveform fit poles] {expr {-1.0 / $pole}}]]
    set span [expr {[dict get $waveform dt] + $slowest}]
    set high [expr {$low + $span}]
    set count 0
    while {[jadel::stage::value $waveform $high] < $level} {
        set low $high
        set high [expr {$high + $span}]
        set span [expr {2.0 * $span}]
        if {[incr count] > 60} {
            jadel::fail "stage: a waveform never reaches [format %.3g $level] of the swing"
        }
    }
    for {set i 0} {$i < $bisections} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[jadel::stage::value $waveform $middle] >= $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc jadel::stage::measure {waveform levels} {
    set middle [jadel::stage::crossing $waveform [dict get $levels middle]]
    set low [jadel::stage::crossing $waveform [dict get $levels low]]
    set high [jadel::stage::crossing $waveform [dict get $levels high]]
    return [list $middle [expr {($high - $low) / [dict get $levels derate]}] $low $high]
}

proc jadel::stage::single_pole {tau} {
    return [dict create poles [list [expr {-1.0 / $tau}]] residues [list [expr {1.0 / $tau}]]]
}

# Thevenin source (ramp from t0 over dt behind rd) into the pi model: the driver
# pin and the far end of the pi, with Y(s) = s C1 + s C2 / (1 + s R C2), as
# H(s) = (1 + s a) / (1 + s b + s^2 c) and 1 / (1 + s b + s^2 c).
proc jadel::stage::pi_response {pi rd} {
    set rd [expr {max($rd, 1e-3)}]
    set c1 [expr {[dict get $pi c1] * 1e-15}]
    set c2 [expr {[dict get $pi c2] * 1e-15}]
    set r [dict get $pi r]
    set a [expr {$r * $c2}]
    set b [expr {$r * $c2 + $rd * ($c1 + $c2)}]
    set c [expr {$r * $c2 * $rd * $c1}]
    if {$r == 0 || $c2 == 0} {
        set tau [expr {$rd * ($c1 + $c2)}]
        return [list [jadel::stage::single_pole $tau] [jadel::stage::single_pole $tau]]
    }
    set root [expr {sqrt(max(0.0, $b * $b - 4.0 * $c))}]
    set p1 [expr {(-$b + $root) / (2.0 * $c)}]
    set p2 [expr {(-$b - $root) / (2.0 * $c)}]
    if {abs($p1 - $p2) <= 1e-9 * abs($p2)} {
        set p1 [expr {$p1 * (1.0 - 1e-6)}]
        set p2 [expr {$p2 * (1.0 + 1e-6)}]
    }
    set pin [dict create poles [list $p1 $p2] residues [list \
        [expr {(1.0 + $p1 * $a) / ($c * ($p1 - $p2))}] [expr {(1.0 + $p2 * $a) / ($c * ($p2 - $p1))}]]]
    set far [dict create poles [list $p1 $p2] residues [list \
        [expr {1.0 / ($c * ($p1 - $p2))}] [expr {1.0 / ($c * ($p2 - $p1))}]]]
    return [list $pin $far]
}

# Product of two transfer functions in pole and residue form; the residue at
# each pole is its own residue times the other function there.
proc jadel::stage::cascade {first second} {
    set moved {}
    foreach pole [dict get $first poles] {
        foreach other [dict get $second poles] {
            if {abs($pole - $other) <= 1e-9 * abs($other)} {
                set pole [expr {$pole * (1.0 + 1e-6)}]
            }
        }
        lappend moved $pole
    }
    set first [dict replace $first poles $moved]
    set poles {}
    set residues {}
    foreach {one two} [list $first $second $second $first] {
        foreach pole [dict get $one poles] residue [dict get $one residues] {
            lappend poles $pole
            lappend residues [expr {$residue * [jadel::stage::transfer $two $pole]}]
        }
    }
    return [dict create poles $poles residues $residues]
}

proc jadel::stage::transfer {fit s} {
    set sum 0.0
    foreach pole [dict get $fit poles] residue [dict get $fit residues] {
        set sum [expr {$sum + $residue / ($s - $pole)}]
    }
    return $sum
}

# Thevenin driver

# First time a ramp from 0 over dt, through one pole of time constant tau,
# reaches level: in closed form once the ramp has ended, by Newton before.
proc jadel::stage::pole_crossing {tau dt level} {
    set after [expr {log($tau / $dt) + $dt / $tau + log(1.0 - exp(-$dt / $tau)) - log(1.0 - $level)}]
    if {$tau * $after >= $dt} {
        return [expr {$tau * $after}]
    }
    set time [expr {min($dt, $level * $dt + $tau)}]
    for {set i 0} {$i < 50} {incr i} {
        set decay [expr {exp(-$time / $tau)}]
        set step [expr {($time - $tau + $tau * $decay - $level * $dt) / (1.0 - $decay)}]
        set time [expr {$time - $step}]
        if {abs($step) <= 1e-9 * $time} {
            return $time
        }
    }
    jadel::fail "stage: no crossing of [format %.3g $level] behind a [format %.3g $tau] s pole"
}

# Ramp start and duration that give the table's delay and slew behind rd on a
# lumped load; rd must leave the edge faster than the table's.
proc jadel::stage::ramp_for {rd load delay slew levels} {
    variable bisections
    set tau [expr {$rd * $load}]
    set low [dict get $levels low]
    set high [dict get $levels high]
    set measured [expr {$slew * [dict get $levels derate]}]
    set shortest 0.0
    set longest [expr {$measured / ($high - $low)}]
    for {set i 0} {$i < $bisections} {incr i} {
        set dt [expr {0.5 * ($shortest + $longest)}]
        set width [expr {[jadel::stage::pole_crossing $tau $dt $high] - [jadel::stage::pole_crossing $tau $dt $low]}]
        if {$width >= $measured} {
            set longest $dt
        } else {
            set shortest $dt
        }
    }
    set dt [expr {0.5 * ($shortest + $longest)}]
    return [dict create t0 [expr {$delay - [jadel::stage::pole_crossing $tau $dt [dict get $levels middle]]}] dt $dt]
}

# rd follows the table's slew slope against load, as an RC edge's slew grows
# with R C; where that rd alone would make the edge slower than the table's,
# it is held just below and the result says so.
proc jadel::stage::thevenin {setup slew load levels} {
    variable rd_load_step
    set flags {}
    set heavier [expr {$load * (1.0 + $rd_load_step)}]
    lassign [jadel::stage::table_point $setup delay $slew $load] delay flag
    lappend flags {*}$flag
    lassign [jadel::stage::table_point $setup transition $slew $load] transition flag
    lappend flags {*}$flag
    lassign [jadel::stage::table_point $setup transition $slew $heavier] slower flag
    lappend flags {*}$flag
    set ratio [expr {log((1.0 - [dict get $levels low]) / (1.0 - [dict get $levels high]))}]
    set derate [dict get $levels derate]
    set rd [expr {($slower - $transition) * $derate / (($heavier - $load) * $ratio)}]
    set most [expr {0.999 * $transition * $derate / ($load * $ratio)}]
    set limited 0
    if {$rd > $most} {
        set rd $most
        set limited 1
    } elseif {$rd <= 0} {
        jadel::fail "stage: [dict get $setup cell] [dict get $setup edge]_transition does not grow with load at [format %.4g $load] F"
    }
    set source [jadel::stage::ramp_for $rd $load $delay $transition $levels]
    return [dict merge $source [dict create rd $rd table_delay $delay table_transition $transition \
        rd_limited $limited outside $flags]]
}

# Table value at (slew, load) in seconds and farads, and a note when it is extrapolated.
proc jadel::stage::table_point {setup kind slew load} {
    set table [dict get $setup $kind]
    set lookup [jadel::table::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
        [expr {$slew * 1e9}] [expr {$load * 1e12}]]
    set flag {}
    if {[dict get $lookup extrapolated]} {
        set flag [list [format "%s %s at %.4g ns, %.4g pF" [dict get $setup cell] \
            [expr {$kind eq "delay" ? "cell_[dict get $setup edge]" : "[dict get $setup edge]_transition"}] \
            [expr {$slew * 1e9}] [expr {$load * 1e12}]]]
    }
    return [list [expr {[dict get $lookup value] * 1e-9}] $flag]
}

# Preparing and evaluating a stage

# Charge the pi model takes beyond Ceff's, over the swing's share at the threshold.
proc jadel::stage::charge_gap {prepared slew ceff} {
    set pi [dict get $prepared pi]
    set levels [dict get $prepared levels]
    set source [jadel::stage::thevenin $prepared $slew $ceff $levels]
    lassign [jadel::stage::pi_response $pi [dict get $source rd]] pin far
    set time [dict get $source table_delay]
    set charge [expr {[dict get $pi c1] * 1e-15 * [jadel::stage::value [dict merge $source [dict create fit $pin]] $time]
        + [dict get $pi c2] * 1e-15 * [jadel::stage::value [dict merge $source [dict create fit $far]] $time]}]
    return [expr {$charge / [dict get $levels middle] - $ceff}]
}

# How the source drives the net: the current integrates awe's reduced network
# with the output's own capacitance at the driver pin, and drives the pi model
# of pi3 and lumped alone, which it can do for awe as well for a comparison.
# The Thevenin source always drives the pi model.
proc jadel::stage::form {model form source} {
    variable forms
    if {$form ne "" && $form ni $forms} {
        jadel::fail "stage: unknown form '$form'; use [join $forms {, }]"
    }
    if {$form eq "network" && $model ne "awe"} {
        jadel::fail "stage: the network form takes the awe model, not $model"
    }
    if {$form eq "network" && $source ne "current"} {
        jadel::fail "stage: the network form takes the current source, not $source"
    }
    if {$form eq ""} {
        return [expr {$model eq "awe" && $source eq "current" ? "network" : "pi"}]
    }
    return $form
}

proc jadel::stage::prepare {args} {
    set options [jadel::reduce::options stage $args [dict create -liberty "" -corner typical -parasitics "" \
        -net "" -cell "" -instance "" -arc "" -when "" -model awe -source current -form "" -receivers {} \
        -tol 0.01 -fmax 100e9 -until 0.9]]
    dict with options {}
    set form [jadel::stage::form ${-model} ${-form} ${-source}]
    lassign ${-arc} related pin edge
    set cell_model [jadel::stage::cell_model ${-liberty} ${-cell}]
    set setup [jadel::stage::timing $cell_model ${-cell} $related $pin $edge ${-when}]
    set driver [jadel::stage::driver_pin ${-parasitics} ${-net} ${-cell} $pin ${-instance}]
    set loads [jadel::stage::loads ${-parasitics} ${-liberty} $driver ${-net} $edge ${-receivers}]
    set model [jadel::stage::net_model ${-parasitics} ${-net} $driver $loads ${-model} ${-tol} ${-fmax}]
    set thresholds [jadel::kit::thresholds [jadel::kit::header_text ${-corner}]]

    # Receivers' slew ranges, for the flag on a sink slew beyond them
    set ranges [dict create]
    foreach sink [dict keys [dict get $model sinks]] {
        set receiver [jadel::stage::cell_model ${-liberty} [jadel::stage::pin_cell ${-parasitics} ${-net} $sink]]
        set slews {}
        foreach group [dict get $receiver timing] {
            if {[dict get $group related_pin] eq [lindex [split $sink :] end]} {
                dict for {kind table} [dict get $group tables] {
                    lappend slews {*}[dict get $table index_1]
                }
            }
        }
        if {[llength $slews]} {
            dict set ranges $sink [list [tcl::mathfunc::min {*}$slews] [tcl::mathfunc::max {*}$slews]]
        }
    }
    # Drivers of coupled nets, each holding its net low
    set holders [dict create]
    set network [dict get $model network]
    if {$network ne ""} {
        foreach node [dict get $network held] {
            set other [lindex [dict get $network member] [dict get $network index $node]]
            set cell [jadel::stage::pin_cell ${-parasitics} $other $node]
            set cell_model [jadel::stage::cell_model ${-liberty} $cell]
            set output [lindex [split $node :] end]
            dict set holders $node [dict create cell $cell pin $output state [jadel::stage::assignment $cell_model \
                [jadel::stage::inputs $cell_model] $output 0 "$cell holding net $other"]]
        }
    }
    return [dict merge $setup [dict create net ${-net} design [dict get ${-parasitics} design] \
        driver $driver instance [lindex [split $driver :] 0] cell ${-cell} model ${-model} source ${-source} form $form \
        corner ${-corner} loads $loads pi [dict get $model pi] fits [dict get $model sinks] \
        network $network holders $holders levels [jadel::stage::levels $thresholds $edge] ranges $ranges \
        until [jadel::stage::until ${-until}]]]
}

# The share of the edge that every waveform must pass before the integration
# stops. The figures need 0.9; a waveform's tail, which the next stage of a
# path sees, needs more.
proc jadel::stage::until {share} {
    if {![string is double -strict $share] || $share < 0.9 || $share > 0.99} {
        jadel::fail "stage: -until is a share of the edge from 0.9 to 0.99, not '$share'"
    }
    return $share
}

# A stage prepared without -until runs to 0.9.
proc jadel::stage::until_share {prepared} {
    return [expr {[dict exists $prepared until] ? [dict get $prepared until] : 0.9}]
}

# Receivers take their first capacitance until their own input crosses its
# threshold and their second after it, as Liberty's receiver_capacitance1 and
# receiver_capacitance2 say. The stage is timed once on the pin capacitances
# to find each sink's slew, then once on each receiver capacitance at that
# slew, and every waveform takes its delay and low crossing from the first of
# these and the rise from its threshold to its high crossing from the second.
# The receivers' slews are those of the stage they load, so the lookup is
# repeated on the composed slews until none moves by more than 0.5% between
# the slew looked up and the one it gives, at most receiver_passes times; a
# stage whose slews still move says so in its notes.
proc jadel::stage::timed {arguments slew} {
    variable receiver_passes
    set plain [jadel::stage::prepare {*}$arguments]
    set result [jadel::stage::evaluate $plain $slew]
    set liberty [dict get $arguments -liberty]
    set receiving {}
    dict for {sink entry} [dict get $result sinks] {
        set model [jadel::stage::cell_model $liberty [jadel::stage::pin_cell [dict get $arguments -parasitics] \
            [dict get $arguments -net] $sink]]
        if {[jadel::stage::has_receiver $model [lindex [split $sink :] end]]} {
            lappend receiving $sink
        }
    }
    if {![llength $receiving]} {
        return $result
    }
    set looked [dict create]
    foreach sink $receiving {
        dict set looked $sink [dict get $result sinks $sink transition]
    }
    for {set pass 1} {$pass <= $receiver_passes} {incr pass} {
        set first [dict create]
        set second [dict create]
        foreach sink $receiving {
            dict set first $sink [list 1 [dict get $looked $sink]]
            dict set second $sink [list 2 [dict get $looked $sink]]
        }
        set early [jadel::stage::evaluate [jadel::stage::prepare {*}$arguments -receivers $first] $slew]
        set late [jadel::stage::evaluate [jadel::stage::prepare {*}$arguments -receivers $second] $slew]
        set next [jadel::stage::compose $early $late [dict get $plain levels]]
        set moved 0.0
        foreach sink $receiving {
            set before [dict get $looked $sink]
            set after [dict get $next sinks $sink transition]
            set moved [expr {max($moved, abs($after - $before) / $before)}]

            # Halfway from the second pass on, since a slew that overshoots its
            # receivers' capacitance swings about its fixed point.
            dict set looked $sink [expr {$pass == 1 ? $after : 0.5 * ($before + $after)}]
        }
        set result [dict replace $next receiver_passes $pass]
        if {$moved <= 0.005} {
            return $result
        }
    }
    dict lappend result notes [format "receivers' slews still moved by %.2f%% after %d passes" [expr {100.0 * $moved}] $receiver_passes]
    return $result
}

proc jadel::stage::has_receiver {cell_model pin} {
    return [dict exists $cell_model pins $pin receiver_capacitance]
}

proc jadel::stage::compose {early late levels} {
    set derate [dict get $levels derate]
    set result $early
    set high [expr {[dict get $early delay] + [dict get $late high] - [dict get $late delay]}]
    dict set result high $high
    dict set result transition [expr {($high - [dict get $early low]) / $derate}]
    if {[dict exists $late tails]} {
        dict set result tails [dict get $late tails]
    }
    dict for {sink entry} [dict get $early sinks] {
        set other [dict get $late sinks $sink]
        set high [expr {[dict get $entry delay] + [dict get $other high] - [dict get $other delay]}]
        dict set result sinks $sink high $high
        dict set result sinks $sink transition [expr {($high - [dict get $entry low]) / $derate}]
    }
    return $result
}

proc jadel::stage::evaluate {prepared slew} {
    if {[dict get $prepared source] eq "thevenin"} {
        return [jadel::stage::evaluate_thevenin $prepared $slew]
    }
    return [jadel::stage::evaluate_current $prepared $slew]
}

# Ceff is the capacitance that takes from the source the charge the pi model
# takes up to the moment the source on Ceff crosses the output threshold. It
# lies between C1 and the total, and the Illinois form of regula falsi finds it.
proc jadel::stage::evaluate_thevenin {prepared slew} {
    variable ceff_iterations
    variable ceff_tolerance
    set pi [dict get $prepared pi]
    set levels [dict get $prepared levels]
    set total [expr {([dict get $pi c1] + [dict get $pi c2]) * 1e-15}]
    set low [expr {[dict get $pi c1] * 1e-15}]
    set high $total
    set high_gap [jadel::stage::charge_gap $prepared $slew $high]
    set iteration 1
    if {$high_gap >= -$ceff_tolerance * $high} {
        set ceff $high
    } elseif {[set low_gap [jadel::stage::charge_gap $prepared $slew $low]] <= 0} {
        jadel::fail "stage: Ceff of [dict get $prepared driver] on [dict get $prepared net] lies below C1 of its pi model"
    } else {
        set iteration 2
        set side 0
        set converged 0
        for {} {$iteration <= $ceff_iterations} {incr iteration} {
            set ceff [expr {($low * $high_gap - $high * $low_gap) / ($high_gap - $low_gap)}]
            set gap [jadel::stage::charge_gap $prepared $slew $ceff]
            if {abs($gap) <= $ceff_tolerance * $ceff || $high - $low <= $ceff_tolerance * $ceff} {
                set converged 1
                break
            }
            if {$gap > 0} {
                set low $ceff
                set low_gap $gap
                if {$side > 0} {
                    set high_gap [expr {0.5 * $high_gap}]
                }
                set side 1
            } else {
                set high $ceff
                set high_gap $gap
                if {$side < 0} {
                    set low_gap [expr {0.5 * $low_gap}]
                }
                set side -1
            }
        }
        if {!$converged} {
            jadel::fail "stage: Ceff of [dict get $prepared driver] on [dict get $prepared net] did not settle in $ceff_iterations steps"
        }
    }
    set source [jadel::stage::thevenin $prepared $slew $ceff $levels]
    lassign [jadel::stage::pi_response $pi [dict get $source rd]] pin far
    set waveform [dict merge $source [dict create fit $pin]]
    set figures [jadel::stage::measure $waveform $levels]

    set arrivals [dict create]
    dict for {sink fit} [dict get $prepared fits] {
        set response [dict merge $source [dict create fit [jadel::stage::cascade $pin $fit]]]
        dict set arrivals $sink [jadel::stage::measure $response $levels]
    }
    set notes {}
    if {[dict get $source rd_limited]} {
        lappend notes "rd held below the table's slew"
    }
    return [jadel::stage::result $prepared $slew $ceff $total $figures $arrivals \
        [dict get $source outside] $notes [dict create thevenin [dict create t0 [dict get $source t0] \
            dt [dict get $source dt] rd [dict get $source rd] rd_limited [dict get $source rd_limited]] \
            iterations $iteration]]
}

# The stage's result, with a flag on each sink slew beyond its receiver's slew index.
proc jadel::stage::result {prepared slew ceff total figures arrivals outside notes extra} {
    lassign $figures delay transition low high
    set sinks [dict create]
    dict for {sink figures} $arrivals {
        lassign $figures arrival sink_transition sink_low sink_high
        set beyond 0
        if {[dict exists $prepared ranges $sink]} {
            lassign [dict get $prepared ranges $sink] least most
            set value [expr {$sink_transition * 1e9}]
            if {$value < $least || $value > $most} {
                set beyond 1
                lappend outside [format "%s slew %.4g ns beyond its tables' %.4g to %.4g ns" $sink $value $least $most]
            }
        }
        dict set sinks $sink [dict create delay $arrival wire [expr {$arrival - $delay}] \
            transition $sink_transition low $sink_low high $sink_high outside_grid $beyond]
    }
    return [dict merge [dict create net [dict get $prepared net] design [dict get $prepared design] \
        driver [dict get $prepared driver] instance [dict get $prepared instance] cell [dict get $prepared cell] \
        related [dict get $prepared related] pin [dict get $prepared pin] edge [dict get $prepared edge] \
        input_edge [dict get $prepared input_edge] when [dict get $prepared when] sdf_cond [dict get $prepared sdf_cond] \
        slew $slew model [dict get $prepared model] source [dict get $prepared source] form [dict get $prepared form] \
        ceff [expr {$ceff * 1e15}] total [expr {$total * 1e15}] pi [dict get $prepared pi] \
        delay $delay transition $transition low $low high $high sinks $sinks \
        extrapolated [expr {[llength $outside] > 0}] outside $outside notes $notes] $extra]
}

# Current-source driver

# The cell's own output current at the arc's final input state, as a function
# of the share x of the output edge done, from an ngspice sweep of the output
# voltage across the characterised netlist.
proc jadel::stage::output_current {prepared} {
    set state [jadel::stage::final_state $prepared]
    set vdd [dict get [jadel::kit::corner [dict get $prepared corner]] vdd]
    set edge [dict get $prepared edge]
    set sweep [jadel::stage::sweep [dict get $prepared corner] [dict get $prepared cell] [dict get $prepared pin] \
        $state 0.0 $vdd]
    set curve {}
    foreach {voltage current} $sweep {
        if {$edge eq "rise"} {
            lappend curve [list [expr {$voltage / $vdd}] $current]
        } else {
            lappend curve [list [expr {1.0 - $voltage / $vdd}] [expr {-$current}]]
        }
    }
    return [dict create vdd $vdd curve [lsort -real -index 0 $curve]]
}

# The arc's inputs once the related pin has switched
proc jadel::stage::final_state {prepared} {
    set state [dict get $prepared side]
    dict set state [dict get $prepared related] [expr {[dict get $prepared input_edge] eq "rise" ? 1 : 0}]
    return $state
}

# A deck of the cell alone with its output pin on node out and its inputs in
# the state given, from a template of the output's own decks.
proc jadel::stage::output_deck {template corner cell pin state what mapping} {
    set netlist [jadel::build_path extract $cell.spice]
    if {![file readable $netlist]} {
        jadel::fail "stage: no characterised netlist $netlist for the $what of $cell"
    }
    set vdd [dict get [jadel::kit::corner $corner] vdd]
    set nodes [jadel::deck::ports [jadel::kit::cdl_ports $cell] \
        [dict merge [jadel::deck::side_nodes $state] [dict create $pin out]] ""]
    return [jadel::deck::fill [jadel::deck::template $template] [dict merge [dict create \
        CELL $cell PIN $pin STATE [jadel::logic::when $state] HEADER [jadel::spice::header $corner] \
        NETLIST $netlist VDD [jadel::deck::number $vdd] PORTS $nodes] $mapping]]
}

# Current into the output node against its voltage, {voltage current ...},
# with the inputs in the state given, in 200 steps from start to stop. Runs are
# cached like any deck, and in memory within a run.
proc jadel::stage::sweep {corner cell pin state start stop} {
    variable sweep_cache
    set key [list $corner $cell $pin $state $start $stop]
    if {[info exists sweep_cache($key)]} {
        return $sweep_cache($key)
    }
    set text [jadel::stage::output_deck current $corner $cell $pin $state "output current" [dict create \
        START [jadel::deck::number $start] STOP [jadel::deck::number $stop] \
        STEP [jadel::deck::number [expr {($stop - $start) / 200.0}]]]]
    set name current/$corner/$cell/${pin}_[join [lmap {port value} $state {string cat $port $value}] _]_[format %.3g $start]
    set runs [jadel::spice::run_decks [list [dict create name $name text $text]]]
    set points {}
    foreach line [split [dict get $runs $name log] \n] {
        if {[regexp {^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$} $line - voltage current]} {
            lappend points $voltage $current
        }
    }
    if {[llength $points] != 402} {
        jadel::fail "stage: the output current sweep of $cell $pin gave [expr {[llength $points] / 2}] points, not 201"
    }
    set sweep_cache($key) $points
    return $points
}

# Charge the output node holds besides the load, as one capacitance in farads:
# a triangle of 1 ns up and 1 ns down on the output pin, with the inputs in the
# state given. The channel current is the same at each voltage going up and
# coming down, so half the difference of the two integrals is the stored
# charge, and over VDD the capacitance. Runs are cached like any deck, and in
# memory within a run.
proc jadel::stage::output_charge {corner cell pin state} {
    variable charge_cache
    variable charge_ramp
    set key [list $corner $cell $pin $state]
    if {[info exists charge_cache($key)]} {
        return $charge_cache($key)
    }
    set text [jadel::stage::output_deck output_charge $corner $cell $pin $state "output charge" [dict create \
        RAMP [jadel::deck::number $charge_ramp] END [jadel::deck::number [expr {2.0 * $charge_ramp}]] \
        STEP [jadel::deck::number $jadel::deck::step] \
        TMAX [jadel::deck::number [jadel::deck::internal_step $charge_ramp]]]]
    set vdd [dict get [jadel::kit::corner $corner] vdd]
    set name charge/$corner/$cell/${pin}_[join [lmap {port value} $state {string cat $port $value}] _]
    set runs [jadel::spice::run_decks [list [dict create name $name text $text values {up down}]]]
    set values [jadel::spice::values [dict get $runs $name log] {up down}]

    # i(vout) flows into the source, so the charge into the cell is negative.
    set charge [expr {-0.5 * ([dict get $values up] - [dict get $values down])}]
    if {$charge <= 0} {
        jadel::fail "stage: the output of $cell $pin holds no charge ([format %.4g $charge] C) when [jadel::logic::when $state]"
    }
    set charge_cache($key) [expr {$charge / $vdd}]
    return $charge_cache($key)
}

# F(x), the integral of VDD over the current from 0 to x, in seconds per farad:
# a load C on the current alone reaches x at C F(x). The curve ends short of
# the rail, where the current falls to nothing.
proc jadel::stage::charge_integral {current} {
    set vdd [dict get $current vdd]
    set xs {}
    set fs {}
    set is {}
    set total 0.0
    set previous ""
    foreach point [dict get $current curve] {
        lassign $point x i
        if {$x > 0.985} {
            break
        }
        if {$i <= 0} {
            jadel::fail "stage: the output current is not positive at [format %.3f $x] of the edge"
        }
        if {$previous ne ""} {
            lassign $previous px pi
            set total [expr {$total + 0.5 * ($x - $px) * ($vdd / $i + $vdd / $pi)}]
        }
        lappend xs $x
        lappend fs $total
        lappend is $i
        set previous $point
    }
    return [dict create x $xs f $fs i $is vdd $vdd]
}

# Linear interpolation on a sorted axis, the end intervals extended.
proc jadel::stage::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    return [expr {[lindex $ys $low] + ($x - $x0) * ([lindex $ys $high] - [lindex $ys $low]) / ($x1 - $x0)}]
}

# Time u after t0 at which the gate g = 1 - exp(-u / tau) has let through the
# integral target, u - tau (1 - exp(-u / tau)).
proc jadel::stage::gate_time {tau target} {
    variable bisections
    if {$tau <= 0} {
        return $target
    }
    set low 0.0
    set high [expr {$target + $tau}]
    for {set i 0} {$i < $bisections} {incr i} {
        set u [expr {0.5 * ($low + $high)}]
        if {$u - $tau * (1.0 - exp(-$u / $tau)) >= $target} {
            set high $u
        } else {
            set low $u
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Mean of the gate over the step from t, so that a gate opening inside a step
# lets through the charge of the part after it.
proc jadel::stage::gate_share {t step t0 tau} {
    set end [expr {$t + $step}]
    if {$end <= $t0} {
        return 0.0
    }
    set start [expr {max($t, $t0)}]
    if {$tau <= 0} {
        return [expr {($end - $start) / $step}]
    }
    return [expr {($end - $start - $tau * (exp(-($start - $t0) / $tau) - exp(-($end - $t0) / $tau))) / $step}]
}

# Gate start and time constant that give the table's delay and slew on a lumped
# load. Where the current at once fully on is already slower than the table's
# slew, the gate opens at a step and the current is scaled up until it is not.
proc jadel::stage::gate_fit {integral load delay slew levels} {
    variable bisections
    set xs [dict get $integral x]
    set fs [dict get $integral f]
    set low [expr {$load * [jadel::stage::interpolate $xs $fs [dict get $levels low]]}]
    set middle [expr {$load * [jadel::stage::interpolate $xs $fs [dict get $levels middle]]}]
    set high [expr {$load * [jadel::stage::interpolate $xs $fs [dict get $levels high]]}]
    set measured [expr {$slew * [dict get $levels derate]}]
    if {$high - $low >= $measured} {
        set scale [expr {($high - $low) / $measured}]
        return [dict create t0 [expr {$delay - $middle / $scale}] tau 0.0 scale $scale]
    }
    set least 0.0
    set most $measured
    while {[jadel::stage::gate_time $most $high] - [jadel::stage::gate_time $most $low] < $measured} {
        set most [expr {2.0 * $most}]
    }
    for {set i 0} {$i < $bisections} {incr i} {
        set tau [expr {0.5 * ($least + $most)}]
        if {[jadel::stage::gate_time $tau $high] - [jadel::stage::gate_time $tau $low] >= $measured} {
            set most $tau
        } else {
            set least $tau
        }
    }
    set tau [expr {0.5 * ($least + $most)}]
    return [dict create t0 [expr {$delay - [jadel::stage::gate_time $tau $middle]}] tau $tau scale 1.0]
}

# The pi model's near and far nodes under the gated current, by the
# trapezoidal rule with the current taken at mid-step, and each sink's poles
# driven by the near node, exactly for a near node straight over each step.
# Returns samples {t near charge sink ...}, with the edge's share done at each
# node and the charge the current has delivered over VDD; stops once every
# waveform is past the share until, 0.9 unless a path asks for its tails.
proc jadel::stage::simulate {pi integral source fits step {until 0.9}} {
    variable step_limit
    set c1 [expr {[dict get $pi c1] * 1e-15}]
    set c2 [expr {[dict get $pi c2] * 1e-15}]
    set r [dict get $pi r]
    set xs [dict get $integral x]
    set is [dict get $integral i]
    set drive [expr {[dict get $source scale] / [dict get $integral vdd]}]
    set t0 [dict get $source t0]
    set tau [dict get $source tau]
    set lumped [expr {$r == 0 || $c2 == 0}]
    if {$lumped} {
        set c1 [expr {$c1 + $c2}]
    } else {
        set a [expr {1.0 / ($r * $c1)}]
        set b [expr {1.0 / ($r * $c2)}]
        set m11 [expr {1.0 + 0.5 * $step * $a}]
        set m12 [expr {-0.5 * $step * $a}]
        set m21 [expr {-0.5 * $step * $b}]
        set m22 [expr {1.0 + 0.5 * $step * $b}]
        set det [expr {$m11 * $m22 - $m12 * $m21}]
    }
    set sinks [jadel::stage::sink_poles $fits $step]
    set t [expr {min($t0, 0.0)}]
    set near 0.0
    set far 0.0
    set charge 0.0
    set samples [list [list $t 0.0 0.0 {*}[lrepeat [llength $sinks] 0.0]]]
    for {set count 0} {$count < $step_limit} {incr count} {
        set gate [jadel::stage::gate_share $t $step $t0 $tau]
        if {$lumped} {
            set slope [expr {$gate * $drive * [jadel::stage::interpolate $xs $is [expr {min($near, 0.985)}]] / $c1}]
            set guess [expr {min($near + 0.5 * $step * $slope, 0.985)}]
            set delivered [expr {$step * $gate * $drive * [jadel::stage::interpolate $xs $is $guess]}]
            set next [expr {$near + $delivered / $c1}]
            set next_far $next
        } else {
            set slope [expr {$a * ($far - $near) + $gate * $drive * [jadel::stage::interpolate $xs $is [expr {min($near, 0.985)}]] / $c1}]
            set guess [expr {min($near + 0.5 * $step * $slope, 0.985)}]
            set delivered [expr {$step * $gate * $drive * [jadel::stage::interpolate $xs $is $guess]}]
            set injected [expr {$delivered / $c1}]
            set right1 [expr {$near + 0.5 * $step * $a * ($far - $near) + $injected}]
            set right2 [expr {$far + 0.5 * $step * $b * ($near - $far)}]
            set next [expr {($right1 * $m22 - $m12 * $right2) / $det}]
            set next_far [expr {($m11 * $right2 - $m21 * $right1) / $det}]
        }
        lassign [jadel::stage::sink_step $sinks $near $next $step] sinks values
        set near $next
        set far $next_far
        set charge [expr {$charge + $delivered}]
        set t [expr {$t + $step}]
        lappend samples [list $t $near $charge {*}$values]
        if {$near > $until && [tcl::mathfunc::min 1.0 {*}$values] > $until} {
            return $samples
        }
    }
    jadel::fail "stage: the waveforms did not pass $until of the edge in $step_limit steps"
}

# Each sink's poles, residues and decays over one step, and its states.
proc jadel::stage::sink_poles {fits step} {
    set result {}
    foreach sink [dict keys $fits] {
        set poles [dict get $fits $sink poles]
        lappend result [list $poles [dict get $fits $sink residues] \
            [lmap p $poles {expr {exp($p * $step)}}] [lrepeat [llength $poles] 0.0]]
    }
    return $result
}

# One step of every sink behind its poles, driven by the driver pin's share of
# the edge going straight from near to next over the step, which is exact for
# that input. Returns the sinks with their new states, and each sink's share.
proc jadel::stage::sink_step {sinks near next step} {
    set updated {}
    set values {}
    foreach sink $sinks {
        lassign $sink poles residues decays states
        set new {}
        set sum 0.0
        foreach value $states p $poles k $residues e $decays {
            set value [expr {$value * $e + $k * ($near * ($e - 1.0) / $p
                + ($next - $near) / $step * ($e - 1.0 - $p * $step) / ($p * $p))}]
            lappend new $value
            set sum [expr {$sum + $value}]
        }
        lappend updated [list $poles $residues $decays $new]
        lappend values $sum
    }
    return [list $updated $values]
}

# A sampled column at a time, by linear interpolation.
proc jadel::stage::sample_value {samples column time} {
    set previous ""
    foreach sample $samples {
        if {[lindex $sample 0] >= $time} {
            if {$previous eq ""} {
                return [lindex $sample $column]
            }
            set share [expr {($time - [lindex $previous 0]) / ([lindex $sample 0] - [lindex $previous 0])}]
            return [expr {[lindex $previous $column] + $share * ([lindex $sample $column] - [lindex $previous $column])}]
        }
        set previous $sample
    }
    jadel::fail "stage: no sample at [format %.4g $time] s"
}

# The reduced network itself, for a net coupled to others: their drivers hold
# them low through the cells' own output current, which is far from a
# resistor once the neighbour is pushed past the rail, so the network is
# integrated by the trapezoidal rule with the driver's and the holders'
# currents taken at mid-step. Node voltages are in volts; the samples give the
# edge's share done at the driver and each sink, as simulate does.
proc jadel::stage::network_simulate {prepared integral source step} {
    variable step_limit
    set until [jadel::stage::until_share $prepared]
    set network [dict get $prepared network]
    set net [dict get $prepared net]
    set names [dict get $network names]
    set size [llength $names]
    set vdd [dict get $integral vdd]
    set rising [expr {[dict get $prepared edge] eq "rise"}]
    set xs [dict get $integral x]
    set is [dict get $integral i]
    set drive [expr {[dict get $source scale] * ($rising ? 1.0 : -1.0)}]
    set t0 [dict get $source t0]
    set tau [dict get $source tau]

    # Capacitance and conductance matrices
    set zero [lrepeat $size [lrepeat $size 0.0]]
    set capacitance $zero
    set conductance $zero
    for {set i 0} {$i < $size} {incr i} {
        lset capacitance $i $i [expr {[lindex [dict get $network cap] $i] * 1e-15}]
    }
    foreach coupling [dict get $network couplings] {
        lassign $coupling i j value
        lset capacitance $i $j [expr {[lindex $capacitance $i $j] - $value * 1e-15}]
        lset capacitance $j $i [expr {[lindex $capacitance $j $i] - $value * 1e-15}]
    }
    foreach resistor [dict get $network resistors] {
        lassign $resistor i j value
        set g [expr {1.0 / $value}]
        foreach {a b sign} [list $i $i 1 $j $j 1 $i $j -1 $j $i -1] {
            lset conductance $a $b [expr {[lindex $conductance $a $b] + $sign * $g}]
        }
    }

    # Holders' currents, with their slope at ground kept in the matrix, since a
    # held pin often has no capacitance and an explicit current there would ring.
    set holds {}
    dict for {node holder} [dict get $prepared holders] {
        if {[dict exists $holder sweep]} {
            set sweep [dict get $holder sweep]
        } else {
            set sweep [jadel::stage::sweep [dict get $prepared corner] [dict get $holder cell] [dict get $holder pin] \
                [dict get $holder state] [expr {-0.5 * $vdd}] $vdd]
        }
        set levels [lmap {v i} $sweep {set v}]
        set amounts [lmap {v i} $sweep {set i}]
        set slope [expr {-([jadel::stage::interpolate $levels $amounts 0.01] - [jadel::stage::interpolate $levels $amounts -0.01]) / 0.02}]
        set i [dict get $network index $node]
        lset conductance $i $i [expr {[lindex $conductance $i $i] + $slope}]
        lappend holds $i $levels $amounts $slope
    }
    set left $zero
    set right $zero
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set c [expr {2.0 * [lindex $capacitance $i $j] / $step}]
            lset left $i $j [expr {$c + [lindex $conductance $i $j]}]
            lset right $i $j [expr {$c - [lindex $conductance $i $j]}]
        }
    }
    set factors [jadel::stage::lu_factor $left]
    set terms [lmap row $right {
        set pairs {}
        foreach a $row j [lsearch -all $row *] {
            if {$a != 0} {
                lappend pairs $j $a
            }
        }
        set pairs
    }]

    # Sources and measured nodes. Sinks follow the driver pin through their
    # poles and residues, except on a coupled net, whose sinks also answer to
    # the held neighbours and so are read from the network.
    set driver [dict get $network index [dict get $prepared driver]]
    set coupled [expr {[llength $holds] > 0}]
    set sinks [lmap sink [dict keys [dict get $prepared fits]] {dict get $network index $sink}]
    set poles [expr {$coupled ? {} : [jadel::stage::sink_poles [dict get $prepared fits] $step]}]
    set done 0.0
    set start [expr {$rising ? 0.0 : $vdd}]
    set voltages [lmap owner [dict get $network member] {expr {$owner eq $net ? $start : 0.0}}]
    set previous $voltages
    set share [list apply {{rising vdd v} {expr {$rising ? $v / $vdd : 1.0 - $v / $vdd}}}]
    set t [expr {min($t0, 0.0)}]
    set charge 0.0
    set samples [list [list $t 0.0 0.0 {*}[lrepeat [llength $sinks] 0.0]]]
    for {set count 0} {$count < $step_limit} {incr count} {
        set gate [jadel::stage::gate_share $t $step $t0 $tau]
        set guess [lmap v $voltages p $previous {expr {1.5 * $v - 0.5 * $p}}]
        set currents [lrepeat $size 0.0]
        set x [expr {min(max([{*}$share $rising $vdd [lindex $guess $driver]], 0.0), 0.985)}]
        set injected [expr {$drive * $gate * [jadel::stage::interpolate $xs $is $x]}]
        lset currents $driver $injected
        foreach {node levels amounts slope} $holds {
            set v [expr {min(max([lindex $guess $node], [lindex $levels 0]), [lindex $levels end])}]
            lset currents $node [expr {[lindex $currents $node] + [jadel::stage::interpolate $levels $amounts $v] + $slope * $v}]
        }
        set vector {}
        for {set i 0} {$i < $size} {incr i} {
            set sum [expr {2.0 * [lindex $currents $i]}]
            foreach {j a} [lindex $terms $i] {
                set sum [expr {$sum + $a * [lindex $voltages $j]}]
            }
            lappend vector $sum
        }
        set previous $voltages
        set voltages [jadel::stage::lu_solve $factors $vector]
        set charge [expr {$charge + $step * abs($injected) / $vdd}]
        set t [expr {$t + $step}]
        set near $done
        set done [{*}$share $rising $vdd [lindex $voltages $driver]]
        if {$coupled} {
            set values [lmap node $sinks {{*}$share $rising $vdd [lindex $voltages $node]}]
        } else {
            lassign [jadel::stage::sink_step $poles $near $done $step] poles values
        }
        lappend samples [list $t $done $charge {*}$values]
        if {$done > $until && [tcl::mathfunc::min 1.0 {*}$values] > $until} {
            return $samples
        }
    }
    jadel::fail "stage: the waveforms did not pass $until of the edge in $step_limit steps"
}

# Dense LU with partial pivoting, for the few nodes of a reduced network. The
# factors also keep each row's nonzero entries, which the solve walks, since a
# reduced tree fills in little.
proc jadel::stage::lu_factor {matrix} {
    set size [llength $matrix]
    set order {}
    for {set i 0} {$i < $size} {incr i} {
        lappend order $i
    }
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $best $k])} {
                set best $i
            }
        }
        if {[lindex $matrix $best $k] == 0} {
            jadel::fail "stage: the network matrix is singular"
        }
        if {$best != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $best]
            lset matrix $best $row
            set swap [lindex $order $k]
            lset order $k [lindex $order $best]
            lset order $best $swap
        }
        set pivot [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {double([lindex $matrix $i $k]) / $pivot}]
            lset matrix $i $k $factor
            if {$factor == 0} {
                continue
            }
            for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set lower {}
    set upper {}
    for {set i 0} {$i < $size} {incr i} {
        set below {}
        set above {}
        for {set j 0} {$j < $size} {incr j} {
            set value [lindex $matrix $i $j]
            if {$j < $i && $value != 0} {
                lappend below $j $value
            } elseif {$j > $i && $value != 0} {
                lappend above $j $value
            }
        }
        lappend lower $below
        lappend upper $above
    }
    return [list $matrix $order $lower $upper]
}

proc jadel::stage::lu_solve {factors vector} {
    lassign $factors matrix order lower upper
    set size [llength $matrix]
    set y {}
    for {set i 0} {$i < $size} {incr i} {
        set sum [lindex $vector [lindex $order $i]]
        foreach {j value} [lindex $lower $i] {
            set sum [expr {$sum - $value * [lindex $y $j]}]
        }
        lappend y $sum
    }
    set x [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        foreach {j value} [lindex $upper $i] {
            set sum [expr {$sum - $value * [lindex $x $j]}]
        }
        lset x $i [expr {double($sum) / [lindex $matrix $i $i]}]
    }
    return $x
}

# First time a sampled waveform reaches level, by linear interpolation.
proc jadel::stage::sample_crossing {samples column level} {
    set previous ""
    foreach sample $samples {
        set value [lindex $sample $column]
        if {$value >= $level} {
            if {$previous eq ""} {
                return [lindex $sample 0]
            }
            set before [lindex $previous $column]
            set time [lindex $previous 0]
            return [expr {$time + ($level - $before) * ([lindex $sample 0] - $time) / ($value - $before)}]
        }
        set previous $sample
    }
    jadel::fail "stage: a waveform never reaches [format %.3g $level] of the edge"
}

# Delay, transition, and the low and high crossings of a sampled waveform.
proc jadel::stage::sample_measure {samples column levels} {
    set middle [jadel::stage::sample_crossing $samples $column [dict get $levels middle]]
    set low [jadel::stage::sample_crossing $samples $column [dict get $levels low]]
    set high [jadel::stage::sample_crossing $samples $column [dict get $levels high]]
    return [list $middle [expr {($high - $low) / [dict get $levels derate]}] $low $high]
}

# The gate is fitted at the net's whole capacitance, where a lumped net gives
# the table back exactly; a current source needs no effective capacitance,
# since the net model takes its current. In the network form the output's own
# capacitance stands at the driver pin in the fit and in the integration. A
# three-state driver's Liberty capacitance, which its load index holds, gives
# way to it there, since both stand for the same charge. Ceff is the
# capacitance, counted as the load index counts it, that holds the delivered
# charge at the driver's delay.
proc jadel::stage::evaluate_current {prepared slew} {
    variable steps_per_slew
    set pi [dict get $prepared pi]
    set levels [dict get $prepared levels]
    set form [dict get $prepared form]
    set total [expr {([dict get $pi c1] + [dict get $pi c2]) * 1e-15}]
    if {[dict exists $prepared current]} {
        set current [dict get $prepared current]
    } else {
        set current [jadel::stage::output_current $prepared]
    }
    set own 0.0
    set indexed 0.0
    if {$form eq "network"} {
        if {[dict exists $prepared own]} {
            set own [dict get $prepared own]
        } else {
            set own [jadel::stage::output_charge [dict get $prepared corner] [dict get $prepared cell] \
                [dict get $prepared pin] [jadel::stage::final_state $prepared]]
        }
        if {[dict exists $prepared loads [dict get $prepared driver]]} {
            set indexed [expr {[dict get $prepared loads [dict get $prepared driver]] * 1e-15}]
        }
    }
    set integral [jadel::stage::charge_integral $current]
    lassign [jadel::stage::table_point $prepared delay $slew $total] table_delay flag
    set outside $flag
    lassign [jadel::stage::table_point $prepared transition $slew $total] table_transition flag
    lappend outside {*}$flag
    set source [jadel::stage::gate_fit $integral [expr {$total - $indexed + $own}] $table_delay $table_transition $levels]
    set step [expr {$table_transition * [dict get $levels derate] / $steps_per_slew}]
    if {$form eq "network" || [dict size [dict get $prepared holders]]} {
        set network [dict get $prepared network]
        if {$network eq ""} {
            jadel::fail "stage: net [dict get $prepared net] has no reduced network to integrate"
        }
        set driver [dict get $network index [dict get $prepared driver]]
        set caps [dict get $network cap]
        lset caps $driver [expr {[lindex $caps $driver] + ($own - $indexed) * 1e15}]
        dict set prepared network cap $caps
        set samples [jadel::stage::network_simulate $prepared $integral $source $step]
    } else {
        set samples [jadel::stage::simulate $pi $integral $source [dict get $prepared fits] $step \
            [jadel::stage::until_share $prepared]]
    }
    set figures [jadel::stage::sample_measure $samples 1 $levels]
    set ceff [expr {[jadel::stage::sample_value $samples 2 [lindex $figures 0]] / [dict get $levels middle] - $own + $indexed}]
    set waveform [dict create]
    foreach share {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} {
        dict set waveform $share [jadel::stage::sample_crossing $samples 1 $share]
    }

    set arrivals [dict create]
    set column 3
    foreach sink [dict keys [dict get $prepared fits]] {
        dict set arrivals $sink [jadel::stage::sample_measure $samples $column $levels]
        incr column
    }
    set tails [jadel::stage::tails $prepared $samples $levels]

    set notes {}
    if {[dict get $source scale] > 1.0} {
        lappend notes [format "output current scaled by %.3f to reach the table's slew" [dict get $source scale]]
    }
    return [jadel::stage::result $prepared $slew $ceff $total $figures $arrivals $outside $notes \
        [dict create waveform $waveform tails $tails current [dict create t0 [dict get $source t0] tau [dict get $source tau] \
            scale [dict get $source scale] own [expr {$own * 1e15}] step $step steps [llength $samples]]]]
}

# Each waveform past its threshold, as the share of the edge done against the
# time from the threshold crossing, up to the share that the integration ran to.
proc jadel::stage::tails {prepared samples levels} {
    variable tail_shares
    set until [jadel::stage::until_share $prepared]
    set middle [dict get $levels middle]
    set tails [dict create]
    set column 1
    foreach node [concat [list [dict get $prepared driver]] [dict keys [dict get $prepared fits]]] {
        set crossing [jadel::stage::sample_crossing $samples $column $middle]
        set points [list $middle 0.0]
        foreach share $tail_shares {
            if {$share > $middle && $share <= $until} {
                lappend points $share [expr {[jadel::stage::sample_crossing $samples $column $share] - $crossing}]
            }
        }
        dict set tails $node $points
        incr column [expr {$column == 1 ? 2 : 1}]
    }
    return $tails
}

# Receiver capacitance

# C1 (which 1) or C2 (which 2) of an input pin for a rising or falling input
# edge, in pF at a slew in ns, as {value extrapolated}. The table is linear in
# slew between its points and beyond both ends.
proc jadel::stage::receiver_capacitance {cell_model pin input_edge which slew} {
    if {$input_edge ni {rise fall}} {
        jadel::fail "stage: receiver input edge is rise or fall, not '$input_edge'"
    }
    if {$which ni {1 2}} {
        jadel::fail "stage: receiver capacitance is 1 or 2, not '$which'"
    }
    if {![dict exists $cell_model pins $pin]} {
        jadel::fail "stage: the cell has no pin $pin"
    }
    set attributes [dict get $cell_model pins $pin]
    if {![dict exists $attributes receiver_capacitance]} {
        jadel::fail "stage: pin $pin has no receiver capacitance tables"
    }
    set name receiver_capacitance${which}_$input_edge
    if {![dict exists $attributes receiver_capacitance $name]} {
        jadel::fail "stage: pin $pin has no $name table"
    }
    set table [dict get $attributes receiver_capacitance $name]
    set column [lmap value [dict get $table values] {list $value}]
    return [jadel::table::lookup [dict get $table index_1] {0.0} $column $slew 0.0]
}
