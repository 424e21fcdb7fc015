# ============================================================================
# size.test -- units, inputs and second sources of zarin size
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval sizetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests size[pid]]
}
lappend auto_path [file join $sizetest::root lib]
package require zarin
source [file join $sizetest::root tests harness.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# the message of a ZARIN error, or ok
proc sizetest::refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "ZARIN"} {
            return "not a ZARIN error: $message"
        }
        return $message
    }
    return ok
}

# bin/zarin with its exit code and output
proc sizetest::zarin {args} {
    variable root
    set status [catch {exec [info nameofexecutable] [file join $root bin zarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind process code
    }
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

test size-1.1 {suffixes in either case, with or without the unit} -body {
    lmap text {10p 10pF 10PF 10P 160k 160kHz 160KHZ 1meg 1MEG 2.5e-3k} {
        zarin::units::parse $text [expr {[string match *H* [string toupper $text]] || [string match *k* $text] ? "Hz" : "F"}]
    }
} -result {1e-11 1e-11 1e-11 1e-11 160000.0 160000.0 160000.0 1000000.0 1000000.0 2.5}

test size-1.2 {m is milli in either case, as SPICE reads it} -body {
    list [zarin::units::parse 1m Hz] [zarin::units::parse 1M Hz] [zarin::units::parse 1MHz Hz]
} -result {0.001 0.001 0.001}

test size-1.3 {a bare F after the number is femto} -body {
    expr {abs([zarin::units::parse 10F F] - 1e-14) < 1e-20}
} -result 1

foreach {name text} {2.1 10px 2.2 10pFF 2.3 abc 2.4 {} 2.5 1.2.3 2.6 {10 pF} 2.7 pF 2.8 10pV} {
    test size-$name "garbled or trailing text '$text' is refused, naming the input" -body {
        sizetest::refusal {zarin::units::parse $text F -cload}
    } -match glob -result "-cload '*"
}

# ----------------------------------------------------------------------------
# Command inputs
# ----------------------------------------------------------------------------

test size-3.1 {a supply just under 0.3 V is refused} -body {
    sizetest::zarin size driver -vdd 0.299 -cload 10p -fclk 160k
} -match glob -result {1 {*-vdd 0.299 lies outside 0.3 V to 0.6 V*}}

test size-3.2 {a supply just over 0.6 V is refused} -body {
    sizetest::zarin size driver -vdd 601m -cload 10p -fclk 160k
} -match glob -result {1 {*-vdd 601m lies outside 0.3 V to 0.6 V*}}

test size-3.3 {a missing option is named} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10p
} -match glob -result {1 {*-fclk is required*}}

test size-3.4 {an unknown option is named} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k -speed 2
} -match glob -result {1 {*unknown option '-speed'*}}

test size-3.5 {an unknown block is named} -body {
    sizetest::zarin size pump -vdd 0.4 -cload 10p -fclk 160k
} -match glob -result {1 {*unknown block 'pump'*}}

test size-3.6 {kit nokit is refused as not installed} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k -kit nokit
} -match glob -result {1 {*kit 'nokit' is not installed under PDK_ROOT*}}

test size-3.7 {a missing table names the zarin char command and leaves no params file} -setup {
    file delete -force $sizetest::scratch
    file mkdir $sizetest::scratch
} -body {
    set params [file join $sizetest::scratch out.params]
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k \
        -tables [file join $sizetest::scratch none] -o $params] code output
    list $code [string match "*zarin char *fet_01v8_lvt* -l 0.35*" $output] [file exists $params] \
        [glob -nocomplain -directory $sizetest::scratch *]
} -result {1 1 0 {}}

test size-3.8 {a load written with trailing text is refused} -body {
    sizetest::zarin size driver -vdd 0.4 -cload 10pFx -fclk 160k
} -match glob -result {1 {*-cload '10pFx' has trailing text*}}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

test size-4.1 {the worst corner is the largest value, last in the list} -body {
    zarin::size::worst {tt_27 1e-8 ss_m20 9e-8}
} -result {ss_m20 9e-8}

test size-4.2 {the worst corner is the largest value, first in the list} -body {
    zarin::size::worst {ss_m20 9e-8 tt_27 1e-8}
} -result {ss_m20 9e-8}

test size-4.3 {a garbled corner figure is refused} -body {
    sizetest::refusal {zarin::size::worst {tt_27 1e-8 ss_m20 slow}}
} -result {figure 'slow' of corner ss_m20 is not a number}

