namespace eval jadel::extract {
    variable steps {"plain netlist written" "capacitance netlist written" "resistance extracted" "rc netlist written"
        "flat layout written"}
}

proc jadel::extract {args} {
    set options [dict create -cell "" -mag ""]
    if {[llength $args] % 2} {
        jadel::fail "extract: option [lindex $args end] has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            jadel::fail "extract: unknown option '$name'; use -cell C and optionally -mag FILE"
        }
        dict set options $name $value
    }
    if {[dict get $options -cell] eq ""} {
        jadel::fail "extract: -cell is required"
    }
    set started [clock milliseconds]
    set cell [jadel::kit::cell_name [dict get $options -cell]]
    set short [jadel::kit::short_name $cell]
    jadel::require_tool magic
    jadel::require_tool netgen
    set mag [dict get $options -mag]
    if {$mag eq ""} {
        set mag [jadel::kit::path mag $cell]
    }
    set mag [file normalize $mag]
    if {![file readable $mag]} {
        jadel::fail "extract $short: cannot read layout $mag"
    }
    set ports [jadel::kit::cdl_ports $cell]

    # Port names
    jadel::extract::check_ports $short [dict create \
        CDL $ports \
        LEF [dict keys [dict get [jadel::kit::lef_cell $cell] pins]] \
        layout [jadel::extract::mag_ports [jadel::read_file $mag]]]

    # Magic
    set folder [jadel::build_path extract $short]
    file delete -force $folder
    file mkdir $folder
    set layout [jadel::extract::run_magic $mag $folder $short]
    jadel::extract::check_kit_folder

    set plain [jadel::extract::read_netlist [jadel::read_file [file join $folder plain.spice]]]
    # extresist can give a fragment a negative share of its net's capacitance,
    # and every capacitor of Magic's RC netlist is replaced from the .ext.
    set raw [jadel::extract::read_netlist [jadel::read_file [file join $folder rc.spice]] keep]
    foreach {kind netlist} [list plain $plain RC $raw] {
        if {[lsort [dict get $netlist ports]] ne [lsort $ports]} {
            jadel::fail "extract $short: $kind netlist ports [dict get $netlist ports] differ from CDL ports $ports"
        }
    }
    if {![dict size [dict get $plain devices]]} {
        jadel::fail "extract $short: the plain netlist holds no device"
    }

    # LVS
    set log [jadel::extract::lvs $short $plain [jadel::kit::cdl_subckt $cell] $folder]

    # RC netlist
    set supplies [jadel::kit::supply_ports]
    jadel::extract::check_devices $short $plain $raw $supplies
    jadel::extract::check_connectivity $short $raw $supplies

    # Terminals and capacitance
    set root [file rootname [file tail $mag]]
    set resistance [jadel::extract::read_res_ext [jadel::read_file [file join $folder $root.res.ext]]]
    set ext [jadel::extract::read_ext [jadel::read_file [file join $folder $root.ext]]]
    set unit [expr {[lindex [dict get $ext scale] 2] * 1e-8}]
    set layers [jadel::extract::diffusion_layers [jadel::extract::mag_rects \
        [jadel::read_file [file join $folder layout.mag]]]]
    set technology [jadel::extract::diffusion_resistance [jadel::read_file [jadel::kit::path tech]] [dict get $ext variant]]
    set rule [jadel::extract::apply_terminal_rule $short $raw $resistance $layers $unit $technology]
    set edges {}
    foreach device [dict get $resistance devices] {
        lappend edges {*}[dict get $device terminals]
    }
    set rewritten [jadel::extract::assemble_capacitors $short [dict get $rule netlist] $ext $resistance \
        [dict get $rule moves]]
    jadel::extract::check_connectivity $short $rewritten $supplies
    jadel::extract::check_terminal_resistance $short $rewritten $edges
    set conly [jadel::extract::read_netlist [jadel::read_file [file join $folder c.spice]]]
    jadel::extract::check_capacitance $short $rewritten $conly
    jadel::write_file [file join $folder terminals.txt] [jadel::extract::terminal_report $rewritten [dict get $rule records] [jadel::kit::cdl_subckt $cell]]
    set merged [jadel::extract::order_capacitors [jadel::extract::merge_supplies $rewritten $supplies] $supplies]
    dict set merged name $cell
    dict set merged ports $ports
    set netlist [jadel::build_path extract $cell.spice]
    jadel::write_file $netlist [jadel::extract::format_netlist $merged [list \
        "$cell extracted with R and C by jadel, supplies ideal" \
        "layout [jadel::extract::kit_relative $mag]" \
        "$layout"]]

    set devices [dict size [dict get $merged devices]]
    set resistors [llength [dict get $merged resistors]]
    set capacitors [llength [dict get $merged capacitors]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    jadel::note [format "extract %s: %d devices, %d R, %d C, LVS unique, %.2f s" \
        $short $devices $resistors $capacitors $seconds]
    return [dict create netlist $netlist plain [file join $folder plain.spice] lvs_log $log \
        devices $devices resistors $resistors capacitors $capacitors]
}

