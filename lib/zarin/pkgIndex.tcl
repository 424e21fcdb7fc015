# ============================================================================
# pkgIndex.tcl -- package index of the zarin sizing tool
# ============================================================================

package ifneeded zarin 0.1 [list apply {{folder} {
    foreach name {units kit ngspice char limits size agreement netlist sized layout bench views cace} {
        uplevel #0 [list source [file join $folder $name.tcl]]
    }
    package provide zarin 0.1
}} $dir]
