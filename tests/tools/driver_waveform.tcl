set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

lassign $argv name slew edge liberty
if {$name eq "" || ![string is double -strict $slew] || $edge ni {rise fall}} {
    puts "usage: tclsh tests/tools/driver_waveform.tcl CASE SLEW_NS rise|fall ?LIBERTY_FOLDER?"
    exit 1
}
if {$liberty eq ""} {
    set liberty [jadel::build_path lib typical]
}
set slew [expr {$slew * 1e-9}]
set shares {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}

# Replay with the driver pin's crossing at each tenth of the edge
set data [jadel::check::stage_cases]
if {![dict exists $data cases $name]} {
    puts "no stage case '$name'"
    exit 1
}
set case [jadel::check::stage_case $name [dict get $data cases $name] $liberty]
set deck [jadel::check::replay_deck $case $slew typical \
    "driver waveform $name [format %.4g [expr {$slew * 1e12}]] ps $edge"]
set half [expr {[dict get $deck out1] eq $edge ? 1 : 2}]
set start [expr {$jadel::deck::start + ($half - 1) * [dict get $deck half]}]
set node [dict get [jadel::reduce::spice_names [dict get $case parasitics]] [dict get $case driver]]
set vdd [dict get $deck vdd]
set measures {}
set names {}
foreach share $shares {
    set level [expr {$edge eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}]
    set label p[expr {round($share * 100)}]
    lappend measures ".measure tran $label when v($node)=$level $edge=1 td=$start"
    lappend names $label
}
set text [string map [list "\n.save " "\n[join $measures \n]\n.save "] [dict get $deck text]]
set job waveform/$name/[format %.4g [expr {$slew * 1e12}]]_$edge
set runs [jadel::spice::run_decks [list [dict create name $job text $text values [concat $names d${half}_0]]]]
set values [jadel::spice::values [dict get $runs $job log] [concat $names d${half}_0]]

# ngspice's crossings from the input threshold, through its 50% crossing and delay
set levels [jadel::kit::thresholds [jadel::kit::header_text typical]]
set middle [expr {[dict get $levels output_threshold_pct_$edge] / 100.0}]
set origin [expr {[dict get $values p[expr {round($middle * 100)}]] - [dict get $values d${half}_0]}]

# The stage in both forms
set forms {}
foreach model {awe awe_pi} {
    set arguments [dict merge [dict create -liberty $liberty -corner typical -parasitics [dict get $case parasitics] \
        -net [dict get $case net] -cell [dict get $case cell] -instance [dict get $case instance] \
        -arc [list [dict get $case related] [dict get $case pin] $edge] -when [dict get $case when]] \
        [jadel::check::model_options $model]]
    dict set forms $model [jadel::stage::timed $arguments $slew]
}

puts "Driver pin [dict get $case driver] of $name at [format %.4g [expr {$slew * 1e9}]] ns, output $edge, times in ps from the input threshold"
puts ""
puts "| share of the edge | ngspice | awe | awe_pi | awe less ngspice | awe_pi less ngspice |"
puts "|---|---|---|---|---|---|"
foreach share $shares {
    set spice [expr {([dict get $values p[expr {round($share * 100)}]] - $origin) * 1e12}]
    set awe [expr {[dict get $forms awe waveform $share] * 1e12}]
    set pi [expr {[dict get $forms awe_pi waveform $share] * 1e12}]
    puts [format "| %.1f | %.2f | %.2f | %.2f | %+.2f | %+.2f |" $share $spice $awe $pi [expr {$awe - $spice}] [expr {$pi - $spice}]]
}
