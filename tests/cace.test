# ============================================================================
# cace.test -- CACE figures against the tran bench's
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval cacetest {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests cace[pid]]
    variable cases   [file join $root tests cases]
}
lappend auto_path [file join $cacetest::root lib]
package require zarin

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc cacetest::case {name} {
    variable cases
    return [file join $cases $name]
}

proc cacetest::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc cacetest::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the CACE run case, named after the test, with its own changes.
# Each change is a file of the run folder and a pair of texts to replace in
# it, or the word delete.
proc cacetest::run {name args} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $scratch
    file copy [case cace_run] $folder
    set run [file join $folder runs RUN_case parameters]
    foreach {file change} $args {
        set path [file join $run $file]
        if {$change eq "delete"} {
            file delete -force $path
            continue
        }
        lassign $change old new
        set text [read $path]
        if {[string first $old $text] < 0} {
            error "$file holds no '$old'"
        }
        write $path [string map [list $old $new] $text]
    }
    return $folder
}

# the values case with its own changes, in the scratch area
proc cacetest::values {name args} {
    variable scratch
    set text [read [case cace_values.csv]]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "cace_values.csv holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $scratch $name.csv]
    write $path $text
    return $path
}

# exit code, last line of the output and the rows of the table written
proc cacetest::check {folder values} {
    variable root
    set table [file join $folder check.txt]
    file delete $table
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] cace-check \
        -cace $folder -values $values -o $table 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
    }
    set rows {}
    if {[file exists $table]} {
        foreach line [split [read $table] \n] {
            if {[regexp {^(delay|energy)\s.*\s(\S+)$} $line -> row result]} {
                lappend rows $row $result
            }
        }
    }
    regsub {\nchild process exited abnormally$} $output "" output
    set last [lindex [split [string trim [string map [list $root/ ""] $output]] \n] end]
    return [list $code $last $rows]
}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

test cace-1.1 {equal figures agree and the table is written} -body {
    cacetest::check [cacetest::run equal] [cacetest::values equal]
} -result {0 {cace-check: 2 of 2 figures agree} {delay agrees energy agrees}}

test cace-1.2 {a CACE delay 2.1 % above the tran bench's differs} -body {
    cacetest::check [cacetest::run delay_high_21 delay/simulation_summary.csv {run_1,tt,27,10.000 run_1,tt,27,10.210}] \
        [cacetest::values delay_high_21]
} -result {1 {zarin cace-check: CACE differs from the tran bench: delay at tt_27, CACE 10.210 against 10.0 (+2.10 %)} {delay differs energy agrees}}

test cace-1.3 {a CACE delay 1.9 % above the tran bench's agrees} -body {
    cacetest::check [cacetest::run delay_high_19 delay/simulation_summary.csv {run_1,tt,27,10.000 run_1,tt,27,10.190}] \
        [cacetest::values delay_high_19]
} -result {0 {cace-check: 2 of 2 figures agree} {delay agrees energy agrees}}

test cace-1.4 {a CACE delay 2.1 % below the tran bench's differs} -body {
    cacetest::check [cacetest::run delay_low_21 delay/simulation_summary.csv {run_1,tt,27,10.000 run_1,tt,27,9.790}] \
        [cacetest::values delay_low_21]
} -result {1 {zarin cace-check: CACE differs from the tran bench: delay at tt_27, CACE 9.790 against 10.0 (-2.10 %)} {delay differs energy agrees}}

test cace-1.5 {a CACE delay 1.9 % below the tran bench's agrees} -body {
    cacetest::check [cacetest::run delay_low_19 delay/simulation_summary.csv {run_1,tt,27,10.000 run_1,tt,27,9.810}] \
        [cacetest::values delay_low_19]
} -result {0 {cace-check: 2 of 2 figures agree} {delay agrees energy agrees}}

test cace-1.6 {a CACE energy 2.1 % above the tran bench's differs} -body {
    cacetest::check [cacetest::run energy_high_21 energy/simulation_summary.csv {run_0,27,2.000 run_0,27,2.042}] \
        [cacetest::values energy_high_21]
} -result {1 {zarin cace-check: CACE differs from the tran bench: energy at tt_27, CACE 2.042 against 2.0 (+2.10 %)} {delay agrees energy differs}}

test cace-1.7 {a CACE energy 1.9 % above the tran bench's agrees} -body {
    cacetest::check [cacetest::run energy_high_19 energy/simulation_summary.csv {run_0,27,2.000 run_0,27,2.038}] \
        [cacetest::values energy_high_19]
} -result {0 {cace-check: 2 of 2 figures agree} {delay agrees energy agrees}}

