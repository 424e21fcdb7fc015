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

# Cells of the line for a row in the numbered table.
proc figures::line {text number row} {
    foreach cells [cells $text $number] {
        if {[lindex $cells 0] eq $row} {
            return $cells
        }
    }
    return -code error "no line for row $row in table $number"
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

test figures-4.9 {a row of the first cell that is not in the limits file is an error} -body {
    figures::failure tests/cases/figures_just_over.csv \
        -first [figures::path tests/cases/figures_unknown_row.csv] -first-run "first run"
} -result {1 0 {tests/cases/figures_unknown_row.csv:3: row 'gain' is not in tests/cases/figures_limits.toml}}

test figures-4.10 {a garbled first-cell file is an error} -body {
    figures::failure tests/cases/figures_just_over.csv \
        -first [figures::path tests/cases/figures_bad_number.csv] -first-run "first run"
} -result {1 0 {tests/cases/figures_bad_number.csv:4: value '9.86.2' of row delay is not a number}}

test figures-4.11 {a missing first-cell file is an error} -body {
    figures::failure tests/cases/figures_just_over.csv \
        -first [figures::path tests/cases/figures_none.csv] -first-run "first run"
} -result {1 0 {tests/cases/figures_none.csv: cannot be read, no such file or directory}}

test figures-4.12 {-first without -first-run is an error} -body {
    figures::failure tests/cases/figures_just_over.csv \
        -first [figures::path tests/cases/figures_worst_last.csv]
} -match glob -result {1 0 {figures.tcl: -first and -first-run go together, usage: *}}

test figures-4.13 {-first-run without -first is an error} -body {
    figures::failure tests/cases/figures_just_over.csv -first-run "first run"
} -match glob -result {1 0 {figures.tcl: -first and -first-run go together, usage: *}}

# ----------------------------------------------------------------------------
# Sign-off run and datasheet
# ----------------------------------------------------------------------------

# Rows of the specification table whose status says that they have no figure.
proc figures::unmeasured {limits values} {
    variable root
    set here [pwd]
    cd $root
    try {
        lassign [generate -run "test run" -limits $limits [path $values]] code text err
    } finally {
        cd $here
    }
    if {$code != 0} {
        return -code error "exit $code: $err"
    }
    set rows {}
    foreach cells [cells $text 1] {
        if {[string match "not measured*" [lindex $cells end]]} {
            lappend rows [lindex $cells 0]
        }
    }
    return $rows
}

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

test figures-5.3 {every row of the configuration has a figure in doc/runs/rc.csv} -body {
    figures::unmeasured signoff/driver.toml doc/runs/rc.csv
} -result {}

test figures-5.4 {a row of the specification without a figure is found} -body {
    figures::unmeasured tests/cases/figures_limits.toml tests/cases/figures_just_over.csv
} -result {leakage}

test figures-5.5 {every row of the specification has a figure in doc/runs/first-cell.csv} -body {
    figures::unmeasured signoff/driver.limits.toml doc/runs/first-cell.csv
} -result {}

# The printed row input_edge came after the second-cycle cell's run.
test figures-5.6 {every row but input_edge has a figure in doc/runs/second-cycle.csv} -body {
    figures::unmeasured signoff/driver.toml doc/runs/second-cycle.csv
} -result {input_edge}

# ----------------------------------------------------------------------------
# First cell
# ----------------------------------------------------------------------------
# The rising file holds each row's figures in increasing corner order and the
# falling file in decreasing order, so one table picks from both ends.

namespace eval figures {
    variable first_limits tests/cases/figures_first_limits.toml
    variable rising       tests/cases/figures_first_rising.csv
    variable falling      tests/cases/figures_first_falling.csv
}

proc figures::first {values first args} {
    lassign [generate -run "test run" -limits [path $figures::first_limits] [path $values] \
        -first [path $first] -first-run "first run" {*}$args] code out err
    if {$code != 0} {
        return -code error "exit $code: $err"
    }
    return $out
}

test figures-6.1 {one line per row in the order of the limits file} -body {
    set text [figures::first $figures::rising $figures::falling]
    lmap cells [figures::cells $text 2] {lindex $cells 0}
} -result {delay swing bias slew leakage}

test figures-6.2 {a max row shows its greatest figure in either order} -body {
    figures::line [figures::first $figures::rising $figures::falling] 2 delay
} -result {delay {at most 100} ns 70.00 {ff 85} met 70.00 {tt 27} met}

test figures-6.3 {a min row shows its least figure in either order} -body {
    figures::line [figures::first $figures::rising $figures::falling] 2 swing
} -result {swing {at least 95} % 96.00 {tt 27} met 96.00 {ff 85} met}

test figures-6.4 {a row with both limits shows the figure nearest either limit} -body {
    figures::line [figures::first $figures::rising $figures::falling] 2 bias
} -result {bias {at least 0.3, at most 0.5} V 0.3200 {tt 27} met 0.4800 {tt 27} met}

test figures-6.5 {a row without a limit shows its range in either order} -body {
    figures::line [figures::first $figures::rising $figures::falling] 2 slew
} -result {slew {no limit} ns {10.00 to 30.00} {tt 27 to ff 85} measured {10.00 to 30.00} {ff 85 to tt 27} measured}

test figures-6.6 {a row without figures in either run shows none} -body {
    figures::line [figures::first $figures::rising $figures::falling] 2 leakage
} -result {leakage {at most 50} nA none {} {not measured} none {} {not measured}}

test figures-6.7 {a row missing in the first cell shows none there} -body {
    set text [figures::table tests/cases/figures_just_over.csv \
        -first [figures::path tests/cases/figures_worst_last.csv] -first-run "first run"]
    list [figures::line $text 2 area] [figures::line $text 2 slew]
} -result {{area {at most 20000} um2 2600 layout {met (stretch)} none {} {not measured (stretch)}}\
    {slew {no limit} ns 16.40 {tt 27} {measured (stretch)} none {} {not measured (stretch)}}}

test figures-6.8 {a figure just past its limit is missed in either run} -body {
    set text [figures::table tests/cases/figures_just_over.csv \
        -first [figures::path tests/cases/figures_just_under.csv] -first-run "first run"]
    lmap row {delay swing yield} {figures::line $text 2 $row}
} -result {{delay {at most 100} ns 100.0 {ss -20} missed 100.0 {ss -20} met}\
    {swing {at least 95} % 95.00 {ss -20} met 95.00 {ss -20} missed}\
    {yield {at least 0.95} {} 0.975 {ss -20} met 0.925 {ss -20} missed}}

test figures-6.9 {of equal figures the first corner of the limits file is shown} -body {
    set text [figures::table tests/cases/figures_moved_before.csv \
        -first [figures::path tests/cases/figures_moved_before.csv] -first-run "first run"]
    lmap row {delay swing} {lrange [figures::line $text 2 $row] 3 4}
} -result {{100.0 {tt 27}} {100.0 {tt 27}}}

test figures-6.10 {the table is introduced by a sentence that names both runs} -body {
    set text [figures::first $figures::rising $figures::falling]
    regexp -line {^Every row .* deciding figure.*$} $text sentence
    string match "*from the test run and from the first drawn cell's first run.*" $sentence
} -result 1

test figures-6.12 {-first-name names the other cell in the sentence and the header} -body {
    set text [figures::first $figures::rising $figures::falling -first-name "second-cycle cell"]
    regexp -line {^Every row .* deciding figure.*$} $text sentence
    list [string match "*from the second-cycle cell's first run.*" $sentence] \
        [regexp -line {^row\s+limit\s+unit\s+this run\s+corner\s+status\s+second-cycle cell\s+corner\s+status\s*$} $text]
} -result {1 1}

test figures-6.11 {the first-cell table comes before the moved table} -body {
    set text [figures::table tests/cases/figures_moved_after.csv \
        -first [figures::path tests/cases/figures_moved_before.csv] -first-run "first run" \
        -against [figures::path tests/cases/figures_moved_before.csv] -against-run "run before"]
    list [figures::line $text 2 delay] [lindex [figures::cells $text 3] 0]
} -result {{delay {at most 100} ns 101.0 {tt 27} missed 100.0 {tt 27} met}\
    {delay {tt 27} ns 100.0 101.0 +1.01}}

# ----------------------------------------------------------------------------
# Configuration with an include
# ----------------------------------------------------------------------------
# Included paths are taken from the project's root, so these cases run there.

proc figures::from_root {config values} {
    variable root
    set here [pwd]
    cd $root
    try {
        lassign [generate -run "test run" -limits $config [path $values]] code out err
    } finally {
        cd $here
    }
    list $code $out [string map [list $root/ ""] [string trim $err]]
}

# Row lines with their spacing collapsed, the added row and the rules left out.
proc figures::rows_of {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^=} $line] || [string match clock_min* $line]} {
            continue
        }
        lappend kept [regsub -all {\s+} [string trim $line] " "]
    }
    return $kept
}

