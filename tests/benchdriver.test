# ============================================================================
# benchdriver.test -- schematic, symbol and datasheet of zarin bench driver
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval benchtest {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests benchdriver[pid]]
    variable cases   [file join $root tests cases]
    variable grid    0.005
}
lappend auto_path [file join $benchtest::root lib]
package require zarin


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc benchtest::case {name} {
    variable cases
    return [file join $cases $name]
}

proc benchtest::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# bin/zarin with its exit code and output, the root taken out
proc benchtest::zarin {args} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
    }
    return [list $code [string map [list $root/ ""] $output]]
}

# zarin bench driver into a fresh folder of the scratch area
proc benchtest::bench {folder args} {
    variable scratch
    set folder [file join $scratch $folder]
    file delete -force $folder
    return [list $folder {*}[zarin bench driver -o $folder {*}$args]]
}

# exit code, first line of the output and the files left in the folder
proc benchtest::refused {params} {
    lassign [bench refused -params [case $params]] folder code output
    return [list $code [lindex [split $output \n] 0] [glob -nocomplain -tails -directory $folder *]]
}

# the files of a folder with their text
proc benchtest::contents {folder} {
    set found {}
    foreach path [lsort [glob -directory $folder *]] {
        lappend found [file tail $path] [read $path]
    }
    return $found
}

# the schematic netlisted by xschem in batch, as make netlist does
proc benchtest::netlist {schematic} {
    global env
    file mkdir [file join $env(HOME) .xschem]
    set folder [file dirname $schematic]
    set name [file rootname [file tail $schematic]].spice
    exec xschem -n -s -q -x --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} -o $folder -N $name $schematic 2>@1
    return [read [file join $folder $name]]
}

