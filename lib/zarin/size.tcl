# ============================================================================
# size.tcl -- sizing of the bootstrapped driver, topology A
# ============================================================================

namespace eval zarin::size {
    # Devices of topology A after the second design cycle, in netlist order:
    # type, drain, gate, source, body.
    variable topology {
        MN  {n OUT GN  VSS VSS}
        MP  {p OUT GP  VDD VDD}
        MRN {p XN  GN  VDD XN}
        MTN {p GN  INB XN  XN}
        MDN {n GN  INB VSS VSS}
        MRP {n XP  IN  VSS PW}
        MTP {n GP  INB XP  PW}
        MUP {p GP  INB VDD VDD}
        MIP {p INB IN  VDD VDD}
        MIN {n INB XN  VSS VSS}
        MBX {n PW  VSS XP  PW}
        MBS {n PW  XP  VSS PW}
    }

    # The drawn cell of the second design cycle (W, L and fingers in um).
    variable drawn {
        MN  {20 0.35 4}  MP  {40 0.35 8}  MRN {3 0.35 1}  MTN {5 0.35 1}
        MDN {6 0.35 1}   MRP {20 0.35 4}  MTP {5 0.35 1}  MUP {4 0.5 1}
        MIP {6 0.35 1}   MIN {3 0.35 1}   MBX {2 0.35 1}  MBS {2 0.35 1}
    }
    variable drawn_side 31.4

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# ----------------------------------------------------------------------------
# Netlist of a sized driver
# ----------------------------------------------------------------------------
# The subcircuit holds kit devices only, with the junction areas that the
# schematic's symbols give (0.29 um diffusions on each side of a finger).

proc zarin::size::netlist {design {name zd_driver}} {
    variable topology
    set devices [dict get $design devices]
    set lines [list "* $name, sized by zarin size driver" \
        ".subckt $name IN OUT VDD VSS"]
    foreach cap {CN CP} top {XN XP} {
        set side [dict get $design cb_side_um]
        lappend lines [format "X%s %s IN sky130_fd_pr__cap_mim_m3_1 W=%s L=%s MF=1" \
            $cap $top [fmt $side] [fmt $side]]
    }
    dict for {device terminals} $topology {
        lassign $terminals polarity drain gate source body
        lassign [dict get $devices $device] width length fingers
        set line [format "X%s %s %s %s %s sky130_fd_pr__%sfet_01v8_lvt L=%s W=%s nf=%d" \
            $device $drain $gate $source $body $polarity [fmt $length] [fmt $width] $fingers]
        append line " ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
        lappend lines $line
        lappend lines "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc zarin::size::fmt {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
# The rows come from the locked specification through the reader that the
# datasheet generators share, so the tool and the datasheet read one file
# one way.

proc zarin::size::limits {path} {
    if {[catch {zarin::limits::read_limits $path} found]} {
        zarin::fail "cannot read the limits: $found"
    }
    set rows [dict get $found rows]
    set limits [dict create corners [dict get $found corners]]
    foreach name [dict get $found corners] {
        if {![dict exists $found supplies $name]} {
            zarin::fail "$path gives no vdd for corner $name"
        }
        dict set limits supply.$name [dict get $found supplies $name]
    }
    foreach {row key} {delay max energy max swing min yield min stress max} {
        if {![dict exists $rows $row $key]} {
            zarin::fail "$path has no $key for the $row row"
        }
        dict set limits $row [dict get $rows $row $key]
    }
    foreach row {delay energy yield stress swing} {
        set at {}
        if {[dict exists $rows $row at]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([^,\}\s]+)} [dict get $rows $row at]] {
                dict set at $name $value
            }
        }
        dict set limits $row.at $at
        dict set limits $row.corners [expr {[dict exists $rows $row corners]
            ? [dict get $rows $row corners] : [dict get $found corners]}]
    }
    foreach name {vdd delay_limit swing_limit} {
        if {![dict exists $limits yield.at $name]} {
            zarin::fail "$path gives no $name for the yield row"
        }
    }
    if {![dict exists $limits stress.at vdd]} {
        zarin::fail "$path gives no vdd for the stress row"
    }
    return $limits
}

# ----------------------------------------------------------------------------
# Tables of one corner
# ----------------------------------------------------------------------------

proc zarin::size::corner {kit folder process temp} {
    variable length
    variable serial
    set context [dict create process $process temp $temp \
        name [zarin::kit::corner_name $process $temp] serial [incr serial]]
    foreach pair [lengths] {
        lassign $pair polarity size
        foreach kind {id cgg cj wid wim bid} {
            dict set context $polarity.$size.$kind [zarin::char::load $folder $kit \
                ${polarity}fet_01v8_lvt $size $process $temp $kind]
        }
    }
    set mim [zarin::char::mim [dict get $context n.[fmt $length].cj]]
    dict set context ca [dict get $mim ca]
    dict set context cp [dict get $mim cp]
    return $context
}

# the polarities and lengths of topology A, each of which needs its tables
proc zarin::size::lengths {} {
    variable drawn
    set pairs {}
    dict for {device size} $drawn {
        lappend pairs [list [polarity $device] [fmt [lindex $size 1]]]
    }
    return [lsort -unique $pairs]
}

# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------
# Currents and capacitances are drive-normalised, so a positive gate drive
# turns either polarity on, and read from the tables of the device's own
# length.

namespace eval zarin::size {
    variable length 0.35
    variable floor  -0.6
    variable ratios
    array set ratios {}
    variable bodies
    array set bodies {}
    variable serial 0
}

proc zarin::size::table {context design device kind} {
    set key [polarity $device].[fmt [lindex [dict get $design devices $device] 1]].$kind
    if {![dict exists $context $key]} {
        zarin::fail "no $kind table of length [lindex [dict get $design devices $device] 1] um for $device"
    }
    return [dict get $context $key]
}

proc zarin::size::polarity {device} {
    variable topology
    return [lindex [dict get $topology $device] 0]
}

proc zarin::size::current {context design device drive vds {shifts {}} {body 0.0}} {
    variable floor
    variable ratios
    if {$vds <= 0} {
        return 0.0
    }
    set size [dict get $design devices $device]
    set key [dict get $context name]|[dict get $context serial]|$device|$size
    if {![info exists ratios($key)]} {
        lassign $size width length fingers
        set single [table $context $design $device wid]
        if {$fingers > 1} {
            set factors [zarin::char::width_ratios [table $context $design $device wim] \
                [expr {double($width) / $fingers}] $single]
        } else {
            set factors [zarin::char::width_ratios $single $width]
        }
        set ratios($key) [list $width [table $context $design $device id] $factors]
    }
    lassign $ratios($key) width table factors
    if {[dict exists $shifts $device]} {
        set drive [expr {$drive - [dict get $shifts $device]}]
    }
    set drive [expr {min(max($drive, $floor), 1.2)}]
    set vds [expr {min($vds, 1.2)}]

    # width ratio along the 10 mV grid of the tables
    set position [expr {($drive - $floor) / 0.01}]
    set row [expr {min(int($position), [llength $factors] - 2)}]
    set low [lindex $factors $row]
    set factor [expr {$low + ($position - $row) * ([lindex $factors $row+1] - $low)}]
    if {$body != 0.0} {
        set factor [expr {$factor * [body $context $design $device $row [expr {$position - $row}] $body]}]
    }
    return [expr {$width * [zarin::char::id $table $drive $vds] * $factor}]
}

# Current at a body bias over that at zero body bias, at the drive between
# rows row and row + 1 of the tables' 10 mV grid. The ln of the ratio is
# interpolated in both, and a bias past the table's ends reads its end.
proc zarin::size::body {context design device row fraction bias} {
    variable bodies
    set key [dict get $context name]|[dict get $context serial]|[polarity $device]|[lindex [dict get $design devices $device] 1]
    if {![info exists bodies($key)]} {
        set bodies($key) [zarin::char::body_ratios [table $context $design $device bid]]
    }
    set biases [dict get $bodies($key) biases]
    set rows [dict get $bodies($key) rows]
    set bias [expr {min(max($bias, [lindex $biases 0]), [lindex $biases end])}]
    lassign [zarin::char::bracket $biases $bias] column share
    set row [expr {min($row, [llength $rows] - 2)}]
    set below [zarin::char::linear [lindex $rows $row] $column $share]
    set above [zarin::char::linear [lindex $rows $row+1] $column $share]
    return [expr {exp($below + $fraction * ($above - $below))}]
}

# Current from node a to node b through an nfet of PW whose gate is at gate,
# its source being the lower of the two
proc zarin::size::pass {context design device gate a b body shifts} {
    if {$a >= $b} {
        return [current $context $design $device [expr {$gate - $b}] [expr {$a - $b}] $shifts [expr {$body - $b}]]
    }
    return [expr {-[current $context $design $device [expr {$gate - $a}] [expr {$b - $a}] $shifts [expr {$body - $a}]]}]
}

# Current per micron at the device's own finger width over that of the
# tables' 5 um device. A device of several fingers takes the model bin of
# its total width in ngspice, so it reads the table of four fingers.
proc zarin::size::ratio {context design device drive} {
    set full [current $context $design $device $drive 0.2]
    set plain [zarin::char::id [table $context $design $device id] [expr {min(max($drive, -0.6), 1.2)}] 0.2]
    return [expr {$full / ([lindex [dict get $design devices $device] 0] * $plain)}]
}

# average gate capacitance over a drive range, so that the charge it takes
# between the two levels is the value times the step
proc zarin::size::gate {context design device from to vds} {
    set width [lindex [dict get $design devices $device] 0]
    set table [table $context $design $device cgg]
    set vds [expr {min(max($vds, 0.0), 0.6)}]
    set steps 8
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set drive [expr {$from + ($to - $from) * $k / double($steps)}]
        set weight [expr {($k == 0 || $k == $steps) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [zarin::char::cgg $table $drive $vds]}]
    }
    return [expr {$width * $sum / $steps}]
}

