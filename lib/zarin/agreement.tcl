# ============================================================================
# agreement.tcl -- sized drivers against ngspice on the tran bench
# ============================================================================

namespace eval zarin::agreement {
    # load, supply and clock of each case, as the tool is asked for them
    variable cases {
        2p       {-cload 2p  -vdd 0.4 -fclk 160k}
        10p      {-cload 10p -vdd 0.4 -fclk 160k}
        40p      {-cload 40p -vdd 0.4 -fclk 160k}
        10p_0.3v {-cload 10p -vdd 0.3 -fclk 160k}
    }
    variable tolerance 0.25

    # figure of the tool, bench figure and the bench's scale
    variable compared {
        fall   fall   fall_ns   1e-9
        rise   rise   rise_ns   1e-9
        energy energy energy_pj 1e-12
    }
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::agreement::command {args} {
    variable cases
    set root $zarin::size::root
    set options [dict create -kit sky130A -j [zarin::ngspice::cores] -o build/agreement.txt \
        -tables build/char -pending [file join $root signoff pending] \
        -bench [file join $root benches tran.spice] \
        -limits [file join $root signoff driver.limits.toml] -runs build/agreement]
    while {[llength $args]} {
        set args [lassign $args option]
        if {![dict exists $options $option]} {
            zarin::fail "unknown option '$option'"
        }
        if {![llength $args]} {
            zarin::fail "$option needs a value"
        }
        set args [lassign $args value]
        dict set options $option $value
    }
    set jobs [dict get $options -j]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        zarin::fail "-j '$jobs' must be a whole number of at least 1"
    }
    set kit [zarin::kit::resolve [dict get $options -kit]]
    zarin::size::limits [dict get $options -limits]
    set listed [listed_rows [dict get $options -pending]]
    set bench [bench_body [dict get $options -bench]]

    # Every case is sized by the size command in a process of its own, side
    # by side, and its params file is read back. A refused case has nothing
    # to simulate, and its three figures count as misses that carry the
    # refusal.
    set tool [file join $root bin zarin]
    set sizings {}
    foreach {key request} $cases {
        set folder [file normalize [file join [dict get $options -runs] $key size]]
        zarin::ngspice::prepare_command $folder [list [info nameofexecutable] $tool size driver \
            {*}$request -kit [dict get $options -kit] \
            -tables [file normalize [dict get $options -tables]] \
            -limits [file normalize [dict get $options -limits]] -o zd_driver.params]
        lappend sizings $folder
    }
    set failed [zarin::ngspice::run_all $sizings $jobs "agreement sizing" 1]

    set folders {}
    set predictions {}
    set refused {}
    foreach {key request} $cases folder $sizings {
        if {[dict exists $failed $folder]} {
            set log [zarin::ngspice::read_file [file join $folder run.log]]
            if {![regexp -line {^zarin size: (.*)$} $log -> reason]} {
                zarin::fail "the sizing of case $key failed without a refusal, see $folder/run.log"
            }
            puts "agreement: case $key refused, $reason"
            dict set refused $key $reason
            continue
        }
        set params [zarin::size::read_params [file join $folder zd_driver.params]]
        dict set predictions $key [dict get $params predicted]
        set vdd   [zarin::units::parse [dict get $request -vdd] V -vdd]
        set cload [zarin::units::parse [dict get $request -cload] F -cload]
        set fclk  [zarin::units::parse [dict get $request -fclk] Hz -fclk]
        set run [file normalize [file join [dict get $options -runs] $key tran]]
        zarin::ngspice::prepare $run [deck $kit $bench $vdd $cload $fclk]
        zarin::ngspice::write_file [file join $run zd_driver.spice] \
            [zarin::size::netlist [dict get $params design]]
        lappend folders $run
    }
    zarin::ngspice::run_all $folders $jobs agreement

