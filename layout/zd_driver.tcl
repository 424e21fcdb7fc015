# ============================================================================
# zd_driver.tcl -- Magic layout of the bootstrapped driver
# ============================================================================

# ----------------------------------------------------------------------------
# Entry guard
# ----------------------------------------------------------------------------
# Magic reports an error in its script and still exits 0, so the script runs
# itself again under catch and exits 1 on any error.

if {![info exists zd_driver_inner]} {
    set zd_driver_inner 1
    if {[catch {source [info script]; main} problem]} {
        puts stderr "zd_driver.tcl: $problem"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# MIM-to-MIM spacing: capm edge of CN to capm edge of CP (rule capm.2a: 0.84).
set mim_gap 2.0

# Strip nets of each transistor (strips alternate even/odd from the left),
# which strips tie the device's guard ring (body, none where another device's
# strip ties the shared well), and, for reading, the gate net (gates are wired
# by the route_* procedures). MTP, MRP, MBX and MBS share the isolated p-well
# PW, which MBX and MBS tie.
set NETS [dict create \
    MN  {even VSS odd OUT body even gate GN} \
    MP  {even VDD odd OUT body even gate GP} \
    MRN {even VDD odd XN  body odd  gate GN} \
    MTN {even GN  odd XN  body odd  gate INB} \
    MDN {even GN  odd VSS body odd  gate INB} \
    MIN {even INB odd VSS body odd  gate XN} \
    MIP {even INB odd VDD body odd  gate IN} \
    MUP {even GP  odd VDD body odd  gate INB} \
    MTP {even GP  odd XP  body none gate INB} \
    MRP {even VSS odd XP  body none gate IN} \
    MBX {even PW  odd XP  body even gate VSS} \
    MBS {even PW  odd VSS body even gate XP} \
]

# Wire widths and spacings.
set WIRE [dict create \
    track 0.5  track_gap 0.4  rail 0.8  out 1.0  riser 0.26 \
    m3 0.4  m3_supply 0.8  m4_stub 0.6 \
    ring 0.6  tap_gap 0.4  well_gap 1.4  strap 0.41  pin 1.0  pin_stub 3.0 \
]

# Floorplan spacings (y of row A's ring bottoms is 0).
set PLAN [dict create \
    axis_gap 1.0  row_clear 1.2  rowB_gap 0.7  via3_rise 1.25  capm_rise 2.0 \
    ring_margin 1.2 \
]

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------
# ZARIN_SIZES names a Tcl file that sets TOP, GDS_OUT, LEF_OUT, WELLS_OUT and
# SIZES. W is the total width of a device and finger its width per finger,
# already on the grid. A capacitor's W and L are the sides of its capm.

proc read_sizes {} {
    global env NETS
    if {![info exists env(ZARIN_SIZES)]} {
        error "ZARIN_SIZES names no sizes file"
    }
    set path $env(ZARIN_SIZES)
    if {![file isfile $path]} {
        error "no sizes file $path"
    }
    uplevel #0 [list source $path]
    foreach var {TOP GDS_OUT LEF_OUT WELLS_OUT SIZES} {
        if {![info exists ::$var]} { error "$path sets no $var" }
    }
    foreach name [dict keys $NETS] {
        check_transistor $path $name
    }
    foreach name {CN CP} {
        check_capacitor $path $name
    }
    # CP is drawn as CN reflected, so the two must be the same size.
    foreach key {W L} {
        if {[dict get $::SIZES CN $key] != [dict get $::SIZES CP $key]} {
            error "$path: CN and CP differ in $key"
        }
    }
}

proc size_of {path name keys} {
    if {![dict exists $::SIZES $name]} { error "$path gives no size for $name" }
    set s [dict get $::SIZES $name]
    foreach key $keys {
        if {![dict exists $s $key]} { error "$path gives $name no $key" }
    }
    return $s
}

proc on_grid {v} { expr {abs($v / 0.005 - round($v / 0.005)) < 1e-6} }

proc check_transistor {path name} {
    set s [size_of $path $name {model W L nf finger}]
    dict with s {
        if {![string is integer -strict $nf] || $nf < 1} {
            error "$path: $name has $nf fingers"
        }
        if {![on_grid $finger] || ![on_grid $L]} {
            error "$path: $name is off the 5 nm grid (finger $finger, L $L)"
        }
        if {abs($finger * $nf - $W) > 0.001} {
            error "$path: $name has W $W, not $nf fingers of $finger"
        }
        if {$finger < 0.42} {
            error "$path: $name has a finger of $finger um, below 0.42 um"
        }
        # Below 0.26 um the kit's generator puts the gate contacts of a
        # multi-finger device top and bottom by turns, and the gate bar
        # reaches only the top row.
        if {$nf > 1 && $L < 0.26} {
            error "$path: $name has $nf fingers at L $L, below 0.26 um"
        }
    }
}

proc check_capacitor {path name} {
    set s [size_of $path $name {model W L}]
    dict with s {
        if {$model ne "cap_mim_m3_1"} { error "$path: $name is a $model" }
        if {![on_grid $W] || ![on_grid $L] || $W < 2.0 || $L < 2.0} {
            error "$path: $name of $W by $L um is refused"
        }
    }
}

# ----------------------------------------------------------------------------
# Drawing helpers (all coordinates in microns, snapped to the 5 nm grid)
# ----------------------------------------------------------------------------

proc um {v} {
    return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]; set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]; set yb [expr {max($y0, $y1)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

# A rectangle of width w centred on a horizontal or vertical line.
proc hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }

proc sq {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

# Vias with their metal enclosures (as in sky130::via*_draw).
proc mcon_at {x y} {
    sq mcon $x $y 0.085
    rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
proc via1_at {x y} {
    sq via1 $x $y 0.13
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc via2_at {x y} {
    sq via2 $x $y 0.14
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
proc via3_at {x y} {
    sq via3 $x $y 0.16
    sq m4 $x $y 0.165
    rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
}
# m1 up to m3 at one point.
proc stack13 {x y} { via1_at $x $y; via2_at $x $y }

# A closed tap ring on the centre line of box (x0 y0 x1 y1): diffusion,
# contacts and li on every side; m1 and mcon too when metal is 1.
proc tap_ring {diff cont x0 y0 x1 y1 width metal} {
    set h [expr {$width / 2.0}]
    foreach layer [list $diff li] {
        hwire $layer [expr {$x0-$h}] [expr {$x1+$h}] $y0 $width
        hwire $layer [expr {$x0-$h}] [expr {$x1+$h}] $y1 $width
        vwire $layer $x0 [expr {$y0-$h}] [expr {$y1+$h}] $width
        vwire $layer $x1 [expr {$y0-$h}] [expr {$y1+$h}] $width
    }
    # Contact strips stop short of the corners so that no two cross.
    set e 0.4
    set cuts [list $cont]
    if {$metal} { lappend cuts mcon }
    foreach layer $cuts {
        hwire $layer [expr {$x0+$e}] [expr {$x1-$e}] $y0 0.17
        hwire $layer [expr {$x0+$e}] [expr {$x1-$e}] $y1 0.17
        vwire $layer $x0 [expr {$y0+$e}] [expr {$y1-$e}] 0.17
        vwire $layer $x1 [expr {$y0+$e}] [expr {$y1-$e}] 0.17
    }
    if {$metal} {
        hwire m1 [expr {$x0-$h}] [expr {$x1+$h}] $y0 $width
        hwire m1 [expr {$x0-$h}] [expr {$x1+$h}] $y1 $width
        vwire m1 $x0 [expr {$y0-$h}] [expr {$y1+$h}] $width
        vwire m1 $x1 [expr {$y0-$h}] [expr {$y1+$h}] $width
    }
}

# ----------------------------------------------------------------------------
# Devices: one generated subcell each, and its geometry
# ----------------------------------------------------------------------------
# GEO(name,key): ring (tap centre-line box), diff (diffusion box), strips
# (x of the source/drain strips), gate_y (poly contact row), tap (half width
# of the ring's tap), all relative to the subcell's origin.

# Subcell of a device; CP is an instance of CN's cell, reflected.
proc cell_of {name} {
    global TOP
    if {$name eq "CP"} { set name CN }
    return ${TOP}_$name
}

proc i2um {values} { return [lmap v $values {magic::i2u $v}] }

proc generate {name} {
    global SIZES GEO TOP
    set s [dict get $SIZES $name]
    set model [dict get $s model]
    set cell [cell_of $name]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    if {$model eq "cap_mim_m3_1"} {
        set params [dict create w [dict get $s W] l [dict get $s L]]
    } else {
        set nf [dict get $s nf]
        set params [dict create w [dict get $s finger] \
            l [dict get $s L] nf $nf topc 1 botc 0 guard 1]
    }
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    sky130::sky130_fd_pr__${model}_draw $params
    if {$model eq "cap_mim_m3_1"} {
        # The top plate (m4) lies over the capm; the bottom plate's contact
        # strip (m4 on m3) lies beyond the capm's right edge.
        set GEO($name,capm) [layer_box mimcap]
        set GEO($name,m3)   [layer_box m3]
        lassign $GEO($name,m3) x0 y0 x1 y1
        set xc [lindex $GEO($name,capm) 2]
        set GEO($name,top)  [layer_box m4 [list $x0 $y0 $xc $y1]]
        set GEO($name,bot)  [layer_box m4 [list $xc $y0 $x1 $y1]]
        property FIXED_BBOX {}
        return
    }
    set pfet [string match pfet* $model]
    set GEO($name,ring) [i2um [property FIXED_BBOX]]
    # No abutment box in the subcells: the top cell's extent is the cell.
    property FIXED_BBOX {}
    set GEO($name,diff) [layer_box [expr {$pfet ? "pdiff,pdiffc,pfetlvt" : "ndiff,ndiffc,nfetlvt"}]]
    lassign $GEO($name,diff) dx0 dy0 dx1 dy1
    # End strips sit 0.145 in from the diffusion's ends (contact plus surround).
    set pitch [expr {($dx1 - $dx0 - 0.29) / $nf}]
    set GEO($name,strips) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend GEO($name,strips) [expr {$dx0 + 0.145 + $i * $pitch}]
    }
    set GEO($name,pitch) $pitch
    lassign [layer_box pc] -> cy0 -> cy1
    set GEO($name,gate_y) [expr {($cy0 + $cy1) / 2.0}]
    set GEO($name,tap) [expr {[lindex $GEO($name,ring) 2] + 0.085}]
}

# Bounding box (um) of the given layers in the edit cell, within the clip
# box {x0 y0 x1 y1} (um) if one is given, else within the whole cell.
proc layer_box {layers {clip {}}} {
    if {$clip eq ""} {
        select top cell
        box values {*}[select bbox]
    } else {
        box values {*}[lmap v $clip {um $v}]
    }
    select clear
    select area $layers
    set b [i2um [select bbox]]
    select clear
    return $b
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# POS(name) = {x y}: the subcell origin in the top cell.

proc place {name x y {flip 0}} {
    global POS
    box values 0 0 0 0
    getcell [cell_of $name] child 0 0 parent [um $x] [um $y]
    if {$flip} { sideways }
    identify $name
    select clear
    set POS($name) [list $x $y]
}

# Origin y that puts a device's ring bottom on y.
proc ring_bottom_at {name y} {
    global GEO
    return [expr {$y - [lindex $GEO($name,ring) 1]}]
}

# Place names leftwards (dir -1) or rightwards (dir 1) from the tap edge x,
# ring bottoms on y; returns the far tap edge.
proc pack {names x dir y gap} {
    global GEO
    foreach name $names {
        set t $GEO($name,tap)
        set cx [expr {$x + $dir * $t}]
        place $name $cx [ring_bottom_at $name $y]
        set x [expr {$cx + $dir * ($t + $gap)}]
    }
    return [expr {$x - $dir * $gap}]
}

# Absolute positions of a placed transistor's features.
proc strip_x {name i} { global GEO POS; expr {[lindex $POS($name) 0] + [lindex $GEO($name,strips) $i]} }
proc nstrips {name}   { global GEO; llength $GEO($name,strips) }
proc gate_y {name}    { global GEO POS; expr {[lindex $POS($name) 1] + $GEO($name,gate_y)} }
proc gate_x {name}    { global POS; lindex $POS($name) 0 }
proc diff_bottom {name} { global GEO POS; expr {[lindex $POS($name) 1] + [lindex $GEO($name,diff) 1]} }
proc ring_abs {name} {
    global GEO POS
    lassign $POS($name) x y
    lassign $GEO($name,ring) x0 y0 x1 y1
    return [list [expr {$x+$x0}] [expr {$y+$y0}] [expr {$x+$x1}] [expr {$y+$y1}]]
}
proc tap_edge {name side} {
    global GEO POS
    set x [lindex $POS($name) 0]
    expr {$side eq "left" ? $x - $GEO($name,tap) : $x + $GEO($name,tap)}
}
proc strip_net {name i} {
    global NETS
    dict get [dict get $NETS $name] [expr {$i % 2 ? "odd" : "even"}]
}

# ----------------------------------------------------------------------------
# Device wiring: strips down to tracks, body ties, gate bars and risers
# ----------------------------------------------------------------------------
# Each source/drain strip (m1) is extended down from its diffusion to the
# y given for its net in dest (a dict net -> y), where a via1 lands on the
# m2 track; a net given as "m1:y" ends on m1 at y with no via.

proc wire_strips {name dest {extra {}}} {
    global NETS GEO
    set body [dict get [dict get $NETS $name] body]
    set ybot [diff_bottom $name]
    set ring_y [lindex [ring_abs $name] 1]
    for {set i 0} {$i < [nstrips $name]} {incr i} {
        set x [strip_x $name $i]
        set net [strip_net $name $i]
        set to [dict get $dest $net]
        if {[string match m1:* $to]} {
            vwire m1 $x [string range $to 3 end] [expr {$ybot + 0.1}] 0.23
        } else {
            vwire m1 $x [expr {$to - 0.13}] [expr {$ybot + 0.1}] 0.23
            via1_at $x $to
        }
        if {[dict exists $extra $net]} { via1_at $x [dict get $extra $net] }
        if {($i % 2 ? "odd" : "even") eq $body} { mcon_at $x $ring_y }
    }
}

# m1 bar over all poly contacts, stretched to reach x_from if given;
# returns {x0 x1 y}.
proc gate_bar {name {x_from {}}} {
    global GEO
    set y [gate_y $name]
    set half [expr {$GEO($name,pitch) / 2.0}]
    set x0 [expr {[strip_x $name 0] + $half - 0.155}]
    set x1 [expr {[strip_x $name end] - $half + 0.155}]
    if {$x_from ne ""} { set x0 [expr {min($x0, $x_from)}]; set x1 [expr {max($x1, $x_from)}] }
    hwire m1 $x0 $x1 $y 0.23
    return [list $x0 $x1 $y]
}

# Gate bar plus an m1 riser from the bar up to y, ending in a via1.
proc gate_riser {name y} {
    global WIRE
    gate_bar $name
    set x [gate_x $name]
    vwire m1 $x [gate_y $name] [expr {$y + 0.13}] [dict get $WIRE riser]
    via1_at $x $y
    return $x
}

# ----------------------------------------------------------------------------
# Tracks: each m2 segment spans the points put on it
# ----------------------------------------------------------------------------

proc on_track {track net x} { global TRK; lappend TRK($track,$net) $x }

proc draw_tracks {} {
    global TRK TRACK_Y WIRE
    foreach key [lsort [array names TRK]] {
        lassign [split $key ,] track net
        set xs [lsort -real $TRK($key)]
        set w [expr {[info exists TRACK_Y($track,w)] ? $TRACK_Y($track,w) : [dict get $WIRE track]}]
        hwire m2 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $TRACK_Y($track) $w
        set SPAN($track,$net) [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    }
    # Segments of different nets on one track must not touch.
    foreach a [array names SPAN] {
        foreach b [array names SPAN] {
            lassign [split $a ,] ta na; lassign [split $b ,] tb nb
            if {$ta ne $tb || $na eq $nb} continue
            lassign $SPAN($a) a0 a1; lassign $SPAN($b) b0 b1
            if {$a0 < $b1 + 0.3 && $b0 < $a1 + 0.3} {
                error "track $ta: $na and $nb overlap"
            }
        }
    }
}

# ============================================================================
# Build
# ============================================================================

proc build_devices {} {
    global SIZES TOP
    foreach name [lsort [dict keys $SIZES]] {
        if {$name ne "CP"} { generate $name }
    }
    # CP is CN's cell reflected: the same geometry before the reflection.
    foreach key {capm m3 top bot} {
        set ::GEO(CP,$key) $::GEO(CN,$key)
    }
    cellname create $TOP
    load $TOP
}

# ----------------------------------------------------------------------------
# Row A (control devices), row B (output stage) and the MIM pair
# ----------------------------------------------------------------------------

proc place_devices {} {
    global PLAN WIRE GEO POS mim_gap XY TRACK_Y
    set g [dict get $WIRE tap_gap]
    set half [dict get $PLAN axis_gap]   ;# tap edge to the axis
    # Row A, left of the axis: substrate nFETs, then the XN n-well pair.
    set x [pack {MIN MDN} [expr {-$half}] -1 0 $g]
    set XY(xn_well_right) [expr {$x - [dict get $WIRE well_gap] + 0.18}]
    pack {MTN MRN} [expr {$x - [dict get $WIRE well_gap]}] -1 0 $g
    # Row A, right of the axis: VDD pFETs, then the deep n-well pair.
    set x [pack {MIP MUP} [expr {$half + 0.18}] 1 0 $g]
    set XY(dnw_left) [expr {$x + 0.5}]
    set x [pack {MTP MRP MBX MBS} [expr {$XY(dnw_left) + 1.03 + 0.4}] 1 0 $g]
    set XY(dnw_right) [expr {$x + 0.4 + 1.03}]
    set XY(channel) [list [tap_edge MIN right] [tap_edge MIP left]]
    row_tracks

    # Row B: output devices either side of the axis, under the VSS rail.
    set yg [expr {$TRACK_Y(VSS) - [dict get $WIRE rail]/2.0 - [dict get $PLAN rowB_gap]}]
    place MN [expr {-$half - $GEO(MN,tap)}] [expr {$yg - $GEO(MN,gate_y)}]
    place MP [expr {$half + 0.18 + $GEO(MP,tap)}] [expr {$yg - $GEO(MP,gate_y)}]
    set o [dict get $WIRE out]
    set rb [expr {min([lindex [ring_abs MN] 1], [lindex [ring_abs MP] 1])}]
    set TRACK_Y(T1B) [expr {$rb - 0.5 - $o/2.0}]
    set TRACK_Y(T2B) [expr {$TRACK_Y(T1B) - $o - 0.4}]
    set TRACK_Y(T1B,w) $o; set TRACK_Y(T2B,w) $o
    set XY(ring_bottom) [expr {$TRACK_Y(T2B) - $o/2.0 - 0.8}]

    # MIM pair over the tracks: CP is CN reflected about x = 0.
    set XY(via3_y) [expr {$TRACK_Y(c1a) + [dict get $PLAN via3_rise]}]
    lassign $GEO(CN,capm) cx0 cy0 cx1 cy1
    set ycap [expr {$XY(via3_y) + [dict get $PLAN capm_rise] - $cy0}]
    set xcn [expr {-($mim_gap / 2.0) - $cx1}]
    place CN $xcn $ycap
    place CP [expr {-$xcn}] $ycap 1
}

# Track centre lines of row A: T1, T2 and the rails below it, c1b and c1a
# above its tallest device.
proc row_tracks {} {
    global TRACK_Y WIRE PLAN
    set t [dict get $WIRE track]; set tg [dict get $WIRE track_gap]
    set TRACK_Y(T1) [expr {-0.5 - $t/2.0}]
    set TRACK_Y(T2) [expr {$TRACK_Y(T1) - $t - $tg}]
    set rail [dict get $WIRE rail]
    set TRACK_Y(VDD) [expr {$TRACK_Y(T2) - $t/2.0 - 0.4 - $rail/2.0}]
    set TRACK_Y(VSS) [expr {$TRACK_Y(VDD) - $rail - 0.4}]
    set TRACK_Y(VDD,w) $rail; set TRACK_Y(VSS,w) $rail
    set top [tcl::mathfunc::max {*}[lmap name {MRN MTN MDN MIN MIP MUP MTP MRP MBX MBS} {
        expr {[lindex [ring_abs $name] 3] + 0.085}
    }]]
    set TRACK_Y(c1b) [expr {$top + [dict get $PLAN row_clear] + $t/2.0}]
    set TRACK_Y(c1a) [expr {$TRACK_Y(c1b) + $t + $tg}]
}

# ----------------------------------------------------------------------------
# Wells: XN n-well, VDD n-well with the deep n-well (p-well = PW)
# ----------------------------------------------------------------------------

proc draw_wells {} {
    global XY GEO POS TRACK_Y WIRE
    # XN n-well over MRN and MTN (their own wells are inside it).
    set r0 [ring_abs MRN]; set r1 [ring_abs MTN]
    set m [expr {0.085 + 0.18}]
    set XY(xn_well) [list [expr {[lindex $r0 0] - $m}] [expr {min([lindex $r0 1],[lindex $r1 1]) - $m}] \
                          [expr {[lindex $r1 2] + $m}] [expr {max([lindex $r0 3],[lindex $r1 3]) + $m}]]
    rect nwell {*}$XY(xn_well)

    # PW hugs each of its four devices: one box per device, 0.4 um clear of
    # its tap ring, so the p-well steps down over the short ones.
    set XY(pw_boxes) {}
    foreach name {MTP MRP MBX MBS} {
        lassign [ring_abs $name] x0 y0 x1 y1
        set e [expr {0.085 + 0.4}]
        lappend XY(pw_boxes) [list [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]]
    }
    set left  [lindex $XY(pw_boxes) 0 0]
    set right [lindex $XY(pw_boxes) end 2]
    set top   [tcl::mathfunc::max {*}[lmap box $XY(pw_boxes) {lindex $box 3}]]

    # Deep n-well 1.03 um beyond PW at the sides, and down to the VDD rail
    # and up past track c1a, so that its tap ring lies where no m1 riser
    # crosses and can carry a closed m1 strap.
    set i 0.315
    set s [dict get $WIRE strap]
    set ring_top [expr {$TRACK_Y(c1a) + [dict get $WIRE track]/2.0 + 0.3 + $s/2.0}]
    set d3 [expr {max($top + 1.03, $ring_top + $i)}]
    set XY(dnw) [list [expr {$left - 1.03}] [expr {$TRACK_Y(VDD) - $i}] [expr {$right + 1.03}] $d3]
    lassign $XY(dnw) d0 d1 d2 d3

    # One VDD n-well: MIP, MUP, MP and the deep n-well's ring.
    set nleft [expr {[tap_edge MIP left] - 0.18}]
    set nbottom [expr {[lindex [ring_abs MP] 1] - 0.085 - 0.18}]
    set nright [expr {max($d2 + 0.4, [tap_edge MP right] + 0.18)}]
    rect nwell $nleft $nbottom $nright [expr {$d3 + 0.4}]
    foreach box $XY(pw_boxes) {
        box values {*}[lmap v $box {um $v}]
        erase nwell
    }
    rect dnwell $d0 $d1 $d2 $d3

    # n-tap ring of the deep n-well, strapped in m1 on every side
    set XY(dnw_ring) [list [expr {$d0+$i}] [expr {$d1+$i}] [expr {$d2-$i}] [expr {$d3-$i}]]
    tap_ring nsd nsc {*}$XY(dnw_ring) $s 1
}

# p+ collector ring on VSS around the XN n-well. Its bottom side lies under
# the VSS rail and its top side above track c1a, outside every m1 riser of
# MRN and MTN.
proc draw_collector {} {
    global XY TRACK_Y WIRE
    set s [dict get $WIRE strap]
    set c [expr {0.3 + $s/2.0}]
    lassign $XY(xn_well) x0 y0 x1 y1
    set top [expr {$TRACK_Y(c1a) + [dict get $WIRE track]/2.0 + 0.3 + $s/2.0}]
    set XY(collector) [list [expr {$x0-$c}] $TRACK_Y(VSS) [expr {$x1+$c}] $top]
    tap_ring psd psc {*}$XY(collector) $s 1
}

# ----------------------------------------------------------------------------
# Row A and row B wiring
# ----------------------------------------------------------------------------

proc wire_rows {} {
    global TRACK_Y XY
    # Row A: where each strip net lands.
    set T1 $TRACK_Y(T1); set T2 $TRACK_Y(T2)
    set VDD $TRACK_Y(VDD); set VSS $TRACK_Y(VSS)
    foreach {name dest extra} [list \
        MRN [list VDD $T2 XN $T1] {} \
        MTN [list GN $T2 XN $T1] {} \
        MDN [list GN $T2 VSS $VSS] {} \
        MIN [list INB $T2 VSS $VSS] {} \
        MIP [list INB $T2 VDD $VDD] {} \
        MUP [list GP $T2 VDD $VDD] {} \
        MTP [list GP $T2 XP $T1] {} \
        MRP [list VSS $T2 XP $T1] {} \
        MBX [list PW [pw_end MBX] XP $T1] {} \
        MBS [list PW [pw_end MBS] VSS $T2] {} \
    ] {
        wire_strips $name $dest $extra
        for {set i 0} {$i < [nstrips $name]} {incr i} {
            set net [strip_net $name $i]
            set y [dict get $dest $net]
            foreach track {T1 T2 VDD VSS} {
                if {$TRACK_Y($track) == $y} { on_track $track $net [strip_x $name $i] }
            }
            if {[dict exists $extra $net]} { on_track T1 $net [strip_x $name $i] }
        }
    }
    # Row B: OUT on T1B, MN's VSS and MP's VDD on T2B, each its own rail
    # out to the cell edge.
    wire_strips MN [list OUT $TRACK_Y(T1B) VSS $TRACK_Y(T2B)]
    wire_strips MP [list OUT $TRACK_Y(T1B) VDD $TRACK_Y(T2B)]
    foreach name {MN MP} {
        for {set i 0} {$i < [nstrips $name]} {incr i} {
            on_track [expr {$i % 2 ? "T1B" : "T2B"}] [strip_net $name $i] [strip_x $name $i]
        }
    }
}

# ----------------------------------------------------------------------------
# Nets between rows: GN, GP, INB, IN, VDD, VSS
# ----------------------------------------------------------------------------

proc route_GN {} {
    global TRACK_Y XY WIRE
    # V_GN: m3 from c1b (MRN's gate) via T2 (MTN, MDN drains) to MN's gate.
    set x [expr {($XY(xn_well_right) + [tap_edge MDN left]) / 2.0}]
    set yb [lindex [gate_bar MN $x] 2]
    vwire m3 $x $yb $TRACK_Y(c1b) [dict get $WIRE m3]
    stack13 $x $yb
    via2_at $x $TRACK_Y(T2); on_track T2 GN $x
    via2_at $x $TRACK_Y(c1b); on_track c1b GN $x
    on_track c1b GN [gate_riser MRN $TRACK_Y(c1b)]
}

proc route_GP {} {
    global TRACK_Y XY WIRE
    # V_GP: m3 from T2 (MTP, MUP drains) down to MP's gate bar.
    set x [expr {$XY(dnw_left) - 0.2}]
    set XY(gp_x) $x
    set yb [lindex [gate_bar MP $x] 2]
    vwire m3 $x $yb $TRACK_Y(T2) [dict get $WIRE m3]
    stack13 $x $yb
    via2_at $x $TRACK_Y(T2); on_track T2 GP $x
}

proc route_INB {} {
    global TRACK_Y WIRE XY
    # Gates of MTN, MDN, MUP, MTP on c1a; V_INB down to T2 (MIN, MIP drains).
    foreach name {MTN MDN MUP MTP} { on_track c1a INB [gate_riser $name $TRACK_Y(c1a)] }
    set x [expr {[lindex $XY(channel) 0] + 0.4}]
    vwire m3 $x $TRACK_Y(T2) $TRACK_Y(c1a) [dict get $WIRE m3]
    via2_at $x $TRACK_Y(c1a); on_track c1a INB $x
    via2_at $x $TRACK_Y(T2);  on_track T2 INB $x
}

proc route_IN {} {
    global TRACK_Y GEO POS WIRE XY
    # IN spine: m4 between the bottom-plate contacts of CN and CP, down to c1b.
    set xa [expr {[lindex $POS(CN) 0] + [lindex $GEO(CN,bot) 0]}]
    set xb [expr {[lindex $POS(CN) 0] + [lindex $GEO(CN,bot) 2]}]
    set ytop [expr {[lindex $POS(CN) 1] + [lindex $GEO(CN,bot) 3]}]
    set xs [expr {max(abs($xa), abs($xb))}]
    set y $TRACK_Y(c1b)
    rect m4 [expr {-$xs}] [expr {$y - 0.165}] $xs $ytop
    set XY(in_top) $ytop
    # m4 to m3 on the spine, m3 to m2 (c1b) at the channel's right side.
    set x2 [expr {[lindex $XY(channel) 1] - 0.28}]
    set x3 [expr {$x2 - 0.6}]
    via3_at $x3 $y
    hwire m3 $x3 $x2 $y 0.32
    via2_at $x2 $y; on_track c1b IN $x2
    foreach name {MIP MRP} { on_track c1b IN [gate_riser $name $y] }
}

proc route_VDD {} {
    global TRACK_Y XY WIRE
    # MRN's VDD (T2) down to the VDD rail on m3
    set x [strip_x MRN 0]
    vwire m3 $x $TRACK_Y(VDD) $TRACK_Y(T2) [dict get $WIRE m3]
    via2_at $x $TRACK_Y(T2); via2_at $x $TRACK_Y(VDD); on_track VDD VDD $x

    # The deep n-well's strap runs under the VDD rail, with a via1 each 2 um.
    lassign $XY(dnw_ring) x0 -> x1
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 2.0}]} {
        via1_at $x $TRACK_Y(VDD); on_track VDD VDD $x
    }
    # MP's VDD (T2B) up to the VDD rail. The riser steps right past the m3
    # of GP and of MBX's gate, which cross the same rails.
    set x [expr {[strip_x MP end] + 1.4}]
    foreach other [lsort -real [list $XY(gp_x) [gate_x MBX]]] {
        if {abs($x - $other) < 1.0} { set x [expr {$other + 1.0}] }
    }
    on_track T2B VDD $x; on_track VDD VDD $x
    vwire m3 $x $TRACK_Y(T2B) $TRACK_Y(VDD) [dict get $WIRE m3_supply]
    via2_at $x $TRACK_Y(T2B); via2_at $x $TRACK_Y(VDD)
}

proc route_VSS {} {
    global TRACK_Y XY
    # The VSS rail crosses the guard ring's sides and ties them.
    foreach x [list [lindex $XY(ring) 0] [lindex $XY(ring) 2]] {
        on_track VSS VSS $x
        foreach dy {-0.2 0.2} { via1_at $x [expr {$TRACK_Y(VSS) + $dy}] }
    }
    # Collector ring under the VSS rail, a via1 each 2 um.
    lassign $XY(collector) x0 -> x1
    for {set x [expr {$x0 + 0.6}]} {$x < $x1 - 0.5} {set x [expr {$x + 2.0}]} {
        via1_at $x $TRACK_Y(VSS); on_track VSS VSS $x
    }
    # Rails out to the cell edge: each track ends 0.3 um past its last point,
    # which is the outer edge of the guard ring's m1.
    lassign $XY(ring) x0 -> x1
    foreach x [list $x0 $x1] { on_track VDD VDD $x }
    on_track T2B VSS $x0
    on_track T2B VDD $x1

    # MN's rail joins the ring's m1 only at the cell edge, so that the two
    # pieces of the VSS pin are one net in metal.
    foreach dy {-0.2 0.2} { via1_at $x0 [expr {$TRACK_Y(T2B) + $dy}] }
}

# ----------------------------------------------------------------------------
# XN and XP: MIM top plates (m4) down to the boost-node devices
# ----------------------------------------------------------------------------
# XN = CN top plate: stub 1 to T1 (MRN drain/body, MTN source/body),
# stub 2 to MIN's gate.  XP = CP top plate: one stub to T1 (MTP, MRP).

proc plate_stub {cap x} {
    global XY WIRE
    lassign [plate_abs $cap top] px0 py0 px1 py1
    set w [dict get $WIRE m4_stub]
    set y $XY(via3_y)
    # A stub beyond the plate's side jogs along the via3 row to reach it,
    # and one that would land within a spacing of another joins that one.
    set xp [expr {min(max($x, $px0 + $w/2.0), $px1 - $w/2.0)}]
    if {[info exists XY(landing,$cap)]} {
        foreach other $XY(landing,$cap) {
            if {abs($xp - $other) < $w + 0.4} { set xp $other }
        }
    }
    lappend XY(landing,$cap) $xp
    if {$xp != $x} { hwire m4 $x $xp $y $w }
    vwire m4 $xp [expr {$y - 0.165}] [expr {$py0 + 0.5}] $w
    via3_at $x $y
    return $y
}

# Box (absolute) of a MIM feature; CP is placed reflected about its origin.
proc plate_abs {cap key} {
    global GEO POS
    lassign $POS($cap) x y
    lassign $GEO($cap,$key) x0 y0 x1 y1
    if {$cap eq "CP"} {
        return [list [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# m4 stub from a top plate, between two devices, down to track T1
proc plate_to_track {cap left right net} {
    global TRACK_Y WIRE
    set x [expr {([tap_edge $left right] + [tap_edge $right left]) / 2.0}]
    set y [plate_stub $cap $x]
    vwire m3 $x $TRACK_Y(T1) $y [dict get $WIRE m3]
    via2_at $x $TRACK_Y(T1); on_track T1 $net $x
    return $x
}

proc route_XN {} {
    global WIRE
    plate_to_track CN MRN MTN XN

    # Stub 2: over MIN, down to its gate.
    set x [gate_x MIN]
    set y [plate_stub CN $x]
    set yl [expr {[gate_y MIN] + 0.8}]
    vwire m3 $x $yl $y [dict get $WIRE m3]
    gate_bar MIN
    vwire m1 $x [gate_y MIN] [expr {$yl + 0.13}] [dict get $WIRE riser]
    stack13 $x $yl
}

proc route_XP {} {
    plate_to_track CP MTP MRP XP
}

# ----------------------------------------------------------------------------
# PW: the p-well switch
# ----------------------------------------------------------------------------
# The PW strips of MBX and MBS end on m1 at their own ring, which ties the
# whole p-well. MBX's gate goes down on m3 to the VSS rail, MBS's gate down
# on m3 to XP on T1.

proc pw_end {name} {
    return "m1:[expr {[lindex [ring_abs $name] 1] - 0.145}]"
}

proc gate_to_track {name track net} {
    global TRACK_Y WIRE
    gate_bar $name
    set x [gate_x $name]
    stack13 $x [gate_y $name]
    vwire m3 $x $TRACK_Y($track) [gate_y $name] [dict get $WIRE m3]
    via2_at $x $TRACK_Y($track); on_track $track $net $x
}

proc route_PW {} {
    global TRACK_Y
    gate_to_track MBX VSS VSS
    via2_at [gate_x MBX] $TRACK_Y(T2); on_track T2 VSS [gate_x MBX]
    gate_to_track MBS T1 XP
    # The rings of the four devices (li) are joined across their gaps, so
    # that MTP and MRP reach PW through li and not only through the well.
    foreach {left right} {MTP MRP MRP MBX MBX MBS} {
        set top [expr {min([lindex [ring_abs $left] 3], [lindex [ring_abs $right] 3])}]
        rect li [expr {[tap_edge $left right] - 0.1}] [lindex [ring_abs $left] 1] \
                [expr {[tap_edge $right left] + 0.1}] $top
        rect m1 [expr {[tap_edge $left right] - 0.1}] [lindex [ring_abs $left] 1] \
                [expr {[tap_edge $right left] + 0.1}] $top
    }
    foreach name {MTP MRP MBX MBS} { pw_strap $name }
}

# m1 with mcon along the sides and top of a PW device's ring. Strip risers
# cross the bottom side and a gate riser may cross the top, so those stay li.
proc pw_strap {name} {
    global NETS
    lassign [ring_abs $name] x0 y0 x1 y1
    set e 0.4
    foreach x [list $x0 $x1] {
        vwire m1 $x $y0 $y1 0.23
        vwire mcon $x [expr {$y0+$e}] [expr {$y1-$e}] 0.17
    }
    set pieces [list [list $x0 $x1]]
    if {[dict get [dict get $NETS $name] gate] in {INB IN}} {
        set g [gate_x $name]
        set pieces [list [list $x0 [expr {$g - 0.6}]] [list [expr {$g + 0.6}] $x1]]
    }
    foreach piece $pieces {
        lassign $piece a b
        if {$b - $a < 1.0} continue
        hwire m1 [expr {$a - 0.115}] [expr {$b + 0.115}] $y1 0.23
        set ma [expr {$a == $x0 ? $a + $e : $a + 0.2}]
        set mb [expr {$b == $x1 ? $b - $e : $b - 0.2}]
        if {$mb - $ma >= 0.17} { hwire mcon $ma $mb $y1 0.17 }
    }
}

# ----------------------------------------------------------------------------
# Guard ring (VSS) around everything, and the ports
# ----------------------------------------------------------------------------

# The ring is drawn about the axis, a margin clear of all that is drawn so far.
proc guard_ring_box {} {
    global XY PLAN
    select top cell
    lassign [i2um [select bbox]] x0 y0 x1 y1
    select clear
    set m [dict get $PLAN ring_margin]
    set xr [expr {max(-$x0, $x1) + $m}]
    set XY(ring) [list [expr {-$xr}] $XY(ring_bottom) $xr [expr {$y1 + $m}]]
}

proc draw_guard_ring {} {
    global XY WIRE
    lassign $XY(ring) x0 y0 x1 y1
    tap_ring psd psc $x0 $y0 $x1 $y1 [dict get $WIRE ring] 1
}

proc port_label {name index layer box use class} {
    box values {*}[lmap v $box {um $v}]
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# Pins at the cell edge, one layer each: IN on m4 up the axis between the
# plates to the top edge, OUT on m3 from its bar down the axis to the bottom
# edge, VDD and VSS on their m2 rails. The LEF is written with -pinonly, so
# only these label boxes are pins and the rest of each net is obstruction.
proc draw_ports {} {
    global TRACK_Y XY WIRE GEO
    lassign $XY(ring) x0 y0 x1 y1
    set h [expr {[dict get $WIRE ring] / 2.0}]
    set edge [list [expr {$x0-$h}] [expr {$y0-$h}] [expr {$x1+$h}] [expr {$y1+$h}]]
    set p [expr {[dict get $WIRE pin] / 2.0}]

    set in [list [expr {-$p}] $XY(in_top) $p [lindex $edge 3]]
    rect m4 {*}$in

    set o [dict get $WIRE out]
    set out [list [expr {-$p}] [lindex $edge 1] $p [expr {$TRACK_Y(T1B) + $o/2.0}]]
    rect m3 {*}$out
    rect via2 -0.42 [expr {$TRACK_Y(T1B) - 0.42}] 0.42 [expr {$TRACK_Y(T1B) + 0.42}]

    port_label IN  1 m4 $in  signal input
    port_label OUT 2 m3 $out signal output

    # The supply rails cross the whole cell; each end is a pin.
    set r [expr {[dict get $WIRE rail] / 2.0}]
    set stub [dict get $WIRE pin_stub]
    foreach {net index use} {VDD 3 power VSS 4 ground} {
        set y0 [expr {$TRACK_Y($net) - $r}]; set y1 [expr {$TRACK_Y($net) + $r}]
        set left [lindex $edge 0]; set right [lindex $edge 2]
        port_label $net $index m2 [list $left $y0 [expr {$left + $stub}] $y1] $use inout
        port_label $net $index m2 [list [expr {$right - $stub}] $y0 $right $y1] $use inout
    }

    # Rails of the output devices, also pins: MN's VSS to the left edge and
    # MP's VDD to the right edge.
    set b [expr {$o / 2.0}]
    set mn [list [lindex $edge 0] [expr {$TRACK_Y(T2B)-$b}] [expr {[strip_x MN 0] - 0.3}] [expr {$TRACK_Y(T2B)+$b}]]
    set mp [list [expr {[strip_x MP end] + 0.3}] [expr {$TRACK_Y(T2B)-$b}] [lindex $edge 2] [expr {$TRACK_Y(T2B)+$b}]]
    port_label VSS 4 m2 $mn ground inout
    port_label VDD 3 m2 $mp power inout

    # An m5 obstruction over each boost plate, for the LEF. Magic locks its
    # obstruction types against painting, so obsm5 is unlocked first.
    tech unlock obsm5
    foreach cap {CN CP} {
        lassign [plate_abs $cap m3] x0 y0 x1 y1
        lassign [plate_abs $cap capm] c0 -> c1
        if {$cap eq "CN"} { set x1 [expr {$c1 + 0.14}] } else { set x0 [expr {$c0 - 0.14}] }
        rect obsm5 $x0 $y0 $x1 $y1
    }
}

# ----------------------------------------------------------------------------
# GDS output, reproducible
# ----------------------------------------------------------------------------
# Magic stamps every library and structure header with the time of writing;
# those dates are set to a fixed one so that the same script gives the same
# bytes.

proc write_gds {path} {
    file mkdir [file dirname $path]
    file delete -force $path
    gds datestamp 0
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        error "Magic wrote no GDS at $path"
    }
    fix_gds_dates $path
}

proc write_lef {path} {
    file mkdir [file dirname $path]
    file delete -force $path
    lef write $path -pinonly
    if {![file exists $path] || [file size $path] == 0} {
        error "Magic wrote no LEF at $path"
    }
    set f [open $path r]; set text [read $f]; close $f
    set f [open $path w]
    puts -nonewline $f "# [file tail $path] -- written by layout/zd_driver.tcl with Magic's lef write\n$text"
    close $f
}

# The kit's extraction deck gives neither well junction, so the benches that
# print junction figures read their drawn area (um2) and perimeter (um) here.
proc write_wells {path} {
    global XY TOP
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f "* [file tail $path] -- drawn well junctions of $TOP, written by layout/zd_driver.tcl"
    lassign [skyline $XY(pw_boxes)] area perim
    puts $f [format ".param %s_area = %.4f %s_perim = %.4f" pw $area pw $perim]
    lassign $XY(xn_well) x0 y0 x1 y1
    set w [expr {$x1 - $x0}]; set h [expr {$y1 - $y0}]
    puts $f [format ".param %s_area = %.4f %s_perim = %.4f" xn [expr {$w * $h}] xn [expr {2 * ($w + $h)}]]
    close $f
}

# Area and perimeter of a union of boxes that share one bottom edge and
# overlap in x, as PW's boxes do.
proc skyline {boxes} {
    set xs {}
    foreach box $boxes { lappend xs [lindex $box 0] [lindex $box 2] }
    set xs [lsort -real -unique $xs]
    set bottom [lindex $boxes 0 1]
    set area 0.0
    set perim 0.0
    set last 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [lindex $xs $i]; set b [lindex $xs [expr {$i + 1}]]
        set h 0.0
        foreach box $boxes {
            lassign $box x0 y0 x1 y1
            if {$x0 <= $a && $x1 >= $b} { set h [expr {max($h, $y1 - $bottom)}] }
        }
        if {$h == 0.0} { error "PW boxes leave a gap at x $a" }
        set area [expr {$area + ($b - $a) * $h}]
        set perim [expr {$perim + 2 * ($b - $a) + abs($h - $last)}]
        set last $h
    }
    return [list $area [expr {$perim + $last}]]
}

proc fix_gds_dates {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set stamp [binary format S12 {100 1 1 0 0 0 100 1 1 0 0 0}]
    set out ""
    set n [string length $data]
    set i 0
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucucu len type kind
        if {$len < 4} break
        # BGNLIB (0x01) and BGNSTR (0x05), both with 12 date words.
        if {($type == 1 || $type == 5) && $kind == 2 && $len == 28} {
            append out [string range $data $i [expr {$i + 3}]] $stamp
        } else {
            append out [string range $data $i [expr {$i + $len - 1}]]
        }
        incr i $len
    }
    append out [string range $data $i end]
    set f [open $path wb]; puts -nonewline $f $out; close $f
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc main {} {
    global TOP GDS_OUT LEF_OUT WELLS_OUT
    read_sizes
    build_devices
    place_devices
    draw_wells
    draw_collector
    wire_rows
    route_XN
    route_XP
    route_PW
    route_GN
    route_GP
    route_INB
    route_IN
    route_VDD
    guard_ring_box
    route_VSS
    draw_tracks
    draw_guard_ring
    draw_ports
    select top cell
    puts "$TOP: bounding box [i2um [select bbox]] um"
    select clear
    write_gds $GDS_OUT
    write_lef $LEF_OUT
    write_wells $WELLS_OUT
}