# junction and overlap capacitance of one diffusion side (cdd), or its
# junction alone (cjd), by the share of the device's fingers that the side
# takes
proc zarin::size::diffusion {context design device side bias {measure cdd}} {
    lassign [dict get $design devices $device] width gate_length fingers
    set table [table $context $design $device cj]
    set bias [expr {max($bias, 0.0)}]
    if {$side eq "drain"} {
        set share [expr {((($fingers + 1) / 2) / double($fingers))}]
    } else {
        set share [expr {((($fingers + 2) / 2) / double($fingers))}]
    }
    return [expr {$width * $share * [zarin::char::$measure $table $bias]}]
}

# Charge that a swing of INB couples into a boosted gate through the
# overlap of its transfer switch. The channel of a switch that turns off
# goes mostly to its boost node, which CB holds, because INB swings slowly
# at low supplies, so none of it is put on the gate.
proc zarin::size::feed {context design device} {
    set width [lindex [dict get $design devices $device] 0]
    return [expr {$width * [zarin::char::overlap [table $context $design $device cj]]}]
}

# gate-body capacitance of an off device: its gate capacitance at zero drive
# and zero drain bias less the overlaps of drain and source
proc zarin::size::gate_body {context design device} {
    set width [lindex [dict get $design devices $device] 0]
    set gate [zarin::char::cgg [table $context $design $device cgg] 0.0 0.0]
    set overlap [zarin::char::overlap [table $context $design $device cj]]
    return [expr {$width * max(0.0, $gate - 2.0 * $overlap)}]
}

# PW, the body of MRP, MTP, MBX and MBS, floats while XP is near VSS. Its
# junctions with XP and the gate of MBS move it with XP, the drain junction
# of MTP with GP, the gate of MRP with IN and the gate of MTP with INB, and
# its other junctions, the gate of MBX and the well hold it. Returns those
# four capacitances and the whole.
proc zarin::size::well {context design} {
    set c [list $context $design]
    set with_xp [expr {[diffusion {*}$c MRP drain 0.0 cjd] + [diffusion {*}$c MTP source 0.0 cjd]
                     + [diffusion {*}$c MBX source 0.0 cjd] + [gate_body {*}$c MBS]}]
    set with_gp [diffusion {*}$c MTP drain 0.0 cjd]
    set with_in [gate_body {*}$c MRP]
    set with_inb [gate_body {*}$c MTP]
    set held [expr {[diffusion {*}$c MRP source 0.0 cjd] + [diffusion {*}$c MBS source 0.0 cjd]
                  + [gate_body {*}$c MBX] + [dict get [wiring $design] pw]}]
    return [list $with_xp $with_gp $with_in $with_inb [expr {$with_xp + $with_gp + $with_in + $with_inb + $held}]]
}

proc zarin::size::mim {context side} {
    return [expr {[dict get $context ca] * $side * $side + [dict get $context cp] * 4.0 * $side}]
}


# ----------------------------------------------------------------------------
# One corner of the driver
# ----------------------------------------------------------------------------
# The islands are XN with GN while IN is high and XP with GP while IN is low.
# Each edge of IN moves an island by VDD CB / (CB + Cgg + Cpar), and the gate
# starts from the opposite rail, so the gate sees twice that step less what
# the reset left undone. The boost nodes are followed from edge to edge
# through the six cycles that every bench runs from the zero state, and the
# figures are those of the sixth, as the benches measure it. At 0.3 V the
# boost nodes have not settled by then. The droop of each held island is
# integrated over the half period from the off currents, and each reset
# from the on current of its reset device.

namespace eval zarin::size {
    variable edge    5e-9
    variable cycles  6
    variable lead    0.5e-6
    variable steps   16
}

