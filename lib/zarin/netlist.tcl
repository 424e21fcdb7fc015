# ============================================================================
# netlist.tcl -- SPICE subcircuit of a sized driver
# ============================================================================

namespace eval zarin::netlist {}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::netlist::command {args} {
    if {[lindex $args 0] ne "driver"} {
        zarin::usage_fail "unknown block '[lindex $args 0]' (zarin netlist writes: driver)"
    }
    set options [dict create -params build/zd_driver.params -o ""]
    set options [zarin::options $options [lrange $args 1 end]]

    set path [dict get $options -params]
    set design [dict get [zarin::size::read_params $path] design]
    check $path $design
    set text [zarin::size::netlist $design]

    # The text is complete before anything is written, and write_file renames
    # it into place, so a refusal leaves no output behind.
    if {[dict get $options -o] eq ""} {
        puts -nonewline $text
    } else {
        zarin::ngspice::write_file [dict get $options -o] $text
        puts "netlist written to [dict get $options -o]"
    }
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# read_params takes any number, so sizes that no device can have are
# refused here before they reach ngspice.

proc zarin::netlist::check {path design} {
    dict for {device size} [dict get $design devices] {
        lassign $size width length fingers
        if {![string is integer -strict $fingers] || $fingers < 1 || $width <= 0 || $length <= 0} {
            zarin::fail "$path gives $device W $width, L $length and nf $fingers,\
                         which no device can have"
        }
    }
    if {[dict get $design cb_side_um] <= 0} {
        zarin::fail "$path gives a capacitor side of [dict get $design cb_side_um] um"
    }
}
