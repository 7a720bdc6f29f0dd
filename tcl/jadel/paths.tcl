namespace eval jadel::paths {
    # Designs of the path check. A design with a source is mapped by Yosys on
    # the merged library when the list is made; the drawn chain comes with its SPEF.
    variable designs {
        adder4 {top adder4 source adder4.v netlist adder4_mapped.v}
        compare8 {top compare8 source compare8.v netlist compare8_mapped.v}
        chain {top chain netlist chain.v spef chain.spef}
    }

    # Longest paths kept per design and input edge
    variable count 3

    # Input transition in ns, as set_input_transition and as the driver waveform's slew
    variable slew 0.1

    # Gate on each path delay, in percent of the ngspice delay
    variable bound 10.0

    # Every primary output drives one of these, in ngspice as a copy and in
    # OpenSTA as its pin capacitance.
    variable output_load inv_1

    # The reachability of a path's side state is decided by simulating every
    # vector of the other inputs, at most 2 to this power.
    variable reachable_inputs 20

    # A net without a drawn wire joins its pins through this resistance in ohm,
    # so that the stage code sees a connected network. Its time constants lie
    # below 1e-17 s.
    variable joint 1e-3

    # Passes of a stage at its equivalent input slew
    variable equivalent_passes 8

    variable columns {
        design path input edge output output_edge cells reachable status
        sta_ps stages_ps spice_ps sta_error_pct stages_error_pct
        sta_slew_ps sta_natural_slew_ps stages_slew_ps spice_slew_ps sta_natural_ps
    }
}

proc jadel::paths::list_file {} {
    return [jadel::path tests cases paths.tcl]
}

# Path list

# The designs and paths of a list written by jadel::paths::update.
proc jadel::paths::read_list {{file ""}} {
    if {$file eq ""} {
        set file [list_file]
    }
    if {![file readable $file]} {
        jadel::fail "cannot read the path list $file; write it with bin/jadel paths -update"
    }
    set text [jadel::read_file $file]
    set interp [interp create -safe]
    try {
        $interp eval {
            set designs [dict create]
            set paths [dict create]
            proc design {name args} {
                if {[dict exists $::designs $name]} {
                    error "design $name is given twice"
                }
                if {[llength $args] % 2} {
                    error "design $name: options come in pairs"
                }
                dict set ::designs $name $args
            }
            proc path {name body} {
                if {[dict exists $::paths $name]} {
                    error "path $name is given twice"
                }
                if {[catch {dict size $body}]} {
                    error "path $name is not a list of keys and values"
                }
                dict set ::paths $name $body
            }
        }
        if {[catch {$interp eval $text} message]} {
            jadel::fail "path list $file: $message"
        }
        set designs [$interp eval {set designs}]
        set paths [$interp eval {set paths}]
    } finally {
        interp delete $interp
    }
    dict for {name entry} $designs {
        foreach key [dict keys $entry] {
            if {$key ni {top netlist spef}} {
                jadel::fail "path list $file: design $name has unknown key $key"
            }
        }
        foreach key {top netlist} {
            if {![dict exists $entry $key]} {
                jadel::fail "path list $file: design $name has no $key"
            }
        }
    }
    if {![dict size $paths]} {
        jadel::fail "path list $file holds no path"
    }
    dict for {name entry} $paths {
        set what "path list $file: path $name"
        foreach key [dict keys $entry] {
            if {$key ni {design input edge output output_edge stages}} {
                jadel::fail "$what has unknown key $key"
            }
        }
        foreach key {design input edge output output_edge stages} {
            if {![dict exists $entry $key]} {
                jadel::fail "$what has no $key"
            }
        }
        if {![dict exists $designs [dict get $entry design]]} {
            jadel::fail "$what names design [dict get $entry design], which the list does not give"
        }
        foreach key {edge output_edge} {
            if {[dict get $entry $key] ni {rise fall}} {
                jadel::fail "$what: $key is '[dict get $entry $key]', not rise or fall"
            }
        }
        if {![llength [dict get $entry stages]]} {
            jadel::fail "$what has no stage"
        }
        foreach stage [dict get $entry stages] {
            if {[catch {dict size $stage}]} {
                jadel::fail "$what: stage '$stage' is not a list of keys and values"
            }
            foreach key {instance cell from to edge when} {
                if {![dict exists $stage $key]} {
                    jadel::fail "$what: a stage has no $key"
                }
            }
            if {[dict get $stage edge] ni {rise fall}} {
                jadel::fail "$what: stage [dict get $stage instance] has edge '[dict get $stage edge]'"
            }
        }
        if {[dict get [lindex [dict get $entry stages] end] edge] ne [dict get $entry output_edge]} {
            jadel::fail "$what: the last stage's edge is not the output edge"
        }
    }
    return [dict create designs $designs paths $paths]
}

proc jadel::paths::write_list {file designs paths} {
    set lines {
        "# Generated by bin/jadel paths -update from OpenSTA's longest paths of each"
        "# design at each input edge on the merged typical library, with the when of"
        "# the timing group each stage took. Do not edit."
        ""
    }
    dict for {name entry} $designs {
        set words [list design $name top [dict get $entry top] netlist [dict get $entry netlist]]
        if {[dict exists $entry spef]} {
            lappend words spef [dict get $entry spef]
        }
        lappend lines [join $words " "]
    }
    dict for {name entry} $paths {
        lappend lines "" "path $name \{"
        foreach key {design input edge output output_edge} {
            lappend lines "    $key [list [dict get $entry $key]]"
        }
        lappend lines "    stages \{"
        foreach stage [dict get $entry stages] {
            lappend lines "        \{[join [lmap key {instance cell from to edge when} {list $key [dict get $stage $key]}] { }]\}"
        }
        lappend lines "    \}" "\}"
    }
    return [jadel::write_file $file "[join $lines \n]\n"]
}

# Netlists

# A structural Verilog module as Yosys and jadel::nets write it: ports with their
# directions, and instances with their cell and pin connections. Bus ports are
# split into bits named as in the netlist, such as a[3].
proc jadel::paths::read_netlist {file top} {
    set text [jadel::read_file $file]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    if {![regexp "(?:^|\\s)module\\s+[string map {. \\.} $top]\\s*\\((.*?)\\)\\s*;(.*?)\\mendmodule\\M" $text - - body]} {
        jadel::fail "$file holds no module $top"
    }
    set ports [dict create]
    set instances [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$} $statement - kind high low names]} {
            if {$kind eq "wire"} {
                continue
            }
            if {$kind eq "inout"} {
                jadel::fail "$file: inout port in '$statement'; a path design has inputs and outputs only"
            }
            foreach name [split $names ,] {
                set name [net_name [string trim $name] $file]
                if {$high eq ""} {
                    dict set ports $name $kind
                } else {
                    for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                        dict set ports $name\[$bit\] $kind
                    }
                }
            }
        } elseif {[regexp {^assign\M} $statement]} {
            jadel::fail "$file: '$statement'; a path design is written without assign statements"
        } elseif {[regexp {^(\S+)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} $statement - cell instance connections]} {
            set instance [net_name $instance $file]
            if {[dict exists $instances $instance]} {
                jadel::fail "$file: instance $instance is given twice"
            }
            set pins [dict create]
            foreach {- pin net} [regexp -all -inline {\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)} $connections] {
                if {$net eq ""} {
                    continue
                }
                dict set pins $pin [net_name $net $file]
            }
            if {![dict size $pins]} {
                jadel::fail "$file: instance $instance has no named pin connections"
            }
            dict set instances $instance [dict create cell $cell pins $pins]
        } else {
            jadel::fail "$file: cannot read '[jadel::quote $statement]'"
        }
    }
    if {![dict size $instances]} {
        jadel::fail "$file: module $top has no instances"
    }
    return [dict create ports $ports instances $instances]
}

