# ============================================================================
# views.test -- delay table, behavioural Verilog and the delay check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval viewstest {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests views[pid]]
    variable limits  [file join $root tests cases views_limits.toml]
    variable copies  0
}
lappend auto_path [file join $viewstest::root lib]
package require zarin

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc viewstest::case {name} {
    variable root
    return [file join $root tests cases $name]
}

# bin/zarin with its exit code and output, the root and scratch folder taken out
proc viewstest::zarin {args} {
    variable root
    variable scratch
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set relative [string range $scratch [string length $root/] end]
    set output [string map [list $scratch SCRATCH $root/ "" $relative SCRATCH] $output]
    return [list $code [regsub -all {SCRATCH/report\d+} $output SCRATCH/report]]
}

proc viewstest::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc viewstest::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the test report, with each change applied to one of its files:
# a pair of a pattern and its replacement, or "delete" for the file itself.
# The case keeps each bench log as run.txt, since the project ignores .log
# files, and the copy holds it as the run.log that signoff writes.
proc viewstest::report {{changes {}}} {
    variable scratch
    variable copies
    set folder [file join $scratch report[incr copies]]
    file mkdir $scratch
    file copy [case views_report] $folder
    foreach log [glob -directory $folder spec/tran/*/run.txt] {
        file rename $log [file join [file dirname $log] run.log]
    }
    foreach {name change} $changes {
        set path [file join $folder $name]
        if {$change eq "delete"} {
            file delete -force $path
            continue
        }
        lassign $change pattern replacement
        set text [read $path]
        if {![regsub -line $pattern $text $replacement text]} {
            error "$pattern is not in $name"
        }
        write $path $text
    }
    return $folder
}

proc viewstest::run_folder {corner} {
    return spec/tran/${corner}_cload_1e-11_fclk_160000.0
}

# exit code and the last line of the delay check
proc viewstest::check {table {report ""}} {
    variable limits
    if {$report eq ""} {
        set report [report]
    }
    lassign [zarin views driver -check $report -delays [case $table] -limits $limits] code output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

# exit code, the last line of the output, and the table's lines without comments
proc viewstest::table {report} {
    variable scratch
    variable limits
    file mkdir $scratch
    set target [file join $scratch written.delays]
    file delete $target
    lassign [zarin views driver -delays-from $report -o $target -limits $limits] code output
    set lines {}
    if {[file exists $target]} {
        foreach line [split [read $target] \n] {
            if {![regexp {^\s*(#.*)?$} $line]} {
                lappend lines [regsub -all {\s+} $line " "]
            }
        }
    }
    return [list $code [lindex [split [string trim $output] \n] end] $lines]
}

# exit code and output of the Verilog build into its own folder
proc viewstest::verilog {table {params ""}} {
    variable root
    variable scratch
    variable limits
    if {$params eq ""} {
        set params [file join $root design zd_driver.params]
    }
    set folder [file join $scratch verilog]
    file delete -force $folder
    lassign [zarin views driver -params $params -delays $table -limits $limits -o $folder] code output
    return [list $code [lindex [split [string trim $output] \n] end] [file exists [file join $folder zd_driver.v]]]
}

# the lines that the testbench prints, with iverilog's options
proc viewstest::simulate {model args} {
    variable root
    variable scratch
    file mkdir $scratch
    set binary [file join $scratch views_tb.vvp]
    file delete $binary
    exec iverilog -gspecify {*}$args -o $binary [case views_tb.v] $model 2>@1
    set output [exec vvp -n $binary]
    return [lmap line [split $output \n] {
        if {![regexp {^(start|fall_ps|rise_ps|vdd_low|vss_high|restored)} $line]} continue
        set line
    }]
}

# ----------------------------------------------------------------------------
# Delay table from a sign-off run
# ----------------------------------------------------------------------------

test views-1.1 {the table holds the conditions and both delays of every corner of the run} -body {
    viewstest::table [viewstest::report]
} -result {0 {delays of 3 corners written to SCRATCH/written.delays}\
    {{vdd 0.4} {cload 1e-11} {fclk 1.6e5} {corner fall_ns rise_ns}\
     {tt_27 10.0 20.0} {ss_m20 40.0 60.0} {ff_85 5.0 8.0}}}

test views-1.2 {the header names the command and the report} -body {
    viewstest::table [viewstest::report]
    set text [viewstest::read [file join $viewstest::scratch written.delays]]
    set relative [string range $viewstest::scratch [string length $viewstest::root/] end]
    regsub -all {SCRATCH/report\d+} [string map [list $relative SCRATCH] [lrange [split $text \n] 0 1]] \
        SCRATCH/report
} -result {{# written.delays -- written by zarin views driver -delays-from SCRATCH/report}\
    {# from SCRATCH/report/report.json, verdict OPEN. Fall and rise}}

test views-1.3 {a failed run is refused and no table is written} -body {
    viewstest::table [viewstest::report {report.json {{"verdict": "OPEN"} {"verdict": "FAIL"}}}]
} -result {1 {zarin views: SCRATCH/report/report.json has the verdict FAIL, and delays are taken from a PASS or OPEN run only} {}}

test views-1.4 {a run whose spec check failed is refused} -body {
    viewstest::table [viewstest::report {report.json {{^   "status": "pass"} {   "status": "fail"}}}]
} -result {1 {zarin views: SCRATCH/report/report.json: the spec check is fail, and delays are taken from a passing one only} {}}

test views-1.5 {delays of the schematic are refused} -body {
    viewstest::table [viewstest::report {spec/values.csv {{^(delay,ss_m20.*),layout$} {\1,schematic}}}]
} -result {1 {zarin views: SCRATCH/report/spec/values.csv:3: row delay was run on the schematic netlist, not the layout} {}}

test views-1.6 {delays at another load are refused} -body {
    viewstest::table [viewstest::report {spec/values.csv {{^delay,ff_85 cload=1e-11} {delay,ff_85 cload=2e-11}}}]
} -result {1 {zarin views: SCRATCH/report/spec/values.csv:4: row delay was run at 'ff_85 cload=2e-11 fclk=160000.0', the row sets cload = 1e-11} {}}

test views-1.7 {the table needs a file to be written to} -body {
    lrange [viewstest::zarin views driver -delays-from [viewstest::report]] 0 1
} -result {1 {zarin views: -delays-from needs -o, the table to write
usage: zarin views driver -params FILE -delays FILE [-cell NAME] [-o FOLDER] | -delays-from FOLDER -o FILE | -check FOLDER -delays FILE [-limits FILE]}}

test views-1.8 {an option of another step is refused} -body {
    lindex [viewstest::zarin views driver -check [viewstest::report] -delays [viewstest::case views_equal.delays] \
        -o [file join $viewstest::scratch out]] 1
} -result {zarin views: -o is not used with -check
usage: zarin views driver -params FILE -delays FILE [-cell NAME] [-o FOLDER] | -delays-from FOLDER -o FILE | -check FOLDER -delays FILE [-limits FILE]}

# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

test views-2.1 {the module has the subcircuit's ports in order, with their directions} -body {
    viewstest::verilog [viewstest::case views_equal.delays]
    set text [viewstest::read [file join $viewstest::scratch verilog zd_driver.v]]
    list [regexp -line -inline {^module.*$} $text] [regexp -all -line -inline {^\s+(input|output|inout)\s+\w+;$} $text]
} -result {{{module zd_driver (IN, OUT, VDD, VSS);}} {{    input  IN;} input {    output OUT;} output {    inout  VDD;} inout {    inout  VSS;} inout}}

test views-2.2 {the header names the command, the sources and the conditions} -body {
    viewstest::verilog [viewstest::case views_equal.delays]
    lrange [split [viewstest::read [file join $viewstest::scratch verilog zd_driver.v]] \n] 0 2
} -result {{// zd_driver.v -- written by zarin views driver from design/zd_driver.params and tests/cases/views_equal.delays}\
    {// Not to be edited by hand. Change the sources and run zarin views driver again.}\
    {// IN to OUT delays at VDD 0.4 V, load 10 pF, clock 160 kHz, as min:typ:max}}

test views-2.3 {min:typ:max with the least and greatest delays at the last and middle corners} -body {
    viewstest::verilog [viewstest::case views_equal.delays]
    regexp -all -line -inline {specparam.*:.*$} [viewstest::read [file join $viewstest::scratch verilog zd_driver.v]]
} -result {{specparam rise_delay = 8.0:20.0:60.0, fall_delay = 5.0:10.0:40.0;}}

test views-2.4 {min:typ:max with the least and greatest delays at the middle and last corners} -body {
    viewstest::verilog [viewstest::case views_swapped.delays]
    regexp -all -line -inline {specparam.*:.*$} [viewstest::read [file join $viewstest::scratch verilog zd_driver.v]]
} -result {{specparam rise_delay = 8.0:20.0:60.0, fall_delay = 5.0:10.0:40.0;}}

test views-2.5 {at typ OUT is the inverse of IN after the tt_27 delays, and x without supplies} -body {
    viewstest::verilog [viewstest::case views_equal.delays]
    viewstest::simulate [file join $viewstest::scratch verilog zd_driver.v] -Ttyp
} -result {{start out 1} {fall_ps 10000 out 0} {rise_ps 20000 out 1} {vdd_low out x} {vss_high out x} {restored out 1}}

test views-2.6 {one corner's delays where its name is defined} -body {
    viewstest::verilog [viewstest::case views_equal.delays]
    viewstest::simulate [file join $viewstest::scratch verilog zd_driver.v] -DZD_DRIVER_SS_M20
} -result {{start out 1} {fall_ps 40000 out 0} {rise_ps 60000 out 1} {vdd_low out x} {vss_high out x} {restored out 1}}

test views-2.7 {the least delays at min} -body {
    viewstest::verilog [viewstest::case views_equal.delays]
    lrange [viewstest::simulate [file join $viewstest::scratch verilog zd_driver.v] -Tmin] 1 2
} -result {{fall_ps 5000 out 0} {rise_ps 8000 out 1}}

test views-2.8 {the committed model gives the committed table's tt_27 delays at typ} -body {
    set table [zarin::views::read_table [file join $viewstest::root design zd_driver.delays] \
        [zarin::limits::read_limits [file join $viewstest::root signoff driver.limits.toml]]]
    set expected {}
    foreach edge {fall rise} {
        set value [dict get $table delays tt_27 ${edge}_ns]
        lappend expected "${edge}_ps [expr {round($value * 1000)}]"
    }
    set printed [viewstest::simulate [file join $viewstest::root views zd_driver.v] -Ttyp]
    set measured [lmap line [lrange $printed 1 2] {lrange $line 0 1}]
    expr {$measured eq $expected ? "ok" : "$measured against $expected"}
} -result ok

test views-2.9 {a table without a corner is refused and nothing is written} -body {
    viewstest::verilog [viewstest::case views_no_corner.delays]
} -result {1 {zarin views: tests/cases/views_no_corner.delays has no delays at ff_85} 0}

test views-2.10 {a table at another load than the params file's is refused} -body {
    viewstest::verilog [viewstest::case views_other_load.delays]
} -result {1 {zarin views: tests/cases/views_other_load.delays holds delays at cload = 2e-11, design/zd_driver.params is sized for 1e-11} 0}

test views-2.11 {a missing table is refused} -body {
    viewstest::verilog [viewstest::case views_none.delays]
} -result {1 {zarin views: tests/cases/views_none.delays: cannot be read, no such file or directory} 0}

# ----------------------------------------------------------------------------
# Delay check after sign-off
# ----------------------------------------------------------------------------

test views-3.1 {a table equal to the run passes} -body {
    viewstest::check views_equal.delays
} -result {0 {delays-check: 6 delays at 3 corners within 2 % of tests/cases/views_equal.delays, largest +0.00 % (fall_ns at tt_27)}}

test views-3.2 {a delay 2.1 % above the table fails} -body {
    viewstest::check views_above_past.delays
} -result {1 {zarin views: 1 of 6 delays of SCRATCH/report differ from tests/cases/views_above_past.delays by more than 2 %: fall_ns at tt_27 10.0 ns against 9.79432 ns (+2.10 %)}}

test views-3.3 {a delay 1.9 % above the table passes} -body {
    viewstest::check views_above_within.delays
} -result {0 {delays-check: 6 delays at 3 corners within 2 % of tests/cases/views_above_within.delays, largest +1.90 % (fall_ns at tt_27)}}

test views-3.4 {a delay 2.1 % below the table fails} -body {
    viewstest::check views_below_past.delays
} -result {1 {zarin views: 1 of 6 delays of SCRATCH/report differ from tests/cases/views_below_past.delays by more than 2 %: rise_ns at ss_m20 60.0 ns against 61.28703 ns (-2.10 %)}}

test views-3.5 {a delay 1.9 % below the table passes} -body {
    viewstest::check views_below_within.delays
} -result {0 {delays-check: 6 delays at 3 corners within 2 % of tests/cases/views_below_within.delays, largest -1.90 % (rise_ns at ss_m20)}}

test views-3.6 {the largest difference at the first corner} -body {
    viewstest::check views_largest_first.delays
} -result {0 {delays-check: 6 delays at 3 corners within 2 % of tests/cases/views_largest_first.delays, largest +1.50 % (fall_ns at tt_27)}}

test views-3.7 {the largest difference at the last corner} -body {
    viewstest::check views_largest_last.delays
} -result {0 {delays-check: 6 delays at 3 corners within 2 % of tests/cases/views_largest_last.delays, largest -1.50 % (rise_ns at ff_85)}}

test views-3.8 {every delay past 2 % is named} -body {
    viewstest::check views_two_past.delays
} -result {1 {zarin views: 2 of 6 delays of SCRATCH/report differ from tests/cases/views_two_past.delays by more than 2 %: fall_ns at tt_27 10.0 ns against 9.79432 ns (+2.10 %); rise_ns at ss_m20 60.0 ns against 61.28703 ns (-2.10 %)}}

test views-3.9 {a corner missing from the table fails} -body {
    viewstest::check views_no_corner.delays
} -result {1 {zarin views: tests/cases/views_no_corner.delays has no delays at ff_85}}

test views-3.10 {a corner missing from the run's values fails} -body {
    viewstest::check views_equal.delays [viewstest::report {spec/values.csv {{^delay,ff_85.*\n} {}}}]
} -result {1 {zarin views: SCRATCH/report/spec/values.csv has no delay figure at ff_85}}

test views-3.11 {a corner missing from the run's bench folders fails} -body {
    viewstest::check views_equal.delays [viewstest::report [list [viewstest::run_folder ff_85] delete]]
} -result {1 {zarin views: SCRATCH/report/spec/tran/ff_85_cload_1e-11_fclk_160000.0/run.log is missing, so the run gave no delays}}

test views-3.12 {a table at another load than the run fails} -body {
    viewstest::check views_other_load.delays
} -result {1 {zarin views: tests/cases/views_other_load.delays holds delays at cload = 2e-11, the run was at 1e-11}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test views-4.1 {a garbled delay in the table fails with its line} -body {
    viewstest::check views_garbled.delays
} -result {1 {zarin views: tests/cases/views_garbled.delays:11: fall_ns '40.0.0' at ss_m20 is not a delay}}

test views-4.2 {a corner line without its rise delay fails} -body {
    viewstest::check views_short_line.delays
} -result {1 {zarin views: tests/cases/views_short_line.delays:12: cannot read 'ff_85    5.0'}}

test views-4.3 {a corner given twice fails} -body {
    viewstest::check views_twice.delays
} -result {1 {zarin views: tests/cases/views_twice.delays:13: corner tt_27 is given twice}}

test views-4.4 {corner lines without the header of columns fail} -body {
    viewstest::check views_no_header.delays
} -result {1 {zarin views: tests/cases/views_no_header.delays:9: cannot read 'tt_27    10.0       20.0'}}

test views-4.5 {a missing table fails} -body {
    viewstest::check views_none.delays
} -result {1 {zarin views: tests/cases/views_none.delays: cannot be read, no such file or directory}}

test views-4.6 {a missing run fails} -body {
    viewstest::check views_equal.delays [viewstest::case views_no_report]
} -result {1 {zarin views: tests/cases/views_no_report/report.json: cannot be read, no such file or directory}}

test views-4.7 {a garbled report fails} -body {
    viewstest::check views_equal.delays [viewstest::report {report.json {{^ "checks": \{} { "checks": [}}}]
} -result {1 {zarin views: SCRATCH/report/report.json: cannot be read as JSON}}

test views-4.8 {a run without its spec check fails} -body {
    viewstest::check views_equal.delays [viewstest::report {report.json {{"spec"} {"lef"}}}]
} -result {1 {zarin views: SCRATCH/report/report.json has no spec check, so the delays were not judged}}

test views-4.9 {a garbled delay in a bench log fails} -body {
    viewstest::check views_equal.delays \
        [viewstest::report [list [viewstest::run_folder ss_m20]/run.log {{^fall_ns = .*$} {fall_ns = 40.0.0}}]]
} -result {1 {zarin views: SCRATCH/report/spec/tran/ss_m20_cload_1e-11_fclk_160000.0/run.log prints fall_ns = 40.0.0, which is not a delay}}

test views-4.10 {a bench log without the rise delay fails} -body {
    viewstest::check views_equal.delays \
        [viewstest::report [list [viewstest::run_folder tt_27]/run.log {{^rise_ns = .*\n} {}}]]
} -result {1 {zarin views: SCRATCH/report/spec/tran/tt_27_cload_1e-11_fclk_160000.0/run.log prints no rise_ns}}

test views-4.11 {a bench log of another run than the values fails} -body {
    viewstest::check views_equal.delays \
        [viewstest::report [list [viewstest::run_folder ff_85]/run.log {{^delay_ns = .*$} {delay_ns = 8.5}}]]
} -result {1 {zarin views: SCRATCH/report/spec/tran/ff_85_cload_1e-11_fclk_160000.0/run.log prints delay_ns = 8.5, where SCRATCH/report/spec/values.csv:4 has 8.0}}

test views-4.12 {a garbled figure in the run's values fails} -body {
    viewstest::check views_equal.delays [viewstest::report {spec/values.csv {{,60.0,ns,} {,6O.0,ns,}}}]
} -result {1 {zarin views: SCRATCH/report/spec/values.csv:3: value '6O.0' of row delay is not a number}}

file delete -force $viewstest::scratch
cleanupTests
