package require Tcl 8.6

namespace eval jadel {
    variable version 0.1
    variable here [file dirname [file normalize [info script]]]
    variable home [file dirname [file dirname $here]]
    variable build [file join $home build]
    variable verbose 1
}

# Errors from jadel carry the JADEL error code so that callers can tell them from Tcl faults.
proc jadel::fail {message} {
    return -code error -errorcode JADEL "jadel: $message"
}

proc jadel::note {message} {
    variable verbose
    if {$verbose} {
        puts stderr "jadel: $message"
        flush stderr
    }
}

proc jadel::path {args} {
    variable home
    return [file join $home {*}$args]
}

proc jadel::build_path {args} {
    variable build
    return [file join $build {*}$args]
}

proc jadel::read_file {name} {
    if {![file readable $name]} {
        fail "cannot read $name"
    }
    set channel [open $name r]
    set text [read $channel]
    close $channel
    return $text
}

proc jadel::write_file {name text} {
    file mkdir [file dirname $name]
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
    return $name
}

proc jadel::require_tool {tool} {
    unset -nocomplain ::auto_execs($tool)
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
    return [lindex [auto_execok $tool] 0]
}

foreach part {kit table spice extract terminals survey logic deck three_state characterise liberty grid gate report check mapping spef rcnet reduce nets stage replay sta sdf stage_check} {
    if {[file exists [file join $jadel::here $part.tcl]]} {
        source [file join $jadel::here $part.tcl]
    }
}
unset part

package provide jadel $jadel::version
