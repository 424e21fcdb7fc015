# ============================================================================
# figures.tcl -- datasheet figure tables from a sign-off run
# ============================================================================

package require Tcl 8.6
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zarin

namespace eval figures {
    variable usage "usage: tclsh doc/figures.tcl -run TEXT -limits LIMITS.toml VALUES.csv\
                    \[-against OTHER.csv -against-run TEXT\]\
                    \[-first FIRST.csv -first-run TEXT \[-first-name NAME\]\],\
                    or with -summary and neither"
    variable moved 0.01
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
# The options and tables fail with FIGURES, the shared reader of limits and
# values with ZARIN, and both are printed as a message.

proc figures::fail {place message} {
    return -code error -errorcode FIGURES "$place: $message"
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
        set found [zarin::limits::lookup $values $name]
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

proc figures::first_table {limits values firsts run first_run {label "first drawn cell"}} {
    lassign [columns $limits] columns labels
    set body {}
    dict for {name spec} [dict get $limits rows] {
        set line [list $name [limit $spec] [dict get $spec unit]]
        set runs [list [zarin::limits::lookup $values $name] [zarin::limits::lookup $firsts $name]]
        foreach found $runs {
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
              from the $run and from the $label's $first_run. The deciding\
              figure is the one with the least margin to the limit, which is the\
              greatest figure under an upper limit and the least over a lower limit.\
              A row without a limit shows the range of its figures, and a row without\
              a figure in a run shows none.\n\n"
    set header [list row limit unit "this run" corner status $label corner status]
    append text [simple_table $header $body]
    return $text
}

# The typical figure is that of the first corner at tt and 27 C.
proc figures::typical {limits} {
    foreach corner [dict get $limits corners] {
        set process [zarin::limits::lookup [dict get $limits processes] $corner]
        set temp    [zarin::limits::lookup [dict get $limits temperatures] $corner]
        if {$process eq "tt" && [string is double -strict $temp] && $temp == 27} {
            return $corner
        }
    }
    fail [dict get $limits path] "has no corner at tt and 27 C for the typical figure"
}

# Words such as |VGS| would be read as markup by reStructuredText, so the
# marks that start markup are escaped.
proc figures::plain {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    return [regsub -all {_(?=\W|$)} $text {\\_}]
}

proc figures::summary_table {limits values run} {
    lassign [columns $limits] columns labels
    set typical [typical $limits]
    set body {}
    dict for {name spec} [dict get $limits rows] {
        set found [zarin::limits::lookup $values $name]
        set places {}
        foreach corner $columns label $labels {
            if {[dict exists $found $corner]} {
                lappend places $label
            }
        }

        # least and greatest
        set picked {}
        foreach corner [extremes $found $columns] {
            if {$corner eq ""} {
                lappend picked none ""
            } else {
                lappend picked [shown $spec [dict get $found $corner text]] \
                    [lindex $labels [lsearch -exact $columns $corner]]
            }
        }
        lassign $picked least least_at greatest greatest_at

        # typical
        if {[dict exists $found $typical]} {
            set nominal [shown $spec [dict get $found $typical text]]
        } elseif {[llength $places]} {
            set nominal "none ([join $places {, }])"
        } else {
            set nominal none
        }

        lappend body [list $name [plain [zarin::limits::lookup $spec about]] \
            [zarin::limits::lookup $spec min] $least $least_at $nominal \
            [zarin::limits::lookup $spec max] $greatest $greatest_at \
            [dict get $spec unit] [status $spec $found]]
    }

    set label [lindex $labels [lsearch -exact $columns $typical]]
    set text "Every row of the specification is listed below with its least, typical\
              and greatest figure from the $run, and the corner of each. The\
              typical figure is the one at $label. A row without a figure there\
              shows none, with the corners of its figures in parentheses.\n\n"
    set header [list row parameter "min limit" min corner typ "max limit" max corner unit status]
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

# Options that take a value, flags, and the other words in their order. A
# flag that is given is set to 1.
proc figures::options {script arguments names usage {flags {}}} {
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
        } elseif {$word in $flags} {
            dict set options $word 1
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
    set names {-run -limits -against -against-run -first -first-run -first-name}
    lassign [options figures.tcl $arguments $names $usage -summary] options files
    if {[llength $files] != 1 || ![dict exists $options -run] || ![dict exists $options -limits]} {
        fail figures.tcl $usage
    }
    if {[dict exists $options -summary]} {
        foreach name {-against -against-run -first -first-run -first-name} {
            if {[dict exists $options $name]} {
                fail figures.tcl "-summary takes no $name, $usage"
            }
        }
    }
    if {[dict exists $options -against] != [dict exists $options -against-run]} {
        fail figures.tcl "-against and -against-run go together, $usage"
    }
    if {[dict exists $options -first] != [dict exists $options -first-run]} {
        fail figures.tcl "-first and -first-run go together, $usage"
    }

    set run    [regsub -all {\s+} [string trim [dict get $options -run]] " "]
    set limits [zarin::limits::read_limits [dict get $options -limits]]
    set values [zarin::limits::read_values [lindex $files 0] $limits]

    if {[dict exists $options -summary]} {
        set text ".. Generated by doc/figures.tcl -summary from the values of the $run.\
                  Do not edit by hand.\n\n"
        append text [summary_table $limits $values $run]
        return $text
    }

    set text ".. Generated by doc/figures.tcl from the values of the $run.\
              Do not edit by hand.\n\n"
    append text [figures_table $limits $values $run]
    if {[dict exists $options -first]} {
        set firsts    [zarin::limits::read_values [dict get $options -first] $limits]
        set first_run [regsub -all {\s+} [string trim [dict get $options -first-run]] " "]
        set label [expr {[dict exists $options -first-name] ? [dict get $options -first-name] : "first drawn cell"}]
        append text \n [first_table $limits $values $firsts $run $first_run $label]
    }
    if {[dict exists $options -against]} {
        set others    [zarin::limits::read_values [dict get $options -against] $limits]
        set other_run [regsub -all {\s+} [string trim [dict get $options -against-run]] " "]
        append text \n [moved_table $limits $values $others $run $other_run]
    }
    return $text
}

# Nothing reaches standard output unless the whole text was built.
proc figures::report {command} {
    if {[catch {uplevel #0 $command} text options]} {
        if {[dict get $options -errorcode] ni {FIGURES ZARIN}} {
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
