# ============================================================================
# checks.tcl -- compare bench figures with expected values
# ============================================================================
# A check returns ok, or the figure beside what was expected, so a failing
# test shows the numbers in its result.

namespace eval check {}

proc check::near {figures name expected tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$name = $value, expected $expected within [expr {100 * $tolerance}] %"
}

proc check::below {figures name limit} {
    set value [dict get $figures $name]
    if {$value < $limit} {
        return ok
    }
    return "$name = $value, expected below $limit"
}
