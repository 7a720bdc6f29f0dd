source [file join [file dirname [info script]] setup.tcl]

proc net_of {pins caps resistors {couplings {}}} {
    return [dict create pins $pins nodes {} caps $caps couplings $couplings resistors $resistors]
}

# A trunk of 100 ohm and 2 fF, then two unequal branches
set tree [dict create design tree nets [dict create w [net_of \
    {{node d:X direction O cell sky130_fd_sc_hd__buf_8} {node a:A direction I cell sky130_fd_sc_hd__inv_1} {node b:A direction I cell sky130_fd_sc_hd__inv_1}} \
    {{w:1 2.0} {a:A 3.0} {b:A 5.0}} \
    {{d:X w:1 100} {w:1 a:A 200} {w:1 b:A 50}}]]]

set folder [scratch rcnet]
set tree_spef [jadel::spef::write $tree [file join $folder tree.spef] {three-node tree}]
set tree_text [jadel::read_file $tree_spef]

proc spef_lines {text} {
    return [split $text \n]
}

proc edited {text from to} {
    set lines [split $text \n]
    set index [lsearch -exact $lines $from]
    if {$index < 0} {
        error "no line '$from'"
    }
    return [join [lreplace $lines $index $index {*}$to] \n]
}

test rcnet-1 {SPEF written and read back keeps every element} -body {
    set back [jadel::rcnet::read_spef $tree_text]
    list [dict get $back design] [dict get $back nets w total] [dict get $back nets w caps] \
        [dict get $back nets w resistors] [lmap pin [dict get $back nets w pins] {dict get $pin node}]
} -result {tree 10.0 {{w:1 2.0} {a:A 3.0} {b:A 5.0}} {{d:X w:1 100.0} {w:1 a:A 200.0} {w:1 b:A 50.0}} {d:X a:A b:A}}

test rcnet-2 {a net without *END fails} -body {
    set text [string map [list "*END\n" ""] $tree_text]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 24: net w has no *END}