test figures-7.1 {a configuration adds its own rows after the included ones} -body {
    lassign [figures::from_root tests/cases/figures_config.toml \
        tests/cases/figures_just_under.csv] code out
    lassign [figures::from_root tests/cases/figures_limits.toml \
        tests/cases/figures_just_under.csv] - plain
    set rows [lmap line [split $out \n] {lindex $line 0}]
    list $code [lsearch $rows clock_min] [expr {[lsearch $rows clock_min] > [lsearch $rows delay]}] \
        [string match "*clock_min*no limit*kHz*not measured*" $out] \
        [string equal [figures::rows_of $out] [figures::rows_of $plain]]
} -match glob -result {0 * 1 1 1}

test figures-7.2 {a missing included file is an error} -body {
    lassign [figures::from_root tests/cases/figures_config_missing.toml \
        tests/cases/figures_just_under.csv] code out err
    list $code [string length $out] $err
} -result {1 0 {tests/cases/figures_nowhere.toml: cannot be read, no such file or directory}}

test figures-7.3 {a configuration that includes itself is an error} -body {
    lassign [figures::from_root tests/cases/figures_config_loop.toml \
        tests/cases/figures_just_under.csv] code out err
    list $code [string length $out] $err
} -result {1 0 {tests/cases/figures_config_loop.toml: includes itself}}

