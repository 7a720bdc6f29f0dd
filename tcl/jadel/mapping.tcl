namespace eval jadel::mapping {
    # Every case holds these, so that ABC has an inverter and a two-input gate.
    variable basics {inv_1 nand2_1}
    variable pending_key build:yosys_mapping_merged

    # ABC's default mapper (&nf) crashes on a library without a buffer, such as
    # nor3_1 with inv_1 and nand2_1, so we end the default script with map instead.
    variable abc_script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map;}

    # Yosys's three-state buffers, the only drivers that may share a net
    variable bus_drivers {$tribuf $_TBUF_}
}

# Cases

proc jadel::mapping::per_cell_files {folder corner} {
    return [concat [jadel::characterise::cell_files $folder jadel_$corner.lib] \
        [jadel::characterise::cell_files [file join $folder left_out] jadel_${corner}_left_out.lib]]
}

# Basic cells in the library folder or left_out/
proc jadel::mapping::basic_files {folder corner basics} {
    set found [dict create]
    foreach name $basics {
        foreach place {library left_out} path [list [file join $folder $name.lib] [file join $folder left_out $name.lib]] {
            if {[file exists $path]} {
                if {[dict exists $found $name]} {
                    jadel::fail "$name has a Liberty file both in $folder and in its left_out folder"
                }
                dict set found $name [dict create place $place file $path]
            }
        }
        if {![dict exists $found $name]} {
            jadel::fail "no Liberty file for $name in $folder or its left_out folder; characterise it first"
        }
    }
    return $found
}

# Whether a per-cell file's cell has a three-state output
proc jadel::mapping::drives_three_state {file} {
    return [regexp -line {^\s*three_state\s*:} [jadel::read_file $file]]
}

proc jadel::mapping::library_cells {file} {
    set cells {}
    foreach {- name} [regexp -all -line -inline {^\s*cell\s*\(\s*"?([^")]+?)"?\s*\)} [jadel::read_file $file]] {
        lappend cells $name
    }
    return $cells
}

# The merged library, then each per-cell file with the basic cells' files. ABC
# counts the inverter apart and refuses a library of one other gate class, so the
# basic cells alone make no case; they are in every other one.
#
# ABC skips three-state cells, so a cell with a three-state output maps the bus
# design instead. Its techmap places the cell, and ABC maps the rest on the merged
# library. Yosys and OpenSTA read the cell's own file only while the merged
# library lacks the cell, so that no cell is read twice.
proc jadel::mapping::cases {options} {
    dict with options {}
    set found [basic_files ${-folder} ${-corner} ${-basics}]
    set basic [lmap name [dict keys $found] {dict get $found $name file}]
    set merged [file join ${-folder} jadel_${-corner}.lib]
    set merged_cells {}
    if {[file readable $merged]} {
        set merged_cells [library_cells $merged]
    }
    set logic [dict create design ${-design} top ${-top}]
    set cases [list [dict create name merged files [list $merged] {*}$logic]]
    foreach file [per_cell_files ${-folder} ${-corner}] {
        if {$file in $basic} {
            continue
        }
        set cell [file rootname [file tail $file]]
        set name [jadel::kit::short_name $cell]
        if {![drives_three_state $file]} {
            lappend cases [dict create name $name files [concat $basic [list $file]] {*}$logic]
            continue
        }
        set files [list $merged]
        if {$cell ni $merged_cells} {
            lappend files $file
        }
        lappend cases [dict create name $name files $files abc $merged through $cell \
            techmap [file join ${-techmaps} tbuf_$name.v] design ${-bus_design} top ${-bus_top}]
    }
    if {[llength $cases] == 1} {
        jadel::fail "no per-cell file in ${-folder} besides [join [dict keys $found] { and }]"
    }
    return $cases
}

# While a basic cell is left out, mapping the merged library stands on the pending
# list under one row that names each such cell.
proc jadel::mapping::merged_skip {found pending} {
    variable pending_key
    set outside {}
    dict for {name entry} $found {
        if {[dict get $entry place] eq "left_out"} {
            lappend outside $name
        }
    }
    set row ""
    foreach entry [jadel::gate::pending_rows $pending] {
        if {[dict get $entry key] eq $pending_key} {
            set row $entry
        }
    }
    if {![llength $outside]} {
        if {$row ne ""} {
            jadel::fail "$pending line [dict get $row line]: $pending_key stands while [join [dict keys $found] { and }] are in the library; remove it"
        }
        return ""
    }
    if {$row eq ""} {
        jadel::fail "[join $outside { and }] left out, so the merged library can't map, but $pending has no $pending_key row"
    }
    foreach name $outside {
        set short [jadel::kit::short_name $name]
        if {![regexp "\\m(?:[string map {. \\.} $name]|[string map {. \\.} $short])\\M" [dict get $row reason]]} {
            jadel::fail "$pending line [dict get $row line]: $pending_key does not name $short, which is left out"
        }
    }
    return "[join [lmap name $outside {jadel::kit::short_name $name}] { and }] left out, on $pending as $pending_key"
}