test rcnet-3 {an unknown node fails with its line} -body {
    set text [edited $tree_text {3 *1:1 *4:A 50} {{3 *1:1 *4:B 50}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 36: unknown node b:B in net w}

test rcnet-4 {a duplicated resistor fails with its line} -body {
    set text [edited $tree_text {3 *1:1 *4:A 50} {{3 *1:1 *4:A 50} {4 *4:A *1:1 70}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 37: a second resistor between b:A and w:1 (first at line 36)}

test rcnet-5 {a negative capacitance fails with its line} -body {
    set text [edited $tree_text {2 *3:A 3} {{2 *3:A -3}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 31: negative value -3}

test rcnet-6 {an index missing from the name map fails} -body {
    set text [edited $tree_text {*4 b} {}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 27: *4 is not in the name map}

test rcnet-7 {a total that disagrees with the capacitors fails} -body {
    set text [edited $tree_text {*D_NET *1 10} {{*D_NET *1 11}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 24: net w declares 11 fF but its capacitors add to 10 fF}

test rcnet-8 {a garbled resistor line fails} -body {
    set text [edited $tree_text {1 *2:X *1:1 100} {{1 *2:X *1:1}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 34: a resistor line is INDEX NODE NODE VALUE}

test rcnet-8.1 {an internal node that is not numbered fails} -body {
    set text [edited $tree_text {1 *1:1 2} {{1 *1:x 2}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 30: internal node w:x is not numbered as w:N}

test rcnet-9 {a missing file fails} -body {
    failure {jadel::reduce -spef [file join $folder missing.spef]}
} -match glob -result {jadel: cannot read */missing.spef}

# Elmore delay worked out: a is 100 x (2 + 3 + 5) + 200 x 3 = 1600 fs, b is 1000 + 50 x 5 = 1250 fs.
test rcnet-10 {Elmore delay by path tracing and by LU against the values worked out above} -body {
    set network [jadel::rcnet::network $tree w]
    set result {}
    foreach method {tree lu} {
        set moments [jadel::rcnet::moments $network d:X 1 $method]
        foreach node {a:A b:A} {
            lappend result [format %.6f [expr {-[lindex [dict get $moments $node] 1]}]]
        }
    }
    set result
} -result {1600.000000 1250.000000 1600.000000 1250.000000}

test rcnet-11 {path tracing and LU agree on higher moments and the admittance} -body {
    set network [jadel::rcnet::network $tree w]
    set tree_moments [jadel::rcnet::moments $network d:X 5 tree]
    set lu_moments [jadel::rcnet::moments $network d:X 5 lu]
    set worst 0.0
    dict for {node values} $tree_moments {
        foreach a $values b [dict get $lu_moments $node] {
            if {$a != 0} {
                set worst [expr {max($worst, abs($a - $b) / abs($a))}]
            }
        }
    }
    list [expr {$worst < 1e-12}] [lindex [jadel::rcnet::admittance $network $tree_moments 1] 0]
} -result {1 10.0}

# Loop worked out: with d grounded, G = [[0.02 -0.01] [-0.01 0.02]] and C = (1, 0),
# so m1 = -G^-1 C gives a = -66.667 fs and b = -33.333 fs.
set loop [dict create design loop nets [dict create w [net_of \
    {{node d:X direction O} {node a:A direction I} {node b:A direction I}} \
    {{a:A 1.0}} {{d:X a:A 100} {d:X b:A 100} {a:A b:A 100}}]]]

test rcnet-12 {LU alone on a net with a resistor loop} -body {
    set network [jadel::rcnet::network $loop w]
    set moments [jadel::rcnet::moments $network d:X 1]
    list [jadel::rcnet::is_tree $network] \
        [format %.3f [lindex [dict get $moments a:A] 1]] [format %.3f [lindex [dict get $moments b:A] 1]] \
        [failure {jadel::rcnet::moments $network d:X 1 tree}]
} -result {0 -66.667 -33.333 {jadel: rcnet: net w has a resistor loop; path tracing needs a tree}}

test rcnet-13 {resistance to the driver is the path sum on a tree and the effective value on a loop} -body {
    set tree_paths [jadel::rcnet::path_resistance [jadel::rcnet::network $tree w] d:X]
    set loop_paths [jadel::rcnet::path_resistance [jadel::rcnet::network $loop w] d:X]
    list [format %.3f [dict get $tree_paths a:A]] [format %.3f [dict get $tree_paths b:A]] \
        [format %.3f [dict get $loop_paths a:A]]
} -result {300.000 150.000 66.667}

test rcnet-14 {a node joined by no resistor fails} -body {
    set split [dict create design split nets [dict create w [net_of \
        {{node d:X direction O} {node a:A direction I}} {{a:A 1.0} {w:7 1.0}} {{d:X a:A 100}}]]]
    failure {jadel::rcnet::network $split w}
} -result {jadel: rcnet: net w is split; w:7 not joined by resistors to d:X}

test rcnet-15 {path tracing and LU agree on a long branching tree} -body {
    set resistors {}
    set caps {}
    set pins {{node d:X direction O}}
    set previous d:X
    for {set i 1} {$i <= 40} {incr i} {
        lappend resistors [list $previous w:$i [expr {3.0 + ($i % 7)}]]
        lappend caps [list w:$i [expr {0.2 + 0.05 * ($i % 5)}]]
        if {$i % 10 == 0} {
            lappend resistors [list w:$i s$i:A [expr {50.0 + $i}]]
            lappend caps [list s$i:A 1.5]
            lappend pins [list node s$i:A direction I]
        }
        set previous w:$i
    }
    set long [dict create design long nets [dict create w [net_of $pins $caps $resistors]]]
    set network [jadel::rcnet::network $long w]
    set a [jadel::rcnet::moments $network d:X 4 tree]
    set b [jadel::rcnet::moments $network d:X 4 lu]
    set worst 0.0
    dict for {node values} $a {
        foreach x $values y [dict get $b $node] {
            if {$x != 0} {
                set worst [expr {max($worst, abs($x - $y) / abs($x))}]
            }
        }
    }
    expr {$worst < 1e-10}
} -result 1

test rcnet-16 {coupling listed under both nets with two values fails} -body {
    set pair [dict create design pair nets [dict create \
        v [net_of {{node d1:Y direction O} {node r1:A direction I}} {{r1:A 1.0}} {{d1:Y r1:A 10}} {{r1:A r2:A 0.5}}] \
        a [net_of {{node d2:X direction O} {node r2:A direction I}} {{r2:A 1.0}} {{d2:X r2:A 10}} {{r2:A r1:A 0.6}}]]]
    set file [jadel::spef::write $pair [file join $folder pair.spef]]
    failure {jadel::rcnet::read_spef [jadel::read_file $file] pair.spef}
} -result {jadel: pair.spef line 41: coupling r2:A to r1:A is 0.6 fF here and 0.5 fF at line 30}

# Coupled pair worked out: victim d -100- a with 2 fF, aggressor e -200- b with 3 fF,
# 1 fF between a and b, e held at 0 V. m1(a) = -100 x (2 + 1) = -300 fs and
# m1(b) = +200 x 1 = 200 fs. Then a draws 3 x -300 - 1 x 200 = -1100, so m2(a) is
# 110000 fs^2, where grounding the coupling would give 90000; y1 = 3 and y2 = -1100.
set worked_pair [dict create design pair nets [dict create \
    victim [net_of {{node d:Y direction O} {node a:A direction I}} {{a:A 2.0}} {{d:Y a:A 100}} {{a:A b:A 1.0}}] \
    aggressor [net_of {{node e:X direction O} {node b:A direction I}} {{b:A 3.0}} {{e:X b:A 200}} {{b:A a:A 1.0}}]]]

test rcnet-17 {moments of a victim with its aggressor held by its driver against the values worked out above} -body {
    set network [jadel::rcnet::network $worked_pair victim]
    set result {}
    foreach method {tree lu} {
        set moments [jadel::rcnet::moments $network d:Y 2 $method]
        lappend result [lmap value [concat [lrange [dict get $moments a:A] 1 2] [lindex [dict get $moments b:A] 1]] {format %.3f $value}]
    }
    lappend result [lmap value [jadel::rcnet::admittance $network [jadel::rcnet::moments $network d:Y 2] 2] {format %.3f $value}]
} -result {{-300.000 110000.000 200.000} {-300.000 110000.000 200.000} {3.000 -1100.000}}

test rcnet-18 {a coupled net without a driver to hold it fails} -body {
    set floating [dict create design floating nets [dict create \
        victim [net_of {{node d:Y direction O} {node a:A direction I}} {{a:A 2.0}} {{d:Y a:A 100}} {{a:A b:A 1.0}}] \
        aggressor [net_of {{node c:A direction I} {node b:A direction I}} {{b:A 3.0}} {{c:A b:A 200}} {{b:A a:A 1.0}}]]]
    failure {jadel::rcnet::network $floating victim}
} -result {jadel: rcnet: net aggressor is coupled to victim and has no driver to hold it}

# Drivers

test rcnet-19 {a net whose only driver pin is marked I fails naming the net and its *D_NET line} -body {
    set text [edited $tree_text {*I *2:X O *D sky130_fd_sc_hd__buf_8} {{*I *2:X I *D sky130_fd_sc_hd__buf_8}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 24: net w has no driver; a driver is a *P port of direction I or B or a *I pin of direction O or B}

test rcnet-19.1 {a net whose one pin is an instance input fails} -body {
    set text "*D_NET w 1\n*CONN\n*I a:A I\n*CAP\n1 a:A 1\n*END\n"
    failure {jadel::rcnet::read_spef $text single.spef}
} -result {jadel: single.spef line 1: net w has no driver; a driver is a *P port of direction I or B or a *I pin of direction O or B}

test rcnet-20 {an output port as the only other pin is no driver} -body {
    set text [edited $tree_text {*I *2:X O *D sky130_fd_sc_hd__buf_8} {{*I *2:X I *D sky130_fd_sc_hd__buf_8} {*P *2 O}}]
    set text [edited $text {3 *4:A 5} {{3 *4:A 5} {4 *2 0}}]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 24: net w has no driver; a driver is a *P port of direction I or B or a *I pin of direction O or B}

test rcnet-21 {an instance pin of direction B and an input port each drive} -body {
    set bidirectional [edited $tree_text {*I *2:X O *D sky130_fd_sc_hd__buf_8} {{*I *2:X B *D sky130_fd_sc_hd__buf_8}}]
    set port [string map {*2:X *2} [edited $tree_text {*I *2:X O *D sky130_fd_sc_hd__buf_8} {{*P *2:X I}}]]
    list [dict get [jadel::rcnet::network [jadel::rcnet::read_spef $bidirectional] w] drivers] \
        [dict get [jadel::rcnet::network [jadel::rcnet::read_spef $port] w] drivers]
} -result {d:X d}

test rcnet-22 {a network of a net without a driver fails} -body {
    set undriven [dict create design undriven nets [dict create w [net_of \
        {{node d:X direction I} {node a:A direction I}} {{a:A 1.0}} {{d:X a:A 100}}]]]
    failure {jadel::rcnet::network $undriven w}
} -result {jadel: rcnet: net w has no driver pin}

# Unreadable input

test rcnet-23 {a binary file fails with one short line} -body {
    set bytes [binary format a*c*a* "*SPEF \x00\x01" {-1 -2 -128 0 10 -3 127} "\x00 *D_NET"]
    set message [failure {jadel::rcnet::read_spef [encoding convertfrom utf-8 [string repeat $bytes 200]] binary.spef}]
    list $message [expr {[string length $message] <= 120}]
} -result {{jadel: binary.spef line 1 holds a NUL byte; the file is not SPEF text} 1}

test rcnet-24 {a long garbled line is quoted cut at 80 characters} -body {
    set text [edited $tree_text {*DIVIDER /} [list "garbled [string repeat abcdefghij 30]" {*DIVIDER /}]]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result "jadel: tree.spef line 10: cannot read 'garbled [string range [string repeat abcdefghij 8] 0 71]...'"

test rcnet-25 {unprintable bytes of a quoted line are escaped} -body {
    set text [edited $tree_text {*D_NET *1 10} [list {*D_NET *1 10} "*\x01\x7f\xe9\t\u2013 x"]]
    failure {jadel::rcnet::read_spef $text tree.spef}
} -result {jadel: tree.spef line 25: '*\x01\x7f\xe9\t\u2013 x' before *CONN, *CAP or *RES}

cleanupTests
