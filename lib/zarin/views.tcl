# ============================================================================
# views.tcl -- corner delays and the behavioural Verilog
# ============================================================================

package require json

namespace eval zarin::views {
    # signoff row whose corners and conditions the delays are taken at
    variable row delay
    variable edges {fall_ns rise_ns}
    variable tolerance_pct 2.0
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# One of three steps, chosen by its option: -delays-from writes the delay
# table from a sign-off run, -check compares the table with a run, and
# otherwise the Verilog is written from the params file and the table.

proc zarin::views::command {args} {
    set root $zarin::size::root
    if {[lindex $args 0] ne "driver"} {
        zarin::usage_fail "unknown block '[lindex $args 0]' (zarin views writes: driver)"
    }
    set options [dict create -params "" -delays "" -delays-from "" -check "" -cell "" -o "" \
        -limits [file join $root signoff driver.limits.toml]]
    set options [zarin::options $options [lrange $args 1 end]]
    dict with options {}

    set steps [expr {(${-delays-from} ne "") + (${-check} ne "")}]
    if {$steps > 1} {
        zarin::usage_fail "-delays-from and -check are separate steps"
    }

    if {${-delays-from} ne ""} {
        unused $options -delays-from {-params -delays -cell}
        if {${-o} eq ""} {
            zarin::usage_fail "-delays-from needs -o, the table to write"
        }
        set report [read_report ${-delays-from} ${-limits} signed]
        zarin::ngspice::write_file ${-o} [table_text [file tail ${-o}] ${-delays-from} $report]
        puts "delays of [dict size [dict get $report delays]] corners written to ${-o}"
        return
    }

    if {${-check} ne ""} {
        unused $options -check {-params -cell -o}
        if {${-delays} eq ""} {
            zarin::usage_fail "-check needs -delays, the committed table"
        }
        set limits [zarin::limits::read_limits ${-limits}]
        set table [read_table ${-delays} $limits]
        set report [read_report ${-check} ${-limits} run]
        compare ${-delays} $table ${-check} $report
        return
    }

    foreach option {-params -delays} {
        if {[dict get $options $option] eq ""} {
            zarin::usage_fail "the Verilog needs $option"
        }
    }
    set folder [expr {${-o} eq "" ? [file join $root build views] : ${-o}}]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        zarin::fail "-o $folder is a file, where a folder is expected"
    }
    set cell [zarin::layout::cell_name ${-params} ${-cell}]
    set sized [zarin::size::read_params ${-params}]
    zarin::netlist::check ${-params} [dict get $sized design]
    set limits [zarin::limits::read_limits ${-limits}]
    set table [read_table ${-delays} $limits]
    complete ${-delays} $table [row_corners $limits]
    same_conditions ${-params} [dict get $sized request] ${-delays} [dict get $table conditions]

    set ports [ports [zarin::size::netlist [dict get $sized design] $cell]]
    set sources "[zarin::sized::shown ${-params}] and [zarin::sized::shown ${-delays}]"
    set target [file join $folder $cell.v]
    zarin::ngspice::write_file $target [verilog $cell $ports $table $limits $sources]
    puts "Verilog written to $target"
}

proc zarin::views::unused {options step names} {
    foreach name $names {
        if {[dict get $options $name] ne ""} {
            zarin::usage_fail "$name is not used with $step"
        }
    }
}

# ----------------------------------------------------------------------------
# Delay row
# ----------------------------------------------------------------------------

proc zarin::views::delay_row {limits} {
    variable row
    if {![dict exists $limits rows $row]} {
        zarin::fail "[dict get $limits path] has no $row row"
    }
    set spec [dict get $limits rows $row]
    if {![regexp {^(\w+)\.(\w+)$} [zarin::limits::lookup $spec figure] -> bench figure]} {
        zarin::fail "[dict get $spec line]: row $row names no bench figure"
    }
    return [dict merge $spec [dict create bench $bench bench_figure $figure]]
}

proc zarin::views::row_corners {limits} {
    set corners [zarin::limits::lookup [delay_row $limits] corners]
    if {![llength $corners]} {
        set corners [dict get $limits corners]
    }
    return $corners
}

