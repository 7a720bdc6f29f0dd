package require math::linearalgebra

namespace eval jadel::rcnet {
    variable capacitance_units {FF 1.0 PF 1e3 NF 1e6 UF 1e9 F 1e15}
    variable resistance_units {OHM 1.0 KOHM 1e3 MOHM 1e6}
}

# SPEF reader

proc jadel::rcnet::read_spef {text {source SPEF}} {
    variable capacitance_units
    variable resistance_units
    set state header
    set map [dict create]
    set units [dict create C 1.0 R 1.0]
    set design ""
    set nets [dict create]
    set origins [dict create]
    set number 0
    set net ""
    set section ""
    set ended 1

    set nul [string first \0 $text]
    if {$nul >= 0} {
        set number [expr {[regexp -all \n [string range $text 0 $nul]] + 1}]
        jadel::fail "$source line $number holds a NUL byte; the file is not SPEF text"
    }

    foreach line [split $text \n] {
        incr number
        set where "$source line $number"
        set comment [string first // $line]
        if {$comment >= 0} {
            set line [string range $line 0 [expr {$comment - 1}]]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {set words [split [regsub -all {\s+} $line " "] " "]}]} {
            jadel::fail "$where: cannot read '[jadel::quote $line]'"
        }
        set keyword [lindex $words 0]

        # Header
        switch -- $keyword {
            *DESIGN {
                set design [string trim [lindex $words 1] \"]
                continue
            }
            *C_UNIT - *R_UNIT {
                set table [expr {$keyword eq "*C_UNIT" ? $capacitance_units : $resistance_units}]
                lassign [lrange $words 1 end] scale unit
                if {![string is double -strict $scale] || ![dict exists $table [string toupper $unit]]} {
                    jadel::fail "$where: unreadable unit '[jadel::quote $line]'"
                }
                dict set units [string index $keyword 1] [expr {$scale * [dict get $table [string toupper $unit]]}]
                continue
            }
            *NAME_MAP - *PORTS {
                set state [string range $keyword 1 end]
                continue
            }
            *D_NET {
                if {!$ended} {
                    jadel::fail "$where: *D_NET before the *END of net $net"
                }
                if {[llength $words] != 3} {
                    jadel::fail "$where: *D_NET needs a net and its total capacitance"
                }
                set net [jadel::rcnet::unmap $map [lindex $words 1] $where]
                if {[dict exists $nets $net]} {
                    jadel::fail "$where: net $net appears twice"
                }
                set total [jadel::rcnet::value [lindex $words 2] $where]
                dict set nets $net [dict create total [expr {$total * [dict get $units C]}] \
                    pins {} nodes {} caps {} couplings {} resistors {} line $number]
                set state net
                set section ""
                set ended 0
                continue
            }
            *CONN - *CAP - *RES {
                if {$state ne "net"} {
                    jadel::fail "$where: $keyword outside a *D_NET"
                }
                set section $keyword
                continue
            }
            *END {
                if {$state ne "net"} {
                    jadel::fail "$where: *END outside a *D_NET"
                }
                jadel::rcnet::check_total $nets $net $source
                jadel::rcnet::check_driven $nets $net $source
                set state body
                set ended 1
                continue
            }
            *R_NET - *R_PNET - *D_PNET - *INDUC {
                jadel::fail "$where: $keyword is not supported"
            }
        }
        if {[string index $keyword 0] eq "*" && $state ni {NAME_MAP net}
                && ![regexp {^\*[A-Z_]+$} $keyword]} {
            jadel::fail "$where: cannot read '[jadel::quote $line]'"
        }

        # Name map
        if {$state eq "NAME_MAP" && [regexp {^\*[0-9]+$} $keyword]} {
            if {[llength $words] != 2} {
                jadel::fail "$where: a name map line holds an index and a name"
            }
            dict set map $keyword [lindex $words 1]
            continue
        }
        if {$state eq "PORTS"} {
            continue
        }
        if {$state ne "net"} {
            if {[regexp {^\*[A-Z_]+$} $keyword]} {
                continue
            }
            jadel::fail "$where: cannot read '[jadel::quote $line]'"
        }

        # Net body
        switch -- $section {
            *CONN {
                jadel::rcnet::read_connection nets $net $words $map $where
            }
            *CAP {
                set fields [lrange $words 1 end]
                if {![string is integer -strict $keyword] || [llength $fields] ni {2 3}} {
                    jadel::fail "$where: a capacitor line is INDEX NODE ?NODE? VALUE"
                }
                set value [expr {[jadel::rcnet::value [lindex $fields end] $where] * [dict get $units C]}]
                set first [jadel::rcnet::unmap $map [lindex $fields 0] $where]
                if {[llength $fields] == 2} {
                    dict with nets $net {
                        lappend caps [list $first $value $number]
                    }
                } else {
                    set second [jadel::rcnet::unmap $map [lindex $fields 1] $where]
                    dict with nets $net {
                        lappend couplings [list $first $second $value $number]
                    }
                }
            }
            *RES {
                if {![string is integer -strict $keyword] || [llength $words] != 4} {
                    jadel::fail "$where: a resistor line is INDEX NODE NODE VALUE"
                }
                set value [expr {[jadel::rcnet::value [lindex $words 3] $where] * [dict get $units R]}]
                if {$value == 0} {
                    jadel::fail "$where: resistor of zero ohm"
                }
                set first [jadel::rcnet::unmap $map [lindex $words 1] $where]
                set second [jadel::rcnet::unmap $map [lindex $words 2] $where]
                dict with nets $net {
                    lappend resistors [list $first $second $value $number]
                }
            }
            default {
                jadel::fail "$where: '[jadel::quote $line]' before *CONN, *CAP or *RES"
            }
        }
    }
    if {!$ended} {
        jadel::fail "$source line [dict get $nets $net line]: net $net has no *END"
    }
    if {![dict size $nets]} {
        jadel::fail "$source: no *D_NET"
    }
    jadel::rcnet::check_nodes $nets $source
    return [dict create design $design nets [jadel::rcnet::strip_lines $nets]]
}

proc jadel::rcnet::value {text where} {
    if {![string is double -strict $text]} {
        jadel::fail "$where: '[jadel::quote $text]' is not a number"
    }
    if {$text < 0} {
        jadel::fail "$where: negative value [jadel::quote $text]"
    }
    return [expr {double($text)}]
}

proc jadel::rcnet::unmap {map name where} {
    set parts [split $name :]
    set head [lindex $parts 0]
    if {[string index $head 0] eq "*"} {
        if {![dict exists $map $head]} {
            jadel::fail "$where: [jadel::quote $head] is not in the name map"
        }
        set head [dict get $map $head]
    }
    return [join [lreplace $parts 0 0 $head] :]
}

proc jadel::rcnet::read_connection {netsName net words map where} {
    upvar 1 $netsName nets
    set kind [lindex $words 0]
    if {$kind ni {*P *I *N}} {
        jadel::fail "$where: a connection line starts with *P, *I or *N"
    }
    set node [jadel::rcnet::unmap $map [lindex $words 1] $where]
    set rest [lrange $words 2 end]
    set entry [dict create node $node]
    if {$kind ne "*N"} {
        set direction [lindex $rest 0]
        if {$direction ni {I O B}} {
            jadel::fail "$where: pin [jadel::quote $node] has no direction I, O or B"
        }
        dict set entry direction $direction
        set rest [lrange $rest 1 end]
    }
    while {[llength $rest]} {
        set rest [lassign $rest key]
        switch -- $key {
            *C {
                set rest [lassign $rest x y]
                dict set entry x [jadel::rcnet::coordinate $x $where]
                dict set entry y [jadel::rcnet::coordinate $y $where]
            }
            *L {
                set rest [lassign $rest load]
                jadel::rcnet::value $load $where
            }
            *D {
                set rest [lassign $rest cell]
                dict set entry cell $cell
            }
            *S {
                set rest [lrange $rest 2 end]
            }
            default {
                jadel::fail "$where: cannot read '[jadel::quote $key]' in a connection"
            }
        }
    }
    if {$kind eq "*N"} {
        if {[string first "$net:" $node] != 0} {
            jadel::fail "$where: internal node $node is not named after net $net"
        }
        dict set nets $net nodes $node [dict remove $entry node]
        return
    }
    if {$kind eq "*P" && [string first : $node] >= 0 || $kind eq "*I" && [string first : $node] < 0} {
        jadel::fail "$where: $kind $node is not a [expr {$kind eq {*P} ? {port} : {instance pin}}]"
    }
    foreach pin [dict get $nets $net pins] {
        if {[dict get $pin node] eq $node} {
            jadel::fail "$where: pin $node is listed twice"
        }
    }
    dict with nets $net {
        lappend pins $entry
    }
}

proc jadel::rcnet::coordinate {text where} {
    if {![string is double -strict $text]} {
        jadel::fail "$where: coordinate '[jadel::quote $text]' is not a number"
    }
    return [expr {double($text)}]
}

# The total on *D_NET must equal the capacitors listed under it, to the writer's six digits.
proc jadel::rcnet::check_total {nets net source} {
    set sum 0.0
    foreach cap [dict get $nets $net caps] {
        set sum [expr {$sum + [lindex $cap 1]}]
    }
    foreach coupling [dict get $nets $net couplings] {
        set sum [expr {$sum + [lindex $coupling 2]}]
    }
    set total [dict get $nets $net total]
    if {abs($sum - $total) > 1e-5 * max(abs($total), 1e-3) + 1e-9} {
        jadel::fail "$source line [dict get $nets $net line]: net $net declares [format %.6g $total] fF but its capacitors add to [format %.6g $sum] fF"
    }
}

# A driver is a port of direction I or B or an instance pin of direction O or B.
proc jadel::rcnet::is_driver {pin} {
    set port [expr {[string first : [dict get $pin node]] < 0}]
    set direction [dict get $pin direction]
    return [expr {$port && $direction in {I B} || !$port && $direction in {O B}}]
}

proc jadel::rcnet::check_driven {nets net source} {
    foreach pin [dict get $nets $net pins] {
        if {[is_driver $pin]} {
            return
        }
    }
    jadel::fail "$source line [dict get $nets $net line]: net $net has no driver; a driver is a *P port of direction I or B or a *I pin of direction O or B"
}

# Node names
proc jadel::rcnet::check_nodes {nets source} {
    set owner [dict create]
    dict for {net entry} $nets {
        foreach pin [dict get $entry pins] {
            dict set owner [dict get $pin node] $net
        }
    }
    dict for {net entry} $nets {
        set known [dict create]
        foreach pin [dict get $entry pins] {
            dict set known [dict get $pin node] 1
        }
        foreach resistor [dict get $entry resistors] {
            lassign $resistor first second value line
            foreach node [list $first $second] {
                jadel::rcnet::check_own_node $net $node $owner "$source line $line"
            }
            if {$first eq $second} {
                jadel::fail "$source line $line: resistor from $first to itself"
            }
            set pair [lsort [list $first $second]]
            if {[dict exists $known resistor $pair]} {
                jadel::fail "$source line $line: a second resistor between $first and $second (first at line [dict get $known resistor $pair])"
            }
            dict set known resistor $pair $line
        }
        foreach cap [dict get $entry caps] {
            lassign $cap node value line
            jadel::rcnet::check_own_node $net $node $owner "$source line $line"
        }
        foreach coupling [dict get $entry couplings] {
            lassign $coupling first second value line
            jadel::rcnet::check_own_node $net $first $owner "$source line $line"
            set other [jadel::rcnet::net_of_node $second $owner]
            if {$other eq "" || ![dict exists $nets $other]} {
                jadel::fail "$source line $line: coupling to $second, a node of no net in the file"
            }
            if {$other eq $net} {
                jadel::fail "$source line $line: coupling between two nodes of net $net"
            }
        }
    }

    # Each coupling listed under both of its nets must carry one value.
    set seen [dict create]
    dict for {net entry} $nets {
        foreach coupling [dict get $entry couplings] {
            lassign $coupling first second value line
            set pair [lsort [list $first $second]]
            if {[dict exists $seen $pair]} {
                lassign [dict get $seen $pair] earlier earlierLine earlierNet
                if {$earlierNet eq $net} {
                    jadel::fail "$source line $line: a second coupling between $first and $second"
                }
                if {abs($earlier - $value) > 1e-5 * max($earlier, $value) + 1e-9} {
                    jadel::fail "$source line $line: coupling $first to $second is $value fF here and $earlier fF at line $earlierLine"
                }
            } else {
                dict set seen $pair [list $value $line $net]
            }
        }
    }
}

proc jadel::rcnet::net_of_node {node owner} {
    if {[dict exists $owner $node]} {
        return [dict get $owner $node]
    }
    if {[string first : $node] >= 0} {
        return [join [lrange [split $node :] 0 end-1] :]
    }
    return ""
}

proc jadel::rcnet::check_own_node {net node owner where} {
    if {[dict exists $owner $node]} {
        if {[dict get $owner $node] ne $net} {
            jadel::fail "$where: node $node belongs to net [dict get $owner $node], not $net"
        }
        return
    }
    if {[string first "$net:" $node] != 0} {
        jadel::fail "$where: unknown node $node in net $net"
    }
    if {![string is integer -strict [string range $node [string length $net:] end]]} {
        jadel::fail "$where: internal node $node is not numbered as $net:N"
    }
}

proc jadel::rcnet::strip_lines {nets} {
    dict for {net entry} $nets {
        dict set nets $net caps [lmap cap [dict get $entry caps] {lrange $cap 0 1}]
        dict set nets $net couplings [lmap coupling [dict get $entry couplings] {lrange $coupling 0 2}]
        dict set nets $net resistors [lmap resistor [dict get $entry resistors] {lrange $resistor 0 2}]
        dict unset nets $net line
    }
    return $nets
}

# Network of a driven net

# The network holds the driven net and every net coupled to it, directly or not.
# The drivers of those other nets are held at 0 V, so a quiet aggressor's wire
# and capacitance stay in the network, as the replay in ngspice has them.
proc jadel::rcnet::network {parasitics net {loads {}}} {
    set nets [dict get $parasitics nets]
    if {![dict exists $nets $net]} {
        jadel::fail "rcnet: no net $net; the file holds [join [dict keys $nets] {, }]"
    }

    # Nets joined by coupling
    set owner [dict create]
    dict for {name entry} $nets {
        foreach pin [dict get $entry pins] {
            dict set owner [dict get $pin node] $name
        }
    }
    set members [list $net]
    for {set position 0} {$position < [llength $members]} {incr position} {
        foreach coupling [dict get $nets [lindex $members $position] couplings] {
            set other [net_of_node [lindex $coupling 1] $owner]
            if {$other ni $members} {
                lappend members $other
            }
        }
    }

    set names {}
    set index [dict create]
    set member {}
    set add [list apply {{indexName namesName memberName node net} {
        upvar 1 $indexName index $namesName names $memberName member
        if {![dict exists $index $node]} {
            dict set index $node [llength $names]
            lappend names $node
            lappend member $net
        }
        return [dict get $index $node]
    }}]
    set drivers {}
    set held {}
    foreach name $members {
        foreach pin [dict get $nets $name pins] {
            set node [dict get $pin node]
            {*}$add index names member $node $name
            if {[is_driver $pin]} {
                if {$name eq $net} {
                    lappend drivers $node
                } else {
                    lappend held $node
                }
            }
        }
    }
    set resistors {}
    set grounded [dict create]
    set pairs [dict create]
    foreach name $members {
        set entry [dict get $nets $name]
        foreach resistor [dict get $entry resistors] {
            lassign $resistor first second value
            lappend resistors [list [{*}$add index names member $first $name] \
                [{*}$add index names member $second $name] $value]
        }
        foreach cap [dict get $entry caps] {
            lassign $cap node value
            set i [{*}$add index names member $node $name]
            dict set grounded $i [expr {([dict exists $grounded $i] ? [dict get $grounded $i] : 0.0) + $value}]
        }
        foreach coupling [dict get $entry couplings] {
            lassign $coupling node other value
            set i [{*}$add index names member $node $name]
            set j [{*}$add index names member $other [net_of_node $other $owner]]
            set pair [lsort -integer [list $i $j]]
            if {![dict exists $pairs $pair]} {
                dict set pairs $pair $value
            }
        }
    }
    dict for {node value} $loads {
        if {[dict exists $index $node]} {
            set i [dict get $index $node]
            dict set grounded $i [expr {([dict exists $grounded $i] ? [dict get $grounded $i] : 0.0) + $value}]
        }
    }

    # Diagonal of the capacitance matrix: ground and every coupling at the node
    set cap [lrepeat [llength $names] 0.0]
    dict for {i value} $grounded {
        lset cap $i [expr {[lindex $cap $i] + $value}]
    }
    set couplings {}
    dict for {pair value} $pairs {
        lassign $pair i j
        lset cap $i [expr {[lindex $cap $i] + $value}]
        lset cap $j [expr {[lindex $cap $j] + $value}]
        lappend couplings [list $i $j $value]
    }
    set result [dict create net $net nets $members names $names index $index member $member \
        cap $cap couplings $couplings resistors $resistors pins [dict get $nets $net pins] \
        drivers $drivers held $held]
    if {![llength $drivers]} {
        jadel::fail "rcnet: net $net has no driver pin"
    }
    jadel::rcnet::check_connected $result
    return $result
}

proc jadel::rcnet::neighbours {network} {
    set adjacent [lrepeat [llength [dict get $network names]] {}]
    foreach resistor [dict get $network resistors] {
        lassign $resistor i j value
        lset adjacent $i [concat [lindex $adjacent $i] [list $j $value]]
        lset adjacent $j [concat [lindex $adjacent $j] [list $i $value]]
    }
    return $adjacent
}

# Resistive groups of nodes, each listed from its first node in breadth-first order.
proc jadel::rcnet::components {network} {
    set adjacent [neighbours $network]
    set size [llength [dict get $network names]]
    set group [lrepeat $size -1]
    set result {}
    for {set start 0} {$start < $size} {incr start} {
        if {[lindex $group $start] >= 0} {
            continue
        }
        set order [list $start]
        lset group $start [llength $result]
        for {set position 0} {$position < [llength $order]} {incr position} {
            foreach {j value} [lindex $adjacent [lindex $order $position]] {
                if {[lindex $group $j] < 0} {
                    lset group $j [llength $result]
                    lappend order $j
                }
            }
        }
        lappend result $order
    }
    return $result
}

# Each net must be one resistive group, and every coupled net needs a driver to hold it.
proc jadel::rcnet::check_connected {network} {
    set names [dict get $network names]
    set member [dict get $network member]
    if {![llength $names]} {
        jadel::fail "rcnet: net [dict get $network net] has no node"
    }
    foreach order [components $network] {
        set nets [lsort -unique [lmap i $order {lindex $member $i}]]
        if {[llength $nets] > 1} {
            jadel::fail "rcnet: nets [join $nets { and }] are joined by a resistor"
        }
    }
    foreach net [dict get $network nets] {
        set groups {}
        foreach order [components $network] {
            if {[lindex $member [lindex $order 0]] eq $net} {
                lappend groups $order
            }
        }
        if {[llength $groups] > 1} {
            set first [lindex $names [lindex $groups 0 0]]
            set loose [lmap i [concat {*}[lrange $groups 1 end]] {lindex $names $i}]
            jadel::fail "rcnet: net $net is split; [join [lrange $loose 0 4] {, }] not joined by resistors to $first"
        }
        if {$net ne [dict get $network net]} {
            set roots [lmap node [dict get $network held] {
                if {[lindex $member [dict get $network index $node]] ne $net} continue
                set node
            }]
            if {![llength $roots]} {
                jadel::fail "rcnet: net $net is coupled to [dict get $network net] and has no driver to hold it"
            }
        }
    }
}

# Path tracing serves when every resistive group is a tree with one held node.
proc jadel::rcnet::is_tree {network {driver ""}} {
    set size [llength [dict get $network names]]
    set groups [components $network]
    if {[llength [dict get $network resistors]] != $size - [llength $groups]} {
        return 0
    }
    set roots [dict get $network held]
    if {$driver ne ""} {
        lappend roots $driver
    }
    foreach order $groups {
        set count 0
        foreach node $roots {
            if {[dict get $network index $node] in $order} {
                incr count
            }
        }
        if {$driver ne "" && $count != 1} {
            return 0
        }
    }
    return 1
}

proc jadel::rcnet::node_index {network node} {
    if {![dict exists $network index $node]} {
        jadel::fail "rcnet: $node is not a node of net [dict get $network net]"
    }
    return [dict get $network index $node]
}

# Current drawn through the capacitors by node voltages, C times v.
proc jadel::rcnet::charge {network values} {
    set cap [dict get $network cap]
    set result {}
    foreach c $cap v $values {
        lappend result [expr {$c * $v}]
    }
    foreach coupling [dict get $network couplings] {
        lassign $coupling i j value
        lset result $i [expr {[lindex $result $i] - $value * [lindex $values $j]}]
        lset result $j [expr {[lindex $result $j] - $value * [lindex $values $i]}]
    }
    return $result
}

proc jadel::rcnet::first_column {network} {
    set net [dict get $network net]
    return [lmap owner [dict get $network member] {expr {$owner eq $net ? 1.0 : 0.0}}]
}

# Moments

# Transfer moments from a unit step at the driver, m0 = 1 on the driven net and 0
# on the nets held by their drivers; m1 is minus the Elmore delay.
proc jadel::rcnet::moments {network driver count {method auto}} {
    jadel::rcnet::node_index $network $driver
    if {$driver ni [dict get $network drivers]} {
        jadel::fail "rcnet: $driver does not drive net [dict get $network net]"
    }
    if {$method eq "auto"} {
        set method [expr {[jadel::rcnet::is_tree $network $driver] ? "tree" : "lu"}]
    }
    switch -- $method {
        tree {set columns [jadel::rcnet::moments_tree $network $driver $count]}
        lu {set columns [jadel::rcnet::moments_lu $network $driver $count]}
        default {jadel::fail "rcnet: unknown moment method $method"}
    }
    set result [dict create]
    set names [dict get $network names]
    for {set i 0} {$i < [llength $names]} {incr i} {
        dict set result [lindex $names $i] [lmap column $columns {lindex $column $i}]
    }
    return $result
}

proc jadel::rcnet::moments_tree {network driver count} {
    if {![jadel::rcnet::is_tree $network $driver]} {
        jadel::fail "rcnet: net [dict get $network net] has a resistor loop; path tracing needs a tree"
    }
    set roots [lmap node [concat [list $driver] [dict get $network held]] {dict get $network index $node}]
    set adjacent [jadel::rcnet::neighbours $network]
    set size [llength [dict get $network names]]
    set parent [lrepeat $size -1]
    set toParent [lrepeat $size 0.0]
    set order {}
    foreach root $roots {
        lset parent $root $root
        set start [llength $order]
        lappend order $root
        for {set position $start} {$position < [llength $order]} {incr position} {
            set i [lindex $order $position]
            foreach {j value} [lindex $adjacent $i] {
                if {[lindex $parent $j] < 0} {
                    lset parent $j $i
                    lset toParent $j $value
                    lappend order $j
                }
            }
        }
    }
    set columns [list [jadel::rcnet::first_column $network]]
    set reverse [lreverse $order]
    for {set k 0} {$k < $count} {incr k} {
        set downstream [jadel::rcnet::charge $network [lindex $columns end]]
        foreach i $reverse {
            if {$i ni $roots} {
                set p [lindex $parent $i]
                lset downstream $p [expr {[lindex $downstream $p] + [lindex $downstream $i]}]
            }
        }
        set next [lrepeat $size 0.0]
        foreach i $order {
            if {$i ni $roots} {
                lset next $i [expr {[lindex $next [lindex $parent $i]] - [lindex $toParent $i] * [lindex $downstream $i]}]
            }
        }
        lappend columns $next
    }
    return $columns
}

# Conductance matrix with the held nodes' rows and columns taken out, factored once by dgetrf.
proc jadel::rcnet::factor {network driver} {
    set roots [lmap node [concat [list $driver] [dict get $network held]] {jadel::rcnet::node_index $network $node}]
    set size [llength [dict get $network names]]
    set reduced [dict create]
    set position 0
    for {set i 0} {$i < $size} {incr i} {
        if {$i ni $roots} {
            dict set reduced $i $position
            incr position
        }
    }
    set order $position
    if {$order == 0} {
        return [dict create roots $roots size $size reduced $reduced lu {} pivots {}]
    }
    set matrix [lrepeat $order [lrepeat $order 0.0]]
    foreach resistor [dict get $network resistors] {
        lassign $resistor i j value
        set g [expr {1.0 / $value}]
        foreach {a b} [list $i $j $j $i] {
            if {$a in $roots} {
                continue
            }
            set row [dict get $reduced $a]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $g}]
            if {$b ni $roots} {
                set column [dict get $reduced $b]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $g}]
            }
        }
    }
    set pivots {}
    if {$order > 1} {
        set pivots [math::linearalgebra::dgetrf matrix]
    }
    return [dict create roots $roots size $size reduced $reduced lu $matrix pivots $pivots]
}

