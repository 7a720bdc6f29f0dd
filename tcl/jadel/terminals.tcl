namespace eval jadel::extract {}

# Layout geometry

# Rectangles of a .mag by layer, in Magic's internal units.
proc jadel::extract::mag_rects {text} {
    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<<\s*(\S+)\s*>>} $line - layer]} {
            continue
        }
        if {[regexp {^rect\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s*$} $line - x1 y1 x2 y2]} {
            if {$layer ni {"" labels properties end}} {
                dict lappend rects $layer [list $x1 $y1 $x2 $y2]
            }
        }
    }
    return $rects
}

# Transistor, diffusion and diffusion-contact rectangles for each polarity.
proc jadel::extract::diffusion_layers {rects} {
    set layers [dict create]
    foreach polarity {n p} {
        dict set layers $polarity [dict create gates {} od {} contacts {}]
    }
    dict for {layer list} $rects {
        if {[regexp {^(sc|mv)?([np])mos} $layer - - polarity]} {
            set parts {gates od}
        } elseif {[regexp {^([np])diffc$} $layer - polarity]} {
            set parts {contacts od}
        } elseif {[regexp {^([np])diff$} $layer - polarity]} {
            set parts {od}
        } else {
            continue
        }
        foreach part $parts {
            dict set layers $polarity $part [concat [dict get $layers $polarity $part] $list]
        }
    }
    return $layers
}

# Intervals of the union of rectangles along one axis, on the line across them at position.
proc jadel::extract::line_cover {rects axis position} {
    set other [expr {1 - $axis}]
    set intervals {}
    foreach rect $rects {
        set low [lindex $rect $other]
        set high [lindex $rect [expr {$other + 2}]]
        if {$low <= $position && $position < $high} {
            lappend intervals [list [lindex $rect $axis] [lindex $rect [expr {$axis + 2}]]]
        }
    }
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval start end
        if {[llength $merged] && $start <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $end)}]
        } else {
            lappend merged [list $start $end]
        }
    }
    return $merged
}

# Geometry of one transistor from its gate rectangle: the channel axis (0 for x),
# the gate edges on that axis, the diffusion ends (for sa and sb), the nearest
# neighbouring gate in the same diffusion (for sd), and for each side the
# diffusion contacts between the gate and the next gate or the diffusion end.
proc jadel::extract::gate_geometry {layers polarity gate length width} {
    lassign $gate x1 y1 x2 y2
    if {$x2 - $x1 == $length && $y2 - $y1 == $width} {
        set axis 0
    } elseif {$y2 - $y1 == $length && $x2 - $x1 == $width} {
        set axis 1
    } else {
        return -code error "gate rectangle $gate is not $length by $width"
    }
    set other [expr {1 - $axis}]
    set low [lindex $gate $axis]
    set high [lindex $gate [expr {$axis + 2}]]
    set across_low [lindex $gate $other]
    set across_high [lindex $gate [expr {$other + 2}]]
    set middle [expr {($across_low + $across_high) / 2.0}]

    # Diffusion ends on the gate's centre line
    set od {}
    foreach interval [line_cover [dict get $layers $polarity od] $axis $middle] {
        lassign $interval start end
        if {$start <= $low && $high <= $end} {
            set od $interval
        }
    }
    if {![llength $od]} {
        return -code error "gate rectangle $gate lies in no diffusion"
    }
    lassign $od od_low od_high

    # Neighbouring gates
    set before $od_low
    set after $od_high
    foreach other_gate [dict get $layers $polarity gates] {
        if {$other_gate eq $gate} {
            continue
        }
        set start [lindex $other_gate $axis]
        set end [lindex $other_gate [expr {$axis + 2}]]
        set other_low [lindex $other_gate $other]
        set other_high [lindex $other_gate [expr {$other + 2}]]
        if {!($other_low <= $middle && $middle < $other_high) || $start < $od_low || $end > $od_high} {
            continue
        }
        if {$end <= $low} {
            set before [expr {max($before, $end)}]
        } elseif {$start >= $high} {
            set after [expr {min($after, $start)}]
        }
    }
    set spacing {}
    if {$before > $od_low} {
        lappend spacing [expr {$low - $before}]
    }
    if {$after < $od_high} {
        lappend spacing [expr {$after - $high}]
    }

    # Contacts on each side, overlapping the gate's width
    set sides [dict create low {} high {}]
    foreach contact [dict get $layers $polarity contacts] {
        set start [lindex $contact $axis]
        set end [lindex $contact [expr {$axis + 2}]]
        set contact_low [lindex $contact $other]
        set contact_high [lindex $contact [expr {$other + 2}]]
        if {$contact_high <= $across_low || $contact_low >= $across_high} {
            continue
        }
        set centre [expr {($start + $end) / 2.0}]
        if {$start >= $before && $end <= $low} {
            dict lappend sides low [list $contact [expr {$low - $centre}]]
        } elseif {$start >= $high && $end <= $after} {
            dict lappend sides high [list $contact [expr {$centre - $high}]]
        }
    }
    set reached [dict create]
    foreach side {low high} {
        dict set reached $side [diffusion_cuts $layers $polarity $gate $axis $side]
    }
    return [dict create axis $axis low $low high $high sa [expr {$low - $od_low}] \
        sb [expr {$od_high - $high}] \
        sd [expr {[llength $spacing] ? [tcl::mathfunc::min {*}$spacing] : 0}] \
        contacts $sides cuts $reached]
}