# Magic run

# Magic carries on after most errors, so its error stream must stay empty, save
# for the lines that match one of the allowed patterns.
proc jadel::extract::magic {what folder script {allowed {}}} {
    set magic [jadel::require_tool magic]
    set unrandomised [jadel::extract::unrandomised $what]
    set output [file join $folder magic.log]
    set errors [file join $folder magic.err]

    # Magic's hash order follows the addresses it allocates, and those follow the
    # length of every path and environment string the process holds. So Magic runs
    # in the job's folder with relative names only, in a fixed environment, and a
    # clone anywhere extracts the same netlists.
    set environment [list PATH=[file dirname $magic]:/usr/bin:/bin PDK_ROOT=[file dirname [jadel::kit::root]] \
        HOME=/nonexistent LC_ALL=C]
    set here [pwd]
    cd $folder
    try {
        set failed [catch {
            exec env -i {*}$environment {*}$unrandomised $magic -dnull -noconsole \
                -rcfile [jadel::kit::path magicrc] [file tail $script] < /dev/null > $output 2> $errors
        } message]
    } finally {
        cd $here
    }
    set text [expr {[file exists $output] ? [jadel::read_file $output] : ""}]
    set complaints {}
    if {[file exists $errors]} {
        foreach line [split [jadel::read_file $errors] \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            set known 0
            foreach pattern $allowed {
                if {[string match $pattern $line]} {
                    set known 1
                }
            }
            if {!$known} {
                lappend complaints $line
            }
        }
    }
    if {$failed} {
        jadel::fail "$what: magic failed: $message [lrange $complaints 0 5]"
    }
    if {[llength $complaints]} {
        jadel::fail "$what: magic reported: [join [lrange $complaints 0 5] {; }]"
    }
    return $text
}

# Magic orders some of its output by object address, so under address-space
# randomisation two extractions of one layout differ in their last digits. Every
# Magic run goes through setarch -R, and we stop where that cannot be had.
proc jadel::extract::unrandomised {what} {
    set setarch [jadel::require_tool setarch]
    if {[catch {exec $setarch -R true} message]} {
        jadel::fail "$what: setarch -R cannot turn off address-space randomisation, so Magic's extraction would not repeat: [string range [lindex [split $message \n] 0] 0 79]"
    }
    return [list $setarch -R]
}

# run.tcl in the job's folder: the variables, then the script's own text, so that
# Magic is given no path into the project.
proc jadel::extract::magic_script {folder variables script} {
    set lines {}
    dict for {name value} $variables {
        lappend lines [list set $name $value]
    }
    lappend lines [jadel::read_file $script]
    return [jadel::write_file [file join $folder run.tcl] [join $lines \n]]
}

