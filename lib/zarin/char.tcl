# ============================================================================
# char.tcl -- device tables over corners and their reader
# ============================================================================

namespace eval zarin::char {
    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build char]

    # A missing table of either device of the driver asks for both, as make
    # char builds them.
    variable pair {nfet_01v8_lvt pfet_01v8_lvt}

    # Test device, with the junctions of the kit's xschem symbols
    variable width     5
    variable fingers   1
    variable diffusion 0.29

    # Sweeps in V, polarity-normalised
    variable id_vgs    {-0.6 1.2 0.01}
    variable id_vds    {0.005 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.2}
    variable cgg_vgs   {-1.2 1.2 0.02}
    variable cgg_vds   {0 0.2 0.4 0.6}
    variable cj_vr     {0 0.2 0.4 0.6 0.8 1.2}

    # The kit's models are binned in W, and the current per micron of a
    # narrow finger differs from the 5 um device by up to 2.6 times in
    # subthreshold, so ID is also swept over finger widths at one drain bias.
    variable wid_vds    0.2
    variable wid_widths {0.42 0.55 0.7 0.84 1 1.25 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6.25 7}

    # ngspice takes the model bin of a device with several fingers from its
    # total width, so those devices get columns of their own, four fingers
    # each, which puts every one of them in the widest bin.
    variable wim_fingers 4
    variable wim_widths  {3 3.5 4 4.5 5 5.5 6.25}

    # The body of MRP and MTP is the floating well PW, which the kicks of XP
    # move, so the 5 um device is also swept over body bias at the same
    # drain bias (positive: forward bias of the body against the source).
    variable bid_vbs     {-0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4}

    # Capacitance measures
    variable frequency 1e6
    variable mim_sides {10 30}

    # At exactly 0 V, BSIM4 picks which terminal is the drain from rounding
    # noise, and the two choices differ by the intrinsic charge share. The
    # zero-bias junction point is therefore taken at 1 uV of reverse bias.
    variable zero_bias 1e-6

    # A forward bias up to this value is read as zero reverse bias.
    variable forward   0.1

    variable units     {id A/um cgg F/um cj F/um wid A/um wim A/um bid A/um}
    variable tolerance 1e-9
    variable number    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable cache
    array set cache {}
}

# ----------------------------------------------------------------------------
# Table folder
# ----------------------------------------------------------------------------
# The tables that zarin char writes are read by default from the same
# folder of the project, whatever the current folder.

proc zarin::char::default_folder {} {
    variable folder
    return $folder
}

# ----------------------------------------------------------------------------
# Names and numbers
# ----------------------------------------------------------------------------

proc zarin::char::number {value} {
    set text [string trimright [string trimright [format %.6f $value] 0] .]
    if {$text in {-0 ""}} {
        return 0
    }
    return $text
}