proc jadel::extract::touching {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$x >= 0 && $y >= 0 && ($x > 0 || $y > 0)}]
}

# Every diffusion contact that the diffusion on one side of a gate reaches without
# crossing a gate, with its distance from the middle of the contact to the gate
# edge. Magic joins all of them to that terminal, in front of the gate or not.
proc jadel::extract::diffusion_cuts {layers polarity gate axis side} {
    set gates [dict get $layers $polarity gates]
    set pieces [lmap rect [dict get $layers $polarity od] {expr {$rect in $gates ? [continue] : $rect}}]
    lassign $gate x1 y1 x2 y2
    set edge [expr {$side eq "low" ? [lindex $gate $axis] : [lindex $gate [expr {$axis + 2}]]}]
    set line [expr {$axis ? [list $x1 $edge $x2 $edge] : [list $edge $y1 $edge $y2]}]
    set found {}
    set queue {}
    foreach piece $pieces {
        set inward [expr {$side eq "low" ? [lindex $piece [expr {$axis + 2}]] <= $edge : [lindex $piece $axis] >= $edge}]
        if {$inward && [touching $piece $line]} {
            lappend queue $piece
            dict set found $piece 1
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue piece]
        foreach other $pieces {
            if {![dict exists $found $other] && [touching $piece $other]} {
                dict set found $other 1
                lappend queue $other
            }
        }
    }
    lassign $line ex1 ey1 ex2 ey2
    set cuts {}
    foreach contact [dict get $layers $polarity contacts] {
        if {[dict exists $found $contact]} {
            lassign $contact cx1 cy1 cx2 cy2
            set x [expr {($cx1 + $cx2) / 2.0}]
            set y [expr {($cy1 + $cy2) / 2.0}]
            set dx [expr {max($ex1 - $x, 0, $x - $ex2)}]
            set dy [expr {max($ey1 - $y, 0, $y - $ey2)}]
            lappend cuts [list $contact [expr {hypot($dx, $dy)}]]
        }
    }
    return $cuts
}

# Magic's sheet resistance of diffusion and resistance of one diffusion contact
# cut, in Ohm, for each polarity, from the technology file's extract section and
# for the style variant that the .ext names, such as "()" for "style ngspice()".
proc jadel::extract::diffusion_resistance {text variant} {
    set aliases [dict create]
    set section ""
    set result [dict create]
    set active 1
    set cut_layer 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 1 && [lindex $words 0] in {types extract cifoutput end}} {
            set section [expr {[lindex $words 0] eq "end" ? "" : [lindex $words 0]}]
            set active 1
            set cut_layer 0
            continue
        }

        # Cut size of the first output style, for the number of cuts in a contact
        if {$section eq "cifoutput"} {
            if {[lindex $words 0] eq "layer"} {
                set cut_layer [expr {[lindex $words 1] eq "CONT" && ![dict exists $result cuts]}]
            } elseif {$cut_layer && [lindex $words 0] in {squares squares-grid} && [llength $words] >= 4} {
                dict set result cuts [lrange $words 1 3]
                set cut_layer 0
            }
            continue
        }
        if {$section eq "types" && [llength $words] == 2} {
            set names [split [lindex $words 1] ,]
            if {[regexp {^([np])diffc$} [lindex $names 0] - polarity]} {
                dict set aliases $polarity $names
            }
        }
        if {$section ne "extract"} {
            continue
        }
        if {[lindex $words 0] eq "variants"} {
            set listed [split [lindex $words 1] ,]
            set active [expr {$variant in $listed || "*" in $listed}]
            continue
        }
        if {!$active || [llength $words] < 3} {
            continue
        }
        set types [split [string map {( "" ) ""} [lindex [split [lindex $words 1] /] 0]] ,]
        foreach polarity {n p} {
            if {[lindex $words 0] eq "contact" && [dict exists $aliases $polarity]} {
                foreach name $types {
                    if {$name in [dict get $aliases $polarity] && ![dict exists $result $polarity contact]} {
                        dict set result $polarity contact [expr {[lindex $words 2] / 1000.0}]
                    }
                }
            }
            if {[lindex $words 0] eq "resist" && ("*${polarity}diff" in $types || "${polarity}diff" in $types)
                && ![dict exists $result $polarity sheet]} {
                dict set result $polarity sheet [expr {[lindex $words 2] / 1000.0}]
            }
        }
    }
    if {![dict exists $result cuts]} {
        jadel::fail "the technology file gives no contact cut size"
    }
    foreach polarity {n p} {
        foreach key {contact sheet} {
            if {![dict exists $result $polarity $key]} {
                jadel::fail "the technology file gives no $key resistance for ${polarity}-diffusion"
            }
        }
    }
    return $result
}

# Magic's resistance files