test size-4.4 {no corner figures at all is refused} -body {
    sizetest::refusal {zarin::size::worst {}}
} -result {no corner figures to pick the worst from}

# ----------------------------------------------------------------------------
# Charge sharing
# ----------------------------------------------------------------------------
# 2 VDD CB / (CB + Cgg + Cpar) by hand: 0.8 V * 2 pF / 2.1 pF.

test size-5.1 {the boosted level follows the charge-sharing expression} -body {
    format %.4f [zarin::size::share 0.4 0.0 2e-12 0.06e-12 0.04e-12]
} -result 0.7619

test size-5.2 {a reset left 50 mV short lowers the level by that share} -body {
    format %.4f [zarin::size::share 0.4 0.05 2e-12 0.06e-12 0.04e-12]
} -result 0.7143

# ----------------------------------------------------------------------------
# Second source of the boost level
# ----------------------------------------------------------------------------
# The model of the signed-off sizing, without the wiring of a layout, against
# the tran bench's vgn_v and vgp_v on its schematic at tt 27 C and 0.4 V. A
# factor of 2 in Cgg moves the level by about 3 %, a dropped CB by far more,
# so 2 % catches both.

test size-6.1 {boosted gate levels of the signed-off sizing agree with the tran bench} -setup {
    set zarin::size::wired 0
} -cleanup {
    set zarin::size::wired 1
} -body {
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] tt 27]
    set design [dict get [zarin::size::read_params [file join $sizetest::root design zd_driver.params]] design]
    set model [zarin::size::model $context $design 0.4 10e-12 160e3]
    set bench [harness::run build/xschem/zd_driver.spice -figures {vgn_v vgp_v}]
    set result {}
    foreach {key name} {vgn vgn_v vgp vgp_v} {
        set ratio [expr {[dict get $model $key] / [dict get $bench $name]}]
        if {abs($ratio - 1) > 0.02} {
            lappend result "$key [dict get $model $key] against $name [dict get $bench $name]"
        }
    }
    expr {[llength $result] ? $result : "ok"}
} -result ok

# ----------------------------------------------------------------------------
# Slow clock
# ----------------------------------------------------------------------------
# At 20 kHz the half period is eight times that of the rows, so GN droops to
# VDD before IN falls. The search must then widen MN until it holds OUT
# against MP's off current, where at 160 kHz MP is the wider device.

test size-7.1 {a request at 20 kHz is sized for a hold at 20 kHz} -body {
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 20k] code output
    set holds [regexp -all -line {^hold .*20.0 kHz.* \+?[0-9.]+ V\s*$} $output]
    regexp -line {^MN\s+nfet\s+([0-9.]+)} $output -> mn
    regexp -line {^MP\s+pfet\s+([0-9.]+)} $output -> mp
    list $code $holds [expr {$mn > $mp}]
} -result {0 3 1}

# ----------------------------------------------------------------------------
# Params path
# ----------------------------------------------------------------------------
# A path that cannot take the params file is refused before the search, so
# the output holds no capacitor of the search and nothing is written. /proc
# takes no new file, even from root.

test size-8.1 {a params path that is an existing folder is refused and nothing is written} -setup {
    file delete -force $sizetest::scratch
    file mkdir $sizetest::scratch
} -body {
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k -o $sizetest::scratch] code output
    list $code [string match "*-o $sizetest::scratch is a folder*" $output] \
        [string match "*capacitor side*" $output] [glob -nocomplain -directory $sizetest::scratch *]
} -cleanup {
    file delete -force $sizetest::scratch
} -result {1 1 0 {}}

test size-8.2 {a params path below a plain file is refused and nothing is written} -setup {
    file delete -force $sizetest::scratch
    file mkdir $sizetest::scratch
    close [open [file join $sizetest::scratch plain] w]
} -body {
    set plain [file join $sizetest::scratch plain]
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k \
        -o [file join $plain sub out.params]] code output
    list $code [string match "*-o $plain/sub/out.params cannot be written, $plain is not a folder*" $output] \
        [string match "*capacitor side*" $output] [file size $plain] \
        [lmap name [glob -nocomplain -directory $sizetest::scratch *] {file tail $name}]
} -cleanup {
    file delete -force $sizetest::scratch
} -result {1 1 0 0 plain}

