# Run by jadel::nets, which sets jadel_stages, jadel_stage, jadel_folder and
# jadel_mode first, and jadel_mag when the mode is "check".

set library sky130_fd_sc_hd
set scale 200
set widths {met1 0.14 met2 0.14}
set layers {met1 metal1 met2 metal2}

# Stage data
set stages [dict create]
proc stage {name body} {
    dict set ::stages $name $body
}
source $jadel_stages

proc internal {value} {
    set units [expr {$value * $::scale}]
    if {abs($units - round($units)) > 1e-6} {
        error "jadel: $value um is off the 5 nm grid"
    }
    return [expr {int(round($units))}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc paint_around {layer x y half_x half_y} {
    paint_box $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc label_at {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
}

proc cell_name {short} {
    return ${::library}__$short
}

proc kit_layout {cell} {
    set channel [open [file join $::PDK_ROOT [tech name] libs.ref $::library mag [cell_name $cell].mag]]
    set text [read $channel]
    close $channel
    return $text
}

# Label rectangles of a kit cell's pin on li1, in the cell's own units.
proc pin_rects {cell pin} {
    set text [kit_layout $cell]
    set rects {}
    foreach {- x1 y1 x2 y2} [regexp -all -inline -line "^flabel locali \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) .* $pin\$" $text] {
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    if {![llength $rects]} {
        error "jadel: kit cell $cell has no li1 label for pin $pin"
    }
    return $rects
}

# Cell widths from the FIXED_BBOX of the kit layouts
proc cell_width {cell} {
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} [kit_layout $cell] - width]} {
        error "jadel: kit cell $cell has no FIXED_BBOX"
    }
    return [expr {$width / double($::scale)}]
}

# Points along a wire where Magic must start a new resistor: every multiple of
# the pitch inside a segment, and every crossing of a cell outline. Over a cell
# with a pin on the wire's net the pitch is left out, so that the resistor from
# the outline runs to the contact, where the cut ends it.
proc breakpoints {points pitch outlines own} {
    set result {}
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        lassign $start x1 y1
        lassign $end x2 y2
        if {$y1 == $y2} {
            set axis 0
            set across $y1
        } else {
            set axis 1
            set across $x1
        }
        set low [expr {min([lindex $start $axis], [lindex $end $axis])}]
        set high [expr {max([lindex $start $axis], [lindex $end $axis])}]
        set positions {}
        for {set k [expr {int(floor($low / $pitch)) + 1}]} {$k * $pitch < $high} {incr k} {
            set position [expr {$k * $pitch}]
            set covered 0
            foreach outline $own {
                lassign $outline ox1 oy1 ox2 oy2
                set along [expr {$axis == 0 ? [list $ox1 $ox2] : [list $oy1 $oy2]}]
                set span [expr {$axis == 0 ? [list $oy1 $oy2] : [list $ox1 $ox2]}]
                if {$position > [lindex $along 0] && $position < [lindex $along 1]
                    && $across > [lindex $span 0] && $across < [lindex $span 1]} {
                    set covered 1
                }
            }
            if {!$covered} {
                lappend positions $position
            }
        }
        foreach outline $outlines {
            lassign $outline ox1 oy1 ox2 oy2
            set edges [expr {$axis == 0 ? [list $ox1 $ox2] : [list $oy1 $oy2]}]
            set span [expr {$axis == 0 ? [list $oy1 $oy2] : [list $ox1 $ox2]}]
            if {$across <= [lindex $span 0] || $across >= [lindex $span 1]} {
                continue
            }
            foreach edge $edges {
                if {$edge > $low && $edge < $high} {
                    lappend positions $edge
                }
            }
        }
        set positions [lsort -real -unique $positions]
        if {[lindex $end $axis] < [lindex $start $axis]} {
            set positions [lreverse $positions]
        }
        foreach position $positions {
            set point [expr {$axis == 0 ? [list $position $across] : [list $across $position]}]
            if {$point ni $result} {
                lappend result $point
            }
        }
    }
    return $result
}