proc jadel::rcnet::solve {factors vector} {
    set lu [dict get $factors lu]
    set order [llength $lu]
    set k 0
    foreach pivot [dict get $factors pivots] {
        if {$pivot != $k} {
            set swap [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        incr k
    }
    for {set i 1} {$i < $order} {incr i} {
        set row [lindex $lu $i]
        set sum [lindex $vector $i]
        for {set j 0} {$j < $i} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $vector $j]}]
        }
        lset vector $i $sum
    }
    for {set i [expr {$order - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $lu $i]
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $order} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $vector $j]}]
        }
        set diagonal [lindex $row $i]
        if {$diagonal == 0} {
            jadel::fail "rcnet: singular conductance matrix"
        }
        lset vector $i [expr {$sum / $diagonal}]
    }
    return $vector
}

proc jadel::rcnet::moments_lu {network driver count} {
    set factors [jadel::rcnet::factor $network $driver]
    set size [dict get $factors size]
    set reduced [dict get $factors reduced]
    set columns [list [jadel::rcnet::first_column $network]]
    for {set k 0} {$k < $count} {incr k} {
        set charges [jadel::rcnet::charge $network [lindex $columns end]]
        set current [lrepeat [dict size $reduced] 0.0]
        dict for {i row} $reduced {
            lset current $row [expr {-[lindex $charges $i]}]
        }
        set solved [jadel::rcnet::solve $factors $current]
        set next [lrepeat $size 0.0]
        dict for {i row} $reduced {
            lset next $i [lindex $solved $row]
        }
        lappend columns $next
    }
    return $columns
}