test size-8.3 {a params path in a folder that takes no file is refused} -body {
    lassign [sizetest::zarin size driver -vdd 0.4 -cload 10p -fclk 160k -o /proc/zarin/out.params] code output
    list $code [string match "*-o /proc/zarin/out.params cannot be written, /proc is not writable*" $output] \
        [string match "*capacitor side*" $output]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Load and clock ranges
# ----------------------------------------------------------------------------
# A request just past either end of the supported range is refused before
# the search, naming the range. A bare 10 is 10 F.

foreach {name option text range} {
    9.1 -cload 99.9f   {100 fF to 1 nF}
    9.2 -cload 1.001n  {100 fF to 1 nF}
    9.3 -cload 10      {100 fF to 1 nF}
    9.4 -fclk  999     {1 kHz to 10 MHz}
    9.5 -fclk  10.01meg {1 kHz to 10 MHz}
} {
    test size-$name "$option $text is refused before the search, naming the range" -body {
        set request [dict create -vdd 0.4 -cload 10p -fclk 160k $option $text]
        lassign [sizetest::zarin size driver {*}$request] code output
        list $code [string match "*$option $text lies outside $range*" $output] \
            [string match "*capacitor side*" $output]
    } -result {1 1 0}
}

# The ends themselves pass the range check and stop at a params path that is
# a folder, again before the search.
test size-9.6 {the ends of the load and clock ranges are accepted} -setup {
    file delete -force $sizetest::scratch
    file mkdir $sizetest::scratch
} -body {
    lmap {cload fclk} {100f 1k 1n 10meg} {
        lassign [sizetest::zarin size driver -vdd 0.4 -cload $cload -fclk $fclk -o $sizetest::scratch] code output
        list $code [string match "*is a folder*" $output]
    }
} -cleanup {
    file delete -force $sizetest::scratch
} -result {{1 1} {1 1}}

# ----------------------------------------------------------------------------
# Default table folder
# ----------------------------------------------------------------------------
# zarin size is started in a folder without build/char and stopped at the
# first capacitor of its search, which it reaches only once the tables of
# every corner have been read.

test size-10.1 {the default table folder is build/char of the project} -body {
    zarin::char::default_folder
} -result [file join $sizetest::root build char]

test size-10.2 {zarin size finds the tables from another current folder} -setup {
    file delete -force $sizetest::scratch
    file mkdir $sizetest::scratch
    set here [pwd]
    cd $sizetest::scratch
} -body {
    set channel [open "|[list [info nameofexecutable] [file join $sizetest::root bin zarin] \
        size driver -vdd 0.4 -cload 10p -fclk 160k] 2>@1" r]
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {[string match "size: capacitor side*" $line]} {
            exec kill [pid $channel]
            break
        }
    }
    catch {close $channel}
    list [string match "size: capacitor side *" [lindex $lines end]] \
        [glob -nocomplain -directory $sizetest::scratch *]
} -cleanup {
    cd $here
    file delete -force $sizetest::scratch
} -result {1 {}}

# ----------------------------------------------------------------------------
# Step limits of the boost-node integration and the edge
# ----------------------------------------------------------------------------
# A node that moves 20 mV in less than the length of the run divided by 4000
# must stop the model with an error, never with a figure taken part way.

test size-11.1 {an integration that needs more than 4000 steps is an error} -body {
    sizetest::refusal {zarin::size::integrate [list apply {{value} {list 1e12 0.0}}] 0.0 1e-6 0.0 1.0}
} -result {a boost node did not reach the end of its half period in 4000 steps}

test size-11.2 {an integration of 3900 steps gives its figure} -body {
    lassign [zarin::size::integrate [list apply {{value} {list 7.8e7 0.0}}] 0.0 1e-6 0.0 100.0] value
    format %.2f $value
} -result 78.00

