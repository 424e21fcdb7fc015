# ============================================================================
# limits.tcl -- reader of the sign-off limits and values files
# ============================================================================

package require csv

namespace eval zarin::limits {
    variable numeric {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable sizes   {area_um2 width_um height_um}
    variable columns {row where value unit netlist}
}

# ----------------------------------------------------------------------------
# Errors and files
# ----------------------------------------------------------------------------
# Every message starts with the file, and with the line where there is one.

proc zarin::limits::fail {place message} {
    zarin::fail "$place: $message"
}

proc zarin::limits::read_text {path} {
    if {[catch {open $path r} channel options]} {
        fail $path "cannot be read, [lindex [dict get $options -errorcode] end]"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Lines are split here so CRLF files (as Python's csv module writes them)
# read the same as LF files.
proc zarin::limits::lines {text} {
    set lines [split [string map [list \r\n \n] $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# TOML values
# ----------------------------------------------------------------------------

# A value is returned as a pair of its kind and its text.
proc zarin::limits::toml_value {place text} {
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

proc zarin::limits::lookup {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return ""
}

proc zarin::limits::expect {place key value kinds} {
    lassign $value kind text
    if {$kind ni $kinds} {
        fail $place "$key must be a [join $kinds { or }], not a $kind"
    }
    return $text
}

# The lines of a configuration with those of its included files ahead of
# its own, each with its place. Included paths are taken from the project's
# root, as signoff takes them.
proc zarin::limits::config_lines {path {seen {}}} {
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

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

proc zarin::limits::read_limits {path} {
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
                name - figure - unit - statistic - about {
                    dict set entry $key [expect $place $key $value string]
                }
                min - max - samples {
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

    # supply, process and temperature of the corners that give them
    set settings [dict create supplies {} processes {} temperatures {}]
    foreach corner $corners {
        foreach {setting key} {supplies vdd processes process temperatures temp} {
            if {[dict exists $corner $key]} {
                dict set settings $setting [dict get $corner name] [dict get $corner $key]
            }
        }
    }
    return [dict merge [dict create path $path corners $names labels $labels rows $rows] $settings]
}

# The conditions of a row's inline table at = {vdd = 0.3, ...} as a dict.
proc zarin::limits::conditions {spec} {
    set found {}
    foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([^,\}\s]+)} [lookup $spec at]] {
        dict set found $name $value
    }
    return $found
}

# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------
# The result holds, for each row and corner, the value's text, its line, its
# netlist and the place as signoff wrote it. A size row's value names no
# corner and is kept under "layout". Rows of other files, such as the
# configuration's own, are refused unless others is "skipped".

proc zarin::limits::read_values {path limits {others refused}} {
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
            if {$others eq "skipped"} {
                continue
            }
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
            netlist $field(netlist) where $field(where)]
    }
    return $values
}