test cace-1.8 {a CACE energy 2.1 % below the tran bench's differs} -body {
    cacetest::check [cacetest::run energy_low_21 energy/simulation_summary.csv {run_0,27,2.000 run_0,27,1.958}] \
        [cacetest::values energy_low_21]
} -result {1 {zarin cace-check: CACE differs from the tran bench: energy at tt_27, CACE 1.958 against 2.0 (-2.10 %)} {delay agrees energy differs}}

test cace-1.9 {a CACE energy 1.9 % below the tran bench's agrees} -body {
    cacetest::check [cacetest::run energy_low_19 energy/simulation_summary.csv {run_0,27,2.000 run_0,27,1.962}] \
        [cacetest::values energy_low_19]
} -result {0 {cace-check: 2 of 2 figures agree} {delay agrees energy agrees}}

test cace-1.10 {a tran delay 2.1 % above CACE's differs, so the tran side is read too} -body {
    cacetest::check [cacetest::run tran_high] \
        [cacetest::values tran_high {tt_27 cload=1e-11 fclk=160000.0,10.0,} {tt_27 cload=1e-11 fclk=160000.0,10.2145,}]
} -result {1 {zarin cace-check: CACE differs from the tran bench: delay at tt_27, CACE 10.000 against 10.2145 (-2.10 %)} {delay differs energy agrees}}

test cace-1.11 {the run at tt 27 C is taken when it is listed last} -body {
    cacetest::check [cacetest::run last delay/simulation_summary.csv \
            [list "run_1,tt,27,10.000\nrun_2,tt,-20,14.665" "run_1,tt,-20,14.665\nrun_2,tt,27,10.000"] \
            delay/run_1/conditions.yaml {{temperature: '27'} {temperature: '-20'}} \
            delay/run_2/conditions.yaml {{temperature: '-20'} {temperature: '27'}}] \
        [cacetest::values last]
} -result {0 {cace-check: 2 of 2 figures agree} {delay agrees energy agrees}}

test cace-1.12 {the run is chosen by its conditions file, not by the summary's columns} -body {
    cacetest::check [cacetest::run swapped delay/run_1/conditions.yaml {{corner: tt} {corner: ss}} \
            delay/run_0/conditions.yaml {{corner: ss} {corner: tt}}] \
        [cacetest::values swapped]
} -result {1 {zarin cace-check: CACE differs from the tran bench: delay at tt_27, CACE 17.554 against 10.0 (+75.54 %)} {delay differs energy agrees}}

# ----------------------------------------------------------------------------
# Missing figures and files
# ----------------------------------------------------------------------------

test cace-2.1 {no CACE run fails} -body {
    set folder [cacetest::run none]
    file delete -force [file join $folder runs RUN_case]
    cacetest::check $folder [cacetest::values none]
} -result {1 {zarin cace-check: build/tests/cace*/none/runs holds 0 CACE runs, where exactly one is expected} {}} \
  -match glob

test cace-2.2 {two CACE runs fail} -body {
    set folder [cacetest::run two]
    file copy [file join $folder runs RUN_case] [file join $folder runs RUN_other]
    lrange [cacetest::check $folder [cacetest::values two]] 0 0
} -result 1

test cace-2.3 {a CACE run without the energy parameter fails} -body {
    cacetest::check [cacetest::run no_energy energy delete] [cacetest::values no_energy]
} -result {1 {zarin cace-check: build/tests/cace*/no_energy/runs/RUN_case/parameters/energy/simulation_summary.csv: cannot be read, *} {}} \
  -match glob

test cace-2.4 {a CACE summary without the run at tt 27 C fails} -body {
    cacetest::check [cacetest::run no_point delay/simulation_summary.csv {{run_1,tt,27,10.000
} {}}] [cacetest::values no_point]
} -result {1 {zarin cace-check: build/tests/cace*/no_point/runs/RUN_case/parameters/delay/simulation_summary.csv has 0 runs at corner=tt temperature=27 vdd=0.4 cload=1e-11 fclk=1.6e5, where exactly one is expected} {}} \
  -match glob