test size-11.3 {an edge that needs more than 4000 steps is an error} -body {
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] tt 27]
    set design [zarin::size::drawn_design]
    set caps [dict create xn 2e-12 gn 0.2e-12 xp 2e-12 gp 0.4e-12 inb.rise 1e-24 inb.fall 1e-24 \
        rise {0.38 0.38} fall {0.38 0.38} feed_n 0.0 feed_p 0.0 feed_inb 0.0 miller_n 0.0 miller_p 0.0 \
        well {0.0 0.0 0.0 0.0 1e-14}]
    set nodes [dict create xn 0.4 gn 0.0 inb 0.4 xp -0.3 gp -0.3 out 0.4 pw -0.3]
    sizetest::refusal {zarin::size::ramp $context $design 0.4 1e-11 $caps $nodes rise 3.125e-6 {}}
} -match glob -result {the rise edge of IN did not reach the crossing of OUT or the end of the half period in 4000 steps (*}

# ----------------------------------------------------------------------------
# Checks at the requested supply
# ----------------------------------------------------------------------------

proc sizetest::limits {} {
    zarin::size::limits [file join $sizetest::root signoff driver.limits.toml]
}

test size-12.1 {a 0.35 V request is checked at 0.35 V as well as at the rows' supplies} -body {
    lassign [zarin::size::conditions [sizetest::limits] 0.35] checks holds
    set seen {}
    foreach check $checks {
        lassign $check label name supply limit
        lappend seen "$label [format %.2f $supply] [format %.0f [expr {$limit * 1e9}]]"
    }
    list [llength [lsearch -all $seen {delay 0.40 80}]] [lsort -unique [lsearch -all -inline $seen {delay 0.35 *}]] \
        [lsearch -all -inline $seen yield*] [lmap hold $holds {lrange $hold 2 3}]
} -result {9 {{delay 0.35 400}} {{yield 0.30 500} {yield 0.35 500}} {{0.35 0.09999999999999998} {0.4 0.050000000000000044}}}

test size-12.2 {below the rows' supply the delay check takes the typical and yield corners} -body {
    lassign [zarin::size::conditions [sizetest::limits] 0.35] checks
    lsort [lmap check [lsearch -all -inline -index 2 -real $checks 0.35] {
        expr {[lindex $check 0] eq "delay" ? [lindex $check 1] : [continue]}
    }]
} -result {ss_27 tt_27 tt_85 tt_m20}

test size-12.3 {a request at the rows' supply adds no checks} -body {
    lassign [zarin::size::conditions [sizetest::limits] 0.4] checks holds
    list [llength $checks] [llength $holds]
} -result {11 1}

test size-12.4 {a request above the rows' supply is held to the delay and swing rows there} -body {
    lassign [zarin::size::conditions [sizetest::limits] 0.5] checks holds
    list [llength [lsearch -all -index 2 -real $checks 0.5]] \
        [format %.0f [expr {[lindex [lsearch -inline -index 2 -real $checks 0.5] 3] * 1e9}]] \
        [lmap hold $holds {format %.2f [lindex $hold 3]}]
} -result {10 80 {0.05 0.05}}

# ----------------------------------------------------------------------------
# Wiring against the extracted drawn driver
# ----------------------------------------------------------------------------
# The wiring estimate is fitted per net on the drawn cell's extraction, and
# checked here by the delay that it gives: the model of the drawn driver
# with wiring against the delay row of the sign-off run at ss -20 C, where
# the wiring adds about 23 ns to the rise. Without the wiring the model is
# about 20 % short there, so 5 % catches a lost net.

test size-13.1 {the second-cycle cell with wiring meets its sign-off delay at ss -20 C within 5 %} -body {
    set signed ""
    foreach line [split [zarin::ngspice::read_file [file join $sizetest::root doc runs second-cycle.csv]] \n] {
        if {[regexp {^delay,ss_m20 [^,]*,([^,]+),ns,layout} $line -> value]} {
            set signed $value
        }
    }
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] ss -20]
    set model [expr {[dict get [zarin::size::model $context [zarin::size::drawn_design] 0.4 10e-12 160e3] delay] * 1e9}]
    list [expr {$signed ne ""}] [expr {abs($model / $signed - 1) < 0.05}]
} -result {1 1}

test size-13.3 {the signed-off sizing with wiring meets its sign-off delay at ss -20 C within 5 %} -body {
    set signed ""
    foreach line [split [zarin::ngspice::read_file [file join $sizetest::root doc runs rc.csv]] \n] {
        if {[regexp {^delay,ss_m20 [^,]*,([^,]+),ns,layout} $line -> value]} {
            set signed $value
        }
    }
    set design [dict get [zarin::size::read_params [file join $sizetest::root design zd_driver.params]] design]
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] ss -20]
    set model [expr {[dict get [zarin::size::model $context $design 0.4 10e-12 160e3] delay] * 1e9}]
    list [expr {$signed ne ""}] [expr {abs($model / $signed - 1) < 0.05}]
} -result {1 1}