# Nodes (capacitance and position), resistors and devices of a .res.ext.
proc jadel::extract::read_res_ext {text} {
    set result [dict create nodes [dict create] resistors {} devices {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {set words [lrange $line 0 end]}]} {
            jadel::fail "resistance file line not understood: [jadel::quote $line]"
        }
        switch -- [lindex $words 0] {
            scale - killnode {}
            rnode {
                lassign $words - name - capacitance x y
                if {[llength $words] != 7 || ![string is double -strict $capacitance]
                    || ![string is double -strict $x] || ![string is double -strict $y]} {
                    jadel::fail "resistance file node not understood: [jadel::quote $line]"
                }
                # Magic writes a port node once per label, each with a share of the
                # capacitance (some negative), so the shares add up.
                if {[dict exists $result nodes $name]} {
                    dict set result nodes $name capacitance \
                        [expr {[dict get $result nodes $name capacitance] + $capacitance}]
                } else {
                    dict set result nodes $name [dict create capacitance $capacitance x $x y $y]
                }
            }
            resist {
                if {[llength $words] != 4} {
                    jadel::fail "resistance file resistor not understood: [jadel::quote $line]"
                }
                dict lappend result resistors [lrange $words 1 3]
            }
            device {
                lassign $words - class model x1 y1 x2 y2 substrate gate
                if {[llength $words] < 17 || ![string is integer -strict $x1] || ![string is integer -strict $y1]} {
                    jadel::fail "resistance file device not understood: [jadel::quote $line]"
                }
                dict lappend result devices [dict create model $model x $x1 y $y1 substrate $substrate \
                    gate $gate terminals [list [lindex $words 11] [lindex $words 14]]]
            }
            default {
                jadel::fail "resistance file line not understood: [jadel::quote $line]"
            }
        }
    }
    return $result
}

