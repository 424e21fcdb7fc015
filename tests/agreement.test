# ============================================================================
# agreement.test -- judging and tables of the agreement comparison
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval agreetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests agreement[pid]]
    variable cases [file join $root tests cases]
}
lappend auto_path [file join $agreetest::root lib]
package require zarin

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc agreetest::refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "ZARIN"} {
            return "not a ZARIN error: $message"
        }
        return $message
    }
    return ok
}

proc agreetest::write {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a run folder whose run.log is a case file
proc agreetest::run_with {case} {
    variable scratch
    variable cases
    set folder [file join $scratch run]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases $case] [file join $folder run.log]
    return $folder
}

# one row of the comparison with the ratio formed as the command forms it
proc agreetest::row {key figure predicted simulated {corner tt_27}} {
    set ratio [expr {$predicted / $simulated}]
    dict create key $key corner $corner figure $figure predicted $predicted simulated $simulated \
        ratio $ratio ok [expr {abs($ratio - 1) <= $zarin::agreement::tolerance}]
}

proc agreetest::judged {rows listed} {
    set message [refusal {zarin::agreement::judge $rows $listed}]
    return [lindex [split $message \n] 0]
}

# one point of a case, as the command predicts it
proc agreetest::point {folder role args} {
    dict merge [dict create key 10p role $role corner tt_27 vdd 0.4 folder $folder \
        fall 1.2e-8 rise 1.0e-8 energy 3e-12] $args
}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

test agreement-1.1 {a ratio just inside 25 % agrees on either side} -body {
    list [dict get [agreetest::row 10p fall 1.249 1.0] ok] [dict get [agreetest::row 10p fall 0.751 1.0] ok]
} -result {1 1}

test agreement-1.2 {a ratio just past 25 % misses on either side} -body {
    list [dict get [agreetest::row 10p fall 1.251 1.0] ok] [dict get [agreetest::row 10p fall 0.749 1.0] ok]
} -result {0 0}

# ----------------------------------------------------------------------------
# Swing as a side of the row
# ----------------------------------------------------------------------------
# The model meets the row with gate drive to spare at ff 85 C, the bench
# with a swing at or above the limit. Both sides must be the same.

test agreement-1.3 {model and bench both just meeting the row agree} -body {
    dict get [zarin::agreement::side 0.001 95.0 95] ok
} -result 1

test agreement-1.4 {model and bench both just missing the row agree} -body {
    dict get [zarin::agreement::side -0.001 94.99 95] ok
} -result 1

test agreement-1.5 {a model that meets the row where the bench misses it is a miss} -body {
    dict get [zarin::agreement::side 0.001 94.99 95] ok
} -result 0

test agreement-1.6 {a model that misses the row where the bench meets it is a miss} -body {
    dict get [zarin::agreement::side -0.001 95.0 95] ok
} -result 0

test agreement-1.7 {a garbled swing fails} -body {
    agreetest::refusal {zarin::agreement::side 0.01 high 95}
} -result {swing side cannot be formed from 'high'}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

test agreement-2.1 {every figure within the window passes with nothing listed} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.1] [agreetest::row 2p rise 1.0 0.9]] {}
} -result ok

test agreement-2.2 {an unlisted miss fails and names its row and figures} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.5] [agreetest::row 2p rise 1.0 1.0]] {}
} -result {unlisted miss zarin:agreement:2p:tt_27:fall, predicted 1.000, simulated 1.500, ratio 0.667}

test agreement-2.3 {a listed miss passes} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.5 yield]] {2p:yield:fall}
} -result ok

test agreement-2.4 {a listed row that agrees again fails} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.0]] {2p:tt_27:fall}
} -result {zarin:agreement:2p:tt_27:fall is listed but now agrees, remove its row}

test agreement-2.5 {a listed row of no comparison fails} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.0]] {80p:tt_27:fall}
} -result {zarin:agreement:80p:tt_27:fall is listed but is no comparison of this run}

test agreement-2.6 {a refused case is a miss that carries its reason} -body {
    agreetest::judged [list [dict create key 10p_0.3v corner all figure all refused {hold short} ok 0]] {}
} -result {unlisted miss zarin:agreement:10p_0.3v:all:all, refused: hold short}

