namespace eval jadel::check {
    variable relative 0.05
    variable absolute 0.002
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable point_columns {cell arc type when table slew_ns load_pf spice_ns}
    variable result_columns {
        cell arc type when table slew_ns load_pf index_load_pf spice_ns liberty_ns
        error_ps error_pct allowed_ps
    }
}

# Front end

proc jadel::check::options {arguments} {
    set options [dict create -against "" -points "" -stages "" -cases "" -corner typical -cells {} -jobs "" \
        -liberty "" -out "" -report "" -date "" -command ""]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            jadel::fail "check: unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

proc jadel::check {args} {
    set options [check::options $args]
    if {[dict get $options -stages] ne ""} {
        if {[dict get $options -points] ne ""} {
            jadel::fail "check: -stages and -points exclude each other"
        }
        return [check::stage_run $options]
    }
    if {[dict get $options -against] ne "spice" || [dict get $options -points] ne "unseen"} {
        jadel::fail "check: use -against spice -points unseen, or -against spice|sta -stages {CASE ...}|all"
    }
    set corner [dict get $options -corner]
    lassign [check::places $options unseen] folder out report
    set cells [lmap cell [dict get $options -cells] {jadel::kit::cell_name $cell}]
    if {![llength $cells]} {
        set cells [check::written_cells $folder]
    }
    foreach cell $cells {
        check::liberty_file $folder $cell
    }
    set jobs [dict get $options -jobs]
    set pool [expr {$jobs eq "" ? {} : [list -jobs $jobs]}]

    set command "bin/jadel check -against spice -points unseen -corner $corner -cells {[lmap cell $cells {jadel::kit::short_name $cell}]}"
    set points [check::simulate_unseen $corner $cells $pool [file join $out unseen-$corner-spice.csv]]
    return [check::compare_unseen -corner $corner -points $points -liberty $folder -cells $cells \
        -csv [file join $out unseen-$corner.csv] -report $report -command $command]
}

# Library folder, output folder and report of a check, from the options or their defaults.
proc jadel::check::places {options name} {
    set corner [dict get $options -corner]
    jadel::kit::corner $corner
    set folder [dict get $options -liberty]
    if {$folder eq ""} {
        set folder [jadel::build_path lib $corner]
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        set out [jadel::build_path check]
    }
    set report [dict get $options -report]
    if {$report eq ""} {
        set report [jadel::path doc reports $name-$corner.md]
    }
    return [list $folder $out $report]
}

# Written Liberty

# A cell's own file, in the library folder or among the cells left out of it.
proc jadel::check::liberty_file {folder cell} {
    set cell [jadel::kit::cell_name $cell]
    foreach {place file} [list library [file join $folder $cell.lib] left_out [file join $folder left_out $cell.lib]] {
        if {[file exists $file]} {
            return [list $place $file]
        }
    }
    jadel::fail "no written Liberty for $cell in $folder or its left_out folder"
}

proc jadel::check::written_cells {folder} {
    set library [jadel::kit::library]
    set files [concat [glob -nocomplain -directory $folder ${library}__*.lib] \
        [glob -nocomplain -directory [file join $folder left_out] ${library}__*.lib]]
    if {![llength $files]} {
        jadel::fail "no written per-cell Liberty in $folder to check"
    }
    return [lsort -unique [lmap file $files {file rootname [file tail $file]}]]
}

# Liberty reading

proc jadel::check::garbled {file message} {
    jadel::fail "garbled Liberty $file: $message"
}

proc jadel::check::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){};:,]|[^\s(){};:,"]+} $text]
}