proc zarin::size::model {context design vdd cload fclk {shifts {}} {band 0.05}} {
    variable edge
    variable cycles
    variable lead
    set half [expr {0.5 / $fclk}]
    set c [list $context $design]
    set twice [expr {2.0 * $vdd}]

    # fixed parts of the islands and of INB
    set cb  [mim $context [dict get $design cb_side_um]]
    set cxn [expr {[gate {*}$c MIN $vdd $twice 0] + [diffusion {*}$c MRN source $vdd]}]
    set cgn [expr {[diffusion {*}$c MDN drain $vdd] + [gate {*}$c MTN $vdd $twice 0]}]
    set cxp [expr {[diffusion {*}$c MRP source $vdd] + [diffusion {*}$c MBS source $vdd]}]
    set cgp [expr {[diffusion {*}$c MUP drain $vdd] + [gate {*}$c MTP $vdd $twice 0]}]
    set wires [wiring $design]
    set cxn [expr {$cxn + [dict get $wires xn]}]
    set cgn [expr {$cgn + [dict get $wires gn]}]
    set cxp [expr {$cxp + [dict get $wires xp]}]
    set cgp [expr {$cgp + [dict get $wires gp]}]

    # INB while IN is low, where MIN (gate XN near VDD) fights MIP, and the
    # rate at which MIP raises it after IN falls
    set inb_high [balance {*}$c $vdd $vdd $shifts]
    set cinb [expr {[diffusion {*}$c MIN drain [expr {$vdd / 2}]] + [diffusion {*}$c MIP drain [expr {$vdd / 2}]]
                  + [gate {*}$c MDN 0 $vdd 0] + [gate {*}$c MUP 0 $vdd 0] + [gate {*}$c MTN 0 $vdd 0]
                  + [gate {*}$c MTP 0 $vdd 0] + [dict get $wires inb]}]
    foreach device {MN MIN MIP} {
        set miller_[string tolower $device] [expr {[lindex [dict get $design devices $device] 0]
            * [zarin::char::overlap [table $context $design $device cj]]}]
    }
    set inb_rate [expr {([current {*}$c MIP $vdd $vdd $shifts] - [current {*}$c MIN 0 $vdd $shifts]) / $cinb}]

    # From the zero state of the benches, IN is held low for their first
    # 0.5 us, in which MRN charges XN from VSS while XP and GP rest at VSS.
    lassign [integrate [list zarin::size::reset_n {*}$c $vdd [expr {$cb + $cxn}] $shifts] \
        0.0 $lead 0.0 $vdd] xn0
    set xp0 0.0
    lassign [well {*}$c] pw_xp pw_gp pw_in pw_inb cpw
    set share_pw [expr {$pw_xp / $cpw}]
    set share_gp [expr {$pw_gp / $cpw}]
    set pw_edge [expr {$vdd * ($pw_in - $pw_inb) / $cpw}]
    set pw 0.0
    set level_n $vdd
    set level_p $vdd
    set held_p $vdd
    set gn0 0.0
    set gp0 $vdd
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set xn_start $xn0
        set gn_start $gn0
        set pw_rise $pw

        # rising edge, NMOS island with Cgg at the boosted bias, where GN
        # still holds what MDN left of it
        for {set pass 0} {$pass < 4} {incr pass} {
            set cmn [gate {*}$c MN 0 $level_n $vdd]
            set level_n [share $vdd [expr {$vdd - $xn0 - $gn0 * ($cmn + $cgn) / $cb}] $cb $cmn [expr {$cxn + $cgn}]]
        }
        set total_n [expr {$cb + $cxn + $cgn + $cmn}]

        # high phase, droop through MRN (gate at XN) and MDN (gate at VSS)
        lassign [integrate [list zarin::size::droop_n {*}$c $vdd $total_n $shifts] \
            $level_n $half 0 $level_n] held_n droop_n

        # rising edge, PMOS island kicked up, then MRP resets XP to VSS and
        # MUP lifts GP towards VDD
        set total_p [expr {$cb + $cxp + $cgp + [gate {*}$c MP 0 $level_p $vdd]}]
        set gp_held [expr {$vdd - $held_p}]
        set xp_high [expr {$gp_held + $vdd * $cb / $total_p}]
        set cgate_p [expr {[gate {*}$c MP [expr {$vdd - $gp_held}] 0 0] + $cgp}]
        lassign [integrate [list zarin::size::lift_p {*}$c $vdd $cgate_p $shifts] \
            $gp_held $half $gp_held $vdd] gp0
        set pw [expr {$pw + $share_pw * ($xp_high - $gp_held) + $share_gp * ($gp0 - $gp_held) + $pw_edge}]
        lassign [high_p {*}$c $vdd [expr {$cb + $cxp}] $cpw $share_pw $xp_high $pw $half $shifts] xp0 pw
        set pw_fall $pw

        # falling edge, NMOS island kicked down, then MDN empties GN while
        # MRN, whose gate is GN, resets XN towards VDD
        set xn_low [expr {$held_n - $vdd * $cb / $total_n}]
        set cgate_n [expr {[gate {*}$c MN 0 $held_n $vdd] + $cgn}]
        set kick [expr {$vdd * $cb / $total_n}]
        set dip [expr {($kick * ([gate {*}$c MTN [expr {$held_n - $kick}] $held_n 0] + $miller_min) + $vdd * $miller_mip) / $cinb}]
        set gn_low [follow_n {*}$c $vdd $cgate_n $inb_rate $dip $held_n $xn_low $shifts]
        set gn_low [expr {$gn_low + $vdd * $miller_mn / $cgate_n}]
        lassign [low_phase {*}$c $vdd [expr {$cb + $cxn}] $cgate_n $inb_high $xn_low \
            $gn_low $half $shifts] xn0 gn0

        # falling edge, PMOS island with Cgg at the boosted bias, where GP
        # may not have reached VDD
        for {set pass 0} {$pass < 4} {incr pass} {
            set cmp [gate {*}$c MP 0 $level_p $vdd]
            set level_p [share $vdd [expr {$xp0 - ($vdd - $gp0) * ($cmp + $cgp) / $cb}] $cb $cmp [expr {$cxp + $cgp}]]
        }
        set total_p [expr {$cb + $cxp + $cgp + $cmp}]

        # low phase, droop through MRP (source at XP), MBX from PW and MUP
        # (via MTP)
        set start [expr {$vdd - $level_p}]
        set pw [expr {$pw + $share_pw * ($start - $xp0) + $share_gp * ($start - $gp0) - $pw_edge}]
        lassign [low_p {*}$c $vdd $inb_high $total_p $cpw [expr {$share_pw + $share_gp}] $start $pw $half $shifts] \
            island pw droop_p
        set held_p [expr {$vdd - $island}]
    }
    set gp_end $gp0

    # Each edge of IN is followed through its ramp until OUT crosses VDD/2.
    # The boost node of the island that the edge forms is stepped so that
    # the island settles at the level of the charge-sharing expression, and
    # the other boost node by its own capacitive divider. MTP opens as INB
    # falls, often before IN has finished its edge, so GP takes only a share
    # of the kick, and MUP must lift the rest while MP still fights MN. INB
    # and OUT pull GN and GP through the overlaps of the transfer switches
    # and of MN and MP. The falling edge of IN mirrors it with MTN, GN
    # and MDN.
    set cxn_all [expr {$cb + $cxn}]
    set cgn_all [expr {$cmn + $cgn}]
    set cxp_all [expr {$cb + $cxp}]
    set cgp_all [expr {$cmp + $cgp}]
    set step_n [expr {($level_n * ($cxn_all + $cgn_all) - $xn_start * $cxn_all - $gn_start * $cgn_all)
                      / ($vdd * $cxn_all)}]
    set step_p [expr {(($vdd - $level_p) * ($cxp_all + $cgp_all) - $xp0 * $cxp_all - $gp_end * $cgp_all)
                      / (-$vdd * $cxp_all)}]
    # INB's load on each edge, with the drive range that each gate on it
    # sweeps and the Miller share of the transfer switch whose other side
    # swings the other way (GN while IN rises, GP while it falls)
    set xn_kick [expr {$xn_start + $vdd * $cb / $cxn_all}]
    set xn_low [expr {$held_n - $vdd * $cb / $total_n}]
    set xp_kick [expr {$xp0 - $vdd * $cb / $cxp_all}]
    set fixed [expr {[diffusion {*}$c MIN drain [expr {$vdd / 2}]] + [diffusion {*}$c MIP drain [expr {$vdd / 2}]]
                   + [gate {*}$c MDN 0 $vdd 0] + [gate {*}$c MUP 0 $vdd 0] + [dict get $wires inb]}]
    set mtn [gate {*}$c MTN [expr {$xn_kick - $vdd}] $xn_kick 0]
    set cinb_fall [expr {$fixed + $mtn * (1 + 0.5 * $level_n / $vdd) + [gate {*}$c MTP 0 $vdd 0]}]
    set mtp [gate {*}$c MTP [expr {-$xp_kick}] [expr {$vdd - $xp_kick}] 0]
    set cinb_rise [expr {$fixed + $mtp * (1 + 0.5 * $level_p / $vdd)
                       + [gate {*}$c MTN [expr {$xn_low - $vdd}] $xn_low 0]}]

    set caps [dict create xn $cxn_all gn $cgn_all xp $cxp_all gp $cgp_all \
        feed_n [feed {*}$c MTN] feed_p [feed {*}$c MTP] well [list $pw_xp $pw_gp $pw_in $pw_inb $cpw] \
        feed_inb [expr {$miller_mip + $miller_min * $cb / $cxn_all}] \
        miller_n $miller_mn miller_p [expr {[lindex [dict get $design devices MP] 0] * [zarin::char::overlap [table $context $design MP cj]]}] \
        inb.rise $cinb_fall inb.fall $cinb_rise \
        rise [list [expr {$step_n * $vdd}] [expr {$vdd * $cb / $cxp_all}]] \
        fall [list [expr {$vdd * $cb / $cxn_all}] [expr {$step_p * $vdd}]]]
    set nodes [dict create xn $xn_start gn $gn_start inb $inb_high xp $gp_held gp $gp_held out $vdd pw $pw_rise]
    lassign [ramp {*}$c $vdd $cload $caps $nodes rise $half $shifts] t_edge t_inb_fall t_out_fall charge nodes
    set fall [expr {$t_edge - $edge / 2}]
    set gp_start [expr {min($vdd, [dict get $nodes gp])}]
    set t_mup 0.0
    set charge_p $charge
    if {$gp_start < $vdd} {
        set cgate_p [expr {[gate {*}$c MP [expr {$vdd - $gp_start}] 0 $vdd] + $cgp}]
        lassign [release {*}$c $vdd $cgate_p [expr {$vdd - $gp_start}] MUP MP $half $shifts] t_mup crowbar_p
        set charge_p [expr {$charge + $crowbar_p}]
    }

    set nodes [dict create xn $held_n gn $held_n inb 0.0 xp $xp0 gp $gp_end out 0.0 pw $pw_fall]
    lassign [ramp {*}$c $vdd $cload $caps $nodes fall $half $shifts] t_edge t_inb_rise t_out_rise charge nodes
    set rise [expr {$t_edge - $edge / 2}]
    set gn_start [expr {max(0.0, [dict get $nodes gn])}]
    set t_mdn 0.0
    set charge_n $charge
    if {$gn_start > 0} {
        set cgate_n [expr {[gate {*}$c MN 0 $gn_start $vdd] + $cgn}]
        lassign [release {*}$c $vdd $cgate_n $gn_start MDN MN $half $shifts] t_mdn crowbar_n
        set charge_n [expr {$charge + $crowbar_n}]
    }

    # energy over one cycle
    set c1n [expr {$cb + $cxn}]
    set c2n [expr {$cmn + $cgn}]
    set c1p [expr {$cb + $cxp}]
    set c2p [expr {$cmp + $cgp}]
    set parts [dict create \
        load     [expr {$cload * $vdd * $vdd}] \
        share    [expr {0.5 * $c1n * $c2n / ($c1n + $c2n) * $xn_kick ** 2
                      + 0.5 * $c1p * $c2p / ($c1p + $c2p) * ($vdd - $xp_kick) ** 2}] \
        dump     [expr {0.5 * $c2n * $gn_start ** 2 + 0.5 * $c2p * ($vdd - $gp_start) ** 2}] \
        reset    [expr {$c1n * ($xn0 - $xn_low) * ($vdd - ($xn0 + $xn_low) / 2)
                      + 0.5 * $c1p * abs($xp_high ** 2 - $xp0 ** 2)}] \
        droop    [expr {$droop_n + $droop_p}] \
        control  [expr {($cinb_fall + $cinb_rise) / 2 * $vdd * $vdd}] \
        crowbar  [expr {$vdd * ($charge_p + $charge_n)}] \
        static   [expr {$vdd * [current {*}$c MIN $xn0 $inb_high $shifts] * $half}] \
        leakage  [expr {$vdd * $half * ([current {*}$c MN 0 $vdd $shifts]
                      + [current {*}$c MP 0 $vdd $shifts] + [current {*}$c MIP 0 $vdd $shifts])}]]
    set energy 0.0
    dict for {name part} $parts {
        set energy [expr {$energy + $part}]
    }

    # hold at the end of each half period, as gate drive to spare
    set hold_n [expr {$held_n - [holding {*}$c MN MP $vdd $shifts $band]}]
    set hold_p [expr {$held_p - [holding {*}$c MP MN $vdd $shifts $band]}]
    set hold_inb [expr {$held_n - [holding {*}$c MIN MIP $vdd $shifts 0.5]}]

    return [dict create corner [dict get $context name] vdd $vdd cload $cload fclk $fclk \
        cb $cb fall $fall rise $rise delay [expr {max($fall, $rise)}] \
        vgn $level_n vgp [expr {$vdd - $level_p}] held_gn $held_n held_gp [expr {$vdd - $held_p}] \
        xn0 $xn0 xp0 $xp0 xp_high $xp_high inb_high $inb_high gp_start $gp_start gn_start $gn_start \
        hold_n $hold_n hold_p $hold_p hold_inb $hold_inb \
        energy $energy parts $parts \
        stress [expr {max($level_n, $level_p)}] \
        island_n [list $cb $cxn $cgn $cmn] island_p [list $cb $cxp $cgp $cmp] cinb [list $cinb_fall $cinb_rise] \
        times [list inb_fall $t_inb_fall inb_rise $t_inb_rise out_fall $t_out_fall out_rise $t_out_rise \
                    t_mup $t_mup t_mdn $t_mdn]]
}

# ----------------------------------------------------------------------------
# Wiring of a drawn cell
# ----------------------------------------------------------------------------
# Capacitance of the wiring on each internal net, fitted on the extraction
# with wire resistance of the second-cycle cell (signoff run --only pex of
# the layout of commit adb1187) and on copies of its layout script with one
# size changed each. The capacitance between the two plates of each MIM is
# left out, because it lies across CB and not on the boost node. PW hangs on
# XP through MBX while XP is below VSS, so it is counted there, with the
# drawn well scaled by the widths that it holds. A schematic has none of
# this, so a comparison with a schematic turns it off.

namespace eval zarin::size {
    variable wired   1
    variable pw_area 84.7356
}