# Driving-point admittance moments y1, y2, ... at the driver: the charge drawn
# from it, which is the driven net's own. y1 is its capacitance, coupling included.
proc jadel::rcnet::admittance {network moments count} {
    set names [dict get $network names]
    set member [dict get $network member]
    set net [dict get $network net]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set column [lmap name $names {lindex [dict get $moments $name] $k}]
        set charges [jadel::rcnet::charge $network $column]
        set sum 0.0
        foreach charge $charges owner $member {
            if {$owner eq $net} {
                set sum [expr {$sum + $charge}]
            }
        }
        lappend result $sum
    }
    return $result
}

# Resistance from the driver to each node of the driven net with the driver
# grounded; on a tree it is the path resistance.
proc jadel::rcnet::path_resistance {network driver} {
    set names [dict get $network names]
    set member [dict get $network member]
    set net [dict get $network net]
    set own [dict create net $net names {} index {} member {} cap {} couplings {} resistors {} held {}]
    set local [dict create]
    for {set i 0} {$i < [llength $names]} {incr i} {
        if {[lindex $member $i] eq $net} {
            dict set local $i [llength [dict get $own names]]
            dict lappend own names [lindex $names $i]
            dict set own index [lindex $names $i] [dict get $local $i]
            dict lappend own member $net
            dict lappend own cap 0.0
        }
    }
    foreach resistor [dict get $network resistors] {
        lassign $resistor i j value
        if {[dict exists $local $i]} {
            dict lappend own resistors [list [dict get $local $i] [dict get $local $j] $value]
        }
    }
    set result [dict create]
    set size [llength [dict get $own names]]
    set root [dict get $own index $driver]
    if {[jadel::rcnet::is_tree $own $driver]} {
        foreach name [dict get $own names] {
            set i [dict get $own index $name]
            dict set own cap [lreplace [lrepeat $size 0.0] $i $i 1.0]
            set column [lindex [jadel::rcnet::moments_tree $own $driver 1] 1]
            dict set result $name [expr {$i == $root ? 0.0 : -[lindex $column $i]}]
        }
        return $result
    }
    set factors [jadel::rcnet::factor $own $driver]
    set reduced [dict get $factors reduced]
    foreach name [dict get $own names] {
        set i [dict get $own index $name]
        if {$i == $root} {
            dict set result $name 0.0
            continue
        }
        set row [dict get $reduced $i]
        set vector [lreplace [lrepeat [dict size $reduced] 0.0] $row $row 1.0]
        dict set result $name [lindex [jadel::rcnet::solve $factors $vector] $row]
    }
    return $result
}

# Capacitance of the driven net, its coupling counted as grounded.
proc jadel::rcnet::total_capacitance {network} {
    set net [dict get $network net]
    set sum 0.0
    foreach value [dict get $network cap] owner [dict get $network member] {
        if {$owner eq $net} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}
