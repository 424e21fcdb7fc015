# ============================================================================
# drive.test -- input drive bench against stand-ins and the tran bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here checks.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval drive {
    variable bench   benches/drive.spice
    variable limits  {delay_limit 1e-7 swing_limit 0.95}
    variable figures {r_max_kohm r_zero_fails r_top_passes q_edge_pc}
    variable edges   {tin_rise_ns tin_fall_ns tin_max_ns}
    variable cell    tests/cases/zd_driver_drive.spice

    # stand-in that turns at VDD/2 behind 1 pF, OUT free of the pull-up
    variable plain   {turn_level 0.5 cin_low 1e-12 cin_high 1e-12 rtop 1e12}

    # OUT follows the turn of the stand-in through 1 kohm into 10 pF
    variable out_delay_ns [expr {1e3 * 10e-12 * log(2) * 1e9}]
}

proc drive::run {cell args} {
    variable bench
    variable figures
    variable limits
    set options [dict merge [list -params $limits] $args]
    dict set options -params [dict merge $limits [dict get $options -params]]
    harness::run $cell -bench $bench -figures $figures {*}$options
}

proc drive::stand_in {args} {
    variable cell
    variable plain
    run $cell -params [dict merge $plain $args]
}

# edge figures of the last run
proc drive::edges {} {
    variable edges
    zarin::ngspice::figures $harness::output $edges
}

# ladder resistance of index i, in kohm
proc drive::kohm {index} {
    expr {10 ** ($index / 20.0)}
}

# Resistance and pass flag of every step line in the last log, in run order.
# A step line that does not parse is an error.
proc drive::outcomes {} {
    set steps {}
    foreach line [split $harness::output \n] {
        if {![string match {step *} $line]} {
            continue
        }
        if {![regexp {^step (\S+) kohm: delay (\S+) ns, swing (\S+) %, pass ([01])$} $line -> kohm delay swing pass]
                || ![string is double -strict $kohm] || ![string is double -strict $delay]
                || ![string is double -strict $swing]} {
            error "step line not understood: $line"
        }
        lappend steps [format %.4g $kohm] $pass
    }
    if {![llength $steps]} {
        error "no step lines in the log"
    }
    return $steps
}

# pass flag of the step at ladder index i (-1 for R = 0), or none
proc drive::outcome {index} {
    set wanted 0
    if {$index >= 0} {
        set wanted [format %.4g [kohm $index]]
    }
    foreach {kohm pass} [outcomes] {
        if {$kohm eq $wanted} {
            return $pass
        }
    }
    return none
}

# count of failing steps in the last log
proc drive::failures {} {
    llength [lsearch -all -exact [dict values [drive::outcomes]] 0]
}

# For a stand-in that turns at 0.9 VDD, the delay is the rise of IN from its
# midpoint to 0.9 VDD, R cin_high ln 5, plus the delay of OUT. This gives the
# cin_high that puts the delay at delay_ns for the resistance of index i.
proc drive::capacitance {delay_ns index} {
    variable out_delay_ns
    expr {($delay_ns - $out_delay_ns) * 1e-9 / ([kohm $index] * 1e3 * log(5))}
}

proc drive::flags {figures} {
    list [dict get $figures r_zero_fails] [dict get $figures r_top_passes]
}

# ----------------------------------------------------------------------------
# Ends of the ladder
# ----------------------------------------------------------------------------

test drive-1.1 {an output stuck at VDD fails at R = 0 and gives no edge} -body {
    set figures [drive::stand_in rtop 1]
    set failed [catch {drive::edges} message]
    list [drive::flags $figures] [check::near $figures r_max_kohm 0 0] [drive::outcomes] \
        $failed $message [string match {*drive fails at R = 0*} $harness::output]
} -result {{1 0} ok {0 0} 1 {figure tin_rise_ns is missing from log} 1}

# At 1 Mohm 0.1 pF gives 100 ns, so IN completes both edges and the stand-in
# turns at their midpoints.
test drive-1.2 {a cell that passes at 1 Mohm gives lower bounds} -body {
    set figures [drive::stand_in cin_low 0.1e-12 cin_high 0.1e-12]
    set edge_ns [expr {1e6 * 0.1e-12 * log(9) * 1e9}]
    list [drive::flags $figures] [check::near $figures r_max_kohm 1000 1e-6] [drive::failures] \
        [drive::outcome 60] [check::near [drive::edges] tin_max_ns $edge_ns 0.03] \
        [string match {*no failing R up to 1 Mohm*lower bounds*} $harness::output]
} -result {{0 1} ok 0 1 ok 1}

