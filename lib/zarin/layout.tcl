# ============================================================================
# layout.tcl -- drawn sizes and the Magic layout of a sized driver
# ============================================================================

namespace eval zarin::layout {
    # Manufacturing grid of the kit (um).
    variable grid 0.005
}

# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------
# The device generators draw each finger on the grid, so the total width of a
# device is its finger width on the grid times the fingers. The schematic and
# the layout both take these sizes, and LVS compares like with like.

proc zarin::layout::snap {value} {
    variable grid
    return [zarin::size::fmt [expr {round($value / $grid) * $grid}]]
}

proc zarin::layout::drawn {design} {
    set sizes [dict create]
    set side [snap [dict get $design cb_side_um]]
    foreach cap {CN CP} {
        dict set sizes $cap [dict create model cap_mim_m3_1 W $side L $side]
    }
    dict for {device terminals} $zarin::size::topology {
        set polarity [lindex $terminals 0]
        lassign [dict get $design devices $device] width length fingers
        set finger [snap [expr {double($width) / $fingers}]]
        dict set sizes $device [dict create model ${polarity}fet_01v8_lvt \
            W [zarin::size::fmt [expr {$finger * $fingers}]] L [snap $length] nf $fingers finger $finger]
    }
    return $sizes
}

# The cell of a params file is named after the file unless a name is given,
# and the name must serve as a subcircuit and as a Magic cell.
proc zarin::layout::cell_name {path cell} {
    if {$cell eq ""} {
        set cell [file rootname [file tail $path]]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        zarin::fail "cell name '$cell' cannot name a cell (a letter, then letters, digits and _)"
    }
    return $cell
}

# ----------------------------------------------------------------------------
# Range of the generator
# ----------------------------------------------------------------------------
# Sizes that layout/zd_driver.tcl draws clean in DRC and LVS (um).

namespace eval zarin::layout {
    variable range {
        finger  {0.42 40}
        fingers {1 100}
        length  {0.26 5}
        side    {2 100}
    }
    variable generator [file normalize [file join [file dirname [info script]] .. .. layout zd_driver.tcl]]
}

proc zarin::layout::check_range {path sizes} {
    variable range
    lassign [dict get $range finger] finger_min finger_max
    lassign [dict get $range fingers] fingers_min fingers_max
    lassign [dict get $range length] length_min length_max
    lassign [dict get $range side] side_min side_max
    dict for {device size} $sizes {
        if {[dict get $size model] eq "cap_mim_m3_1"} {
            set side [dict get $size W]
            if {$side < $side_min || $side > $side_max} {
                zarin::fail "$path gives $device a side of $side um, past the generator's\
                             range of $side_min to $side_max um"
            }
            continue
        }
        foreach {key low high what unit} [list \
                finger $finger_min $finger_max "finger width" " um" \
                nf $fingers_min $fingers_max "finger count" "" \
                L $length_min $length_max "length" " um"] {
            set value [dict get $size $key]
            if {$value < $low || $value > $high} {
                zarin::fail "$path gives $device a $what of $value$unit, past the generator's\
                             range of $low to $high$unit"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# Magic writes into a folder of its own, and the views are moved into place
# only when all three exist, so a refusal or a failed run leaves none behind.

proc zarin::layout::command {args} {
    variable generator
    if {[lindex $args 0] ne "driver"} {
        zarin::usage_fail "unknown block '[lindex $args 0]' (zarin layout draws: driver)"
    }
    set options [zarin::options {-params design/zd_driver.params -cell "" -o build -kit sky130A} \
        [lrange $args 1 end]]
    set path [dict get $options -params]
    set cell [cell_name $path [dict get $options -cell]]
    set design [dict get [zarin::size::read_params $path] design]
    zarin::netlist::check $path $design
    set sizes [drawn $design]
    check_range $path $sizes
    set kit [zarin::kit::resolve [dict get $options -kit]]
    set rcfile [file join [dict get $kit root] libs.tech magic [dict get $kit name].magicrc]
    if {![file readable $rcfile]} {
        zarin::fail "kit [dict get $kit name] has no Magic set-up at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        zarin::fail "magic is not installed"
    }

    set out [dict get $options -o]
    set work [file normalize [file join $out layout $cell.[pid]]]
    file delete -force $work
    file mkdir $work
    set views [dict create gds [file join $work $cell.gds] lef [file join $work $cell.lef] \
        wells [file join $work $cell.wells.inc]]
    set lines [list "# $cell.sizes.tcl -- written by zarin layout driver from $path" \
        "set TOP       $cell" \
        "set GDS_OUT   [dict get $views gds]" \
        "set LEF_OUT   [dict get $views lef]" \
        "set WELLS_OUT [dict get $views wells]" \
        "set SIZES \[dict create \\"]
    dict for {device size} $sizes {
        lappend lines [format "    %-3s {%s} \\" $device $size]
    }
    lappend lines "\]"
    zarin::ngspice::write_file [file join $work $cell.sizes.tcl] [join $lines \n]\n

    set log [file join $work magic.log]
    set status [catch {
        exec env ZARIN_SIZES=[file join $work $cell.sizes.tcl] \
            magic -dnull -noconsole -rcfile $rcfile $generator </dev/null >$log 2>@1
    } problem]
    set missing {}
    foreach view [dict values $views] {
        if {![file exists $view] || [file size $view] == 0} {
            lappend missing [file tail $view]
        }
    }
    if {$status || [llength $missing]} {
        set tail [lrange [split [zarin::ngspice::read_file $log] \n] end-12 end]
        file delete -force $work
        catch {file delete [file dirname $work]}
        zarin::fail "magic did not draw $cell ([expr {$status ? $problem : "no [join $missing {, }]"}]):\n[join $tail \n]"
    }

    foreach {view folder name} [list gds gds $cell.gds lef lef $cell.lef wells gds $cell.wells.inc] {
        set target [file join $out $folder $name]
        file mkdir [file dirname $target]
        file rename -force [dict get $views $view] $target
        puts "$view written to $target"
    }
    file delete -force $work
    catch {file delete [file dirname $work]}
}