# Each device of a netlist as its nodes, model, W, L and nf, continuations
# joined.
proc benchtest::devices {text} {
    set found {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {![regexp {^X(\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> name nodes model rest]} {
            continue
        }
        set size {}
        foreach key {W L nf} {
            if {[regexp "(?:^|\\s)$key=(\\S+)" $rest -> value]} {
                dict set size $key $value
            }
        }
        dict set found $name [list [regexp -all -inline {\S+} $nodes] $model $size]
    }
    return $found
}

# The devices that a params file should give: the nets of topology A and the
# drawn sizes.
proc benchtest::expected {params} {
    set design [dict get [zarin::size::read_params $params] design]
    set found {}
    dict for {device size} [zarin::layout::drawn $design] {
        set shape [dict create W [dict get $size W] L [dict get $size L]]
        if {[dict exists $size nf]} {
            dict set shape nf [dict get $size nf]
            lassign [dict get $zarin::size::topology $device] polarity drain gate source body
            set nodes [list $drain $gate $source $body]
        } else {
            set nodes [expr {$device eq "CN" ? {XN IN} : {XP IN}}]
        }
        dict set found $device [list $nodes [dict get $size model] $shape]
    }
    return $found
}

# differences of two device lists, sizes compared as numbers
proc benchtest::compare {found expected} {
    set differences {}
    foreach device [lsort [dict keys $expected]] {
        if {![dict exists $found $device]} {
            lappend differences "$device missing"
            continue
        }
        lassign [dict get $found $device] nodes model size
        lassign [dict get $expected $device] nodes_expected model_expected size_expected
        if {$nodes ne $nodes_expected || $model ne $model_expected} {
            lappend differences "$device $nodes $model, expected $nodes_expected $model_expected"
        }
        dict for {key value} $size_expected {
            if {![dict exists $size $key] || abs([dict get $size $key] - $value) > 1e-9} {
                lappend differences "$device $key [dict get $size $key], expected $value"
            }
        }
    }
    foreach device [dict keys $found] {
        if {![dict exists $expected $device]} {
            lappend differences "$device not expected"
        }
    }
    return $differences
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

test benchdriver-1.1 {two runs on the committed params give the same four files, byte for byte} -body {
    lassign [benchtest::bench twice -params [file join $benchtest::root design zd_driver.params]] folder
    set first [benchtest::contents $folder]
    benchtest::zarin bench driver -o $folder -params [file join $benchtest::root design zd_driver.params]
    list [dict keys $first] [expr {$first eq [benchtest::contents $folder]}]
} -result {{zd_driver.plain.inc zd_driver.sch zd_driver.sym zd_driver.tran.sch zd_driver.yaml} 1}

test benchdriver-1.2 {every file opens with the note, after the version line in xschem files} -body {
    lassign [benchtest::bench note -params [file join $benchtest::root design zd_driver.params]] folder
    lmap name {zd_driver.sch zd_driver.sym zd_driver.yaml zd_driver.plain.inc zd_driver.tran.sch} {
        set lines [split [benchtest::read [file join $folder $name]] \n]
        set at [expr {[string match *.sch $name] || [string match *.sym $name] ? 1 : 0}]
        list [string match {v {xschem version=*}} [lindex $lines 0]] [lindex $lines $at]
    }
} -result {{1 {# zd_driver.sch -- written by zarin bench driver from design/zd_driver.params}}\
    {1 {# zd_driver.sym -- written by zarin bench driver from design/zd_driver.params}}\
    {0 {# zd_driver.yaml -- written by zarin bench driver from design/zd_driver.params and signoff/driver.limits.toml}}\
    {0 {* zd_driver.plain.inc -- written by zarin bench driver from design/zd_driver.params}}\
    {1 {# zd_driver.tran.sch -- written by zarin bench driver from benches/tran.spice and benches/cycle.inc}}}

test benchdriver-1.3 {the cell is named after the params file unless -cell is given} -body {
    lassign [benchtest::bench named -params [file join $benchtest::root design zd_driver_40p.params]] folder
    set named [lsort [glob -tails -directory $folder *]]
    lassign [benchtest::bench given -params [file join $benchtest::root design zd_driver_40p.params] -cell zd_wide] folder
    list $named [lsort [glob -tails -directory $folder *]]
} -result {{zd_driver_40p.plain.inc zd_driver_40p.sch zd_driver_40p.sym zd_driver_40p.tran.sch zd_driver_40p.yaml} {zd_wide.plain.inc zd_wide.sch zd_wide.sym zd_wide.tran.sch zd_wide.yaml}}

# ----------------------------------------------------------------------------
# Refused params
# ----------------------------------------------------------------------------

test benchdriver-2.1 {a missing params file is refused and nothing is written} -body {
    benchtest::refused benchdriver_none.params
} -result {1 {zarin bench: cannot read tests/cases/benchdriver_none.params} {}}

test benchdriver-2.2 {a garbled line is refused and nothing is written} -body {
    benchtest::refused params_garbled.params
} -result {1 {zarin bench: tests/cases/params_garbled.params:10: cannot read 'MTN      w 6.9      l 0.35   nf two'} {}}

test benchdriver-2.3 {a params file without MRN is refused and nothing is written} -body {
    benchtest::refused params_no_mrn.params
} -result {1 {zarin bench: tests/cases/params_no_mrn.params gives no size for MRN} {}}

test benchdriver-2.4 {a device that topology A lacks is refused and nothing is written} -body {
    benchtest::refused params_unknown.params
} -result {1 {zarin bench: tests/cases/params_unknown.params:19: device line 'MXX w 2 l 0.35 nf 1' cannot be used} {}}

test benchdriver-2.5 {a cell name that cannot name a subcircuit is refused} -body {
    lassign [benchtest::bench refused -cell 40p] folder code output
    list $code [lindex [split $output \n] 0] [file exists $folder]
} -result {1 {zarin bench: cell name '40p' cannot name a cell (a letter, then letters, digits and _)} 0}

# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

test benchdriver-3.1 {the schematic netlists to the subcircuit with the nets and drawn sizes} -body {
    set params [file join $benchtest::root design zd_driver.params]
    lassign [benchtest::bench netlist -params $params] folder
    set text [benchtest::netlist [file join $folder zd_driver.sch]]
    list [regexp -line -inline {^\.subckt.*$} $text] \
        [benchtest::compare [benchtest::devices $text] [benchtest::expected $params]]
} -result {{{.subckt zd_driver IN OUT VDD VSS}} {}}

test benchdriver-3.2 {zd_driver_40p matches zarin netlist but for the grid, W within nf times half a grid step} -body {
    set params [file join $benchtest::root design zd_driver_40p.params]
    lassign [benchtest::bench netlist40 -params $params] folder
    set schematic [benchtest::devices [benchtest::netlist [file join $folder zd_driver_40p.sch]]]
    set sized [benchtest::devices [zarin::size::netlist [dict get [zarin::size::read_params $params] design]]]
    set differences {}
    dict for {device entry} $sized {
        lassign $entry nodes model size
        lassign [dict get $schematic $device] nodes_drawn model_drawn size_drawn
        set fingers [expr {[dict exists $size nf] ? [dict get $size nf] : 1}]
        if {$nodes ne $nodes_drawn || $model ne $model_drawn
                || [dict get $size L] != [dict get $size_drawn L]
                || abs([dict get $size W] - [dict get $size_drawn W]) > $fingers * $benchtest::grid / 2 + 1e-9} {
            lappend differences "$device $entry against [dict get $schematic $device]"
        }
    }
    list [dict size $schematic] [regexp -inline {\.subckt \S+} [benchtest::read [file join $folder zd_driver_40p.spice]]] $differences
} -result {14 {{.subckt zd_driver_40p}} {}}

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

test benchdriver-4.1 {the datasheet gives the four pins with their kind} -body {
    lassign [benchtest::bench sheet -params [file join $benchtest::root design zd_driver.params]] folder
    set text [benchtest::read [file join $folder zd_driver.yaml]]
    regexp {\npins:\n(.*?)\n\n} $text -> pins
    lmap {all name type direction} [regexp -all -inline -line \
            {^  (\w+):\n(?:    .*\n)*?    type: (\w+)\n    direction: (\w+)$} $pins] {
        list $name $type $direction
    }
} -result {{IN digital input} {OUT digital output} {VDD power inout} {VSS ground inout}}

test benchdriver-4.2 {the default conditions take the supply of the corners and the params' load and clock} -body {
    set text [benchtest::read [file join $benchtest::scratch sheet zd_driver.yaml]]
    regexp {\ndefault_conditions:\n(.*?)\n\n} $text -> conditions
    lmap {all name value} [regexp -all -inline -line {^  (\w+):\n(?:    .*\n)*?    typical: (\S+)$} $conditions] {
        list $name $value
    }
} -result {{vdd 0.4} {corner tt} {temperature 27} {cload 1.0e-11} {fclk 160000}}

test benchdriver-4.3 {every row of the limits file is a parameter with its limit and bench} -body {
    set text [benchtest::read [file join $benchtest::scratch sheet zd_driver.yaml]]
    set limits [zarin::limits::read_limits [file join $benchtest::root signoff driver.limits.toml]]
    set missing {}
    dict for {name spec} [dict get $limits rows] {
        if {![regexp "\n  $name:\n(.*?)(\n\n|$)" $text -> block]} {
            lappend missing "$name absent"
            continue
        }
        lassign [split [dict get $spec figure] .] bench result
        if {[dict get $spec size]} {
            set tool "magic_area"
        } elseif {$bench eq "tran"} {
            set tool "template: tran.sch"
        } else {
            set tool "template: $bench.spice"
        }
        if {[string first $tool $block] < 0} {
            lappend missing "$name without $tool"
        }
        foreach {key word} {min minimum max maximum} {
            if {[dict exists $spec $key] && [dict get $spec statistic] eq ""
                    && ![regexp "$word:\n          value: [dict get $spec $key]\n" $block]} {
                lappend missing "$name without $word [dict get $spec $key]"
            }
        }
    }
    set parameters [lindex [regexp -inline {\nparameters:\n.*} $text] 0]
    list [expr {[llength [regexp -all -inline -line {^  \w+:$} $parameters]] == [dict size [dict get $limits rows]]}] $missing
} -result {1 {}}

test benchdriver-4.4 {the yield row is judged on the mean of its samples} -body {
    set text [benchtest::read [file join $benchtest::scratch sheet zd_driver.yaml]]
    regexp {\n  yield:\n(.*?)\n\n} $text -> block
    list [regexp {typical:\n          value: 0.95\n          calculation: average\n          limit: above} $block] \
        [regexp {collate: iterations} $block] [regexp {maximum: 40} $block]
} -result {1 1 1}

test benchdriver-4.5 {numbers in exponent form carry a point, as YAML 1.1 reads floats} -body {
    lmap value {1e-11 5e-7 160000.0 0.95 -20 1.6e5} {zarin::bench::number $value}
} -result {1.0e-11 5.0e-07 160000 0.95 -20 160000}

# ----------------------------------------------------------------------------
# CACE template of the tran bench
# ----------------------------------------------------------------------------

# The template with CACE's conditions put in, beside a primitive copy of the
# cell's symbol, netlisted by xschem in batch as CACE does.
proc benchtest::template_netlist {folder cell} {
    global env
    file mkdir [file join $env(HOME) .xschem]
    set values [dict create PDK_ROOT $env(PDK_ROOT) PDK sky130A corner tt DUT_path /dut.spice \
        temperature 27 vdd 0.4 cload 1e-11 fclk 160000 simpath . filename tran N 0]
    set text [read [file join $folder $cell.tran.sch]]
    dict for {name value} $values {
        set text [string map [list "CACE\\{$name\\}" $value] $text]
    }
    set run [file join $folder run]
    file mkdir $run
    set channel [open [file join $run tran.sch] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $run $cell.sym] w]
    puts -nonewline $channel [string map {type=subcircuit type=primitive} [read [file join $folder $cell.sym]]]
    close $channel
    # xschem finds the symbol in the folder that it runs in, as under CACE
    set here [pwd]
    cd $run
    set status [catch {exec xschem -n -s -q -x -r --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        -o $run -N tran.spice [file join $run tran.sch] 2>@1} message]
    cd $here
    if {$status} {
        error $message
    }
    return [read [file join $run tran.spice]]
}

# lines of a deck without comments and blanks, cycle.inc read in, trimmed
proc benchtest::deck_lines {path} {
    set lines {}
    foreach line [split [read $path] \n] {
        set line [string trim $line]
        if {[regexp {^\.include\s+(\S+)$} $line -> name]} {
            lappend lines {*}[deck_lines [file join [file dirname $path] $name]]
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

proc benchtest::refused_deck {name} {
    variable root
    if {[catch {zarin::bench::tran_bench [case $name]} message options]} {
        return [string map [list $root/ ""] $message]
    }
    return ok
}

test benchdriver-5.1 {the template draws the tran bench's sources, load and cell, as xschem netlists them} -body {
    lassign [benchtest::bench template -params [file join $benchtest::root design zd_driver.params]] folder
    set text [benchtest::template_netlist $folder zd_driver]
    set drawn [lmap line [regexp -all -inline -line {^[vcx]\S*\s.*$} $text] {regsub -all {\s+} $line " "}]
    set expected {}
    foreach line [benchtest::deck_lines [file join $benchtest::root benches tran.spice]] {
        if {$line eq ".control"} {
            break
        }
        if {[regexp {^[vcx]} $line]} {
            set line [regsub -all {\s+} $line " "]
            lappend expected [expr {[string match c* $line] ? "$line m=1" : $line}]
        }
    }
    list [expr {[lsort $drawn] eq [lsort $expected]}] [llength $drawn] [lsearch -inline $drawn x*]
} -result {1 4 {xdut in out vdd 0 zd_driver}}

test benchdriver-5.2 {the template's control lines are the tran bench's with cycle.inc read in, then the data line} -body {
    set text [benchtest::template_netlist [file join $benchtest::scratch template] zd_driver]
    regexp {\n\.control\n(.*?)\n\.endc\n} $text -> control
    set found [lmap line [split $control \n] {string trim $line}]
    set deck [benchtest::deck_lines [file join $benchtest::root benches tran.spice]]
    set expected [lrange $deck [expr {[lsearch -exact $deck .control] + 1}] [expr {[lsearch -exact $deck .endc] - 1}]]
    set figures [lmap line $expected {
        if {![regexp {^echo "(\w+) = } $line -> figure]} continue
        set figure
    }]
    list [expr {[lrange $found 0 end-1] eq $expected}] [lindex $found end] \
        [expr {[lindex $found end] eq "echo [join [lmap figure $figures {string cat {$&} $figure}]] > ./tran_0.data"}]
} -match glob -result {1 {echo $&fall_ns $&rise_ns $&delay_ns * > ./tran_0.data} 1}

test benchdriver-5.3 {the template sets the models, netlist, temperature and supply from CACE's conditions} -body {
    set text [benchtest::template_netlist [file join $benchtest::scratch template] zd_driver]
    list [regexp -all -line {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$} $text] \
        [regexp -all -line {^\.include /dut\.spice$} $text] [regexp -all -line {^\.temp 27$} $text] \
        [regexp -all -line {^\.param vdd=0\.4 cload=1e-11 fclk=160000$} $text] \
        [regexp -all {CACE} [regsub -all -line {^\*.*$} $text ""]]
} -result {1 1 1 1 0}

test benchdriver-5.4 {each tran row of the datasheet reads its own column of the template's data line} -body {
    set folder [file join $benchtest::scratch template]
    set sheet [benchtest::read [file join $folder zd_driver.yaml]]
    set template [benchtest::read [file join $folder zd_driver.tran.sch]]
    regexp {\necho ((?:\$&\w+ ?)+) > } $template -> columns
    set columns [regsub -all {\$&} $columns ""]
    set limits [zarin::limits::read_limits [file join $benchtest::root signoff driver.limits.toml]]
    set wrong {}
    set rows 0
    dict for {name spec} [dict get $limits rows] {
        lassign [split [dict get $spec figure] .] bench result
        if {$bench ne "tran"} {
            continue
        }
        incr rows
        regexp "\n  $name:\n(.*?)(\n\n|$)" $sheet -> block
        if {![regexp {variables: \[([^\]]*)\]} $block -> variables]} {
            lappend wrong "$name has no variables"
            continue
        }
        set variables [split [string map {" " ""} $variables] ,]
        set expected [lmap column $columns {expr {$column eq $result ? $result : "null"}}]
        if {$variables ne $expected} {
            lappend wrong "$name reads $variables"
        }
    }
    list $rows $wrong
} -result {7 {}}

test benchdriver-5.5 {a tran deck without .endc is refused} -body {
    benchtest::refused_deck cace_tran_no_endc.spice
} -result {tests/cases/cace_tran_no_endc.spice has no .control section closed by .endc}

test benchdriver-5.6 {a tran deck with an element the template cannot draw is refused} -body {
    benchtest::refused_deck cace_tran_resistor.spice
} -result {tests/cases/cace_tran_resistor.spice: the CACE template cannot draw 'rin  in  0 1meg'}

test benchdriver-5.7 {a tran deck that prints no figure is refused} -body {
    benchtest::refused_deck cace_tran_no_figures.spice
} -result {tests/cases/cace_tran_no_figures.spice prints no figure as echo "name = $&name"}

test benchdriver-5.8 {a tran deck with two instances of the cell is refused} -body {
    benchtest::refused_deck cace_tran_two_cells.spice
} -result {tests/cases/cace_tran_two_cells.spice must place exactly one x instance of the cell}

test benchdriver-5.9 {a missing tran deck is refused} -body {
    benchtest::refused_deck cace_tran_none.spice
} -result {cannot read tests/cases/cace_tran_none.spice}

# ----------------------------------------------------------------------------
# Pin order
# ----------------------------------------------------------------------------

test benchdriver-6.1 {the symbol lists its pins in the order of the subcircuit of build/xschem and of the signoff ports} -body {
    set built [file join $benchtest::root build xschem zd_driver.spice]
    if {![file exists $built]} {
        error "$built is missing, make netlist writes it"
    }
    regexp -line {^\.subckt zd_driver (.*)$} [benchtest::read $built] -> subcircuit
    regexp {\[\[cell\]\]\s*name\s*=\s*"zd_driver"\n(?:.*\n)*?ports\s*=\s*"([^"]*)"} \
        [benchtest::read [file join $benchtest::root signoff driver.toml]] -> ports
    set committed [zarin::bench::symbol_ports [benchtest::read [file join $benchtest::root xschem zd_driver.sym]]]
    set generated [zarin::bench::symbol_ports [benchtest::read [file join $benchtest::scratch template zd_driver.sym]]]
    list $generated [expr {$generated eq $committed}] [expr {$generated eq $subcircuit}] [expr {$generated eq $ports}]
} -result {{IN OUT VDD VSS} 1 1 1}

test benchdriver-6.2 {an instance of the symbol netlists its nets in the subcircuit's order} -body {
    set text [benchtest::read [file join $benchtest::scratch template run tran.spice]]
    set subcircuit [regexp -inline -line {^\.subckt zd_driver .*$} [benchtest::read [file join $benchtest::root build xschem zd_driver.spice]]]
    list [regexp -inline -line {^xdut .*$} $text] [lrange [lindex $subcircuit 0] 2 end]
} -result {{{xdut in out vdd 0 zd_driver}} {IN OUT VDD VSS}}

file delete -force $benchtest::scratch
cleanupTests