proc zarin::size::wiring {design} {
    variable wired
    variable pw_area
    if {!$wired} {
        return [dict create xn 0.0 xp 0.0 pw 0.0 gn 0.0 gp 0.0 inb 0.0]
    }
    foreach device {MN MP MRN MTN MDN MRP MTP MUP MIP MIN MBX MBS} {
        set $device [lindex [dict get $design devices $device] 0]
    }
    set side [dict get $design cb_side_um]
    set pw [expr {2.15 + 0.183 * $pw_area * ($MRP + $MTP + $MBX + $MBS) / 29.0}]
    set femto [dict create \
        xn  [expr {5.96 + 0.109 * $side + 0.284 * $MTN + 0.559 * max($MTN, $MRN)}] \
        xp  [expr {4.03 + 0.1105 * $side + 0.248 * $MTP + 0.158 * $MRP}] \
        pw  $pw \
        gn  [expr {4.99 + 0.0915 * $MN + 0.233 * ($MTN + $MDN)}] \
        gp  [expr {2.25 + 0.0998 * $MP + 0.24 * ($MTP + $MUP)}] \
        inb [expr {9.24 + 0.238 * ($MIP + $MIN) - 0.014 * ($MTN + $MDN + $MTP + $MUP)}]]
    return [dict map {net value} $femto {expr {$value * 1e-15}}]
}

# ----------------------------------------------------------------------------
# Charge sharing
# ----------------------------------------------------------------------------
# Level of a boosted gate after the transfer, from the rail opposite. The
# deficit is what the reset of the boost node left undone.

proc zarin::size::share {vdd deficit cb cgg cpar} {
    return [expr {(2.0 * $vdd - $deficit) * $cb / ($cb + $cgg + $cpar)}]
}

# ----------------------------------------------------------------------------
# Boost nodes between edges
# ----------------------------------------------------------------------------
# Each rate returns the slope of the node and the power lost in the devices.
# The step is cut where the node would move more than 20 mV, and the node
# never passes the level that it drifts to.

proc zarin::size::integrate {rate value duration low high} {
    variable steps
    set step [expr {$duration / $steps}]
    set time 0.0
    set energy 0.0
    for {set count 0} {$time < $duration * (1 - 1e-9)} {incr count} {
        if {$count >= 4000} {
            zarin::fail "a boost node did not reach the end of its half period in 4000 steps"
        }
        lassign [{*}$rate $value] slope power
        set dt [expr {min($step, $duration - $time)}]
        if {abs($slope) * $dt > 0.02} {
            set dt [expr {0.02 / abs($slope)}]
        }
        set value [expr {min($high, max($low, $value + $slope * $dt))}]
        set energy [expr {$energy + $power * $dt}]
        set time [expr {$time + $dt}]
    }
    return [list $value $energy]
}

proc zarin::size::droop_n {context design vdd total shifts island} {
    set leak_r [current $context $design MRN 0 [expr {$island - $vdd}] $shifts]
    set leak_d [current $context $design MDN 0 $island $shifts]
    list [expr {-($leak_r + $leak_d) / $total}] \
        [expr {$leak_r * max(0.0, $island - $vdd) + $leak_d * $island}]
}

proc zarin::size::reset_n {context design vdd total shifts xn} {
    set on [current $context $design MRN $vdd [expr {$vdd - $xn}] $shifts]
    list [expr {$on / $total}] [expr {$on * ($vdd - $xn)}]
}

# MUP lifts GP to VDD while IN is high, its gate INB at VSS
proc zarin::size::lift_p {context design vdd total shifts gp} {
    set on [current $context $design MUP $vdd [expr {$vdd - $gp}] $shifts]
    list [expr {$on / $total}] [expr {$on * ($vdd - $gp)}]
}

# GN after IN falls. XN is kicked down at once, and GN follows it only
# through MTN until INB, rising at its own rate, turns MTN off, so GN is
# left above XN.
proc zarin::size::follow_n {context design vdd total rate dip held xn shifts} {
    variable edge
    set gn $held
    set time 0.0
    set span [expr {$edge + ($rate > 0 ? ($vdd + $dip) / $rate : 0.0)}]
    set step [expr {$span / 24}]
    for {set count 0} {$count < 24} {incr count} {
        set middle [expr {$time + $step / 2}]
        if {$middle < $edge} {
            set inb [expr {-$dip * $middle / $edge}]
        } else {
            set inb [expr {min($vdd, $rate * ($middle - $edge) - $dip)}]
        }
        set flow [current $context $design MTN [expr {$gn - $inb}] [expr {$gn - $xn}] $shifts]
        set dt $step
        if {$flow * $dt / $total > 0.02} {
            set dt [expr {0.02 * $total / $flow}]
        }
        set gn [expr {max($xn, $gn - $flow * $dt / $total)}]
        set time [expr {$time + $dt}]
        if {$time >= $span} {
            break
        }
    }
    return $gn
}

# step of a half period, cut where the fastest node would move past 20 mV
proc zarin::size::stride {duration time fastest} {
    variable steps
    set dt [expr {min($duration / $steps, $duration - $time)}]
    if {$fastest * $dt > 0.02} {
        set dt [expr {0.02 / $fastest}]
    }
    return $dt
}

proc zarin::size::steps_left {count what} {
    if {$count >= 4000} {
        zarin::fail "$what did not reach the end of the half period in 4000 steps"
    }
}

# While IN is low, MDN (gate INB) empties GN and MRN (gate GN) resets XN
# only as GN falls. At 0.3 V MDN takes most of the half period, so XN ends
# short of VDD and GN above VSS, and both are carried to the next edge.
proc zarin::size::low_phase {context design vdd total_x total_g inb xn gn duration shifts} {
    set c [list $context $design]
    set time 0.0
    for {set count 0} {$time < $duration * (1 - 1e-9)} {incr count} {
        steps_left $count "the low phase of XN and GN"
        set up [current {*}$c MRN [expr {$vdd - $gn}] [expr {$vdd - $xn}] $shifts]
        set down [current {*}$c MDN $inb $gn $shifts]
        set slope_x [expr {$up / $total_x}]
        set slope_g [expr {-$down / $total_g}]
        set dt [stride $duration $time [expr {max(abs($slope_x), abs($slope_g))}]]
        set xn [expr {min($vdd, $xn + $slope_x * $dt)}]
        set gn [expr {max(0.0, $gn + $slope_g * $dt)}]
        set time [expr {$time + $dt}]
    }
    return [list $xn $gn]
}

# While IN is high, MRP resets XP to VSS with PW as its body. PW takes its
# share of each move of XP, and MBS (gate XP) and MBX (gate VSS) pass
# charge between PW and VSS or XP, each no further than the level of the
# node that it flows to.
proc zarin::size::high_p {context design vdd total cpw share xp pw duration shifts} {
    set c [list $context $design]
    set time 0.0
    for {set count 0} {$time < $duration * (1 - 1e-9)} {incr count} {
        steps_left $count "the high phase of XP and PW"
        set slope_x [expr {-[pass {*}$c MRP $vdd $xp 0.0 $pw $shifts] / $total}]
        set mbs [pass {*}$c MBS $xp $pw 0.0 $pw $shifts]
        set mbx [pass {*}$c MBX 0.0 $pw $xp $pw $shifts]
        set dt [stride $duration $time [expr {max(abs($slope_x), abs($share * $slope_x) + (abs($mbs) + abs($mbx)) / $cpw)}]]
        set moved [expr {$xp + $slope_x * $dt}]
        set moved [expr {$xp >= 0 ? max(0.0, $moved) : min(0.0, $moved)}]
        set pw [expr {$pw + $share * ($moved - $xp)}]
        set xp $moved
        set pw [toward $pw [expr {-$mbs * $dt / $cpw}] 0.0]
        set pw [toward $pw [expr {-$mbx * $dt / $cpw}] $xp]
        set time [expr {$time + $dt}]
    }
    return [list $xp $pw]
}

# While IN is low, the island of XP and GP droops through MUP (gate INB),
# MRP (gate IN at VSS, body PW) and MBX, which passes charge from PW, and
# PW takes its share of each move of XP. Returns the island, PW and the
# energy lost.
proc zarin::size::low_p {context design vdd inb total cpw share island pw duration shifts} {
    set c [list $context $design]
    set time 0.0
    set energy 0.0
    for {set count 0} {$time < $duration * (1 - 1e-9)} {incr count} {
        steps_left $count "the low phase of XP and PW"
        set mup [current {*}$c MUP [expr {$vdd - $inb}] [expr {$vdd - $island}] $shifts]
        set mrp [pass {*}$c MRP 0.0 $island 0.0 $pw $shifts]
        set mbx [pass {*}$c MBX 0.0 $pw $island $pw $shifts]
        set mbs [pass {*}$c MBS $island $pw 0.0 $pw $shifts]
        set slope [expr {($mup - $mrp + $mbx) / $total}]
        set power [expr {$mup * ($vdd - $island) + abs($mrp * $island) + abs($mbx * ($pw - $island)) + abs($mbs * $pw)}]
        set dt [stride $duration $time [expr {max(abs($slope), abs($share * $slope) + (abs($mbs) + abs($mbx)) / $cpw)}]]
        set moved [expr {min($vdd, $island + $slope * $dt)}]
        set pw [expr {$pw + $share * ($moved - $island)}]
        set island $moved
        set pw [toward $pw [expr {-$mbs * $dt / $cpw}] 0.0]
        set pw [toward $pw [expr {-$mbx * $dt / $cpw}] $island]
        set energy [expr {$energy + $power * $dt}]
        set time [expr {$time + $dt}]
    }
    return [list $island $pw $energy]
}