# A layout outside the kit is copied into the job's folder and loaded by its name there.
proc jadel::extract::run_magic {mag folder short} {
    variable steps
    set root [file rootname [file tail $mag]]
    set kit [file normalize [file join [jadel::kit::root] libs.ref [jadel::kit::library] mag]]
    if {[file dirname $mag] eq $kit} {
        set loaded $mag
        set source $kit
    } else {
        file copy -force $mag [file join $folder $root.mag]
        set loaded ./$root
        set source $folder
    }
    set script [magic_script $folder [dict create jadel_mag $loaded jadel_folder .] \
        [jadel::path magic extract_cell.tcl]]
    set text [jadel::extract::magic "extract $short" $folder $script]
    set output [file join $folder magic.log]
    foreach step $steps {
        if {[string first "jadel: $step" $text] < 0} {
            jadel::fail "extract $short: magic stopped before '$step'; see $output"
        }
    }
    if {[regexp -line "^Cell $root read from current working directory$" $text]} {
        set path .
    } elseif {![regexp -line "^Cell $root read from path (.*)$" $text - path]} {
        set path ""
    }
    if {$path eq "" || [file normalize [file join $folder [string trim $path]]] ne $source} {
        jadel::fail "extract $short: magic did not load $mag; see $output"
    }
    foreach suffix {ext res.ext} {
        if {![file exists [file join $folder $root.$suffix]]} {
            jadel::fail "extract $short: magic wrote no $root.$suffix in $folder"
        }
    }
    set version Magic
    regexp -line {^(Magic [0-9.]+ revision [0-9]+)} $text - version
    return "$version, ext2spice lvs, extresist, cthresh 0, rthresh 0"
}

# Magic writes extraction files beside the layout when its extract path is lost.
proc jadel::extract::check_kit_folder {} {
    set folder [file join [jadel::kit::root] libs.ref [jadel::kit::library] mag]
    set stray {}
    foreach pattern {*.ext *.sim *.nodes *.al *.spice} {
        lappend stray {*}[glob -nocomplain -directory $folder $pattern]
    }
    if {[llength $stray]} {
        jadel::fail "extraction files appeared in the kit folder $folder: [lmap name $stray {file tail $name}]"
    }
}

proc jadel::extract::kit_relative {name} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set root [file normalize $env(PDK_ROOT)]/
        if {[string first $root $name] == 0} {
            return "\$PDK_ROOT/[string range $name [string length $root] end]"
        }
    }
    set home [file normalize [jadel::path]]/
    if {[string first $home $name] == 0} {
        return [string range $name [string length $home] end]
    }
    return $name
}

# Ports

# Port labels of a .mag: a label line followed by a port line.
proc jadel::extract::mag_ports {text} {
    set ports {}
    set label ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^[fr]label\s.*\s(\S+)$} $line - name]} {
            set label $name
            continue
        }
        if {$label ne "" && [regexp {^port\s+[0-9]+} $line]} {
            if {$label ni $ports} {
                lappend ports $label
            }
        }
        set label ""
    }
    return $ports
}

# Sources is a dict from a source's name to its port list.
proc jadel::extract::check_ports {cell sources} {
    set names {}
    dict for {source ports} $sources {
        if {![llength $ports]} {
            jadel::fail "port check of $cell: $source has no ports"
        }
        foreach port $ports {
            if {$port ni $names} {
                lappend names $port
            }
        }
    }
    set differences {}
    foreach port [lsort $names] {
        set present {}
        set absent {}
        foreach source [dict keys $sources] {
            if {$port in [dict get $sources $source]} {
                lappend present $source
            } else {
                lappend absent $source
            }
        }
        if {[llength $absent]} {
            lappend differences "$port is in [join $present {, }] but not in [join $absent {, }]"
        }
    }
    if {[llength $differences]} {
        jadel::fail "port check of $cell: [join $differences {; }]"
    }
    return [lsort $names]
}

# Netlists

proc jadel::extract::number {text} {
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $text - mantissa suffix]
        && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    return ""
}

