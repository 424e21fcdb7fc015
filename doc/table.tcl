# ============================================================================
# table.tcl -- reStructuredText simple table
# ============================================================================

namespace eval table {}

proc table::simple {header body} {
    set widths [lmap cell $header {string length $cell}]
    foreach line $body {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]

    set text "$rule\n"
    foreach line [list $header {} {*}$body] {
        if {$line eq {}} {
            append text "$rule\n"
            continue
        }
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format %-*s $width $cell]
        }
        append text [string trimright [join $cells "  "]] \n
    }
    append text "$rule\n"
    return $text
}
