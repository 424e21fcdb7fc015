# ============================================================================
# runner.test -- listed misses in the suite runner
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

# ----------------------------------------------------------------------------
# Scratch suite
# ----------------------------------------------------------------------------
# A copy of all.tcl runs in a child tclsh on a folder of its own, so its
# counts stay out of this suite. The folder holds one failing and one passing
# case.

set tests_folder   [file dirname [file normalize [info script]]]
set scratch_folder [file join [file dirname $tests_folder] build tests runner]
file delete -force $scratch_folder
file mkdir $scratch_folder
file copy [file join $tests_folder all.tcl] $scratch_folder

set channel [open [file join $scratch_folder scratch.test] w]
puts $channel {
    package require tcltest 2.5
    namespace import ::tcltest::*
    test scratch-1.1 {fails} -body {expr {1 + 1}} -result 3
    test scratch-1.2 {passes} -body {expr {1 + 1}} -result 2
    cleanupTests
}
close $channel

# Run the scratch suite against a pending file holding the given rows, and
# return its exit code with the lines about listed misses and the totals.
proc scratch_suite {rows} {
    global scratch_folder
    set pending [file join $scratch_folder pending]
    set channel [open $pending w]
    puts $channel "# pending -- scratch list\n"
    foreach row $rows {
        puts $channel [format {%-26s case fails} $row]
    }
    close $channel

    set code 0
    if {[catch {exec env ZARIN_PENDING=$pending [info nameofexecutable] \
            [file join $scratch_folder all.tcl] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    set summary [list $code]
    foreach line [split $output \n] {
        if {[string match {*listed miss*} $line] || [string match {* passed, * failed} $line]} {
            lappend summary $line
        }
    }
    return $summary
}

# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

test runner-1.1 {a listed failure is a listed miss and the suite passes} -body {
    scratch_suite {zarin:miss zarin:miss:scratch-1.1}
} -result {0 {listed miss scratch-1.1} {1 listed misses} {1 passed, 0 failed}}

test runner-1.2 {an unlisted failure fails the suite} -body {
    scratch_suite {zarin:miss}
} -result {1 {0 listed misses} {1 passed, 1 failed}}

test runner-1.3 {a listed case that passes fails the suite} -body {
    scratch_suite {zarin:miss:scratch-1.1 zarin:miss:scratch-1.2}
} -result {1 {listed miss scratch-1.1} {listed miss scratch-1.2 passes, remove its row} {1 listed misses} {1 passed, 1 failed}}

test runner-1.4 {a listed name without a test fails the suite} -body {
    scratch_suite {zarin:miss:scratch-1.1 zarin:miss:scratch-9.1}
} -result {1 {listed miss scratch-1.1} {listed miss scratch-9.1 has no test, remove its row} {1 listed misses} {1 passed, 1 failed}}

test runner-1.5 {a missing pending file fails the suite} -body {
    file delete [file join $scratch_folder pending]
    catch {exec env ZARIN_PENDING=[file join $scratch_folder pending] \
        [info nameofexecutable] [file join $scratch_folder all.tcl] 2>@1} output options
    lassign [dict get $options -errorcode] kind process code
    list $kind $code [string match {cannot read the pending list*} $output]
} -result {CHILDSTATUS 1 1}

cleanupTests