# Net capacitances of the generated cell's extraction with wire resistance,
# less the capacitance between the plates of each MIM, in fF (sign-off run of
# the generated cell, 24 December 2026).
test size-13.4 {the wiring estimate of the signed-off sizing is its extraction's within 20 %} -body {
    set design [dict get [zarin::size::read_params [file join $sizetest::root design zd_driver.params]] design]
    set wires [zarin::size::wiring $design]
    set off {}
    foreach {net extracted} {xn 12.73 xp 10.92 pw 17.15 gn 11.83 gp 7.40 inb 12.65} {
        set ratio [expr {[dict get $wires $net] / ($extracted * 1e-15)}]
        if {abs($ratio - 1) >= 0.2} {
            lappend off $net [format %.2f $ratio]
        }
    }
    set off
} -result {}

test size-13.2 {the wiring of the drawn cell on XN and INB is the extraction's within 10 %} -body {
    set wires [zarin::size::wiring [zarin::size::drawn_design]]
    list [expr {abs([dict get $wires xn] / 13.6e-15 - 1) < 0.1}] [expr {abs([dict get $wires inb] / 11.1e-15 - 1) < 0.1}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Refusal at the width cap
# ----------------------------------------------------------------------------
# 10 pF at 0.3 V and 160 kHz is refused (case 10p_0.3v of the agreement);
# the refusal names the checks that widened MN and MP, not only the cap.

test size-14.1 {a refusal at the width cap names the checks that widened the devices} -body {
    lassign [sizetest::zarin size driver -vdd 0.3 -cload 10p -fclk 160k] code output
    set line [lsearch -inline [split $output \n] {zarin size: no size meets*}]
    list $code [string match {*MN or MP wider than 2000.0 um, widened by *} $line] \
        [string match {*hold ff_85 0.30 V 160 kHz, hold_inb*} $line] \
        [string match {*yield ss_27 0.30 V, fall*} $line]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# PW, the floating body of MRP
# ----------------------------------------------------------------------------
# The move of PW across the first rising edge of IN, from the moves of XP,
# GP, IN and INB that the bench gives, is compared with the bench on the
# drawn driver's schematic at the yield corner, where it sets the reset of
# XP. At faster corners MBS pulls PW back within the edge, so the bench
# cannot read it there.

test size-15.1 {a node is moved no further than its level, from either side} -body {
    list [zarin::size::toward 0.1 -0.3 0.0] [zarin::size::toward -0.1 0.3 0.0] \
        [format %.2f [zarin::size::toward 0.1 -0.05 0.0]] [format %.2f [zarin::size::toward -0.1 0.05 0.0]] \
        [zarin::size::toward 0.1 -0.05 0.2]
} -result {0.0 0.0 0.05 -0.05 0.1}

test size-15.2 {a pass device carries the same current either way, from its higher node} -body {
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] ss 27]
    set design [zarin::size::drawn_design]
    set forth [zarin::size::pass $context $design MBS 0.3 0.1 0.0 0.0 {}]
    set back [zarin::size::pass $context $design MBS 0.3 0.0 0.1 0.0 {}]
    set lifted [zarin::size::pass $context $design MBS 0.3 0.1 0.0 0.1 {}]
    list [expr {$forth > 0}] [expr {$forth == -$back}] [expr {$lifted > 1.5 * $forth}]
} -result {1 1 1}

test size-15.3 {PW moves across the first rising edge of IN as the bench's within 15 % at ss 27 C and 0.3 V} -body {
    set vdd 0.3
    set figures [harness::run build/xschem/zd_driver.spice -bench tests/cases/pw_kick.spice \
        -corner ss -temp 27 -vdd $vdd -figures {kick_v gp_v pw_v}]
    set zarin::size::wired 0
    set kit [zarin::kit::resolve sky130A]
    set context [zarin::size::corner $kit [file join $sizetest::root build char] ss 27]
    lassign [zarin::size::well $context [zarin::size::drawn_design]] with_xp with_gp with_in with_inb whole
    set zarin::size::wired 1
    set moved [expr {($with_xp * [dict get $figures kick_v] + $with_gp * [dict get $figures gp_v]
                      + ($with_in - $with_inb) * $vdd) / $whole}]
    list [expr {[dict get $figures kick_v] > 0.25}] [expr {abs($moved / [dict get $figures pw_v] - 1) < 0.15}]
} -result {1 1}

cleanupTests
