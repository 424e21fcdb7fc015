# ============================================================================
# kit.tcl -- installed process kits, models and corners
# ============================================================================

namespace eval zarin::kit {
    # Kits that the driver is drawn for. Others may be installed under
    # PDK_ROOT and are refused by name until they are ported.
    variable supported {sky130A}

    variable corners      {tt ss ff}
    variable temperatures {-20 27 85}

    # Slow corners take the low passive corner and fast ones the high one, so
    # the MIM capacitor moves against the transistors, as in the sign-off run.
    variable passive {tt {nom typical} ss {low low} ff {high high}}
}

# ----------------------------------------------------------------------------
# Resolve a kit
# ----------------------------------------------------------------------------

proc zarin::kit::resolve {name} {
    variable supported
    global env

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        zarin::fail "PDK_ROOT is not set, so kit $name cannot be found"
    }
    set root [file join $env(PDK_ROOT) $name]
    if {$name eq "" || [string match {*[/\\]*} $name] || ![file isdirectory $root]} {
        zarin::fail "kit '$name' is not installed under PDK_ROOT ($env(PDK_ROOT))"
    }
    if {$name ni $supported} {
        zarin::fail "kit '$name' is installed but not supported (supported: [join $supported {, }])"
    }
    set combined [file join $root libs.tech combined]
    set models [file join $combined sky130.lib.spice]
    if {![file readable $models]} {
        zarin::fail "kit '$name' has no model library at $models"
    }
    return [dict create name $name root $root combined $combined models $models prefix sky130_fd_pr__]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A device is known when the kit's model file defines its subcircuit. The
# polarity is read from the name.

proc zarin::kit::device {kit name} {
    set prefix [dict get $kit prefix]
    if {![regexp {^([np])fet_[0-9a-z_]+$} $name -> polarity]} {
        zarin::fail "unknown device '$name' (expected a MOSFET such as nfet_01v8_lvt)"
    }
    set models [file join [dict get $kit combined] continuous models_fet.spice]
    if {[catch {open $models r} channel]} {
        zarin::fail "cannot read the kit's transistor models: $channel"
    }
    set found 0
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$prefix$name\\s" $line]} {
            set found 1
            break
        }
    }
    close $channel
    if {!$found} {
        zarin::fail "unknown device '$name': kit [dict get $kit name] has no model $prefix$name"
    }
    return [dict create name $name model $prefix$name polarity $polarity]
}

# ----------------------------------------------------------------------------
# Corner names and model lines
# ----------------------------------------------------------------------------

proc zarin::kit::corner_name {corner temp} {
    return ${corner}_[string map {- m} [expr {int($temp)}]]
}

proc zarin::kit::all_corners {} {
    variable corners
    variable temperatures
    set names {}
    foreach corner $corners {
        foreach temp $temperatures {
            lappend names [list $corner $temp]
        }
    }
    return $names
}

proc zarin::kit::model_lines {kit corner} {
    variable passive
    if {![dict exists $passive $corner]} {
        zarin::fail "unknown corner '$corner' (expected one of [join [dict keys $passive] {, }])"
    }
    lassign [dict get $passive $corner] parameters rescap
    set combined [dict get $kit combined]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list \
            continuous/parameters_fet_$corner.spice \
            continuous/parameters_res_$parameters.spice \
            continuous/parameters_cap_$parameters.spice \
            continuous/models_global.spice \
            continuous/models_fet.spice \
            continuous/models_bjt.spice \
            continuous/models_diodes.spice \
            continuous/models_resistors.spice \
            continuous/models_capacitors.spice \
            corners/$corner.spice \
            corners/$corner/specialized_cells.spice \
            rescap/res_${rescap}__cap_$rescap.spice \
            rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        set path [file join $combined $file]
        if {![file readable $path]} {
            zarin::fail "kit [dict get $kit name] lacks $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
# The threshold spread of one device, sigma = A / sqrt(W L) in volts with W
# and L in um, where A is the kit's matching constant of that device.

proc zarin::kit::vth_matching {kit device} {
    set name sw_mm_vth0_[dict get $kit prefix]$device
    set path [file join [dict get $kit combined] continuous models_global.spice]
    if {[catch {open $path r} channel]} {
        zarin::fail "cannot read the kit's matching constants: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp "\\m$name\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]
            || ![string is double -strict $value]} {
        zarin::fail "kit [dict get $kit name] gives no matching constant $name"
    }
    return $value
}
