# ============================================================================
# agreement.tcl -- sized drivers against ngspice on the tran bench
# ============================================================================

namespace eval zarin::agreement {
    # load, supply and clock of each case, as the tool is asked for them
    variable cases {
        2p         {-cload 2p  -vdd 0.4  -fclk 160k}
        10p        {-cload 10p -vdd 0.4  -fclk 160k}
        40p        {-cload 40p -vdd 0.4  -fclk 160k}
        10p_0.3v   {-cload 10p -vdd 0.3  -fclk 160k}
        20p_0.35v  {-cload 20p -vdd 0.35 -fclk 80k}
    }
    variable tolerance 0.25

    # The corners of each case. The worst corner is the slowest of the delay
    # check at the case's supply, of its nine corners at 0.4 V and of its
    # typical and yield corners below, and the yield corner is ss 27 C at the
    # yield row's supply with nominal devices.
    variable roles {typical worst yield hot}
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::agreement::command {args} {
    variable cases
    set root $zarin::size::root
    set options [dict create -kit sky130A -j [zarin::ngspice::cores] -o build/agreement.txt \
        -tables [zarin::char::default_folder] -pending [file join $root signoff pending] \
        -bench [file join $root benches tran.spice] \
        -limits [file join $root signoff driver.limits.toml] -runs build/agreement]
    set options [zarin::options $options $args]
    set jobs [dict get $options -j]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        zarin::fail "-j '$jobs' must be a whole number of at least 1"
    }
    set kit [zarin::kit::resolve [dict get $options -kit]]
    set limits [zarin::size::limits [dict get $options -limits]]
    set listed [listed_rows [dict get $options -pending]]
    set bench [bench_body [dict get $options -bench]]

    # Every case is sized by the size command in a process of its own, side
    # by side, and its params file is read back. A refused case has nothing
    # to simulate, and its figures count as misses that carry the refusal.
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

    # The model predicts each sized schematic at its corners, without the
    # wiring of a layout, since the schematic has none.
    set zarin::size::wired 0
    set contexts [zarin::size::contexts $kit [dict get $options -tables] \
        [concat [dict get $limits delay.corners] [dict get $limits yield.corners] tt_27 ff_85]]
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
        set design [dict get [zarin::size::read_params [file join $folder zd_driver.params]] design]
        set vdd   [zarin::units::parse [dict get $request -vdd] V -vdd]
        set cload [zarin::units::parse [dict get $request -cload] F -cload]
        set fclk  [zarin::units::parse [dict get $request -fclk] Hz -fclk]
        foreach point [points $contexts $design $limits $vdd $cload $fclk] {
            set run [file normalize [file join [dict get $options -runs] $key [dict get $point role]]]
            lassign [zarin::size::split_corner [dict get $point corner]] process temp
            zarin::ngspice::prepare $run [deck $kit $bench $process $temp [dict get $point vdd] $cload $fclk]
            zarin::ngspice::write_file [file join $run zd_driver.spice] [zarin::size::netlist $design]
            lappend folders $run
            lappend predictions [dict merge $point [dict create key $key folder $run]]
        }
    }
    zarin::ngspice::run_all $folders $jobs agreement

    # compare, tabulate and judge against the pending list
    set rows [compare $predictions]
    dict for {key reason} $refused {
        lappend rows [dict create key $key corner all figure all refused $reason ok 0]
    }
    set text [table $rows]
    zarin::ngspice::write_file [dict get $options -o] $text
    puts -nonewline $text
    judge $rows $listed
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
# The four points of one sized case, each a dict of its role, corner,
# supply and the model's figures there. The swing is predicted as a side of
# the row, from the hold check at ff 85 C: met where every hold has gate
# drive to spare.

