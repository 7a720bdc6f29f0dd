namespace eval jadel::kit {
    variable kits {
        sky130A {library sky130_fd_sc_hd models libs.tech/combined/sky130.lib.spice}
    }
    variable corners {
        typical {header sky130_fd_sc_hd__tt_025C_1v80 models tt vdd 1.8 temp 25}
    }
    variable current sky130A
    variable cache [dict create]
}

# Kit and corner selection

proc jadel::kit::select {name} {
    variable kits
    variable current
    variable cache
    if {![dict exists $kits $name]} {
        jadel::fail "unknown kit '$name'; jadel knows [join [dict keys $kits] {, }]"
    }
    set current $name
    set cache [dict create]
    return $name
}

proc jadel::kit::name {} {
    variable current
    return $current
}

proc jadel::kit::root {} {
    variable current
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        jadel::fail "PDK_ROOT is not set; it must hold the $current kit"
    }
    set root [file join $env(PDK_ROOT) $current]
    if {![file isdirectory $root]} {
        jadel::fail "kit $current not found at $root"
    }
    return $root
}

proc jadel::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        jadel::fail "unknown corner '$name'; jadel knows [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc jadel::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc jadel::kit::library {} {
    variable kits
    variable current
    return [dict get $kits $current library]
}

# Kit files

proc jadel::kit::path {what args} {
    set root [root]
    set library [library]
    set ref [file join $root libs.ref $library]
    switch -- $what {
        liberty {
            set header [dict get [corner [lindex $args 0]] header]
            set path [file join $ref lib $header.lib]
        }
        lef {set path [file join $ref lef $library.lef]}
        cdl {set path [file join $ref cdl $library.cdl]}
        spice {set path [file join $ref spice $library.spice]}
        mag {set path [file join $ref mag [lindex $args 0].mag]}
        models {
            variable kits
            variable current
            set path [file join $root [dict get $kits $current models]]
        }
        magicrc {set path [file join $root libs.tech magic [name].magicrc]}
        netgen {set path [file join $root libs.tech netgen [name]_setup.tcl]}
        tech {set path [file join $root libs.tech magic [name].tech]}
        default {jadel::fail "no kit file of kind '$what'"}
    }
    if {![file exists $path]} {
        jadel::fail "kit file missing: $path"
    }
    return $path
}

proc jadel::kit::cell_name {cell} {
    set library [library]
    if {[string match ${library}__* $cell]} {
        return $cell
    }
    return ${library}__$cell
}

proc jadel::kit::short_name {cell} {
    set library [library]
    if {[string match ${library}__* $cell]} {
        return [string range $cell [string length ${library}__] end]
    }
    return $cell
}

# Shipped Liberty

proc jadel::kit::liberty_text {corner} {
    variable cache
    set key liberty,$corner
    if {![dict exists $cache $key]} {
        dict set cache $key [jadel::read_file [path liberty $corner]]
    }
    return [dict get $cache $key]
}

proc jadel::kit::header_text {corner} {
    return [header_of [liberty_text $corner]]
}

proc jadel::kit::header_of {text} {
    set first [string first "\n    cell (" $text]
    if {$first < 0} {
        set first [string first "cell (" $text]
    }
    if {$first < 0} {
        jadel::fail "shipped Liberty has no cell group"
    }
    return [string range $text 0 $first]
}

# Returns the text of the group that opens at the first "\{" at or after index start.
proc jadel::kit::group_at {text start} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        jadel::fail "unbalanced Liberty group"
    }
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        set character [string index $text $i]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text $start $i]
            }
        }
    }
    jadel::fail "unbalanced Liberty group"
}

proc jadel::kit::cell_text {corner cell} {
    variable cache
    set cell [cell_name $cell]
    set key cell,$corner,$cell
    if {![dict exists $cache $key]} {
        set text [liberty_text $corner]
        set start [string first "cell (\"$cell\")" $text]
        if {$start < 0} {
            jadel::fail "cell $cell is not in the shipped $corner Liberty"
        }
        dict set cache $key [group_at $text $start]
    }
    return [dict get $cache $key]
}

# Simple attributes of a Liberty header: name -> value, with quotes removed.
proc jadel::kit::attributes {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.*?)\s*;\s*$} $text] {
        if {![dict exists $result $name]} {
            dict set result $name [string trim $value "\""]
        }
    }
    return $result
}