# A net or instance name without Verilog's escape, a bit select kept as name[bit].
proc jadel::paths::net_name {text file} {
    set text [string trim $text]
    if {[string index $text 0] eq "\\"} {
        return [string range $text 1 end]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\s*(\d+)\s*\])?$} $text - name bit]} {
        return [expr {$bit eq "" ? $name : "$name\[$bit\]"}]
    }
    if {[regexp {^1'[bh]([01])$} $text - value]} {
        return "'$value"
    }
    jadel::fail "$file: cannot read the net '[jadel::quote $text]'"
}

# Each net's driver pin and its receiver pins, as instance:pin. A primary input
# port drives its net; an output port is one of its net's ends.
proc jadel::paths::connectivity {netlist liberty} {
    set nets [dict create]
    dict for {port direction} [dict get $netlist ports] {
        if {$direction eq "input"} {
            dict set nets $port driver $port
        } else {
            dict set nets $port output 1
        }
    }
    dict for {instance entry} [dict get $netlist instances] {
        set model [jadel::stage::cell_model $liberty [dict get $entry cell]]
        dict for {pin net} [dict get $entry pins] {
            if {![dict exists $model pins $pin direction]} {
                jadel::fail "[dict get $entry cell] has no pin $pin, which instance $instance connects"
            }
            if {[dict get $model pins $pin direction] eq "output"} {
                if {[dict exists $nets $net driver]} {
                    jadel::fail "net $net has two drivers, [dict get $nets $net driver] and $instance:$pin; a path design has one a net"
                }
                dict set nets $net driver $instance:$pin
            } else {
                set receivers [expr {[dict exists $nets $net receivers] ? [dict get $nets $net receivers] : {}}]
                dict set nets $net receivers [linsert $receivers end $instance:$pin]
            }
        }
    }
    return $nets
}

# Mapping

# Maps a design of ours on the merged library and writes it with hidden internal
# names, so that the netlist holds no assign between a port and a named wire.
proc jadel::paths::map_design {name entry library out} {
    set folder [jadel::build_path paths map $name]
    set mapped [jadel::mapping::synthesise [jadel::path tests cases [dict get $entry source]] [dict get $entry top] \
        [list $library] typical $folder]
    set netlist [file join $folder plain.v]
    set script [jadel::write_file [file join $folder plain.ys] [join [list \
        "read_liberty -lib \"$library\"" "read_verilog \"$mapped\"" "hierarchy -top [dict get $entry top]" \
        "rename -hide w:* t:*" "opt_clean -purge" "select -assert-none t:\$*" "write_verilog -noattr \"$netlist\""] \n]\n]
    if {[catch {exec yosys -q -l [file join $folder plain.log] -s $script 2>@1} output]} {
        jadel::fail "yosys could not rewrite $name: $output (log in $folder)"
    }
    set text [jadel::read_file $netlist]
    regsub {^/\*[^\n]*\*/\n} $text "" text
    set header "// Generated by bin/jadel paths -update: tests/cases/[dict get $entry source] mapped by Yosys on the merged typical library, with no wires. Do not edit.\n"
    return [jadel::write_file $out $header$text]
}

# OpenSTA

proc jadel::paths::sta_setup {libraries netlist top spef output_load input_slews} {
    set lines {}
    foreach library $libraries {
        lappend lines "read_liberty \{[file normalize $library]\}"
    }
    lappend lines "read_verilog \{[file normalize $netlist]\}" "link_design $top"
    if {$spef ne ""} {
        lappend lines "read_spef \{[file normalize $spef]\}"
    }
    lappend lines "create_clock -name virtual -period 100" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" \
        "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "set_input_transition $jadel::paths::slew \[all_inputs\]" \
        "set_load $output_load \[all_outputs\]"
    dict for {port value} $input_slews {
        lappend lines "set_input_transition $value \[get_ports \{$port\}\]"
    }
    return $lines
}

proc jadel::paths::sta_run {folder name lines} {
    set sta [jadel::require_tool sta]
    jadel::make_folder $folder
    set script [jadel::write_file [file join $folder $name.tcl] "[join $lines \n]\n"]
    set status [catch {exec $sta -no_init -no_splash -exit $script 2>@1} output]
    jadel::write_file [file join $folder $name.log] $output
    set problems [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    if {$status && ![llength $problems]} {
        lappend problems "sta exited with an error"
    }
    if {[llength $problems]} {
        jadel::fail "OpenSTA: [join [lrange $problems 0 2] {; }] (log in $folder)"
    }
    return $output
}

# Path sections of report_checks -fields {slew input_pins}: each pin with its
# edge, slew and arrival in ns, and the data arrival time.
proc jadel::paths::parse_paths {text what} {
    set paths {}
    set pins {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^Startpoint: } $line]} {
            set inside 1
            set pins {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\s*([-0-9.]+)\s+data arrival time\s*$} $line - arrival]} {
            lappend paths [dict create pins $pins arrival $arrival]
            set inside 0
            continue
        }
        if {[regexp {^\s*((?:[-0-9.]+\s+)+)([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$} $line - numbers mark pin kind]} {
            set values [regexp -all -inline {\S+} $numbers]
            lappend pins [dict create pin $pin edge [expr {$mark eq "^" ? "rise" : "fall"}] kind $kind \
                slew [lindex $values 0] time [lindex $values end]]
        }
    }
    if {$inside} {
        jadel::fail "$what: a path report ends without its data arrival time"
    }
    return $paths
}

# The stages of a reported path: each cell's input and output pin with the output edge.
proc jadel::paths::stages_of {pins what} {
    if {[dict get [lindex $pins 0] kind] ne "in" || [dict get [lindex $pins end] kind] ne "out"} {
        jadel::fail "$what: the path does not run from an input port to an output port"
    }
    set stages {}
    set inner [lrange $pins 1 end-1]
    if {[llength $inner] % 2} {
        jadel::fail "$what: the path's cell pins do not come in pairs"
    }
    foreach {from to} $inner {
        lassign [split [dict get $from pin] /] instance related
        lassign [split [dict get $to pin] /] other pin
        if {$instance ne $other || [dict get $from kind] ne [dict get $to kind]} {
            jadel::fail "$what: [dict get $from pin] and [dict get $to pin] are not one cell's input and output"
        }
        lappend stages [dict create instance $instance cell [dict get $to kind] from $related to $pin \
            edge [dict get $to edge] delay [expr {[dict get $to time] - [dict get $from time]}]]
    }
    return $stages
}

# Path list from OpenSTA