test figures-7.4 {the included rows keep their own lines in messages} -body {
    lassign [figures::from_root tests/cases/figures_config.toml \
        tests/cases/figures_unknown_row.csv] code out err
    list $code $err
} -result {1 {tests/cases/figures_unknown_row.csv:3: row 'gain' is not in tests/cases/figures_config.toml}}

# ----------------------------------------------------------------------------
# Summary table
# ----------------------------------------------------------------------------
# In the rising file each row's figures grow in the corner order of the
# limits file (ss -20, tt 27, ff 85) and in the falling file they shrink, so
# the greater figure comes last in one and first in the other.

namespace eval figures {
    variable summary_limits tests/cases/figures_summary_limits.toml
}

proc figures::summary {values args} {
    lassign [generate -summary -run "test run" -limits [path $figures::summary_limits] \
        [path $values] {*}$args] code out err
    if {$code != 0} {
        return -code error "exit $code: $err"
    }
    return $out
}

# Included paths are taken from the project's root, as in the cases of the
# configuration.
proc figures::from_root_summary {config values args} {
    variable root
    set here [pwd]
    cd $root
    try {
        lassign [generate -summary -limits $config [path $values] {*}$args] code out err
    } finally {
        cd $here
    }
    list $code $out [string map [list $root/ ""] [string trim $err]]
}

proc figures::summary_lines {values rows} {
    set text [summary $values]
    lmap row $rows {line $text 1 $row}
}

proc figures::summary_statuses {values rows} {
    set text [summary $values]
    lmap row $rows {lindex [line $text 1 $row] end}
}