proc zarin::char::grid {sweep} {
    lassign $sweep from to step
    set count [expr {round(($to - $from) / $step) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [number [expr {$from + $index * $step}]]
    }
    return $values
}

proc zarin::char::kit_name {kit} {
    if {[llength $kit] % 2 == 0 && [dict exists $kit name]} {
        return [dict get $kit name]
    }
    return $kit
}

proc zarin::char::run_name {device length corner temp} {
    return ${device}_l[number $length]_[zarin::kit::corner_name $corner $temp]
}

proc zarin::char::table_path {folder kit device length corner temp kind} {
    set name [run_name $device $length $corner $temp].$kind.tsv
    return [file join $folder [kit_name $kit] $name]
}

proc zarin::char::build_command {kit device length} {
    variable pair
    set devices $device
    if {$device in $pair} {
        set devices $pair
    }
    return "zarin char [join $devices] -l [number $length] -kit [kit_name $kit]"
}

# ----------------------------------------------------------------------------
# Identity header
# ----------------------------------------------------------------------------
# The keys that a table must carry and match, in the order they are written.

proc zarin::char::identity {kit device length corner temp kind} {
    variable width
    variable fingers
    variable diffusion
    variable units
    variable id_vgs
    variable id_vds
    variable cgg_vgs
    variable cgg_vds
    variable cj_vr
    variable wid_vds
    variable wid_widths
    variable wim_fingers
    variable wim_widths
    variable bid_vbs

    if {![dict exists $units $kind]} {
        zarin::fail "unknown table kind '$kind' (expected one of [join [dict keys $units] {, }])"
    }
    if {![regexp {^([np])fet_} $device -> polarity]} {
        zarin::fail "unknown device '$device' (expected a MOSFET such as nfet_01v8_lvt)"
    }
    set header [dict create kind $kind kit [dict get $kit name] models [dict get $kit models] \
        device $device l [number $length] w [number $width] nf $fingers \
        corner $corner temp [number $temp] polarity $polarity]
    switch -- $kind {
        id {
            dict set header vgs $id_vgs
            dict set header vds $id_vds
        }
        cgg {
            dict set header vgs $cgg_vgs
            dict set header vds $cgg_vds
        }
        cj {
            dict set header vr $cj_vr
            dict set header ad [number [expr {$width * $diffusion}]]
            dict set header pd [number [expr {2 * ($width + $diffusion)}]]
        }
        wid {
            dict set header vgs $id_vgs
            dict set header vds $wid_vds
            dict set header widths $wid_widths
        }
        wim {
            dict set header nf $wim_fingers
            dict set header vgs $id_vgs
            dict set header vds $wid_vds
            dict set header widths $wim_widths
        }
        bid {
            dict set header vgs $id_vgs
            dict set header vds $wid_vds
            dict set header vbs $bid_vbs
        }
    }
    dict set header unit [dict get $units $kind]
    return $header
}

proc zarin::char::header_keys {kind} {
    set keys {kind kit models device l w nf corner temp polarity}
    if {$kind eq "cj"} {
        return [list {*}$keys vr ad pd unit ca cp cgd]
    }
    if {$kind in {wid wim}} {
        return [list {*}$keys vgs vds widths unit]
    }
    if {$kind eq "bid"} {
        return [list {*}$keys vgs vds vbs unit]
    }
    return [list {*}$keys vgs vds unit]
}

proc zarin::char::same {key expected actual} {
    variable tolerance
    if {$key in {kind kit models device corner polarity unit}} {
        return [expr {$expected eq $actual}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > $tolerance} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Table text
# ----------------------------------------------------------------------------

proc zarin::char::table_text {header columns rows} {
    set lines [list "# zarin char table"]
    dict for {key value} $header {
        lappend lines "# $key\t$value"
    }
    lappend lines [join $columns \t]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

proc zarin::char::cell {value} {
    return [format %.7e $value]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::char::command {args} {
    execute [plan {*}$args]
}

# Every input is checked here, before a folder is made or a run started.
proc zarin::char::plan {args} {
    variable folder
    variable number

    set devices {}
    set options [dict create -kit sky130A -j [zarin::ngspice::cores]]
    while {[llength $args]} {
        set args [lassign $args word]
        switch -glob -- $word {
            -l - -kit - -j {
                if {![llength $args]} {
                    zarin::usage_fail "option $word needs a value"
                }
                set args [lassign $args value]
                dict set options $word $value
            }
            -* {
                zarin::usage_fail "unknown option '$word' (expected -l, -kit or -j)"
            }
            default {
                if {$word ni $devices} {
                    lappend devices $word
                }
            }
        }
    }

    set kit [zarin::kit::resolve [dict get $options -kit]]
    if {![llength $devices]} {
        zarin::usage_fail "no device given (for example nfet_01v8_lvt)"
    }
    set models {}
    foreach device $devices {
        dict set models $device [zarin::kit::device $kit $device]
    }

    if {![dict exists $options -l]} {
        zarin::fail "-l is required, the channel length in um (for example -l 0.35)"
    }
    set text [string trim [dict get $options -l]]
    if {![regexp $number $text]} {
        zarin::units::parse $text "" -l
        zarin::fail "-l '$text' must be a plain number of um without a suffix (for example 0.35)"
    }
    if {$text <= 0 || [number $text] == 0} {
        zarin::fail "-l '$text' must be a length above 0 um"
    }
    set length [number $text]

    set jobs [dict get $options -j]
    if {![regexp {^[0-9]+$} $jobs] || $jobs < 1} {
        zarin::fail "-j '$jobs' must be a whole number of at least 1"
    }

    set runs {}
    foreach device $devices {
        foreach entry [zarin::kit::all_corners] {
            lassign $entry corner temp
            set run [dict create device $device corner $corner temp $temp \
                polarity [dict get $models $device polarity] \
                model [dict get $models $device model] \
                folder [file join $folder run [dict get $kit name] \
                    [run_name $device $length $corner $temp]]]
            foreach kind {id cgg cj wid wim bid} {
                dict set run tables $kind [table_path $folder $kit $device $length $corner $temp $kind]
            }
            dict set run deck [deck $kit $run $length]
            lappend runs $run
        }
    }
    return [dict create kit $kit length $length jobs $jobs runs $runs]
}

# Tables of a failed run are removed, so an older table of the same name is
# never taken for a result of this run.
proc zarin::char::execute {plan} {
    set kit [dict get $plan kit]
    set runs [dict get $plan runs]

    set folders {}
    foreach run $runs {
        file delete {*}[dict values [dict get $run tables]]
        lappend folders [zarin::ngspice::prepare [dict get $run folder] [dict get $run deck]]
    }

    set failures {}
    if {[catch {zarin::ngspice::run_all $folders [dict get $plan jobs] char} message options]} {
        if {[dict get $options -errorcode] ne "ZARIN"} {
            return -options $options $message
        }
        set failures $::zarin::ngspice::failures
    }

    set written 0
    foreach run $runs {
        set folder [dict get $run folder]
        if {[dict exists $failures $folder]} {
            continue
        }
        if {[catch {collect $kit $run [dict get $plan length]} texts options]} {
            if {[dict get $options -errorcode] ne "ZARIN"} {
                return -options $options $texts
            }
            dict set failures $folder $texts
            continue
        }
        dict for {kind text} $texts {
            zarin::ngspice::write_file [dict get $run tables $kind] $text
            incr written
        }
    }

    if {[dict size $failures]} {
        set lines {}
        dict for {folder message} $failures {
            lappend lines "$folder: [string trim $message]"
        }
        zarin::fail "[dict size $failures] of [llength $runs] runs failed and wrote no table\n[join $lines \n]"
    }
    puts "char: wrote $written tables in [file dirname [dict get [lindex $runs 0] tables id]]"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The sources of a pfet are reversed, so every swept value is the drive of
# the device (VSG, VSD) and one deck serves both polarities. The gate, the
# junction drains and the MIM plates carry the AC source, and the capacitance
# of each is read from the imaginary part of its own source's current.

proc zarin::char::deck {kit run length} {
    variable width
    variable fingers
    variable diffusion
    variable id_vgs
    variable id_vds
    variable cgg_vgs
    variable cgg_vds
    variable cj_vr
    variable frequency
    variable zero_bias
    variable mim_sides
    variable wid_vds
    variable wid_widths
    variable wim_fingers
    variable wim_widths
    variable bid_vbs

    set device [dict get $run device]
    set corner [dict get $run corner]
    set temp [dict get $run temp]
    set model [dict get $run model]
    set area [number [expr {$width * $diffusion}]]
    set perimeter [number [expr {2 * ($width + $diffusion)}]]
    set squares [number [expr {$diffusion / $width}]]
    set size "L=[number $length] W=[number $width] nf=$fingers"
    set fixed "nrd=$squares nrs=$squares sa=0 sb=0 sd=0 mult=1"
    set omega [format %.10g [expr {2 * acos(-1) * $frequency}]]

    set lines [list "* zarin char $device, L [number $length] um, $corner [number $temp] C"]
    lappend lines {*}[zarin::kit::model_lines $kit $corner] ".temp $temp" ""

    # devices
    lappend lines "xdevice   drain   gate 0 0 $model $size ad=$area as=$area pd=$perimeter ps=$perimeter $fixed"
    lappend lines "xjunction djunction 0 0 0 $model $size ad=$area as=$area pd=$perimeter ps=$perimeter $fixed"
    lappend lines "xbare     dbare     0 0 0 $model $size ad=0 as=$area pd=0 ps=$perimeter $fixed"
    lappend lines "xoverlap  doverlap  goverlap 0 0 $model $size ad=$area as=$area pd=$perimeter ps=$perimeter $fixed"
    foreach name {small large} side $mim_sides {
        lappend lines "x$name c$name 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side MF=1"
    }
    # The finger widths hang on a copy of the gate, so they load neither the
    # gate source nor its Cgg measure.
    lappend lines "ewidth gwidth 0 gate 0 1"
    set index 0
    foreach finger $wid_widths {
        incr index
        set side [number [expr {$finger * $diffusion}]]
        set edge [number [expr {2 * ($finger + $diffusion)}]]
        set squares [number [expr {$diffusion / $finger}]]
        lappend lines "xwidth$index dwidth$index gwidth 0 0 $model L=[number $length] W=[number $finger] nf=1\
            ad=$side as=$side pd=$edge ps=$edge nrd=$squares nrs=$squares sa=0 sb=0 sd=0 mult=1"
        if {[dict get $run polarity] eq "p"} {
            lappend lines "vwidth$index 0 dwidth$index dc $wid_vds"
        } else {
            lappend lines "vwidth$index dwidth$index 0 dc $wid_vds"
        }
    }
    set index 0
    foreach finger $wim_widths {
        incr index
        set total [number [expr {$finger * $wim_fingers}]]
        set side [number [expr {($wim_fingers / 2) * $finger * $diffusion}]]
        set edge [number [expr {2 * ($wim_fingers / 2) * ($finger + $diffusion)}]]
        set squares [number [expr {$diffusion / $finger}]]
        lappend lines "xfingers$index dfingers$index gwidth 0 0 $model L=[number $length] W=$total nf=$wim_fingers\
            ad=$side as=$side pd=$edge ps=$edge nrd=$squares nrs=$squares sa=0 sb=0 sd=0 mult=1"
        if {[dict get $run polarity] eq "p"} {
            lappend lines "vfingers$index 0 dfingers$index dc $wid_vds"
        } else {
            lappend lines "vfingers$index dfingers$index 0 dc $wid_vds"
        }
    }
    set index 0
    foreach vbs $bid_vbs {
        incr index
        lappend lines "xbody$index dbody$index gwidth 0 bbody$index $model $size\
            ad=$area as=$area pd=$perimeter ps=$perimeter $fixed"
        if {[dict get $run polarity] eq "p"} {
            lappend lines "vbody$index 0 dbody$index dc $wid_vds" "vbulk$index 0 bbody$index dc $vbs"
        } else {
            lappend lines "vbody$index dbody$index 0 dc $wid_vds" "vbulk$index bbody$index 0 dc $vbs"
        }
    }
    lappend lines ""

    # sources
    set nodes {vdrain drain vgate gate vjunction djunction vbare dbare voverlap doverlap}
    foreach {source node} $nodes {
        set excitation [expr {$source eq "vdrain" ? "" : " ac 1"}]
        if {[dict get $run polarity] eq "p"} {
            lappend lines "$source 0 $node dc 0$excitation"
        } else {
            lappend lines "$source $node 0 dc 0$excitation"
        }
    }
    foreach name {small large} {
        lappend lines "v$name c$name 0 dc 0 ac 1"
    }
    lappend lines "vgoverlap goverlap 0 dc 0"
    lappend lines "" .control

    # ID sweeps
    lassign $id_vgs from to step
    set index 0
    foreach vds $id_vds {
        incr index
        lappend lines "alter vdrain dc = $vds" "dc vgate $from $to $step" \
            "let id = abs(i(vdrain)) / $width" "wrdata id_$index.txt id" "destroy all"
    }

    # ID over finger widths, every width on the one gate
    lappend lines "dc vgate $from $to $step"
    set index 0
    foreach finger $wid_widths {
        incr index
        lappend lines "let idw = abs(i(vwidth$index)) / [number $finger]" "wrdata wid_$index.txt idw"
    }
    set index 0
    foreach finger $wim_widths {
        incr index
        lappend lines "let idm = abs(i(vfingers$index)) / [number [expr {$finger * $wim_fingers}]]" \
            "wrdata wim_$index.txt idm"
    }
    set index 0
    foreach vbs $bid_vbs {
        incr index
        lappend lines "let idb = abs(i(vbody$index)) / $width" "wrdata bid_$index.txt idb"
    }
    lappend lines "destroy all"

    # Cgg at one frequency
    set column 0
    foreach vds $cgg_vds {
        incr column
        lappend lines "alter vdrain dc = $vds"
        set row 0
        foreach vgs [grid $cgg_vgs] {
            incr row
            lappend lines "alter vgate dc = $vgs" "ac lin 1 $frequency $frequency" \
                "let cgg_${row}_$column = -imag(i(vgate)) / ($omega * $width)" \
                "print cgg_${row}_$column" "destroy all"
        }
    }

    # drain junction and MIM
    lappend lines "alter vgate dc = 0"
    set row 0
    foreach vr $cj_vr {
        incr row
        if {$vr == 0} {
            set vr $zero_bias
        }
        lappend lines "alter vjunction dc = $vr" "alter vbare dc = $vr" \
            "ac lin 1 $frequency $frequency" \
            "let cdd_$row = -imag(i(vjunction)) / ($omega * $width)" \
            "let cbare_$row = -imag(i(vbare)) / ($omega * $width)" \
            "print cdd_$row cbare_$row"
        if {$row == 1} {
            foreach name {small large} {
                lappend lines "let c$name = -imag(i(v$name)) / $omega" "print c$name"
            }
            lappend lines "let cgd = abs(imag(i(vgoverlap))) / ($omega * $width)" "print cgd"
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Results of one run
# ----------------------------------------------------------------------------
# Every figure and sweep file is read and checked before the texts of the
# three tables are returned, so a run yields all of them or none.

proc zarin::char::collect {kit run length} {
    variable id_vgs
    variable id_vds
    variable cgg_vgs
    variable cgg_vds
    variable cj_vr
    variable mim_sides
    variable wid_widths
    variable wim_widths
    variable bid_vbs

    set folder [dict get $run folder]
    set device [dict get $run device]
    set corner [dict get $run corner]
    set temp [dict get $run temp]
    set log [file join $folder run.log]

    set drives [grid $cgg_vgs]
    set names {}
    for {set row 1} {$row <= [llength $drives]} {incr row} {
        for {set column 1} {$column <= [llength $cgg_vds]} {incr column} {
            lappend names cgg_${row}_$column
        }
    }
    for {set row 1} {$row <= [llength $cj_vr]} {incr row} {
        lappend names cdd_$row cbare_$row
    }
    lappend names csmall clarge cgd
    set figures [zarin::ngspice::figures [zarin::ngspice::read_file $log] $names $log]

    # ID, ID over finger widths of one finger (wid) and of four (wim), and
    # ID over body bias (bid)
    set drives [grid $id_vgs]
    foreach {kind axis} [list id $id_vds wid $wid_widths wim $wim_widths bid $bid_vbs] {
        set header [identity $kit $device $length $corner $temp $kind]
        dict set texts $kind [sweep_table $folder $kind $header $drives $axis]
    }

    # Cgg
    set rows {}
    set row 0
    foreach vgs [grid $cgg_vgs] {
        incr row
        set cells [list $vgs]
        for {set column 1} {$column <= [llength $cgg_vds]} {incr column} {
            lappend cells [cell [dict get $figures cgg_${row}_$column]]
        }
        lappend rows $cells
    }
    set header [identity $kit $device $length $corner $temp cgg]
    dict set texts cgg [table_text $header [list vgs {*}$cgg_vds] $rows]

    # junction and MIM
    set rows {}
    set row 0
    foreach vr $cj_vr {
        incr row
        set total [dict get $figures cdd_$row]
        set junction [expr {$total - [dict get $figures cbare_$row]}]
        lappend rows [list $vr [cell $total] [cell $junction]]
    }
    lassign $mim_sides small large
    set mim [mim_fit $small [dict get $figures csmall] $large [dict get $figures clarge]]
    set header [identity $kit $device $length $corner $temp cj]
    set unit [dict get $header unit]
    dict unset header unit
    dict set header ca [cell [dict get $mim ca]]
    dict set header cp [cell [dict get $mim cp]]
    dict set header cgd [cell [dict get $figures cgd]]
    dict set header unit $unit
    dict set texts cj [table_text $header {vr cdd cjd} $rows]

    return $texts
}

# One table of drain current from the sweep files KIND_1.txt .. KIND_N.txt,
# one file a column of AXIS, one line a drive of DRIVES.
proc zarin::char::sweep_table {folder kind header drives axis} {
    set columns {}
    for {set index 1} {$index <= [llength $axis]} {incr index} {
        lappend columns [sweep [file join $folder ${kind}_$index.txt] $drives]
    }
    set rows {}
    foreach vgs $drives row [transpose $columns] {
        lappend rows [list $vgs {*}[lmap value $row {cell $value}]]
    }
    return [table_text $header [list vgs {*}$axis] $rows]
}

proc zarin::char::sweep {path drives} {
    variable tolerance
    set values {}
    set lines [lsearch -all -inline -not -exact [split [zarin::ngspice::read_file $path] \n] ""]
    if {[llength $lines] != [llength $drives]} {
        zarin::fail "$path holds [llength $lines] points, expected [llength $drives]"
    }
    foreach line $lines drive $drives {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            zarin::fail "$path has a line that is not two numbers: $line"
        }
        lassign $line scale value
        if {abs($scale - $drive) > 1e-6} {
            zarin::fail "$path has drive $scale where $drive was swept"
        }
        lappend values $value
    }
    return $values
}

proc zarin::char::transpose {columns} {
    set rows {}
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [lmap column $columns {lindex $column $index}]
    }
    return $rows
}

# C = ca W L + cp 2 (W + L) for two square plates
proc zarin::char::mim_fit {small csmall large clarge} {
    set area1 [expr {$small * $small}]
    set area2 [expr {$large * $large}]
    set edge1 [expr {4.0 * $small}]
    set edge2 [expr {4.0 * $large}]
    set determinant [expr {$area1 * $edge2 - $area2 * $edge1}]
    return [dict create \
        ca [expr {($csmall * $edge2 - $clarge * $edge1) / $determinant}] \
        cp [expr {($area1 * $clarge - $area2 * $csmall) / $determinant}]]
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
# The header is read and matched against the request before any row, and a
# parsed table is kept until its file changes.

proc zarin::char::load {folder kit device length corner temp kind} {
    variable cache

    set path [table_path $folder $kit $device $length $corner $temp $kind]
    set expected [identity $kit $device $length $corner $temp $kind]
    if {![file isfile $path]} {
        zarin::fail "table $path is missing, [build_command $kit $device $length] builds it"
    }
    # The tool replaces a table by renaming a new file onto it, so the inode
    # tells a rewrite within the same second apart.
    file stat $path status
    set stamp [list $status(ino) $status(mtime) $status(size)]
    if {[info exists cache($path)] && [lindex $cache($path) 0] eq $stamp} {
        set table [lindex $cache($path) 1]
        match $table $expected
        return $table
    }

    set table [read_header $path $kind]
    match $table $expected
    set table [read_rows $table]
    set cache($path) [list $stamp $table]
    return $table
}

proc zarin::char::read_header {path kind} {
    set lines [split [zarin::ngspice::read_file $path] \n]
    if {[lindex $lines 0] ne "# zarin char table"} {
        zarin::fail "table $path is garbled: its first line is not '# zarin char table'"
    }
    set header {}
    set index 1
    while {$index < [llength $lines] && [string match {#*} [lindex $lines $index]]} {
        set line [lindex $lines $index]
        if {![regexp {^# ([a-z]+)\t(.*)$} $line -> key value]} {
            zarin::fail "table $path is garbled: header line [expr {$index + 1}] is not '# key<TAB>value': $line"
        }
        if {[dict exists $header $key]} {
            zarin::fail "table $path is garbled: header key $key is given twice"
        }
        dict set header $key $value
        incr index
    }
    foreach key [header_keys $kind] {
        if {![dict exists $header $key]} {
            zarin::fail "table $path is garbled: header key $key is missing"
        }
    }
    return [dict create path $path kind $kind header $header \
        lines [lrange $lines $index end] first [expr {$index + 1}]]
}

proc zarin::char::match {table expected} {
    set path [dict get $table path]
    set header [dict get $table header]
    dict for {key want} $expected {
        set have [dict get $header $key]
        if {![same $key $want $have]} {
            zarin::fail "table $path does not match the request: $key is '$have' in the table, '$want' was requested"
        }
    }
}

proc zarin::char::read_rows {table} {
    variable tolerance

    set path [dict get $table path]
    set kind [dict get $table kind]
    set header [dict get $table header]
    set lines [dict get $table lines]
    set first [dict get $table first]

    if {$kind eq "cj"} {
        set axis_name vr
        set axis_grid [dict get $header vr]
        set names {cdd cjd}
        foreach key {ca cp cgd} {
            if {![finite [dict get $header $key]]} {
                zarin::fail "table $path is garbled: header key $key is not a number: [dict get $header $key]"
            }
        }
    } elseif {$kind in {wid wim}} {
        set axis_name vgs
        set axis_grid [grid [dict get $header vgs]]
        set names [dict get $header widths]
    } elseif {$kind eq "bid"} {
        set axis_name vgs
        set axis_grid [grid [dict get $header vgs]]
        set names [dict get $header vbs]
    } else {
        set axis_name vgs
        set axis_grid [grid [dict get $header vgs]]
        set names [dict get $header vds]
    }

    set columns [split [lindex $lines 0] \t]
    set expected [list $axis_name {*}$names]
    set good [expr {[llength $columns] == [llength $expected] && [lindex $columns 0] eq $axis_name}]
    foreach have [lrange $columns 1 end] want $names {
        if {$good && !($kind eq "cj" ? $have eq $want : [same vds $want $have])} {
            set good 0
        }
    }
    if {!$good} {
        zarin::fail "table $path is garbled: line $first names the columns '[join $columns { }]', expected '[join $expected { }]'"
    }

    set axis {}
    set grid [lrepeat [llength $names] {}]
    set number $first
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set cells [split $line \t]
        if {[llength $cells] != [llength $columns]} {
            zarin::fail "table $path is garbled: line $number has [llength $cells] cells, expected [llength $columns]"
        }
        foreach cell $cells name $columns {
            if {![finite $cell]} {
                zarin::fail "table $path is garbled: line $number, column $name: '$cell' is not a number"
            }
        }
        set value [lindex $cells 0]
        if {[llength $axis] && $value <= [lindex $axis end]} {
            zarin::fail "table $path is garbled: line $number: $axis_name $value does not rise from [lindex $axis end]"
        }
        lappend axis $value
        for {set index 0} {$index < [llength $names]} {incr index} {
            lset grid $index end+1 [lindex $cells $index+1]
        }
    }

    if {[llength $axis] != [llength $axis_grid]} {
        zarin::fail "table $path is garbled: it has [llength $axis] rows, expected [llength $axis_grid] ($axis_name [lindex $axis_grid 0] to [lindex $axis_grid end] V)"
    }
    foreach have $axis want $axis_grid {
        if {abs($have - $want) > 1e-6} {
            zarin::fail "table $path is garbled: $axis_name $have is off the swept $want V"
        }
    }

    return [dict create path $path kind $kind header $header axis $axis columns $names grid $grid]
}

proc zarin::char::finite {text} {
    variable number
    return [regexp $number $text]
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

proc zarin::char::expect {table kind} {
    if {[dict get $table kind] ne $kind} {
        zarin::fail "[dict get $table path] is a [dict get $table kind] table, where a $kind table is needed"
    }
}

proc zarin::char::inside {table name value low high} {
    variable tolerance
    if {![string is double -strict $value]} {
        zarin::fail "$name '$value' is not a number"
    }
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        zarin::fail "$name [number $value] V is outside [number $low] V to [number $high] V of table [dict get $table path]"
    }
}

# the lower index of the interval that holds value, and the fraction into it
proc zarin::char::bracket {axis value} {
    set last [expr {[llength $axis] - 2}]
    set index [expr {min(max([lsearch -bisect -real $axis $value], 0), $last)}]
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {($value - $low) / double($high - $low)}]]
}

proc zarin::char::linear {values index fraction} {
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Subthreshold current is exponential in the drive, so the logarithm is
# interpolated. A cell at zero falls back to a straight line.
proc zarin::char::logarithmic {values index fraction} {
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    if {$low <= 0 || $high <= 0} {
        return [expr {$low + $fraction * ($high - $low)}]
    }
    return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
}

# The sizing search calls this some thousands of times a corner, so the
# bracketing and the logarithmic interpolation are written out here. Below
# 0.1 V of drain bias the current is interpolated in 1 - exp(-VDS / UT), the
# shape of a subthreshold device, because a straight line between the grid
# points reads up to 7 % low there, which slows every reset of a boost node.
proc zarin::char::id {table vgs vds} {
    variable tolerance
    if {[dict get $table kind] ne "id"} {
        expect $table id
    }
    set axis [dict get $table axis]
    set drains [dict get $table columns]
    if {![string is double -strict $vgs] || ![string is double -strict $vds]
            || $vgs < [lindex $axis 0] - $tolerance || $vgs > [lindex $axis end] + $tolerance
            || $vds < -$tolerance || $vds > [lindex $drains end] + $tolerance} {
        inside $table vgs $vgs [lindex $axis 0] [lindex $axis end]
        inside $table vds $vds 0 [lindex $drains end]
    }
    set grid [dict get $table grid]
    set row [expr {min(max([lsearch -bisect -real $axis $vgs], 0), [llength $axis] - 2)}]
    set fraction [expr {($vgs - [lindex $axis $row]) / ([lindex $axis $row+1] - [lindex $axis $row])}]
    set first [lindex $drains 0]
    set thermal [expr {8.617333e-5 * ([dict get $table header temp] + 273.15)}]
    if {$vds < $first} {
        set values [lindex $grid 0]
        set low [lindex $values $row]
        set high [lindex $values $row+1]
        if {$low <= 0 || $high <= 0} {
            set current [expr {$low + $fraction * ($high - $low)}]
        } else {
            set current [expr {$low * exp($fraction * log($high / $low))}]
        }
        set vds [expr {max(0.0, $vds)}]
        return [expr {(1 - exp(-$vds / $thermal)) / (1 - exp(-$first / $thermal)) * $current}]
    }
    set column [expr {min(max([lsearch -bisect -real $drains $vds], 0), [llength $drains] - 2)}]
    set below [lindex $drains $column]
    set above [lindex $drains $column+1]
    if {$above <= 0.1} {
        set share [expr {(exp(-$below / $thermal) - exp(-$vds / $thermal))
                       / (exp(-$below / $thermal) - exp(-$above / $thermal))}]
    } else {
        set share [expr {($vds - $below) / ($above - $below)}]
    }
    set result {}
    foreach values [lrange $grid $column $column+1] {
        set low [lindex $values $row]
        set high [lindex $values $row+1]
        if {$low <= 0 || $high <= 0} {
            lappend result [expr {$low + $fraction * ($high - $low)}]
        } else {
            lappend result [expr {$low * exp($fraction * log($high / $low))}]
        }
    }
    lassign $result low high
    return [expr {$low + $share * ($high - $low)}]
}

proc zarin::char::cgg {table vgs vds} {
    expect $table cgg
    set axis [dict get $table axis]
    set drains [dict get $table columns]
    set grid [dict get $table grid]
    inside $table vgs $vgs [lindex $axis 0] [lindex $axis end]
    inside $table vds $vds [lindex $drains 0] [lindex $drains end]
    lassign [bracket $axis $vgs] row fraction
    lassign [bracket $drains $vds] column share
    set low [linear [lindex $grid $column] $row $fraction]
    set high [linear [lindex $grid $column+1] $row $fraction]
    return [expr {$low + $share * ($high - $low)}]
}

proc zarin::char::junction {table name bias} {
    variable forward
    expect $table cj
    set axis [dict get $table axis]
    inside $table "reverse bias" $bias [expr {-$forward}] [lindex $axis end]
    set bias [expr {max(0.0, $bias)}]
    lassign [bracket $axis $bias] row fraction
    return [linear [lindex [dict get $table grid] [lsearch -exact {cdd cjd} $name]] $row $fraction]
}

proc zarin::char::cdd {table bias} {
    return [junction $table cdd $bias]
}

proc zarin::char::cjd {table bias} {
    return [junction $table cjd $bias]
}

proc zarin::char::mim {table} {
    expect $table cj
    set header [dict get $table header]
    return [dict create ca [dict get $header ca] cp [dict get $header cp]]
}

# ----------------------------------------------------------------------------
# Width ratios
# ----------------------------------------------------------------------------
# Current per micron of one finger width over that of the 5 um device, for
# every drive of the table, from the single-finger table or, with the
# single-finger table as the reference, from the table of four fingers.
# Between the swept widths ln(ID) is interpolated in 1/W, the form of the
# kit's binning. Below 0 V of drive the ratio of 0 V is kept, because there
# the sweep reads the simulator's gmin floor.

proc zarin::char::width_ratios {table finger {single {}}} {
    variable width
    variable tolerance
    if {$single eq ""} {
        expect $table wid
        set single $table
    } else {
        expect $table wim
        expect $single wid
    }
    set widths [dict get $table columns]
    if {![string is double -strict $finger] || $finger < [lindex $widths 0] - $tolerance
            || $finger > [lindex $widths end] + $tolerance} {
        zarin::fail "finger width [number $finger] um is outside [number [lindex $widths 0]] um to\
            [number [lindex $widths end]] um of table [dict get $table path]"
    }
    set reference [lsearch -real -exact [dict get $single columns] $width]
    if {$reference < 0} {
        zarin::fail "table [dict get $single path] has no column of the [number $width] um device"
    }
    set column [expr {max(0, min([llength $widths] - 2, [lsearch -bisect -real $widths $finger]))}]
    set low [lindex $widths $column]
    set high [lindex $widths $column+1]
    set share [expr {(1.0 / $finger - 1.0 / $low) / (1.0 / $high - 1.0 / $low)}]
    set grid [dict get $table grid]
    set ratios {}
    set zero [lsearch -real -exact [dict get $table axis] 0.0]
    foreach vgs [dict get $table axis] below [lindex $grid $column] above [lindex $grid $column+1] \
            base [lindex [dict get $single grid] $reference] {
        if {$below <= 0 || $above <= 0 || $base <= 0} {
            zarin::fail "table [dict get $table path] has a current at or below zero at vgs $vgs"
        }
        lappend ratios [expr {exp(log($below) + $share * (log($above) - log($below))) / $base}]
    }
    if {$zero > 0} {
        set ratios [lreplace $ratios 0 $zero-1 {*}[lrepeat $zero [lindex $ratios $zero]]]
    }
    return $ratios
}

# ----------------------------------------------------------------------------
# Body bias
# ----------------------------------------------------------------------------
# ln of the current at each body bias over that at zero bias, for every drive
# of the table, one list of the columns a drive. Below 0.1 V of drive the
# ratios of 0.1 V are kept, because there the sweep reads the simulator's
# gmin conductance across the junctions, which the body bias also moves.

proc zarin::char::body_ratios {table} {
    expect $table bid
    set biases [dict get $table columns]
    set zero [lsearch -real -exact $biases 0.0]
    if {$zero < 0} {
        zarin::fail "table [dict get $table path] has no column at zero body bias"
    }
    set rows {}
    set grid [dict get $table grid]
    set index -1
    foreach vgs [dict get $table axis] {
        incr index
        set row {}
        set base [lindex $grid $zero $index]
        foreach column $grid {
            set value [lindex $column $index]
            if {$value <= 0 || $base <= 0} {
                if {$vgs < 0.1 - 1e-9} {
                    set value 1.0
                    set base 1.0
                } else {
                    zarin::fail "table [dict get $table path] has a current at or below zero at vgs $vgs"
                }
            }
            lappend row [expr {log($value / $base)}]
        }
        lappend rows $row
    }
    set first [lsearch -real -exact [dict get $table axis] 0.1]
    if {$first < 0} {
        zarin::fail "table [dict get $table path] has no row at 0.1 V of drive"
    }
    set rows [lreplace $rows 0 $first-1 {*}[lrepeat $first [lindex $rows $first]]]
    return [dict create biases $biases rows $rows]
}

# gate-drain capacitance per micron of an off device, the Miller path
proc zarin::char::overlap {table} {
    expect $table cj
    return [dict get $table header cgd]
}