# Writes the mapped netlists and the path list: OpenSTA's longest paths of each
# design at each input edge, each stage with the when of the timing group that
# OpenSTA took, the one of largest delay.
proc jadel::paths::update {args} {
    variable designs
    variable count
    set options [jadel::reduce::options paths $args [dict create -liberty [jadel::build_path lib typical] \
        -list [list_file] -cases [jadel::path tests cases]]]
    dict with options {}
    set library [file join ${-liberty} jadel_typical.lib]
    if {![file readable $library]} {
        jadel::fail "no merged library $library; characterise the cells first"
    }
    set load [output_capacitance ${-liberty}]
    set paths [dict create]
    set written {}
    dict for {name entry} $designs {
        set netlist [file join ${-cases} [dict get $entry netlist]]
        if {[dict exists $entry source]} {
            lappend written [map_design $name $entry $library $netlist]
        }
        set spef [expr {[dict exists $entry spef] ? [file join ${-cases} [dict get $entry spef]] : ""}]
        set folder [jadel::build_path paths update $name]
        set lines [sta_setup [list $library] $netlist [dict get $entry top] $spef $load {}]
        foreach edge {rise fall} {
            lappend lines "puts \"jadel edge $edge\"" \
                "report_checks -${edge}_from \[all_inputs\] -group_path_count $count -endpoint_path_count $count -unique_paths_to_endpoint -fields {slew input_pins} -digits 4"
        }
        set text [sta_run $folder longest $lines]
        set found {}
        foreach edge {rise fall} {
            if {![regexp "jadel edge $edge\n(.*?)(?:jadel edge|\$)" $text - section]} {
                jadel::fail "OpenSTA printed no $edge paths of $name (log in $folder)"
            }
            set reported [parse_paths $section "$name $edge paths"]
            if {![llength $reported]} {
                jadel::fail "OpenSTA found no path of $name from a $edge input (log in $folder)"
            }
            set number 0
            foreach path [lrange $reported 0 $count-1] {
                set pins [dict get $path pins]
                set label ${name}_${edge}_[incr number]
                lappend found [dict create name $label design $name input [dict get [lindex $pins 0] pin] \
                    edge [dict get [lindex $pins 0] edge] output [dict get [lindex $pins end] pin] \
                    output_edge [dict get [lindex $pins end] edge] stages [stages_of $pins $label]]
            }
        }

        # Timing groups of each stage
        set lines [sta_setup [list $library] $netlist [dict get $entry top] $spef $load {}]
        lappend lines "report_checks > /dev/null"
        foreach path $found {
            foreach stage [dict get $path stages] {
                dict with stage {
                    lappend lines "puts \"jadel stage $instance $from $to\"" \
                        "foreach e \[get_timing_edges -from \[get_pins \{$instance/$from\}\] -to \[get_pins \{$instance/$to\}\]\] \{" \
                        "    foreach arc \[\$e timing_arcs\] \{" \
                        "        puts \"jadel arc \{\[\$e cond\]\} \[\$arc from_edge_name\] \[\$arc to_edge_name\] \[lindex \[\$e arc_delay_strings \$arc 0 6\] end\]\"" \
                        "    \}" "\}"
                }
            }
        }
        set text [sta_run $folder groups $lines]
        set arcs [dict create]
        set key ""
        foreach line [split $text \n] {
            if {[regexp {^jadel stage (\S+) (\S+) (\S+)$} $line - instance from to]} {
                set key [list $instance $from $to]
                dict set arcs $key {}
            } elseif {[regexp {^jadel arc \{([^\}]*)\} (rise|fall) (rise|fall) (\S+)$} $line - cond from_edge to_edge delay]} {
                dict lappend arcs $key [list $cond $from_edge $to_edge $delay]
            }
        }
        foreach path $found {
            set input_edge [dict get $path edge]
            set stages {}
            foreach stage [dict get $path stages] {
                set key [list [dict get $stage instance] [dict get $stage from] [dict get $stage to]]
                if {![dict exists $arcs $key]} {
                    jadel::fail "OpenSTA printed no timing arcs of [join $key /] (log in $folder)"
                }
                set model [jadel::stage::cell_model ${-liberty} [dict get $stage cell]]
                set when [choose_when $stage $input_edge [dict get $arcs $key] $model "[dict get $path name] [dict get $stage instance]"]
                lappend stages [dict create instance [dict get $stage instance] cell [dict get $stage cell] \
                    from [dict get $stage from] to [dict get $stage to] edge [dict get $stage edge] when $when]
                set input_edge [dict get $stage edge]
            }
            dict set paths [dict get $path name] [dict create design $name input [dict get $path input] \
                edge [dict get $path edge] output [dict get $path output] output_edge [dict get $path output_edge] \
                stages $stages]
        }
    }
    set listed [dict create]
    dict for {name entry} $designs {
        dict set listed $name [dict remove $entry source]
    }
    lappend written [write_list ${-list} $listed $paths]
    return $written
}

# The our-Liberty when of the timing group OpenSTA took for a stage: among the
# arcs with the stage's input and output edge, the one of largest delay, which
# must be the delay the path report gave the stage.
proc jadel::paths::choose_when {stage input_edge arcs model what} {
    set best ""
    foreach arc $arcs {
        lassign $arc cond from_edge to_edge delay
        if {$from_edge ne $input_edge || $to_edge ne [dict get $stage edge]} {
            continue
        }
        if {![string is double -strict $delay]} {
            jadel::fail "$what: OpenSTA gives the arc delay '$delay'"
        }
        if {$best eq "" || $delay > [lindex $best 1]} {
            set best [list $cond $delay]
        }
    }
    if {$best eq ""} {
        jadel::fail "$what: OpenSTA has no $input_edge to [dict get $stage edge] arc from [dict get $stage from] to [dict get $stage to]"
    }
    lassign $best cond delay
    if {abs($delay - [dict get $stage delay]) > 0.0003} {
        jadel::fail "$what: the largest arc delay [format %.4f $delay] ns is not the path's stage delay [format %.4f [dict get $stage delay]] ns"
    }
    set wanted [side_dict [string map {* & " " "" ( "" ) ""} $cond] $model [dict get $stage from] $what]
    foreach group [dict get $model timing] {
        if {[dict get $group pin] ne [dict get $stage to] || [dict get $group related_pin] ne [dict get $stage from]
                || [dict get $group timing_type] ne "combinational"} {
            continue
        }
        if {[side_dict [dict get $group when] $model [dict get $stage from] $what] eq $wanted} {
            return [dict get $group when]
        }
    }
    jadel::fail "$what: our Liberty has no timing group of [dict get $stage cell] [dict get $stage from] to [dict get $stage to] when '$cond'"
}

# A when as a sorted list of side inputs and values
proc jadel::paths::side_dict {when model related what} {
    if {[catch {jadel::stage::side_of $when $model $related} side]} {
        jadel::fail "$what: [regsub {^jadel: stage: } $side {}]"
    }
    return [lsort -stride 2 $side]
}

# Pin capacitance of the output load cell's input, from the library folder, in pF.
proc jadel::paths::output_capacitance {folder} {
    variable output_load
    set model [jadel::stage::cell_model $folder [jadel::kit::cell_name $output_load]]
    return [dict get $model pins A capacitance]
}

