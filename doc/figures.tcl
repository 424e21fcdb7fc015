# ============================================================================
# figures.tcl -- datasheet figure tables from a sign-off run
# ============================================================================

package require Tcl 8.6
package require csv

namespace eval figures {
    variable usage   "usage: tclsh doc/figures.tcl -run TEXT -limits LIMITS.toml VALUES.csv\
                      \[-against OTHER.csv -against-run TEXT\]\
                      \[-first FIRST.csv -first-run TEXT\]"
    variable numeric {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable sizes   {area_um2 width_um height_um}
    variable columns {row where value unit netlist}
    variable moved   0.01
}

# ----------------------------------------------------------------------------
# Errors and files
# ----------------------------------------------------------------------------

proc figures::fail {place message} {
    return -code error -errorcode FIGURES "$place: $message"
}

proc figures::read_text {path} {
    if {[catch {open $path r} channel options]} {
        fail $path "cannot be read, [lindex [dict get $options -errorcode] end]"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Lines are split here so CRLF files (as Python's csv module writes them)
# read the same as LF files.
proc figures::lines {text} {
    set lines [split [string map [list \r\n \n] $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

# A value is returned as a pair of its kind and its text.
proc figures::toml_value {place text} {
    variable numeric
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [list string $string]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> items]} {
        set strings [regexp -all -inline {"[^"]*"} $items]
        if {![regexp {^[\s,]*$} [regsub -all {"[^"]*"} $items ""]]} {
            fail $place "only an array of strings can be read"
        }
        return [list array [lmap item $strings {string range $item 1 end-1}]]
    }
    if {[regexp {^\{.*\}\s*(#.*)?$} $text]} {
        return [list table $text]
    }
    if {[string index $text 0] in {[ \{}} {
        fail $place "an array or inline table must close on the line it opens"
    }
    regsub {\s*#.*$} $text "" text
    if {$text in {true false}} {
        return [list boolean $text]
    }
    if {[regexp $numeric $text]} {
        return [list number $text]
    }
    fail $place "value '$text' cannot be read"
}

proc figures::lookup {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return ""
}

proc figures::expect {place key value kinds} {
    lassign $value kind text
    if {$kind ni $kinds} {
        fail $place "$key must be a [join $kinds { or }], not a $kind"
    }
    return $text
}

# The lines of a configuration with those of its included files ahead of
# its own, each with its place. Included paths are taken from the project's
# root, as signoff takes them.
proc figures::config_lines {path {seen {}}} {
    if {$path in $seen} {
        fail $path "includes itself"
    }
    set own {}
    set included {}
    set table ""
    set number 0
    foreach line [lines [read_text $path]] {
        incr number
        lappend own [list $path:$number $line]
        if {[regexp {^\s*\[} $line]} {
            set table $line
        } elseif {$table eq "" && [regexp {^\s*include\s*=\s*(.*?)\s*$} $line -> text]} {
            set other [expect $path:$number include [toml_value $path:$number $text] string]
            lappend included {*}[config_lines $other [linsert $seen end $path]]
        }
    }
    return [concat $included $own]
}

proc figures::read_limits {path} {
    variable sizes
    set corners {}
    set specs   {}
    set table   ""
    set file    ""

    foreach entry [config_lines $path] {
        lassign $entry place line
        if {[regsub {:\d+$} $place ""] ne $file} {
            set file [regsub {:\d+$} $place ""]
            set table ""
        }

        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[\s*([\w.-]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
            if {$table eq "corner"} {
                lappend corners [dict create line $place]
            } elseif {$table eq "spec"} {
                lappend specs [dict create line $place stretch false statistic ""]
            }
            continue
        }
        if {[regexp {^\s*\[\s*([\w.-]+)\s*\]\s*(#.*)?$} $line -> table]} {
            continue
        }
        if {![regexp {^\s*([\w-]+)\s*=\s*(.*?)\s*$} $line -> key text]} {
            fail $place "cannot be read as a table header or key = value"
        }
        set value [toml_value $place $text]

        # corner keys
        if {$table eq "corner" && $key in {name process temp vdd}} {
            set entry [lindex $corners end]
            dict set entry $key [expect $place $key $value {string number}]
            lset corners end $entry
        }

        # spec keys
        if {$table eq "spec"} {
            set entry [lindex $specs end]
            switch -- $key {
                name - figure - unit - statistic {
                    dict set entry $key [expect $place $key $value string]
                }
                min - max {
                    dict set entry $key [expect $place $key $value number]
                }
                stretch {
                    dict set entry stretch [expect $place $key $value boolean]
                }
                corners {
                    dict set entry corners [expect $place $key $value array]
                }
                at {
                    dict set entry at [expect $place $key $value table]
                }
            }
            lset specs end $entry
        }
    }

    # corner names and labels
    set names {}
    set labels {}
    foreach corner $corners {
        if {![dict exists $corner name]} {
            fail [dict get $corner line] "corner has no name"
        }
        set name [dict get $corner name]
        if {$name in $names} {
            fail [dict get $corner line] "corner $name is given twice"
        }
        lappend names $name
        if {[dict exists $corner process] && [dict exists $corner temp]} {
            lappend labels "[dict get $corner process] [dict get $corner temp]"
        } else {
            lappend labels $name
        }
    }
    if {![llength $names]} {
        fail $path "has no \[\[corner\]\] entry"
    }

    # Labels such as "tt 27" stand for the names unless two corners differ
    # only in supply, in which case the names are printed.
    if {[llength [lsort -unique $labels]] < [llength $labels]} {
        set labels $names
    }

    # rows
    set rows {}
    foreach spec $specs {
        set place [dict get $spec line]
        if {![dict exists $spec name]} {
            fail $place "spec has no name"
        }
        set name [dict get $spec name]
        if {[dict exists $rows $name]} {
            fail $place "row $name is given twice"
        }
        foreach corner [lookup $spec corners] {
            if {$corner ni $names} {
                fail $place "row $name names corner $corner, which is not a \[\[corner\]\] entry"
            }
        }
        set figure [lookup $spec figure]
        dict set spec size [expr {[lindex [split $figure .] end] in $sizes}]
        if {![dict exists $spec unit]} {
            dict set spec unit ""
        }
        dict set rows $name $spec
    }
    if {![dict size $rows]} {
        fail $path "has no \[\[spec\]\] entry"
    }

    set supplies {}
    foreach corner $corners {
        if {[dict exists $corner vdd]} {
            dict set supplies [dict get $corner name] [dict get $corner vdd]
        }
    }
    return [dict create path $path corners $names labels $labels rows $rows supplies $supplies]
}

# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

# The result holds, for each row and corner, the value's text, its line and
# its netlist. A size row's value names no corner and is kept under "layout".
proc figures::read_values {path limits} {
    variable columns
    variable numeric
    set lines [lines [read_text $path]]
    if {![llength $lines]} {
        fail $path:1 "is empty, a header line is expected"
    }

    # header
    set header [csv::split [lindex $lines 0]]
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            fail $path:1 "has no column '$column'"
        }
        set at($column) $index
    }

    set rows    [dict get $limits rows]
    set corners [dict get $limits corners]
    set values  {}
    set number  1
    foreach text [lrange $lines 1 end] {
        incr number
        set place $path:$number

        # fields
        if {[string trim $text] eq ""} {
            fail $place "is empty"
        }
        if {[regexp -all {"} $text] % 2} {
            fail $place "has a quote that is not closed"
        }
        set fields [csv::split $text]
        if {[llength $fields] != [llength $header]} {
            fail $place "has [llength $fields] fields, the header has [llength $header]"
        }
        foreach column $columns {
            set field($column) [lindex $fields $at($column)]
        }
        set row $field(row)

        # row, value and unit
        if {![dict exists $rows $row]} {
            fail $place "row '$row' is not in [dict get $limits path]"
        }
        set spec [dict get $rows $row]
        if {![regexp $numeric $field(value)]} {
            fail $place "value '$field(value)' of row $row is not a number"
        }
        if {$field(unit) ne [dict get $spec unit]} {
            fail $place "unit '$field(unit)' of row $row differs from '[dict get $spec unit]'\
                         in [dict get $limits path]"
        }
        if {$field(netlist) eq ""} {
            fail $place "row $row has no netlist"
        }

        # corner
        regexp {^[^\s,]*} $field(where) corner
        if {$corner ni $corners} {
            if {![dict get $spec size]} {
                fail $place "row $row is at '$field(where)', which names no corner of\
                             [dict get $limits path]"
            }
            set corner layout
        }
        if {[dict exists $values $row $corner]} {
            fail $place "row $row has a second value at $corner, the first is on line\
                         [dict get $values $row $corner line]"
        }
        dict set values $row $corner [dict create text $field(value) line $number \
            netlist $field(netlist)]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Numbers and words
# ----------------------------------------------------------------------------

# Four significant digits, written out without an exponent.
proc figures::digits {text} {
    set rounded [format %.4g $text]
    if {$rounded == 0} {
        return 0
    }
    set decimals [expr {3 - int(floor(log10(abs($rounded))))}]
    return [format %.[expr {max(0, $decimals)}]f $rounded]
}

# A statistic such as the yield's mean is printed as signoff wrote it.
proc figures::shown {spec text} {
    if {[dict get $spec statistic] ne ""} {
        return $text
    }
    return [digits $text]
}

proc figures::limit {spec} {
    set words {}
    if {[dict exists $spec min]} {
        lappend words "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend words "at most [dict get $spec max]"
    }
    if {![llength $words]} {
        return "no limit"
    }
    return [join $words ", "]
}

proc figures::status {spec found} {
    if {![dict size $found]} {
        set word "not measured"
    } elseif {![dict exists $spec min] && ![dict exists $spec max]} {
        set word measured
    } else {
        set word met
        dict for {corner entry} $found {
            set value [dict get $entry text]
            if {([dict exists $spec min] && $value < [dict get $spec min])
                    || ([dict exists $spec max] && $value > [dict get $spec max])} {
                set word missed
            }
        }
    }
    dict for {corner entry} $found {
        if {[dict get $entry netlist] eq "schematic"} {
            append word " on the schematic"
            break
        }
    }
    if {[dict get $spec stretch]} {
        append word " (stretch)"
    }
    return $word
}

# Corners of the least and the greatest figure of a row. Of equal figures
# the corner that comes first in the limits file is kept.
proc figures::extremes {found columns} {
    set least    ""
    set greatest ""
    foreach corner $columns {
        if {![dict exists $found $corner]} {
            continue
        }
        set value [dict get $found $corner text]
        if {$least eq "" || $value < [dict get $found $least text]} {
            set least $corner
        }
        if {$greatest eq "" || $value > [dict get $found $greatest text]} {
            set greatest $corner
        }
    }
    return [list $least $greatest]
}

# Corners of the deciding figure, which has the least margin to the limit.
# A row without a limit is decided by its range.
proc figures::deciding {spec found columns} {
    lassign [extremes $found $columns] least greatest
    if {$least eq ""} {
        return {}
    }
    set lower [dict exists $spec min]
    set upper [dict exists $spec max]
    if {$lower && $upper} {
        set above [expr {[dict get $spec max] - [dict get $found $greatest text]}]
        set below [expr {[dict get $found $least text] - [dict get $spec min]}]
        if {$above < $below} {
            return [list $greatest]
        }
        return [list $least]
    }
    if {$upper} {
        return [list $greatest]
    }
    if {$lower || $least eq $greatest} {
        return [list $least]
    }
    return [list $least $greatest]
}

proc figures::count {number singular plural} {
    return "$number [expr {$number == 1 ? $singular : $plural}]"
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

proc figures::simple_table {header body} {
    set widths [lmap cell $header {string length $cell}]
    foreach line $body {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]

    set text "$rule\n"
    foreach line [list $header {} {*}$body] {
        if {$line eq {}} {
            append text "$rule\n"
            continue
        }
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format %-*s $width $cell]
        }
        append text [string trimright [join $cells "  "]] \n
    }
    append text "$rule\n"
    return $text
}

# Corner columns, with "layout" last where a size row has one.
proc figures::columns {limits} {
    set columns [dict get $limits corners]
    set labels  [dict get $limits labels]
    dict for {name spec} [dict get $limits rows] {
        if {[dict get $spec size]} {
            lappend columns layout
            lappend labels layout
            break
        }
    }
    return [list $columns $labels]
}

proc figures::figures_table {limits values run} {
    lassign [columns $limits] columns labels
    set body {}
    dict for {name spec} [dict get $limits rows] {
        set found [lookup $values $name]
        set line [list $name [limit $spec] [dict get $spec unit]]
        foreach corner $columns {
            if {[dict exists $found $corner]} {
                lappend line [shown $spec [dict get $found $corner text]]
            } else {
                lappend line ""
            }
        }
        lappend line [status $spec $found]
        lappend body $line
    }

    set text "Every row of the specification is listed below with its figure at each\
              corner, from the $run.\n\n"
    append text [simple_table [list row limit unit {*}$labels status] $body]
    return $text
}

proc figures::first_table {limits values firsts run first_run} {
    lassign [columns $limits] columns labels
    set body {}
    dict for {name spec} [dict get $limits rows] {
        set line [list $name [limit $spec] [dict get $spec unit]]
        foreach found [list [lookup $values $name] [lookup $firsts $name]] {
            set corners [deciding $spec $found $columns]
            if {![llength $corners]} {
                lappend line none ""
            } else {
                set figures [lmap corner $corners {shown $spec [dict get $found $corner text]}]
                set places  [lmap corner $corners {lindex $labels [lsearch -exact $columns $corner]}]
                lappend line [join $figures " to "] [join $places " to "]
            }
            lappend line [status $spec $found]
        }
        lappend body $line
    }

    set text "Every row of the specification is listed below with its deciding figure\
              from the $run and from the first drawn cell's $first_run. The deciding\
              figure is the one with the least margin to the limit, which is the\
              greatest figure under an upper limit and the least over a lower limit.\
              A row without a limit shows the range of its figures, and a row without\
              a figure in a run shows none.\n\n"
    set header {row limit unit "this run" corner status "first cell" corner status}
    append text [simple_table $header $body]
    return $text
}

proc figures::moved_table {limits values others run other_run} {
    variable moved
    lassign [columns $limits] columns labels
    set body     {}
    set compared 0
    set changed  0
    set single   0
    dict for {name spec} [dict get $limits rows] {
        foreach corner $columns label $labels {
            set here  [dict exists $values $name $corner]
            set there [dict exists $others $name $corner]
            if {!$here && !$there} {
                continue
            }
            # Cells are set with if, because the ternary of expr would turn a
            # printed 10.00 back into 10.0.
            set line [list $name $label [dict get $spec unit] "" ""]
            if {$there} {
                set before [dict get $others $name $corner text]
                lset line 3 [shown $spec $before]
            }
            if {$here} {
                set now [dict get $values $name $corner text]
                lset line 4 [shown $spec $now]
            }

            # one run only
            if {!$here || !$there} {
                lappend body [list {*}$line [expr {$here ? "this run only" : "other run only"}]]
                incr single
                continue
            }

            # relative change
            incr compared
            if {$before == $now} {
                continue
            }
            if {$before == 0} {
                lappend body [list {*}$line "from zero"]
                incr changed
                continue
            }
            set change [expr {($now - $before) / abs(double($before))}]
            if {abs($change) > $moved} {
                lappend body [list {*}$line [format %+.2f [expr {100 * $change}]]]
                incr changed
            }
        }
    }

    set summary "[count $compared "figure was" "figures were"] found in both runs and\
                 [count $changed "moved" "moved"] by more than 1 %"
    if {$single} {
        append summary ", and [count $single "figure was" "figures were"] found in one run only"
    }
    append summary .\n
    if {![llength $body]} {
        return $summary
    }

    set text "The figures that moved by more than 1 % from the $other_run to this run\
              are listed below.\n\n"
    append text [simple_table {row corner unit "other run" "this run" "change (%)"} $body]
    append text \n $summary
    return $text
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Options that take a value, and the other words in their order.
proc figures::options {script arguments names usage} {
    set options {}
    set words   {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in $names} {
            if {![llength $arguments]} {
                fail $script "$word needs a value, $usage"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            fail $script "unknown option $word, $usage"
        } else {
            lappend words $word
        }
    }
    return [list $options $words]
}

proc figures::main {arguments} {
    variable usage
    set names {-run -limits -against -against-run -first -first-run}
    lassign [options figures.tcl $arguments $names $usage] options files
    if {[llength $files] != 1 || ![dict exists $options -run] || ![dict exists $options -limits]} {
        fail figures.tcl $usage
    }
    if {[dict exists $options -against] != [dict exists $options -against-run]} {
        fail figures.tcl "-against and -against-run go together, $usage"
    }
    if {[dict exists $options -first] != [dict exists $options -first-run]} {
        fail figures.tcl "-first and -first-run go together, $usage"
    }

    set run    [regsub -all {\s+} [string trim [dict get $options -run]] " "]
    set limits [read_limits [dict get $options -limits]]
    set values [read_values [lindex $files 0] $limits]

    set text ".. Generated by doc/figures.tcl from the values of the $run.\
              Do not edit by hand.\n\n"
    append text [figures_table $limits $values $run]
    if {[dict exists $options -first]} {
        set firsts    [read_values [dict get $options -first] $limits]
        set first_run [regsub -all {\s+} [string trim [dict get $options -first-run]] " "]
        append text \n [first_table $limits $values $firsts $run $first_run]
    }
    if {[dict exists $options -against]} {
        set others    [read_values [dict get $options -against] $limits]
        set other_run [regsub -all {\s+} [string trim [dict get $options -against-run]] " "]
        append text \n [moved_table $limits $values $others $run $other_run]
    }
    return $text
}

# Nothing reaches standard output unless the whole text was built.
proc figures::report {command} {
    if {[catch {uplevel #0 $command} text options]} {
        if {[dict get $options -errorcode] ne "FIGURES"} {
            append text \n [dict get $options -errorinfo]
        }
        puts stderr $text
        exit 1
    }
    puts -nonewline $text
}

# doc/printed.tcl reads this file for its procedures only.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    figures::report {figures::main $argv}
}