# a node moved by step, but not past the level that it flows to
proc zarin::size::toward {value step level} {
    if {$step < 0} {
        return [expr {$value > $level ? max($level, $value + $step) : $value}]
    }
    return [expr {$value < $level ? min($level, $value + $step) : $value}]
}

# ----------------------------------------------------------------------------
# Control circuit through one edge of IN
# ----------------------------------------------------------------------------
# The nodes XN, GN, INB, XP, GP and OUT are stepped from the start of the
# edge of IN (sense rise or fall) until OUT crosses VDD/2. Returns that time,
# the time at which INB crossed VDD/2, the time that OUT took from 5 % of its
# swing to VDD/2, the charge that the output device being turned off has
# passed so far, and the nodes then.

proc zarin::size::ramp {context design vdd cload caps nodes sense half shifts} {
    variable edge
    set c [list $context $design]
    set sign [expr {$sense eq "rise" ? 1.0 : -1.0}]
    set time 0.0
    set crossed ""
    set swing ""
    set charge 0.0
    set middle [expr {$vdd / 2}]
    dict with nodes {}
    set begin $out
    set previous [list $time $out]
    for {set count 0} {1} {incr count} {
        if {$sense eq "rise" ? $out <= $middle : $out >= $middle} {
            lassign $previous before_time before_out
            if {$out != $before_out} {
                set time [expr {$before_time + ($time - $before_time) * ($middle - $before_out) / ($out - $before_out)}]
            }
            break
        }
        if {$time >= $half} {
            break
        }
        if {$count >= 4000} {
            zarin::fail [format "the %s edge of IN did not reach the crossing of OUT or the end of the half period\
                in 4000 steps (%.3g ns: OUT %.3f, XN %.3f, GN %.3f, INB %.3f, XP %.3f, GP %.3f V)" \
                $sense [expr {$time * 1e9}] $out $xn $gn $inb $xp $gp]
        }
        set previous [list $time $out]
        set share [expr {min(1.0, $time / $edge)}]
        set clock [expr {$sense eq "rise" ? $vdd * $share : $vdd * (1 - $share)}]

        # transfer switches, each from its higher terminal to its lower one
        set high [expr {max($xn, $gn)}]
        set mtn [current {*}$c MTN [expr {$high - $inb}] [expr {abs($xn - $gn)}] $shifts]
        set to_gn [expr {$xn > $gn ? $mtn : -$mtn}]
        set low [expr {min($xp, $gp)}]
        set mtp [current {*}$c MTP [expr {$inb - $low}] [expr {abs($xp - $gp)}] $shifts [expr {$pw - $low}]]
        set to_gp [expr {$xp > $gp ? $mtp : -$mtp}]

        # reset of XP by MRP, whose gate is IN
        set mrp [expr {-[pass {*}$c MRP $clock $xp 0.0 $pw $shifts]}]

        # output stage, and the charge of the device that the edge turns off
        set pull_down [current {*}$c MN $gn $out $shifts]
        set pull_up [current {*}$c MP [expr {$vdd - $gp}] [expr {$vdd - $out}] $shifts]
        set opposing [expr {$sense eq "rise" ? $pull_up : $pull_down}]

        # The charge of a transfer switch is moved after the step, no further
        # than the level at which its two sides meet, and it limits the step
        # only while the sides are more than 20 mV apart. A step held to
        # 20 mV on it makes the two sides chatter about that level for
        # thousands of steps.
        set slopes [dict create \
            out [expr {($pull_up - $pull_down) / $cload}] \
            gn  [expr {-[current {*}$c MDN $inb $gn $shifts] / [dict get $caps gn]}] \
            inb [expr {([current {*}$c MIP [expr {$vdd - $clock}] [expr {$vdd - $inb}] $shifts]
                       - [current {*}$c MIN $xn $inb $shifts]) / [dict get $caps inb.$sense]}] \
            xp  [expr {$mrp / [dict get $caps xp]}] \
            gp  [expr {[current {*}$c MUP [expr {$vdd - $inb}] [expr {$vdd - $gp}] $shifts] / [dict get $caps gp]}]]
        # GN, XP and GP relax towards VSS, VSS and VDD through MDN, MRP and
        # MUP. Each is stepped as an exponential, which cannot overshoot, and
        # limits the step only while it is more than 20 mV from its rail.
        set targets [dict create gn 0.0 xp 0.0 gp $vdd]
        set fastest 0.0
        dict for {name slope} $slopes {
            if {[dict exists $targets $name] && abs([set $name] - [dict get $targets $name]) <= 0.02} {
                continue
            }
            set fastest [expr {max($fastest, abs($slope))}]
        }
        foreach {from to flow} [list xn gn $to_gn xp gp $to_gp] {
            if {abs([set $from] - [set $to]) > 0.02} {
                set fastest [expr {max($fastest, abs($flow) / [dict get $caps $from], abs($flow) / [dict get $caps $to])}]
            }
        }
        set step [expr {$time < $edge ? $edge / 20 : 20e-9}]
        if {$fastest * $step > 0.02} {
            set step [expr {0.02 / $fastest}]
        }
        if {$time < $edge} {
            set step [expr {min($step, $edge - $time)}]
        }
        set step [expr {max($step, 1e-13)}]

        # the kick of IN through each boost capacitor
        set moved [expr {$time < $edge ? $sign * $vdd * $step / $edge : 0.0}]
        set before $inb
        set was $out
        set xp_was $xp
        set gp_was $gp
        dict for {name slope} $slopes {
            if {[dict exists $targets $name]} {
                set gap [expr {[set $name] - [dict get $targets $name]}]
                if {$gap * $slope < 0} {
                    set $name [expr {[dict get $targets $name] + $gap * exp($slope * $step / $gap)}]
                    continue
                }
            }
            set $name [expr {[set $name] + $slope * $step}]
        }
        foreach {from to flow} [list xn gn $to_gn xp gp $to_gp] {
            set first [dict get $caps $from]
            set second [dict get $caps $to]
            set moved_charge [expr {$flow * $step}]
            set meet [expr {([set $from] - [set $to]) * $first * $second / ($first + $second)}]
            if {abs($moved_charge) > abs($meet)} {
                set moved_charge $meet
            }
            set $from [expr {[set $from] - $moved_charge / $first}]
            set $to [expr {[set $to] + $moved_charge / $second}]
        }
        lassign [dict get $caps $sense] kick_n kick_p
        set xn [expr {$xn + $moved * $kick_n / $vdd}]
        set xp [expr {$xp + $moved * $kick_p / $vdd}]
        set inb [expr {min($vdd, max(0.0, $inb))}]

        # IN and XN pull INB through the overlaps of MIP and MIN, and INB
        # pulls GN and GP through the transfer switches, and OUT through MN
        # and MP. PW follows XP, IN and INB by its capacitances.
        set inb [expr {$inb + $moved * [dict get $caps feed_inb] / [dict get $caps inb.$sense]}]
        set gn [expr {$gn + ($inb - $before) * [dict get $caps feed_n] / [dict get $caps gn]}]
        set gp [expr {$gp + ($inb - $before) * [dict get $caps feed_p] / [dict get $caps gp]}]
        set gn [expr {$gn + ($out - $was) * [dict get $caps miller_n] / [dict get $caps gn]}]
        set gp [expr {$gp + ($out - $was) * [dict get $caps miller_p] / [dict get $caps gp]}]
        lassign [dict get $caps well] with_xp with_gp with_in with_inb whole
        set pw [expr {$pw + ($with_xp * ($xp - $xp_was) + $with_gp * ($gp - $gp_was) + $with_in * $moved
                         + $with_inb * ($inb - $before)) / $whole}]
        set charge [expr {$charge + $opposing * $step}]
        set time [expr {$time + $step}]
        if {$swing eq "" && abs($out - $begin) > 0.05 * $vdd} {
            set swing $time
        }
        if {$crossed eq "" && ($before - $middle) * ($inb - $middle) <= 0 && $before != $inb} {
            set crossed $time
        }
    }
    if {$crossed eq ""} {
        set crossed $time
    }
    if {$swing eq ""} {
        set swing $time
    }
    return [list [expr {min($time, $half)}] $crossed [expr {$time - $swing}] $charge \
        [dict create xn $xn gn $gn inb $inb xp $xp gp $gp out $out pw $pw]]
}

# ----------------------------------------------------------------------------
# Crowbar of the output stage
# ----------------------------------------------------------------------------
# After an edge the device that was on keeps conducting while its gate is
# brought back to its rail, MP by MUP and MN by MDN, with the full gate
# drive of the pull device and the fighting device's drive as its drain
# bias. The fighting device passes its current at the full supply meanwhile.
# Returns the time until its drive is down to 5 mV, or the half period, and
# the charge that it passed.

proc zarin::size::release {context design vdd cgate start puller fighter half shifts} {
    set c [list $context $design]
    set drive $start
    set time 0.0
    set charge 0.0
    set flow [current {*}$c $fighter $drive $vdd $shifts]
    for {set count 0} {$drive > 0.005 && $time < $half * (1 - 1e-9)} {incr count} {
        if {$count >= 4000} {
            zarin::fail "the gate of $fighter did not return to its rail in 4000 steps"
        }
        set slope [expr {[current {*}$c $puller $vdd $drive $shifts] / $cgate}]
        set dt [expr {$half - $time}]
        if {$slope * $dt > 0.005} {
            set dt [expr {0.005 / $slope}]
        }
        set drive [expr {max(0.0, $drive - $slope * $dt)}]
        set next [current {*}$c $fighter $drive $vdd $shifts]
        set charge [expr {$charge + 0.5 * ($flow + $next) * $dt}]
        set flow $next
        set time [expr {$time + $dt}]
    }
    return [list $time $charge]
}