test figures-8.1 {least and greatest with the greater figure last} -body {
    figures::summary_lines tests/cases/figures_summary_rising.csv {delay swing bias slew}
} -result {{delay {Propagation delay, VDD 0.4 V} {} 10.00 {ss -20} 20.00 100 30.00 {ff 85} ns met}\
    {swing {Output swing in half a period} 95 96.00 {ss -20} 97.00 {} 98.00 {ff 85} % met}\
    {bias {Boosted NMOS gate level} 0.3 0.3200 {ss -20} 0.4000 0.5 0.4500 {ff 85} V met}\
    {slew {Output transition time} {} 5.000 {ss -20} 6.000 {} 7.000 {ff 85} ns {measured (stretch)}}}

test figures-8.2 {least and greatest with the greater figure first} -body {
    figures::summary_lines tests/cases/figures_summary_falling.csv {delay swing bias slew}
} -result {{delay {Propagation delay, VDD 0.4 V} {} 10.00 {ff 85} 20.00 100 30.00 {ss -20} ns met}\
    {swing {Output swing in half a period} 95 96.00 {ff 85} 97.00 {} 98.00 {ss -20} % met}\
    {bias {Boosted NMOS gate level} 0.3 0.3200 {ff 85} 0.4000 0.5 0.4500 {ss -20} V met}\
    {slew {Output transition time} {} 5.000 {ff 85} 6.000 {} 7.000 {ss -20} ns {measured (stretch)}}}

test figures-8.3 {of equal figures the first corner of the limits file is shown} -body {
    set text [figures::summary tests/cases/figures_summary_equal.csv]
    lmap row {delay swing stress} {
        set cells [figures::line $text 1 $row]
        list {*}[lrange $cells 3 4] {*}[lrange $cells 7 8]
    }
} -result {{50.00 {ss -20} 50.00 {ss -20}} {100.0 {ss -20} 100.0 {ss -20}} {1.100 {ss -20} 1.100 {ss -20}}}

test figures-8.4 {a row with a single corner shows its figure as least and greatest} -body {
    figures::summary_lines tests/cases/figures_summary_rising.csv {yield area}
} -result {{yield {Functional yield, VDD 0.3 V} 0.95 0.975 {ss -20} {none (ss -20)} {} 0.975 {ss -20} {} met}\
    {area {Layout area without the load} {} 2600 layout {none (layout)} 20000 2600 layout um2 {met (stretch)}}}

test figures-8.5 {a row without a tt 27 figure names the corners of its figures} -body {
    lindex [figures::summary_lines tests/cases/figures_summary_falling.csv {stress}] 0 5
} -result {none (ss -20, ff 85)}

test figures-8.6 {a row without figures shows none in each figure column} -body {
    figures::summary_lines tests/cases/figures_summary_rising.csv {leakage}
} -result {{leakage {Supply current with the clock stopped} {} none {} none 50 none {} nA {not measured (stretch)}}}

test figures-8.7 {markup in a parameter is escaped} -body {
    lindex [figures::summary_lines tests/cases/figures_summary_rising.csv {stress}] 0 1
} -result {Largest \|VGS\| or \|VGD\|, VDD 0.6 V}

test figures-8.8 {one line per row in the order of the limits file, then the configuration's} -body {
    lassign [figures::from_root_summary signoff/driver.toml doc/runs/rc.csv -run "test run"] \
        code text err
    list $code [lmap cells [figures::cells $text 1] {lindex $cells 0}]
} -result {0 {delay boost_gain energy swing yield stress area leakage slew gate_high gate_low\
    plain_delay vdd_min input_cap junction_bias junction_bias_low clock_min\
    input_edge}}

test figures-8.9 {the first line names the command and the run, and a sentence opens the table} -body {
    set lines [split [figures::summary tests/cases/figures_summary_rising.csv] \n]
    list [lindex $lines 0] [string match "Every row of the specification *from the test run,*tt 27.*" \
        [lindex $lines 2]]
} -result {{.. Generated by doc/figures.tcl -summary from the values of the test run. Do not edit by hand.} 1}

