# ============================================================================
# char.test -- device tables, their reader and second sources
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval chartest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tables [file join $root build char]
    variable scratch [file join $root build tests char[pid]]
    variable cases [file join $root tests cases]

    variable width 5
    variable length 0.35
}
lappend auto_path [file join $chartest::root lib]
package require zarin
set chartest::kit [zarin::kit::resolve sky130A]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc chartest::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc chartest::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A case is placed where the nfet's tt 27 C table of its kind belongs, in a
# folder named after the case, with the kit's own model path filled in.
proc chartest::place {case} {
    variable scratch
    variable cases
    variable kit
    variable length
    global env
    regexp {\.([a-z]+)\.tsv$} $case -> kind
    set folder [file join $scratch [file rootname [file rootname $case]]]
    set path [zarin::char::table_path $folder $kit nfet_01v8_lvt $length tt 27 $kind]
    write $path [string map [list @PDK_ROOT@ $env(PDK_ROOT)] [read [file join $cases $case]]]
    return $folder
}

proc chartest::load_case {case} {
    variable kit
    variable length
    regexp {\.([a-z]+)\.tsv$} $case -> kind
    zarin::char::load [place $case] $kit nfet_01v8_lvt $length tt 27 $kind
}

proc chartest::table {device kind {corner tt} {temp 27}} {
    variable tables
    variable kit
    variable length
    zarin::char::load $tables $kit $device $length $corner $temp $kind
}

# A table written by the tool's own writer with cells from a script, read
# back through the loader.
proc chartest::synthetic {name kind script} {
    variable scratch
    variable kit
    variable length
    set header [zarin::char::identity $kit nfet_01v8_lvt $length tt 27 $kind]
    if {$kind eq "cj"} {
        dict set header ca 2.0e-15
        dict set header cp 1.5e-16
        dict set header cgd 1.6e-16
        set axis [dict get $header vr]
        set names {cdd cjd}
    } else {
        set axis [zarin::char::grid [dict get $header vgs]]
        set names [dict get $header vds]
    }
    set rows {}
    for {set row 0} {$row < [llength $axis]} {incr row} {
        set cells [list [lindex $axis $row]]
        for {set column 0} {$column < [llength $names]} {incr column} {
            lappend cells [apply [list {row column} $script] $row $column]
        }
        lappend rows $cells
    }
    set folder [file join $scratch $name]
    set path [zarin::char::table_path $folder $kit nfet_01v8_lvt $length tt 27 $kind]
    set columns [list [expr {$kind eq "cj" ? "vr" : "vgs"}] {*}$names]
    write $path [zarin::char::table_text $header $columns $rows]
    zarin::char::load $folder $kit nfet_01v8_lvt $length tt 27 $kind
}

proc chartest::round {values} {
    lmap value $values {format %.6g $value}
}

proc chartest::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}] %"
}

# a cell of a table file, read without the reader
proc chartest::cell {path axis column} {
    set lines [split [read $path] \n]
    set names [split [lindex $lines [lsearch -regexp $lines {^v[a-z]+\t}]] \t]
    set index [lsearch -exact $names $column]
    foreach line $lines {
        set cells [split $line \t]
        if {[lindex $cells 0] eq $axis} {
            return [lindex $cells $index]
        }
    }
    error "$path has no row $axis"
}

proc chartest::errors {script} {
    set messages {}
    foreach arguments $script {
        if {![catch {zarin::char::command {*}$arguments} message]} {
            set message "accepted"
        }
        lappend messages $message
    }
    return $messages
}

# ----------------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------------

test char-1.1 {a missing table names the zarin char command that builds it} -body {
    zarin::char::load [file join $chartest::scratch empty] $chartest::kit nfet_01v8_lvt 0.35 ss -20 cgg
} -returnCodes error -match glob -result {table */empty/sky130A/nfet_01v8_lvt_l0.35_ss_m20.cgg.tsv is missing,\
zarin char nfet_01v8_lvt pfet_01v8_lvt -l 0.35 -kit sky130A builds it}

test char-1.2 {a cell that is not a number is an error naming the table, line and column} -body {
    chartest::load_case char_garbled_number.id.tsv
} -returnCodes error -match glob -result {table */char_garbled_number/sky130A/nfet_01v8_lvt_l0.35_tt_27.id.tsv\
is garbled: line 17, column 0.01: '2.26327.20e-15' is not a number}

