# ============================================================================
# bench.tcl -- schematic, symbol, datasheet and plain inverter of a driver
# ============================================================================

namespace eval zarin::bench {
    # groups of the schematic: title, its place, and each member's place
    variable groups {
        {NMOS half}     -420 -420 {CN -400 -300  MRN -200 -300  MTN 0 -300  MDN 200 -300  MN 400 -300}
        {PMOS half}     -420  -20 {CP -400  100  MRP -200  100  MTP 0  100  MUP 200  100  MP 400  100}
        {INB inverter}  -420  380 {MIP 0 460  MIN 200 460}
        {p-well switch: PW to the lower of XP and VSS}
                        -420  170 {MBX 0 260  MBS 200 260}
    }

    # terminals of the boost capacitors, top plate first
    variable plates {CN {XN IN} CP {XP IN}}

    # pins: symbol, place, direction and type
    variable pins {
        IN  {ipin.sym  -640 -480 input  digital {Clock input}}
        OUT {opin.sym  -560 -480 output digital {Driver output to the load}}
        VDD {iopin.sym -640 -440 inout  power   {Supply}}
        VSS {iopin.sym -640 -400 inout  ground  {Ground}}
    }

    # The tool sizes for these supplies, so the datasheet gives them as the
    # range of VDD.
    variable supply_range {0.3 0.6}

    # Pin ends of the symbol. xschem orders the subcircuit's ports after the
    # symbol's pin boxes, so the boxes are written in the order of pins.
    variable symbol_pins {
        IN  {-60   0 in}
        OUT { 60   0 out}
        VDD {  0 -60 inout}
        VSS {  0  60 inout}
    }

    variable cace_format 5.2
    variable xschem_version {xschem version=3.4.5 file_version=1.2}

    variable symbol {
        K {type=subcircuit
        format="@name @pinlist @symname"
        template="name=x1"
        }
        V {}
        S {}
        E {}
        L 4 -60 0 -40 0 {}
        L 4 40 0 60 0 {}
        L 4 0 -60 0 -40 {}
        L 4 0 40 0 60 {}
        L 4 -40 -40 40 -40 {}
        L 4 40 -40 40 40 {}
        L 4 40 40 -40 40 {}
        L 4 -40 40 -40 -40 {}
        L 4 -20 -20 -20 20 {}
        L 4 -20 -20 15 0 {}
        L 4 -20 20 15 0 {}
        A 4 20 0 5 180 360 {}
        T {@symname} -35 45 0 0 0.2 0.2 {}
        T {@name} -35 -58 0 0 0.2 0.2 {}
        T {IN} -55 -14 0 0 0.15 0.15 {}
        T {OUT} 42 -14 0 0 0.15 0.15 {}
        T {VDD} 5 -58 0 0 0.15 0.15 {}
        T {VSS} 5 48 0 0 0.15 0.15 {}
    }
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc zarin::bench::command {args} {
    set root $zarin::size::root
    if {[lindex $args 0] ne "driver"} {
        zarin::usage_fail "unknown block '[lindex $args 0]' (zarin bench writes: driver)"
    }
    set options [dict create -params [file join $root design zd_driver.params] -cell "" \
        -o [file join $root build bench] -limits [file join $root signoff driver.limits.toml]]
    set options [zarin::options $options [lrange $args 1 end]]

    set params [dict get $options -params]
    set limits_path [dict get $options -limits]
    set folder [dict get $options -o]
    set cell [zarin::layout::cell_name $params [dict get $options -cell]]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        zarin::fail "-o $folder is a file, where a folder is expected"
    }

    # inputs
    set sized [zarin::size::read_params $params]
    set design [dict get $sized design]
    zarin::netlist::check $params $design
    set request [request $params [dict get $sized request]]
    set limits [zarin::limits::read_limits $limits_path]

    # texts
    set shown [zarin::sized::shown $params]
    set tran [tran_bench [file join $root benches tran.spice]]
    set texts [dict create \
        $cell.sch  [schematic $cell $design [note $cell.sch $shown]] \
        $cell.sym  [symbol [note $cell.sym $shown]] \
        $cell.yaml [datasheet $cell $request $limits [dict get $tran figures] \
                        [note $cell.yaml "$shown and [zarin::sized::shown $limits_path]"]] \
        $cell.plain.inc [plain $design [note $cell.plain.inc $shown *]] \
        $cell.tran.sch [cace_template $cell $tran \
                        [note $cell.tran.sch "benches/tran.spice and benches/cycle.inc"]]]

