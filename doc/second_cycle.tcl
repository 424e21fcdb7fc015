# ============================================================================
# second_cycle.tcl -- params file of the second-cycle drawn cell
# ============================================================================
# tclsh doc/second_cycle.tcl > doc/runs/second-cycle.params (after make char)

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require zarin

set kit [zarin::kit::resolve sky130A]
set context [zarin::size::corner $kit build/char tt 27]
set design [zarin::size::drawn_design]
set typical [zarin::size::model $context $design 0.4 10e-12 160e3]
set text [zarin::size::params [dict create design $design typical $typical \
    kit sky130A vdd 0.4 cload 1e-11 fclk 160000.0]]

puts "# second-cycle.params -- sizes of the second design cycle's drawn cell"
puts "# Written by doc/second_cycle.tcl. The sizes are those set in the layout"
puts "# script of the second cycle, not a sizing of zarin size driver, and the"
puts "# predictions are the model's for them at tt 27 C, 0.4 V, 10 pF, 160 kHz."
puts -nonewline [join [lrange [split $text \n] 2 end] \n]