# INB while the two devices of its inverter both conduct
proc zarin::size::balance {context design vdd xn shifts} {
    set low 0.0
    set high $vdd
    for {set k 0} {$k < 30} {incr k} {
        set inb [expr {($low + $high) / 2}]
        set up [current $context $design MIP $vdd [expr {$vdd - $inb}] $shifts]
        set down [current $context $design MIN $xn $inb $shifts]
        if {$up > $down} {
            set low $inb
        } else {
            set high $inb
        }
    }
    return [expr {($low + $high) / 2}]
}

# Lowest gate drive at which a device holds its node at a share of VDD from
# its rail against the off current of the device opposite. OUT must stay
# within 5 % of its rail for the swing row. INB need only stay below VDD/2,
# where MDN would start to empty GN.
proc zarin::size::holding {context design device opposite vdd shifts {share 0.05}} {
    set against [current $context $design $opposite 0 [expr {(1 - $share) * $vdd}] $shifts]
    set near [expr {$share * $vdd}]
    set low -0.6
    set high [expr {2.0 * $vdd}]
    if {[current $context $design $device $high $near $shifts] < $against} {
        return $high
    }
    for {set k 0} {$k < 30} {incr k} {
        set drive [expr {($low + $high) / 2}]
        if {[current $context $design $device $drive $near $shifts] < $against} {
            set low $drive
        } else {
            set high $drive
        }
    }
    return $high
}

# ----------------------------------------------------------------------------
# Control devices by rule
# ----------------------------------------------------------------------------
# The rules keep the ratios of the second design cycle. The transfer switches
# follow their output device, INB's inverter follows the load of INB, and MRN
# follows CN, so that the reset and the droop of XN keep their rates. MBX and
# MBS switch only the small well PW and stay at their drawn size.

namespace eval zarin::size {
    variable rules {
        MTN {MN 0.25}   MDN {MN 0.3}   MTP {MP 0.125}   MUP {MP 0.1}
        MRP {MP 0.5}
    }
    variable smallest 0.42
    variable finger   5.0
}

proc zarin::size::round_width {width} {
    variable smallest
    return [expr {max($smallest, round($width * 20) / 20.0)}]
}

proc zarin::size::fingers {width} {
    variable finger
    return [expr {max(1, int(ceil($width / $finger - 0.25)))}]
}

proc zarin::size::design {mn mp side} {
    variable rules
    variable drawn
    variable drawn_side
    set widths [dict create MN [round_width $mn] MP [round_width $mp]]
    dict for {device rule} $rules {
        lassign $rule base ratio
        dict set widths $device [round_width [expr {[dict get $widths $base] * $ratio}]]
    }
    dict set widths MRN [round_width [expr {3.0 * ($side / $drawn_side) ** 2}]]
    set inb [expr {[dict get $widths MTN] + [dict get $widths MDN]
                 + [dict get $widths MTP] + [dict get $widths MUP] * 0.5 / 0.35}]
    dict set widths MIP [round_width [expr {0.28 * $inb}]]
    dict set widths MIN [round_width [expr {0.5 * [dict get $widths MIP]}]]
    dict set widths MBX 2.0
    dict set widths MBS 2.0
    set devices {}
    dict for {device size} $drawn {
        set length [lindex $size 1]
        set width [dict get $widths $device]
        dict set devices $device [list $width $length [fingers $width]]
    }
    return [dict create devices $devices cb_side_um [expr {round($side * 10) / 10.0}]]
}

proc zarin::size::drawn_design {} {
    variable drawn
    variable drawn_side
    return [dict create devices $drawn cb_side_um $drawn_side]
}

# ----------------------------------------------------------------------------
# Mismatch margin of the yield row
# ----------------------------------------------------------------------------
# Each device's threshold is moved by its own sigma, A / sqrt(W L) with the
# kit's matching constant A, in the direction that weakens it. The spreads of
# ln(delay) add in quadrature, and the margin is the delay factor at the
# one-sided normal quantile of the row's yield (1.645 at 0.95).

namespace eval zarin::size {
    variable spread_devices {MN MP MRN MTN MDN MRP MTP MUP MIP MIN}
}

proc zarin::size::quantile {probability} {
    if {$probability <= 0.5 || $probability >= 1} {
        zarin::fail "the yield row's minimum $probability must lie between 0.5 and 1"
    }
    set low 0.0
    set high 10.0
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {0.5 * (1 + erf_approx($middle / sqrt(2))) < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Abramowitz and Stegun 7.1.26, good to 1.5e-7
proc tcl::mathfunc::erf_approx {x} {
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1.0 - $poly * exp(-$x * $x))}]
}

