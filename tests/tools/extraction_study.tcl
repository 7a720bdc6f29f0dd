set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 [file join $home tcl]]
package require jadel

set stages {before capacitance resistance stress}

# Report from the signoff runs of each step, kept in build/signoff-study/STEP
if {[lindex $argv 0] eq "report"} {
    lassign $argv - out date cells
    if {[llength $argv] < 4} {
        puts stderr "usage: extraction_study.tcl report OUT DATE CELLS ?NOTE ...?"
        exit 2
    }
    set runs {}
    foreach stage $stages {
        lappend runs $stage [file join $home build signoff-study $stage] \
            "tclsh tests/tools/extraction_study.tcl $stage {$cells}, then signoff run signoff/jadel.toml -D library=study/$stage/jadel_typical --only reference"
    }
    set notes [list "| step | netlist |" "|---|---|" \
        "| before | Magic's RC netlist with supplies merged, as extracted before the two rules: coupling capacitance counted twice, no nrd, nrs, sa, sb or sd |" \
        "| capacitance | the .ext capacitance taken once; nrd and nrs left to the models' default of 0.14/w |" \
        "| resistance | contacted terminals at their contact with nrd and nrs by the models' definition, Magic's diffusion and contact resistance taken out; no sa, sb or sd |" \
        "| stress | sa, sb and sd from the layout as well, which is the netlist jadel extracts |"]
    set notes [list [join $notes \n]]
    lappend notes {*}[lrange $argv 4 end]
    if {[catch {jadel::report::extraction_study -runs $runs -date $date -out $out -notes $notes} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote $message"
    exit 0
}

if {[llength $argv] < 2} {
    puts stderr "usage: extraction_study.tcl STAGE CELLS ?JOBS? | report OUT DATE"
    puts stderr "STAGE is before, capacitance, resistance or stress"
    exit 2
}
lassign $argv stage cells jobs
if {$stage ni $stages} {
    puts stderr "unknown stage $stage; use one of $stages"
    exit 2
}

# Netlist of one stage, rebuilt from the files of the cell's last extraction
proc stage_netlist {stage cell} {
    set short [jadel::kit::short_name $cell]
    set folder [file join $::source $short]
    set supplies [jadel::kit::supply_ports]
    set final [jadel::extract::read_netlist [jadel::read_file [file join $::source $cell.spice]]]
    set raw [jadel::extract::read_netlist [jadel::read_file [file join $folder rc.spice]]]
    switch -- $stage {
        before {
            set netlist $raw
        }
        capacitance {
            set resistance [jadel::extract::read_res_ext [jadel::read_file [file join $folder $cell.res.ext]]]
            set ext [jadel::extract::read_ext [jadel::read_file [file join $folder $cell.ext]]]
            set netlist [jadel::extract::assemble_capacitors $short $raw $ext $resistance {}]
        }
        resistance - stress {
            set netlist $final
            if {$stage eq "resistance"} {
                set devices [dict create]
                dict for {name device} [dict get $netlist devices] {
                    dict set device parameters [dict remove [dict get $device parameters] sa sb sd]
                    dict set devices $name $device
                }
                dict set netlist devices $devices
            }
        }
    }
    set netlist [jadel::extract::order_capacitors [jadel::extract::merge_supplies $netlist $supplies] $supplies]
    dict set netlist name $cell
    dict set netlist ports [dict get $final ports]
    return [jadel::extract::format_netlist $netlist [list "$cell, extraction study stage $stage"]]
}

set cells [lmap cell $cells {jadel::kit::cell_name $cell}]
set source [jadel::build_path extract]
set jadel::build [file join $home build study $stage]
foreach cell $cells {
    set text [expr {[catch {stage_netlist $stage $cell} message] ? "" : $message}]
    if {$text eq ""} {
        puts stderr "stage $stage of $cell: $message"
        exit 1
    }
    jadel::write_file [jadel::build_path extract $cell.spice] $text
}

# The study compares every cell at the kit's own index points, so every cell goes
# into the one library and no point is added to the kit grid.
proc jadel::characterise::left_out {args} {
    return {}
}
proc jadel::characterise::added_points {cell} {
    return {slew {} load {}}
}
# Libraries go where signoff's library variable can name them: study/STAGE/jadel_typical.
set options [list -cells $cells -corner typical -out [file join $home build lib typical study $stage]]
if {$jobs ne ""} {
    lappend options -jobs $jobs
}
if {[catch {jadel::characterise {*}$options} message]} {
    puts stderr $message
    exit 1
}
puts [join $message \n]
