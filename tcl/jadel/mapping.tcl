namespace eval jadel::mapping {
    # Every case holds these, so that ABC has an inverter and a two-input gate.
    variable basics {inv_1 nand2_1}
    variable pending_key build:yosys_mapping_merged

    # ABC's default mapper (&nf) crashes on a library without a buffer, such as
    # nor3_1 with inv_1 and nand2_1, so we end the default script with map instead.
    variable abc_script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map;}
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

# The merged library, then each per-cell file with the basic cells' files. ABC
# counts the inverter apart and refuses a library of one other gate class, so the
# basic cells alone make no case; they are in every other one.
proc jadel::mapping::cases {folder corner basics} {
    set found [basic_files $folder $corner $basics]
    set basic [lmap name [dict keys $found] {dict get $found $name file}]
    set cases [list [dict create name merged files [list [file join $folder jadel_$corner.lib]]]]
    foreach file [per_cell_files $folder $corner] {
        if {$file in $basic} {
            continue
        }
        lappend cases [dict create name [jadel::kit::short_name [file rootname [file tail $file]]] \
            files [concat $basic [list $file]]]
    }
    if {[llength $cases] == 1} {
        jadel::fail "no per-cell file in $folder besides [join [dict keys $found] { and }]"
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

proc jadel::mapping::yosys_script {design top libraries abc_library netlist} {
    variable abc_script
    set lines {"libcache -scl -disable"}
    foreach library $libraries {
        lappend lines "read_liberty -lib \"$library\""
    }
    lappend lines "read_verilog \"$design\"" "synth -flatten -top $top" \
        "abc -liberty \"$abc_library\" -script $abc_script" "opt_clean -purge" \
        "select -assert-none t:\$*" "stat" "write_verilog -noattr \"$netlist\""
    return "[join $lines \n]\n"
}

# Maps the design on the given Liberty files. Yosys's abc merges several -liberty
# files inside ABC, which refuses a library of one cell, so ABC reads one file
# merged from the same per-cell files.
proc jadel::mapping::synthesise {design top libraries corner folder} {
    jadel::require_tool yosys
    foreach library $libraries {
        if {![file readable $library]} {
            jadel::fail "no Liberty file $library"
        }
    }
    jadel::make_folder $folder
    set abc_library [lindex $libraries 0]
    if {[llength $libraries] > 1} {
        set abc_library [jadel::liberty::merge [file join $folder abc.lib] jadel_${corner}_mapping $corner $libraries]
    }
    set netlist [file join $folder mapped.v]
    jadel::delete $netlist
    set script [jadel::write_file [file join $folder map.ys] \
        [yosys_script $design $top $libraries $abc_library $netlist]]
    set status [catch {exec yosys -q -l [file join $folder yosys.log] -s $script 2>@1} output]
    set log [jadel::read_file [file join $folder yosys.log]]

    # ABC's own remarks (a combinational network, no buffer gate) are no Yosys
    # warnings. Its missing-inverter warning fails, because map goes on without one.
    set problems {}
    foreach line [split $log \n] {
        if {[regexp {^(?:Warning|ERROR)|^ABC: Error|^ABC: .*cannot detect the invertor gate} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {$status && ![llength $problems]} {
        lappend problems "yosys exited with an error: [string trim $output]"
    }
    if {[llength $problems]} {
        jadel::fail "yosys: [join [lrange $problems 0 3] {; }] (log in $folder)"
    }
    if {![file exists $netlist]} {
        jadel::fail "yosys wrote no netlist (log in $folder)"
    }
    return $netlist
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
        "report_checks -path_delay max -digits 4"
    return "[join $lines \n]\n"
}

# Longest path against a virtual clock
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
    return [dict create from $from to $to arrival $arrival report $output]
}

# Every case

proc jadel::mapping::run {args} {
    variable basics
    set options [dict merge [dict create -corner typical -pending [jadel::path signoff pending] \
        -design [jadel::path tests cases adder4.v] -top adder4 \
        -basics [lmap cell $basics {jadel::kit::cell_name $cell}] \
        -work [jadel::build_path mapping]] $args]
    if {![dict exists $options -folder]} {
        jadel::fail "mapping needs -folder"
    }
    dict with options {}
    if {![file isdirectory ${-folder}]} {
        jadel::fail "no Liberty folder ${-folder}"
    }
    if {![file readable ${-design}]} {
        jadel::fail "cannot read ${-design}"
    }
    set found [basic_files ${-folder} ${-corner} ${-basics}]
    set skip [merged_skip $found ${-pending}]
    set inverter [lindex ${-basics} 0]

    set results {}
    foreach case [cases ${-folder} ${-corner} ${-basics}] {
        set name [dict get $case name]
        set files [dict get $case files]
        if {$name eq "merged" && $skip ne ""} {
            lappend results [dict create name $name files $files status skip detail $skip]
            continue
        }
        set folder [file join ${-work} [string map {" " _} $name]]
        jadel::delete -force $folder
        if {[catch {
            set netlist [synthesise ${-design} ${-top} $files ${-corner} $folder]
            longest_path ${-top} $netlist $files $inverter $folder
        } path]} {
            lappend results [dict create name $name files $files status fail detail $path]
            continue
        }
        lappend results [dict create name $name files $files status ok \
            detail "[dict get $path from] to [dict get $path to], [dict get $path arrival] ns"]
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