# At 1 Mohm 2 pF gives 2 us, so IN swings between about 17 % and 83 % of VDD
# and never spans 10-90 % in its half period.
test drive-1.3 {an edge of IN that stays inside 10-90 % gives no edge figures} -body {
    set figures [drive::stand_in cin_low 2e-12 cin_high 2e-12]
    set failed [catch {drive::edges} message]
    list [drive::flags $figures] [check::near $figures r_max_kohm 1000 1e-6] $failed $message \
        [string match {*edge of IN stays inside 10-90 %*} $harness::output]
} -result {{0 1} ok 1 {figure tin_rise_ns is missing from log} 1}

# ----------------------------------------------------------------------------
# Delay and swing at their limits
# ----------------------------------------------------------------------------
# The delay reaches 99 ns or 101 ns at 31.6 kohm (index 30), with the
# neighbours at 28.2 kohm and 35.5 kohm. A stand-in turning at 0.9 VDD is late
# on the rising edge of IN, so the falling delay of OUT is the worse one. One
# turning at 0.1 VDD is late on the falling edge and its rise is the worse.
# A search takes at most 7 transients.

test drive-2.1 {a fall of 101 ns at 31.6 kohm gives 28.2 kohm} -body {
    set cin [drive::capacitance 101 30]
    set figures [drive::stand_in turn_level 0.9 cin_low $cin cin_high $cin]
    list [check::near $figures r_max_kohm [drive::kohm 29] 1e-4] \
        [drive::outcome 29] [drive::outcome 30] [expr {[llength [drive::outcomes]] / 2 <= 7}]
} -result {ok 1 0 1}

test drive-2.2 {a fall of 99 ns at 31.6 kohm gives 31.6 kohm} -body {
    set cin [drive::capacitance 99 30]
    set figures [drive::stand_in turn_level 0.9 cin_low $cin cin_high $cin]
    list [check::near $figures r_max_kohm [drive::kohm 30] 1e-4] \
        [drive::outcome 30] [drive::outcome 31] [expr {[llength [drive::outcomes]] / 2 <= 7}]
} -result {ok 1 0 1}

test drive-2.3 {a rise of 101 ns at 31.6 kohm gives 28.2 kohm} -body {
    set cin [drive::capacitance 101 30]
    set figures [drive::stand_in turn_level 0.1 cin_low $cin cin_high $cin]
    list [check::near $figures r_max_kohm [drive::kohm 29] 1e-4] \
        [drive::outcome 29] [drive::outcome 30]
} -result {ok 1 0}

test drive-2.4 {a rise of 99 ns at 31.6 kohm gives 31.6 kohm} -body {
    set cin [drive::capacitance 99 30]
    set figures [drive::stand_in turn_level 0.1 cin_low $cin cin_high $cin]
    list [check::near $figures r_max_kohm [drive::kohm 30] 1e-4] \
        [drive::outcome 30] [drive::outcome 31]
} -result {ok 1 0}

# rtop against the 1 kohm pull-down holds the low level of OUT at
# 1 / (1 + rtop / 1 kohm) of VDD.

test drive-2.5 {a low level 5.1 % off VSS fails at R = 0} -body {
    set figures [drive::stand_in rtop [expr {1e3 * (1 / 0.051 - 1)}]]
    list [drive::flags $figures] [drive::outcomes]
} -result {{1 0} {0 0}}

test drive-2.6 {a low level 4.9 % off VSS passes at R = 0} -body {
    set figures [drive::stand_in rtop [expr {1e3 * (1 / 0.049 - 1)}] \
        cin_low 0.1e-12 cin_high 0.1e-12]
    list [drive::flags $figures] [drive::failures] [drive::outcome -1]
} -result {{0 1} 0 1}

# ----------------------------------------------------------------------------
# Edges of IN against an RC step
# ----------------------------------------------------------------------------
# Past the 5 ns edge of the source IN follows R C(v) dv/dt = VDD - v up and
# R C(v) dv/dt = -v down. With C at cin_low below VDD/2 and cin_high above,
# the 10-90 % rise takes R (cin_low ln 1.8 + cin_high ln 5) and the fall
# R (cin_low ln 5 + cin_high ln 1.8). Equal values give R C ln 9.

proc drive::rise_ns {kohm low high} {
    expr {$kohm * 1e3 * ($low * log(1.8) + $high * log(5)) * 1e9}
}

proc drive::fall_ns {kohm low high} {
    expr {$kohm * 1e3 * ($low * log(5) + $high * log(1.8)) * 1e9}
}