test figures-8.10 {the typical figure is taken at tt 27, not at another tt or 27 corner} -body {
    lassign [figures::generate -summary -run "test run" \
        -limits [figures::path tests/cases/figures_summary_typical.toml] \
        [figures::path tests/cases/figures_summary_typical.csv]] code text err
    list $code [lindex [figures::line $text 1 delay] 5]
} -result {0 30.00}

# ----------------------------------------------------------------------------
# Summary status at the limits
# ----------------------------------------------------------------------------

test figures-9.1 {rows just past a max or a min limit are missed} -body {
    figures::summary_statuses tests/cases/figures_summary_past.csv {delay swing bias yield stress area}
} -result {missed missed missed missed missed {missed (stretch)}}

test figures-9.2 {a row just below the lower of two limits is missed} -body {
    figures::summary_statuses tests/cases/figures_summary_past_low.csv {bias}
} -result {missed}

test figures-9.3 {rows just inside their limits are met} -body {
    figures::summary_statuses tests/cases/figures_summary_inside.csv {delay swing bias yield stress area}
} -result {met met met met met {met (stretch)}}

# ----------------------------------------------------------------------------
# Summary of missing and garbled input
# ----------------------------------------------------------------------------

test figures-10.1 {a missing values file is an error} -body {
    figures::failure tests/cases/figures_none.csv -summary
} -result {1 0 {tests/cases/figures_none.csv: cannot be read, no such file or directory}}

test figures-10.2 {a value that is not a number is an error} -body {
    lassign [figures::generate -summary -run "test run" \
        -limits [figures::path $figures::summary_limits] \
        [figures::path tests/cases/figures_bad_number.csv]] code out err
    list $code [string length $out] [string map [list $figures::root/ ""] [string trim $err]]
} -result {1 0 {tests/cases/figures_bad_number.csv:4: value '9.86.2' of row delay is not a number}}

test figures-10.3 {a line with a field too few is an error} -body {
    lassign [figures::generate -summary -run "test run" \
        -limits [figures::path $figures::summary_limits] \
        [figures::path tests/cases/figures_bad_fields.csv]] code out err
    list $code [string length $out] [string map [list $figures::root/ ""] [string trim $err]]
} -result {1 0 {tests/cases/figures_bad_fields.csv:3: has 4 fields, the header has 5}}

test figures-10.4 {a limits file without a tt 27 corner is an error} -body {
    lassign [figures::generate -summary -run "test run" \
        -limits [figures::path tests/cases/figures_summary_no_typical.toml] \
        [figures::path tests/cases/figures_summary_no_typical.csv]] code out err
    list $code [string length $out] [string map [list $figures::root/ ""] [string trim $err]]
} -result {1 0 {tests/cases/figures_summary_no_typical.toml: has no corner at tt and 27 C for the typical figure}}

test figures-10.5 {-summary with -first is an error} -body {
    figures::failure tests/cases/figures_just_over.csv -summary \
        -first [figures::path tests/cases/figures_worst_last.csv] -first-run "first run"
} -match glob -result {1 0 {figures.tcl: -summary takes no -first, usage: *}}

test figures-10.6 {-summary with -against is an error} -body {
    figures::failure tests/cases/figures_just_over.csv -summary \
        -against [figures::path tests/cases/figures_worst_last.csv] -against-run "run before"
} -match glob -result {1 0 {figures.tcl: -summary takes no -against, usage: *}}

# ----------------------------------------------------------------------------
# Committed summary
# ----------------------------------------------------------------------------

# The run is named in the committed file's first line.
test figures-11.1 {doc/tables/summary.rst is what the script writes from doc/runs/rc.csv} -body {
    set committed [figures::read_file [figures::path doc/tables/summary.rst]]
    regexp {^\.\. Generated by doc/figures\.tcl -summary from the values of the (.*)\. Do not edit by hand\.\n} \
        $committed -> run
    lassign [figures::from_root_summary signoff/driver.toml doc/runs/rc.csv -run $run] code text err
    list $code [string equal $text $committed]
} -result {0 1}

cleanupTests
