# ============================================================================
# cace.tcl -- CACE figures against the tran bench's
# ============================================================================

package require csv

namespace eval zarin::cace {
    variable rows      {delay energy}
    variable corner    tt_27
    variable tolerance 0.02
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::cace::command {args} {
    variable corner
    set root $zarin::size::root
    set options [dict create -cace build/cace -values build/cace/tran/spec/values.csv \
        -limits [file join $root signoff driver.limits.toml] -corner $corner -o build/cace/check.txt]
    set options [zarin::options $options $args]

    set run [run_folder [dict get $options -cace]]
    set compared [compare $run [dict get $options -values] [dict get $options -limits] \
        [dict get $options -corner]]
    set text [table $compared [zarin::sized::shown $run] [zarin::sized::shown [dict get $options -values]]]
    zarin::ngspice::write_file [dict get $options -o] $text
    puts -nonewline $text
    verdict $compared
}

# the one run folder that CACE left under runs/
proc zarin::cace::run_folder {folder} {
    set runs [glob -nocomplain -types d -directory [file join $folder runs] RUN_*]
    if {[llength $runs] != 1} {
        zarin::fail "[file join $folder runs] holds [llength $runs] CACE runs, where exactly one is expected"
    }
    return [lindex $runs 0]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc zarin::cace::compare {run values_path limits_path corner} {
    variable rows
    variable tolerance
    set limits [zarin::limits::read_limits $limits_path]
    set values [zarin::limits::read_values $values_path $limits skipped]
    if {$corner ni [dict get $limits corners]} {
        zarin::fail "$limits_path has no corner $corner"
    }

    set compared {}
    foreach name $rows {
        if {![dict exists $limits rows $name]} {
            zarin::fail "$limits_path has no row $name"
        }
        set spec [dict get $limits rows $name]
        set conditions [dict create \
            corner [dict get $limits processes $corner] \
            temperature [dict get $limits temperatures $corner] \
            vdd [dict get $limits supplies $corner] \
            {*}[zarin::limits::conditions $spec]]
        regexp {\.(\w+)$} [dict get $spec figure] -> result

        # tran bench
        if {![dict exists $values $name $corner]} {
            zarin::fail "$values_path has no figure of row $name at $corner"
        }
        set entry [dict get $values $name $corner]
        zarin::sized::conditions $values_path $name $spec $entry
        set tran [dict get $entry text]

        # CACE
        set cace [figure $run $name $result $conditions]

        set off [expr {($cace - $tran) / double($tran)}]
        lappend compared [dict create name $name corner $corner unit [dict get $spec unit] \
            cace $cace tran $tran off $off agrees [expr {abs($off) <= $tolerance}]]
    }
    return $compared
}

# The figure of one parameter in CACE's summary, from the run whose
# conditions are the given ones. A condition that takes one value is left out
# of the summary, so every run's own conditions file is read.
proc zarin::cace::figure {run name result conditions} {
    set folder [file join $run parameters $name]
    set path [file join $folder simulation_summary.csv]
    set lines [zarin::limits::lines [zarin::limits::read_text $path]]
    if {![llength $lines]} {
        zarin::fail "$path is empty, a header line is expected"
    }
    set header [csv::split [lindex $lines 0]]
    if {[lindex $header 0] ne "run"} {
        zarin::fail "$path:1 does not start with the column run"
    }
    set column [lsearch -exact $header $result]
    if {$column < 0} {
        zarin::fail "$path:1 has no column $result"
    }

    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            zarin::fail "$path:$number has [llength $fields] fields, the header has [llength $header]"
        }
        set label [lindex $fields 0]
        if {![regexp {^run_\d+$} $label]} {
            zarin::fail "$path:$number names no run ('$label')"
        }
        set value [lindex $fields $column]
        if {![regexp $zarin::limits::numeric $value]} {
            zarin::fail "$path:$number: $result '$value' is not a number"
        }
        if {[matches [file join $folder $label conditions.yaml] $conditions]} {
            lappend found $value
        }
    }

    set point [join [lmap {key value} $conditions {string cat $key=$value}]]
    if {[llength $found] != 1} {
        zarin::fail "$path has [llength $found] runs at $point, where exactly one is expected"
    }
    return [lindex $found 0]
}

# Whether a run's conditions hold every given one. Numbers compare as
# numbers, names as text.
proc zarin::cace::matches {path conditions} {
    set run [read_conditions $path]
    dict for {key value} $conditions {
        if {![dict exists $run $key]} {
            zarin::fail "$path gives no $key"
        }
        set given [dict get $run $key]
        if {[string is double -strict $given] && [string is double -strict $value]
                ? $given != $value : $given ne $value} {
            return 0
        }
    }
    return 1
}

# conditions.yaml as CACE writes it, one key and one plain or quoted value a line
proc zarin::cace::read_conditions {path} {
    set found {}
    set number 0
    foreach line [zarin::limits::lines [zarin::limits::read_text $path]] {
        incr number
        if {![regexp {^(\w+): (?:'([^']*)'|([^'\s]\S*))$} $line -> key quoted plain]} {
            zarin::fail "$path:$number: cannot read '$line'"
        }
        dict set found $key [expr {$plain ne "" ? $plain : $quoted}]
    }
    if {![dict size $found]} {
        zarin::fail "$path is empty"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Table and verdict
# ----------------------------------------------------------------------------

proc zarin::cace::table {compared run values} {
    variable tolerance
    set lines [list "# Generated by zarin cace-check. CACE figures of $run against" \
        "# the tran bench of $values, each within [format %g [expr {$tolerance * 100}]] %." ""]
    set format "%-8s %-7s %12s %12s %9s  %s"
    lappend lines [format $format row corner CACE tran off result]
    foreach row $compared {
        set unit [dict get $row unit]
        lappend lines [format $format [dict get $row name] [dict get $row corner] \
            [string trim "[dict get $row cace] $unit"] [string trim "[dict get $row tran] $unit"] \
            [format "%+.2f %%" [expr {[dict get $row off] * 100}]] \
            [expr {[dict get $row agrees] ? "agrees" : "differs"}]]
    }
    return [join $lines \n]\n
}

proc zarin::cace::verdict {compared} {
    set differ {}
    foreach row $compared {
        if {![dict get $row agrees]} {
            lappend differ [format "%s at %s, CACE %s against %s (%+.2f %%)" [dict get $row name] \
                [dict get $row corner] [dict get $row cace] [dict get $row tran] [expr {[dict get $row off] * 100}]]
        }
    }
    set total [llength $compared]
    puts "cace-check: [expr {$total - [llength $differ]}] of $total figures agree"
    if {[llength $differ]} {
        zarin::fail "CACE differs from the tran bench: [join $differ {; }]"
    }
}
