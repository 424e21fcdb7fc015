# ============================================================================
# figures.test -- datasheet figure tables from values.csv
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval figures {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable limits tests/cases/figures_limits.toml
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc figures::path {name} {
    variable root
    return [file join $root $name]
}

# Runs the generator and returns its exit code, standard output and
# standard error.
proc figures::generate {args} {
    set out [file tempfile out_path]
    set err [file tempfile err_path]
    close $out
    close $err
    set code 0
    if {[catch {exec [info nameofexecutable] [path doc/figures.tcl] {*}$args \
            >$out_path 2>$err_path} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $message
        }
    }
    set result [list $code [read_file $out_path] [read_file $err_path]]
    file delete $out_path $err_path
    return $result
}

proc figures::read_file {name} {
    set channel [open $name r]
    set text [read $channel]
    close $channel
    return $text
}

proc figures::table {values args} {
    lassign [generate -run "test run" -limits [path $figures::limits] [path $values] {*}$args] \
        code out err
    if {$code != 0} {
        return -code error "exit $code: $err"
    }
    return $out
}

# Cells of the numbered simple table, split at the columns of its rules.
proc figures::cells {text number} {
    set rules 0
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^=+( +=+)*$} $line]} {
            incr rules
            if {$rules == 3 * ($number - 1) + 1} {
                set spans [regexp -all -inline -indices {=+} $line]
            }
            continue
        }
        if {$rules == 3 * ($number - 1) + 2} {
            set cells {}
            foreach span $spans {
                lassign $span first last
                if {$span eq [lindex $spans end]} {
                    set last end
                }
                lappend cells [string trim [string range $line $first $last]]
            }
            lappend body $cells
        }
    }
    if {![info exists spans]} {
        return -code error "there is no table $number"
    }
    return $body
}

proc figures::status {text row} {
    foreach cells [cells $text 1] {
        if {[lindex $cells 0] eq $row} {
            return [lindex $cells end]
        }
    }
    return -code error "no line for row $row"
}

proc figures::statuses {values rows} {
    set text [table $values]
    lmap row $rows {status $text $row}
}

# ----------------------------------------------------------------------------
# Status at the limits
# ----------------------------------------------------------------------------

test figures-1.1 {a max row just over its limit is missed, a min row just over is met} -body {
    figures::statuses tests/cases/figures_just_over.csv {delay swing yield}
} -result {missed met met}

test figures-1.2 {a max row just under its limit is met, a min row just under is missed} -body {
    figures::statuses tests/cases/figures_just_under.csv {delay swing yield}
} -result {met missed missed}

test figures-1.3 {a figure exactly at its limit is met} -body {
    figures::statuses tests/cases/figures_at_limit.csv {delay swing yield}
} -result {met met met}

test figures-1.4 {the worst value at the first corner sets the status} -body {
    figures::statuses tests/cases/figures_worst_first.csv {delay swing}
} -result {missed missed}

test figures-1.5 {the worst value at the last corner sets the status} -body {
    figures::statuses tests/cases/figures_worst_last.csv {delay swing}
} -result {missed missed}

test figures-1.6 {rows without a limit, stretch rows and rows without values} -body {
    figures::statuses tests/cases/figures_just_over.csv {area leakage slew}
} -result {{met (stretch)} {not measured (stretch)} {measured (stretch)}}

# ----------------------------------------------------------------------------
# Figures table
# ----------------------------------------------------------------------------

test figures-2.1 {one line per row in the order of the limits file, corners as columns} -body {
    figures::cells [figures::table tests/cases/figures_just_over.csv] 1
} -result {{delay {at most 100} ns 50.00 100.0 50.00 {} missed}\
    {swing {at least 95} % 100.0 95.00 100.0 {} met}\
    {yield {at least 0.95} {} {} 0.975 {} {} met}\
    {area {at most 20000} um2 {} {} {} 2600 {met (stretch)}}\
    {leakage {at most 50} nA {} {} {} {} {not measured (stretch)}}\
    {slew {no limit} ns 16.40 {} {} {} {measured (stretch)}}}

test figures-2.2 {the header names the corners by process and temperature} -body {
    set text [figures::table tests/cases/figures_just_over.csv]
    regexp -line {^row .*$} $text header
    regexp -all -inline {\S+(?: -?\d+)?} $header
} -result {row limit unit {tt 27} {ss -20} {ff 85} layout status}

test figures-2.3 {the first line is a comment that names the run} -body {
    lindex [split [figures::table tests/cases/figures_just_over.csv] \n] 0
} -result {.. Generated by doc/figures.tcl from the values of the test run. Do not edit by hand.}

# ----------------------------------------------------------------------------
# Moved figures
# ----------------------------------------------------------------------------

test figures-3.1 {changes of 1.01 % are listed and 0.99 % are not, with both signs} -body {
    set text [figures::table tests/cases/figures_moved_after.csv \
        -against [figures::path tests/cases/figures_moved_before.csv] -against-run "run before"]
    lrange [figures::cells $text 2] 0 1
} -result {{delay {tt 27} ns 100.0 101.0 +1.01} {delay {ss -20} ns 100.0 98.99 -1.01}}

