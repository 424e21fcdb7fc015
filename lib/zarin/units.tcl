# ============================================================================
# units.tcl -- SPICE values with suffixes and units
# ============================================================================

namespace eval zarin {
    namespace eval units {
        namespace export parse format
    }
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
# Every error that a user's input or a table causes carries the error code
# ZARIN, which bin/zarin prints as a message and not as a stack trace.

proc zarin::fail {message} {
    return -code error -errorcode {ZARIN} $message
}

# A command given the wrong words. bin/zarin prints the usage after these
# messages only.
proc zarin::usage_fail {message} {
    set ::zarin::wrong_usage 1
    return -code error -errorcode {ZARIN} $message
}

# Options given as pairs over a dict of defaults. An unknown option or one
# without its value is an error.
proc zarin::options {defaults words} {
    while {[llength $words]} {
        set words [lassign $words option]
        if {![dict exists $defaults $option]} {
            zarin::usage_fail "unknown option '$option'"
        }
        if {![llength $words]} {
            zarin::usage_fail "$option needs a value"
        }
        set words [lassign $words value]
        dict set defaults $option $value
    }
    return $defaults
}

# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------
# SPICE reads the letters after the number as a scale, so m is milli in
# either case and a mega takes meg. The unit may follow the scale, in either
# case, and nothing else may. A bare F after the number is femto, as in
# SPICE, so 10F is 10 fF and never 10 farads.

namespace eval zarin::units {
    variable scales {
        meg 1e6  g 1e9  k 1e3  m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15
    }
    variable number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(.*)$}
}

proc zarin::units::parse {text {unit ""} {name value}} {
    variable scales
    variable number

    set text [string trim $text]
    if {![regexp $number $text -> mantissa rest]} {
        zarin::fail "$name '$text' is not a number"
    }
    set scale 1.0
    set lower [string tolower $rest]
    foreach {suffix factor} $scales {
        if {[string equal -length [string length $suffix] $lower $suffix]} {
            set scale $factor
            set rest [string range $rest [string length $suffix] end]
            set lower [string tolower $rest]
            break
        }
    }
    if {$rest ne "" && !($unit ne "" && $lower eq [string tolower $unit])} {
        if {$unit eq ""} {
            zarin::fail "$name '$text' has trailing text '$rest'"
        }
        zarin::fail "$name '$text' has trailing text '$rest', where only the unit $unit may follow"
    }
    set value [expr {double($mantissa) * $scale}]
    if {![string is double -strict $value] || $value != $value} {
        zarin::fail "$name '$text' is not a finite number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Format
# ----------------------------------------------------------------------------
# Engineering notation with a SPICE suffix, for tables and messages.

proc zarin::units::format {value {unit ""} {digits 3}} {
    if {$value == 0} {
        return "0 $unit"
    }
    set magnitude [expr {abs($value)}]
    foreach {suffix factor} {g 1e9 meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$magnitude >= 0.9995 * $factor} {
            break
        }
    }
    set scaled [expr {$value / $factor}]
    set places [expr {max(0, $digits - 1 - int(floor(log10(abs($scaled)))))}]
    return [string trim "[::format %.${places}f $scaled] $suffix$unit"]
}