    # compare, tabulate and judge against the pending list
    set rows [compare $predictions $folders]
    dict for {key reason} $refused {
        foreach figure {fall rise energy} {
            lappend rows [dict create key $key figure $figure refused $reason ok 0]
        }
    }
    set text [table $rows]
    zarin::ngspice::write_file [dict get $options -o] $text
    puts -nonewline $text
    judge $rows $listed
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The bench's title line is replaced, and a fragment that it includes is
# named by its absolute path, since the run folder is elsewhere.

proc zarin::agreement::bench_body {path} {
    set text [zarin::ngspice::read_file $path]
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$} $line -> name]
                && [file pathtype $name] eq "relative"} {
            set name [file join $folder $name]
            if {![file readable $name]} {
                zarin::fail "cannot read $name, included by $path"
            }
            set line ".include $name"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc zarin::agreement::deck {kit bench vdd cload fclk} {
    set lines [list "* tran bench on a driver sized by zarin size driver"]
    lappend lines {*}[zarin::kit::model_lines $kit tt]
    lappend lines ".temp 27" ".option seed=1" \
        ".param vdd=$vdd cload=$cload fclk=$fclk" ".include zd_driver.spice" $bench
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc zarin::agreement::compare {predictions folders} {
    variable compared
    variable tolerance
    set rows {}
    foreach {key prediction} $predictions folder $folders {
        set log [zarin::ngspice::read_file [file join $folder run.log]]
        set simulated [zarin::ngspice::figures $log {fall_ns rise_ns energy_pj} $folder/run.log]
        foreach {name tool bench scale} $compared {
            set predicted [expr {[dict get $prediction $tool] / $scale}]
            set value [dict get $simulated $bench]
            if {$value <= 0} {
                zarin::fail "$bench of case $key is $value in $folder/run.log, so no ratio can be formed"
            }
            set ratio [expr {$predicted / $value}]
            lappend rows [dict create key $key figure $name predicted $predicted \
                simulated $value ratio $ratio ok [expr {abs($ratio - 1) <= $tolerance}]]
        }
    }
    return $rows
}

proc zarin::agreement::table {rows} {
    variable tolerance
    set lines [list "# Generated by zarin agreement. Predicted against simulated, tt 27 C," \
        "# tran bench on the sized schematic." ""]
    lappend lines [format "%-10s %-7s %11s %11s %7s  %s" case figure predicted simulated ratio result]
    foreach row $rows {
        if {[dict exists $row refused]} {
            lappend lines [format "%-10s %-7s %11s %11s %7s  %s" [dict get $row key] [dict get $row figure] \
                - - - "miss, refused by the tool"]
            continue
        }
        set unit [expr {[dict get $row figure] eq "energy" ? "pJ" : "ns"}]
        lappend lines [format "%-10s %-7s %8.3f %-2s %8.3f %-2s %7.3f  %s" \
            [dict get $row key] [dict get $row figure] \
            [dict get $row predicted] $unit [dict get $row simulated] $unit [dict get $row ratio] \
            [expr {[dict get $row ok] ? "within [expr {round(100 * $tolerance)}] %" : "miss"}]]
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------
# A miss must stand in the pending list as zarin:agreement:CASE:FIGURE, and a
# listed row must still miss, so the list holds exactly what is open.

proc zarin::agreement::listed_rows {path} {
    set rows {}
    foreach line [split [zarin::ngspice::read_file $path] \n] {
        if {[regexp {^\s*zarin:agreement:([^:\s]+):(\S+)} $line -> key figure]} {
            lappend rows $key:$figure
        }
    }
    return $rows
}

proc zarin::agreement::judge {rows listed} {
    set problems {}
    set misses 0
    set seen {}
    foreach row $rows {
        set name [dict get $row key]:[dict get $row figure]
        lappend seen $name
        if {![dict get $row ok]} {
            incr misses
            if {$name ni $listed && [dict exists $row refused]} {
                lappend problems "unlisted miss zarin:agreement:$name, refused: [dict get $row refused]"
            } elseif {$name ni $listed} {
                lappend problems [format "unlisted miss zarin:agreement:%s, predicted %.3f, simulated %.3f, ratio %.3f" \
                    $name [dict get $row predicted] [dict get $row simulated] [dict get $row ratio]]
            }
        } elseif {$name in $listed} {
            lappend problems "zarin:agreement:$name is listed but now agrees, remove its row"
        }
    }
    foreach name $listed {
        if {$name ni $seen} {
            lappend problems "zarin:agreement:$name is listed but is no case of the comparison"
        }
    }
    set total [llength $rows]
    puts "agreement: [expr {$total - $misses}] of $total within the window, $misses listed as misses"
    if {[llength $problems]} {
        zarin::fail [join $problems \n]
    }
}