test figures-3.2 {a figure of one run only is listed} -body {
    set text [figures::table tests/cases/figures_moved_after.csv \
        -against [figures::path tests/cases/figures_moved_before.csv] -against-run "run before"]
    lrange [figures::cells $text 2] 2 end
} -result {{slew {ss -20} ns 10.00 {} {other run only}} {slew {ff 85} ns {} 12.00 {this run only}}}

test figures-3.3 {the figures compared and moved are counted} -body {
    set text [figures::table tests/cases/figures_moved_after.csv \
        -against [figures::path tests/cases/figures_moved_before.csv] -against-run "run before"]
    lindex [split [string trim $text] \n] end
} -result {7 figures were found in both runs and 2 moved by more than 1 %, and 2 figures were found in one run only.}

test figures-3.4 {a run compared with itself has no moved table} -body {
    set text [figures::table tests/cases/figures_moved_before.csv \
        -against [figures::path tests/cases/figures_moved_before.csv] -against-run "same run"]
    list [catch {figures::cells $text 2}] [lindex [split [string trim $text] \n] end]
} -result {1 {8 figures were found in both runs and 0 moved by more than 1 %.}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
# Each error exits 1, names the file and the line, and prints nothing on
# standard output.

proc figures::failure {values args} {
    lassign [generate -run "test run" -limits [path $figures::limits] [path $values] {*}$args] \
        code out err
    list $code [string length $out] [string map [list $figures::root/ ""] [string trim $err]]
}

test figures-4.1 {a missing values file is an error} -body {
    figures::failure tests/cases/figures_none.csv
} -result {1 0 {tests/cases/figures_none.csv: cannot be read, no such file or directory}}

test figures-4.2 {a line with a field too few is an error} -body {
    figures::failure tests/cases/figures_bad_fields.csv
} -result {1 0 {tests/cases/figures_bad_fields.csv:3: has 4 fields, the header has 5}}

test figures-4.3 {a value that is not a number is an error} -body {
    figures::failure tests/cases/figures_bad_number.csv
} -result {1 0 {tests/cases/figures_bad_number.csv:4: value '9.86.2' of row delay is not a number}}

test figures-4.4 {a row that is not in the limits file is an error} -body {
    figures::failure tests/cases/figures_unknown_row.csv
} -result {1 0 {tests/cases/figures_unknown_row.csv:3: row 'gain' is not in tests/cases/figures_limits.toml}}

test figures-4.5 {two values of one row at one corner are an error} -body {
    figures::failure tests/cases/figures_twice.csv
} -result {1 0 {tests/cases/figures_twice.csv:4: row delay has a second value at tt_27, the first is on line 2}}

test figures-4.6 {a missing column is an error} -body {
    figures::failure tests/cases/figures_no_unit.csv
} -result {1 0 {tests/cases/figures_no_unit.csv:1: has no column 'unit'}}

test figures-4.7 {an error in the other run's file is an error} -body {
    figures::failure tests/cases/figures_moved_after.csv \
        -against [figures::path tests/cases/figures_twice.csv] -against-run "run before"
} -result {1 0 {tests/cases/figures_twice.csv:4: row delay has a second value at tt_27, the first is on line 2}}

test figures-4.8 {a limits line that cannot be read is an error} -body {
    lassign [figures::generate -run "test run" \
        -limits [figures::path tests/cases/figures_bad_limits.toml] \
        [figures::path tests/cases/figures_just_over.csv]] code out err
    list $code [string length $out] [string map [list $figures::root/ ""] [string trim $err]]
} -result {1 0 {tests/cases/figures_bad_limits.toml:15: an array or inline table must close on the line it opens}}

# ----------------------------------------------------------------------------
# Sign-off run and datasheet
# ----------------------------------------------------------------------------

test figures-5.1 {the first cell's run misses the yield row and meets the delay row} -body {
    lassign [figures::generate -run "first cell" \
        -limits [figures::path signoff/driver.limits.toml] \
        [figures::path tests/fixtures/values_first_cell.csv]] code text err
    list $code [figures::status $text yield] [figures::status $text delay]
} -result {0 missed met}

test figures-5.2 {the committed doc/tables/figures.rst has a line for every row} -body {
    set text  [figures::read_file [figures::path doc/tables/figures.rst]]
    set first [lmap line [split $text \n] {lindex [split $line] 0}]
    set table ""
    set names {}
    foreach line [split [figures::read_file [figures::path signoff/driver.limits.toml]] \n] {
        regexp {^\s*\[\[(\w+)\]\]} $line -> table
        if {$table eq "spec" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    list [expr {[llength $names] > 0}] [lmap name $names {
        if {$name in $first} continue
        set name
    }]
} -result {1 {}}

cleanupTests
