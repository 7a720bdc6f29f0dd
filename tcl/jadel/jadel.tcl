package require Tcl 8.6

namespace eval jadel {
    variable version 0.1
    variable here [file dirname [file normalize [info script]]]
    variable home [file dirname [file dirname $here]]
    variable build [file join $home build]
    if {[info exists ::env(JADEL_BUILD)] && $::env(JADEL_BUILD) ne ""} {
        set build [file normalize $::env(JADEL_BUILD)]
    }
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

# A quoted input line shows at most 80 characters, with every byte outside printable ASCII as an escape.
proc jadel::quote {text {limit 80}} {
    set result ""
    foreach character [split [string range $text 0 [expr {$limit - 1}]] ""] {
        scan $character %c code
        if {$code >= 0x20 && $code < 0x7f} {
            set piece $character
        } elseif {$code == 0x09} {
            set piece {\t}
        } elseif {$code == 0x0d} {
            set piece {\r}
        } elseif {$code == 0x0a} {
            set piece {\n}
        } elseif {$code < 0x100} {
            set piece [format {\x%02x} $code]
        } else {
            set piece [format {\u%04x} $code]
        }
        if {[string length $result] + [string length $piece] > $limit} {
            return "$result..."
        }
        append result $piece
    }
    if {[string length $text] > $limit} {
        append result ...
    }
    return $result
}

# File errors

# The reason a file operation failed, such as "permission denied", without Tcl's wording around it.
# Tcl reports a path under a regular file as "file already exists" or "not a directory", so we name that file instead.
proc jadel::file_reason {message options {folder ""}} {
    for {set parent $folder} {$parent ne [file dirname $parent]} {set parent [file dirname $parent]} {
        if {[file exists $parent]} {
            if {![file isdirectory $parent]} {
                return "$parent is a file, not a folder"
            }
            break
        }
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] >= 3} {
        return [lindex $code 2]
    }
    return [lindex [split $message \n] 0]
}

proc jadel::read_file {name} {
    if {![file readable $name]} {
        fail "cannot read $name"
    }
    if {[catch {
        set channel [open $name r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message options]} {
        fail "cannot read $name: [file_reason $message $options]"
    }
    return $text
}

proc jadel::write_file {name text} {
    if {[catch {
        file mkdir [file dirname $name]
        set channel [open $name w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
    } message options]} {
        fail "cannot write $name: [file_reason $message $options [file dirname $name]]"
    }
    return $name
}

proc jadel::make_folder {name} {
    if {[catch {file mkdir $name} message options]} {
        fail "cannot make folder $name: [file_reason $message $options $name]"
    }
    return $name
}

# jadel::delete ?-force? NAME ...
proc jadel::delete {args} {
    set force {}
    if {[lindex $args 0] eq "-force"} {
        set force -force
        set args [lrange $args 1 end]
    }
    foreach name $args {
        if {[catch {file delete {*}$force -- $name} message options]} {
            fail "cannot delete $name: [file_reason $message $options [file dirname $name]]"
        }
    }
}

proc jadel::require_tool {tool} {
    unset -nocomplain ::auto_execs($tool)
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
    return [lindex [auto_execok $tool] 0]
}

foreach part {kit table spice extract terminals logic deck three_state characterise liberty grid gate report check mapping spef rcnet reduce nets stage replay sta sdf stage_check} {
    if {[file exists [file join $jadel::here $part.tcl]]} {
        source [file join $jadel::here $part.tcl]
    }
}
unset part

package provide jadel $jadel::version
