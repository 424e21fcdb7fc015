# ============================================================================
# printed.tcl -- datasheet table of figures one bench printed
# ============================================================================

package require Tcl 8.6

namespace eval printed {
    variable usage  "usage: tclsh doc/printed.tcl -run TEXT -limits LIMITS.toml BENCH_FOLDER FIGURE..."
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc printed::fail {message} {
    return -code error -errorcode PRINTED $message
}

proc printed::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Corners in the order of the limits file
# ----------------------------------------------------------------------------

proc printed::corners {path} {
    set names {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            set inside [expr {$table eq "corner"}]
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        fail "$path names no corner"
    }
    return $names
}

# A run folder is named after its corner and parameters, for example
# ff_85_cload_1e-11_fclk_160000.0_vdd_0.6. The corner and any supply other
# than the corner's own label the line.
proc printed::label {folder corners} {
    foreach corner $corners {
        if {[string match ${corner}_* $folder] || $folder eq $corner} {
            set label [string map {_m " -" _ " "} $corner]
            if {[regexp {_vdd_([0-9.]+)(_|$)} $folder -> supply]} {
                append label ", $supply V"
            }
            return [list [lsearch $corners $corner] $label]
        }
    }
    fail "run folder $folder names no corner of the limits file"
}

# ----------------------------------------------------------------------------
# Figures of one log
# ----------------------------------------------------------------------------
# The last line that prints a figure holds its value.

proc printed::figures {log wanted} {
    variable number
    set text [read_text $log]
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set row {}
    foreach name $wanted {
        if {![dict exists $values $name]} {
            fail "$log prints no $name"
        }
        set value [dict get $values $name]
        if {![regexp $number $value]} {
            fail "$log prints $name = $value, which is not a number"
        }
        lappend row [shown $value]
    }
    return $row
}

# Four significant digits without an exponent, and counts as printed.
proc printed::shown {value} {
    if {[regexp {^[-+]?[0-9]+$} $value] || $value == 0} {
        return [expr {int($value)}]
    }
    set decimals [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    format %.${decimals}f $value
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc printed::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    foreach row [list $header] {
        append text [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]] \n
    }
    append text "$rule\n"
    foreach row $rows {
        append text [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]] \n
    }
    append text "$rule\n"
}

proc printed::main {arguments} {
    variable usage
    set options {}
    set words {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {-run -limits}} {
            if {![llength $arguments]} {
                fail "$word needs a value, $usage"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            fail "unknown option $word, $usage"
        } else {
            lappend words $word
        }
    }
    if {[llength $words] < 2 || ![dict exists $options -run] || ![dict exists $options -limits]} {
        fail $usage
    }
    set wanted [lassign $words bench]
    if {![file isdirectory $bench]} {
        fail "$bench is not a folder of bench runs"
    }
    set corners [corners [dict get $options -limits]]

    set rows {}
    foreach folder [glob -nocomplain -types d -directory $bench *] {
        lassign [label [file tail $folder] $corners] order label
        lappend rows [list $order $label {*}[figures [file join $folder run.log] $wanted]]
    }
    if {![llength $rows]} {
        fail "$bench holds no run"
    }
    set rows [lsort -integer -index 0 [lsort -dictionary -index 1 $rows]]
    set rows [lmap row $rows {lrange $row 1 end}]

    set run [regsub -all {\s+} [string trim [dict get $options -run]] " "]
    set text ".. Generated by doc/printed.tcl from the [file tail $bench] runs of the $run.\
              Do not edit by hand.\n\n"
    append text [table [list corner {*}$wanted] $rows]
}

if {[catch {printed::main $argv} text options]} {
    if {[dict get $options -errorcode] ne "PRINTED"} {
        append text \n [dict get $options -errorinfo]
    }
    puts stderr $text
    exit 1
}
puts -nonewline $text
