set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

lassign $argv liberty_folder
if {$liberty_folder eq "" || ![file isdirectory $liberty_folder]} {
    puts "FAIL give the folder of the written Liberty"
    exit 1
}
set out [jadel::build_path nets reduced]
file mkdir $out
set failed 0

foreach name [dict keys [jadel::nets::stages]] {
    set spef [jadel::path tests cases $name.spef]
    set verilog [jadel::path tests cases $name.v]
    if {[catch {
        set libraries [jadel::reduce::liberty_files [list $liberty_folder] [list $spef]]

        # Reductions
        set files [list unreduced $spef]
        foreach model {awe pi3 lumped} {
            set result [jadel::reduce -spef $spef -model $model -quiet 1]
            foreach line [jadel::reduce::summary $result] {
                puts "ok   $name: $line"
            }
            if {[dict get $result parasitics] ne ""} {
                set file [file join $out $name.$model.spef]
                jadel::spef::write [dict get $result parasitics] $file [list \
                    "$model reduction of tests/cases/$name.spef by jadel::reduce, -tol 0.05 -fmax 100e9"]
                lappend files $model $file
            }
        }

        # OpenSTA reads each network
        foreach {kind file} $files {
            set wires [jadel::nets::read_in_sta $libraries $verilog $file $name [file join $out sta]]
            puts "ok   $name: OpenSTA reads the $kind SPEF with no warning, wire capacitance [join [lmap {net range} $wires {format {%s %.3f fF} $net [lindex $range 0]}] {, }]"
        }
    } message]} {
        puts "FAIL $name: $message"
        set failed 1
    }
}
exit $failed