# Yosys

# tribuf turns each mux onto 'z' into a three-state buffer before synth, whose
# opt_muxtree refuses a net that two muxes drive. The techmap gives each buffer
# its own enable inverter, and opt_merge shares them before ABC, which would
# otherwise keep one gate for each copy.
proc jadel::mapping::yosys_script {design top libraries abc_library techmap netlist} {
    variable abc_script
    set lines {"libcache -scl -disable"}
    foreach library $libraries {
        lappend lines "read_liberty -lib \"$library\""
    }
    lappend lines "read_verilog \"$design\"" "tribuf" "synth -flatten -top $top"
    if {$techmap ne ""} {
        lappend lines "techmap -map \"$techmap\"" "opt_merge"
    }
    lappend lines "abc -liberty \"$abc_library\" -script $abc_script" "opt_clean -purge" \
        "select -assert-none t:\$*" "stat" "write_verilog -noattr \"$netlist\""
    return "[join $lines \n]\n"
}

# Warnings and errors of a Yosys log. ABC's own remarks (a combinational network,
# no buffer gate) are no Yosys warnings, but its missing-inverter warning fails,
# because map goes on without one. Yosys warns of three-state logic as such and of
# every bus as a net with several drivers, so we let those through while each
# driver is a three-state buffer.
proc jadel::mapping::yosys_problems {log} {
    variable bus_drivers
    set lines [split $log \n]
    set problems {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[regexp {^Warnings: [0-9]+ unique messages} $line]
            || [regexp {^(?:.*:[0-9]+: )?Warning: Yosys has only limited support for tri-state logic} $line]} {
            continue
        }
        if {[regexp {^Warning: multiple conflicting drivers for } $line]} {
            set types {}
            while {[regexp {^\s+port \S+ of cell .* \((\S+)\)$} [lindex $lines $k+1] - type]} {
                lappend types $type
                incr k
            }
            set others {}
            foreach type $types {
                if {$type ni $bus_drivers} {
                    lappend others $type
                }
            }
            if {[llength $types] < 2 || [llength $others]} {
                lappend problems [string trim $line]
            }
            continue
        }
        if {[regexp {^ABC: Error|^ABC: .*cannot detect the invertor gate} $line]
            || (![string match "ABC: *" $line] && [regexp {^(?:.*:[0-9]+: )?(?:Warning|ERROR)} $line])} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

proc jadel::mapping::run_yosys {script folder name} {
    set log [file join $folder $name.log]
    jadel::delete $log
    set status [catch {exec yosys -q -l $log -s $script 2>@1} output]
    set text ""
    if {[file exists $log]} {
        set text [jadel::read_file $log]
    }
    return [dict create status $status output $output log $text]
}

# Maps the design on the given Liberty files. Yosys's abc merges several -liberty
# files inside ABC, which refuses a library of one cell, so ABC reads one file
# merged from the same per-cell files unless -abc names a library.
proc jadel::mapping::synthesise {design top libraries corner folder args} {
    set options [dict merge [dict create -abc "" -techmap ""] $args]
    jadel::require_tool yosys
    foreach library $libraries {
        if {![file readable $library]} {
            jadel::fail "no Liberty file $library"
        }
    }
    set techmap [dict get $options -techmap]
    if {$techmap ne "" && ![file readable $techmap]} {
        jadel::fail "no techmap file $techmap"
    }
    jadel::make_folder $folder
    set abc_library [dict get $options -abc]
    if {$abc_library eq ""} {
        set abc_library [lindex $libraries 0]
        if {[llength $libraries] > 1} {
            set abc_library [jadel::liberty::merge [file join $folder abc.lib] jadel_${corner}_mapping $corner $libraries]
        }
    } elseif {![file readable $abc_library]} {
        jadel::fail "no Liberty file $abc_library"
    }
    set netlist [file join $folder mapped.v]
    jadel::delete $netlist
    set script [jadel::write_file [file join $folder map.ys] \
        [yosys_script $design $top $libraries $abc_library $techmap $netlist]]
    set run [run_yosys $script $folder yosys]

    set problems [yosys_problems [dict get $run log]]
    if {[dict get $run status] && ![llength $problems]} {
        lappend problems "yosys exited with an error: [string trim [dict get $run output]]"
    }
    if {[llength $problems]} {
        jadel::fail "yosys: [join [lrange $problems 0 3] {; }] (log in $folder)"
    }
    if {![file exists $netlist]} {
        jadel::fail "yosys wrote no netlist (log in $folder)"
    }
    return $netlist
}

# Logic

# Proves the mapped netlist equal to the design, each cell acting as its Liberty
# function and three_state say. A floating bus is x in the design, and
# -ignore_gold_x leaves the netlist free there, while tribuf -formal asserts that
# no two buffers drive a net at once on either side.
proc jadel::mapping::logic_script {design top netlist libraries} {
    set lines {"libcache -scl -disable"}
    foreach library $libraries {
        lappend lines "read_liberty \"$library\""
    }
    lappend lines "read_verilog \"$netlist\"" "rename $top jadel_mapped" \
        "read_verilog \"$design\"" "hierarchy -check" "proc" "rename $top jadel_design" \
        "flatten jadel_design jadel_mapped" "tribuf -formal jadel_design jadel_mapped" \
        "miter -equiv -flatten -make_assert -ignore_gold_x jadel_design jadel_mapped jadel_miter" \
        "hierarchy -top jadel_miter" \
        "sat -verify -prove-asserts -enable_undef -set-def-inputs -show-ports jadel_miter"
    return "[join $lines \n]\n"
}

proc jadel::mapping::same_logic {design top netlist libraries folder} {
    jadel::require_tool yosys
    jadel::make_folder $folder
    set script [jadel::write_file [file join $folder logic.ys] [logic_script $design $top $netlist $libraries]]
    set run [run_yosys $script $folder logic]
    set log [dict get $run log]

    if {[regexp {SAT proof finished - model found: FAIL!} $log]} {
        set values {}
        foreach {- name value} [regexp -all -line -inline {^\s+\\in_(\S+)\s+-?[0-9]+\s+\S+\s+([01x]+)$} $log] {
            lappend values $name=$value
        }
        if {![llength $values] || ![regexp -line {^\s+\\trigger\s+([01])\s} $log - trigger]} {
            jadel::fail "logic check: yosys found a counterexample but did not show it (log in $folder)"
        }
        set what "two three-state drivers drive one net"
        if {$trigger} {
            set what "the mapped netlist differs from [file tail $design]"
        }
        jadel::fail "$what at [join $values { }] (log in $folder)"
    }
    set problems [yosys_problems $log]
    if {[dict get $run status] && ![llength $problems]} {
        lappend problems "yosys exited with an error: [string trim [dict get $run output]]"
    }
    if {[llength $problems]} {
        jadel::fail "logic check: [join [lrange $problems 0 3] {; }] (log in $folder)"
    }
    if {![regexp {SAT proof finished - no model found: SUCCESS!} $log]} {
        jadel::fail "logic check: yosys proved nothing (log in $folder)"
    }
}

# OpenSTA

proc jadel::mapping::sta_script {top netlist libraries inverter} {
    set lines {}
    foreach library $libraries {
        lappend lines "read_liberty \{$library\}"
    }
    lappend lines "read_verilog \{$netlist\}" "link_design $top" \
        "create_clock -name virtual -period 10" \
        "set_input_delay 0 -clock virtual \[all_inputs\]" \
        "set_output_delay 0 -clock virtual \[all_outputs\]" \
        "set_driving_cell -lib_cell $inverter \[all_inputs\]" \
        "set_load \[get_property \[get_lib_pins */$inverter/A\] capacitance\] \[all_outputs\]" \
        "report_checks -path_delay max -digits 4 -fields {input_pin}"
    return "[join $lines \n]\n"
}

# Longest path against a virtual clock, with the instance pins along it
proc jadel::mapping::longest_path {top netlist libraries inverter folder} {
    jadel::require_tool sta
    set script [jadel::write_file [file join $folder path.tcl] [sta_script $top $netlist $libraries $inverter]]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    jadel::write_file [file join $folder sta.log] $output
    set problems {}
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {$status} {
        lappend problems "sta exited with an error"
    }
    if {![regexp {Startpoint: (\S+)} $output - from] || ![regexp {Endpoint: (\S+)} $output - to]
        || ![regexp -line {^\s*([0-9.]+)\s+data arrival time} $output - arrival]} {
        lappend problems "OpenSTA reported no path"
    }
    if {[llength $problems]} {
        jadel::fail "sta: [join [lrange $problems 0 3] {; }] (log in $folder)"
    }
    set arrival_part [string range $output 0 [string first "data arrival time" $output]]
    set pins {}
    foreach {- instance pin cell} [regexp -all -line -inline \
        {^\s*-?[0-9.]+\s+-?[0-9.]+ [v^] (\S+)/(\S+) \((\S+)\)$} $arrival_part] {
        lappend pins [dict create instance $instance pin $pin cell $cell]
    }
    return [dict create from $from to $to arrival $arrival pins $pins report $output]
}

# The first instance of the cell on the path, with the pins it is passed through
proc jadel::mapping::passes_through {path cell folder} {
    set instance ""
    set pins {}
    foreach entry [dict get $path pins] {
        if {[dict get $entry cell] ne $cell} {
            continue
        }
        if {$instance eq ""} {
            set instance [dict get $entry instance]
        }
        if {[dict get $entry instance] eq $instance} {
            lappend pins [dict get $entry pin]
        }
    }
    if {$instance eq ""} {
        jadel::fail "the longest path, [dict get $path from] to [dict get $path to], passes no $cell (log in $folder)"
    }
    return "$instance ([jadel::kit::short_name $cell], [join $pins { to }])"
}

# Every case

proc jadel::mapping::run {args} {
    variable basics
    set options [dict merge [dict create -corner typical -pending [jadel::path signoff pending] \
        -design [jadel::path tests cases adder4.v] -top adder4 \
        -bus_design [jadel::path tests cases bus4.v] -bus_top bus4 -techmaps [jadel::path tests cases] \
        -basics [lmap cell $basics {jadel::kit::cell_name $cell}] \
        -work [jadel::build_path mapping]] $args]
    if {![dict exists $options -folder]} {
        jadel::fail "mapping needs -folder"
    }
    dict with options {}
    if {![file isdirectory ${-folder}]} {
        jadel::fail "no Liberty folder ${-folder}"
    }
    foreach design [list ${-design} ${-bus_design}] {
        if {![file readable $design]} {
            jadel::fail "cannot read $design"
        }
    }
    set found [basic_files ${-folder} ${-corner} ${-basics}]
    set skip [merged_skip $found ${-pending}]
    set inverter [lindex ${-basics} 0]

    set results {}
    foreach case [cases $options] {
        set name [dict get $case name]
        set files [dict get $case files]
        set bus [dict exists $case techmap]

        # A bus case maps on the merged library, so it goes with the merged case.
        if {$skip ne "" && ($name eq "merged" || $bus)} {
            set detail $skip
            if {$bus} {
                set detail "maps on the merged library, which is skipped: $skip"
            }
            lappend results [dict create name $name files $files status skip detail $detail]
            continue
        }
        set design [dict get $case design]
        set top [dict get $case top]
        set folder [file join ${-work} [string map {" " _} $name]]
        jadel::delete -force $folder
        if {[catch {
            set extra {}
            if {$bus} {
                set extra [list -abc [dict get $case abc] -techmap [dict get $case techmap]]
            }
            set netlist [synthesise $design $top $files ${-corner} $folder {*}$extra]
            set path [longest_path $top $netlist $files $inverter $folder]
            set through ""
            if {$bus} {
                set through " through [passes_through $path [dict get $case through] $folder]"
            }
            same_logic $design $top $netlist $files $folder
        } message]} {
            lappend results [dict create name $name files $files status fail detail $message]
            continue
        }
        lappend results [dict create name $name files $files status ok \
            detail "[dict get $path from] to [dict get $path to]$through, [dict get $path arrival] ns"]
    }
    return [listed_misses $results ${-pending}]
}

# A per-cell case that stands on the pending list as build:yosys_mapping_CELL
# still runs. Its failure is a listed miss, and its success means the row must go.
proc jadel::mapping::listed_misses {results pending} {
    set rows [dict create]
    foreach entry [jadel::gate::pending_rows $pending] {
        if {[regexp {^build:yosys_mapping_(.+)$} [dict get $entry key] - name] && $name ne "merged"} {
            dict set rows $name $entry
        }
    }
    set names [lmap result $results {dict get $result name}]
    dict for {name entry} $rows {
        if {$name ni $names} {
            jadel::fail "$pending line [dict get $entry line]: build:yosys_mapping_$name names no mapping case"
        }
    }
    set listed {}
    foreach result $results {
        set name [dict get $result name]
        if {[dict exists $rows $name]} {
            if {[dict get $result status] eq "fail"} {
                dict set result status miss
            } elseif {[dict get $result status] eq "ok"} {
                dict set result status fail
                dict set result detail "maps, but $pending lists build:yosys_mapping_$name; remove the row"
            }
        }
        lappend listed $result
    }
    return $listed
}