test drive-3.1 {both edges of IN at 31.6 kohm are R C ln 9} -body {
    set cin [drive::capacitance 99 30]
    set figures [drive::stand_in turn_level 0.9 cin_low $cin cin_high $cin]
    set edges [drive::edges]
    set edge_ns [expr {[drive::kohm 30] * 1e3 * $cin * log(9) * 1e9}]
    list [check::near $figures r_max_kohm [drive::kohm 30] 1e-4] \
        [check::near $edges tin_rise_ns $edge_ns 0.03] \
        [check::near $edges tin_fall_ns $edge_ns 0.03] \
        [check::near $edges tin_max_ns $edge_ns 0.03]
} -result {ok ok ok ok}

test drive-3.2 {tin_max_ns takes the slower rising edge} -body {
    set high [drive::capacitance 99 30]
    set low  [expr {$high / 3}]
    set figures [drive::stand_in turn_level 0.9 cin_low $low cin_high $high]
    set edges [drive::edges]
    set kohm [drive::kohm 30]
    list [check::near $figures r_max_kohm $kohm 1e-4] \
        [check::near $edges tin_rise_ns [drive::rise_ns $kohm $low $high] 0.03] \
        [check::near $edges tin_fall_ns [drive::fall_ns $kohm $low $high] 0.03] \
        [check::near $edges tin_max_ns [drive::rise_ns $kohm $low $high] 0.03]
} -result {ok ok ok ok}

test drive-3.3 {tin_max_ns takes the slower falling edge} -body {
    set high [drive::capacitance 99 30]
    set low  [expr {3 * $high}]
    set figures [drive::stand_in turn_level 0.9 cin_low $low cin_high $high]
    set edges [drive::edges]
    set kohm [drive::kohm 30]
    list [check::near $figures r_max_kohm $kohm 1e-4] \
        [check::near $edges tin_rise_ns [drive::rise_ns $kohm $low $high] 0.03] \
        [check::near $edges tin_fall_ns [drive::fall_ns $kohm $low $high] 0.03] \
        [check::near $edges tin_max_ns [drive::fall_ns $kohm $low $high] 0.03]
} -result {ok ok ok ok}

# ----------------------------------------------------------------------------
# Charge of the nominal drive
# ----------------------------------------------------------------------------
# The 1 pF stand-in takes C VDD. On the schematic at tt 27 C the bench must
# give the charge of the tran bench's cin_pf times VDD. A delay limit of 1 ps
# fails R = 0, so that only the nominal drive is simulated.

test drive-4.1 {the nominal drive of 1 pF draws C VDD} -body {
    set figures [drive::stand_in]
    check::near $figures q_edge_pc [expr {1e-12 * 0.4 * 1e12}] 0.02
} -result ok

test drive-4.2 {q_edge_pc on the schematic at tt 27 C is the tran bench's cin_pf times VDD} -body {
    set tran [harness::run build/xschem/zd_driver.spice -corner tt -temp 27 -figures cin_pf]
    set figures [drive::run build/xschem/zd_driver.spice -corner tt -temp 27 \
        -params {delay_limit 1e-12}]
    list [drive::flags $figures] [drive::outcomes] \
        [check::near $figures q_edge_pc [expr {[dict get $tran cin_pf] * 0.4}] 0.005]
} -result {{1 0} {0 0} ok}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test drive-5.1 {a run without the limits is an error} -body {
    harness::run $drive::cell -bench $drive::bench -params $drive::plain -figures r_max_kohm
} -returnCodes error -match glob -result {ngspice failed*Undefined parameter \[delay_limit\]*}

test drive-5.2 {a cell netlist that does not exist is an error} -body {
    drive::run tests/cases/zd_driver_absent.spice
} -returnCodes error -match glob -result {cannot read *zd_driver_absent.spice}

test drive-5.3 {a cell netlist without zd_driver is an error} -body {
    drive::run tests/cases/no_driver.spice
} -returnCodes error -match glob -result {*unknown subckt*}

test drive-5.4 {a cell that does not parse is an error} -body {
    drive::run tests/cases/zd_driver_garbled.spice
} -returnCodes error -match glob -result {ngspice failed in *syntax error*}

test drive-5.5 {a stand-in without its turn level is an error} -body {
    drive::run $drive::cell -params {cin_low 1e-12 cin_high 1e-12 rtop 1e12}
} -returnCodes error -match glob -result {ngspice failed in *turn_level*}

test drive-5.6 {a step line that does not parse is an error} -body {
    set harness::output "step 28.18 kohm: delay 9.86.2 ns, swing 100 %, pass 1\n"
    drive::outcomes
} -returnCodes error -result {step line not understood: step 28.18 kohm: delay 9.86.2 ns, swing 100 %, pass 1}

cleanupTests