# OpenSTA's delay and output slew of each path, in ns, without and with the
# case analysis that ties every side input of a path cell to its state.
proc jadel::paths::sta_time {libraries liberty netlist top spef load paths folder {input_slews {}}} {
    set lines [sta_setup $libraries $netlist $top $spef $load $input_slews]
    dict for {name path} $paths {
        set through {}
        foreach stage [dict get $path stages] {
            lappend through -[dict get $stage edge]_through "\[get_pins \{[dict get $stage instance]/[dict get $stage to]\}\]"
        }
        set report [join [list report_checks -[dict get $path edge]_from "\[get_ports \{[dict get $path input]\}\]" \
            {*}$through -[dict get $path output_edge]_to "\[get_ports \{[dict get $path output]\}\]" \
            -fields {{slew input_pins}} -digits 4] " "]
        set cases {}
        foreach stage [dict get $path stages] {
            set model [jadel::stage::cell_model $liberty [dict get $stage cell]]
            foreach {pin value} [side_dict [dict get $stage when] $model [dict get $stage from] "$name [dict get $stage instance]"] {
                lappend cases [list $value [dict get $stage instance] $pin [dict get $stage to]]
            }
        }
        lappend lines "puts \"jadel path $name natural\"" $report

        # OpenSTA 3.1.0 disables a side arc for the search under set_case_analysis
        # but still takes its slew at the output, so the arc is disabled as well.
        foreach case $cases {
            lassign $case value instance pin to
            lappend lines "set_case_analysis $value \[get_pins \{$instance/$pin\}\]" \
                "set_disable_timing -from $pin -to $to \[get_cells \{$instance\}\]"
        }
        lappend lines "puts \"jadel path $name case\"" $report
        foreach case $cases {
            lassign $case value instance pin to
            lappend lines "unset_case_analysis \[get_pins \{$instance/$pin\}\]" \
                "unset_disable_timing -from $pin -to $to \[get_cells \{$instance\}\]"
        }
    }
    lappend lines "puts \"jadel end\""
    set text [sta_run $folder timing $lines]
    set results [dict create]
    dict for {name path} $paths {
        foreach kind {natural case} {
            if {![regexp "jadel path [string map {. \\.} $name] $kind\n(.*?)jadel (?:path|end)" $text - section]} {
                jadel::fail "OpenSTA printed nothing for path $name ($kind; log in $folder)"
            }
            set reported [parse_paths $section "$name ($kind)"]
            if {[llength $reported] != 1} {
                jadel::fail "OpenSTA reported [llength $reported] paths for $name ($kind), not one (log in $folder)"
            }
            set pins [dict get [lindex $reported 0] pins]
            set stages [stages_of $pins "$name ($kind)"]
            if {[lmap stage $stages {dict get $stage instance}] ne [lmap stage [dict get $path stages] {dict get $stage instance}]} {
                jadel::fail "OpenSTA's path $name ($kind) runs through other cells than the list gives (log in $folder)"
            }
            dict set results $name $kind [dict create delay [dict get [lindex $reported 0] arrival] \
                slew [dict get [lindex $pins end] slew]]
        }
    }
    return $results
}

# Chained stages

# A SPEF of every driven net that has no drawn wire, each pin joined to its
# driver by a negligible resistance, and each output port loaded by its load
# cell. Returns the text and each design net's SPEF name.
proc jadel::paths::wireless_spef {design netlist nets drawn} {
    variable output_load
    variable joint
    set load_cell [jadel::kit::cell_name $output_load]
    set lines [list "*SPEF \"IEEE 1481-1998\"" "*DESIGN \"$design\"" "*DATE \"undated\"" "*VENDOR \"jadel\"" \
        "*PROGRAM \"jadel::paths::wireless_spef\"" "*VERSION \"0.1\"" "*DESIGN_FLOW \"PIN_CAP NONE\"" \
        "*DIVIDER /" "*DELIMITER :" "*BUS_DELIMITER \[ \]" "*T_UNIT 1 PS" "*C_UNIT 1 FF" "*R_UNIT 1 OHM" \
        "*L_UNIT 1 HENRY" ""]
    set names [dict create]
    set taken [dict create]
    dict for {net entry} $nets {
        if {$net in $drawn || ![dict exists $entry driver] || [string first : [dict get $entry driver]] < 0} {
            continue
        }
        set name w_[regsub -all {[^A-Za-z0-9_]} $net _]
        if {[dict exists $taken $name]} {
            jadel::fail "$design: nets $net and [dict get $taken $name] both become $name"
        }
        dict set taken $name $net
        dict set names $net $name
        set driver [dict get $entry driver]
        set pins [list [list $driver O [pin_cell $driver $netlist $design]]]
        foreach receiver [expr {[dict exists $entry receivers] ? [dict get $entry receivers] : {}}] {
            lappend pins [list $receiver I [pin_cell $receiver $netlist $design]]
        }
        if {[dict exists $entry output]} {
            lappend pins [list [load_instance $net]:A I $load_cell]
        }
        lappend lines "*D_NET $name 0" "*CONN"
        foreach pin $pins {
            lappend lines "*I [lindex $pin 0] [lindex $pin 1] *D [lindex $pin 2]"
        }
        lappend lines "*RES"
        set number 0
        foreach pin [lrange $pins 1 end] {
            lappend lines "[incr number] $driver [lindex $pin 0] $joint"
        }
        lappend lines "*END" ""
    }
    return [list [join $lines \n] $names]
}

proc jadel::paths::load_instance {net} {
    return load_[regsub -all {[^A-Za-z0-9_]} $net _]
}

proc jadel::paths::pin_cell {node netlist design} {
    lassign [split $node :] instance
    if {![dict exists $netlist instances $instance]} {
        jadel::fail "$design has no instance $instance"
    }
    return [jadel::kit::cell_name [dict get $netlist instances $instance cell]]
}

# jadel's delay of a path, each stage timed by jadel::stage with awe. The first
# stage takes the header's driver waveform at the path's input slew. Every
# later stage takes the slew at which that waveform, aligned at its threshold
# crossing, holds the same area as the waveform the stage before gave its
# input, from that crossing to the moment the stage's own output crosses, since
# a gate's output responds to its input over that window. Times in s.
proc jadel::paths::stage_chain {path context} {
    variable slew
    dict with context {}
    set waveform [jadel::characterise::waveform $corner]
    set transition [expr {$slew * 1e-9}]
    set tail ""
    set total 0.0
    set figures {}
    set stages [dict get $path stages]
    foreach stage $stages next [lrange $stages 1 end] {
        set instance [dict get $stage instance]
        set net [dict get $netlist instances $instance pins [dict get $stage to]]
        if {$net in $drawn_nets} {
            set parasitics $drawn
            set spef_net $net
        } else {
            set parasitics $wireless
            set spef_net [dict get $wireless_names $net]
        }
        set arguments [dict create -liberty $liberty -corner $corner -parasitics $parasitics \
            -net $spef_net -cell [dict get $stage cell] -instance $instance \
            -arc [list [dict get $stage from] [dict get $stage to] [dict get $stage edge]] -when [dict get $stage when] \
            -model awe -source current -form "" -tol 0.01 -fmax 100e9 -until 0.99]
        set passes 0
        set result [jadel::stage::timed $arguments $transition]
        if {$tail ne ""} {
            lassign [equivalent $arguments $tail $result $transition $waveform] result transition passes
        }
        set node [expr {$next eq "" ? [dict get $result driver] : "[dict get $next instance]:[dict get $next from]"}]
        if {$next eq ""} {
            set delay [dict get $result delay]
            set sink_transition [dict get $result transition]
        } else {
            if {![dict exists $result sinks $node]} {
                jadel::fail "[dict get $path design]: $node is no sink of net $net"
            }
            set delay [dict get $result sinks $node delay]
            set sink_transition [dict get $result sinks $node transition]
        }
        set total [expr {$total + $delay}]
        lappend figures [dict create instance $instance input_slew $transition delay $delay slew $sink_transition \
            ceff [dict get $result ceff] passes $passes]
        set tail [dict get $result tails $node]
        set transition $sink_transition
    }
    return [dict create delay $total slew $transition stages $figures]
}