test agreement-2.7 {the pending list's agreement rows are read, other rows are not} -body {
    zarin::agreement::listed_rows [file join $agreetest::cases agreement_pending]
} -result {40p:ss_m20:rise}

test agreement-2.8 {a missing pending list fails} -body {
    agreetest::refusal {zarin::agreement::listed_rows [file join $agreetest::scratch none]}
} -match glob -result {cannot read *none}

test agreement-2.9 {a pending row without its corner fails} -body {
    set path [agreetest::write short_pending "zarin:agreement:40p:rise   misses\n"]
    agreetest::refusal {zarin::agreement::listed_rows $path}
} -result {pending row zarin:agreement:40p:rise is not of the form zarin:agreement:CASE:CORNER:FIGURE}

test agreement-2.10 {a swing miss names the hold and the swing} -body {
    set row [dict merge [dict create key 10p corner ff_85] [zarin::agreement::side 0.02 94.96 95]]
    agreetest::judged [list $row] {}
} -result {unlisted miss zarin:agreement:10p:ff_85:swing, hold 0.020 V, swing 94.960 % against 95 %}

# ----------------------------------------------------------------------------
# Simulated figures
# ----------------------------------------------------------------------------

test agreement-3.1 {a run log without the energy figure fails} -body {
    set folder [agreetest::run_with agreement_no_energy.txt]
    agreetest::refusal {zarin::agreement::compare [list [agreetest::point $folder typical]]}
} -match glob -result {figure energy_pj is missing from *}

test agreement-3.2 {a garbled figure in a run log fails} -body {
    set folder [agreetest::run_with agreement_garbled.txt]
    agreetest::refusal {zarin::agreement::compare [list [agreetest::point $folder typical]]}
} -match glob -result {figure rise_ns is not a number in *}

test agreement-3.3 {ratios are predicted over simulated, in the bench's units} -body {
    set folder [agreetest::run_with agreement_ratios.txt]
    set rows [zarin::agreement::compare [list [agreetest::point $folder typical]]]
    lmap row $rows {format %.3f [dict get $row ratio]}
} -result {1.200 0.500 1.500}

test agreement-3.4 {energy is compared at the typical point only, swing at ff 85 C only} -body {
    set folder [agreetest::run_with agreement_ratios.txt]
    set rows [zarin::agreement::compare [list [agreetest::point $folder worst corner ss_m20] \
        [agreetest::point $folder yield corner ss_27 vdd 0.3] \
        [agreetest::point $folder hot corner ff_85 hold 0.05 swing_limit 95.0]]]
    lmap row $rows {string cat [dict get $row corner] : [dict get $row figure]}
} -result {ss_m20:fall ss_m20:rise yield:fall yield:rise ff_85:fall ff_85:rise ff_85:swing}

# ----------------------------------------------------------------------------
# Params file
# ----------------------------------------------------------------------------

test agreement-4.1 {a params file is read back as it was written} -body {
    set result [dict create kit sky130A vdd 0.4 cload 1e-11 fclk 160000.0 \
        design [zarin::size::drawn_design] \
        typical {fall 8e-9 rise 9e-9 energy 2.2e-12 vgn 0.77 vgp -0.37}]
    set path [agreetest::write drawn.params [zarin::size::params $result]]
    set back [zarin::size::read_params $path]
    list [dict get $back design cb_side_um] [dict get $back design devices MUP] [dict get $back predicted rise]
} -result {31.4 {4 0.5 1} 9e-09}

test agreement-4.2 {a params file without MIN fails} -body {
    set text [zarin::ngspice::read_file [file join $agreetest::scratch drawn.params]]
    set path [agreetest::write no_min.params [regsub -line {^MIN .*$} $text ""]]
    agreetest::refusal {zarin::size::read_params $path}
} -match glob -result {*gives no size for MIN}

test agreement-4.3 {a garbled device line fails} -body {
    set text [zarin::ngspice::read_file [file join $agreetest::scratch drawn.params]]
    set path [agreetest::write bad_width.params [regsub -line {^MN .*$} $text "MN       w wide     l 0.35   nf 4"]]
    agreetest::refusal {zarin::size::read_params $path}
} -match glob -result {*device line 'MN * cannot be used}

cleanupTests