# The supply of the row's corners, or the supply its at table sets. The
# table holds one supply, so corners of several are refused.
proc zarin::views::row_conditions {limits} {
    variable row
    set conditions [zarin::limits::conditions [delay_row $limits]]
    if {![dict exists $conditions vdd]} {
        set supplies {}
        foreach corner [row_corners $limits] {
            if {![dict exists $limits supplies $corner]} {
                zarin::fail "[dict get $limits path]: corner $corner of row $row has no vdd"
            }
            lappend supplies [dict get $limits supplies $corner]
        }
        if {[llength [lsort -unique -real $supplies]] != 1} {
            zarin::fail "[dict get $limits path]: row $row is run at several supplies\
                         ([join [lsort -unique -real $supplies] {, }] V)"
        }
        dict set conditions vdd [lindex $supplies 0]
    }
    foreach key {cload fclk} {
        if {![dict exists $conditions $key]} {
            zarin::fail "[dict get $limits path]: row $row sets no $key"
        }
    }
    return [dict create vdd [dict get $conditions vdd] cload [dict get $conditions cload] \
        fclk [dict get $conditions fclk]]
}

# The typical corner is the one at tt and 27 C.
proc zarin::views::typical {limits} {
    foreach corner [row_corners $limits] {
        if {[zarin::limits::lookup [dict get $limits processes] $corner] eq "tt"
                && [zarin::limits::lookup [dict get $limits temperatures] $corner] eq "27"} {
            return $corner
        }
    }
    zarin::fail "[dict get $limits path]: the delay row has no corner at tt and 27 C"
}

proc zarin::views::equal {first second} {
    expr {[string is double -strict $first] && [string is double -strict $second]
          && abs($first - $second) <= 1e-9 * max(abs($first), abs($second))}
}

# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------
# The delay row's figure of each corner comes from the values table, and the
# fall and rise delays from the log of the bench run at that place. The log
# must give the same delay as the table, so both belong to one run. With
# need "signed" the run must have passed or be open with every miss listed.

proc zarin::views::read_report {folder limits_path need} {
    variable row
    variable edges
    set limits [zarin::limits::read_limits $limits_path]
    set spec [delay_row $limits]

    # verdict and spec check
    set json [file join $folder report.json]
    set text [zarin::limits::read_text $json]
    if {[catch {json::json2dict $text} report]} {
        zarin::fail "$json: cannot be read as JSON"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            zarin::fail "$json has no $key"
        }
    }
    if {![dict exists $report checks spec status]} {
        zarin::fail "$json has no spec check, so the delays were not judged"
    }
    set verdict [dict get $report verdict]
    set status [dict get $report checks spec status]
    if {$need eq "signed"} {
        if {$verdict ni {PASS OPEN}} {
            zarin::fail "$json has the verdict $verdict, and delays are taken from a PASS or OPEN run only"
        }
        if {$status ne "pass"} {
            zarin::fail "$json: the spec check is $status, and delays are taken from a passing one only"
        }
    } elseif {$status ni {pass fail}} {
        zarin::fail "$json: the spec check is $status, so the delays were not measured"
    }

    # figures of each corner
    set values_path [file join $folder spec values.csv]
    set values [zarin::limits::read_values $values_path $limits skipped]
    set wanted [zarin::limits::conditions $spec]
    set delays {}
    foreach corner [row_corners $limits] {
        if {![dict exists $values $row $corner]} {
            zarin::fail "$values_path has no $row figure at $corner"
        }
        set entry [dict get $values $row $corner]
        set place $values_path:[dict get $entry line]
        if {[dict get $entry netlist] ne "layout"} {
            zarin::fail "$place: row $row was run on the [dict get $entry netlist] netlist, not the layout"
        }
        set where [dict get $entry where]
        if {![regexp {^\S+(\s+\w+=\S+)*$} $where]} {
            zarin::fail "$place: place '$where' cannot be read"
        }
        set run {}
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $where] {
            dict set run $key $value
        }
        dict for {key value} $wanted {
            if {![dict exists $run $key] || ![equal [dict get $run $key] $value]} {
                zarin::fail "$place: row $row was run at '$where', the row sets $key = $value"
            }
        }

        set log [file join $folder spec [dict get $spec bench] [regsub -all {\s+(\w+)=} $where {_\1_}] run.log]
        set figures [log_figures $log [list {*}$edges [dict get $spec bench_figure]]]
        set printed [dict get $figures [dict get $spec bench_figure]]
        if {![equal $printed [dict get $entry text]]} {
            zarin::fail "$log prints [dict get $spec bench_figure] = $printed, where $place has\
                         [dict get $entry text]"
        }
        dict set delays $corner [dict filter $figures key {*}$edges]
    }
    return [dict create verdict $verdict json $json delays $delays \
        conditions [row_conditions $limits] bench [dict get $spec bench]]
}