# The stage timed at the equivalent slew of the tail that drives it, found by
# repeating the stage until the slew moves by less than 0.5%, at most
# equivalent_passes times. Returns the result, the slew and the passes taken.
proc jadel::paths::equivalent {arguments tail result slew waveform} {
    variable equivalent_passes
    for {set pass 1} {$pass <= $equivalent_passes} {incr pass} {
        set next [equal_area_slew $tail [dict get $result delay] $waveform]
        set moved [expr {abs($next - $slew) / $slew}]
        set slew $next
        set result [jadel::stage::timed $arguments $slew]
        if {$moved < 0.005} {
            return [list $result $slew $pass]
        }
    }
    jadel::fail "stage [dict get $arguments -instance]: the equivalent input slew still moved by [format %.2f [expr {100 * $moved}]]% after $equivalent_passes passes"
}

# The slew in s at which the driver waveform, from its threshold crossing on,
# encloses the area that the tail encloses over the window, the tail being
# {share time ...} from the threshold crossing.
proc jadel::paths::equal_area_slew {tail window waveform} {
    if {!($window > 0)} {
        jadel::fail "equal_area_slew: the window $window s is not positive"
    }
    set target [pwl_area [pwl_points $tail] $window]
    set low 1e-13
    set high 1e-8
    if {[ramp_area $waveform $high $window] > $target || [ramp_area $waveform $low $window] < $target} {
        jadel::fail [format "equal_area_slew: no slew from 0.1 ps to 10 ns encloses the tail's area %.4g over %.4g s" $target $window]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[ramp_area $waveform $middle $window] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Time and share pairs of a tail, in time order
proc jadel::paths::pwl_points {tail} {
    if {[llength $tail] < 4 || [llength $tail] % 2} {
        jadel::fail "a waveform tail needs at least two {share time} points, not '$tail'"
    }
    set points {}
    set previous ""
    foreach {share time} $tail {
        if {$previous ne "" && !($time > [lindex $previous 0] && $share > [lindex $previous 1])} {
            jadel::fail "a waveform tail must rise in share and time: '$tail'"
        }
        set previous [list $time $share]
        lappend points $previous
    }
    return $points
}

# The area under a piecewise-linear share from time 0 to the window. Past the
# last point the share goes on at the last segment's slope, up to 1.
proc jadel::paths::pwl_area {points window} {
    set area 0.0
    lassign [lindex $points 0] t0 s0
    if {$t0 != 0} {
        jadel::fail "a waveform tail starts at its threshold crossing, not at $t0 s"
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 s1
        if {$t1 >= $window} {
            set s1 [expr {$s0 + ($s1 - $s0) * ($window - $t0) / ($t1 - $t0)}]
            return [expr {$area + 0.5 * ($s0 + $s1) * ($window - $t0)}]
        }
        set area [expr {$area + 0.5 * ($s0 + $s1) * ($t1 - $t0)}]
        set slope [expr {($s1 - $s0) / ($t1 - $t0)}]
        set t0 $t1
        set s0 $s1
    }
    set reach [expr {$slope > 0 ? $t0 + (1.0 - $s0) / $slope : $window}]
    if {$reach >= $window} {
        set s1 [expr {$s0 + $slope * ($window - $t0)}]
        return [expr {$area + 0.5 * ($s0 + $s1) * ($window - $t0)}]
    }
    return [expr {$area + 0.5 * ($s0 + 1.0) * ($reach - $t0) + ($window - $reach)}]
}

# The same area for the driver waveform at a slew in s, from its threshold crossing.
proc jadel::paths::ramp_area {waveform slew window} {
    set unit [dict get $waveform time_unit]
    set times [jadel::deck::waveform_times $waveform [expr {$slew / $unit}]]
    set voltages [dict get $waveform voltages]
    set middle [interpolate_time $voltages $times 0.5]
    set points [list [list 0.0 0.5]]
    foreach voltage $voltages time $times {
        if {$voltage > 0.5} {
            lappend points [list [expr {($time - $middle) * $unit}] $voltage]
        }
    }
    return [pwl_area $points $window]
}

proc jadel::paths::interpolate_time {voltages times level} {
    foreach v0 [lrange $voltages 0 end-1] v1 [lrange $voltages 1 end] t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$level >= $v0 && $level <= $v1} {
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    jadel::fail "the driver waveform does not pass $level of the swing"
}

# Reference deck

# One ngspice deck of a whole path at its input edge: every path cell from its
# characterised netlist with its side inputs tied to the path's state, every
# other pin on a path net loaded by a copy of its cell, whose other inputs sit
# in the state its pin capacitance is measured in, each output port loaded by
# the load cell, and the drawn path nets as their unreduced SPEF.
proc jadel::paths::deck {name path context} {
    variable slew
    variable output_load
    dict with context {}
    set title "$name [dict get $path input] [dict get $path edge]"
    set stages [dict get $path stages]
    set instances [dict create]
    set values [dict create]

    # Path cells
    set path_nets {}
    foreach stage $stages {
        set instance [dict get $stage instance]
        set cell [jadel::kit::cell_name [dict get $stage cell]]
        set model [jadel::stage::cell_model $liberty $cell]
        set inputs [jadel::stage::inputs $model]
        set side [side_dict [dict get $stage when] $model [dict get $stage from] "$name $instance"]
        set pins [dict create]
        foreach port [signal_ports $cell] {
            if {$port eq [dict get $stage from] || $port eq [dict get $stage to]} {
                if {![dict exists $netlist instances $instance pins $port]} {
                    jadel::fail "$name: $instance:$port is not connected in the netlist"
                }
                dict set pins $port [dict get $netlist instances $instance pins $port]
            } elseif {$port in $inputs} {
                if {![dict exists $side $port]} {
                    jadel::fail "$name: side input $port of $instance has no state"
                }
                dict set pins $port tie_${instance}_$port
                dict set values tie_${instance}_$port [dict get $side $port]
            } else {
                dict set pins $port open_${instance}_$port
            }
        }
        dict set instances $instance [dict create cell $cell pins $pins]
        lappend path_nets [dict get $pins [dict get $stage to]]
    }

    # Loads on the path nets
    set load_cell [jadel::kit::cell_name $output_load]
    foreach net $path_nets next [lrange $stages 1 end] {
        set onward [expr {$next eq "" ? "" : "[dict get $next instance]:[dict get $next from]"}]
        set receivers [expr {[dict exists $nets $net receivers] ? [dict get $nets $net receivers] : {}}]
        foreach receiver $receivers {
            if {$receiver eq $onward} {
                continue
            }
            lassign [split $receiver :] instance pin
            set copy $instance
            if {[dict exists $instances $copy]} {
                if {$net in $drawn_nets} {
                    jadel::fail "$name: $receiver on the drawn net $net belongs to a cell that is already in the deck"
                }
                set copy ${instance}_load_$pin
            }
            set cell [jadel::kit::cell_name [dict get $netlist instances $instance cell]]
            set model [jadel::stage::cell_model $liberty $cell]
            set state [jadel::stage::receiver_state $model $cell $pin]
            set pins [dict create]
            foreach port [signal_ports $cell] {
                if {$port eq $pin} {
                    dict set pins $port $net
                } elseif {[dict exists $state $port]} {
                    dict set pins $port tie_${copy}_$port
                    dict set values tie_${copy}_$port [dict get $state $port]
                } else {
                    dict set pins $port open_${copy}_$port
                }
            }
            dict set instances $copy [dict create cell $cell pins $pins]
        }
        if {[dict exists $nets $net output]} {
            dict set instances [load_instance $net] [dict create cell $load_cell \
                pins [dict create A $net Y open_[load_instance $net]_Y]]
        }
    }

    # Drawn path nets, each coupling to a net off the path grounded
    set parasitics [dict create design $name nets [dict create]]
    if {$drawn ne ""} {
        dict set parasitics design [dict get $drawn design]
        foreach net $path_nets {
            if {$net ni $drawn_nets} {
                continue
            }
            set entry [dict get $drawn nets $net]
            set kept {}
            foreach coupling [dict get $entry couplings] {
                lassign $coupling node other value
                if {[jadel::rcnet::net_of_node $other $drawn] in $path_nets} {
                    lappend kept $coupling
                } else {
                    dict lappend entry caps [list $node $value]
                }
            }
            dict set entry couplings $kept
            dict set parasitics nets $net $entry
        }
    }

    # Connections
    set input_net [dict get $netlist instances [dict get [lindex $stages 0] instance] pins [dict get [lindex $stages 0] from]]
    set names [jadel::reduce::spice_names $parasitics]
    set pins [jadel::replay::spef_pins $title $parasitics $instances]
    set nodes [jadel::replay::port_nodes $title [jadel::replay::ports $title $parasitics $instances $pins] $names \
        $input_net $values]
    lassign [jadel::replay::cell_lines $title $instances $extract $pins $names $nodes] includes cells
    set output_net [lindex $path_nets end]
    set last [lindex $stages end]
    if {[dict exists $parasitics nets $output_net]} {
        set output [dict get $names [dict get $last instance]:[dict get $last to]]
    } else {
        set output [dict get $nodes $output_net]
    }

    # Times
    set vdd [dict get [jadel::kit::corner $corner] vdd]
    set levels [jadel::kit::thresholds [jadel::kit::header_text $corner]]
    set waveform [jadel::characterise::waveform $corner]
    set seconds [expr {$slew * 1e-9}]
    set ramp [jadel::deck::ramp_length $waveform $seconds]
    set tail $jadel::deck::settle
    foreach net [dict keys [dict get $parasitics nets]] {
        set driver ""
        foreach pin [dict get $parasitics nets $net pins] {
            if {[dict get $pin direction] eq "O"} {
                set driver [dict get $pin node]
            }
        }
        set tail [expr {max($tail, [jadel::replay::settle_tail $parasitics $net $driver])}]
    }
    set start $jadel::deck::start
    set stop [expr {$start + $ramp + $tail}]
    set rising [expr {[dict get $path edge] eq "rise"}]
    set ramp_points [concat [list 0 [expr {$rising ? 0.0 : $vdd}]] [jadel::deck::edge $waveform $seconds $start $vdd $rising]]
    set output_edge [dict get $path output_edge]
    set step $jadel::deck::step

    set text [jadel::deck::fill [jadel::deck::template path] [dict create \
        TITLE $title HEADER [jadel::spice::header $corner] INCLUDES [join $includes \n] \
        INPUT [dict get $nodes $input_net] RAMP [join [lmap value $ramp_points {jadel::deck::number $value}] " "] \
        CELLS [join $cells \n] ELEMENTS [join [jadel::reduce::element_lines $parasitics $names] \n] \
        OUTPUT $output IN [jadel::replay::level $levels input_threshold_pct_[dict get $path edge] $vdd] \
        OUT [jadel::replay::level $levels output_threshold_pct_$output_edge $vdd] \
        INEDGE [dict get $path edge] OUTEDGE $output_edge \
        SA [jadel::deck::number [jadel::deck::slew_level $levels $output_edge first $vdd]] \
        SB [jadel::deck::number [jadel::deck::slew_level $levels $output_edge second $vdd]] \
        BEFORE [jadel::deck::number $start] AFTER [jadel::deck::number $stop] \
        STEP [jadel::deck::number $step] STOP [jadel::deck::number [expr {$stop + 5 * $step}]] \
        TMAX [jadel::deck::number [jadel::deck::internal_step $ramp]]]]
    return [dict create name paths/$name text $text title $title vdd $vdd output_edge $output_edge \
        derate [dict get $levels slew_derate_from_library] cells [dict size $instances]]
}

proc jadel::paths::signal_ports {cell} {
    return [lmap port [jadel::kit::cdl_ports $cell] {expr {$port in [jadel::kit::supply_ports] ? [continue] : $port}}]
}

# Delay and transition of a path deck in s. The output must start at the rail
# it leaves, end settled within 1% at the other, and cross its threshold once.
proc jadel::paths::deck_results {deck log} {
    set values [jadel::spice::values $log {delay last transition before after}]
    set vdd [dict get $deck vdd]
    set rising [expr {[dict get $deck output_edge] eq "rise"}]
    set problems {}
    if {abs([dict get $values before] - ($rising ? 0.0 : $vdd)) > 0.01 * $vdd} {
        lappend problems [format "the output starts at %.3f V, not at the rail it leaves" [dict get $values before]]
    }
    if {abs([dict get $values after] - ($rising ? $vdd : 0.0)) > 0.01 * $vdd} {
        lappend problems [format "the output ends at %.3f V, not settled" [dict get $values after]]
    }
    if {![llength $problems] && abs([dict get $values last] - [dict get $values delay]) > 1e-12} {
        lappend problems "the output crosses its threshold more than once"
    }
    if {[llength $problems]} {
        jadel::fail "path deck [dict get $deck title]: [join $problems {; }]"
    }
    set transition [expr {[dict get $values transition] / [dict get $deck derate]}]
    if {!([dict get $values delay] > 0) || !($transition > 0)} {
        jadel::fail "path deck [dict get $deck title]: delay or transition is not positive"
    }
    return [dict create delay [dict get $values delay] slew $transition]
}

# Side-state reachability

# Whether some vector of the design's other inputs holds every side input of the
# path at its state both before and after the input edge. Each net carries one
# bit per vector, so a gate is one bitwise expression over every vector at once.
proc jadel::paths::reachable {path netlist nets liberty} {
    variable reachable_inputs
    set inputs [lmap {port direction} [dict get $netlist ports] {expr {$direction eq "input" ? $port : [continue]}}]
    set others [lsearch -all -inline -not -exact $inputs [dict get $path input]]
    if {[llength $others] > $reachable_inputs} {
        jadel::fail "[dict get $path design] has [llength $others] other inputs; the reachability check simulates at most $reachable_inputs"
    }
    set count [expr {1 << [llength $others]}]
    set mask [expr {(1 << $count) - 1}]

    # Side nets and their states
    set wanted [dict create]
    foreach stage [dict get $path stages] {
        set model [jadel::stage::cell_model $liberty [dict get $stage cell]]
        foreach {pin value} [side_dict [dict get $stage when] $model [dict get $stage from] [dict get $stage instance]] {
            set net [dict get $netlist instances [dict get $stage instance] pins $pin]
            if {[dict exists $wanted $net] && [dict get $wanted $net] != $value} {
                return 0
            }
            dict set wanted $net $value
        }
    }

    set held $mask
    foreach level {0 1} {
        set values [dict create "'0" 0 "'1" $mask [dict get $path input] [expr {$level ? $mask : 0}]]
        set bit 0
        foreach port $others {
            set pattern 0
            for {set vector 0} {$vector < $count} {incr vector} {
                if {($vector >> $bit) & 1} {
                    set pattern [expr {$pattern | (1 << $vector)}]
                }
            }
            dict set values $port $pattern
            incr bit
        }
        set values [simulate $netlist $nets $liberty $values $mask]
        dict for {net value} $wanted {
            if {![dict exists $values $net]} {
                jadel::fail "side net $net of [dict get $path design] has no driven value"
            }
            set held [expr {$held & ($value ? [dict get $values $net] : ~[dict get $values $net] & $mask)}]
        }
    }
    return [expr {$held != 0}]
}

# Every net's value over all vectors, evaluating each cell once its inputs are known.
proc jadel::paths::simulate {netlist nets liberty values mask} {
    set pending [dict keys [dict get $netlist instances]]
    while {[llength $pending]} {
        set waiting {}
        foreach instance $pending {
            set entry [dict get $netlist instances $instance]
            set model [jadel::stage::cell_model $liberty [dict get $entry cell]]
            set ready 1
            foreach input [jadel::stage::inputs $model] {
                if {![dict exists $values [dict get $entry pins $input]]} {
                    set ready 0
                    break
                }
            }
            if {!$ready} {
                lappend waiting $instance
                continue
            }
            dict for {pin net} [dict get $entry pins] {
                if {![dict exists $model pins $pin function]} {
                    continue
                }
                if {[dict exists $model pins $pin three_state]} {
                    jadel::fail "the reachability check does not simulate the three-state output of $instance"
                }
                dict set values $net [bitwise [dict get $model pins $pin function] $entry $values $mask]
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            jadel::fail "the netlist holds a loop through [lindex $waiting 0] or an undriven input"
        }
        set pending $waiting
    }
    return $values
}

proc jadel::paths::bitwise {function entry values mask} {
    set code ""
    set count 0
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            set operand[incr count] [dict get $values [dict get $entry pins $token]]
            append code "\$operand$count"
            continue
        }
        switch -- $token {
            ( - ) {append code $token}
            ! {append code "~"}
            & - * {append code " & "}
            | - + {append code " | "}
            ^ {append code " ^ "}
            default {jadel::fail "cannot read '$token' in the function '$function'"}
        }
    }
    return [expr "($code) & \$mask"]
}

# Check

# Times every path of the list, or of one design, in OpenSTA, in jadel's chained
# stages and in ngspice, and gates both models at the bound on every path.
proc jadel::paths {args} {
    set options [jadel::reduce::options paths $args [dict create -design "" -corner typical \
        -liberty "" -list [jadel::paths::list_file] -pending [jadel::path signoff pending] -jobs "" \
        -csv "" -report "" -command "" -date ""]]
    dict with options {}
    jadel::kit::corner ${-corner}
    if {${-liberty} eq ""} {
        set -liberty [jadel::build_path lib ${-corner}]
    }
    if {${-csv} eq ""} {
        set -csv [jadel::build_path check paths-${-corner}.csv]
    }
    if {${-report} eq ""} {
        set -report [jadel::path doc reports paths-${-corner}.md]
    }
    set listed [jadel::paths::read_list ${-list}]
    set cases [file dirname ${-list}]
    set left [jadel::characterise::left_out ${-corner} ${-pending}]
    set libraries [list [file join ${-liberty} jadel_${-corner}.lib]]
    set outside [file join ${-liberty} left_out jadel_${-corner}_left_out.lib]
    if {[file exists $outside]} {
        lappend libraries $outside
    }
    set load [jadel::paths::output_capacitance ${-liberty}]

    lassign [jadel::paths::select [dict get $listed paths] ${-design} $left ${-corner}] timed rows
    if {${-design} ne "" && ![dict size $timed] && ![llength $rows]} {
        jadel::fail "the path list has no path of design ${-design}"
    }

    # Each design once
    set decks {}
    set results [dict create]
    foreach design [lsort -unique [lmap {name path} $timed {dict get $path design}]] {
        set entry [dict get $listed designs $design]
        set netlist_file [file join $cases [dict get $entry netlist]]
        set netlist [jadel::paths::read_netlist $netlist_file [dict get $entry top]]
        set nets [jadel::paths::connectivity $netlist ${-liberty}]
        set spef ""
        set drawn ""
        set drawn_nets {}
        if {[dict exists $entry spef]} {
            set spef [file join $cases [dict get $entry spef]]
            set drawn [jadel::rcnet::read_spef [jadel::read_file $spef] $spef]
            set drawn_nets [dict keys [dict get $drawn nets]]
        }
        lassign [jadel::paths::wireless_spef $design $netlist $nets $drawn_nets] text names
        set wireless [jadel::rcnet::read_spef $text "$design without wires"]
        set context [dict create liberty ${-liberty} corner ${-corner} netlist $netlist nets $nets \
            drawn $drawn drawn_nets $drawn_nets wireless $wireless wireless_names $names \
            extract [jadel::build_path extract]]
        set paths [dict filter $timed script {name path} {expr {[dict get $path design] eq $design}}]
        set sta [jadel::paths::sta_time $libraries ${-liberty} $netlist_file [dict get $entry top] $spef $load $paths \
            [jadel::build_path paths sta $design]]
        dict for {name path} $paths {
            set deck [jadel::paths::deck $name $path $context]
            lappend decks $deck
            dict set results $name [dict create path $path sta [dict get $sta $name] \
                stages [jadel::paths::stage_chain $path $context] reachable [jadel::paths::reachable $path $netlist $nets ${-liberty}] deck $deck]
        }
    }
    set jobs [lmap deck $decks {dict create name [dict get $deck name] text [dict get $deck text]}]
    set runs [jadel::spice::run_decks $jobs {*}[expr {${-jobs} eq "" ? {} : [list -jobs ${-jobs}]}]]
    dict for {name result} $results {
        set deck [dict get $result deck]
        dict set result spice [jadel::paths::deck_results $deck [dict get $runs [dict get $deck name] log]]
        lappend rows [jadel::paths::row $name $result]
    }

    jadel::paths::write_csv ${-csv} $rows
    set verdict [jadel::paths::judge $rows]
    if {${-command} eq ""} {
        set -command "bin/jadel paths -corner ${-corner}[expr {${-design} eq "" ? "" : " -design ${-design}"}]"
    }
    jadel::paths::write_report ${-report} ${-corner} $rows $verdict ${-csv} ${-command} ${-date}
    return $verdict
}

# Paths to time, and a row for each path through a cell that the pending list
# leaves out at the corner. Once its row is gone, such a path is timed again.
proc jadel::paths::select {paths design left corner} {
    set timed [dict create]
    set rows {}
    dict for {name path} $paths {
        if {$design ne "" && [dict get $path design] ne $design} {
            continue
        }
        set through [lsort -unique [lmap stage [dict get $path stages] {
            expr {[jadel::kit::cell_name [dict get $stage cell]] in $left ? [jadel::kit::cell_name [dict get $stage cell]] : [continue]}}]]
        if {[llength $through]} {
            lappend rows [dict create design [dict get $path design] path $name status "not timed" \
                detail "through [join [lmap cell $through {jadel::kit::short_name $cell}] {, }], not timed under [join [lmap cell $through {string cat jadel:liberty: $cell / $corner /present}] {, }]"]
            continue
        }
        dict set timed $name $path
    }
    return [list $timed $rows]
}

# Rows and gate

proc jadel::paths::row {name result} {
    set path [dict get $result path]
    set spice [dict get $result spice]
    set sta [dict get $result sta]
    set stages [dict get $result stages]
    set reference [expr {[dict get $spice delay] * 1e12}]
    set row [dict create design [dict get $path design] path $name status timed \
        input [dict get $path input] edge [dict get $path edge] output [dict get $path output] \
        output_edge [dict get $path output_edge] \
        cells [join [lmap stage [dict get $path stages] {jadel::kit::short_name [dict get $stage cell]}] " "] \
        reachable [dict get $result reachable] spice_ps $reference \
        sta_ps [expr {[dict get $sta case delay] * 1e3}] sta_natural_ps [expr {[dict get $sta natural delay] * 1e3}] \
        stages_ps [expr {[dict get $stages delay] * 1e12}] \
        spice_slew_ps [expr {[dict get $spice slew] * 1e12}] sta_slew_ps [expr {[dict get $sta case slew] * 1e3}] \
        sta_natural_slew_ps [expr {[dict get $sta natural slew] * 1e3}] stages_slew_ps [expr {[dict get $stages slew] * 1e12}]]
    foreach model {sta stages} {
        dict set row ${model}_error_pct [expr {100.0 * ([dict get $row ${model}_ps] - $reference) / $reference}]
    }
    return $row
}

# Every timed path's OpenSTA and stage delays within the bound of ngspice's. A
# path that is not timed fails unless a pending row names its cell.
proc jadel::paths::judge {rows} {
    variable bound
    set misses {}
    set worst [dict create sta "" stages ""]
    set timed 0
    foreach row $rows {
        if {[dict get $row status] ne "timed"} {
            continue
        }
        incr timed
        foreach model {sta stages} {
            set error [dict get $row ${model}_error_pct]
            set current [dict get $worst $model]
            if {$current eq "" || abs($error) > abs([dict get $current error])} {
                dict set worst $model [dict create path [dict get $row path] error $error]
            }
            if {abs($error) > $bound} {
                lappend misses [format "%s %s: %.2f%% against ngspice, bound %.0f%%" [dict get $row path] \
                    [expr {$model eq "sta" ? "OpenSTA" : "stages"}] $error $bound]
            }
        }
    }
    if {!$timed} {
        jadel::fail "no path was timed"
    }
    set parts {}
    foreach model {sta stages} {
        set entry [dict get $worst $model]
        lappend parts [format "%s worst %.2f%% (%s)" [expr {$model eq "sta" ? "OpenSTA" : "stages"}] \
            [dict get $entry error] [dict get $entry path]]
    }
    set skipped [expr {[llength $rows] - $timed}]
    set summary "[expr {[llength $misses] ? "FAIL" : "ok"}]: $timed paths timed[expr {$skipped ? ", $skipped not timed under their pending rows" : ""}]; [join $parts {; }]"
    return [dict create passed [expr {![llength $misses]}] misses $misses worst $worst summary $summary timed $timed]
}

proc jadel::paths::write_csv {file rows} {
    variable columns
    package require csv
    set lines [list [join $columns ,]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [expr {[dict exists $row $column] ? [dict get $row $column] : ""}]
            if {[string match *_ps $column] || [string match *_pct $column]} {
                set value [expr {$value eq "" ? "" : [format %.3f $value]}]
            }
            lappend fields $value
        }
        lappend lines [csv::join $fields]
    }
    return [jadel::write_file $file "[join $lines \n]\n"]
}