# Netlist lines with "+" continuations joined to the line they continue.
proc jadel::extract::joined_lines {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A flat subcircuit as a dict: name, ports, devices (name -> model, terminals,
# parameters), resistors and capacitors (lists of name, node, node, value).
# A negative capacitor fails unless negative is 'keep'.
proc jadel::extract::read_netlist {text {negative fail}} {
    if {$negative ni {fail keep}} {
        jadel::fail "netlist reader: negative capacitors must 'fail' or 'keep', not '$negative'"
    }
    set lines [joined_lines $text]
    set netlist [dict create name "" ports {} devices [dict create] resistors {} capacitors {}]
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        set name [lindex $words 0]
        if {$card eq ".subckt"} {
            if {$inside || [dict get $netlist name] ne ""} {
                jadel::fail "netlist holds more than one subcircuit: [jadel::quote $line]"
            }
            set inside 1
            dict set netlist name [lindex $words 1]
            dict set netlist ports [lrange $words 2 end]
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            jadel::fail "netlist line outside a subcircuit: [jadel::quote $line]"
        }
        switch -glob -- $card {
            x* {
                set parameters [dict create]
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word - key value]} {
                        dict set parameters [string tolower $key] $value
                    } elseif {[dict size $parameters]} {
                        jadel::fail "netlist device $name has a node after its parameters: [jadel::quote $line]"
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set terminals [lrange $nodes 0 end-1]
                if {[string match sky130_fd_pr__res_* $model]} {
                    if {[llength $terminals] != 2} {
                        jadel::fail "netlist device is not a two-terminal sky130_fd_pr__ resistor: [jadel::quote $line]"
                    }
                } elseif {![string match sky130_fd_pr__* $model] || [llength $terminals] != 4} {
                    jadel::fail "netlist device is not a sky130_fd_pr__ transistor: [jadel::quote $line]"
                }
                if {[dict exists $netlist devices $name]} {
                    jadel::fail "netlist device $name appears twice"
                }
                dict set netlist devices $name [dict create model $model terminals $terminals \
                    parameters $parameters]
            }
            r* - c* {
                set value [number [lindex $words 3]]
                if {[llength $words] != 4 || $value eq ""} {
                    jadel::fail "netlist element is not 'name node node value': [jadel::quote $line]"
                }
                if {[string match r* $card]} {
                    if {$value <= 0} {
                        jadel::fail "netlist resistor $name has value [jadel::quote [lindex $words 3]]"
                    }
                    dict lappend netlist resistors [lrange $words 0 3]
                } else {
                    if {$value < 0 && $negative eq "fail"} {
                        jadel::fail "netlist capacitor $name has value [jadel::quote [lindex $words 3]]"
                    }
                    dict lappend netlist capacitors [lrange $words 0 3]
                }
            }
            default {
                jadel::fail "netlist line not understood: [jadel::quote $line]"
            }
        }
    }
    if {[dict get $netlist name] eq ""} {
        jadel::fail "netlist has no subcircuit"
    }
    if {$inside} {
        jadel::fail "netlist subcircuit [dict get $netlist name] has no .ends"
    }
    return $netlist
}

