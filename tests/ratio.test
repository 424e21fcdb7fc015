# ============================================================================
# ratio.test -- plain inverter reference and boost gain bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ratio {
    variable figures {fall_ns rise_ns delay_ns plain_fall_ns plain_rise_ns plain_ns gain}
}

proc ratio::run {cell args} {
    variable figures
    harness::run $cell -bench benches/ratio.spice -figures $figures {*}$args
}

# The stand-in run at tt 27 C serves several tests. A failed run is not kept,
# so each of them fails on its own.
proc ratio::rc_run {} {
    variable rc_figures
    if {![info exists rc_figures]} {
        set rc_figures [run tests/cases/zd_driver_rc.spice]
    }
    return $rc_figures
}

# instance lines of a netlist, continuations joined
proc ratio::instances {name} {
    set lines {}
    foreach line [split [harness::read [harness::path $name]] \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[regexp {^\s*[A-Za-z]} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

proc ratio::device {name instance} {
    foreach line [instances $name] {
        set words [regexp -all -inline {\S+} $line]
        if {![string equal -nocase [lindex $words 0] $instance]} {
            continue
        }
        set result [list model [lindex $words 5]]
        foreach key {w l nf} {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                error "$instance in $name has no $key"
            }
            lappend result $key [expr {double($value)}]
        }
        return $result
    }
    error "$instance not found in $name"
}

proc ratio::same {name instance reference} {
    set copy     [device $name $instance]
    set original [device build/xschem/zd_driver.spice $reference]
    if {$copy eq $original} {
        return ok
    }
    return "$instance is {$copy}, $reference is {$original}"
}

# The copy of the bench is written beside the harness runs, with plain.inc
# read in and the include of cycle.inc made absolute, because cycle.inc stays
# in benches/.
proc ratio::narrow_bench {} {
    set text [harness::read [harness::path benches/ratio.spice]]
    set plain [harness::read [harness::path benches/plain.inc]]
    if {[regsub -line {^\.include plain\.inc$} $text $plain text] != 1} {
        error "benches/ratio.spice does not include plain.inc once"
    }
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^xplain_mp\s} $line]} {
            set changed [regsub -nocase {\sW=\S+} $line { W=0.42} line]
            incr changed [regsub -nocase {\snf=\S+} $line { nf=1} line]
            if {$changed != 2} {
                error "cannot narrow xplain_mp: $line"
            }
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "benches/ratio.spice has $found xplain_mp lines"
    }
    set folder [harness::path $harness::runs_folder]
    file mkdir $folder
    set name [file join $folder ratio_narrow_mp.spice]
    harness::write $name [harness::resolve_includes [join $lines \n] [harness::path benches]]
    return $name
}

# ----------------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------------

set cload     10e-12
set vdd       0.4
set edge_ns   5.0
set period_ns 6250.0
set half_ns   3125.0

# ----------------------------------------------------------------------------
# Plain inverter against the schematic
# ----------------------------------------------------------------------------

test ratio-1.1 {plain MN and MP have the model and sizes of XMN and XMP} -body {
    list [ratio::same benches/plain.inc xplain_mn XMN] \
        [ratio::same benches/plain.inc xplain_mp XMP] \
        [ratio::same tests/cases/plain_mn_current.spice xmn XMN]
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# Plain delay against a hand calculation
# ----------------------------------------------------------------------------
# The drain current of the plain MN comes from an operating point at
# VGS = VDD, whose VDS is chosen in tests/cases/plain_mn_current.spice.

test ratio-2.1 {plain delay is CL VDD / 2 over the MN current} -body {
    set current [dict get [harness::run tests/cases/zd_driver_rc.spice \
        -bench tests/cases/plain_mn_current.spice -figures drain_a] drain_a]
    check::near [ratio::rc_run] plain_ns [expr {$cload * $vdd / 2 / $current * 1e9}] 0.3
} -result ok

# ----------------------------------------------------------------------------
# Gain against an RC step
# ----------------------------------------------------------------------------
# The stand-in delay is tau ln(2 tau (exp(Tr/tau) - 1) / Tr) - Tr/2 for the
# 5 ns ramp Tr, as in bench.test.

set tau_ns      [expr {10e3 * $cload * 1e9}]
set rc_delay_ns [expr {$tau_ns * log(2 * $tau_ns * (exp($edge_ns / $tau_ns) - 1) / $edge_ns) - $edge_ns / 2}]

test ratio-3.1 {gain is the plain delay over the delay of 10 kohm into 10 pF} -body {
    set figures [ratio::rc_run]
    list [check::near $figures delay_ns $rc_delay_ns 0.02] \
        [check::near $figures gain [expr {[dict get $figures plain_ns] / $rc_delay_ns}] 0.02]
} -result {ok ok}

# Each stand-in has one edge through 20 kohm and the other through 10 kohm.

set slow_delay_ns [expr {20e3 * $cload * log(2) * 1e9}]

test ratio-3.2 {boosted delay takes the slower falling edge} -body {
    set figures [ratio::run tests/cases/zd_driver_slow_fall.spice]
    list [check::near $figures delay_ns $slow_delay_ns 0.02] \
        [check::near $figures gain [expr {[dict get $figures plain_ns] / $slow_delay_ns}] 0.02]
} -result {ok ok}

test ratio-3.3 {boosted delay takes the slower rising edge} -body {
    set figures [ratio::run tests/cases/zd_driver_slow_rise.spice]
    list [check::near $figures delay_ns $slow_delay_ns 0.02] \
        [check::near $figures gain [expr {[dict get $figures plain_ns] / $slow_delay_ns}] 0.02]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Worse plain edge
# ----------------------------------------------------------------------------
# At the driver's sizes MN is the weaker device. A plain MP of 0.42 um by one
# finger conducts less than MN at tt 27 C, so the rise becomes the worse edge.
# At tt -20 C the same MP cannot lift OUT past VDD/2 within a period, so
# neither plain edge is found and each reads as its window.

test ratio-4.1 {plain delay takes the fall at the driver's sizes} -body {
    set figures [ratio::rc_run]
    list [check::near $figures plain_ns [dict get $figures plain_fall_ns] 1e-9] \
        [check::below $figures plain_rise_ns [dict get $figures plain_fall_ns]]
} -result {ok ok}

test ratio-4.2 {plain delay takes the rise with a narrow MP} -body {
    set figures [ratio::run tests/cases/zd_driver_rc.spice -bench [ratio::narrow_bench]]
    list [check::near $figures plain_ns [dict get $figures plain_rise_ns] 1e-9] \
        [check::below $figures plain_fall_ns [dict get $figures plain_rise_ns]]
} -result {ok ok}

test ratio-4.3 {a plain edge outside its window reads as the window} -body {
    set figures [ratio::run tests/cases/zd_driver_rc.spice -bench [ratio::narrow_bench] -temp -20]
    list [check::near $figures plain_fall_ns [expr {6 * $period_ns}] 1e-6] \
        [check::near $figures plain_rise_ns $period_ns 1e-6]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Stuck and missing driver
# ----------------------------------------------------------------------------

test ratio-5.1 {a stuck driver gives the half period and a small gain} -body {
    set figures [ratio::run tests/cases/zd_driver_stuck_high.spice]
    list [check::near $figures delay_ns $half_ns 1e-6] \
        [check::near $figures gain [expr {[dict get $figures plain_ns] / $half_ns}] 1e-4] \
        [check::below $figures gain 4]
} -result {ok ok ok}

test ratio-6.1 {a cell netlist without zd_driver is an error} -body {
    ratio::run tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

cleanupTests
