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
# The rows come from the locked specification through the datasheet
# generator's reader, so the tool and the datasheet read one file one way.

proc zarin::size::limits {path} {
    variable root
    if {![namespace exists ::figures]} {
        uplevel #0 [list source [file join $root doc figures.tcl]]
    }
    if {[catch {figures::read_limits $path} found]} {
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
    set context [dict create process $process temp $temp \
        name [zarin::kit::corner_name $process $temp]]
    foreach pair [lengths] {
        lassign $pair polarity size
        foreach kind {id cgg cj} {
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

proc zarin::size::current {context design device drive vds {shifts {}}} {
    variable floor
    if {$vds <= 0} {
        return 0.0
    }
    set width [lindex [dict get $design devices $device] 0]
    if {[dict exists $shifts $device]} {
        set drive [expr {$drive - [dict get $shifts $device]}]
    }
    set drive [expr {min(max($drive, $floor), 1.2)}]
    set vds [expr {min($vds, 1.2)}]
    return [expr {$width * [zarin::char::id [table $context $design $device id] $drive $vds]}]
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

# junction and overlap capacitance of one diffusion side, by the share of
# the device's fingers that the side takes
proc zarin::size::diffusion {context design device side bias} {
    lassign [dict get $design devices $device] width gate_length fingers
    set table [table $context $design $device cj]
    set bias [expr {max($bias, 0.0)}]
    if {$side eq "drain"} {
        set share [expr {((($fingers + 1) / 2) / double($fingers))}]
    } else {
        set share [expr {((($fingers + 2) / 2) / double($fingers))}]
    }
    return [expr {$width * $share * [zarin::char::cdd $table $bias]}]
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
    variable steps
    set half [expr {0.5 / $fclk}]
    set c [list $context $design]
    set twice [expr {2.0 * $vdd}]

    # fixed parts of the islands and of INB
    set cb  [mim $context [dict get $design cb_side_um]]
    set cxn [expr {[gate {*}$c MIN $vdd $twice 0] + [diffusion {*}$c MRN source $vdd]}]
    set cgn [expr {[diffusion {*}$c MDN drain $vdd] + [gate {*}$c MTN $vdd $twice 0]}]
    set cxp [expr {[diffusion {*}$c MRP source $vdd] + [diffusion {*}$c MBS source $vdd]}]
    set cgp [expr {[diffusion {*}$c MUP drain $vdd] + [gate {*}$c MTP $vdd $twice 0]}]

    # INB while IN is low, where MIN (gate XN near VDD) fights MIP
    set inb_high [balance {*}$c $vdd $vdd $shifts]

    # From the zero state of the benches, IN is held low for their first
    # 0.5 us, in which MRN charges XN from VSS while XP and GP rest at VSS.
    lassign [integrate [list zarin::size::reset_n {*}$c $vdd [expr {$cb + $cxn}] $shifts] \
        0.0 $lead 0.0 $vdd] xn0
    set xp0 0.0
    set level_n $vdd
    set level_p $vdd
    set held_p $vdd
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set xn_start $xn0

        # rising edge, NMOS island with Cgg at the boosted bias
        for {set pass 0} {$pass < 4} {incr pass} {
            set cmn [gate {*}$c MN 0 $level_n $vdd]
            set level_n [share $vdd [expr {$vdd - $xn0}] $cb $cmn [expr {$cxn + $cgn}]]
        }
        set total_n [expr {$cb + $cxn + $cgn + $cmn}]

        # high phase, droop through MRN (gate at XN) and MDN (gate at VSS)
        lassign [integrate [list zarin::size::droop_n {*}$c $vdd $total_n $shifts] \
            $level_n $half 0 $level_n] held_n droop_n

        # rising edge, PMOS island kicked up, then MRP resets XP to VSS
        set total_p [expr {$cb + $cxp + $cgp + [gate {*}$c MP 0 $level_p $vdd]}]
        set gp_held [expr {$vdd - $held_p}]
        set xp_high [expr {$gp_held + $vdd * $cb / $total_p}]
        set bounds [expr {$xp_high >= 0 ? [list 0 $xp_high] : [list $xp_high 0]}]
        lassign [integrate [list zarin::size::reset_p {*}$c $vdd [expr {$cb + $cxp}] $shifts] \
            $xp_high $half {*}$bounds] xp0

        # falling edge, NMOS island kicked down, then MRN resets XN to VDD
        set xn_low [expr {$held_n - $vdd * $cb / $total_n}]
        lassign [integrate [list zarin::size::reset_n {*}$c $vdd [expr {$cb + $cxn}] $shifts] \
            $xn_low $half $xn_low $vdd] xn
        set xn0 $xn

        # falling edge, PMOS island with Cgg at the boosted bias
        for {set pass 0} {$pass < 4} {incr pass} {
            set cmp [gate {*}$c MP 0 $level_p $vdd]
            set level_p [share $vdd $xp0 $cb $cmp [expr {$cxp + $cgp}]]
        }
        set total_p [expr {$cb + $cxp + $cgp + $cmp}]

        # low phase, droop through MRP (source at XP), MBS and MUP (via MTP)
        set start [expr {$vdd - $level_p}]
        lassign [integrate [list zarin::size::droop_p {*}$c $vdd $inb_high $total_p $shifts] \
            $start $half $start $vdd] island droop_p
        set held_p [expr {$vdd - $island}]

    }

    # Each edge of IN is followed through its ramp until OUT crosses VDD/2.
    # The boost node of the island that the edge forms is stepped so that
    # the island settles at the level of the charge-sharing expression, and
    # the other boost node by its own capacitive divider. MTP opens as INB
    # falls, often before IN has finished its edge, so GP takes only a share
    # of the kick, and MUP must lift the rest while MP still fights MN. The
    # falling edge of IN mirrors it with MTN, GN and MDN.
    set cxn_all [expr {$cb + $cxn}]
    set cgn_all [expr {$cmn + $cgn}]
    set cxp_all [expr {$cb + $cxp}]
    set cgp_all [expr {$cmp + $cgp}]
    set step_n [expr {($level_n * ($cxn_all + $cgn_all) - $xn_start * $cxn_all) / ($vdd * $cxn_all)}]
    set step_p [expr {(($vdd - $level_p) * ($cxp_all + $cgp_all) - $xp0 * $cxp_all - $vdd * $cgp_all)
                      / (-$vdd * $cxp_all)}]
    # INB's load on each edge, with the drive range that each gate on it
    # sweeps and the Miller share of the transfer switch whose other side
    # swings the other way (GN while IN rises, GP while it falls)
    set xn_kick [expr {$xn_start + $vdd * $cb / $cxn_all}]
    set xn_low [expr {$held_n - $vdd * $cb / $total_n}]
    set xp_kick [expr {$xp0 - $vdd * $cb / $cxp_all}]
    set fixed [expr {[diffusion {*}$c MIN drain [expr {$vdd / 2}]] + [diffusion {*}$c MIP drain [expr {$vdd / 2}]]
                   + [gate {*}$c MDN 0 $vdd 0] + [gate {*}$c MUP 0 $vdd 0]}]
    set mtn [gate {*}$c MTN [expr {$xn_kick - $vdd}] $xn_kick 0]
    set cinb_fall [expr {$fixed + $mtn * (1 + 0.5 * $level_n / $vdd) + [gate {*}$c MTP 0 $vdd 0]}]
    set mtp [gate {*}$c MTP [expr {-$xp_kick}] [expr {$vdd - $xp_kick}] 0]
    set cinb_rise [expr {$fixed + $mtp * (1 + 0.5 * $level_p / $vdd)
                       + [gate {*}$c MTN [expr {$xn_low - $vdd}] $xn_low 0]}]

    set caps [dict create xn $cxn_all gn $cgn_all xp $cxp_all gp $cgp_all \
        inb.rise $cinb_fall inb.fall $cinb_rise \
        rise [list [expr {$step_n * $vdd}] [expr {$vdd * $cb / $cxp_all}]] \
        fall [list [expr {$vdd * $cb / $cxn_all}] [expr {$step_p * $vdd}]]]
    set nodes [dict create xn $xn_start gn 0.0 inb $inb_high xp $gp_held gp $gp_held out $vdd]
    lassign [ramp {*}$c $vdd $cload $caps $nodes rise $half $shifts] t_edge t_inb_fall t_out_fall charge nodes
    set fall [expr {$t_edge - $edge / 2}]
    set gp_start [expr {min($vdd, [dict get $nodes gp])}]
    set t_mup 0.0
    set charge_p $charge
    if {$gp_start < $vdd} {
        set cgate_p [expr {[gate {*}$c MP [expr {$vdd - $gp_start}] 0 $vdd] + $cgp}]
        set mup [current {*}$c MUP $vdd [expr {$vdd - $gp_start}] $shifts]
        set t_mup [expr {$mup > 0 ? $cgate_p * ($vdd - $gp_start) / $mup : $half}]
        set charge_p [expr {$charge + [crowbar [list zarin::size::fight {*}$c MP $vdd $shifts] \
            [expr {$vdd - $gp_start}] $t_mup $t_mup]}]
    }

    set nodes [dict create xn $held_n gn $held_n inb 0.0 xp $xp0 gp $vdd out 0.0]
    lassign [ramp {*}$c $vdd $cload $caps $nodes fall $half $shifts] t_edge t_inb_rise t_out_rise charge nodes
    set rise [expr {$t_edge - $edge / 2}]
    set gn_start [expr {max(0.0, [dict get $nodes gn])}]
    set t_mdn 0.0
    set charge_n $charge
    if {$gn_start > 0} {
        set cgate_n [expr {[gate {*}$c MN 0 $gn_start $vdd] + $cgn}]
        set mdn [current {*}$c MDN $vdd $gn_start $shifts]
        set t_mdn [expr {$mdn > 0 ? $cgate_n * $gn_start / $mdn : $half}]
        set charge_n [expr {$charge + [crowbar [list zarin::size::fight {*}$c MN $vdd $shifts] \
            $gn_start $t_mdn $t_mdn]}]
    }

    # energy over one cycle
    set kick_n [expr {$vdd * $cb / ($cb + $cxn)}]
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
    for {set count 0} {$count < 4000 && $time < $duration * (1 - 1e-9)} {incr count} {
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

# MRP pulls XP to VSS from either side, its source being the lower terminal
proc zarin::size::reset_p {context design vdd total shifts xp} {
    if {$xp >= 0} {
        set on [current $context $design MRP $vdd $xp $shifts]
        return [list [expr {-$on / $total}] [expr {$on * $xp}]]
    }
    set on [current $context $design MRP [expr {$vdd - $xp}] [expr {-$xp}] $shifts]
    list [expr {$on / $total}] [expr {-$on * $xp}]
}

proc zarin::size::droop_p {context design vdd inb total shifts island} {
    set leak_u [current $context $design MUP [expr {$vdd - $inb}] [expr {$vdd - $island}] $shifts]
    if {$island < 0} {
        set leak_r [current $context $design MRP [expr {-$island}] [expr {-$island}] $shifts]
        set leak_s [current $context $design MBS 0 [expr {-$island}] $shifts]
    } else {
        set leak_r 0.0
        set leak_s 0.0
    }
    list [expr {($leak_u + $leak_r + $leak_s) / $total}] \
        [expr {$leak_u * ($vdd - $island) + ($leak_r + $leak_s) * abs($island)}]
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
    for {set count 0} {$count < 4000} {incr count} {
        if {$sense eq "rise" ? $out <= $middle : $out >= $middle} {
            break
        }
        if {$time >= $half} {
            break
        }
        set share [expr {min(1.0, $time / $edge)}]
        set clock [expr {$sense eq "rise" ? $vdd * $share : $vdd * (1 - $share)}]

        # transfer switches, each from its higher terminal to its lower one
        set high [expr {max($xn, $gn)}]
        set mtn [current {*}$c MTN [expr {$high - $inb}] [expr {abs($xn - $gn)}] $shifts]
        set to_gn [expr {$xn > $gn ? $mtn : -$mtn}]
        set low [expr {min($xp, $gp)}]
        set mtp [current {*}$c MTP [expr {$inb - $low}] [expr {abs($xp - $gp)}] $shifts]
        set to_gp [expr {$xp > $gp ? $mtp : -$mtp}]

        # reset of XP by MRP, whose gate is IN
        if {$xp >= 0} {
            set mrp [expr {-[current {*}$c MRP $clock $xp $shifts]}]
        } else {
            set mrp [current {*}$c MRP [expr {$clock - $xp}] [expr {-$xp}] $shifts]
        }

        # output stage, and the charge of the device that the edge turns off
        set pull_down [current {*}$c MN $gn $out $shifts]
        set pull_up [current {*}$c MP [expr {$vdd - $gp}] [expr {$vdd - $out}] $shifts]
        set opposing [expr {$sense eq "rise" ? $pull_up : $pull_down}]

        set slopes [dict create \
            out [expr {($pull_up - $pull_down) / $cload}] \
            xn  [expr {-$to_gn / [dict get $caps xn]}] \
            gn  [expr {($to_gn - [current {*}$c MDN $inb $gn $shifts]) / [dict get $caps gn]}] \
            inb [expr {([current {*}$c MIP [expr {$vdd - $clock}] [expr {$vdd - $inb}] $shifts]
                       - [current {*}$c MIN $xn $inb $shifts]) / [dict get $caps inb.$sense]}] \
            xp  [expr {($mrp - $to_gp) / [dict get $caps xp]}] \
            gp  [expr {($to_gp + [current {*}$c MUP [expr {$vdd - $inb}] [expr {$vdd - $gp}] $shifts])
                       / [dict get $caps gp]}]]
        set fastest 0.0
        dict for {name slope} $slopes {
            set fastest [expr {max($fastest, abs($slope))}]
        }
        set step [expr {$time < $edge ? $edge / 20 : 4e-9}]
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
        dict for {name slope} $slopes {
            set $name [expr {[set $name] + $slope * $step}]
        }
        lassign [dict get $caps $sense] kick_n kick_p
        set xn [expr {$xn + $moved * $kick_n / $vdd}]
        set xp [expr {$xp + $moved * $kick_p / $vdd}]
        set inb [expr {min($vdd, max(0.0, $inb))}]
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
        [dict create xn $xn gn $gn inb $inb xp $xp gp $gp out $out]]
}

# ----------------------------------------------------------------------------
# Crowbar of the output stage
# ----------------------------------------------------------------------------
# After an edge the device that was on keeps conducting while its gate is
# brought back to its rail, MP by MUP and MN by MDN. Its drive is taken to
# fall linearly to zero over that time, at the starting rate of the pull.

proc zarin::size::fight {context design device vds shifts drive} {
    current $context $design $device $drive $vds $shifts
}

proc zarin::size::crowbar {against start turn_off until} {
    set until [expr {min($until, $turn_off)}]
    if {$until <= 0 || $start <= 0} {
        return 0.0
    }
    set steps 24
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$until * $k / double($steps)}]
        set weight [expr {($k == 0 || $k == $steps) ? 0.5 : 1.0}]
        if {$time < $turn_off} {
            set sum [expr {$sum + $weight * [{*}$against [expr {$start * (1 - $time / $turn_off)}]]}]
        }
    }
    return [expr {$sum * $until / $steps}]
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

# the conditions of every check, as lists of label, corner, supply and limit
proc zarin::size::conditions {limits vdd} {
    variable delay_margin
    set checks {}
    foreach name [dict get $limits delay.corners] {
        lappend checks [list delay $name [dict get $limits supply.$name] \
            [expr {(1 - $delay_margin) * [dict get $limits delay] * 1e-9}]]
    }
    set yield_at [dict get $limits yield.at]
    foreach name [dict get $limits yield.corners] {
        lappend checks [list yield $name [dict get $yield_at vdd] [dict get $yield_at delay_limit]]
    }
    # OUT held within the swing row's band at the row's own supply, and
    # within the yield row's band at any other requested supply
    set holds {}
    set row_supply [dict get $limits supply.ff_85]
    foreach supply [lsort -unique -real [list $vdd $row_supply]] {
        if {$supply == $row_supply} {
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
# neither width moves by more than 3 %. The mismatch margin is derived once, at the starting widths of
# the capacitor, and kept for that capacitor, since near the limits of the
# yield corner it moves faster than the widths converge.
proc zarin::size::widths {kit contexts side vdd cload fclk limits checks holds} {
    variable widest
    set mn [expr {max(1.0, 20.0 * $cload / 1e-11)}]
    set mp [expr {2 * $mn}]
    set yield_check [lsearch -inline -index 0 $checks yield]
    set spread [spread $kit $contexts [design $mn $mp $side] $yield_check $cload $fclk $limits]
    set margin [dict get $spread factor]
    set short {}
    set floor_n 0.42
    set floor_p 0.42
    set active $checks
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
        set mn [expr {max($floor_n, $mn * $scale_n ** 0.7)}]
        set mp [expr {max($floor_p, $mp * $scale_p ** 0.7)}]
        if {$mn > $widest || $mp > $widest} {
            set short [list [list width "MN or MP wider than $widest um" [expr {max($mn, $mp)}] $widest um max]]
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

    # delay row and yield row
    set delays {}
    foreach check $checks {
        lassign $check label name supply limit
        set figures [model [dict get $contexts $name] $design $supply $cload $fclk]
        if {$label eq "delay"} {
            dict set corners $name $figures
            lappend delays $name [dict get $figures delay]
            set delay_limit $limit
        } else {
            set value [expr {[dict get $figures delay] * [dict get $spread factor]}]
            set row [list yield "$name [format %.2f $supply] V, delay times [format %.2f [dict get $spread factor]] for mismatch" \
                $value $limit s max]
            lappend rows $row
            dict set corners yield $figures
            dict set corners yield_margin $spread
        }
    }
    lassign [worst $delays] name value
    set rows [linsert $rows 0 [list delay "worst of [llength [dict get $limits delay.corners]] corners ($name), 20 % margin" $value $delay_limit s max]]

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
        zarin::fail "unknown block '[lindex $args 0]' (zarin size sizes: driver)"
    }
    set options [dict create -kit sky130A -o "" -tables build/char \
        -limits [file join $root signoff driver.limits.toml]]
    set given {}
    set words [lrange $args 1 end]
    while {[llength $words]} {
        set words [lassign $words option]
        if {$option ni {-vdd -cload -fclk -kit -o -tables -limits}} {
            zarin::fail "unknown option '$option'"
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
    set vdd   [zarin::units::parse [dict get $options -vdd] V -vdd]
    set cload [zarin::units::parse [dict get $options -cload] F -cload]
    set fclk  [zarin::units::parse [dict get $options -fclk] Hz -fclk]
    if {$vdd < 0.3 || $vdd > 0.6} {
        zarin::fail "-vdd [dict get $options -vdd] lies outside 0.3 V to 0.6 V"
    }
    if {$cload <= 0} {
        zarin::fail "-cload [dict get $options -cload] must be above zero"
    }
    if {$fclk <= 0} {
        zarin::fail "-fclk [dict get $options -fclk] must be above zero"
    }
    set kit [zarin::kit::resolve [dict get $options -kit]]
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        zarin::kit::device $kit $device
    }
    set limits [limits [dict get $options -limits]]

    set result [search $kit [dict get $options -tables] $vdd $cload $fclk $limits]
    dict set result kit [dict get $kit name]
    puts -nonewline [report $result]
    if {[dict get $options -o] ne ""} {
        zarin::ngspice::write_file [dict get $options -o] [params $result]
        puts "params written to [dict get $options -o]"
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
        predicted [dict filter $values key fall rise energy vgn vgp]]
}
