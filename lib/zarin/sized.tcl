# ============================================================================
# sized.tcl -- binding rows judged on the sized driver's schematic
# ============================================================================

namespace eval zarin::sized {
    variable pending_row zarin:sized-rows
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::sized::command {args} {
    set root $zarin::size::root
    set options [dict create -values build/sized-check/build/signoff/driver/spec/values.csv \
        -limits [file join $root signoff driver.limits.toml] \
        -pending [file join $root signoff pending] -o build/sized-check/table.txt]
    set options [zarin::options $options $args]

    set listed [listed [dict get $options -pending]]
    set rows [judge_file [dict get $options -values] [dict get $options -limits]]
    set text [table $rows [shown [dict get $options -limits]] [shown [dict get $options -values]]]
    zarin::ngspice::write_file [dict get $options -o] $text
    puts -nonewline $text
    verdict $rows $listed
}

# a path under the project's root without the root
proc zarin::sized::shown {path} {
    set root $zarin::size::root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Every row that is not a stretch row binds. Each corner of a row must have a
# figure from the schematic, run at the row's own conditions, so a run that
# left a bench out or ignored an --at value can't pass.

proc zarin::sized::judge_file {values_path limits_path} {
    set limits [zarin::limits::read_limits $limits_path]
    set values [zarin::limits::read_values $values_path $limits skipped]
    set rows {}
    dict for {name spec} [dict get $limits rows] {
        if {[dict get $spec stretch]} {
            continue
        }
        lappend rows [judge_row $values_path $limits $values $name]
    }
    if {![llength $rows]} {
        zarin::fail "$limits_path has no binding row"
    }
    return $rows
}

proc zarin::sized::judge_row {path limits values name} {
    set spec [dict get $limits rows $name]
    set lower [dict exists $spec min]
    set upper [dict exists $spec max]
    if {!$lower && !$upper} {
        zarin::fail "[dict get $spec line]: binding row $name has no min or max"
    }
    set corners [zarin::limits::lookup $spec corners]
    if {![llength $corners]} {
        set corners [dict get $limits corners]
    }
    if {![dict exists $values $name]} {
        zarin::fail "$path has no figure of row $name"
    }

    # least margin, the first corner of equal ones
    set worst {}
    foreach corner $corners {
        if {![dict exists $values $name $corner]} {
            zarin::fail "$path has no figure of row $name at $corner"
        }
        set entry [dict get $values $name $corner]
        conditions $path $name $spec $entry
        set value [dict get $entry text]
        set margins {}
        if {$lower} {
            lappend margins [expr {double($value) - [dict get $spec min]}]
        }
        if {$upper} {
            lappend margins [expr {[dict get $spec max] - double($value)}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {![llength $worst] || $margin < [dict get $worst margin]} {
            set worst [dict create corner $corner text $value margin $margin where [dict get $entry where]]
        }
    }

    set value [dict get $worst text]
    set met [expr {(!$lower || $value >= [dict get $spec min]) && (!$upper || $value <= [dict get $spec max])}]
    dict set worst name $name
    dict set worst unit [dict get $spec unit]
    dict set worst limit [bound $spec]
    dict set worst met $met
    dict set worst statistic ""
    if {[dict get $spec statistic] ne ""} {
        regexp {, (\w+ of \d+ samples)$} [dict get $worst where] -> statistic
        dict set worst statistic $statistic
    }
    return $worst
}

proc zarin::sized::bound {spec} {
    set unit [expr {[dict get $spec unit] eq "" ? "" : " [dict get $spec unit]"}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    }
    if {[dict exists $spec min]} {
        return ">= [dict get $spec min]$unit"
    }
    return "<= [dict get $spec max]$unit"
}

# The figure must come from the schematic, at every condition of the row's
# at table, and a row with a statistic must be taken over its own samples.
proc zarin::sized::conditions {path name spec entry} {
    set place $path:[dict get $entry line]
    set where [dict get $entry where]
    if {[dict get $entry netlist] ne "schematic"} {
        zarin::fail "$place: row $name was run on the [dict get $entry netlist] netlist, not the schematic"
    }
    set run {}
    foreach {-> key value} [regexp -all -inline {(\w+)=([^\s,]+)} $where] {
        dict set run $key $value
    }
    dict for {key value} [zarin::limits::conditions $spec] {
        if {![dict exists $run $key]} {
            zarin::fail "$place: row $name was run without $key, the row sets $key = $value"
        }
        set given [dict get $run $key]
        if {[string is double -strict $given] && [string is double -strict $value]
                ? $given != $value : $given ne $value} {
            zarin::fail "$place: row $name was run at $key=$given, the row sets $key = $value"
        }
    }

    set statistic [dict get $spec statistic]
    if {$statistic eq ""} {
        return
    }
    if {![dict exists $spec samples]} {
        zarin::fail "[dict get $spec line]: row $name has a statistic and no samples"
    }
    set samples [dict get $spec samples]
    if {![regexp {, (\S+) of (\d+) samples$} $where -> taken count] || $taken ne $statistic} {
        zarin::fail "$place: row $name is not the $statistic of its samples ('$where')"
    }
    if {$count != $samples} {
        zarin::fail "$place: row $name is the $statistic of $count samples, the row sets $samples"
    }
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc zarin::sized::table {rows limits values} {
    set lines [list "# Generated by zarin sized-check. Binding rows of $limits on the" \
        "# schematic of the sized driver, worst corner of each, from $values." ""]
    set format "%-11s %-7s %14s %12s  %s"
    lappend lines [format $format row corner figure limit result]
    foreach row $rows {
        set figure [string trim "[dict get $row text] [dict get $row unit]"]
        set result [expr {[dict get $row met] ? "met" : "missed"}]
        if {[dict get $row statistic] ne ""} {
            append result ", [dict get $row statistic]"
        }
        lappend lines [format $format [dict get $row name] [dict get $row corner] $figure \
            [dict get $row limit] $result]
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Pending row
# ----------------------------------------------------------------------------
# A miss must stand in the pending list as zarin:sized-rows, and the row must
# go once every binding row is met.

proc zarin::sized::listed {path} {
    variable pending_row
    foreach line [split [zarin::ngspice::read_file $path] \n] {
        if {[regexp {^\s*(\S+)} $line -> key] && $key eq $pending_row} {
            return 1
        }
    }
    return 0
}

proc zarin::sized::verdict {rows listed} {
    variable pending_row
    set misses {}
    foreach row $rows {
        if {![dict get $row met]} {
            lappend misses [format "%s %s at %s, limit %s" [dict get $row name] \
                [string trim "[dict get $row text] [dict get $row unit]"] [dict get $row corner] \
                [dict get $row limit]]
        }
    }
    set total [llength $rows]
    set missed [llength $misses]
    puts "sized-check: [expr {$total - $missed}] of $total binding rows met,\
          $missed missed[expr {$missed && $listed ? " and listed as $pending_row" : ""}]"
    if {$missed && !$listed} {
        zarin::fail "unlisted miss $pending_row: [join $misses {; }]"
    }
    if {!$missed && $listed} {
        zarin::fail "$pending_row is listed but every binding row is met, remove its row"
    }
}