proc jadel::paths::write_report {file corner rows verdict csv command date} {
    variable bound
    variable slew
    if {$date eq ""} {
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    }
    set lines [list "# Whole timed paths, $corner corner" ""]
    lappend lines "Run: `$command`, on $date. Every value is in `[jadel::check::relative $csv]`." ""
    lappend lines "Each path of `tests/cases/paths.tcl` runs from a primary input to a primary output of a mapped design or of the drawn chain, at one input edge of the header's driver waveform at $slew ns. The reference is one ngspice deck of the whole path: every path cell from its characterised netlist with its side inputs tied to the state of the timing group OpenSTA took, every other pin on a path net loaded by a copy of its cell, each output port by an inv_1, and the drawn nets as their unreduced SPEF. OpenSTA times the path with our Liberty and the SPEF, with every side input of a path cell set to that state by `set_case_analysis` and its arc disabled. jadel chains its awe stages, each stage after the first driven by the driver waveform at the slew that encloses the area of the waveform the stage before gave it, up to the stage's own output crossing. Both are gated at ${bound}% of the ngspice delay." ""
    set worst [dict get $verdict worst]
    lappend lines "The gate [expr {[dict get $verdict passed] ? "passes" : "fails"}] on [dict get $verdict timed] paths. OpenSTA's worst error is [format %+.2f%% [dict get $worst sta error]] ([dict get $worst sta path]) and the chained stages' [format %+.2f%% [dict get $worst stages error]] ([dict get $worst stages path])." ""
    foreach miss [dict get $verdict misses] {
        lappend lines "- miss: $miss"
    }
    if {[llength [dict get $verdict misses]]} {
        lappend lines ""
    }

    # Delays
    lappend lines "## Delays" ""
    lappend lines "Delays in ps from the input's 50% crossing to the output's. A path marked *unreachable* holds a side state that no vector of the design's other inputs gives both before and after the input edge, since the side input reconverges from the path input. It is replayed as OpenSTA assumes it." ""
    lappend lines "| path | edge | cells | ngspice | OpenSTA | error | stages | error | side state |" "|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row status] ne "timed"} {
            continue
        }
        lappend lines [format "| %s | %s %s to %s %s | %s | %.1f | %.1f | %+.2f%% | %.1f | %+.2f%% | %s |" \
            [dict get $row path] [dict get $row input] [dict get $row edge] [dict get $row output] [dict get $row output_edge] \
            [dict get $row cells] [dict get $row spice_ps] [dict get $row sta_ps] [dict get $row sta_error_pct] \
            [dict get $row stages_ps] [dict get $row stages_error_pct] \
            [expr {[dict get $row reachable] ? "reachable" : "*unreachable*"}]]
    }

    # Slews
    lappend lines "" "## Output slews" ""
    lappend lines "Slews in ps at the path output, not gated. OpenSTA's slew without the case analysis is given beside it, marked where it differs, because OpenSTA then carries the worst slew over every input of a path cell." ""
    lappend lines "| path | ngspice | OpenSTA | OpenSTA without case analysis | stages |" "|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row status] ne "timed"} {
            continue
        }
        set natural [format %.1f [dict get $row sta_natural_slew_ps]]
        if {abs([dict get $row sta_natural_slew_ps] - [dict get $row sta_slew_ps]) > 0.05} {
            append natural " (from another input)"
        }
        lappend lines [format "| %s | %.1f | %.1f | %s | %.1f |" [dict get $row path] [dict get $row spice_slew_ps] \
            [dict get $row sta_slew_ps] $natural [dict get $row stages_slew_ps]]
    }

    set untimed [lmap row $rows {expr {[dict get $row status] eq "timed" ? [continue] : $row}}]
    if {[llength $untimed]} {
        lappend lines "" "## Not timed" ""
        foreach row $untimed {
            lappend lines "- [dict get $row path]: [dict get $row detail]"
        }
    }
    return [jadel::write_file $file "[join $lines \n]\n"]
}