proc draw_stage {name data} {
    set pitch [dict get $data pitch]
    set instances [dict get $data instances]
    drc off
    cellname create $name
    load $name
    units internal
    snap internal

    # Cells
    set outlines {}
    set owners [dict create]
    set placed [dict create]
    set rows [dict create]
    set taps 0
    foreach group [dict get $data groups] {
        set x [dict get $group x]
        set y [dict get $group y]
        set start $x
        foreach member [dict get $group cells] {
            if {$member eq "tap"} {
                set cell tapvpwrvgnd_1
                set instance t[incr taps]
            } else {
                set cell [dict get $instances $member cell]
                set instance $member
                dict set placed $member [list $x $y]
            }
            box values [internal $x] [internal $y] [internal $x] [internal $y]
            getcell [cell_name $cell] child 0 0
            identify $instance
            set width [cell_width $cell]
            set outline [list $x $y [expr {$x + $width}] [expr {$y + 2.72}]]
            lappend outlines $outline
            if {$member ne "tap"} {
                foreach net [dict values [dict get $instances $member pins]] {
                    dict lappend owners $net $outline
                }
            }
            set x [expr {$x + $width}]
        }
        set span [list $start $x]
        if {[dict exists $rows $y]} {
            set span [list [expr {min($start, [lindex [dict get $rows $y] 0])}] \
                [expr {max($x, [lindex [dict get $rows $y] 1])}]]
        }
        dict set rows $y $span
    }

    # Supply rails and straps
    set straps [expr {[dict exists $data straps] ? [dict get $data straps] : {}}]
    if {[dict size $rows] > 1 && ![dict size $straps]} {
        error "jadel: stage $name has [dict size $rows] rows and no supply straps"
    }
    dict for {y span} $rows {
        lassign $span low high
        foreach supply {VGND VPWR} offset {0 2.72} {
            set rail_low $low
            if {[dict exists $straps $supply]} {
                set rail_low [expr {min($low, [dict get $straps $supply] - 0.16)}]
            }
            paint_box metal1 $rail_low [expr {$y + $offset - 0.24}] $high [expr {$y + $offset + 0.24}]
        }
    }
    set levels [lsort -real [dict keys $rows]]
    dict for {supply x} $straps {
        set offset [expr {$supply eq "VPWR" ? 2.72 : 0}]
        paint_box metal2 [expr {$x - 0.07}] [expr {[lindex $levels 0] + $offset}] \
            [expr {$x + 0.07}] [expr {[lindex $levels end] + $offset}]
        foreach y $levels {
            paint_around via1 $x [expr {$y + $offset}] 0.13 0.13
            paint_around metal1 $x [expr {$y + $offset}] 0.16 0.16
            paint_around metal2 $x [expr {$y + $offset}] 0.16 0.16
        }
    }

    # Wires
    set nets {}
    set marks [dict create]
    set starts [dict create]
    foreach wire [dict get $data wires] {
        set layer [dict get $::layers [dict get $wire layer]]
        set half [expr {[dict get $::widths [dict get $wire layer]] / 2.0}]
        set points [dict get $wire points]
        foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
            lassign $start x1 y1
            lassign $end x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                error "jadel: stage $name has a slanted wire segment from $start to $end"
            }
            paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        }
        set net [dict get $wire net]
        if {$net ni $nets} {
            lappend nets $net
        }
        set own [expr {[dict exists $owners $net] ? [dict get $owners $net] : {}}]
        foreach point [breakpoints $points $pitch $outlines $own] {
            dict lappend marks $net [list $layer {*}$point]
        }
        dict lappend starts $net [list $layer {*}[lindex $points 0] {*}[lindex $points 1]]
    }
    foreach via [expr {[dict exists $data vias] ? [dict get $data vias] : {}}] {
        set x [dict get $via x]
        set y [dict get $via y]
        paint_around via1 $x $y 0.13 0.13
        paint_around metal1 $x $y 0.16 0.16
        paint_around metal2 $x $y 0.16 0.16
    }
    foreach contact [dict get $data contacts] {
        set x [dict get $contact x]
        set y [dict get $contact y]
        paint_around mcon $x $y 0.085 0.085
        paint_around metal1 $x $y 0.145 0.115
    }

    # A label at each contact keeps a node there, so that the wire's resistor
    # ends at the contact and not somewhere inside the cell. Magic puts that
    # node on the met1 side, so the mcon's own resistance stays with the cell.
    foreach contact [dict get $data contacts] {
        lassign [split [dict get $contact pin] :] instance pin
        dict lappend marks [dict get $instances $instance pins $pin] \
            [list locali [dict get $contact x] [dict get $contact y]]
    }

    # Net labels, the first under the net's name and the others numbered
    foreach net $nets {
        set points {}
        if {[dict exists $marks $net]} {
            set points [dict get $marks $net]
        } else {
            lassign [lindex [dict get $starts $net] 0] layer x1 y1 x2 y2
            set points [list [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]]
        }
        set index 0
        foreach point $points {
            lassign $point layer x y
            label_at [expr {$index ? "${net}_$index" : $net}] $layer $x $y
            incr index
        }
    }

    # Ports: undrawn pins on their kit label, then the supplies
    set number 0
    dict for {instance entry} $instances {
        lassign [dict get $placed $instance] x y
        dict for {pin net} [dict get $entry pins] {
            if {$net in $nets} {
                continue
            }
            lassign [lindex [pin_rects [dict get $entry cell] $pin] 0] x1 y1 x2 y2
            set x0 [internal $x]
            set y0 [internal $y]
            box values [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
            label $net c locali
            port make [incr number]
        }
    }
    set x [dict get [lindex [dict get $data groups] 0] x]
    set y [dict get [lindex [dict get $data groups] 0] y]
    foreach supply {VGND VPWR} offset {0 2.72} {
        paint_box metal1 $x [expr {$y + $offset - 0.24}] [expr {$x + 0.46}] [expr {$y + $offset + 0.24}]
        label $supply c metal1
        port make [incr number]
    }
    save $name
    puts "jadel: drawn"
}

# Full DRC over the whole hierarchy. Magic can list one error area twice under
# the same rule, so each area counts once.
proc check_drc {} {
    drc style drc(full)
    select top cell
    drc on
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        foreach area [lsort -unique $boxes] {
            puts "jadel: drc error $why at $area"
            incr count
        }
    }
    puts "jadel: drc errors $count"
}

cd $jadel_folder
if {$jadel_mode eq "draw"} {
    if {![dict exists $stages $jadel_stage]} {
        error "jadel: no stage $jadel_stage in $jadel_stages"
    }
    set name $jadel_stage
    draw_stage $name [dict get $stages $name]
} else {
    set name [file rootname [file tail $jadel_mag]]
    load $jadel_mag
}
check_drc

# Flat copy for extraction, with the top cell's labels only. Magic complains on
# its error stream about the kit tap cell's mask hints whenever it loads them,
# and they only guide GDS output, so the flat copy drops them.
select top cell
flatten -nolabels -dotoplabels ${name}_flat
load ${name}_flat
foreach entry [property] {
    if {[string match MASKHINTS_* [lindex $entry 0]]} {
        property [lindex $entry 0] ""
    }
}
save ${name}_flat
puts "jadel: flat layout written"
quit -noprompt