proc zarin::size::margin {kit context design vdd cload fclk yield} {
    variable spread_devices
    set base [model $context $design $vdd $cload $fclk]
    set delay [dict get $base delay]
    set sum 0.0
    set terms {}
    foreach device $spread_devices {
        lassign [dict get $design devices $device] width length
        set sigma [expr {[zarin::kit::vth_matching $kit [polarity $device]fet_01v8_lvt] / sqrt($width * $length)}]
        set moved [model $context $design $vdd $cload $fclk [dict create $device $sigma]]
        set term [expr {log([dict get $moved delay] / $delay)}]
        lappend terms $device $term
        set sum [expr {$sum + $term * $term}]
    }
    set z [quantile $yield]
    return [dict create factor [expr {exp($z * sqrt($sum))}] z $z sigma_ln [expr {sqrt($sum)}] terms $terms]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# For each boost capacitor on a grid, MN and MP are scaled until their worst
# corner meets the delay row with its margin and the yield corner meets the
# row's delay limit after the mismatch margin. The output term of an edge
# goes as one over the width while the control terms barely move, so the
# width is rescaled by the ratio of the output time to the time left. Among
# the capacitors whose boost holds for half a period at ff 85 C, the one of
# least energy at tt 27 C is kept.

namespace eval zarin::size {
    variable delay_margin 0.2
    variable sides {6 11 20 36 65}
    variable widest 2000.0
}

proc zarin::size::split_corner {name} {
    if {![regexp {^(tt|ss|ff)_(m?)([0-9]+)$} $name -> process sign degrees]} {
        zarin::fail "corner '$name' of the limits is not of the form tt_27 or ss_m20"
    }
    return [list $process [expr {$sign eq "m" ? -$degrees : $degrees}]]
}

proc zarin::size::contexts {kit folder names} {
    set contexts {}
    foreach name [lsort -unique $names] {
        dict set contexts $name [corner $kit $folder {*}[split_corner $name]]
    }
    return $contexts
}

# The conditions of every check, as lists of label, corner, supply and
# limit. Each check runs at the supply of its row and at the requested one.
# Below the delay row's supply the specification sets only the yield row, so
# there the delay check takes the yield row's delay limit at the typical
# corners and the yield corner, and a hold takes the yield row's swing band.
# The other corners at such a supply are crossings, outside the checks.
proc zarin::size::conditions {limits vdd} {
    variable delay_margin
    set checks {}
    set row_supply [dict get $limits supply.tt_27]
    set yield_at [dict get $limits yield.at]
    foreach supply [lsort -unique -real [list $row_supply $vdd]] {
        if {$supply < $row_supply} {
            set limit [dict get $yield_at delay_limit]
            set names [lsort -unique [concat [dict get $limits energy.corners] [dict get $limits yield.corners]]]
        } else {
            set limit [expr {[dict get $limits delay] * 1e-9}]
            set names [dict get $limits delay.corners]
        }
        foreach name $names {
            set at [expr {$supply == $row_supply ? [dict get $limits supply.$name] : $supply}]
            lappend checks [list delay $name $at [expr {(1 - $delay_margin) * $limit}]]
        }
    }
    foreach name [dict get $limits yield.corners] {
        foreach supply [lsort -unique -real [list [dict get $yield_at vdd] $vdd]] {
            lappend checks [list yield $name $supply [dict get $yield_at delay_limit]]
        }
    }
    set holds {}
    foreach supply [lsort -unique -real [list $vdd $row_supply]] {
        if {$supply >= $row_supply} {
            set band [expr {1 - [dict get $limits swing] / 100.0}]
        } else {
            set band [expr {1 - [dict get $yield_at swing_limit]}]
        }
        lappend holds [list hold ff_85 $supply $band]
    }
    return [list $checks $holds]
}

proc zarin::size::search {kit folder vdd cload fclk limits} {
    variable sides
    lassign [conditions $limits $vdd] checks holds
    set names [concat tt_27 [dict get $limits energy.corners] [dict get $limits stress.corners] ff_85]
    foreach check $checks {
        lappend names [lindex $check 1]
    }
    set contexts [contexts $kit $folder $names]

    # a coarse grid of capacitors, then the neighbours of the best one
    set tried {}
    set candidates {}
    set refusals {}
    set grid $sides
    for {set round 0} {$round < 2} {incr round} {
        foreach side $grid {
            if {$side in $tried} {
                continue
            }
            lappend tried $side
            puts "size: capacitor side $side um"
            flush stdout
            set found [widths $kit $contexts $side $vdd $cload $fclk $limits $checks $holds]
            if {[dict get $found ok]} {
                lappend candidates $found
            } else {
                lappend refusals [list $side [dict get $found short]]
            }
        }
        if {![llength $candidates]} {
            break
        }
        set best [lindex [lsort -real -index 1 [lmap found $candidates {list $found [dict get $found energy]}]] 0 0]
        set middle [dict get $best side]
        set grid [list [expr {round($middle / 1.35 * 10) / 10.0}] [expr {round($middle * 1.35 * 10) / 10.0}]]
    }

    # every check on the candidates, least energy first
    foreach entry [lsort -real -index 1 [lmap found $candidates {list $found [dict get $found energy]}]] {
        set found [lindex $entry 0]
        set result [evaluate $kit $contexts [dict get $found design] $vdd $cload $fclk $limits $checks $holds \
            [dict get $found spread]]
        if {[dict get $result ok]} {
            return $result
        }
        lappend refusals [list [dict get $found side] [dict get $result failed]]
    }
    refuse $refusals
}

# MN and MP for one capacitor. The output term of an edge goes as one over
# the width while the control terms barely move, so each width is rescaled by
# the ratio of its output time to the time that its worst check leaves,
# aiming 1 % inside each limit so that the rounding of the widths cannot
# cross it. An output device too narrow to hold OUT against the other one's
# off current is widened, which only speeds its edge. Every pass runs every
# check. Where the control part of an edge grows with the width, the steps
# can swing about the best width, so the passing design of least energy that
# the passes met is kept, and the passes stop once all checks pass and
# neither width moves by more than 3 %. Within one search the mismatch
# margin is kept, since near the limits of the yield corner it moves faster
# than the widths converge.
#
# The mismatch margin is derived at the starting widths, and again at the
# widths found. Where the second is larger, the widths are searched once
# more with it, at most twice, since a margin derived far from the result
# can be far off (a stalled edge gives no spread at all).
proc zarin::size::widths {kit contexts side vdd cload fclk limits checks holds} {
    set mn [expr {max(1.0, 20.0 * $cload / 1e-11)}]
    set mp [expr {2 * $mn}]
    set yield_check [lsearch -inline -index 0 $checks yield]
    set spread [spread $kit $contexts [design $mn $mp $side] $yield_check $cload $fclk $limits]
    for {set round 0} {$round < 3} {incr round} {
        set found [widths_at $kit $contexts $side $vdd $cload $fclk $limits $checks $holds $spread $mn $mp]
        if {![dict get $found ok]} {
            return $found
        }
        set design [dict get $found design]
        set again [spread $kit $contexts $design $yield_check $cload $fclk $limits]
        dict set found spread $again
        if {[dict get $again factor] <= 1.02 * [dict get $spread factor]} {
            return $found
        }
        set spread $again
        set mn [lindex [dict get $design devices MN] 0]
        set mp [lindex [dict get $design devices MP] 0]
    }
    return $found
}

proc zarin::size::widths_at {kit contexts side vdd cload fclk limits checks holds spread mn mp} {
    variable widest
    set margin [dict get $spread factor]
    set short {}
    set floor_n 0.42
    set floor_p 0.42
    set active $checks
    set turns [dict create mn {sense 0 power 0.7} mp {sense 0 power 0.7}]
    for {set pass 0} {$pass < 12} {incr pass} {
        set design [design $mn $mp $side]
        set scale_n 0.0
        set scale_p 0.0
        set short {}
        set ranked {}
        foreach check $active {
            lassign $check label name supply limit
            if {$label eq "yield"} {
                set limit [expr {$limit / $margin}]
            }
            set figures [model [dict get $contexts $name] $design $supply $cload $fclk]
            foreach edge {fall rise} scale {scale_n scale_p} {
                set value [dict get $figures $edge]
                if {$value > $limit} {
                    lappend short [list $label "$name [format %.2f $supply] V, $edge" $value $limit s max]
                }
                set output [dict get $figures times out_$edge]
                set left [expr {0.99 * $limit - ($value - $output)}]
                set need [expr {$left > 0.05 * $limit ? $output / $left : 2.0}]
                set $scale [expr {max([set $scale], min(2.5, max(0.5, $need)))}]
                lappend ranked [list $check [expr {$value / $limit}]]
            }
        }
        foreach hold $holds {
            lassign $hold label name supply band
            set figures [model [dict get $contexts $name] $design $supply $cload $fclk {} $band]
            foreach key {hold_n hold_inb hold_p} floor {floor_n {} floor_p} width [list $mn {} $mp] {
                if {[dict get $figures $key] < 0} {
                    lappend short [list hold "$name [format %.2f $supply] V\
                        [zarin::units::format $fclk Hz], $key" [dict get $figures $key] 0 V min]
                    if {$floor ne ""} {
                        set $floor [expr {max([set $floor], 1.3 * $width)}]
                    }
                }
            }
        }
        # a design that passes the checks in hand is checked against all
        if {![llength $short] && [llength $active] < [llength $checks]} {
            set active $checks
            incr pass -1
            continue
        }
        set active {}
        foreach entry [lsort -real -decreasing -index 1 $ranked] {
            if {[lindex $entry 0] ni $active && [llength $active] < 4} {
                lappend active [lindex $entry 0]
            }
        }
        if {![llength $short]} {
            set typical [model [dict get $contexts tt_27] $design $vdd $cload $fclk]
            set energy [dict get $typical energy]
            if {![info exists best] || $energy < [dict get $best energy]} {
                set best [dict create ok 1 side $side design $design energy $energy spread $spread]
            }
            set held_n [expr {$mn <= $floor_n && $scale_n < 1}]
            set held_p [expr {$mp <= $floor_p && $scale_p < 1}]
            if {(abs($scale_n - 1) < 0.03 || $held_n) && (abs($scale_p - 1) < 0.03 || $held_p)} {
                break
            }
        }
        # A width whose step turns back halves its damping, so two checks
        # that pull it in turn cannot keep it swinging between two sizes.
        foreach width {mn mp} scale [list $scale_n $scale_p] floor [list $floor_n $floor_p] {
            set sense [expr {$scale > 1 ? 1 : -1}]
            if {[dict get $turns $width sense] == -$sense} {
                dict set turns $width power [expr {[dict get $turns $width power] / 2}]
            }
            dict set turns $width sense $sense
            set $width [expr {max($floor, [set $width] * $scale ** [dict get $turns $width power])}]
        }
        if {$mn > $widest || $mp > $widest} {
            set driving [lsort -unique [lmap row $short {string cat [lindex $row 0] " " [lindex $row 1]}]]
            set short [list [list width "MN or MP wider than $widest um, widened by [join $driving {; }]" \
                [expr {max($mn, $mp)}] $widest um max]]
            break
        }
    }
    if {[info exists best]} {
        return $best
    }
    return [dict create ok 0 side $side short $short]
}

proc zarin::size::spread {kit contexts design check cload fclk limits} {
    lassign $check label name supply
    return [margin $kit [dict get $contexts $name] $design $supply $cload $fclk [dict get $limits yield]]
}

# ----------------------------------------------------------------------------
# Every check on one design
# ----------------------------------------------------------------------------

proc zarin::size::evaluate {kit contexts design vdd cload fclk limits checks holds spread} {
    set rows {}
    set failed {}
    set corners {}

    # delay row and yield row, at each supply
    set delays {}
    set delay_limits {}
    foreach check $checks {
        lassign $check label name supply limit
        set figures [model [dict get $contexts $name] $design $supply $cload $fclk]
        set at [format %.2f $supply]
        if {$label eq "delay"} {
            dict set corners $name@$at $figures
            dict lappend delays $at $name [dict get $figures delay]
            dict set delay_limits $at $limit
        } else {
            set value [expr {[dict get $figures delay] * [dict get $spread factor]}]
            lappend rows [list yield "$name $at V, delay times [format %.2f [dict get $spread factor]] for mismatch" \
                $value $limit s max]
            dict set corners yield@$at $figures
            dict set corners yield_margin $spread
        }
    }
    set first {}
    dict for {at pairs} $delays {
        lassign [worst $pairs] name value
        lappend first [list delay "worst of [expr {[llength $pairs] / 2}] corners at $at V ($name), 20 % margin" \
            $value [dict get $delay_limits $at] s max]
    }
    set rows [concat $first $rows]

    # boost held for half a period of the requested clock
    foreach hold $holds {
        lassign $hold label name supply band
        set figures [model [dict get $contexts $name] $design $supply $cload $fclk {} $band]
        dict set corners hold_[format %.2f $supply] $figures
        set within "within [format %.0f [expr {100 * $band}]] %"
        foreach key {hold_n hold_inb hold_p} about [list "GN holds OUT $within" "XN keeps INB low" "GP holds OUT $within"] {
            lappend rows [list hold "$name [format %.2f $supply] V [zarin::units::format $fclk Hz], $about" \
                [dict get $figures $key] 0 V min]
        }
    }

    # stress row at its own supply
    set stress 0.0
    set stress_at ""
    foreach name [dict get $limits stress.corners] {
        set figures [model [dict get $contexts $name] $design [dict get $limits stress.at vdd] $cload $fclk]
        if {[dict get $figures stress] > $stress} {
            set stress [dict get $figures stress]
            set stress_at $name
        }
    }
    lappend rows [list stress "$stress_at [format %.2f [dict get $limits stress.at vdd]] V" $stress [dict get $limits stress] V max]
    if {$vdd != [dict get $limits stress.at vdd]} {
        set stress 0.0
        foreach name [dict get $limits stress.corners] {
            set figures [model [dict get $contexts $name] $design $vdd $cload $fclk]
            if {[dict get $figures stress] > $stress} {
                set stress [dict get $figures stress]
                set stress_at $name
            }
        }
        lappend rows [list stress "$stress_at [format %.2f $vdd] V" $stress [dict get $limits stress] V max]
    }

    foreach row $rows {
        lassign $row label about value limit unit sense
        set ok [expr {$sense eq "max" ? $value <= $limit : $value >= $limit}]
        if {!$ok} {
            lappend failed $row
        }
    }

    # energy at tt, the objective at the requested supply and the row at its own
    set typical [model [dict get $contexts tt_27] $design $vdd $cload $fclk]
    set energies {}
    foreach name [dict get $limits energy.corners] {
        set figures [model [dict get $contexts $name] $design [dict get $limits supply.$name] $cload $fclk]
        dict set energies $name [dict get $figures energy]
    }

    return [dict create ok [expr {![llength $failed]}] failed $failed rows $rows \
        design $design typical $typical corners $corners energies $energies \
        energy [dict get $typical energy] vdd $vdd cload $cload fclk $fclk]
}

# the corner of the largest value, the first of equal ones
proc zarin::size::worst {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        zarin::fail "no corner figures to pick the worst from"
    }
    set found {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            zarin::fail "figure '$value' of corner $name is not a number"
        }
        if {![llength $found] || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

# A request that no capacitor meets is refused with the check that came
# closest, and by how much it missed.
proc zarin::size::refuse {refusals} {
    set closest ""
    set gap Inf
    foreach refusal $refusals {
        lassign $refusal side rows
        foreach row $rows {
            lassign $row label about value limit unit sense
            if {$limit == 0} {
                set miss [expr {abs($value)}]
                set text "$label ($about) [format %.3f $value] $unit, short by [format %.3f [expr {abs($value)}]] $unit"
            } else {
                set miss [expr {abs($value / $limit - 1)}]
                set text "$label ($about) [zarin::units::format $value $unit] against\
                    [zarin::units::format $limit $unit], short by [format %.0f [expr {100 * $miss}]] %"
            }
            if {$miss < $gap} {
                set gap $miss
                set closest "side $side um: $text"
            }
        }
    }
    if {$closest eq ""} {
        zarin::fail "no boost capacitor of the search was tried"
    }
    zarin::fail "no size meets the request; the closest was the capacitor of $closest"
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::size::command {args} {
    variable root
    if {[lindex $args 0] ne "driver"} {
        zarin::usage_fail "unknown block '[lindex $args 0]' (zarin size sizes: driver)"
    }
    set options [dict create -kit sky130A -o "" -tables [zarin::char::default_folder] \
        -limits [file join $root signoff driver.limits.toml]]
    set given {}
    set words [lrange $args 1 end]
    while {[llength $words]} {
        set words [lassign $words option]
        if {$option ni {-vdd -cload -fclk -kit -o -tables -limits}} {
            zarin::usage_fail "unknown option '$option'"
        }
        if {![llength $words]} {
            zarin::fail "$option needs a value"
        }
        set words [lassign $words value]
        dict set options $option $value
        lappend given $option
    }
    foreach option {-vdd -cload -fclk} {
        if {$option ni $given} {
            zarin::fail "$option is required"
        }
    }

    # supported requests
    set ranges {
        -vdd    {0.3      0.6    V    {0.3 V}    {0.6 V}}
        -cload  {100e-15  1e-9   F    {100 fF}   {1 nF}}
        -fclk   {1e3      10e6   Hz   {1 kHz}    {10 MHz}}
    }
    set request {}
    dict for {option range} $ranges {
        lassign $range low high unit from to
        set text [dict get $options $option]
        set value [zarin::units::parse $text $unit $option]
        if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
            zarin::fail "$option $text lies outside $from to $to (read as [zarin::units::format $value $unit])"
        }
        dict set request $option $value
    }
    set vdd   [dict get $request -vdd]
    set cload [dict get $request -cload]
    set fclk  [dict get $request -fclk]

    # The params path is tried before the search, so that a folder or an
    # unwritable place fails at once. A probe file is written because the
    # permission bits do not stop root.
    set target [dict get $options -o]
    if {$target ne ""} {
        if {[file isdirectory $target]} {
            zarin::fail "-o $target is a folder, where a params file is expected (for example [file join $target zd_driver.params])"
        }
        set folder [file dirname [file normalize $target]]
        while {![file exists $folder]} {
            set folder [file dirname $folder]
        }
        if {![file isdirectory $folder]} {
            zarin::fail "-o $target cannot be written, $folder is not a folder"
        }
        set probe [file join $folder .zarin[pid].probe]
        if {[catch {close [open $probe w]}]} {
            zarin::fail "-o $target cannot be written, $folder is not writable"
        }
        file delete $probe
    }

    set kit [zarin::kit::resolve [dict get $options -kit]]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        zarin::kit::device $kit $device
    }
    set limits [limits [dict get $options -limits]]

    set result [search $kit [dict get $options -tables] $vdd $cload $fclk $limits]
    dict set result kit [dict get $kit name]
    puts -nonewline [report $result]
    if {$target ne ""} {
        if {[catch {zarin::ngspice::write_file $target [params $result]} message]} {
            zarin::fail "cannot write -o $target: $message"
        }
        puts "params written to $target"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Report and params file
# ----------------------------------------------------------------------------

proc zarin::size::report {result} {
    variable topology
    set design [dict get $result design]
    set typical [dict get $result typical]
    set lines {}
    lappend lines [format "zd_driver for %s, %s, %s (kit %s)" \
        [zarin::units::format [dict get $result vdd] V] \
        [zarin::units::format [dict get $result cload] F] \
        [zarin::units::format [dict get $result fclk] Hz] [dict get $result kit]]
    lappend lines ""
    lappend lines [format "%-6s %-6s %8s %6s %4s" device type W L nf]
    dict for {device size} [dict get $design devices] {
        lassign $size width length fingers
        lappend lines [format "%-6s %-6s %8.2f %6.2f %4d" $device \
            [lindex [dict get $topology $device] 0]fet $width $length $fingers]
    }
    set side [dict get $design cb_side_um]
    lappend lines [format "%-6s %-6s %8.1f %6.1f %4s   CB %s at tt" CN mim $side $side 1 \
        [zarin::units::format [dict get $typical cb] F]]
    lappend lines [format "%-6s %-6s %8.1f %6.1f %4s" CP mim $side $side 1]
    lappend lines ""
    lappend lines "predicted at tt 27 C, [zarin::units::format [dict get $result vdd] V]:"
    foreach {label key unit} {
        "fall delay" fall s  "rise delay" rise s  "energy per cycle" energy J
        "GN boosted" vgn V   "GP boosted" vgp V
    } {
        lappend lines [format "  %-18s %s" $label [zarin::units::format [dict get $typical $key] $unit]]
    }
    lappend lines ""
    lappend lines [format "%-8s %-62s %12s %12s %8s" check condition predicted limit margin]
    foreach row [dict get $result rows] {
        lassign $row label about value limit unit sense
        if {$unit eq "V" && $limit == 0} {
            set shown [format "%.3f V" $value]
            set bound [expr {$sense eq "min" ? ">= 0 V" : "<= 0 V"}]
            set spare [format "%.3f V" $value]
        } else {
            set shown [zarin::units::format $value $unit]
            set bound "[expr {$sense eq "max" ? "<=" : ">="}] [zarin::units::format $limit $unit]"
            set spare [format "%+.0f %%" [expr {100.0 * ($sense eq "max" ? $limit - $value : $value - $limit) / $limit}]]
        }
        lappend lines [format "%-8s %-62s %12s %12s %8s" $label $about $shown $bound $spare]
    }
    dict for {name energy} [dict get $result energies] {
        lappend lines [format "%-8s %-62s %12s %12s %8s" energy "$name 0.40 V, printed only" \
            [zarin::units::format $energy J] "" ""]
    }
    return [join $lines \n]\n
}

proc zarin::size::params {result} {
    set design [dict get $result design]
    set typical [dict get $result typical]
    set lines [list \
        "# zd_driver.params -- sizes written by zarin size driver" \
        "# Generated by zarin size driver; change the request, not this file." \
        [format "%-8s %s" kit [dict get $result kit]] \
        [format "%-8s %s" vdd [dict get $result vdd]] \
        [format "%-8s %s" cload [dict get $result cload]] \
        [format "%-8s %s" fclk [dict get $result fclk]] \
        [format "%-8s %s" cb_side [dict get $design cb_side_um]]]
    dict for {device size} [dict get $design devices] {
        lassign $size width length fingers
        lappend lines [format "%-8s w %-8s l %-6s nf %d" $device [fmt $width] [fmt $length] $fingers]
    }
    lappend lines "# predicted at tt 27 C and the requested supply, in s, J and V"
    foreach key {fall rise energy vgn vgp} {
        lappend lines [format "%-8s %.6g" $key [dict get $typical $key]]
    }
    return [join $lines \n]\n
}

# The params file back as a design and its predictions. Every device of
# topology A must be given once, and nothing else.
proc zarin::size::read_params {path} {
    variable topology
    set text [zarin::ngspice::read_file $path]
    set devices {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^(M[A-Z]+)\s+w\s+(\S+)\s+l\s+(\S+)\s+nf\s+(\d+)\s*$} $line -> device width length fingers]} {
            if {![dict exists $topology $device] || [dict exists $devices $device]
                    || ![string is double -strict $width] || ![string is double -strict $length]} {
                zarin::fail "$path:$number: device line '$line' cannot be used"
            }
            dict set devices $device [list $width $length $fingers]
        } elseif {[regexp {^(\w+)\s+(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        } else {
            zarin::fail "$path:$number: cannot read '$line'"
        }
    }
    foreach device [dict keys $topology] {
        if {![dict exists $devices $device]} {
            zarin::fail "$path gives no size for $device"
        }
    }
    foreach key {cb_side fall rise energy vgn vgp} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            zarin::fail "$path gives no number for $key"
        }
    }
    set ordered {}
    foreach device [dict keys $topology] {
        dict set ordered $device [dict get $devices $device]
    }
    return [dict create design [dict create devices $ordered cb_side_um [dict get $values cb_side]] \
        predicted [dict filter $values key fall rise energy vgn vgp] \
        request [dict filter $values key kit vdd cload fclk]]
}
