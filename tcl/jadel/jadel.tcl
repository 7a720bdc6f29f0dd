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

# Build folder lock

proc jadel::lock_file {} {
    return [build_path jadel.lock]
}

proc jadel::process_alive {process} {
    if {[file isdirectory /proc/self]} {
        return [file isdirectory /proc/$process]
    }
    return [expr {![catch {exec kill -0 $process}]}]
}

proc jadel::lock_holder {file} {
    set text [string trim [read_file $file]]
    if {![regexp {^[1-9][0-9]*$} $text]} {
        fail "lock file $file is garbled: '$text'"
    }
    return $text
}

# Takes the build folder for this process until it exits. The lock file is made
# as a hard link to a file that already holds our process id, so that no other
# run ever reads it half written. A gone holder's lock is first renamed away,
# and only the run that moved the gone holder's file takes over; one that moved
# a newer lock puts it back.
proc jadel::lock_build {} {
    set file [lock_file]
    make_folder [file dirname $file]
    set mine $file.[pid]
    write_file $mine [pid]\n
    try {
        for {set attempt 0} {$attempt < 10} {incr attempt} {
            if {![catch {file link -hard $file $mine} message options]} {
                return [hold_build $file]
            }
            if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
                fail "cannot make lock file $file: $message"
            }
            if {[catch {lock_holder $file} holder options]} {
                if {![file exists $file]} {
                    continue
                }
                return -options $options $holder
            }
            if {$holder == [pid]} {
                return [hold_build $file]
            }
            if {[process_alive $holder]} {
                fail "build folder [file dirname $file] is in use by process $holder (lock file $file)"
            }
            set moved $file.gone.[pid]
            if {[catch {file rename $file $moved}]} {
                continue
            }
            if {[lock_holder $moved] != $holder} {
                catch {file link -hard $file $moved}
                file delete $moved
                continue
            }
            file delete $moved
            note "taking over lock file $file from process $holder, which is gone"
        }
        fail "cannot take lock file $file after $attempt attempts"
    } finally {
        file delete $mine
    }
}

proc jadel::hold_build {file} {
    variable locked
    set locked $file
    if {{enter jadel::release_build} ni [trace info execution exit]} {
        trace add execution exit enter jadel::release_build
    }
    return $file
}

proc jadel::release_build {args} {
    variable locked
    if {![info exists locked]} {
        return
    }
    if {![catch {lock_holder $locked} holder] && $holder == [pid]} {
        file delete $locked
    }
    unset locked
}

foreach part {kit table spice extract terminals survey logic deck three_state characterise liberty grid gate report check mapping spef rcnet reduce nets stage replay sta sdf stage_check paths} {
    if {[file exists [file join $jadel::here $part.tcl]]} {
        source [file join $jadel::here $part.tcl]
    }
}
unset part

package provide jadel $jadel::version