# Magic names extresist fragments NET.tN (device terminals) and NET.nN (inner
# nodes), and drops the '#' of generated names such as a_27_47#.
proc jadel::extract::net_of {node} {
    regsub {\.[tnc][0-9]+$} $node "" net
    return [string trimright $net #]
}

proc jadel::extract::format_netlist {netlist comments} {
    set lines {}
    foreach comment $comments {
        lappend lines "* $comment"
    }
    lappend lines ".subckt [dict get $netlist name] [join [dict get $netlist ports]]"
    dict for {name device} [dict get $netlist devices] {
        set parameters {}
        dict for {key value} [dict get $device parameters] {
            lappend parameters $key=$value
        }
        lappend lines [join [list $name {*}[dict get $device terminals] [dict get $device model] \
            {*}$parameters]]
    }
    foreach element [concat [dict get $netlist resistors] [dict get $netlist capacitors]] {
        lappend lines [join $element]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

proc jadel::extract::supply_node {node supplies} {
    set net [net_of $node]
    if {$net in $supplies} {
        return $net
    }
    return $node
}

# Supply fragments collapse onto the port: resistors inside a supply net go,
# capacitors follow their node, and a capacitor left between one node and itself goes.
proc jadel::extract::merge_supplies {netlist supplies} {
    set devices [dict create]
    dict for {name device} [dict get $netlist devices] {
        dict set device terminals [lmap node [dict get $device terminals] {supply_node $node $supplies}]
        dict set devices $name $device
    }
    set resistors {}
    foreach element [dict get $netlist resistors] {
        lassign $element name first second value
        set first [supply_node $first $supplies]
        set second [supply_node $second $supplies]
        if {$first eq $second && $first in $supplies} {
            continue
        }
        lappend resistors [list $name $first $second $value]
    }
    set capacitors {}
    foreach element [dict get $netlist capacitors] {
        lassign $element name first second value
        set first [supply_node $first $supplies]
        set second [supply_node $second $supplies]
        if {$first eq $second || [number $value] == 0} {
            continue
        }
        lappend capacitors [list $name $first $second $value]
    }
    dict set netlist devices $devices
    dict set netlist resistors $resistors
    dict set netlist capacitors $capacitors
    return $netlist
}

# Magic writes the coupling capacitors between port nets in hash order, which
# changes from run to run. We sort and renumber them so that a netlist, and the
# ngspice cache keyed on it, stays the same while the layout does.
proc jadel::extract::order_capacitors {netlist supplies} {
    set pairs {}
    foreach element [dict get $netlist capacitors] {
        lassign $element name first second value
        if {($first in $supplies && $second ni $supplies)
            || (($first in $supplies) == ($second in $supplies) && [string compare $first $second] > 0)} {
            lassign [list $second $first] first second
        }
        lappend pairs [list $first $second $value]
    }
    set capacitors {}
    foreach pair [lsort -index 0 [lsort -index 1 [lsort -dictionary -index 2 $pairs]]] {
        lappend capacitors [list C[llength $capacitors] {*}$pair]
    }
    dict set netlist capacitors $capacitors
    return $netlist
}

# Checks on the RC netlist

# The RC netlist must hold the devices of the netlist that LVS matched, name by
# name, with equal model and parameters and the same nets once fragments are named
# by their net. The terminal rule's nrd, nrs, sa, sb and sd are the only additions.
proc jadel::extract::check_devices {cell plain rc supplies} {
    set matched [dict get $plain devices]
    set extracted [dict get $rc devices]
    if {[dict size $matched] != [dict size $extracted]} {
        jadel::fail "device check of $cell: the RC netlist holds [dict size $extracted] devices, LVS matched [dict size $matched]"
    }
    dict for {name device} $extracted {
        if {![dict exists $matched $name]} {
            jadel::fail "device check of $cell: RC device $name is not in the LVS netlist"
        }
        set reference [dict get $matched $name]
        if {[dict get $device model] ne [dict get $reference model]} {
            jadel::fail "device check of $cell: $name is [dict get $device model] in the RC netlist and [dict get $reference model] in the LVS netlist"
        }
        set ours [dict get $device parameters]
        set theirs [dict get $reference parameters]
        foreach key [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
            if {$key in {nrd nrs sa sb sd} && ![dict exists $theirs $key]} {
                continue
            }
            set left [expr {[dict exists $ours $key] ? [dict get $ours $key] : "none"}]
            set right [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : "none"}]
            if {[number $left] eq "" || [number $right] eq "" || [number $left] != [number $right]} {
                jadel::fail "device check of $cell: $name has $key=$left in the RC netlist and $key=$right in the LVS netlist"
            }
        }
        set nets [lmap node [dict get $device terminals] {net_of $node}]
        set expected [lmap node [dict get $reference terminals] {net_of $node}]
        if {$nets ne $expected} {
            jadel::fail "device check of $cell: $name connects $nets in the RC netlist and $expected in the LVS netlist"
        }
    }
    return [dict size $extracted]
}

proc jadel::extract::root_of {parentName node} {
    upvar 1 $parentName parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Every fragment of a signal net must reach the net's port node (or, for an inner
# net, its first fragment) through resistors of that net, and no resistor may
# join two nets.
proc jadel::extract::check_connectivity {cell netlist supplies} {
    set ports [dict get $netlist ports]
    set nodes $ports
    set terminals [dict create]
    dict for {name device} [dict get $netlist devices] {
        foreach node [dict get $device terminals] {
            lappend nodes $node
            dict set terminals $node $name
        }
    }
    foreach element [concat [dict get $netlist resistors] [dict get $netlist capacitors]] {
        lappend nodes [lindex $element 1] [lindex $element 2]
    }
    set parent [dict create]
    set members [dict create]
    foreach node $nodes {
        if {![dict exists $parent $node]} {
            dict set parent $node $node
            dict lappend members [net_of $node] $node
        }
    }

    # Union over resistors
    foreach element [dict get $netlist resistors] {
        lassign $element name first second
        if {[net_of $first] ne [net_of $second]} {
            jadel::fail "connectivity of $cell: resistor $name joins net [net_of $first] ($first) to net [net_of $second] ($second)"
        }
        set first [root_of parent $first]
        set second [root_of parent $second]
        if {$first ne $second} {
            dict set parent $first $second
        }
    }

    # Every fragment reaches the root
    dict for {net fragments} $members {
        if {$net in $supplies} {
            continue
        }
        if {$net in $ports} {
            set root $net
            set reached 0
            foreach node $fragments {
                if {[dict exists $terminals $node]} {
                    set reached 1
                }
            }
            if {!$reached} {
                jadel::fail "connectivity of $cell: port $net reaches no device"
            }
        } else {
            set root [lindex $fragments 0]
        }
        set top [root_of parent $root]
        foreach node $fragments {
            if {[root_of parent $node] ne $top} {
                if {[dict exists $terminals $node]} {
                    set role "terminal of [dict get $terminals $node]"
                } else {
                    set role "inner node"
                }
                jadel::fail "connectivity of $cell: net $net has fragment $node ($role) with no resistor path to $root"
            }
        }
    }
    return [dict size $members]
}

# LVS

# Rewrites the kit CDL's M-cards with bare model names as X-cards of the
# sky130_fd_pr__ subcircuits that Magic writes, so that netgen pairs them. An
# instance of another kit cell gives way to that cell's devices, since Magic
# extracts the layout flat.
proc jadel::extract::cdl_as_subcircuits {text} {
    set lines [joined_lines $text]
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            lappend result [join [list .subckt {*}[lrange $words 1 end]]]
            continue
        }
        if {$card eq ".ends"} {
            lappend result .ends
            continue
        }
        if {[string match x* $card]} {
            lappend result {*}[cdl_instance $line]
            continue
        }
        if {[string match r* $card] && [string match sky130_fd_pr__res_* [lindex $words 3]]} {
            lassign $words name first second model
            set parameters {}
            foreach word [lrange $words 4 end] {
                if {![regexp {^([^=]+)=(.+)$} $word - key value]} {
                    jadel::fail "CDL device $name has a stray word '$word'"
                }
                lappend parameters [string tolower $key]=$value
            }
            lappend result [join [list X$name $first $second $model {*}$parameters]]
            continue
        }
        if {![string match m* $card] || [llength $words] < 6} {
            jadel::fail "CDL card not understood: [jadel::quote $line]"
        }
        lassign $words name drain gate source bulk model
        if {[string first = $model] >= 0} {
            jadel::fail "CDL device $name has no model: [jadel::quote $line]"
        }
        set parameters [dict create m 1 mult 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $word - key value]} {
                jadel::fail "CDL device $name has a stray word '[jadel::quote $word]'"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                jadel::fail "CDL device $name has no $key"
            }
        }
        set count [expr {[dict get $parameters m] * [dict get $parameters mult]}]
        if {![string match sky130_fd_pr__* $model]} {
            set model sky130_fd_pr__$model
        }
        lappend result [join [list X$name $drain $gate $source $bulk $model \
            w=[dict get $parameters w] l=[dict get $parameters l] m=$count]]
    }
    return [join $result \n]\n
}