proc jadel::kit::thresholds {header} {
    set attributes [attributes $header]
    set result [dict create]
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        if {![dict exists $attributes $name]} {
            jadel::fail "Liberty header has no $name"
        }
        set value [dict get $attributes $name]
        if {![string is double -strict $value]} {
            jadel::fail "Liberty header $name is not a number: [jadel::quote $value]"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach edge {rise fall} {
        set lower [dict get $result slew_lower_threshold_pct_$edge]
        set upper [dict get $result slew_upper_threshold_pct_$edge]
        if {!($lower > 0 && $lower < $upper && $upper < 100)} {
            jadel::fail "Liberty header slew thresholds for $edge are out of order: $lower, $upper"
        }
    }
    if {[dict get $result slew_derate_from_library] <= 0} {
        jadel::fail "Liberty header slew_derate_from_library is not positive"
    }
    return $result
}

# The header's groups and statements that our Liberty repeats as read.
proc jadel::kit::header_parts {header} {
    set attributes [attributes $header]
    set parts [dict create]
    foreach name {
        time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
        delay_model nom_process nom_temperature nom_voltage default_operating_conditions
        default_max_transition
    } {
        if {![dict exists $attributes $name]} {
            jadel::fail "Liberty header has no $name"
        }
        dict set parts $name [dict get $attributes $name]
    }
    if {![regexp {capacitive_load_unit\s*\(\s*([^,]+),\s*"?([a-z]+)"?\s*\)} $header - value unit]} {
        jadel::fail "Liberty header has no capacitive_load_unit"
    }
    dict set parts capacitive_load_unit [list [string trim $value] $unit]
    set start [string first "operating_conditions (" $header]
    if {$start < 0} {
        jadel::fail "Liberty header has no operating_conditions"
    }
    dict set parts operating_conditions [group_at $header $start]
    set start [string first "normalized_driver_waveform (" $header]
    if {$start < 0} {
        jadel::fail "Liberty header has no normalized_driver_waveform"
    }
    dict set parts normalized_driver_waveform [group_at $header $start]
    set start [string first "lu_table_template (\"driver_waveform_template\")" $header]
    if {$start < 0} {
        jadel::fail "Liberty header has no driver_waveform_template"
    }
    dict set parts driver_waveform_template [group_at $header $start]
    set maps {}
    foreach {- name value} [regexp -all -inline {voltage_map\s*\(\s*"([^"]+)"\s*,\s*([-0-9.eE+]+)\s*\)} $header] {
        lappend maps $name $value
    }
    if {![llength $maps]} {
        jadel::fail "Liberty header has no voltage_map"
    }
    dict set parts voltage_map $maps
    return $parts
}

# The normalized driver waveform as {slew {voltage time ...}} pairs, for the input source.
proc jadel::kit::driver_waveform {header} {
    set group [dict get [header_parts $header] normalized_driver_waveform]
    if {![regexp {index_1\s*\(\s*"([^"]*)"} $group - slews]
        || ![regexp {index_2\s*\(\s*"([^"]*)"} $group - voltages]
        || ![regexp {values\s*\((.*)\)\s*;} $group - values]} {
        jadel::fail "normalized_driver_waveform is garbled"
    }
    set slews [split_numbers $slews]
    set voltages [split_numbers $voltages]
    set rows {}
    foreach row [regexp -all -inline {"[^"]*"} $values] {
        lappend rows [split_numbers [string trim $row "\""]]
    }
    if {[llength $rows] != [llength $slews]} {
        jadel::fail "normalized_driver_waveform has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $voltages]} {
            jadel::fail "normalized_driver_waveform row has [llength $row] values for [llength $voltages] voltages"
        }
    }
    return [dict create slews $slews voltages $voltages times $rows]
}

proc jadel::kit::split_numbers {text} {
    set result {}
    foreach item [split $text ", \t\n\\"] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            jadel::fail "not a number in a Liberty list: [jadel::quote $item]"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

# Index values of the shipped cell's delay tables, one entry per timing group.
# Table values are never read.
proc jadel::kit::timing_indices {corner cell} {
    set text [cell_text $corner $cell]
    set result {}
    set position 0
    while {[regexp -indices -start $position {\n\s*pin \("([^"]+)"\)} $text match name]} {
        set pin [string range $text {*}$name]
        set group [group_at $text [lindex $match 0]]
        set position [expr {[lindex $match 0] + [string length $group]}]
        set timing_position 0
        while {[regexp -indices -start $timing_position {timing \(\)} $group timing]} {
            set block [group_at $group [lindex $timing 0]]
            set timing_position [expr {[lindex $timing 0] + [string length $block]}]
            if {![regexp {related_pin\s*:\s*"([^"]+)"} $block - related]} {
                continue
            }
            set type combinational
            regexp {timing_type\s*:\s*"?([a-z_]+)"?} $block - type
            set when ""
            regexp {\swhen\s*:\s*"([^"]+)"} $block - when
            set tables [dict create]
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                set start [string first "$table (" $block]
                if {$start < 0} {
                    continue
                }
                set body [group_at $block $start]
                if {[regexp {^\S+ \("scalar"\)} $body]} {
                    continue
                }
                if {![regexp {index_1\s*\(\s*"([^"]*)"} $body - index1]
                    || ![regexp {index_2\s*\(\s*"([^"]*)"} $body - index2]} {
                    jadel::fail "$cell $table for $related -> $pin has no index"
                }
                dict set tables $table [list [split_numbers $index1] [split_numbers $index2]]
            }
            lappend result [dict create pin $pin related_pin $related timing_type $type \
                when $when tables $tables]
        }
    }
    return $result
}

proc jadel::kit::pin_attribute {corner cell pin attribute} {
    set text [cell_text $corner $cell]
    set start [string first "pin (\"$pin\")" $text]
    if {$start < 0} {
        jadel::fail "shipped $cell has no pin $pin"
    }
    set group [group_at $text $start]
    if {![regexp "\\n\\s*$attribute\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $group - value]} {
        jadel::fail "shipped $cell pin $pin has no $attribute"
    }
    return [string trim $value]
}

# LEF

proc jadel::kit::lef_cell {cell} {
    variable cache
    set cell [cell_name $cell]
    set key lef,$cell
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    if {![dict exists $cache lef]} {
        dict set cache lef [jadel::read_file [path lef]]
    }
    set text [dict get $cache lef]
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        jadel::fail "cell $cell is not in the kit LEF"
    }
    set end [string first "\nEND $cell" $text $start]
    set macro [string range $text $start $end]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $macro - width height]} {
        jadel::fail "LEF macro $cell has no SIZE"
    }
    set pins [dict create]
    foreach {- pin body} [regexp -all -inline {\n  PIN (\S+)\n(.*?)\n  END \1} $macro] {
        set direction ""
        set use ""
        regexp {DIRECTION\s+(\S+)\s*;} $body - direction
        regexp {USE\s+(\S+)\s*;} $body - use
        dict set pins $pin [dict create direction [string tolower $direction] use [string tolower $use]]
    }
    set result [dict create width $width height $height pins $pins]
    dict set cache $key $result
    return $result
}

# Combinational cells of the kit: no pin with USE CLOCK, and none of the
# physical, tie, probe or low-power flow cells.
proc jadel::kit::combinational_cells {{text ""}} {
    if {$text eq ""} {
        variable cache
        if {![dict exists $cache lef]} {
            dict set cache lef [jadel::read_file [path lef]]
        }
        set text [dict get $cache lef]
    }
    set library [library]
    set excluded {^(tap|fill_|decap_|diode_|conb_|probe_|probec_|lpflow_)}
    set cells {}
    set start 0
    while {[regexp -indices -start $start -line {^MACRO\s+(\S+)\s*$} $text - name]} {
        set cell [string range $text {*}$name]
        set end [string first "\nEND $cell" $text [lindex $name 1]]
        if {$end < 0} {
            jadel::fail "LEF macro $cell has no END"
        }
        set macro [string range $text [lindex $name 1] $end]
        set start $end
        if {![string match ${library}__* $cell]} {
            continue
        }
        set short [short_name $cell]
        if {[regexp $excluded $short] || [regexp {\n\s*USE\s+CLOCK\s*;} $macro]} {
            continue
        }
        lappend cells $short
    }
    if {![llength $cells]} {
        jadel::fail "the kit LEF names no combinational cell of $library"
    }
    return $cells
}

proc jadel::kit::area {cell} {
    set lef [lef_cell $cell]
    return [expr {[dict get $lef width] * [dict get $lef height]}]
}

# CDL

proc jadel::kit::cdl_subckt {cell} {
    variable cache
    set cell [cell_name $cell]
    if {![dict exists $cache cdl]} {
        dict set cache cdl [jadel::read_file [path cdl]]
    }
    set text [dict get $cache cdl]
    set start [string first "\n.SUBCKT $cell " $text]
    if {$start < 0} {
        set start [string first "\n.subckt $cell " $text]
    }
    if {$start < 0} {
        jadel::fail "cell $cell is not in the kit CDL"
    }
    set end [string first "\n.ENDS" [string toupper $text] $start]
    return [string range $text [expr {$start + 1}] [expr {$end + 5}]]
}

proc jadel::kit::cdl_ports {cell} {
    set text [cdl_subckt $cell]
    set first [lindex [split $text \n] 0]
    return [lrange $first 2 end]
}

proc jadel::kit::supply_ports {} {
    return {VPWR VGND VPB VNB}
}
