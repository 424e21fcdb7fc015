# ============================================================================
# harness.tcl -- run a bench on a cell netlist with ngspice
# ============================================================================

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zarin

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output {}

    # Run folders are numbered across every test file that sources this one,
    # under a folder of this process, so suites run side by side never share one.
    variable runs
    if {![info exists runs]} {
        set runs 0
    }
    variable runs_folder build/tests/run[pid]

    # same settings as the signoff runs, kept in the tool's ngspice module
    variable spiceinit $::zarin::ngspice::spiceinit
}

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

proc harness::path {name} {
    variable root
    return [file normalize [file join $root $name]]
}

proc harness::read {name} {
    set channel [open $name r]
    set text [::read $channel]
    close $channel
    return $text
}

proc harness::write {name text} {
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Stand-in values
# ----------------------------------------------------------------------------
# Series resistance that gives an RC stand-in of 10 pF a delay in seconds at
# 160 kHz. OUT settles only to VDD / (1 + exp(-T / tau)) within the half
# period T, so VDD/2 is crossed at tau ln(2 / (1 + exp(-T / tau))), which is
# solved for tau by iteration.

proc harness::rc_resistance {delay} {
    set half_period [expr {0.5 / 160e3}]
    set tau [expr {$delay / log(2)}]
    for {set step 0} {$step < 20} {incr step} {
        set tau [expr {$delay / log(2 / (1 + exp(-$half_period / $tau)))}]
    }
    expr {$tau / 10e-12}
}

# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
# A bench may .include a fragment beside it, as signoff reads it in. The run
# folder is elsewhere, so a relative name is made absolute here.

proc harness::resolve_includes {text folder} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$} $line -> name]
                && [file pathtype $name] eq "relative"} {
            set name [file join $folder $name]
            if {![file readable $name]} {
                error "cannot read $name, included by the bench"
            }
            set line ".include $name"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# One bench run
# ----------------------------------------------------------------------------
# -params holds further deck parameters as a dict, such as the limits of the
# yield row.

proc harness::run {cell args} {
    variable spiceinit $::zarin::ngspice::spiceinit
    variable runs
    variable output
    variable runs_folder
    global env

    set options [dict merge {
        -bench   benches/tran.spice
        -corner  tt
        -temp    27
        -vdd     0.4
        -cload   10p
        -fclk    160k
        -params  {}
        -figures {}
    } $args]
    dict with options {}
    set output {}

    set cell  [path $cell]
    set bench [path ${-bench}]
    foreach name [list $cell $bench] {
        if {![file readable $name]} {
            error "cannot read $name"
        }
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }

    # fresh run folder
    set folder [path [format %s/%02d_%s $runs_folder [incr runs] [file rootname [file tail $cell]]]]
    file delete -force $folder
    file mkdir $folder

    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set body [join [lrange [split [read $bench] \n] 1 end] \n]
    set body [resolve_includes $body [file dirname $bench]]
    set extra {}
    dict for {name value} ${-params} {
        lappend extra "$name=$value"
    }
    set deck [join [list \
        "* [file tail $bench] on [file tail $cell]" \
        ".lib $models ${-corner}" \
        ".temp ${-temp}" \
        ".option seed=1" \
        ".param vdd=${-vdd} cload=${-cload} fclk=${-fclk} [join $extra]" \
        ".include $cell" \
        $body] \n]
    write [file join $folder .spiceinit] [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]\n
    write [file join $folder run.spice] $deck

    # ngspice finds .spiceinit in its working folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.spice >& run.log} message]
    cd $here
    set log [read [file join $folder run.log]]
    set output $log
    if {$status} {
        error "ngspice failed in $folder: $message\n[string range $log end-2000 end]"
    }

    # figures by the tool's own reader
    return [zarin::ngspice::figures $log ${-figures} [file join $folder run.log]]
}