# The devices of a CDL instance line such as "XI2 A B VGND VNB VPB VPWR Y /
# sky130_fd_sc_hd__nand2_2", with the cell's inner nets and devices named
# after the instance.
proc jadel::extract::cdl_instance {line} {
    set words [lsearch -all -inline -exact -not [regexp -all -inline {\S+} $line] /]
    if {[llength $words] < 3 || [string first = $line] >= 0} {
        jadel::fail "CDL instance not understood: [jadel::quote $line]"
    }
    set instance [string range [lindex $words 0] 1 end]
    set cell [lindex $words end]
    set nets [lrange $words 1 end-1]
    set body [lrange [split [string trim [cdl_as_subcircuits [jadel::kit::cdl_subckt $cell]]] \n] 0 end-1]
    set ports [lrange [lindex $body 0] 2 end]
    if {[llength $ports] != [llength $nets]} {
        jadel::fail "CDL instance X$instance ties [llength $nets] nets to the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set result {}
    foreach card [lrange $body 1 end] {
        set model [lsearch -glob $card sky130_fd_pr__*]
        set renamed [list X$instance/[string range [lindex $card 0] 1 end]]
        foreach node [lrange $card 1 $model-1] {
            lappend renamed [expr {[dict exists $map $node] ? [dict get $map $node] : "$instance/$node"}]
        }
        lappend result [join [concat $renamed [lrange $card $model end]]]
    }
    return $result
}

# The kit CDL draws a stack of m fingers as one chain of m-fold devices, while
# the layout often builds one chain per finger, each with a middle net of its
# own. Identical chains between the same nets hold their middle nets at one
# voltage, so we join such nets on both sides before netgen compares them. Only
# nets that no port names and only sources and drains touch are joined, and only
# while they see the same devices in the same proportions, by partition
# refinement. Devices are neither merged nor split.
proc jadel::extract::join_symmetric_nets {netlist} {
    set ports [dict get $netlist ports]
    set devices [dict get $netlist devices]

    # Candidate nets
    set roles [dict create]
    dict for {name device} $devices {
        set terminals [dict get $device terminals]
        if {[llength $terminals] != 4} {
            foreach node $terminals {
                dict lappend roles $node other
            }
            continue
        }
        foreach node $terminals role {channel gate channel bulk} {
            dict lappend roles $node $role
        }
        set parameters [dict get $device parameters]
        if {[dict exists $parameters m] && !([string is digit -strict [dict get $parameters m]]
            && [dict get $parameters m] > 0)} {
            jadel::fail "netlist device $name has multiplier m=[dict get $parameters m]"
        }
    }
    set class [dict create]
    set candidates {}
    dict for {node seen} $roles {
        if {$node ni $ports && [lsort -unique $seen] eq "channel"} {
            lappend candidates $node
            dict set class $node *
        } else {
            dict set class $node =$node
        }
    }

    # Refinement
    set count 1
    while {[llength $candidates]} {
        set views [dict create]
        dict for {name device} $devices {
            if {[llength [dict get $device terminals]] != 4} {
                continue
            }
            lassign [dict get $device terminals] drain gate source bulk
            set parameters [dict get $device parameters]
            set size {}
            foreach key {w l} {
                lappend size [expr {[dict exists $parameters $key]
                    ? [format %.6g [number [dict get $parameters $key]]] : "none"}]
            }
            set multiple [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
            foreach {here there} [list $drain $source $source $drain] {
                if {[dict get $class $here] eq "=$here"} {
                    continue
                }
                set seen [list [dict get $device model] {*}$size [dict get $class $gate] \
                    [dict get $class $bulk] [dict get $class $there]]
                dict set views $here $seen [expr {([dict exists $views $here $seen]
                    ? [dict get $views $here $seen] : 0) + $multiple}]
            }
        }
        set names [dict create]
        set refined [dict create]
        foreach node $candidates {
            set view [dict get $views $node]
            set divisor 0
            dict for {seen number} $view {
                set divisor [gcd $divisor $number]
            }
            set signature {}
            foreach seen [lsort [dict keys $view]] {
                lappend signature $seen [expr {[dict get $view $seen] / $divisor}]
            }
            set key [list [dict get $class $node] $signature]
            if {![dict exists $names $key]} {
                dict set names $key *[dict size $names]
            }
            dict set refined $node [dict get $names $key]
        }
        dict for {node name} $refined {
            dict set class $node $name
        }
        if {[dict size $names] == $count} {
            break
        }
        set count [dict size $names]
    }

    # One net per class
    set members [dict create]
    foreach node [lsort -dictionary $candidates] {
        dict lappend members [dict get $class $node] $node
    }
    set joined [dict create]
    dict for {name nodes} $members {
        foreach node $nodes {
            dict set joined $node [lindex $nodes 0]
        }
    }
    dict for {name device} $devices {
        dict set devices $name terminals [lmap node [dict get $device terminals] {
            expr {[dict exists $joined $node] ? [dict get $joined $node] : $node}
        }]
    }
    dict set netlist devices $devices
    return $netlist
}

proc jadel::extract::gcd {first second} {
    while {$second} {
        lassign [list $second [expr {$first % $second}]] first second
    }
    return $first
}

# netgen compares the plain netlist with the kit CDL, both with their symmetric
# stack nets joined, and the run fails unless they match uniquely.
proc jadel::extract::lvs {short plain cdl folder} {
    set netgen [jadel::require_tool netgen]
    set schematic [join_symmetric_nets [read_netlist [cdl_as_subcircuits $cdl]]]
    set compared [file join $folder lvs.spice]
    lassign [cdl_properties $schematic [join_symmetric_nets $plain]] layout dropped
    jadel::write_file $compared [format_netlist $layout [list \
        "plain netlist with symmetric stack nets joined" \
        "not in the kit CDL, so not compared: [join $dropped {; }]"]]
    set cell [dict get $schematic name]
    set reference [file join $folder cdl.spice]
    jadel::write_file $reference [format_netlist $schematic [list "kit CDL with symmetric stack nets joined"]]
    set log [jadel::build_path extract $cell.lvs.log]
    file delete $log
    if {[catch {
        exec $netgen -batch lvs [list $compared [dict get $plain name]] \
            [list $reference $cell] [jadel::kit::path netgen] $log > [file join $folder netgen.out] 2>@1
    } message]} {
        jadel::fail "extract $short: netgen failed: $message"
    }
    if {![file exists $log]} {
        jadel::fail "extract $short: netgen wrote no report $log"
    }
    set problems [lvs_problems [jadel::read_file $log]]
    if {[llength $problems]} {
        jadel::fail "extract $short: LVS against the kit CDL failed: [join $problems {; }]"
    }
    return $log
}

# The layout netlist with each device's parameters cut to those that the CDL
# gives for its model, and the list of what went. The kit CDL gives conb_1's
# poly resistors no size at all.
proc jadel::extract::cdl_properties {schematic layout} {
    set given [dict create]
    dict for {name device} [dict get $schematic devices] {
        foreach key [dict keys [dict get $device parameters]] {
            dict set given [dict get $device model] $key 1
        }
    }
    set devices [dict create]
    set dropped [dict create]
    dict for {name device} [dict get $layout devices] {
        set model [dict get $device model]
        set kept [dict create]
        dict for {key value} [dict get $device parameters] {
            if {[dict exists $given $model $key]} {
                dict set kept $key $value
            } else {
                dict set dropped $model $key 1
            }
        }
        dict set device parameters $kept
        dict set devices $name $device
    }
    dict set layout devices $devices
    set list {}
    foreach model [lsort [dict keys $dropped]] {
        lappend list "$model [lsort [dict keys [dict get $dropped $model]]]"
    }
    return [list $layout $list]
}

# Lines of a netgen report that explain why it is not a unique match; empty when
# the top cell matches uniquely with no property error.
proc jadel::extract::lvs_problems {text} {
    set verdict ""
    set problems {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "Final result:*" $line]} {
            set verdict $line
        }
        if {[regexp {Mismatch|do not match|[Pp]roperty errors|failed|circuit1:| vs\. |not matched|no matching} $line]} {
            regsub -all {\s*\|\s*} $line " | " line
            regsub -all {\s+} $line " " line
            if {$line ni $problems} {
                lappend problems $line
            }
        }
    }
    if {$verdict eq ""} {
        return [list "netgen report has no final result"]
    }
    if {$verdict eq "Final result: Circuits match uniquely." && ![llength $problems]} {
        return {}
    }
    set problems [linsert [lsearch -all -inline -exact -not $problems $verdict] 0 $verdict]
    return [lrange $problems 0 19]
}
