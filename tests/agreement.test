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
proc agreetest::row {key figure predicted simulated} {
    set ratio [expr {$predicted / $simulated}]
    dict create key $key figure $figure predicted $predicted simulated $simulated \
        ratio $ratio ok [expr {abs($ratio - 1) <= $zarin::agreement::tolerance}]
}

proc agreetest::judged {rows listed} {
    set message [refusal {zarin::agreement::judge $rows $listed}]
    return [lindex [split $message \n] 0]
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
# Pending rows
# ----------------------------------------------------------------------------

test agreement-2.1 {every figure within the window passes with nothing listed} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.1] [agreetest::row 2p rise 1.0 0.9]] {}
} -result ok

test agreement-2.2 {an unlisted miss fails and names its row and figures} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.5] [agreetest::row 2p rise 1.0 1.0]] {}
} -result {unlisted miss zarin:agreement:2p:fall, predicted 1.000, simulated 1.500, ratio 0.667}

test agreement-2.3 {a listed miss passes} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.5]] {2p:fall}
} -result ok

test agreement-2.4 {a listed row that agrees again fails} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.0]] {2p:fall}
} -result {zarin:agreement:2p:fall is listed but now agrees, remove its row}

test agreement-2.5 {a listed row of no case fails} -body {
    agreetest::judged [list [agreetest::row 2p fall 1.0 1.0]] {80p:fall}
} -result {zarin:agreement:80p:fall is listed but is no case of the comparison}

test agreement-2.6 {a refused case is a miss that carries its reason} -body {
    agreetest::judged [list [dict create key 10p_0.3v figure rise refused {hold short} ok 0]] {}
} -result {unlisted miss zarin:agreement:10p_0.3v:rise, refused: hold short}

test agreement-2.7 {the pending list's agreement rows are read, other rows are not} -body {
    zarin::agreement::listed_rows [file join $agreetest::cases agreement_pending]
} -result {40p:rise}

test agreement-2.8 {a missing pending list fails} -body {
    agreetest::refusal {zarin::agreement::listed_rows [file join $agreetest::scratch none]}
} -match glob -result {cannot read *none}

# ----------------------------------------------------------------------------
# Simulated figures
# ----------------------------------------------------------------------------

test agreement-3.1 {a run log without the energy figure fails} -body {
    set folder [agreetest::run_with agreement_no_energy.txt]
    agreetest::refusal {zarin::agreement::compare {10p {fall 1e-8 rise 1e-8 energy 1e-12}} [list $folder]}
} -match glob -result {figure energy_pj is missing from *}

test agreement-3.2 {a garbled figure in a run log fails} -body {
    set folder [agreetest::run_with agreement_garbled.txt]
    agreetest::refusal {zarin::agreement::compare {10p {fall 1e-8 rise 1e-8 energy 1e-12}} [list $folder]}
} -match glob -result {figure rise_ns is not a number in *}

test agreement-3.3 {ratios are predicted over simulated, in the bench's units} -body {
    set folder [agreetest::run_with agreement_ratios.txt]
    set rows [zarin::agreement::compare {10p {fall 1.2e-8 rise 1.0e-8 energy 3e-12}} [list $folder]]
    lmap row $rows {format %.3f [dict get $row ratio]}
} -result {1.200 0.500 1.500}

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