# Node capacitance to the substrate and coupling capacitors of a .ext, in aF.
proc jadel::extract::read_ext {text} {
    set result [dict create substrate "" scale "" variant "" ground [dict create] coupling {}]
    set bodies {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            device {
                if {[lindex $words 1] eq "rsubckt"} {
                    set index [lsearch -start 7 -regexp $words {^"}]
                    if {$index < 0 || [llength $words] < $index + 2} {
                        jadel::fail "extraction file resistor not understood: [jadel::quote $line]"
                    }
                    lappend bodies [string trim [lindex $words $index+1] \"]
                }
            }
            scale {
                dict set result scale [lrange $words 1 3]
            }
            style {
                if {![regexp {^[^(]+(\(.*\))$} [lindex $words 1] - variant]} {
                    jadel::fail "extraction file style not understood: [jadel::quote $line]"
                }
                dict set result variant $variant
            }
            substrate {
                dict set result substrate [string trim [lindex $words 1] \"]
            }
            node {
                set capacitance [lindex $words 3]
                if {![string is double -strict $capacitance]} {
                    jadel::fail "extraction file node not understood: [jadel::quote $line]"
                }
                dict set result ground [string trim [lindex $words 1] \"] $capacitance
            }
            cap {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    jadel::fail "extraction file capacitor not understood: [jadel::quote $line]"
                }
                dict lappend result coupling [list [string trim [lindex $words 1] \"] \
                    [string trim [lindex $words 2] \"] [lindex $words 3]]
            }
            merge - subcap - use {
                jadel::fail "extraction file holds '[jadel::quote [lindex $words 0]]', which a flat cell should not: [jadel::quote $line]"
            }
        }
    }
    if {[dict get $result substrate] eq "" || [dict get $result variant] eq ""
        || [lindex [dict get $result scale] 1] ne "1"} {
        jadel::fail "extraction file has no substrate node, no style, or a capacitance scale other than 1 aF"
    }

    # The body of a poly resistor is a node of the .ext, but ext2spice writes the
    # resistor with its two ends alone. We drop the body only while it carries
    # no capacitance, since the RC netlist would have no node to hold it.
    foreach body $bodies {
        set coupled [lsearch -all -inline -exact -index 0 [dict get $result coupling] $body]
        lappend coupled {*}[lsearch -all -inline -exact -index 1 [dict get $result coupling] $body]
        if {([dict exists $result ground $body] && [dict get $result ground $body] != 0) || [llength $coupled]} {
            jadel::fail "extraction file gives the poly resistor body $body capacitance, which the RC netlist has no node for"
        }
        dict unset result ground $body
    }
    return $result
}

# Source and drain resistance

proc jadel::extract::resolve {moves node} {
    set count 0
    while {[dict exists $moves $node]} {
        set node [dict get $moves $node]
        if {[incr count] > [dict size $moves]} {
            jadel::fail "terminal rule: node moves form a loop at $node"
        }
    }
    return $node
}

# Magic counts a contact's resistance per cut, and a drawn contact holds as many
# cuts as the output style's squares rule (border, size, spacing in nm) fits.
proc jadel::extract::cut_count {rect rule unit} {
    lassign $rule border size spacing
    lassign $rect x1 y1 x2 y2
    set count 1
    foreach length [list [expr {($x2 - $x1) * $unit * 1000}] [expr {($y2 - $y1) * $unit * 1000}]] {
        set fit [expr {int(floor(($length - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
        set count [expr {$count * max($fit, 1)}]
    }
    return $count
}

# Magic's resistance of a set of contacts, whose cuts all lie in parallel.
proc jadel::extract::contact_ohms {technology polarity contacts unit} {
    set cuts 0
    foreach rect $contacts {
        incr cuts [cut_count $rect [dict get $technology cuts] $unit]
    }
    return [expr {[dict get $technology $polarity contact] / $cuts}]
}

proc jadel::extract::intersection {first second} {
    lmap item $first {expr {$item in $second ? $item : [continue]}}
}

# Whether the network beyond node, seen from the terminal at start, holds no
# device terminal and no port.
proc jadel::extract::dead_end {neighbours start node diffusion_nodes ports} {
    set seen [dict create $start 1 $node 1]
    set queue [list $node]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        if {[dict exists $diffusion_nodes $current] || $current in $ports || [regexp {\.t[0-9]+$} $current]} {
            return 0
        }
        foreach link [dict get $neighbours $current] {
            set other [lindex $link 0]
            if {![dict exists $seen $other]} {
                dict set seen $other 1
                lappend queue $other
            }
        }
    }
    return 1
}

proc jadel::extract::add_deduction {name resistor ohms} {
    upvar 1 $name deductions
    set sum [expr {[dict exists $deductions $resistor] ? [dict get $deductions $resistor] : 0.0}]
    dict set deductions $resistor [expr {$sum + $ohms}]
}

proc jadel::extract::allowance {ohms} {
    return [expr {5.0 + 0.1 * $ohms}]
}

# The models add rsh times nrd (or nrs) at each diffusion terminal, where nrd is
# the distance from the middle of the contact to the gate over the width, while
# extresist draws the same stretch, with its contact, as resistors. Each
# contacted terminal therefore moves to its contact node and gets nrd or nrs by
# the models' definition, and an uncontacted stack diffusion keeps Magic's
# resistor with nrd = nrs = 0. Magic merges resistors in series, so its contact
# node is often gone. We take from each resistor the diffusion and contact that
# Magic drew into it, by Magic's own sheet and contact values, and keep what is
# left as interconnect. The result is the netlist, the map of removed nodes to
# the node that took them, and one record per terminal.
proc jadel::extract::apply_terminal_rule {cell netlist resistance layers unit technology} {
    set devices [dict get $resistance devices]
    set positions [dict get $resistance nodes]

    # Neighbours over resistors
    set neighbours [dict create]
    foreach element [dict get $netlist resistors] {
        lassign $element name first second value
        dict lappend neighbours $first [list $second $name [number $value]]
        dict lappend neighbours $second [list $first $name [number $value]]
    }
    set diffusion_nodes [dict create]
    dict for {name device} [dict get $netlist devices] {
        if {![transistor $device]} {
            continue
        }
        foreach index {0 2} {
            dict set diffusion_nodes [lindex [dict get $device terminals] $index] $name
        }
    }

    # Geometry of every device
    set sides [dict create]
    set records {}
    dict for {name device} [dict get $netlist devices] {
        if {![transistor $device]} {
            continue
        }
        lassign [dict get $device terminals] drain gate source bulk
        set match {}
        foreach candidate $devices {
            if {[dict get $candidate gate] eq $gate && [dict get $candidate substrate] eq $bulk
                && [lsort [dict get $candidate terminals]] eq [lsort [list $drain $source]]} {
                lappend match $candidate
            }
        }
        if {[llength $match] != 1} {
            jadel::fail "terminal rule of $cell: device $name matches [llength $match] devices of the resistance file"
        }
        set match [lindex $match 0]
        set polarity [expr {[string match *pfet* [dict get $device model]] ? "p" : "n"}]
        set parameters [dict get $device parameters]
        set length [expr {round([number [dict get $parameters l]] / $unit)}]
        set width [expr {round([number [dict get $parameters w]] / $unit)}]
        set x [dict get $match x]
        set y [dict get $match y]
        set gates [lsearch -all -inline -index 0 -integer -exact \
            [lmap rect [dict get $layers $polarity gates] {
                lassign $rect x1 y1 x2 y2
                list [expr {$x1 <= $x && $x < $x2 && $y1 <= $y && $y < $y2}] $rect
            }] 1]
        if {[llength $gates] != 1} {
            jadel::fail "terminal rule of $cell: device $name at ($x, $y) lies in [llength $gates] gate rectangles"
        }
        if {[catch {gate_geometry $layers $polarity [lindex $gates 0 1] $length $width} geometry]} {
            jadel::fail "terminal rule of $cell: device $name: $geometry"
        }
        set axis [dict get $geometry axis]

        # Side of each terminal from its node's position at the gate edge
        set placed [dict create]
        foreach terminal [list $drain $source] {
            if {[dict exists $positions $terminal]} {
                set position [dict get $positions $terminal [expr {$axis ? "y" : "x"}]]
                if {$position == [dict get $geometry low]} {
                    dict set placed $terminal low
                } elseif {$position == [dict get $geometry high]} {
                    dict set placed $terminal high
                }
            }
        }
        if {$drain eq $source || [dict size $placed] == 0
            || ([dict size $placed] == 2 && [dict get $placed $drain] eq [dict get $placed $source])} {
            jadel::fail "terminal rule of $cell: cannot tell the sides of device $name from its terminal nodes"
        }
        foreach {one two} [list $drain $source $source $drain] {
            if {![dict exists $placed $one]} {
                dict set placed $one [expr {[dict get $placed $two] eq "low" ? "high" : "low"}]
            }
        }

        # Per-terminal values
        foreach terminal [list $drain $source] key {nrd nrs} {
            set side [dict get $placed $terminal]
            set contacts [dict get $geometry contacts $side]
            set distance ""
            foreach contact $contacts {
                set value [lindex $contact 1]
                if {$distance eq "" || $value < $distance} {
                    set distance $value
                }
            }
            set nearest {}
            foreach contact $contacts {
                if {[lindex $contact 1] == $distance} {
                    lappend nearest [lindex $contact 0]
                }
            }
            dict set sides $name $key [dict create node $terminal contacts [lsort $nearest] distance $distance \
                cuts [dict get $geometry cuts $side]]
        }
        foreach key {sa sb sd} {
            dict set sides $name $key [format %.6g [expr {[dict get $geometry $key] * $unit}]]
        }
        dict set sides $name width $width
        dict set sides $name polarity $polarity
    }

    # Links that carry a terminal's current: a dead-end stub of diffusion carries
    # none, and a link to an uncontacted terminal is that terminal's own diffusion.
    set contacted [dict create]
    dict for {name entry} $sides {
        foreach key {nrd nrs} {
            set node [dict get $entry $key node]
            if {[dict exists $contacted $node]} {
                jadel::fail "terminal rule of $cell: [lindex [dict get $contacted $node] 0] and $name share terminal node $node"
            }
            if {[llength [dict get $entry $key contacts]]} {
                dict set contacted $node [list $name $key]
            }
        }
    }
    set paths [dict create]
    dict for {node -} $contacted {
        set links [expr {[dict exists $neighbours $node] ? [dict get $neighbours $node] : {}}]
        dict set paths $node [lmap link $links {
            set other [lindex $link 0]
            if {[dead_end $neighbours $node $other $diffusion_nodes [dict get $netlist ports]]
                || ([dict exists $diffusion_nodes $other] && ![dict exists $contacted $other])} {
                continue
            }
            set link
        }]
    }

    # Cuts of each contacted terminal: its nearest in front of the gate, and every
    # other cut of its diffusion that lies nearer to it than to any other
    # contacted terminal, since Magic joins them all in parallel.
    set owners [dict create]
    dict for {terminal member} $contacted {
        lassign $member name key
        foreach cut [dict get $sides $name $key cuts] {
            lassign $cut rect distance
            dict lappend owners [list [dict get $sides $name polarity] $rect] [list $terminal $distance]
        }
    }
    set cuts [dict create]
    dict for {terminal member} $contacted {
        lassign $member name key
        set polarity [dict get $sides $name polarity]
        set own [dict get $sides $name $key contacts]
        foreach cut [dict get $sides $name $key cuts] {
            lassign $cut rect distance
            set nearest 1
            foreach owner [dict get $owners [list $polarity $rect]] {
                if {[lindex $owner 1] < $distance} {
                    set nearest 0
                }
            }
            if {$nearest} {
                lappend own $rect
            }
        }
        dict set cuts $terminal [lsort -unique $own]
    }

    # Contact groups: the terminals that share a cut
    set groups [dict create]
    dict for {terminal member} $contacted {
        lassign $member name key
        set polarity [dict get $sides $name polarity]
        set members [list $member]
        set rects [dict get $cuts $terminal]
        dict for {group list} $groups {
            lassign $group other shared
            if {$other eq $polarity && [llength [intersection $shared $rects]]} {
                lappend members {*}$list
                set rects [lsort -unique [concat $rects $shared]]
                dict unset groups $group
            }
        }
        dict set groups [list $polarity $rects] $members
    }

    # Magic joins the cuts of one diffusion into one node where its reduction
    # takes in the diffusion between them. Groups whose terminals reach one node
    # over short branches are therefore one contact, of every cut that their
    # diffusion reaches, and those branches are diffusion alone.
    set reached [dict create]
    dict for {group members} $groups {
        lassign $group polarity rects
        set contact [contact_ohms $technology $polarity $rects $unit]
        foreach member $members {
            set side [dict get $sides {*}$member]
            set terminal [dict get $side node]
            if {[llength [dict get $paths $terminal]] != 1} {
                continue
            }
            lassign [lindex [dict get $paths $terminal] 0] end - ohms
            set diffusion [expr {[dict get $technology $polarity sheet] * [dict get $side distance]
                / double([dict get $sides [lindex $member 0] width])}]
            if {$ohms <= $diffusion + $contact / 2.0 && ![dict exists $diffusion_nodes $end]} {
                dict lappend reached $end [list $group $member [lmap cut [dict get $side cuts] {lindex $cut 0}]]
            }
        }
    }
    set joined [dict create]
    set meeting [dict create]
    dict for {end list} $reached {
        lassign [lindex $list 0] first member stretch
        set first [resolve $joined $first]
        foreach item [lrange $list 1 end] {
            lassign $item group other rects
            set group [resolve $joined $group]
            if {$group eq $first || [lindex $group 0] ne [lindex $first 0] || ![llength [intersection $stretch $rects]]} {
                continue
            }
            dict set meeting $member 1
            dict set meeting $other 1
            set stretch [lsort -unique [concat $stretch $rects]]
            set merged [list [lindex $first 0] [lsort -unique [concat [lindex $first 1] [lindex $group 1] $stretch]]]
            set members [concat [dict get $groups $first] [dict get $groups $group]]
            dict unset groups $first
            dict unset groups $group
            if {[dict exists $groups $merged]} {
                lappend members {*}[dict get $groups $merged]
            }
            dict set groups $merged $members
            dict set joined $first $merged
            dict set joined $group $merged
            set first $merged
        }
    }

    # Diffusion and contact of each contacted terminal, by Magic's own sheet and
    # contact values
    set expected [dict create]
    set group_of [dict create]
    dict for {group members} $groups {
        lassign $group polarity contacts
        set contact [contact_ohms $technology $polarity $contacts $unit]
        foreach member $members {
            lassign $member name key
            set terminal [dict get $sides $name $key node]
            dict set expected $terminal [expr {[dict get $technology $polarity sheet]
                * [dict get $sides $name $key distance] / double([dict get $sides $name width]) + $contact}]
            dict set group_of $terminal $group
        }
    }

    # Deductions: the diffusion and contact resistance that Magic drew, taken
    # from the resistors that hold it
    set deductions [dict create]
    set branches [dict create]
    dict for {group members} $groups {
        lassign $group polarity contacts
        set sheet [dict get $technology $polarity sheet]
        set contact [contact_ohms $technology $polarity $contacts $unit]
        set terminals [lmap member $members {dict get $sides {*}$member node}]
        set contact_done 0
        set inner {}

        # Diffusion: a short branch is diffusion alone and goes whole; a long one
        # holds the contact too, with any interconnect that Magic merged into it.
        # Magic merges a net of two contacted terminals into one resistor, which
        # must then hold both terminals' diffusion and contact.
        foreach member $members {
            lassign $member name key
            set terminal [dict get $sides $name $key node]
            set links [dict get $paths $terminal]
            if {![llength $links]} {
                continue
            }
            foreach link $links {
                lassign $link other resistor ohms
                if {[dict exists $contacted $other] && ([llength $links] != 1 || [llength [dict get $paths $other]] != 1
                    || [dict get $group_of $other] eq $group
                    || $ohms < [dict get $expected $terminal] + [dict get $expected $other]
                        - [allowance [expr {[dict get $expected $terminal] + [dict get $expected $other]}]])} {
                    jadel::fail "terminal rule of $cell: the layout contacts terminal $terminal of $name, but Magic joins it straight to terminal $other"
                }
            }
            set diffusion [expr {$sheet * [dict get $sides $name $key distance] / double([dict get $sides $name width])}]
            if {[llength $links] > 1} {
                foreach link $links {
                    add_deduction deductions [lindex $link 1] [expr {[llength $links] * ($diffusion + $contact)}]
                }
                set contact_done 1
                continue
            }
            lassign [lindex $links 0] middle branch ohms
            if {$ohms > $diffusion + $contact / 2.0 && ![dict exists $meeting $member]} {
                add_deduction deductions $branch [expr {$diffusion + ($contact_done ? 0 : $contact)}]
                set contact_done 1
            } else {
                add_deduction deductions $branch $ohms
                dict set branches $branch 1
                lappend inner $middle
            }
        }

        # Contact: from the diffusion nodes, the resistor nearest its value
        if {$contact_done || ![llength $inner]} {
            continue
        }
        set best ""
        foreach node [lsort -unique $inner] {
            foreach link [dict get $neighbours $node] {
                lassign $link other resistor ohms
                if {$other in $terminals || $other in $inner || [dict exists $branches $resistor]} {
                    continue
                }
                if {$ohms >= $contact - [allowance $contact]
                    && ($best eq "" || abs($ohms - $contact) < abs([lindex $best 1] - $contact))} {
                    set best [list $resistor $ohms]
                }
            }
        }
        if {$best eq ""} {
            jadel::fail [format "terminal rule of %s: no resistor beyond %s holds its %.1f Ohm contact" \
                $cell [lsort -unique $inner] $contact]
        }
        add_deduction deductions [lindex $best 0] $contact
    }

    # Resistors less their deductions. A diffusion branch or a resistor left at
    # 1 Ohm or less joins its ends; a contacted terminal that keeps a resistor
    # becomes a contact node of its own. Where a port label sits on the contact,
    # the joined node keeps the port's name, or the port would lose its resistors.
    set moves [dict create]
    set trimmed [dict create]
    set removed [dict create]
    set kept [dict create]
    foreach element [dict get $netlist resistors] {
        lassign $element resistor first second value
        if {![dict exists $deductions $resistor]} {
            continue
        }
        set ohms [number $value]
        set deduction [dict get $deductions $resistor]
        set remainder [expr {$ohms - $deduction}]
        if {![dict exists $branches $resistor] && $remainder < -[allowance $deduction]} {
            jadel::fail [format "terminal rule of %s: Magic's resistor %s is %.1f Ohm where its diffusion and contact give %.1f Ohm" \
                $cell $resistor $ohms $deduction]
        }
        if {$remainder <= 1.0 || [dict exists $branches $resistor]} {
            set first [resolve $moves $first]
            set second [resolve $moves $second]
            if {$first ne $second} {
                if {[dict exists $diffusion_nodes $first]} {
                    dict set moves $first $second
                } elseif {[dict exists $diffusion_nodes $second]} {
                    dict set moves $second $first
                } elseif {[net_of $first] eq [string trimright $first #]} {
                    dict set moves $second $first
                } elseif {[net_of $second] eq [string trimright $second #]} {
                    dict set moves $first $second
                } else {
                    dict set moves {*}[lsort [list $first $second]]
                }
            }
            dict set removed $resistor $ohms
        } else {
            dict set trimmed $resistor [format %.6g $remainder]
            foreach end [list $first $second] {
                if {[dict exists $diffusion_nodes $end] && ![dict exists $moves $end]} {
                    regsub {\.t([0-9]+)$} $end {.c\1} renamed
                    if {$renamed ne $end} {
                        dict set moves $end $renamed
                    }
                }
            }
            dict set kept $resistor $remainder
        }
    }

    # Rewritten netlist
    set devices_out [dict create]
    dict for {name device} [dict get $netlist devices] {
        set terminals [lmap node [dict get $device terminals] {resolve $moves $node}]
        dict set device terminals $terminals
        if {![transistor $device]} {
            dict set devices_out $name $device
            continue
        }
        set entry [dict get $sides $name]
        foreach key {nrd nrs} {
            set side [dict get $entry $key]
            set value 0
            if {[llength [dict get $side contacts]]} {
                set value [format %.6g [expr {[dict get $side distance] / double([dict get $entry width])}]]
            }
            dict set device parameters $key $value
            set node [dict get $side node]
            set ohms 0.0
            set remainder 0.0
            foreach link [expr {[dict exists $neighbours $node] ? [dict get $neighbours $node] : {}}] {
                set resistor [lindex $link 1]
                if {[dict exists $deductions $resistor]} {
                    set ohms [expr {$ohms + [lindex $link 2]}]
                    if {[dict exists $kept $resistor]} {
                        set remainder [expr {$remainder + [dict get $kept $resistor]}]
                    }
                }
            }
            lappend records [list $name $key $node [lindex $terminals [expr {$key eq "nrd" ? 0 : 2}]] \
                [llength [dict get $side contacts]] $value [format %.6g $ohms] [format %.6g $remainder]]
        }
        foreach key {sa sb sd} {
            dict set device parameters $key [dict get $entry $key]
        }
        dict set devices_out $name $device
    }
    set resistors {}
    foreach element [dict get $netlist resistors] {
        lassign $element resistor first second value
        if {[dict exists $removed $resistor]} {
            continue
        }
        if {[dict exists $trimmed $resistor]} {
            set value [dict get $trimmed $resistor]
        }
        set first [resolve $moves $first]
        set second [resolve $moves $second]
        if {$first ne $second} {
            lappend resistors [list $resistor $first $second $value]
        }
    }
    dict set netlist devices $devices_out
    dict set netlist resistors $resistors
    return [dict create netlist $netlist moves $moves records $records]
}

# Poly resistors, such as conb_1's, have no source or drain, so the terminal
# rule leaves them as Magic wrote them.
proc jadel::extract::transistor {device} {
    return [expr {[llength [dict get $device terminals]] == 4}]
}

# A diffusion terminal with nrd or nrs above zero must not sit on Magic's own
# gate-edge node with a resistor still attached, or its resistance counts twice.
proc jadel::extract::check_terminal_resistance {cell netlist edge_nodes} {
    set attached [dict create]
    foreach element [dict get $netlist resistors] {
        lassign $element name first second
        dict set attached $first $name
        dict set attached $second $name
    }
    dict for {name device} [dict get $netlist devices] {
        if {![transistor $device]} {
            continue
        }
        foreach index {0 2} key {nrd nrs} {
            set node [lindex [dict get $device terminals] $index]
            set parameters [dict get $device parameters]
            if {![dict exists $parameters $key]} {
                jadel::fail "terminal check of $cell: $name has no $key"
            }
            set value [number [dict get $parameters $key]]
            if {$value eq "" || $value < 0} {
                jadel::fail "terminal check of $cell: $name has $key=[dict get $parameters $key]"
            }
            if {$value > 0 && $node in $edge_nodes && [dict exists $attached $node]} {
                jadel::fail "terminal check of $cell: $name carries $key=[dict get $parameters $key] on $node and Magic's diffusion resistor [dict get $attached $node] as well"
            }
        }
    }
    return [dict size [dict get $netlist devices]]
}

# Capacitance

# extresist spreads each net's coupling capacitance over its fragments as
# capacitance to the substrate, and ext2spice then writes the coupling capacitors
# as well, so Magic's RC netlist counts coupling twice and leaves out the substrate
# capacitance of the fragments. We drop every capacitor of that netlist and take
# the .ext capacitances once: a net's substrate capacitance is spread over its
# fragments in extresist's proportions, and each coupling capacitor joins the two
# nets' anchor nodes, the node named after the net or else its largest fragment.
proc jadel::extract::assemble_capacitors {cell netlist ext resistance moves} {
    set weights [dict create]
    dict for {node entry} [dict get $resistance nodes] {
        set target [resolve $moves $node]
        set weight [expr {[dict exists $weights $target] ? [dict get $weights $target] : 0.0}]
        dict set weights $target [expr {$weight + [dict get $entry capacitance]}]
    }

    # Nodes of each net
    set nodes [dict create]
    set seen [dict create]
    set all [dict get $netlist ports]
    dict for {name device} [dict get $netlist devices] {
        lappend all {*}[dict get $device terminals]
    }
    foreach element [dict get $netlist resistors] {
        lappend all [lindex $element 1] [lindex $element 2]
    }
    foreach node $all {
        if {![dict exists $seen $node]} {
            dict set seen $node 1
            dict lappend nodes [net_of $node] $node
        }
    }

    # Anchors
    set anchors [dict create]
    dict for {net list} $nodes {
        set anchor ""
        foreach node [lsort $list] {
            if {$node eq $net || $node eq "$net#"} {
                set anchor $node
            }
        }
        if {$anchor eq ""} {
            set best -1
            foreach node [lsort $list] {
                set weight [expr {[dict exists $weights $node] ? [dict get $weights $node] : 0}]
                if {$weight > $best} {
                    set best $weight
                    set anchor $node
                }
            }
        }
        dict set anchors $net $anchor
    }
    set substrate [net_of [dict get $ext substrate]]
    foreach net [concat [dict keys [dict get $ext ground]] [list $substrate]] {
        if {![dict exists $anchors [net_of $net]]} {
            jadel::fail "capacitance of $cell: net $net of the extraction has no node in the RC netlist"
        }
    }

    set capacitors {}
    dict for {net capacitance} [dict get $ext ground] {
        set net [net_of $net]
        if {$capacitance == 0 || $net eq $substrate} {
            continue
        }
        set total 0.0
        foreach node [dict get $nodes $net] {
            if {[dict exists $weights $node] && [dict get $weights $node] > 0} {
                set total [expr {$total + [dict get $weights $node]}]
            }
        }
        if {$total > 0} {
            foreach node [lsort [dict get $nodes $net]] {
                if {[dict exists $weights $node] && [dict get $weights $node] > 0} {
                    lappend capacitors [list C [dict get $anchors $substrate] $node \
                        [expr {$capacitance * [dict get $weights $node] / $total}]]
                }
            }
        } else {
            lappend capacitors [list C [dict get $anchors $substrate] [dict get $anchors $net] $capacitance]
        }
    }
    foreach coupling [dict get $ext coupling] {
        lassign $coupling first second capacitance
        if {$capacitance == 0} {
            continue
        }
        foreach net [list $first $second] {
            if {![dict exists $anchors [net_of $net]]} {
                jadel::fail "capacitance of $cell: net $net of the extraction has no node in the RC netlist"
            }
        }
        lappend capacitors [list C [dict get $anchors [net_of $first]] [dict get $anchors [net_of $second]] $capacitance]
    }
    set index 0
    set elements {}
    foreach capacitor $capacitors {
        lassign $capacitor - first second capacitance
        lappend elements [list C$index $first $second [format %.6gf [expr {$capacitance * 1e-3}]]]
        incr index
    }
    dict set netlist capacitors $elements
    return $netlist
}

# Capacitance between each pair of nets, in F, keyed by the sorted pair.
proc jadel::extract::net_capacitance {netlist} {
    set pairs [dict create]
    foreach element [dict get $netlist capacitors] {
        lassign $element name first second value
        set first [net_of $first]
        set second [net_of $second]
        if {$first eq $second} {
            continue
        }
        set key [lsort [list $first $second]]
        set sum [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        dict set pairs $key [expr {$sum + [number $value]}]
    }
    return $pairs
}

# Each net's capacitance to every other net, and its total, must equal Magic's
# C-only extraction of the same .ext within 1% or 0.01 fF, whichever is larger.
proc jadel::extract::check_capacitance {cell netlist reference} {
    set ours [net_capacitance $netlist]
    set theirs [net_capacitance $reference]
    set nets {}
    foreach key [concat [dict keys $ours] [dict keys $theirs]] {
        lappend nets {*}$key
    }
    set nets [lsort -unique $nets]
    foreach net $nets {
        set rows {}
        set total_ours 0.0
        set total_theirs 0.0
        foreach other $nets {
            if {$other eq $net} {
                continue
            }
            set key [lsort [list $net $other]]
            set left [expr {[dict exists $ours $key] ? [dict get $ours $key] : 0.0}]
            set right [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : 0.0}]
            lappend rows [list "to $other" $left $right]
            set total_ours [expr {$total_ours + $left}]
            set total_theirs [expr {$total_theirs + $right}]
        }
        lappend rows [list "in all" $total_ours $total_theirs]
        foreach row $rows {
            lassign $row what left right
            if {abs($left - $right) > max(0.01 * abs($right), 0.01e-15)} {
                jadel::fail [format "capacitance check of %s: net %s carries %.4f fF %s in the RC netlist against %.4f fF in Magic's C-only extraction" \
                    $cell $net [expr {$left * 1e15}] $what [expr {$right * 1e15}]]
            }
        }
    }
    return [llength $nets]
}

# Terminal values beside the kit CDL's sa, sb and sd, one line per device.
proc jadel::extract::terminal_report {netlist records cdl} {
    set kit {}
    foreach line [joined_lines $cdl] {
        if {[regexp -nocase {^\s*m} $line]} {
            set values {}
            foreach key {sa sb sd} {
                if {[regexp -nocase "\\m$key=(\\S+)" $line - value]} {
                    lappend values $key=$value
                } else {
                    lappend values $key=none
                }
            }
            lappend kit [join $values]
        }
    }
    set lines [list "# device terminal node contact_node cuts nr removed_ohms kept_ohms"]
    foreach record $records {
        lappend lines [join $record]
    }
    lappend lines "# device sa sb sd from the layout"
    dict for {name device} [dict get $netlist devices] {
        if {![transistor $device]} {
            continue
        }
        set parameters [dict get $device parameters]
        lappend lines "$name [dict get $parameters sa] [dict get $parameters sb] [dict get $parameters sd]"
    }
    lappend lines "# kit CDL sa sb sd: [join [lsort -unique $kit] {; }]"
    return [join $lines \n]\n
}
