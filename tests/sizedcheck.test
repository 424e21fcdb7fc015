# ============================================================================
# sizedcheck.test -- judge of the sized schematic and its netlist command
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval sizedtest {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests sized[pid]]
    variable cases   [file join $root tests cases]
    variable limits  [file join $root tests cases sized_limits.toml]
}
lappend auto_path [file join $sizedtest::root lib]
package require zarin

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc sizedtest::case {name} {
    variable cases
    return [file join $cases $name]
}

# the message of a ZARIN error without the root, or ok
proc sizedtest::refusal {script} {
    variable root
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "ZARIN"} {
            return "not a ZARIN error: $message"
        }
        return [string map [list $root/ ""] $message]
    }
    return ok
}

# row, corner, figure and verdict of each binding row of a values case
proc sizedtest::judged {values} {
    variable limits
    lmap row [zarin::sized::judge_file [case $values] $limits] {
        list [dict get $row name] [dict get $row corner] [dict get $row text] [dict get $row met]
    }
}

# bin/zarin with its exit code and output, the root taken out
proc sizedtest::zarin {args} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
    }
    return [list $code [string map [list $root/ ""] $output]]
}

proc sizedtest::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# exit code, the last line of the verdict, and whether the table was written
proc sizedtest::check {values pending} {
    variable limits
    variable scratch
    file mkdir $scratch
    set table [file join $scratch table.txt]
    file delete $table
    lassign [zarin sized-check -values [case $values] -limits $limits -pending [case $pending] \
        -o $table] code output
    set verdict [lindex [regexp -all -line -inline {^(?:zarin )?sized-check: .*$} $output] end]
    return [list $code $verdict [file exists $table]]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test sized-1.1 {figures exactly at their limits are met, the stretch row is left out} -body {
    sizedtest::judged sized_at_limit.csv
} -result {{delay ss_m20 100 1} {swing ss_m20 95 1} {yield ss_m20 0.95 1}}

test sized-1.2 {figures just past a max and a min limit are missed} -body {
    sizedtest::judged sized_past.csv
} -result {{delay ss_m20 100.001 0} {swing ss_m20 94.999 0} {yield ss_m20 0.949 0}}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

test sized-2.1 {the greatest delay and the least swing at the first corner} -body {
    lrange [sizedtest::judged sized_worst_first.csv] 0 1
} -result {{delay tt_27 90.0 1} {swing tt_27 96.0 1}}

test sized-2.2 {the greatest delay and the least swing at the last corner} -body {
    lrange [sizedtest::judged sized_worst_last.csv] 0 1
} -result {{delay ff_85 90.0 1} {swing ff_85 96.0 1}}

# ----------------------------------------------------------------------------
# Yield row
# ----------------------------------------------------------------------------

test sized-3.1 {the yield is the mean of the row's own 40 samples} -body {
    set row [lindex [zarin::sized::judge_file [sizedtest::case sized_worst_first.csv] $sizedtest::limits] 2]
    list [dict get $row corner] [dict get $row text] [dict get $row statistic] [dict get $row limit]
} -result {ss_m20 1.0 {mean of 40 samples} {>= 0.95}}

test sized-3.2 {a mean over another number of samples fails} -body {
    sizedtest::refusal {sizedtest::judged sized_twenty_samples.csv}
} -result {tests/cases/sized_twenty_samples.csv:8: row yield is the mean of 20 samples, the row sets 40}

test sized-3.3 {a figure run at another supply than the row's fails} -body {
    sizedtest::refusal {sizedtest::judged sized_wrong_vdd.csv}
} -result {tests/cases/sized_wrong_vdd.csv:8: row yield was run at vdd=0.4, the row sets vdd = 0.3}

test sized-3.4 {a figure of the layout fails} -body {
    sizedtest::refusal {sizedtest::judged sized_layout.csv}
} -result {tests/cases/sized_layout.csv:3: row delay was run on the layout netlist, not the schematic}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test sized-4.1 {a missing values file fails} -body {
    sizedtest::refusal {sizedtest::judged sized_none.csv}
} -result {tests/cases/sized_none.csv: cannot be read, no such file or directory}

test sized-4.2 {a corner without a figure fails} -body {
    sizedtest::refusal {sizedtest::judged sized_no_corner.csv}
} -result {tests/cases/sized_no_corner.csv has no figure of row swing at ff_85}

test sized-4.3 {a row without a figure fails} -body {
    sizedtest::refusal {sizedtest::judged sized_no_row.csv}
} -result {tests/cases/sized_no_row.csv has no figure of row yield}

test sized-4.4 {a garbled number fails with its line} -body {
    sizedtest::refusal {sizedtest::judged sized_garbled.csv}
} -result {tests/cases/sized_garbled.csv:3: value '9.86.2' of row delay is not a number}

test sized-4.5 {a missing values file fails the command and writes no table} -body {
    sizedtest::check sized_none.csv sized_pending_unlisted
} -result {1 {zarin sized-check: tests/cases/sized_none.csv: cannot be read, no such file or directory} 0}

# ----------------------------------------------------------------------------
# Pending row
# ----------------------------------------------------------------------------

test sized-5.1 {an unlisted miss fails, names every missed row and writes the table} -body {
    sizedtest::check sized_past.csv sized_pending_unlisted
} -result {1 {zarin sized-check: unlisted miss zarin:sized-rows: delay 100.001 ns at ss_m20, limit <= 100 ns;\
    swing 94.999 % at ss_m20, limit >= 95 %; yield 0.949 at ss_m20, limit >= 0.95} 1}

test sized-5.2 {a listed miss passes} -body {
    sizedtest::check sized_past.csv sized_pending_listed
} -result {0 {sized-check: 0 of 3 binding rows met, 3 missed and listed as zarin:sized-rows} 1}

test sized-5.3 {every row met without the pending row passes} -body {
    sizedtest::check sized_at_limit.csv sized_pending_unlisted
} -result {0 {sized-check: 3 of 3 binding rows met, 0 missed} 1}

test sized-5.4 {every row met with the pending row still listed fails} -body {
    sizedtest::check sized_at_limit.csv sized_pending_listed
} -result {1 {zarin sized-check: zarin:sized-rows is listed but every binding row is met, remove its row} 1}

test sized-5.5 {the table has a line for each binding row with its worst corner} -body {
    sizedtest::check sized_past.csv sized_pending_listed
    set text [sizedtest::read [file join $sizedtest::scratch table.txt]]
    lmap line [lrange [split [string trim $text] \n] 3 end] {regsub -all {\s+} $line " "}
} -result {{row corner figure limit result}\
    {delay ss_m20 100.001 ns <= 100 ns missed}\
    {swing ss_m20 94.999 % >= 95 % missed}\
    {yield ss_m20 0.949 >= 0.95 missed, mean of 40 samples}}

# ----------------------------------------------------------------------------
# Netlist command
# ----------------------------------------------------------------------------

proc sizedtest::netlist {params} {
    variable scratch
    file mkdir $scratch
    set out [file join $scratch sized.spice]
    file delete $out
    lassign [zarin netlist driver -params $params -o $out] code output
    return [list $code [lindex [split $output \n] 0] [file exists $out]]
}

test sized-6.1 {a params file is written as the driver's subcircuit} -body {
    lassign [sizedtest::netlist [file join $sizedtest::root design zd_driver.params]] code output made
    set text [sizedtest::read [file join $sizedtest::scratch sized.spice]]
    list $code $made [regexp -line -inline {^\.subckt.*$} $text] [regexp -line -inline {^\.ends.*$} $text] \
        [regexp -all -line {^X} $text]
} -result {0 1 {{.subckt zd_driver IN OUT VDD VSS}} {{.ends zd_driver}} 14}

test sized-6.2 {a garbled params file is refused and nothing is written} -body {
    sizedtest::netlist [sizedtest::case sized_garbled.params]
} -result {1 {zarin netlist: tests/cases/sized_garbled.params:10: device line 'MTN      w 1.1.5     l 0.35   nf 1' cannot be used} 0}

test sized-6.3 {a device of no fingers is refused and nothing is written} -body {
    sizedtest::netlist [sizedtest::case sized_no_fingers.params]
} -result {1 {zarin netlist: tests/cases/sized_no_fingers.params gives MN W 4.65, L 0.35 and nf 0, which no device can have} 0}

test sized-6.4 {a missing params file is refused} -body {
    sizedtest::netlist [sizedtest::case sized_none.params]
} -result {1 {zarin netlist: cannot read tests/cases/sized_none.params} 0}

file delete -force $sizedtest::scratch
cleanupTests
