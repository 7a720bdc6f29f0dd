set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]]
package require jadel

# Cells that stopped in bin/jadel extract -kit at commit c4d533a (2026-12-20),
# grouped by the first message's failure class.
set classes {
    "netgen device count differs" {a21boi_2 a21oi_2 a31o_4 a211oi_4 a2111oi_2 ha_4 o211a_4 o211ai_4 o2111a_4}
    "terminal fragment with no resistor path" {a221o_2 and4b_2 einvp_2 o21ba_2 o31ai_2 o211ai_2}
    "negative capacitor after spreading" {and2_1 and2_2 and2b_4 and3_1 and3b_4 clkdlybuf4s15_1 ebufn_2 ebufn_8
        fah_1 fahcin_1 fahcon_1 o2bb2a_1 o21bai_4 o31ai_1 o2111a_1 or2b_4 or3b_2 or3b_4}
    "no resistor beyond a node holds the contact" {a21bo_2 a41o_4 a211o_2 a2111oi_1 a2111oi_4 and2_0 and3_2
        and3b_2 and4bb_2 einvn_1 einvp_1 ha_2 maj3_1 mux2_1 nand3b_1 nand4_4 nand4b_1 nand4b_2 nand4b_4
        nand4bb_1 nand4bb_2 o2bb2ai_4 o21bai_1 o21bai_2 o41a_2 o41ai_1 or2_1}
    "merged resistor smaller than its diffusion and contact" {a2bb2oi_1 mux2_2 nand2b_2 o221ai_1 xor2_1}
    "two terminals of one device joined straight" {dlymetal6s2s_1 dlymetal6s4s_1 mux2_4 mux2i_1 mux4_1 xor3_4}
    "hierarchical layout" {macro_sparecell}
}
set locked {a2bb2o_1 mux2i_2 fa_1 ebufn_4 nor3_1 buf_8 inv_1 nand2_1}

# Most transistors of one polarity in series: the longest path through
# source-drain channels whose inner nets touch no port and no gate.
proc stack_depth {cell} {
    set lines [jadel::extract::joined_lines [jadel::kit::cdl_subckt $cell]]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
    set channels {}
    set gates {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase m* [lindex $words 0]]} {
            continue
        }
        lassign $words name drain gate source bulk model
        lappend channels [list $name $drain $source [string match *pfet* $model]]
        lappend gates $gate
    }
    set deepest 0
    foreach polarity {0 1} {
        set edges [dict create]
        foreach channel $channels {
            lassign $channel name drain source type
            if {$type == $polarity} {
                dict lappend edges $drain [list $name $source]
                dict lappend edges $source [list $name $drain]
            }
        }
        dict for {net -} $edges {
            if {$net in $ports || $net in $gates} {
                set deepest [expr {max($deepest, [longest $edges $net [list $net] $ports $gates])}]
            }
        }
    }
    return $deepest
}

proc longest {edges net visited ports gates} {
    set best 0
    foreach edge [dict get $edges $net] {
        set next [lindex $edge 1]
        if {$next in $visited} {
            continue
        }
        set length 1
        if {$next ni $ports && $next ni $gates} {
            incr length [longest $edges $next [concat $visited $next] $ports $gates]
        }
        set best [expr {max($best, $length)}]
    }
    return $best
}

# A function family ignores drive strength, inverted inputs and the output's sense.
proc family {cell} {
    regsub {_[0-9]+$} $cell "" name
    regsub -all {([0-9])b+} $name {\1} name
    regsub {^([ao][0-9]+[ao])i$} $name {\1} name
    regsub {^(and|or|nand|nor|xor|xnor)([0-9])b*$} $name {\1\2} name
    return [string map {nand and nor or xnor xor mux2i mux2} $name]
}

proc device_count {cell} {
    return [llength [lsearch -all -regexp [jadel::extract::joined_lines [jadel::kit::cdl_subckt $cell]] {^\s*[Mm]}]]
}

# Smallest cell by device count, then by name
proc smallest {cells} {
    set ranked [lsort -index 1 -integer [lsort -index 0 [lmap cell $cells {list $cell [device_count $cell]}]]]
    return [lindex $ranked 0 0]
}

set chosen [dict create]
foreach {class cells} $classes {
    dict lappend chosen [smallest $cells] $class
}
set members [dict create]
set deep {}
set covered [lmap cell $locked {family $cell}]
foreach cell [jadel::kit::combinational_cells] {
    set name [family $cell]
    if {$cell ni $locked} {
        dict lappend members $name $cell
    }
    if {[stack_depth $cell] >= 3 && $name ni $deep} {
        lappend deep $name
    }
}
foreach name [lsort $deep] {
    if {$name in $covered} {
        continue
    }
    dict lappend chosen [smallest [dict get $members $name]] "$name family, three or more in series"
}

puts "# Kit cells beyond the locked eight that CI extracts in every run. Written by"
puts "# tests/tools/kit_cells.tcl from the kit CDL and the classes found by"
puts "# bin/jadel extract -kit at commit c4d533a. The rule: for each failure class of"
puts "# that survey, the cell with the fewest devices that showed it; and for each"
puts "# function family (drive strength, inverted inputs and output sense set aside)"
puts "# with three or more transistors of one kind in series, and no member among the"
puts "# locked eight, its member with the fewest devices. Ties go by name."
puts ""
puts "set cells {}"
foreach cell [lsort -dictionary [dict keys $chosen]] {
    puts "lappend cells [format %-16s $cell] ;# [join [dict get $chosen $cell] {, }]"
}