test char-1.3 {a short row is an error} -body {
    chartest::load_case char_garbled_short.id.tsv
} -returnCodes error -match glob -result {table */char_garbled_short/*.id.tsv is garbled: line 17 has 12 cells, expected 13}

test char-1.4 {a missing header key is an error} -body {
    chartest::load_case char_garbled_key.id.tsv
} -returnCodes error -match glob -result {table */char_garbled_key/*.id.tsv is garbled: header key temp is missing}

test char-1.5 {an axis that does not rise is an error} -body {
    chartest::load_case char_garbled_unsorted.id.tsv
} -returnCodes error -match glob -result {table */char_garbled_unsorted/*.id.tsv is garbled: line 18: vgs -0.59 does not rise from -0.58}

test char-1.6 {a table with too few rows is an error} -body {
    chartest::load_case char_garbled_rows.id.tsv
} -returnCodes error -match glob -result {table */char_garbled_rows/*.id.tsv is garbled: it has 3 rows, expected 181 (vgs -0.6 to 1.2 V)}

test char-1.7 {a file without the title line is refused} -body {
    chartest::load_case char_garbled_title.id.tsv
} -returnCodes error -match glob -result {table */char_garbled_title/*.id.tsv is garbled: its first line is not '# zarin char table'}

test char-1.8 {a MIM figure that is not a number is an error} -body {
    chartest::load_case char_garbled_mim.cj.tsv
} -returnCodes error -match glob -result {table */char_garbled_mim/*.cj.tsv is garbled: header key ca is not a number: 2.0e-15 F}

# ----------------------------------------------------------------------------
# Headers that do not match the request
# ----------------------------------------------------------------------------

test char-2.1 {a table of another corner is refused} -body {
    chartest::load_case char_mismatch_corner.id.tsv
} -returnCodes error -match glob -result {table */char_mismatch_corner/*.id.tsv does not match the request:\
corner is 'ss' in the table, 'tt' was requested}

test char-2.2 {a table of another device is refused} -body {
    chartest::load_case char_mismatch_device.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_device/* does not match the request:\
device is 'pfet_01v8_lvt' in the table, 'nfet_01v8_lvt' was requested}

test char-2.3 {a table of another length is refused} -body {
    chartest::load_case char_mismatch_l.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_l/* does not match the request: l is '0.5' in the table, '0.35' was requested}

test char-2.4 {a table of another temperature is refused} -body {
    chartest::load_case char_mismatch_temp.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_temp/* does not match the request: temp is '85' in the table, '27' was requested}

test char-2.5 {a table of another kit is refused} -body {
    chartest::load_case char_mismatch_kit.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_kit/* does not match the request: kit is 'nokit' in the table, 'sky130A' was requested}

test char-2.6 {a table of another drive step is refused} -body {
    chartest::load_case char_mismatch_vgs.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_vgs/* does not match the request:\
vgs is '-0.6 1.2 0.02' in the table, '-0.6 1.2 0.01' was requested}

test char-2.7 {a table without the highest drain bias is refused} -body {
    chartest::load_case char_mismatch_vds.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_vds/* does not match the request:\
vds is '0.005 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.8' in the table, '0.005 * 0.8 1.2' was requested}

test char-2.8 {a table of another model library is refused} -body {
    chartest::load_case char_mismatch_models.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_models/* does not match the request:\
models is '*/combined/continuous/sky130.lib.spice' in the table, '*/combined/sky130.lib.spice' was requested}

test char-2.9 {a Cgg table under the name of an ID table is refused} -body {
    chartest::load_case char_mismatch_kind.id.tsv
} -returnCodes error -match glob -result {*/char_mismatch_kind/* does not match the request: kind is 'cgg' in the table, 'id' was requested}

# ----------------------------------------------------------------------------
# Tables read back
# ----------------------------------------------------------------------------
# These need the tables of make char and fail without them.

test char-3.1 {every table of both devices loads at every corner} -body {
    set counts {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach entry [zarin::kit::all_corners] {
            foreach kind {id cgg cj} {
                set table [chartest::table $device $kind {*}$entry]
                dict incr counts $kind:[llength [dict get $table axis]]x[llength [dict get $table columns]]
            }
        }
    }
    set counts
} -result {id:181x12 18 cgg:121x4 18 cj:6x2 18}

test char-3.2 {the header of a written table names its run} -body {
    set path [zarin::char::table_path $chartest::tables $chartest::kit pfet_01v8_lvt 0.35 ss -20 id]
    set lines [lrange [split [chartest::read $path] \n] 0 14]
    lreplace $lines 3 3 [regsub {\t.*/sky130A/} [lindex $lines 3] "\t.../sky130A/"]
} -result [list {# zarin char table} "# kind\tid" "# kit\tsky130A" \
    "# models\t.../sky130A/libs.tech/combined/sky130.lib.spice" "# device\tpfet_01v8_lvt" \
    "# l\t0.35" "# w\t5" "# nf\t1" "# corner\tss" "# temp\t-20" "# polarity\tp" \
    "# vgs\t-0.6 1.2 0.01" "# vds\t0.005 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.2" \
    "# unit\tA/um" "vgs\t0.005\t0.01\t0.02\t0.05\t0.1\t0.2\t0.3\t0.4\t0.5\t0.6\t0.8\t1.2"]

test char-3.3 {a table written by the tool reads back cell for cell} -body {
    set table [chartest::synthetic roundtrip cgg {expr {1e-15 * (1 + $row) + 1e-17 * $column}}]
    chartest::round [list [llength [dict get $table axis]] [lindex [dict get $table grid] 3 120] \
        [zarin::char::cgg $table -1.2 0] [zarin::char::cgg $table 1.2 0.6] [zarin::char::cgg $table 1.2 0.5]]
} -result {121 1.2103e-13 1e-15 1.2103e-13 1.21025e-13}

test char-3.4 {a table that changes on disk is read again} -body {
    set first [chartest::synthetic reread cgg {expr {1e-15}}]
    after 1100
    set second [chartest::synthetic reread cgg {expr {2e-15}}]
    list [zarin::char::cgg $first 0 0] [zarin::char::cgg $second 0 0]
} -result {1e-15 2e-15}

test char-3.5 {the MIM figures are near the kit's 2 fF/um2 and 11 % less at ss} -body {
    set typical [zarin::char::mim [chartest::table nfet_01v8_lvt cj]]
    set slow [zarin::char::mim [chartest::table nfet_01v8_lvt cj ss 27]]
    list [chartest::near [dict get $typical ca] 2.0e-15 0.05] \
        [chartest::near [expr {[dict get $slow ca] / [dict get $typical ca]}] 0.89 0.03] \
        [expr {[dict get $typical cp] > 0}]
} -result {ok ok 1}

test char-3.6 {junction capacitance falls with reverse bias and stays below the total} -body {
    set table [chartest::table nfet_01v8_lvt cj]
    set junction [lmap bias {0 0.2 0.6 1.2} {zarin::char::cjd $table $bias}]
    set total [lmap bias {0 0.2 0.6 1.2} {zarin::char::cdd $table $bias}]
    list [expr {$junction eq [lsort -real -decreasing $junction]}] \
        [expr {[lindex $junction 0] > 0 && [lindex $junction 0] < [lindex $total 0]}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

test char-4.1 {ID between two drives is the geometric mean of its neighbours} -body {
    set path [zarin::char::table_path $chartest::tables $chartest::kit nfet_01v8_lvt 0.35 tt 27 id]
    set low [chartest::cell $path 0.4 0.2]
    set high [chartest::cell $path 0.41 0.2]
    chartest::near [zarin::char::id [chartest::table nfet_01v8_lvt id] 0.405 0.2] [expr {sqrt($low * $high)}] 1e-9
} -result ok

test char-4.2 {ID between two drain biases is the straight-line mean} -body {
    set path [zarin::char::table_path $chartest::tables $chartest::kit nfet_01v8_lvt 0.35 tt 27 id]
    set low [chartest::cell $path 0.4 0.2]
    set high [chartest::cell $path 0.4 0.3]
    chartest::near [zarin::char::id [chartest::table nfet_01v8_lvt id] 0.4 0.25] [expr {($low + $high) / 2}] 1e-9
} -result ok

# Below 0.1 V the drain bias is interpolated in 1 - exp(-VDS / UT), with UT
# = kT/q at the table's temperature (25.87 mV at 27 C).
proc chartest::shape {vds} {
    expr {1 - exp(-$vds / (8.617333e-5 * 300.15))}
}

test char-4.3 {ID falls to zero below the lowest drain bias in the subthreshold shape} -body {
    set table [chartest::table pfet_01v8_lvt id]
    set edge [zarin::char::id $table 0.3 0.005]
    list [chartest::near [zarin::char::id $table 0.3 0.002] \
            [expr {[chartest::shape 0.002] / [chartest::shape 0.005] * $edge}] 1e-9] \
        [zarin::char::id $table 0.3 0]
} -result {ok 0.0}

# Cells alternate between two values, so every interval rises or falls in
# turn along each axis, and a swapped bound shows at a quarter of a step.
test char-4.4 {Cgg a quarter into a rising and a falling interval} -body {
    set table [chartest::synthetic zigzag_cgg cgg {expr {$row % 2 ? 3e-15 : 1e-15}}]
    chartest::round [list [zarin::char::cgg $table -1.195 0] [zarin::char::cgg $table -1.175 0] \
        [zarin::char::cgg $table -1.2 0.05] [zarin::char::cgg $table -1.18 0.55]]
} -result {1.5e-15 2.5e-15 1e-15 3e-15}

test char-4.5 {Cgg a quarter into a rising and a falling drain interval} -body {
    set table [chartest::synthetic zigzag_drain cgg {expr {$column % 2 ? 3e-15 : 1e-15}}]
    chartest::round [list [zarin::char::cgg $table 0 0.05] [zarin::char::cgg $table 0 0.25] \
        [zarin::char::cgg $table 0.01 0.45]]
} -result {1.5e-15 2.5e-15 1.5e-15}

test char-4.6 {ID a quarter into a rising and a falling drive interval} -body {
    set table [chartest::synthetic zigzag_id id {expr {$row % 2 ? 16e-9 : 1e-9}}]
    list [chartest::near [zarin::char::id $table -0.5975 0.1] 2e-9 1e-9] \
        [chartest::near [zarin::char::id $table -0.5875 0.1] 8e-9 1e-9] \
        [chartest::near [zarin::char::id $table -0.6 0.15] 1e-9 1e-9]
} -result {ok ok ok}

test char-4.7 {ID between a rising and a falling drain interval} -body {
    set table [chartest::synthetic zigzag_id_drain id {expr {$column % 2 ? 3e-9 : 1e-9}}]
    set rising [expr {([chartest::shape 0.0075] - [chartest::shape 0.005])
                      / ([chartest::shape 0.01] - [chartest::shape 0.005])}]
    set falling [expr {([chartest::shape 0.0125] - [chartest::shape 0.01])
                       / ([chartest::shape 0.02] - [chartest::shape 0.01])}]
    list [chartest::near [zarin::char::id $table 0 0.0075] [expr {1e-9 + 2e-9 * $rising}] 1e-9] \
        [chartest::near [zarin::char::id $table 0 0.0125] [expr {3e-9 - 2e-9 * $falling}] 1e-9] \
        [chartest::round [zarin::char::id $table 0 0.9]]
} -result {ok ok 1.5e-09}

test char-4.8 {a cell at zero falls back to a straight line in the drive} -body {
    set table [chartest::synthetic zero_id id {expr {$row % 2 ? 4e-9 : 0.0}}]
    chartest::round [zarin::char::id $table -0.5975 0.1]
} -result 1e-09

test char-4.9 {drive and drain limits of the ID table} -body {
    set table [chartest::table nfet_01v8_lvt id]
    set results {}
    foreach {vgs vds} {-0.6 0.2 1.2 0.2 0.4 1.2 -0.6001 0.2 1.2001 0.2 0.4 1.2001 0.4 -0.001} {
        lappend results [catch {zarin::char::id $table $vgs $vds}]
    }
    set results
} -result {0 0 0 1 1 1 1}

test char-4.10 {the message of an out-of-range drive names the table} -body {
    zarin::char::id [chartest::table nfet_01v8_lvt id] 1.25 0.2
} -returnCodes error -match glob -result {vgs 1.25 V is outside -0.6 V to 1.2 V of table */nfet_01v8_lvt_l0.35_tt_27.id.tsv}

test char-4.11 {drive and drain limits of the Cgg table} -body {
    set table [chartest::table pfet_01v8_lvt cgg]
    set results {}
    foreach {vgs vds} {-1.2 0 1.2 0.6 -1.2001 0 1.2001 0 0 0.6001 0 -0.0001} {
        lappend results [catch {zarin::char::cgg $table $vgs $vds}]
    }
    set results
} -result {0 0 1 1 1 1}

test char-4.12 {reverse bias limits of the junction table} -body {
    set table [chartest::synthetic ramp_cj cj {expr {1e-16 * (1 + $row)}}]
    chartest::round [list [zarin::char::cdd $table 0.1] [zarin::char::cjd $table -0.05] \
        [zarin::char::cjd $table -0.1] [catch {zarin::char::cjd $table -0.1001}] [zarin::char::cdd $table 1.2] \
        [catch {zarin::char::cdd $table 1.2001}] [zarin::char::cdd $table 1.0]]
} -result {1.5e-16 1e-16 1e-16 1 6e-16 1 5.5e-16}

test char-4.13 {an ID lookup on a Cgg table is refused} -body {
    zarin::char::id [chartest::table nfet_01v8_lvt cgg] 0.4 0.2
} -returnCodes error -match glob -result {*/nfet_01v8_lvt_l0.35_tt_27.cgg.tsv is a cgg table, where a id table is needed}

# ----------------------------------------------------------------------------
# Command input
# ----------------------------------------------------------------------------

test char-5.1 {the kit nokit is refused by name} -body {
    zarin::char::command nfet_01v8_lvt -l 0.35 -kit nokit
} -returnCodes error -match glob -result {kit 'nokit' is not installed under PDK_ROOT*}

test char-5.2 {a device that the kit lacks is refused} -body {
    zarin::char::command nfet_01v8_lvt nfet_01v8_absent -l 0.35
} -returnCodes error -result {unknown device 'nfet_01v8_absent': kit sky130A has no model sky130_fd_pr__nfet_01v8_absent}

test char-5.3 {-j must be a whole number of at least 1} -body {
    chartest::errors {{nfet_01v8_lvt -l 0.35 -j 0} {nfet_01v8_lvt -l 0.35 -j two}
        {nfet_01v8_lvt -l 0.35 -j 1.5} {nfet_01v8_lvt -l 0.35 -j -1} {nfet_01v8_lvt -l 0.35 -j}}
} -result {{-j '0' must be a whole number of at least 1} {-j 'two' must be a whole number of at least 1}\
{-j '1.5' must be a whole number of at least 1} {-j '-1' must be a whole number of at least 1} {option -j needs a value}}

test char-5.4 {-l is required} -body {
    zarin::char::command nfet_01v8_lvt pfet_01v8_lvt
} -returnCodes error -result {-l is required, the channel length in um (for example -l 0.35)}

test char-5.5 {-l must be a plain length in um} -body {
    chartest::errors {{nfet_01v8_lvt -l abc} {nfet_01v8_lvt -l 0.35u} {nfet_01v8_lvt -l 0} {nfet_01v8_lvt -l -0.35}}
} -result {{-l 'abc' is not a number} {-l '0.35u' must be a plain number of um without a suffix (for example 0.35)}\
{-l '0' must be a length above 0 um} {-l '-0.35' must be a length above 0 um}}

test char-5.6 {an unknown option and a missing device are errors} -body {
    chartest::errors {{nfet_01v8_lvt -l 0.35 -w 5} {-l 0.35}}
} -result {{unknown option '-w' (expected -l, -kit or -j)} {no device given (for example nfet_01v8_lvt)}}

test char-5.7 {a refused request makes no folder and no table} -setup {
    set saved $zarin::char::folder
    set zarin::char::folder [file join $chartest::scratch refused]
} -body {
    set results [chartest::errors {{nfet_01v8_lvt nfet_01v8_absent -l 0.35} {nfet_01v8_lvt -l 0.35 -j 0}
        {nfet_01v8_lvt -l 0.35 -kit nokit}}]
    list [llength $results] [file exists $zarin::char::folder]
} -cleanup {
    set zarin::char::folder $saved
} -result {3 0}

test char-5.8 {runs and tables are named by device, normalised length and corner} -setup {
    set saved $zarin::char::folder
    set zarin::char::folder [file join $chartest::scratch plan]
} -body {
    set plan [zarin::char::plan pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt -l .350 -j 3]
    set runs [dict get $plan runs]
    list [llength $runs] [dict get $plan jobs] [file tail [dict get [lindex $runs 0] folder]] \
        [file tail [dict get [lindex $runs end] tables cj]] [file exists $zarin::char::folder]
} -cleanup {
    set zarin::char::folder $saved
} -result {18 3 pfet_01v8_lvt_l0.35_tt_m20 nfet_01v8_lvt_l0.35_ff_85.cj.tsv 0}

# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
# Two runs of the plan are kept. The second gets a deck that ngspice refuses,
# or one that runs and prints nothing, and a stale table under its name.

proc chartest::failed_run {name deck} {
    variable scratch
    set zarin::char::folder [file join $scratch $name]
    set plan [zarin::char::plan nfet_01v8_lvt -l 0.35 -j 2]
    set runs [lrange [dict get $plan runs] 0 1]
    lset runs 1 [dict replace [lindex $runs 1] deck $deck]
    dict set plan runs $runs
    foreach kind {id cgg cj} {
        write [dict get [lindex $runs 1] tables $kind] "# zarin char table\n"
    }
    set status [catch {zarin::char::execute $plan} message]
    set left {}
    foreach run $runs {
        foreach kind {id cgg cj} {
            lappend left [file exists [dict get $run tables $kind]]
        }
    }
    return [list $status $left $message]
}

test char-6.1 {a run that ngspice fails writes no table and removes the old ones} -setup {
    set saved $zarin::char::folder
} -body {
    lassign [chartest::failed_run refused_deck "* broken deck\nx1 a b no_such_cell\n.end\n"] status left message
    list $status $left [string match "1 of 2 runs failed and wrote no table\n*/nfet_01v8_lvt_l0.35_tt_27: ngspice failed*no_such_cell*" $message]
} -cleanup {
    set zarin::char::folder $saved
} -result {1 {1 1 1 0 0 0} 1}

test char-6.2 {a run whose log lacks a figure writes no table} -setup {
    set saved $zarin::char::folder
} -body {
    lassign [chartest::failed_run silent_deck "* silent deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"] \
        status left message
    list $status $left [string match "*/nfet_01v8_lvt_l0.35_tt_27: figure cgg_1_1 is missing from */run.log" $message]
} -cleanup {
    set zarin::char::folder $saved
} -result {1 {1 1 1 0 0 0} 1}

test char-6.3 {a deck that errors fails its run and names the folder} -body {
    set folder [file join $chartest::scratch bad_deck]
    zarin::ngspice::prepare $folder "* broken deck\nx1 a b no_such_cell\n.end\n"
    zarin::ngspice::run_all [list $folder] 1 test
} -returnCodes error -match glob -result "1 of 1 ngspice runs failed\n*/bad_deck: ngspice failed*"

# ----------------------------------------------------------------------------
# Second sources
# ----------------------------------------------------------------------------
# Cgg in strong inversion is compared with Cox L per um of width, with the
# oxide thickness of every bin of the device's model card. Every bin must
# give the same toxe and one bin must hold W and L.

proc chartest::oxide {device} {
    variable kit
    variable width
    variable length
    set text [read [file join [dict get $kit combined] continuous models_fet.spice]]
    set subcircuit sky130_fd_pr__$device
    if {![regexp -nocase "\\n\\s*M$subcircuit\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $text -> card]} {
        error "no model card of $subcircuit in models_fet.spice"
    }
    set thicknesses {}
    set holding 0
    foreach block [lrange [split [string map [list ".model $card." \x01] $text] \x01] 1 end] {
        set card_lines {}
        foreach line [lrange [split $block \n] 1 end] {
            if {![string match +* $line]} {
                break
            }
            lappend card_lines $line
        }
        set block [join $card_lines \n]
        foreach key {toxe lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[0-9.eE+-\]+)" $block -> value($key)]} {
                error "a bin of $card has no $key"
            }
        }
        lappend thicknesses $value(toxe)
        if {$value(lmin) <= $length * 1e-6 && $length * 1e-6 <= $value(lmax)
                && $value(wmin) <= $width * 1e-6 && $width * 1e-6 <= $value(wmax)} {
            incr holding
        }
    }
    set thicknesses [lsort -unique -real $thicknesses]
    if {[llength $thicknesses] != 1 || !$holding} {
        error "$card: toxe [join $thicknesses {, }] over its bins, $holding bins hold W $width L $length"
    }
    return [lindex $thicknesses 0]
}

proc chartest::oxide_check {device} {
    variable length
    set toxe [oxide $device]
    set cox [expr {3.9 * 8.854e-12 / $toxe * 1e-12}]
    set expected [expr {$cox * $length}]
    set value [zarin::char::cgg [table $device cgg] 1.2 0]
    set ratio [expr {$value / $expected}]
    if {$ratio < 0.7 || $ratio > 1.3} {
        return "Cgg $value F/um against Cox L $expected F/um (toxe $toxe m), ratio $ratio"
    }
    return ok
}

test char-7.1 {nfet Cgg at 1.2 V drive is Cox L within 30 % at tt 27 C} -body {
    chartest::oxide_check nfet_01v8_lvt
} -result ok

test char-7.2 {pfet Cgg at 1.2 V drive is Cox L within 30 % at tt 27 C} -body {
    chartest::oxide_check pfet_01v8_lvt
} -result ok

# The operating point deck is written here by hand, apart from the tool's
# own deck, with the pfet's source at 0 V and its gate and drain below.
proc chartest::operating_point {device vgs vds {width 5} {corner tt} {temp 27} {fingers 1} {body 0}} {
    variable scratch
    variable kit
    set model sky130_fd_pr__$device
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set lines [list "* char.test operating point of $device"]
    lappend lines {*}[zarin::kit::model_lines $kit $corner] ".temp $temp"
    lappend lines "xm drain gate 0 bulk $model L=0.35 W=$width nf=$fingers ad=[expr {$width * 0.29}] as=[expr {$width * 0.29}]\
pd=[expr {2 * ($width + 0.29)}] ps=[expr {2 * ($width + 0.29)}] nrd=[expr {0.29 / $width}] nrs=[expr {0.29 / $width}] sa=0 sb=0 sd=0 mult=1"
    lappend lines "vdrain drain 0 [expr {$sign * $vds}]" "vgate gate 0 [expr {$sign * $vgs}]" \
        "vbulk bulk 0 [expr {$sign * $body}]"
    lappend lines .control op "print i(vdrain)" .endc .end
    set folder [file join $scratch op_$device]
    zarin::ngspice::prepare $folder [join $lines \n]\n
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.spice 2>@1} log]
    cd $here
    if {$status || ![regexp {\ni\(vdrain\)\s*=\s*(\S+)} $log -> current]
            || ![string is double -strict $current]} {
        error "operating point of $device failed: [string range $log end-400 end]"
    }
    return [expr {abs($current) / $width}]
}