# The last line that prints a figure holds its value.
proc zarin::views::log_figures {log names} {
    if {![file exists $log]} {
        zarin::fail "$log is missing, so the run gave no delays"
    }
    set printed {}
    foreach line [zarin::limits::lines [zarin::limits::read_text $log]] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set figures {}
    foreach name $names {
        if {![dict exists $printed $name]} {
            zarin::fail "$log prints no $name"
        }
        set value [dict get $printed $name]
        if {![regexp $zarin::limits::numeric $value] || $value <= 0} {
            zarin::fail "$log prints $name = $value, which is not a delay"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Delay table
# ----------------------------------------------------------------------------

proc zarin::views::table_text {name folder report} {
    variable edges
    set lines [list \
        "# $name -- written by zarin views driver -delays-from [zarin::sized::shown $folder]" \
        "# from [zarin::sized::shown [dict get $report json]], verdict [dict get $report verdict]. Fall and rise" \
        "# delays of OUT in ns on the [dict get $report bench] bench, at the corners and conditions of the delay row." \
        "# Not to be edited by hand. Write it again from the report of a passing sign-off run." \
        ""]
    dict for {key value} [dict get $report conditions] {
        lappend lines [format "%-8s %s" $key $value]
    }
    lappend lines "" [format "%-8s %-10s %s" corner {*}$edges]
    dict for {corner figures} [dict get $report delays] {
        lappend lines [format "%-8s %-10s %s" $corner {*}[dict values $figures]]
    }
    return [join $lines \n]\n
}

# Comments and blank lines aside, the table holds the conditions, the
# header of its columns and one line for each corner, and nothing else.
proc zarin::views::read_table {path limits} {
    variable edges
    set conditions {}
    set delays {}
    set header 0
    set number 0
    foreach line [zarin::limits::lines [zarin::limits::read_text $path]] {
        incr number
        set place $path:$number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq [list corner {*}$edges]} {
            if {$header} {
                zarin::fail "$place: a second header of columns"
            }
            set header 1
            continue
        }
        lassign $words key value
        if {!$header && [llength $words] == 2 && $key in {vdd cload fclk}} {
            if {[dict exists $conditions $key]} {
                zarin::fail "$place: $key is given twice"
            }
            if {![regexp $zarin::limits::numeric $value] || $value <= 0} {
                zarin::fail "$place: $key '$value' is not a number"
            }
            dict set conditions $key $value
            continue
        }
        if {!$header || [llength $words] != [llength $edges] + 1} {
            zarin::fail "$place: cannot read '[string trim $line]'"
        }
        set corner [lindex $words 0]
        if {$corner ni [dict get $limits corners]} {
            zarin::fail "$place: corner $corner is not a corner of [dict get $limits path]"
        }
        if {[dict exists $delays $corner]} {
            zarin::fail "$place: corner $corner is given twice"
        }
        set figures {}
        foreach edge $edges value [lrange $words 1 end] {
            if {![regexp $zarin::limits::numeric $value] || $value <= 0} {
                zarin::fail "$place: $edge '$value' at $corner is not a delay"
            }
            dict set figures $edge $value
        }
        dict set delays $corner $figures
    }
    if {!$header} {
        zarin::fail "$path has no header of columns 'corner [join $edges]'"
    }
    foreach key {vdd cload fclk} {
        if {![dict exists $conditions $key]} {
            zarin::fail "$path gives no $key"
        }
    }
    return [dict create conditions $conditions delays $delays]
}

proc zarin::views::complete {path table corners} {
    foreach corner $corners {
        if {![dict exists $table delays $corner]} {
            zarin::fail "$path has no delays at $corner"
        }
    }
}

proc zarin::views::same_conditions {params request path conditions} {
    foreach key {vdd cload fclk} {
        if {![dict exists $request $key] || ![equal [dict get $request $key] [dict get $conditions $key]]} {
            zarin::fail "$path holds delays at $key = [dict get $conditions $key],\
                         $params is sized for [zarin::limits::lookup $request $key]"
        }
    }
}

# ----------------------------------------------------------------------------
# Comparison with a sign-off run
# ----------------------------------------------------------------------------
# Each delay of the run may differ from the table's by 2 % of the table's.
# The corners of both must be those of the delay row.

proc zarin::views::compare {path table folder report} {
    variable edges
    variable tolerance_pct
    set corners [dict keys [dict get $report delays]]
    complete $path $table $corners
    foreach corner [dict keys [dict get $table delays]] {
        if {$corner ni $corners} {
            zarin::fail "$path has delays at $corner, which the delay row of the run has not"
        }
    }
    dict for {key value} [dict get $report conditions] {
        if {![equal $value [dict get $table conditions $key]]} {
            zarin::fail "$path holds delays at $key = [dict get $table conditions $key],\
                         the run was at $value"
        }
    }

    set format "%-8s %-8s %10s %10s %8s"
    puts [format $format corner edge table run off]
    set worst {}
    set misses {}
    foreach corner $corners {
        foreach edge $edges {
            set committed [dict get $table delays $corner $edge]
            set measured [dict get $report delays $corner $edge]
            set off [expr {100.0 * ($measured - $committed) / $committed}]
            puts [format $format $corner $edge $committed $measured [format %+.2f%% $off]]
            set entry [list $corner $edge $committed $measured $off]
            if {![llength $worst] || abs($off) > abs([lindex $worst 4])} {
                set worst $entry
            }
            if {abs($off) > $tolerance_pct} {
                lappend misses $entry
            }
        }
    }

    set count [expr {[llength $corners] * [llength $edges]}]
    lassign $worst corner edge committed measured off
    set largest [format "largest %+.2f %% (%s at %s)" $off $edge $corner]
    if {[llength $misses]} {
        set listed [lmap miss $misses {
            lassign $miss corner edge committed measured off
            format "%s at %s %s ns against %s ns (%+.2f %%)" $edge $corner $measured $committed $off
        }]
        zarin::fail "[llength $misses] of $count delays of [zarin::sized::shown $folder] differ from\
                     [zarin::sized::shown $path] by more than [format %g $tolerance_pct] %: [join $listed {; }]"
    }
    puts "delays-check: $count delays at [llength $corners] corners within [format %g $tolerance_pct] % of\
          [zarin::sized::shown $path], $largest"
}

# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

# ports of the subcircuit, in its order
proc zarin::views::ports {netlist} {
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $netlist -> ports]} {
        zarin::fail "the driver's netlist has no .subckt line"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc zarin::views::verilog {cell ports table limits sources} {
    set conditions [dict get $table conditions]
    set supply [format %g [dict get $conditions vdd]]
    set load [format %g [expr {[dict get $conditions cload] * 1e12}]]
    set clock [format %g [expr {[dict get $conditions fclk] * 1e-3}]]
    set corners [row_corners $limits]
    set typical [typical $limits]

    set lines [list \
        "// $cell.v -- written by zarin views driver from $sources" \
        "// Not to be edited by hand. Change the sources and run zarin views driver again." \
        "// IN to OUT delays at VDD $supply V, load $load pF, clock $clock kHz, as min:typ:max" \
        "// over the corners of the delay row with typ at $typical, or of one corner where" \
        "// [string toupper ${cell}]_<CORNER> is defined ([string toupper ${cell}_$typical] for $typical)." \
        "" \
        "`timescale 1ns/1ps" \
        "" \
        "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        set direction [lindex [zarin::limits::lookup $zarin::bench::pins $port] 3]
        if {$direction eq ""} {
            zarin::fail "the driver's port $port has no direction"
        }
        lappend lines [format "    %-6s %s;" $direction $port]
    }
    lappend lines \
        "" \
        "    wire powered = (VDD === 1'b1) && (VSS === 1'b0);" \
        "" \
        "    assign OUT = powered ? ~IN : 1'bx;" \
        "" \
        "    // Icarus Verilog applies these delays only when run with -gspecify." \
        "    specify"

    # one corner, or min:typ:max over all
    set keyword `ifdef
    foreach corner $corners {
        lappend lines "$keyword [string toupper ${cell}_$corner]" \
            [specparams [dict get $table delays $corner rise_ns] [dict get $table delays $corner fall_ns]]
        set keyword `elsif
    }
    set spread {}
    foreach edge {rise_ns fall_ns} {
        set values [lmap corner $corners {dict get $table delays $corner $edge}]
        lappend spread [join [list [lindex [lsort -real $values] 0] \
            [dict get $table delays $typical $edge] [lindex [lsort -real $values] end]] :]
    }
    lappend lines "`else" [specparams {*}$spread] "`endif" \
        "        (IN => OUT) = (rise_delay, fall_delay);" \
        "    endspecify" \
        "endmodule"
    return [join $lines \n]\n
}

proc zarin::views::specparams {rise fall} {
    return "        specparam rise_delay = $rise, fall_delay = $fall;"
}
