# ============================================================================
# ngspice.tcl -- ngspice runs in their own folders
# ============================================================================

namespace eval zarin::ngspice {
    # the same settings as the sign-off runs, one thread a run
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable running 0
    variable failures {}
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc zarin::ngspice::read_file {path} {
    if {[catch {open $path r} channel]} {
        zarin::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# A file is written beside its final name and renamed, so a failed run never
# leaves a partial file under that name.
proc zarin::ngspice::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

proc zarin::ngspice::prepare {folder deck} {
    variable spiceinit
    file delete -force $folder
    file mkdir $folder
    set lines [lmap line [split [string trim $spiceinit] \n] {string trim $line}]
    write_file [file join $folder .spiceinit] [join $lines \n]\n
    write_file [file join $folder run.spice] $deck
    return $folder
}

proc zarin::ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# A folder that holds a file named command runs that shell script in place
# of ngspice, such as a sizing of its own.
proc zarin::ngspice::prepare_command {folder words} {
    file delete -force $folder
    file mkdir $folder
    set quoted [lmap word $words {string cat ' [string map {' '\\''} $word] '}]
    write_file [file join $folder command] "exec [join $quoted { }]\n"
    return $folder
}

# ----------------------------------------------------------------------------
# Run many
# ----------------------------------------------------------------------------
# Each folder runs ngspice -b run.spice into run.log, at most jobs at once.
# Progress goes to stdout under the label. Every run is waited for, and then
# the failed ones are reported together, or returned as a dict of folder and
# message where they are tolerated.

proc zarin::ngspice::run_all {folders {jobs 1} {label ngspice} {tolerate 0}} {
    variable running
    variable failures

    if {![string is integer -strict $jobs] || $jobs < 1} {
        zarin::fail "-j '$jobs' must be a whole number of at least 1"
    }
    set failures {}
    set running 0
    set total [llength $folders]
    set done 0
    set queue $folders
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $folder
        }
        vwait ::zarin::ngspice::running
        incr done
        puts "$label: $done of $total runs done"
        flush stdout
    }
    if {$tolerate} {
        return $failures
    }
    if {[llength $failures]} {
        set lines {}
        foreach {folder message} $failures {
            lappend lines "$folder: $message"
        }
        zarin::fail "[llength [dict keys $failures]] of $total ngspice runs failed\n[join $lines \n]"
    }
}

proc zarin::ngspice::start {folder} {
    variable running
    if {[file exists [file join $folder command]]} {
        set command [list sh -c {cd "$1" && exec sh ./command > run.log 2>&1} sh $folder]
    } else {
        set command [list sh -c {cd "$1" && exec ngspice -b run.spice > run.log 2>&1} sh $folder]
    }
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::zarin::ngspice::finish $channel $folder]
    incr running
}

proc zarin::ngspice::finish {channel folder} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set log [file join $folder run.log]
        set tail ""
        if {[file readable $log]} {
            set tail [string range [read_file $log] end-600 end]
        }
        dict set failures $folder "ngspice failed ($message) $tail"
    }
    incr running -1
}

# ----------------------------------------------------------------------------
# Figures from a log
# ----------------------------------------------------------------------------
# Every "name = value" line is collected. An ngspice error or warning is an
# error here, because ngspice reads an index past the end of a vector as its
# last element and only warns.

proc zarin::ngspice::figures {log wanted {where log}} {
    variable number
    set problems {}
    set printed {}
    foreach line [split $log \n] {
        if {[regexp {\mError\M|\mfailed\M|^\s*Warning\M} $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    if {[llength $problems]} {
        zarin::fail "ngspice reported in $where: [join [lrange $problems 0 4] {; }]"
    }
    set values {}
    foreach name $wanted {
        if {![dict exists $printed $name]} {
            zarin::fail "figure $name is missing from $where"
        }
        set value [dict get $printed $name]
        if {![regexp $number $value]} {
            zarin::fail "figure $name is not a number in $where: $value"
        }
        dict set values $name $value
    }
    return $values
}