proc zarin::agreement::points {contexts design limits vdd cload fclk} {
    variable roles
    lassign [zarin::size::conditions $limits $vdd] checks holds
    set delays {}
    foreach check $checks {
        lassign $check label name supply
        if {$label ne "delay" || abs($supply - $vdd) > 1e-9} {
            continue
        }
        set figures [zarin::size::model [dict get $contexts $name] $design $vdd $cload $fclk]
        lappend delays $name [dict get $figures delay]
    }
    set worst [lindex [zarin::size::worst $delays] 0]
    set yield_at [dict get $limits yield.at]
    set band [lindex [lsearch -inline -index 2 -real $holds $vdd] 3]
    set points {}
    foreach role $roles name [list tt_27 $worst [lindex [dict get $limits yield.corners] 0] ff_85] \
            supply [list $vdd $vdd [dict get $yield_at vdd] $vdd] {
        set figures [zarin::size::model [dict get $contexts $name] $design $supply $cload $fclk {} $band]
        set point [dict create role $role corner $name vdd $supply fall [dict get $figures fall] \
            rise [dict get $figures rise] energy [dict get $figures energy]]
        if {$role eq "hot"} {
            set spare [expr {min([dict get $figures hold_n], [dict get $figures hold_p], [dict get $figures hold_inb])}]
            dict set point hold $spare
            dict set point swing_limit [expr {100 * (1 - $band)}]
        }
        lappend points $point
    }
    return $points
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

proc zarin::agreement::deck {kit bench process temp vdd cload fclk} {
    set lines [list "* tran bench on a driver sized by zarin size driver"]
    lappend lines {*}[zarin::kit::model_lines $kit $process]
    lappend lines ".temp $temp" ".option seed=1" \
        ".param vdd=$vdd cload=$cload fclk=$fclk" ".include zd_driver.spice" $bench
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# Fall and rise at every point and energy at the typical one, each within
# the tolerance, and the swing at ff 85 C as a side of the row: the model's
# hold and the bench's swing must agree on whether the band is met.

proc zarin::agreement::compare {predictions} {
    variable tolerance
    set rows {}
    foreach point $predictions {
        set folder [dict get $point folder]
        set log [zarin::ngspice::read_file [file join $folder run.log]]
        set simulated [zarin::ngspice::figures $log {fall_ns rise_ns energy_pj swing_pct} $folder/run.log]
        set corner [expr {[dict get $point role] eq "yield" ? "yield" : [dict get $point corner]}]
        set where [dict create key [dict get $point key] corner $corner \
            at "[dict get $point corner] [format %.2f [dict get $point vdd]] V"]
        set figures {fall fall_ns 1e-9 rise rise_ns 1e-9}
        if {[dict get $point role] eq "typical"} {
            lappend figures energy energy_pj 1e-12
        }
        foreach {name bench scale} $figures {
            set predicted [expr {[dict get $point $name] / $scale}]
            set value [dict get $simulated $bench]
            if {$value <= 0} {
                zarin::fail "$bench at [dict get $where at] of case [dict get $point key] is $value in $folder/run.log, so no ratio can be formed"
            }
            set ratio [expr {$predicted / $value}]
            lappend rows [dict merge $where [dict create figure $name predicted $predicted \
                simulated $value ratio $ratio ok [expr {abs($ratio - 1) <= $tolerance}]]]
        }
        if {[dict get $point role] eq "hot"} {
            lappend rows [dict merge $where [side [dict get $point hold] [dict get $simulated swing_pct] \
                [dict get $point swing_limit]]]
        }
    }
    return $rows
}

# the swing row as a side: the model meets it with gate drive to spare, the
# bench with a swing at or above the limit
proc zarin::agreement::side {hold swing limit} {
    foreach value [list $hold $swing $limit] {
        if {![string is double -strict $value]} {
            zarin::fail "swing side cannot be formed from '$value'"
        }
    }
    set model [expr {$hold >= 0}]
    set bench [expr {$swing >= $limit}]
    return [dict create figure swing predicted $hold simulated $swing limit $limit \
        model $model bench $bench ok [expr {$model == $bench}]]
}

proc zarin::agreement::table {rows} {
    variable tolerance
    set lines [list "# Generated by zarin agreement. Predicted against simulated, tran bench on" \
        "# the sized schematic, model without wiring." ""]
    lappend lines [format "%-10s %-7s %-15s %-7s %11s %11s %7s  %s" case corner at figure predicted simulated ratio result]
    foreach row $rows {
        set lead [list [dict get $row key] [dict get $row corner]]
        if {[dict exists $row refused]} {
            lappend lines [format "%-10s %-7s %-15s %-7s %11s %11s %7s  %s" {*}$lead - all - - - \
                "miss, refused by the tool: [dict get $row refused]"]
            continue
        }
        set at [dict get $row at]
        if {[dict get $row figure] eq "swing"} {
            set said [expr {[dict get $row model] ? "met" : "missed"}]
            set seen [expr {[dict get $row bench] ? "met" : "missed"}]
            lappend lines [format "%-10s %-7s %-15s %-7s %9.3f V %9.3f %% %7s  %s" {*}$lead $at swing \
                [dict get $row predicted] [dict get $row simulated] - \
                "[expr {[dict get $row ok] ? "same side" : "miss"}] of [format %.0f [dict get $row limit]] %, model $said, bench $seen"]
            continue
        }
        set unit [expr {[dict get $row figure] eq "energy" ? "pJ" : "ns"}]
        lappend lines [format "%-10s %-7s %-15s %-7s %8.3f %-2s %8.3f %-2s %7.3f  %s" {*}$lead $at \
            [dict get $row figure] [dict get $row predicted] $unit [dict get $row simulated] $unit [dict get $row ratio] \
            [expr {[dict get $row ok] ? "within [expr {round(100 * $tolerance)}] %" : "miss"}]]
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------
# A miss must stand in the pending list as zarin:agreement:CASE:CORNER:FIGURE,
# and a listed row must still miss, so the list holds exactly what is open.
# A refused case stands as zarin:agreement:CASE:all:all.

proc zarin::agreement::listed_rows {path} {
    set rows {}
    foreach line [split [zarin::ngspice::read_file $path] \n] {
        if {[regexp {^\s*zarin:agreement:(\S+)} $line -> name]} {
            if {[llength [split $name :]] != 3} {
                zarin::fail "pending row zarin:agreement:$name is not of the form zarin:agreement:CASE:CORNER:FIGURE"
            }
            lappend rows $name
        }
    }
    return $rows
}

proc zarin::agreement::judge {rows listed} {
    set problems {}
    set misses 0
    set seen {}
    foreach row $rows {
        set name [dict get $row key]:[dict get $row corner]:[dict get $row figure]
        lappend seen $name
        if {![dict get $row ok]} {
            incr misses
            if {$name in $listed} {
                continue
            }
            if {[dict exists $row refused]} {
                lappend problems "unlisted miss zarin:agreement:$name, refused: [dict get $row refused]"
            } elseif {[dict get $row figure] eq "swing"} {
                lappend problems [format "unlisted miss zarin:agreement:%s, hold %.3f V, swing %.3f %% against %.0f %%" \
                    $name [dict get $row predicted] [dict get $row simulated] [dict get $row limit]]
            } else {
                lappend problems [format "unlisted miss zarin:agreement:%s, predicted %.3f, simulated %.3f, ratio %.3f" \
                    $name [dict get $row predicted] [dict get $row simulated] [dict get $row ratio]]
            }
        } elseif {$name in $listed} {
            lappend problems "zarin:agreement:$name is listed but now agrees, remove its row"
        }
    }
    foreach name $listed {
        if {$name ni $seen} {
            lappend problems "zarin:agreement:$name is listed but is no comparison of this run"
        }
    }
    set total [llength $rows]
    puts "agreement: [expr {$total - $misses}] of $total within the window, $misses listed as misses"
    if {[llength $problems]} {
        zarin::fail [join $problems \n]
    }
}
