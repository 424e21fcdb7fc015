# ============================================================================
# all.tcl -- run every tcltest file of the project
# ============================================================================

package require tcltest 2.5

set folder [file dirname [file normalize [info script]]]
tcltest::configure -testdir $folder {*}$argv

# Counters must run across files, so they are kept from being reset and
# printed by the cleanupTests call at the end of each file.
set tcltest::testSingleFile false

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
# A failing case stays in the suite while signoff/pending lists it as
# zarin:miss:NAME. ZARIN_PENDING points at another copy of that file.

namespace eval listing {
    variable listed  {}
    variable seen    {}
    variable passed  {}
    variable failed  {}
}

if {[info exists env(ZARIN_PENDING)]} {
    set pending [file normalize $env(ZARIN_PENDING)]
} else {
    set pending [file join [file dirname $folder] signoff pending]
}
if {[catch {open $pending r} channel]} {
    puts "cannot read the pending list: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*zarin:miss:(\S+)} $line -> name]} {
        lappend listing::listed $name
    }
}
close $channel

# The wrapper is put in place before any test file imports tcltest::test, so
# every file gets it. It tallies the outcome of each test by name.
rename ::tcltest::test ::tcltest::PlainTest

proc ::tcltest::test {name args} {
    variable numTests
    set passed $numTests(Passed)
    set failed $numTests(Failed)
    catch {uplevel 1 [list ::tcltest::PlainTest $name {*}$args]} result options
    lappend ::listing::seen $name
    if {$numTests(Passed) > $passed} {
        lappend ::listing::passed $name
    }
    if {$numTests(Failed) > $failed} {
        lappend ::listing::failed $name
    }
    return -options $options $result
}

# ----------------------------------------------------------------------------
# Test files
# ----------------------------------------------------------------------------

set broken 0
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: $message"
        incr broken
    }
}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

set misses 0
set stale  0
foreach name $listing::failed {
    if {$name in $listing::listed} {
        puts "listed miss $name"
        incr misses
    }
}
foreach name $listing::listed {
    if {$name ni $listing::seen} {
        puts "listed miss $name has no test, remove its row"
        incr stale
    } elseif {$name in $listing::passed} {
        puts "listed miss $name passes, remove its row"
        incr stale
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) - $misses + $broken + $stale}]
puts "$misses listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
