source [file join [file dirname [info script]] setup.tcl]

proc pending_file {text} {
    return [jadel::write_file [file join [scratch pending] pending] $text]
}

test gate-1 {build rows and a tool: reference row pass} -body {
    set rows [jadel::gate::pending [pending_file [join {
        "# comment"
        "build:reduce     not built yet"
        "jadel:reference:ebufn_4   tool: signoff places the index as external load; own check stands in"
    } \n]]]
    llength $rows
} -result 2

test gate-2 {an accuracy gate without a tool: reason fails} -body {
    jadel::gate::pending [pending_file "jadel:reference   median 12% over the 10% bound\n"]
} -returnCodes error -match glob -result {*accuracy gates on the pending list: line 1: jadel:reference*}

test gate-3 {each accuracy gate is caught} -body {
    set caught {}
    foreach check {unseen stages paths} {
        if {[catch {jadel::gate::pending [pending_file "$check:straight_m2  not met\n"]}]} {
            lappend caught $check
        }
    }
    set caught
} -result {unseen stages paths}

test gate-12 {an arcs item stands only with a tool: reason} -body {
    set item "jadel:arcs:sky130_fd_sc_hd__ebufn_4/typical/delay/TE_B-Z@A/*"
    list [llength [jadel::gate::pending [pending_file "$item   tool: signoff counts Z twice; jadel::three_state::check stands in\n"]]] \
        [catch {jadel::gate::pending [pending_file "$item   misses by 17%\n"]}]
} -result {1 1}

test gate-4 {a row with no reason fails} -body {
    jadel::gate::pending [pending_file "build:sdf\n"]
} -returnCodes error -match glob -result {*line 1 has no reason*}

test gate-11 {a not-built row whose part is named like a gate passes} -body {
    llength [jadel::gate::pending [pending_file "build:stages   stage command not built yet\n"]]
} -result 1

test gate-5 {a key without a check fails} -body {
    jadel::gate::pending [pending_file "jadel   no check named\n"]
} -returnCodes error -match glob -result {*not NAME:CHECK*}

test gate-6 {a missing pending list fails} -body {
    jadel::gate::pending [file join $jadel::build no_such_pending]
} -returnCodes error -match glob -result {*no pending list*}

# Liberty reading

proc small_library {name body} {
    set text "library ($name) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit (1, pf);\n$body}\n"
    return [jadel::write_file [file join [scratch liberty_$name] $name.lib] $text]
}

test gate-7 {a clean Liberty passes both readers} -body {
    set file [small_library clean {  cell (buffer) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (X) { direction : output; function : "A"; }
  }
}]
    jadel::gate::read_liberty sta $file
    jadel::gate::read_liberty yosys $file
    set ok 1
} -result 1

test gate-8 {an OpenSTA warning (a function naming no port) fails the read} -body {
    set file [small_library warned {  cell (buffer) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (X) { direction : output; function : "B"; }
  }
}]
    jadel::gate::read_liberty sta $file
} -returnCodes error -match glob -result {*sta on warned.lib*}

test gate-9 {a garbled Liberty fails in Yosys} -body {
    set file [small_library garbled "  cell (buffer) \{\n    pin (A) \{ direction : input;\n"]
    jadel::gate::read_liberty yosys $file
} -returnCodes error -match glob -result {*yosys on garbled.lib*}

test gate-10 {a missing Liberty fails} -body {
    jadel::gate::read_liberty sta [file join $jadel::build no_such.lib]
} -returnCodes error -match glob -result {*no Liberty file*}

cleanupTests