    # Every text is complete before the first file is written, so a refusal
    # leaves the folder as it was.
    dict for {name text} $texts {
        zarin::ngspice::write_file [file join $folder $name] $text
    }
    puts "$cell.sch, $cell.sym, $cell.yaml, $cell.plain.inc and $cell.tran.sch written to $folder"
}

# The first lines of every file, as comments that xschem, YAML and SPICE skip.
proc zarin::bench::note {name sources {mark #}} {
    return [list \
        "$mark $name -- written by zarin bench driver from $sources" \
        "$mark Not to be edited by hand. Change the sources and run zarin bench driver again."]
}

# ----------------------------------------------------------------------------
# Plain inverter of the ratio bench
# ----------------------------------------------------------------------------
# The boost gain is taken against a plain inverter of MN and MP at the
# driver's own drawn sizes, so the bench reads them from this fragment.

proc zarin::bench::plain {design note} {
    set sizes [zarin::layout::drawn $design]
    set lines $note
    foreach {name device drain gate source body} {
            xplain_mn MN plain_out plain_in 0   0
            xplain_mp MP plain_out plain_in vdd vdd} {
        set size [dict get $sizes $device]
        lappend lines [format "%s %s %s %s %s sky130_fd_pr__%s L=%s W=%s nf=%d" $name $drain $gate \
                $source $body [dict get $size model] [dict get $size L] [dict get $size W] [dict get $size nf]] \
            "+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'" \
            "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'" \
            "+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0"
    }
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Request
# ----------------------------------------------------------------------------
# read_params needs only the sizes, and the datasheet also needs the kit,
# the load and the clock that they were sized for.

proc zarin::bench::request {path values} {
    if {![dict exists $values kit] || ![regexp {^\S+$} [dict get $values kit]]} {
        zarin::fail "$path gives no kit"
    }
    foreach key {cload fclk} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]
                || [dict get $values $key] <= 0} {
            zarin::fail "$path gives no number for $key"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# The drawn sizes put every finger on the grid. The layout takes the same
# sizes, so LVS compares like with like.

proc zarin::bench::schematic {cell design note} {
    variable groups
    variable pins
    variable xschem_version
    set sizes [zarin::layout::drawn $design]

    # every device placed once
    set placed {}
    foreach {title x y members} $groups {
        foreach {device column row} $members {
            lappend placed $device
        }
    }
    if {[lsort $placed] ne [lsort [dict keys $sizes]]} {
        error "schematic places [lsort $placed], the driver has [lsort [dict keys $sizes]]"
    }

    # header and pins
    set lines [list "v {$xschem_version}" {*}$note "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$cell  bootstrapped inverter, topology A} -420 -560 0 0 0.4 0.4 {}"
    set count 0
    dict for {pin entry} $pins {
        lassign $entry symbol x y
        lappend lines "C {$symbol} $x $y 0 0 {name=p[incr count] lab=$pin}"
    }

    # groups
    set labels 0
    foreach {title x y members} $groups {
        lappend lines "T {$title} $x $y 0 0 0.3 0.3 {}"
        foreach {device column row} $members {
            lappend lines {*}[instance $device [dict get $sizes $device] $column $row labels]
        }
    }
    return [join $lines \n]\n
}

# one device with a labelled wire on each terminal
proc zarin::bench::instance {device size x y counter} {
    variable plates
    upvar 1 $counter labels

    if {[dict get $size model] eq "cap_mim_m3_1"} {
        lassign [dict get $plates $device] top bottom
        set lines [list [format "C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}" \
            $x $y $device [dict get $size W] [dict get $size L]]]
        lappend lines {*}[wire $x [expr {$y - 30}] $x [expr {$y - 50}] 3 0 $top labels]
        lappend lines {*}[wire $x [expr {$y + 30}] $x [expr {$y + 50}] 1 0 $bottom labels]
        return $lines
    }

    # the source of a pfet is drawn on top, as the kit's symbol has it
    lassign [dict get $zarin::size::topology $device] polarity drain gate source body
    if {$polarity eq "n"} {
        lassign [list $drain $source] top bottom
    } else {
        lassign [list $source $drain] top bottom
    }
    set model [dict get $size model]
    set lines [list "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$device" \
        "L=[dict get $size L]" \
        "W=[dict get $size W]" \
        "nf=[dict get $size nf]" \
        "mult=1" \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        "sa=0 sb=0 sd=0" \
        "model=$model" \
        "spiceprefix=X" \
        "}"]
    set right [expr {$x + 20}]
    lappend lines {*}[wire $right [expr {$y - 30}] $right [expr {$y - 50}] 3 0 $top labels]
    lappend lines {*}[wire $right [expr {$y + 30}] $right [expr {$y + 50}] 1 0 $bottom labels]
    lappend lines {*}[wire [expr {$x - 20}] $y [expr {$x - 40}] $y 0 0 $gate labels]
    lappend lines {*}[wire $right $y [expr {$x + 40}] $y 0 1 $body labels]
    return $lines
}

proc zarin::bench::wire {x1 y1 x2 y2 rotation flip net counter} {
    upvar 1 $counter labels
    return [list "N $x1 $y1 $x2 $y2 {lab=$net}" \
        "C {lab_pin.sym} $x2 $y2 $rotation $flip {name=l[incr labels] sig_type=std_logic lab=$net}"]
}

# ----------------------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------------------

proc zarin::bench::symbol {note} {
    variable symbol
    variable pins
    variable symbol_pins
    variable xschem_version
    if {[dict keys $symbol_pins] ne [dict keys $pins]} {
        error "symbol pins [dict keys $symbol_pins] differ from the cell's pins [dict keys $pins]"
    }

    # pin boxes after the drawing's lines, before its arc and texts
    set lines [list "v {$xschem_version}" {*}$note "G {}"]
    foreach line [split [string trim $symbol] \n] {
        set line [string trim $line]
        if {[string match "A *" $line]} {
            dict for {pin end} $symbol_pins {
                lassign $end x y direction
                lappend lines [format "B 5 %s %s %s %s {name=%s dir=%s}" [expr {$x - 2.5}] [expr {$y - 2.5}] \
                    [expr {$x + 2.5}] [expr {$y + 2.5}] $pin $direction]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# The ports of the symbol in the order of its pin boxes, which xschem follows
# in the subcircuit line and in the pin list of every instance.
proc zarin::bench::symbol_ports {text} {
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{.*\mname=(\S+)} $line -> name]} {
            lappend ports $name
        }
    }
    return $ports
}

# ----------------------------------------------------------------------------
# CACE template of the tran bench
# ----------------------------------------------------------------------------
# CACE 2.13 substitutes its conditions in an xschem testbench only, so the tran
# bench is drawn as one: its sources and load as symbols and its measures as a
# code block, both taken from benches/tran.spice with cycle.inc read in.

# The tran deck split into its elements, its dot lines, its control lines and
# the figures that it prints.
proc zarin::bench::tran_bench {path} {
    set folder [file dirname $path]
    set shown [zarin::sized::shown $path]
    set lines [lrange [split [zarin::ngspice::read_file $path] \n] 1 end]

    set elements {}
    set dots {}
    set control {}
    set figures {}
    set part netlist
    while {[llength $lines]} {
        set lines [lassign $lines line]
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }

        # fragments read in where they stand
        if {[regexp -nocase {^\.include\s+(\S+)$} $text -> name]} {
            set fragment [split [zarin::ngspice::read_file [file join $folder $name]] \n]
            set lines [list {*}$fragment {*}$lines]
            continue
        }

        switch -regexp -- [string tolower $text] {
            {^\.control$} { set part control }
            {^\.endc$}    { set part done }
            {^\.end$}     { break }
            default {
                if {$part eq "control"} {
                    if {[regexp {^echo "(\w+) = \$&(\w+)"$} $text -> label figure]} {
                        if {$label ne $figure || $figure in $figures} {
                            zarin::fail "$shown: cannot take the figure of '$text'"
                        }
                        lappend figures $figure
                    }
                    lappend control $line
                } elseif {$part ne "netlist"} {
                    zarin::fail "$shown: '$text' stands after .endc"
                } elseif {[string index $text 0] eq "."} {
                    lappend dots $text
                } elseif {[regexp {^([vcxVCX]\S*)\s+(.*)$} $text -> name rest]} {
                    lappend elements [element $shown $name $rest]
                } else {
                    zarin::fail "$shown: the CACE template cannot draw '$text'"
                }
            }
        }
    }
    if {$part ne "done"} {
        zarin::fail "$shown has no .control section closed by .endc"
    }
    if {![llength $figures]} {
        zarin::fail "$shown prints no figure as echo \"name = \$&name\""
    }
    if {[llength [lsearch -all -index 1 $elements cell]] != 1} {
        zarin::fail "$shown must place exactly one x instance of the cell"
    }
    return [dict create elements $elements dots $dots control $control figures $figures]
}

# one element of the deck as its name, kind, nodes and value
proc zarin::bench::element {shown name rest} {
    set words [regexp -all -inline {\S+} $rest]
    switch -- [string tolower [string index $name 0]] {
        v { set kind vsource }
        c { set kind capa }
        x {
            return [list $name cell [lrange $words 0 end-1] [lindex $words end]]
        }
    }
    if {[llength $words] < 3} {
        zarin::fail "$shown: '$name $rest' gives no value"
    }
    return [list $name $kind [lrange $words 0 1] [join [lrange $words 2 end]]]
}

proc zarin::bench::cace_template {cell tran note} {
    variable symbol_pins
    variable xschem_version
    set lines [list "v {$xschem_version}" {*}$note "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$cell  tran bench for CACE} -300 -200 0 0 0.4 0.4 {}"

    # cell and sources with a label on each terminal
    set labels 0
    set x -300
    foreach entry [dict get $tran elements] {
        lassign $entry name kind nodes value
        if {$kind eq "cell"} {
            if {[llength $nodes] != [dict size $symbol_pins]} {
                zarin::fail "benches/tran.spice: $name has [llength $nodes] nodes, $cell has [dict size $symbol_pins] pins"
            }
            lappend lines "C {$cell.sym} 0 0 0 0 {name=$name}"
            foreach node $nodes {pin_x pin_y direction} [concat {*}[dict values $symbol_pins]] {
                lappend lines "C {lab_pin.sym} $pin_x $pin_y 0 [expr {$pin_x > 0}] {name=l[incr labels] sig_type=std_logic lab=$node}"
            }
            continue
        }
        set attributes "name=$name value=\"[xschem_text $value]\""
        if {$kind eq "vsource"} {
            append attributes " savecurrent=false"
        } else {
            append attributes " m=1"
        }
        lappend lines "C {$kind.sym} $x 200 0 0 {$attributes}"
        lassign $nodes top bottom
        lappend lines "C {lab_pin.sym} $x 170 0 0 {name=l[incr labels] sig_type=std_logic lab=$top}" \
            "C {lab_pin.sym} $x 230 0 0 {name=l[incr labels] sig_type=std_logic lab=$bottom}"
        incr x 150
    }

    # models, conditions and the bench's own lines
    set code [list \
        "* The kit's ss and ff sections take the typical MIM capacitance, where signoff" \
        "* pairs ss with the low and ff with the high one." \
        ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}" \
        ".include CACE{DUT_path}" \
        ".temp CACE{temperature}" \
        ".option klu" \
        ".param vdd=CACE{vdd} cload=CACE{cload} fclk=CACE{fclk}" \
        {*}[dict get $tran dots] \
        ".control" {*}[dict get $tran control]]
    lappend code "echo [join [lmap figure [dict get $tran figures] {string cat \$& $figure}]]\
        > CACE{simpath}/CACE{filename}_CACE{N}.data" ".endc"
    lappend lines "C {code_shown.sym} -300 320 0 0 {name=bench only_toplevel=false value=\"[xschem_text [join $code \n]]\"}"
    return [join $lines \n]\n
}

# Text inside a quoted xschem attribute. xschem takes one backslash off as it
# reads the file and another as it reads the quoted value, so a quote or a
# backslash needs two, and a brace one.
proc zarin::bench::xschem_text {text} {
    return [string map [list \\ \\\\\\\\ \" \\\\\" \{ \\\{ \} \\\}] $text]
}

# ----------------------------------------------------------------------------
# CACE datasheet
# ----------------------------------------------------------------------------
# Written in the YAML datasheet format 5.2 of CACE 2.x. Each row of the
# limits file is a parameter named after the row, whose result is named after
# the row's figure. Rows of the tran bench run its CACE template. The other
# rows name their signoff deck, which CACE 2.13 refuses, because it
# substitutes its conditions in xschem templates only.

proc zarin::bench::datasheet {cell request limits figures note} {
    variable cace_format
    variable pins
    variable supply_range
    set supply [supply $limits]

    set lines $note
    lappend lines ""
    lappend lines [format "%-16s%s" name: $cell]
    lappend lines [format "%-16s%s" description: [text "Bootstrapped driver, topology A, sized for\
        [zarin::units::format [dict get $request cload] F] at [zarin::units::format [dict get $request fclk] Hz]"]]
    lappend lines [format "%-16s%s" PDK: [dict get $request kit]]
    lappend lines ""
    lappend lines [format "%-16s%s" cace_format: $cace_format]

    # paths from views/, where the datasheet is kept
    lappend lines ""
    lappend lines "paths:"
    # No documentation path is given, because CACE writes its own documents
    # there after a passing run.
    foreach {key path} {root .. schematic xschem layout build/gds netlist build/cace/netlist
            templates benches} {
        lappend lines [format "  %-16s%s" $key: $path]
    }

    # pins
    lappend lines ""
    lappend lines "pins:"
    dict for {pin entry} $pins {
        lassign $entry symbol x y direction type about
        lappend lines "  $pin:" \
            "    description: [text $about]" \
            "    type: $type" \
            "    direction: $direction"
        if {$type eq "power"} {
            lappend lines "    Vmin: [lindex $supply_range 0]" "    Vmax: [lindex $supply_range 1]"
        }
    }

    # default conditions
    lappend lines ""
    lappend lines "default_conditions:"
    foreach {name display unit value about} [list \
            vdd         VDD   V             $supply                     "Supply voltage" \
            corner      Corner ""           tt                          "Process corner" \
            temperature Temp  "\\u00B0C"    27                          "Ambient temperature" \
            cload       CLoad F             [dict get $request cload]   "Load capacitance on OUT" \
            fclk        Fclk  Hz            [dict get $request fclk]    "Clock frequency on IN"] {
        lappend lines "  $name:" \
            "    description: [text $about]" \
            "    display: $display"
        if {$unit ne ""} {
            lappend lines "    unit: \"$unit\""
        }
        if {$name ne "corner"} {
            set value [number $value]
        }
        lappend lines "    typical: $value"
    }

    # parameters
    lappend lines ""
    lappend lines "parameters:"
    set blocks {}
    dict for {name spec} [dict get $limits rows] {
        lappend blocks [join [parameter $limits $name $spec $figures] \n]
    }
    lappend lines [join $blocks \n\n]
    return [join $lines \n]\n
}

# The supply of the specification's corners, which must agree on one.
proc zarin::bench::supply {limits} {
    set supplies [lsort -unique -real [dict values [dict get $limits supplies]]]
    if {[llength $supplies] != 1} {
        zarin::fail "[dict get $limits path] must give one supply for its corners, not '$supplies'"
    }
    return [lindex $supplies 0]
}

proc zarin::bench::parameter {limits name spec figures} {
    set root $zarin::size::root
    set path [dict get $limits path]
    set figure [zarin::limits::lookup $spec figure]
    if {![regexp {^(\w+)\.(\w+)$} $figure -> bench result]} {
        zarin::fail "$path: row $name has figure '$figure', where bench.result is expected"
    }
    set about [zarin::limits::lookup $spec about]
    if {$about eq ""} {
        set about $name
    }
    set stretch [dict get $spec stretch]

    # Sizes come from the layout and go to magic_area, whose results are
    # named area, width and height.
    set size [dict get $spec size]
    if {$size} {
        regsub {_um2?$} $result "" result
    } elseif {![file isfile [file join $root benches $bench.spice]]} {
        zarin::fail "$path: row $name is measured by $bench, which has no bench benches/$bench.spice"
    }

    # CACE takes a result's unit as the scale of a figure in SI units, where
    # the benches print in the unit of the figure's name (delay_ns in ns), so
    # the unit is shown in the display name only and limits compare as printed.
    set display $name
    if {[dict get $spec unit] ne ""} {
        append display " ([dict get $spec unit])"
    }
    set lines [list "  $name:" "    description: [text $about]" "    display: [text $display]"]
    lappend lines "    spec:" "      $result:"

    # limits
    set statistic [dict get $spec statistic]
    if {$statistic ni {"" mean}} {
        zarin::fail "$path: row $name takes the $statistic of its samples, which the datasheet cannot give"
    }
    set limited {}
    foreach {bound key sense} {min minimum above max maximum below} {
        if {![dict exists $spec $bound]} {
            continue
        }
        set entry [list value [number [dict get $spec $bound]]]
        if {$statistic eq "mean"} {
            # CACE averages the samples under typical, and judges the average
            # only where fail is true.
            set key typical
            lappend entry calculation average limit $sense fail [expr {$stretch ? "false" : "true"}]
        } elseif {$stretch} {
            lappend entry fail false
        }
        dict set limited $key $entry
    }
    foreach key {minimum typical maximum} {
        lappend lines "        $key:"
        if {![dict exists $limited $key]} {
            lappend lines "          value: any"
            continue
        }
        dict for {field value} [dict get $limited $key] {
            lappend lines "          $field: $value"
        }
    }

    # tool
    lappend lines "    tool:"
    if {$size} {
        lappend lines "      magic_area"
        return $lines
    }
    # The template writes every figure of the tran bench, one column each,
    # and a row reads its own column.
    if {$bench eq "tran"} {
        set column [lsearch -exact $figures $result]
        if {$column < 0} {
            zarin::fail "$path: row $name has figure $figure, which benches/tran.spice does not print"
        }
        set columns [lrepeat [llength $figures] null]
        lappend lines "      ngspice:" "        template: tran.sch" \
            "        variables: \[[join [lreplace $columns $column $column $result] {, }]\]"
    } else {
        lappend lines "      ngspice:" "        template: $bench.spice"
        if {$statistic ne ""} {
            lappend lines "        collate: iterations"
        }
        lappend lines "        variables: \[$result\]"
    }

    # conditions
    lappend lines {*}[conditions $limits $name $spec]
    return $lines
}

# The corners of a row as lists of processes and temperatures, which CACE
# runs in every pairing, and the row's own conditions.
proc zarin::bench::conditions {limits name spec} {
    set path [dict get $limits path]
    set corners [zarin::limits::lookup $spec corners]
    if {![llength $corners]} {
        set corners [dict get $limits corners]
    }
    set processes {}
    set temperatures {}
    foreach corner $corners {
        if {![dict exists $limits processes $corner] || ![dict exists $limits temperatures $corner]} {
            zarin::fail "$path: corner $corner gives no process or no temp"
        }
        set process [dict get $limits processes $corner]
        set temperature [dict get $limits temperatures $corner]
        if {$process ni $processes} {
            lappend processes $process
        }
        if {$temperature ni $temperatures} {
            lappend temperatures $temperature
        }
    }

    set lines {}
    if {[llength $processes] * [llength $temperatures] > [llength $corners]} {
        lappend lines "    # signoff runs this row at [join $corners {, }] only"
    }
    lappend lines "    conditions:" \
        "      corner:" "        enumerate: \[[join $processes {, }]\]" \
        "      temperature:" "        enumerate: \[[join [lmap value $temperatures {number $value}] {, }]\]"
    dict for {condition value} [zarin::limits::conditions $spec] {
        if {![string is double -strict $value]} {
            zarin::fail "$path: row $name sets $condition to '$value', where a number is expected"
        }
        lappend lines "      $condition:" "        typical: [number $value]"
    }
    if {[dict exists $spec samples]} {
        lappend lines "      iterations:" "        minimum: 1" \
            "        maximum: [number [dict get $spec samples]]" \
            "        step: linear" "        stepsize: 1"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# YAML values and paths
# ----------------------------------------------------------------------------

proc zarin::bench::text {value} {
    return "\"[string map [list \\ \\\\ \" \\\"] $value]\""
}

# PyYAML, which CACE reads with, takes 1e-11 for a string, so the mantissa
# of every exponent form is given a point (1.0e-11).
proc zarin::bench::number {value} {
    if {![string is double -strict $value]} {
        zarin::fail "'$value' is not a number"
    }
    if {[string is integer -strict $value]} {
        return $value
    }
    set text [format %.10g $value]
    if {[regexp {^(-?[0-9]+)(e.*)$} $text -> mantissa exponent]} {
        set text $mantissa.0$exponent
    }
    return $text
}