proc chartest::current_check {device vgs vds} {
    set reference [operating_point $device $vgs $vds]
    set value [zarin::char::id [table $device id] $vgs $vds]
    near $value $reference 0.02
}

test char-7.3 {nfet ID at VGS 0.4 V and VDS 0.2 V is the operating point within 2 %} -body {
    chartest::current_check nfet_01v8_lvt 0.4 0.2
} -result ok

test char-7.4 {pfet ID at VSG 0.4 V and VSD 0.2 V is the operating point within 2 %} -body {
    chartest::current_check pfet_01v8_lvt 0.4 0.2
} -result ok

test char-7.5 {pfet ID between two drives is the operating point within 2 %} -body {
    chartest::current_check pfet_01v8_lvt 0.555 0.2
} -result ok

# The architecture's device table was taken at W = 1 um, where narrow-width
# effects move the current per um, so only a factor of 2 is asked.
test char-7.6 {ID at W 5 um is within a factor of 2 of the W 1 um device table at every corner} -body {
    set figures {
        tt -20 4.9e-9 1.85e-5 3.0e-7  8.6e-6    tt 27 2.3e-8 1.93e-5 9.8e-7  9.7e-6
        tt 85  8.3e-8 1.94e-5 2.2e-6  1.06e-5   ss -20 1.8e-9 1.34e-5 3.8e-8 5.3e-6
        ss 27  9.7e-9 1.46e-5 2.2e-7  6.8e-6    ss 85 4.1e-8 1.53e-5 8.7e-7  8.1e-6
        ff -20 1.3e-8 2.45e-5 1.35e-6 1.18e-5   ff 27 5.1e-8 2.45e-5 2.5e-6  1.26e-5
        ff 85  1.6e-7 2.39e-5 4.0e-6  1.32e-5
    }
    set misses {}
    foreach {corner temp n04 n08 p04 p08} $figures {
        foreach device {nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt} \
                vgs {0.4 0.8 0.4 0.8} reference [list $n04 $n08 $p04 $p08] {
            set value [zarin::char::id [chartest::table $device id $corner $temp] $vgs 0.2]
            set ratio [expr {$value / $reference}]
            if {$ratio < 0.5 || $ratio > 2} {
                lappend misses "$device $corner $temp VGS $vgs: $value against $reference"
            }
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $chartest::scratch
# ----------------------------------------------------------------------------
# Body bias
# ----------------------------------------------------------------------------
# The body factor is checked against fresh operating points at the bias of
# MRP in the yield corner (forward, PW lifted by the kick of XP) and of a
# pfet held in reverse, each against its own zero-bias point.

proc chartest::body_factor {device corner temp vgs bias} {
    set ratios [zarin::char::body_ratios [table $device bid $corner $temp]]
    set row [lsearch -real -exact [dict get [table $device bid $corner $temp] axis] $vgs]
    set column [lsearch -real -exact [dict get $ratios biases] $bias]
    return [expr {exp([lindex [dict get $ratios rows] $row $column])}]
}

test char-9.1 {the body tables of every device and corner load} -body {
    set counts {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach entry [zarin::kit::all_corners] {
            set table [chartest::table $device bid {*}$entry]
            dict incr counts bid:[llength [dict get $table axis]]x[llength [dict get $table columns]]
        }
    }
    set counts
} -result {bid:181x9 18}

test char-9.2 {the nfet at VGS 0.3 V and 0.2 V of forward body bias, ss 27 C, reads its operating points within 2 %} -body {
    set factor [chartest::body_factor nfet_01v8_lvt ss 27 0.3 0.2]
    set reference [expr {[chartest::operating_point nfet_01v8_lvt 0.3 0.2 5 ss 27 1 0.2]
                       / [chartest::operating_point nfet_01v8_lvt 0.3 0.2 5 ss 27]}]
    list [chartest::near $factor $reference 0.02] [expr {$factor > 2}]
} -result {ok 1}

test char-9.3 {the pfet at VSG 0.4 V and 0.2 V of reverse body bias, ss -20 C, reads its operating points within 2 %} -body {
    set factor [chartest::body_factor pfet_01v8_lvt ss -20 0.4 -0.2]
    set reference [expr {[chartest::operating_point pfet_01v8_lvt 0.4 0.2 5 ss -20 1 -0.2]
                       / [chartest::operating_point pfet_01v8_lvt 0.4 0.2 5 ss -20]}]
    list [chartest::near $factor $reference 0.02] [expr {$factor < 0.5}]
} -result {ok 1}

test char-9.4 {forward bias raises the current and reverse bias lowers it at every drive from 0.1 V} -body {
    set wrong {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set table [chartest::table $device bid]
        set ratios [zarin::char::body_ratios $table]
        set below [lsearch -real -exact [dict get $ratios biases] -0.1]
        set above [lsearch -real -exact [dict get $ratios biases] 0.1]
        foreach vgs [dict get $table axis] row [dict get $ratios rows] {
            if {$vgs >= 0.1 && !([lindex $row $below] < 0 && [lindex $row $above] > 0)} {
                lappend wrong "$device $vgs"
            }
        }
    }
    set wrong
} -result {}

test char-9.5 {below 0.1 V of drive the body factor of 0.1 V is kept} -body {
    set table [chartest::table nfet_01v8_lvt bid ss 27]
    set rows [dict get [zarin::char::body_ratios $table] rows]
    set kept [lindex $rows [lsearch -real -exact [dict get $table axis] 0.1]]
    list [expr {[lindex $rows 0] eq $kept}] [expr {[lindex $rows [lsearch -real -exact [dict get $table axis] 0.11]] ne $kept}]
} -result {1 1}

test char-9.6 {a body table without a zero-bias column is refused} -body {
    set table [dict create kind bid path nokit.bid.tsv columns {-0.1 0.1} axis {0.1 0.11} grid {{1e-9 2e-9} {3e-9 4e-9}}]
    catch {zarin::char::body_ratios $table} message
    set message
} -result {table nokit.bid.tsv has no column at zero body bias}

test char-9.7 {a body table with a current of zero at 0.1 V of drive is refused} -body {
    set table [dict create kind bid path nokit.bid.tsv columns {-0.1 0 0.1} axis {0.09 0.1} grid {{1e-9 2e-9} {3e-9 4e-9} {5e-9 0.0}}]
    catch {zarin::char::body_ratios $table} message
    set message
} -result {table nokit.bid.tsv has a current at or below zero at vgs 0.1}

# ----------------------------------------------------------------------------
# Width ratios and overlap
# ----------------------------------------------------------------------------
# The ratio of a narrow finger is checked against a fresh operating point of
# that finger over one of the 5 um device, at the bias where the ratio is
# largest in the sized drivers (a pfet near 2.5 um at ss -20 C).

test char-8.1 {the width tables of every device and corner load} -body {
    set counts {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach entry [zarin::kit::all_corners] {
            foreach kind {wid wim} {
                set table [chartest::table $device $kind {*}$entry]
                dict incr counts $kind:[llength [dict get $table axis]]x[llength [dict get $table columns]]
            }
        }
    }
    set counts
} -result {wid:181x17 18 wim:181x7 18}

test char-8.6 {the five-finger pfet of 23.7 um at VSG 0.3 V, ss 27 C, reads its operating point within 2 %} -body {
    set single [chartest::table pfet_01v8_lvt wid ss 27]
    set ratios [zarin::char::width_ratios [chartest::table pfet_01v8_lvt wim ss 27] 4.74 $single]
    set ratio [lindex $ratios [lsearch -real -exact [dict get $single axis] 0.3]]
    set reference [expr {[chartest::operating_point pfet_01v8_lvt 0.3 0.2 23.7 ss 27 5]
                       / [chartest::operating_point pfet_01v8_lvt 0.3 0.2 5 ss 27]}]
    chartest::near $ratio $reference 0.02
} -result ok

test char-8.7 {a four-finger table needs the single-finger table as its reference} -body {
    catch {zarin::char::width_ratios [chartest::table pfet_01v8_lvt wim] 4.0 [chartest::table pfet_01v8_lvt cgg]} message
    set message
} -match glob -result {* is a cgg table, where a wid table is needed}

test char-8.2 {the 2.5 um pfet ratio at VSG 0.4 V, ss -20 C, is the operating points' within 2 %} -body {
    set table [chartest::table pfet_01v8_lvt wid ss -20]
    set ratios [zarin::char::width_ratios $table 2.5]
    set ratio [lindex $ratios [lsearch -real -exact [dict get $table axis] 0.4]]
    set reference [expr {[chartest::operating_point pfet_01v8_lvt 0.4 0.2 2.5 ss -20]
                       / [chartest::operating_point pfet_01v8_lvt 0.4 0.2 5 ss -20]}]
    list [chartest::near $ratio $reference 0.02] [expr {$reference > 1.5}]
} -result {ok 1}

test char-8.3 {the ratio of the 5 um finger is 1 at every drive} -body {
    set ratios [zarin::char::width_ratios [chartest::table nfet_01v8_lvt wid] 5]
    expr {[tcl::mathfunc::max {*}$ratios] - 1 < 1e-9 && 1 - [tcl::mathfunc::min {*}$ratios] < 1e-9}
} -result 1

test char-8.4 {a finger just past either end of the width table is refused} -body {
    set table [chartest::table nfet_01v8_lvt wid]
    list [catch {zarin::char::width_ratios $table 0.41} one] [catch {zarin::char::width_ratios $table 7.01} two] \
        [string match {finger width 0.41 um is outside 0.42 um to 7 um*} $one]
} -result {1 1 1}

test char-8.5 {the gate-drain overlap of the nfet is read from its junction table} -body {
    set overlap [zarin::char::overlap [chartest::table nfet_01v8_lvt cj]]
    expr {$overlap > 0.05e-15 && $overlap < 0.5e-15}
} -result 1

cleanupTests