test cace-2.5 {a CACE run at another supply is not the point and fails} -body {
    cacetest::check [cacetest::run other_vdd delay/run_1/conditions.yaml {{vdd: '0.4'} {vdd: '0.3'}}] \
        [cacetest::values other_vdd]
} -result {1 {zarin cace-check: build/tests/cace*/other_vdd/runs/RUN_case/parameters/delay/simulation_summary.csv has 0 runs at corner=tt *} {}} \
  -match glob

test cace-2.6 {a CACE run without its conditions file fails} -body {
    cacetest::check [cacetest::run no_conditions delay/run_1/conditions.yaml delete] [cacetest::values no_conditions]
} -result {1 {zarin cace-check: build/tests/cace*/no_conditions/runs/RUN_case/parameters/delay/run_1/conditions.yaml: cannot be read, *} {}} \
  -match glob

test cace-2.7 {a values file without the tran delay at tt_27 fails} -body {
    cacetest::check [cacetest::run no_tran] \
        [cacetest::values no_tran "delay,tt_27 cload=1e-11 fclk=160000.0,10.0,ns,schematic\n" ""]
} -result {1 {zarin cace-check: build/tests/cace*/no_tran.csv has no figure of row delay at tt_27} {}} \
  -match glob

test cace-2.8 {a missing values file fails} -body {
    cacetest::check [cacetest::run no_values] [file join $cacetest::scratch absent.csv]
} -result {1 {zarin cace-check: build/tests/cace*/absent.csv: cannot be read, *} {}} \
  -match glob

test cace-2.9 {a tran figure of the extracted netlist is not the schematic's and fails} -body {
    cacetest::check [cacetest::run extracted] \
        [cacetest::values extracted {10.0,ns,schematic} {10.0,ns,rc}]
} -result {1 {zarin cace-check: build/tests/cace*/extracted.csv:3: row delay was run on the rc netlist, not the schematic} {}} \
  -match glob

# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

test cace-3.1 {a CACE figure that is not a number fails} -body {
    cacetest::check [cacetest::run not_number delay/simulation_summary.csv {run_1,tt,27,10.000 run_1,tt,27,10.0x}] \
        [cacetest::values not_number]
} -result {1 {zarin cace-check: build/tests/cace*/delay/simulation_summary.csv:3: delay_ns '10.0x' is not a number} {}} \
  -match glob

test cace-3.2 {a CACE summary line with a field missing fails} -body {
    cacetest::check [cacetest::run short_line delay/simulation_summary.csv {run_1,tt,27,10.000 run_1,tt,10.000}] \
        [cacetest::values short_line]
} -result {1 {zarin cace-check: build/tests/cace*/delay/simulation_summary.csv:3 has 3 fields, the header has 4} {}} \
  -match glob

test cace-3.3 {a CACE summary without the figure's column fails} -body {
    cacetest::check [cacetest::run no_column delay/simulation_summary.csv {delay_ns delay}] \
        [cacetest::values no_column]
} -result {1 {zarin cace-check: build/tests/cace*/delay/simulation_summary.csv:1 has no column delay_ns} {}} \
  -match glob

test cace-3.4 {a garbled conditions line fails} -body {
    cacetest::check [cacetest::run garbled_conditions delay/run_0/conditions.yaml {{corner: ss} {corner ss}}] \
        [cacetest::values garbled_conditions]
} -result {1 {zarin cace-check: build/tests/cace*/delay/run_0/conditions.yaml:6: cannot read 'corner ss'} {}} \
  -match glob

test cace-3.5 {two CACE runs at tt 27 C fail} -body {
    cacetest::check [cacetest::run twice delay/run_2/conditions.yaml {{temperature: '-20'} {temperature: '27'}}] \
        [cacetest::values twice]
} -result {1 {zarin cace-check: build/tests/cace*/delay/simulation_summary.csv has 2 runs at corner=tt *} {}} \
  -match glob

test cace-3.6 {a garbled tran figure fails} -body {
    cacetest::check [cacetest::run garbled_tran] [cacetest::values garbled_tran {,2.0,pJ} {,2.O,pJ}]
} -result {1 {zarin cace-check: build/tests/cace*/garbled_tran.csv:4: value '2.O' of row energy is not a number} {}} \
  -match glob

test cace-3.7 {a CACE summary line that names no run fails} -body {
    cacetest::check [cacetest::run no_run_name energy/simulation_summary.csv {run_1,85 85,85}] \
        [cacetest::values no_run_name]
} -result {1 {zarin cace-check: build/tests/cace*/energy/simulation_summary.csv:3 names no run ('85')} {}} \
  -match glob

file delete -force $cacetest::scratch
cleanupTests