# Statements up to the closing brace of the enclosing group, each as
# {attribute NAME VALUE}, {complex NAME ARGUMENTS} or {group NAME ARGUMENTS BODY}.
proc jadel::check::statements {file tokens position_name} {
    upvar 1 $position_name position
    set count [llength $tokens]
    set items {}
    while {$position < $count && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            garbled $file "'[jadel::quote $name]' where a statement should start"
        }
        incr position
        switch -- [lindex $tokens $position] {
            : {
                set value [lindex $tokens [incr position]]
                if {$value in {( ) \{ \} ; : , ""} || [lindex $tokens [incr position]] ne ";"} {
                    garbled $file "attribute $name is not NAME : VALUE ;"
                }
                incr position
                lappend items [list attribute $name [string trim $value \"]]
            }
            ( {
                set arguments {}
                while {[incr position] < $count && [lindex $tokens $position] ne ")"} {
                    set token [lindex $tokens $position]
                    if {$token in {( \{ \} ; :}} {
                        garbled $file "'[jadel::quote $token]' inside the arguments of $name"
                    }
                    if {$token ne ","} {
                        lappend arguments [string trim $token \"]
                    }
                }
                if {$position >= $count} {
                    garbled $file "the arguments of $name are not closed"
                }
                switch -- [lindex $tokens [incr position]] {
                    \{ {
                        incr position
                        set body [statements $file $tokens position]
                        if {[lindex $tokens $position] ne "\}"} {
                            garbled $file "group $name ([jadel::quote [join $arguments {, }]]) is not closed"
                        }
                        incr position
                        lappend items [list group $name $arguments $body]
                    }
                    ; {
                        incr position
                        lappend items [list complex $name $arguments]
                    }
                    default {
                        garbled $file "$name ([jadel::quote [join $arguments {, }]]) is followed by neither a group nor ';'"
                    }
                }
            }
            default {
                garbled $file "$name is followed by '[jadel::quote [lindex $tokens $position]]'"
            }
        }
    }
    return $items
}

proc jadel::check::numbers {file text what} {
    set result {}
    foreach item [split $text ", \t\n"] {
        if {$item eq ""} {
            continue
        }
        if {![jadel::table::is_number $item]} {
            garbled $file "$what holds '[jadel::quote $item]', which is not a number"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

proc jadel::check::attributes {body} {
    set result [dict create]
    foreach item $body {
        if {[lindex $item 0] eq "attribute"} {
            dict set result [lindex $item 1] [lindex $item 2]
        }
    }
    return $result
}

proc jadel::check::groups {body type} {
    set result {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend result [lrange $item 2 3]
        }
    }
    return $result
}

proc jadel::check::table {file body what} {
    set parts [dict create]
    foreach item $body {
        if {[lindex $item 0] eq "complex"} {
            dict set parts [lindex $item 1] [lindex $item 2]
        }
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $parts $key]} {
            garbled $file "$what has no $key"
        }
    }
    set index_1 [numbers $file [join [dict get $parts index_1] ,] "$what index_1"]
    set index_2 [numbers $file [join [dict get $parts index_2] ,] "$what index_2"]
    set values [lmap row [dict get $parts values] {numbers $file $row "$what values"}]
    if {[catch {jadel::table::check $index_1 $index_2 $values} message]} {
        garbled $file "$what: [string range $message [string length "jadel: "] end]"
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

# A pin's receiver_capacitance group as table name -> {index_1 values}, or
# nothing when the pin has none. Each table is one row over input transition.
proc jadel::check::receiver_tables {file body what} {
    set found [groups $body receiver_capacitance]
    if {![llength $found]} {
        return {}
    }
    if {[llength $found] > 1} {
        garbled $file "$what has [llength $found] receiver_capacitance groups"
    }
    set tables [dict create]
    foreach item [lindex $found 0 1] {
        lassign $item type name arguments table_body
        if {$type ne "group" || $name ni $jadel::liberty::receiver_tables} {
            garbled $file "$what receiver_capacitance holds $type $name, which is no receiver table"
        }
        if {[dict exists $tables $name]} {
            garbled $file "$what has two $name tables"
        }
        set parts [dict create]
        foreach part $table_body {
            if {[lindex $part 0] eq "complex"} {
                dict set parts [lindex $part 1] [lindex $part 2]
            }
        }
        foreach key {index_1 values} {
            if {![dict exists $parts $key]} {
                garbled $file "$what $name has no $key"
            }
        }
        if {[llength [dict get $parts values]] != 1} {
            garbled $file "$what $name values are not one row"
        }
        set index [numbers $file [join [dict get $parts index_1] ,] "$what $name index_1"]
        set values [numbers $file [lindex [dict get $parts values] 0] "$what $name values"]
        if {[catch {jadel::table::check_index $index index_1} message]} {
            garbled $file "$what $name: [string range $message [string length "jadel: "] end]"
        }
        if {[llength $values] != [llength $index]} {
            garbled $file "$what $name has [llength $values] values for [llength $index] index_1 values"
        }
        dict set tables $name [dict create index_1 $index values $values]
    }
    if {![dict size $tables]} {
        garbled $file "$what has an empty receiver_capacitance group"
    }
    return $tables
}

# Cells of a Liberty file as name -> {pins {PIN attributes} timing {group ...}},
# each timing group with pin, related_pin, timing_type, when and its delay tables.
# A pin with receiver tables holds them as its attribute receiver_capacitance.
proc jadel::check::read_liberty {file} {
    variable tables
    if {![file readable $file]} {
        jadel::fail "cannot read Liberty $file"
    }
    set tokens [tokens [jadel::read_file $file]]
    set position 0
    set top [statements $file $tokens position]
    if {$position != [llength $tokens]} {
        garbled $file "a '\}' closes no group"
    }
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        garbled $file "the file is not one library group"
    }
    set library [lindex $top 0 3]

    # Units
    set header [attributes $library]
    if {![dict exists $header time_unit] || [dict get $header time_unit] ne "1ns"} {
        garbled $file "time_unit is not 1ns"
    }
    set load_unit {}
    foreach item $library {
        if {[lrange $item 0 1] eq {complex capacitive_load_unit}} {
            set load_unit [lindex $item 2]
        }
    }
    if {[llength $load_unit] != 2 || ![jadel::table::is_number [lindex $load_unit 0]]
        || [lindex $load_unit 0] != 1 || [string tolower [lindex $load_unit 1]] ne "pf"} {
        garbled $file "capacitive_load_unit is not 1 pf"
    }

    set cells [dict create]
    foreach {arguments body} [concat {*}[groups $library cell]] {
        set name [lindex $arguments 0]
        set pins [dict create]
        set timing {}
        foreach {pin_arguments pin_body} [concat {*}[groups $body pin]] {
            set pin [lindex $pin_arguments 0]
            dict set pins $pin [attributes $pin_body]
            set receivers [receiver_tables $file $pin_body "$name pin $pin"]
            if {[dict size $receivers]} {
                dict set pins $pin receiver_capacitance $receivers
            }
            foreach {- timing_body} [concat {*}[groups $pin_body timing]] {
                set values [attributes $timing_body]
                if {![dict exists $values related_pin]} {
                    garbled $file "a timing group of $name pin $pin has no related_pin"
                }
                set group [dict create pin $pin related_pin [dict get $values related_pin] \
                    timing_type combinational timing_sense "" when "" sdf_cond "" tables [dict create]]
                foreach key {timing_type timing_sense when sdf_cond} {
                    if {[dict exists $values $key]} {
                        dict set group $key [dict get $values $key]
                    }
                }
                set what "$name [dict get $group related_pin] -> $pin"
                # A disable group's transition is one chosen value, not a table to look up.
                foreach kind $tables {
                    foreach {arguments table_body} [concat {*}[groups $timing_body $kind]] {
                        if {[string trim $arguments {" }] eq "scalar"} {
                            continue
                        }
                        dict set group tables $kind [table $file $table_body "$what $kind"]
                    }
                }
                lappend timing $group
            }
        }
        dict set cells $name [dict create pins $pins timing $timing]
    }
    if {![dict size $cells]} {
        garbled $file "no cell group"
    }
    return $cells
}

# Lookup

# OpenSTA looks a table up at the total net capacitance, which holds the output
# pin's own capacitance for the output edge (rise_capacitance or fall_capacitance,
# else capacitance). Our outputs carry one only when they are three-state.
proc jadel::check::own_capacitance {pin_attributes kind} {
    set edge [expr {[string match *rise* $kind] ? "rise" : "fall"}]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[dict exists $pin_attributes $key]} {
            return [dict get $pin_attributes $key]
        }
    }
    return 0.0
}

proc jadel::check::timing_group {cell_model point} {
    lassign [split [string map {-> \u0001} [dict get $point arc]] \u0001] related pin
    set found {}
    foreach group [dict get $cell_model timing] {
        if {[dict get $group pin] eq $pin && [dict get $group related_pin] eq $related
            && [dict get $group timing_type] eq [dict get $point type]
            && [dict get $group when] eq [dict get $point when]} {
            lappend found $group
        }
    }
    set what "[dict get $point cell] [dict get $point arc] [dict get $point type] when '[dict get $point when]'"
    if {![llength $found]} {
        jadel::fail "the written Liberty has no timing group for $what"
    }
    if {[llength $found] > 1} {
        jadel::fail "the written Liberty has [llength $found] timing groups for $what"
    }
    set group [lindex $found 0]
    if {![dict exists $group tables [dict get $point table]]} {
        jadel::fail "the written Liberty has no [dict get $point table] table for $what"
    }
    return $group
}

proc jadel::check::allowance {spice} {
    variable relative
    variable absolute
    return [expr {max($relative * abs($spice), $absolute)}]
}

# One unseen point against the written table, times in ns and loads in pF.
proc jadel::check::judge {cell_model point} {
    set group [timing_group $cell_model $point]
    set table [dict get $group tables [dict get $point table]]
    set pin [dict get $group pin]
    set load [expr {[dict get $point load_pf] + [own_capacitance [dict get $cell_model pins $pin] [dict get $point table]]}]
    set lookup [jadel::table::lookup [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
        [dict get $point slew_ns] $load]
    set liberty [dict get $lookup value]
    set spice [dict get $point spice_ns]
    set error [expr {$liberty - $spice}]
    set allowed [allowance $spice]
    return [dict merge $point [dict create index_load_pf $load liberty_ns $liberty error_ns $error \
        allowed_ns $allowed ratio [expr {abs($error) / $allowed}]]]
}

# The result with the largest share of its allowance; a tie goes to the first in sorted order.
proc jadel::check::worst {results} {
    set best {}
    foreach result $results {
        if {![llength $best]} {
            set best $result
            continue
        }
        set ratio [dict get $result ratio]
        set other [dict get $best ratio]
        if {$ratio > $other || ($ratio == $other && [lsort [list [key $result] [key $best]]] eq [list [key $result] [key $best]])} {
            set best $result
        }
    }
    return $best
}

proc jadel::check::key {point} {
    return [list [dict get $point cell] [dict get $point arc] [dict get $point type] [dict get $point when] \
        [dict get $point table] [format %.6e [dict get $point slew_ns]] [format %.6e [dict get $point load_pf]]]
}

# Point files

proc jadel::check::csv_line {fields} {
    package require csv
    return [csv::join $fields]
}

proc jadel::check::read_points {file} {
    variable point_columns
    variable tables
    package require csv
    if {![file readable $file]} {
        jadel::fail "no unseen results at $file"
    }
    set lines [split [string trim [jadel::read_file $file]] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne $point_columns} {
        jadel::fail "$file header is '[jadel::quote [join $header ,]]', not '[join $point_columns ,]'"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $point_columns]} {
            jadel::fail "$file line $number does not have [llength $point_columns] fields"
        }
        set point [dict create]
        foreach column $point_columns value $fields {
            dict set point $column $value
        }
        foreach column {slew_ns load_pf spice_ns} {
            if {![jadel::table::is_number [dict get $point $column]]} {
                jadel::fail "$file line $number: $column is not a number: [jadel::quote [dict get $point $column]]"
            }
        }
        if {!([dict get $point slew_ns] > 0) || [dict get $point load_pf] < 0} {
            jadel::fail "$file line $number: slew or load is out of range"
        }
        if {[dict get $point table] ni $tables} {
            jadel::fail "$file line $number: unknown table kind '[jadel::quote [dict get $point table]]'"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*->[A-Za-z_][A-Za-z0-9_]*$} [dict get $point arc]]} {
            jadel::fail "$file line $number: arc '[jadel::quote [dict get $point arc]]' is not RELATED->PIN"
        }
        set cell [dict get $point cell]
        dict set point cell [jadel::kit::cell_name $cell]
        lappend points $point
    }
    if {![llength $points]} {
        jadel::fail "$file holds no unseen results"
    }
    return $points
}

proc jadel::check::write_points {file points} {
    variable point_columns
    set lines [list [csv_line $point_columns]]
    foreach point $points {
        lappend lines [csv_line [lmap column $point_columns {dict get $point $column}]]
    }
    return [jadel::write_file $file [join $lines \n]\n]
}

# Unseen decks

# Row decks at the unseen slews for every arc and side state of a plan, one copy per
# unseen load. They copy the plan's first row deck of the arc and change only its points.
proc jadel::check::unseen_decks {plan} {
    set corner [dict get $plan corner]
    set cell [dict get $plan cell]
    set decks {}
    foreach deck [dict get $plan decks] {
        if {![dict exists $deck row] || [dict get $deck row] != 0 || ![dict exists $deck arc]} {
            continue
        }
        set arc [dict get $deck arc]
        set points [jadel::grid::unseen_points $corner $cell [dict get $arc related_pin] [dict get $arc pin] \
            [dict get $arc timing_type]]
        set rows [dict create]
        foreach point $points {
            dict lappend rows [lindex $point 0] [lindex $point 1]
        }
        set number 0
        dict for {slew loads} $rows {
            set unseen [dict remove $deck row slews loads]
            dict set unseen name unseen/[file dirname [dict get $deck name]]/slew$number
            dict set unseen unseen [dict create slew $slew loads $loads]
            dict set unseen arguments -points [lmap load $loads {list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]}]
            lappend decks $unseen
            incr number
        }
    }
    if {![llength $decks]} {
        jadel::fail "$cell has no arc deck to run unseen points in"
    }
    return $decks
}

# Runs the unseen decks of the cells through the characterisation pool and writes
# their results, in ns and pF, to file. The results never reach a table.
proc jadel::check::simulate_unseen {corner cells pool file} {
    jadel::grid::load $corner
    set decks {}
    foreach cell $cells {
        lassign [jadel::characterise::netlist_and_logic $cell $corner] netlist logic
        lappend decks {*}[unseen_decks [jadel::characterise::plan $corner $cell $netlist $logic]]
    }
    set done [jadel::characterise::run $decks $pool]
    set points {}
    foreach deck [dict get $done built] {
        set arc [dict get $deck arc]
        set slew [dict get $deck unseen slew]
        # Only the arc's lookup tables; a disable transition is written as one chosen value.
        set looked_up [lindex [jadel::characterise::arc_tables $arc] 0]
        foreach load [dict get $deck unseen loads] copy [dict get $done results [dict get $deck name]] {
            foreach table $looked_up {
                if {![dict exists $copy $table]} {
                    continue
                }
                lappend points [dict create cell [jadel::kit::cell_name [dict get $deck arguments -cell]] \
                    arc [dict get $arc related_pin]->[dict get $arc pin] type [dict get $arc timing_type] \
                    when [dict get $arc when] table $table slew_ns $slew load_pf $load \
                    spice_ns [format %.9g [expr {[dict get $copy $table] * 1e9}]]]
            }
        }
    }
    write_points $file $points
    return $file
}

# Comparison

proc jadel::check::compare_unseen {args} {
    variable result_columns
    set options [dict merge [dict create -corner typical -cells {} -command "" -date ""] $args]
    foreach key {-points -liberty -csv -report} {
        if {![dict exists $options $key]} {
            jadel::fail "compare_unseen needs $key"
        }
    }
    set corner [dict get $options -corner]
    set points [read_points [dict get $options -points]]
    set cells [lmap cell [dict get $options -cells] {jadel::kit::cell_name $cell}]
    set present [lsort -unique [lmap point $points {dict get $point cell}]]
    if {![llength $cells]} {
        set cells $present
    }
    foreach cell $cells {
        if {$cell ni $present} {
            jadel::fail "[dict get $options -points] holds no unseen results for $cell"
        }
    }

    set models [dict create]
    set files [dict create]
    foreach cell $cells {
        lassign [liberty_file [dict get $options -liberty] $cell] place file
        set library [read_liberty $file]
        if {![dict exists $library $cell]} {
            garbled $file "no cell $cell"
        }
        dict set models $cell [dict get $library $cell]
        dict set files $cell [list $place $file]
    }
    set results {}
    foreach point $points {
        if {[dict get $point cell] in $cells} {
            lappend results [judge [dict get $models [dict get $point cell]] $point]
        }
    }

    set lines [list [csv_line $result_columns]]
    foreach result $results {
        lappend lines [csv_line [list [dict get $result cell] [dict get $result arc] [dict get $result type] \
            [dict get $result when] [dict get $result table] [dict get $result slew_ns] [dict get $result load_pf] \
            [fixed %.6g [dict get $result index_load_pf]] [fixed %.6f [dict get $result spice_ns]] \
            [fixed %.6f [dict get $result liberty_ns]] [fixed %.3f [expr {[dict get $result error_ns] * 1e3}]] \
            [fixed %.2f [percent $result]] [fixed %.3f [expr {[dict get $result allowed_ns] * 1e3}]]]]
    }
    jadel::write_file [dict get $options -csv] [join $lines \n]\n
    set worst [worst $results]
    report_unseen [dict get $options -report] $corner $results $worst $files $options

    set summary "[llength $results] unseen values, worst [describe $worst]"
    if {[dict get $worst ratio] > 1} {
        jadel::fail "unseen points miss the bound of 5% or 2 ps: worst [describe $worst]"
    }
    return $summary
}

# A value that rounds to zero is printed without its sign.
proc jadel::check::fixed {pattern value} {
    set text [format $pattern $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc jadel::check::percent {result} {
    set spice [dict get $result spice_ns]
    if {$spice == 0} {
        return Inf
    }
    return [expr {100.0 * [dict get $result error_ns] / abs($spice)}]
}

proc jadel::check::describe {result} {
    set arc [dict get $result arc]
    if {[dict get $result type] ne "combinational"} {
        append arc " [dict get $result type]"
    }
    if {[dict get $result when] ne ""} {
        append arc " when [dict get $result when]"
    }
    return [format "%s %s %s at %.6g ns, %.6g pF: %.3f ps (%.2f%%) against %.3f ps allowed" \
        [jadel::kit::short_name [dict get $result cell]] $arc [dict get $result table] \
        [dict get $result slew_ns] [dict get $result load_pf] \
        [expr {[dict get $result error_ns] * 1e3}] [percent $result] [expr {[dict get $result allowed_ns] * 1e3}]]
}

proc jadel::check::relative {file} {
    set file [file normalize $file]
    set home [file normalize [jadel::path]]/
    if {[string first $home $file] == 0} {
        return [string range $file [string length $home] end]
    }
    return $file
}

proc jadel::check::report_unseen {file corner results worst files options} {
    set date [dict get $options -date]
    if {$date eq ""} {
        set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    }
    set command [dict get $options -command]
    if {$command eq ""} {
        set command "jadel::check::compare_unseen on [dict get $options -points]"
    }
    set verdict [expr {[dict get $worst ratio] > 1 ? "fails" : "passes"}]

    set lines [list "# Unseen points, $corner corner" ""]
    set read {}
    foreach cell [lsort [dict keys $files]] {
        lappend read "`[relative [lindex [dict get $files $cell] 1]]`"
    }
    lappend lines "Run: `$command`, on $date, reading [join $read {, }]." ""
    lappend lines "Each arc has a fixed list of off-grid (slew, load) points in `grids/$corner.tcl`, halfway along the first, middle and last interval of each axis, every slew with every load. The check simulates them in row decks of their own and looks the written tables up at the same points, as OpenSTA does: bilinear inside the grid and linear beyond it, at the load plus the output pin's own Liberty capacitance. A value passes within 5% of the simulated one or 2 ps, whichever is larger." ""
    lappend lines "The check $verdict. Its worst value is [describe $worst], [format %.2f [dict get $worst ratio]] times the allowance." ""
    lappend lines "| cell | Liberty | arc | type | when | table | slew (ns) | load (pF) | ngspice (ns) | Liberty (ns) | error (ps) | error | of allowance |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set groups [dict create]
    foreach result $results {
        dict lappend groups [lrange [key $result] 0 4] $result
    }
    foreach group [lsort [dict keys $groups]] {
        set result [worst [dict get $groups $group]]
        lassign [dict get $files [dict get $result cell]] place path
        set when [dict get $result when]
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %.6g | %.6g | %.4f | %.4f | %.2f | %.2f%% | %.2f |" \
            [jadel::kit::short_name [dict get $result cell]] [expr {$place eq "library" ? "library" : "left out"}] \
            [dict get $result arc] [dict get $result type] [expr {$when eq "" ? "always" : "`$when`"}] \
            [dict get $result table] [dict get $result slew_ns] [dict get $result load_pf] \
            [dict get $result spice_ns] [dict get $result liberty_ns] [expr {[dict get $result error_ns] * 1e3}] \
            [percent $result] [dict get $result ratio]]
    }
    lappend lines "" "Each row is the worst of the arc's unseen values in that table. Every value is in `[relative [dict get $options -csv]]`."
    return [jadel::write_file $file [join $lines \n]\n]
}
