# run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/matlo_ea.tcl
# writes build/layout/matlo_ea.gds

set top matlo_ea
set out build/layout
set sources {
    matlo_ea    spice/matlo_ea.spice
    matlo_ota   cells/matlo_ota.net
    matlo_bbgen cells/matlo_bbgen.net
}

# floorplan, bottom row first
# each row: name, style, tie net or {} for the devices' own body, devices as CELL:NAME
set floorplan {
    {sinks     interleave {matlo_ota:XMNA matlo_ota:XMNB}}
    {cascodes  interleave {matlo_ota:XMCA matlo_ota:XMCB}}
    {legs      legs       {{matlo_bbgen:XQP matlo_bbgen:XRP1 matlo_bbgen:XRP2 matlo_bbgen:XMP}
                           {matlo_bbgen:XQT matlo_bbgen:XRT1 matlo_bbgen:XRT2 matlo_bbgen:XMT}
                           {matlo_bbgen:XQC matlo_bbgen:XRC1 matlo_bbgen:XRC2 matlo_bbgen:XMC}
                           {matlo_ota:XMR0}}}
    {pair      centroid   {matlo_ota:XMPA matlo_ota:XMPB}}
    {tail      around     {matlo_ota:XMT matlo_ota:XMTR}}
    {pcascodes interleave {matlo_ota:XMKA matlo_ota:XMKB}}
    {loads     interleave {matlo_ota:XMLA matlo_ota:XMLB} {matlo_bbgen:XMEP}}
}

# rules and pitches in um
set grid 0.005
set longest 170.0
set gap(nmos) 1.0
set gap(pmos) 0.6
set ring_margin(nmos) 1.2
set ring_margin(pmos) 0.6
set ring_width 0.6
set track_pitch 0.8
set track_width 0.36
set stub_width 0.2
set band_gap 1.0
set channel_least 4.0
set segment_pitch 2.0
set cap_gap 4.0

# reading the device lists

proc fail {text} {
    puts stderr "matlo_ea layout: $text"
    quit -noprompt
    exit 1
}

proc microns {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[munpfk]?)} $text -> number unit]} {
        fail "cannot read the size '$text'"
    }
    set scale [dict get {meg 1e12 k 1e9 "" 1e6 m 1e3 u 1 n 1e-3 p 1e-6 f 1e-9} $unit]
    return [expr {double($number) * $scale}]
}

proc read_subckt {path name} {
    if {[catch {open $path} handle]} { fail "cannot open $path" }
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set inside 0
    set found {}
    foreach line [split $text "\n"] {
        regsub {;.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            dict set found ports [lrange $words 2 end]
            dict set found devices {}
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            dict lappend found devices [dict create name [lindex $words 0] model $model \
                nodes [lrange $nodes 0 end-1] params $params]
        }
    }
    if {![dict exists $found ports]} { fail "$path has no .subckt $name" }
    return $found
}

# every leaf device of matlo_ea, keyed CELL:NAME, with nodes named as in matlo_ea
proc leaf_devices {} {
    global sources top
    set devices [dict create]
    set caps {}
    set level [read_subckt [dict get $sources $top] $top]
    foreach instance [dict get $level devices] {
        set model [dict get $instance model]
        if {$model eq "cap_cmim"} {
            lappend caps $instance
            continue
        }
        if {![dict exists $sources $model]} {
            fail "$top: [dict get $instance name] ($model) has no place in the floorplan"
        }
        set cell [read_subckt [dict get $sources $model] $model]
        set map [dict create]
        foreach port [dict get $cell ports] node [dict get $instance nodes] {
            dict set map [string toupper $port] [string toupper $node]
        }
        foreach device [dict get $cell devices] {
            if {[dict get $device model] eq "cparasitic"} { continue }
            set nodes {}
            foreach node [dict get $device nodes] {
                set node [string toupper $node]
                lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : "[dict get $instance name]/$node"}]
            }
            dict set device nodes $nodes
            dict set device cell $model
            dict set devices "$model:[string toupper [dict get $device name]]" $device
        }
    }
    return [list [dict get $level ports] $devices $caps]
}

# drawing

proc ongrid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# cut with its landing pads; contacts in magic carry both metals
proc via {level x y} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {kind name x y params} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sg13g2::$kind $name {*}[dict merge [sg13g2::${kind}_defaults] $params]
    return [bounds $name]
}

proc bounds {name} {
    select cell $name
    set found [box values]
    select clear
    return $found
}

proc shift {name dx dy} {
    select cell $name
    if {abs($dy) > 0.001} { move [expr {$dy > 0 ? "n" : "s"}] [ongrid [expr {abs($dy)}]]um }
    if {abs($dx) > 0.001} { move [expr {$dx > 0 ? "e" : "w"}] [ongrid [expr {abs($dx)}]]um }
    select clear
}

# a device placed with its bounds' lower left at x and the row's base; returns its item
# rows are built apart, then moved into place, so that no two devices overlap while they are made
set serial 0
set row_base 0.0
proc item {kind x params} {
    global serial row_base
    set name "[string map {sg13_hv_ {}} $kind]_[incr serial]"
    lassign [place $kind $name $x $row_base $params] x1 y1 x2 y2
    shift $name [expr {$x - $x1}] [expr {$row_base - $y1}]
    return [dict create name $name bounds [bounds $name] pins {}]
}

# pins: x, y, direction to the channel, net, and whether a via1 must be added first
proc mos {spec x} {
    lassign $spec kind finger l nf drain gate source
    set unit [item $kind $x [list w $finger l $l nf $nf topc 1 botc 0 guard 0]]
    lassign [dict get $unit bounds] x1 y1
    set pitch [expr {$l + 0.38}]
    if {$kind eq "sg13_hv_pmos"} {
        set strip_x [expr {$x1 + 0.77}]
        set strip_y [expr {$y1 + 0.65}]
    } else {
        set strip_x [expr {$x1 + 0.15}]
        set strip_y [expr {$y1 + 0.21}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        dict lappend unit pins [list [expr {$strip_x + $k * $pitch}] [expr {$strip_y + 0.1}] down \
            [expr {$k % 2 ? $source : $drain}] 0]
    }
    for {set k 0} {$k < $nf} {incr k} {
        dict lappend unit pins [list [expr {$strip_x + ($k + 0.5) * $pitch}] [expr {$strip_y + $finger + 0.19}] up $gate 0]
    }
    return $unit
}

proc pnp {device x} {
    lassign [dict get $device nodes] collector base emitter
    set w [microns [dict get $device params w]]
    set l [microns [dict get $device params l]]
    set unit [item pnpMPA $x [list w $w l $l]]
    lassign [dict get $unit bounds] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    dict set unit pins [list \
        [list $cx $cy up $emitter 0] \
        [list $cx [expr {$cy - $l / 2 - 0.36}] down $base 1] \
        [list [expr {$cx - $w / 2 - 0.8}] [expr {$cy - $l / 2 - 1.695}] down $collector 1]]
    return $unit
}

proc kind_of {device} {
    set model [string tolower [dict get $device model]]
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
        fail "[dict get $device cell]: [dict get $device name] is a $model where a transistor is placed"
    }
    return $model
}

# a transistor as parts equal units: kind, finger width, l, fingers, drain, gate, source
proc parts_of {device parts} {
    set params [dict get $device params]
    set fingers [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    if {$fingers % $parts} {
        fail "[dict get $device cell]: [dict get $device name] has $fingers fingers, which do not split into $parts units"
    }
    lassign [dict get $device nodes] drain gate source
    set spec [list [kind_of $device] [expr {[microns [dict get $params w]] / $fingers}] \
        [microns [dict get $params l]] [expr {$fingers / $parts}] $drain $gate $source]
    return [lrepeat $parts $spec]
}

proc dummy {spec net} {
    return [lreplace $spec 4 6 $net $net $net]
}

proc body {devices} {
    set nets [lsort -unique [lmap device $devices {lindex [dict get $device nodes] 3}]]
    if {[llength $nets] != 1} {
        fail "[join [lmap device $devices {dict get $device name}] {, }] share a row but not a body ($nets)"
    }
    return [lindex $nets 0]
}

proc width_of {spec} {
    global gap
    lassign $spec kind finger l nf
    set kind [string map {sg13_hv_ {}} $kind]
    return [expr {$nf * ($l + 0.38) + 0.3 + ($kind eq "pmos" ? 1.24 : 0) + $gap($kind)}]
}

# unit sequences of one row style, as lines of specs
proc lines_of {style names} {
    global devices longest
    set found {}
    foreach name $names {
        if {![dict exists $devices $name]} { fail "the floorplan places $name, which the device lists do not hold" }
        lappend found [dict get $devices $name]
    }
    set tie [body $found]
    switch $style {
        interleave {
            lassign $found first second
            set fingers [dict get [dict get $first params] ng]
            set parts [expr {$fingers % 2 ? $fingers : $fingers / 2}]
            set a [parts_of $first $parts]
            set b [parts_of $second $parts]
            set width [expr {2 * $parts * [width_of [lindex $a 0]]}]
            set count [expr {int(ceil($width / $longest))}]
            set lines {}
            for {set line 0} {$line < $count} {incr line} {
                set sequence {}
                for {set k [expr {$line * $parts / $count}]} {$k < ($line + 1) * $parts / $count} {incr k} {
                    if {($k + $line) % 2} {
                        lappend sequence [lindex $b $k] [lindex $a $k]
                    } else {
                        lappend sequence [lindex $a $k] [lindex $b $k]
                    }
                }
                set end [dummy [lindex $a 0] $tie]
                lappend lines [list $end {*}$sequence $end]
            }
            return [list $tie $lines]
        }
        centroid {
            lassign $found first second
            set a [parts_of $first 4]
            set b [parts_of $second 4]
            set end [dummy [lindex $a 0] $tie]
            set lower [list $end [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1] $end]
            set upper [list $end [lindex $b 2] [lindex $a 2] [lindex $a 3] [lindex $b 3] $end]
            return [list $tie [list $lower $upper]]
        }
        around {
            lassign $found outer inner
            set middle [parts_of $inner 1]
            set unit_fingers [lindex $middle 0 3]
            set outer_fingers [dict get [dict get $outer params] ng]
            if {$outer_fingers % $unit_fingers} {
                fail "[dict get $outer name] does not split into units of [dict get $inner name]"
            }
            set ring [parts_of $outer [expr {$outer_fingers / $unit_fingers}]]
            set half [expr {[llength $ring] / 2}]
            set end [dummy [lindex $middle 0] $tie]
            return [list $tie [list [list $end {*}[lrange $ring 0 $half-1] {*}$middle {*}[lrange $ring $half end] $end]]]
        }
    }
    fail "unknown row style $style"
}

# resistors in series, each as b + 1 straight segments joined at alternate ends
proc chain {resistors x} {
    global segment_pitch
    set first [lrange [dict get [lindex $resistors 0] nodes] 0 1]
    if {[llength $resistors] > 1} {
        set next [lrange [dict get [lindex $resistors 1] nodes] 0 1]
        if {[lindex $first 0] in $next} { set first [lreverse $first] }
    }
    set node [lindex $first 0]
    set segment 0
    set items {}
    set pins {}
    set heads {}
    foreach resistor $resistors {
        lassign [dict get $resistor nodes] one two bulk
        if {$node ni [list $one $two]} { fail "[dict get $resistor name] is not in series with the resistor before it" }
        set far [expr {$node eq $one ? $two : $one}]
        set params [dict get $resistor params]
        set turns [expr {[dict exists $params b] ? int([dict get $params b]) : 0}]
        for {set k 0} {$k <= $turns} {incr k} {
            set unit [item rppd [expr {$x + $segment * $segment_pitch}] \
                [list w [microns [dict get $params w]] l [microns [dict get $params l]] bar 0 guard 0]]
            lassign [dict get $unit bounds] x1 y1 x2 y2
            set centre [expr {($x1 + $x2) / 2}]
            set low [list $centre [expr {$y1 + 0.15}]]
            set high [list $centre [expr {$y2 - 0.15}]]
            set entry [expr {$segment % 2 ? $high : $low}]
            set exit [expr {$segment % 2 ? $low : $high}]
            if {$segment == 0} {
                lappend pins [list {*}$entry [expr {$segment % 2 ? "up" : "down"}] $node 0]
            } else {
                lappend heads [list {*}$previous {*}$entry]
                if {$k == 0} {
                    set middle [expr {([lindex $previous 0] + [lindex $entry 0]) / 2}]
                    lappend pins [list $middle [lindex $entry 1] [expr {$segment % 2 ? "up" : "down"}] $node 0]
                }
            }
            set previous $exit
            set exit_side [expr {$segment % 2 ? "down" : "up"}]
            lappend items $unit
            incr segment
        }
        set node $far
    }
    lappend pins [list {*}$previous $exit_side $node 0]
    return [list $items $pins $heads $bulk]
}

proc line {specs x} {
    global gap
    set items {}
    foreach spec $specs {
        set unit [mos $spec $x]
        lappend items $unit
        set x [expr {[lindex [dict get $unit bounds] 2] + $gap([string map {sg13_hv_ {}} [lindex $spec 0]])}]
    }
    return $items
}

proc legs {groups} {
    global devices
    set x 0
    set items {}
    set pins {}
    set jumpers {}
    foreach group $groups {
        set resistors {}
        foreach name $group {
            if {![dict exists $devices $name]} { fail "the floorplan places $name, which the device lists do not hold" }
            set device [dict get $devices $name]
            switch -glob -- [string tolower [dict get $device model]] {
                pnpmpa {
                    set unit [pnp $device $x]
                    lappend items $unit
                    set x [expr {[lindex [dict get $unit bounds] 2] + 2.0}]
                }
                rppd { lappend resistors $device }
                sg13_hv_nmos {
                    if {[llength $resistors]} {
                        lassign [chain $resistors $x] segments more heads bulk
                        lappend items {*}$segments
                        lappend pins {*}$more
                        lappend jumpers {*}$heads
                        set x [expr {[lindex [dict get [lindex $segments end] bounds] 2] + 2.0}]
                        set resistors {}
                    }
                    if {[body [list $device]] ne "VSS"} { fail "[dict get $device name] has its body off VSS" }
                    set unit [mos [lindex [parts_of $device 1] 0] $x]
                    lappend items $unit
                    set x [expr {[lindex [dict get $unit bounds] 2] + 2.0}]
                }
                default { fail "[dict get $device name] ([dict get $device model]) has no place among the generator's legs" }
            }
        }
        if {[llength $resistors]} { fail "the resistors of [lindex $group 0] must come before the leg's sink" }
    }
    return [dict create kind nmos tie VSS items $items pins $pins jumpers $jumpers]
}

# building

# magic keeps running after a tcl error, so report it and leave with a failure
if {[catch {

    units microns
    drc off
    snap internal
    file mkdir $out

    lassign [leaf_devices] ports devices caps
    set placed [dict create]

    # every device of the lists must have a place, and every place a device
    set planned {}
    foreach row $floorplan {
        foreach group [lrange $row 2 end] {
            foreach entry $group { lappend planned {*}$entry }
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $planned} { fail "$name has no place in the floorplan" }
    }

    # cap plates from the kit's KLayout PCell, since magic's cap_cmim stops at 30 um
    set plate_nets {}
    set plate_sizes {}
    foreach cap $caps {
        lappend plate_nets [string toupper [lrange [dict get $cap nodes] 0 1]]
        lappend plate_sizes [list [microns [dict get $cap params w]] [microns [dict get $cap params l]]]
    }
    if {[llength [lsort -unique $plate_nets]] != 1 || [llength [lsort -unique $plate_sizes]] != 1} {
        fail "the cap_cmim plates of $top differ in size or nets, and one shared plate array cannot draw them"
    }
    lassign [lindex $plate_sizes 0] plate_w plate_l
    set plate_cell "plate_[string map {. p} $plate_w]_[string map {. p} $plate_l]"
    set plate_gds $out/$plate_cell.gds
    exec klayout -zz -r layout/cmim.py -rd w=$plate_w -rd l=$plate_l -rd name=$plate_cell -rd out=$plate_gds
    gds readonly true
    gds read $plate_gds

    cellname create $top
    load $top

    # rows at their own base, far below
    set rows {}
    foreach row $floorplan {
        lassign $row name style names extra
        set row_base [expr {$row_base - 300.0}]
        if {$style eq "legs"} {
            lappend rows [legs $names]
            continue
        }
        lassign [lines_of $style $names] tie lines
        set kind [string map {sg13_hv_ {}} [lindex $lines 0 0 0]]
        set last [expr {[llength $lines] - 1}]
        foreach specs $lines {
            set row_base [expr {$row_base - 300.0}]
            set items [line $specs 0]
            if {$extra ne "" && [incr last -1] < 0} {
                set x [expr {[lindex [dict get [lindex $items end] bounds] 2] + 2.0}]
                foreach name $extra {
                    set device [dict get $devices $name]
                    if {[body [list $device]] ne $tie} { fail "$name does not share the body $tie of its row" }
                    lappend items [mos [lindex [parts_of $device 1] 0] $x]
                    set x [expr {[lindex [dict get [lindex $items end] bounds] 2] + 2.0}]
                }
            }
            lappend rows [dict create kind $kind tie $tie items $items pins {} jumpers {}]
        }
    }

    # ring boxes and pins of each row, still at its base
    set index 0
    foreach row $rows {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach unit [dict get $row items] {
            lassign [dict get $unit bounds] a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
            dict set row pins [concat [dict get $row pins] [dict get $unit pins]]
        }
        set margin [expr {$ring_margin([dict get $row kind]) + $ring_width}]
        set outer [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
        dict set row ring $outer
        dict lappend row pins [list [expr {[lindex $outer 0] + 0.3}] [expr {[lindex $outer 3] - 0.3}] up [dict get $row tie] 1]
        lset rows $index $row
        incr index
    }

    # channels: below row c lie the up pins of row c - 1, then the down pins of row c
    set count [llength $rows]
    set y 0.0
    set bands {}
    for {set c 0} {$c <= $count} {incr c} {
        set low {}
        set high {}
        if {$c > 0} {
            foreach pin [dict get [lindex $rows $c-1] pins] {
                if {[lindex $pin 2] eq "up" && [lindex $pin 3] ni $low} { lappend low [lindex $pin 3] }
            }
        }
        if {$c < $count} {
            foreach pin [dict get [lindex $rows $c] pins] {
                if {[lindex $pin 2] eq "down" && [lindex $pin 3] ni $high} { lappend high [lindex $pin 3] }
            }
        }
        set height [expr {max($channel_least, 1.2 + ([llength $low] + [llength $high]) * $track_pitch + $band_gap)}]
        set tracks [dict create]
        set k 0
        foreach net $low {
            dict set tracks up,$net [expr {$y + 0.6 + ($k + 0.5) * $track_pitch}]
            incr k
        }
        set k 0
        foreach net $high {
            dict set tracks down,$net [expr {$y + $height - 0.6 - ($k + 0.5) * $track_pitch}]
            incr k
        }
        lappend bands $tracks
        set y [expr {$y + $height}]
        if {$c < $count} {
            set row [lindex $rows $c]
            set dy [expr {$y - [lindex [dict get $row ring] 1]}]
            foreach unit [dict get $row items] { shift [dict get $unit name] 0 $dy }
            dict set row pins [lmap pin [dict get $row pins] {lset pin 1 [expr {[lindex $pin 1] + $dy}]}]
            dict set row jumpers [lmap jumper [dict get $row jumpers] {
                list [lindex $jumper 0] [expr {[lindex $jumper 1] + $dy}] [lindex $jumper 2] [expr {[lindex $jumper 3] + $dy}]
            }]
            lassign [dict get $row ring] x1 y1 x2 y2
            dict set row ring [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
            lset rows $c $row
            set y [expr {$y2 + $dy}]
            puts "matlo_ea: row $c [dict get $row kind] [dict get $row tie] [ongrid [expr {$x2 - $x1}]] by [ongrid [expr {$y2 - $y1}]] um"
        }
    }
    set rows_top $y

    # trunks to the left of every ring, one for each net
    set left 1e9
    foreach row $rows { set left [expr {min($left, [lindex [dict get $row ring] 0])}] }
    set nets {}
    foreach port $ports { lappend nets [string toupper $port] }
    foreach tracks $bands {
        foreach key [dict keys $tracks] {
            set net [lindex [split $key ,] 1]
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set trunk_x [dict create]
    set k 0
    foreach net $nets {
        dict set trunk_x $net [expr {$left - 3.0 - $k * $track_pitch}]
        incr k
    }
    set reach [dict create]
    proc reach {net y} {
        global reach
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] low high
            dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set reach $net [list $y $y]
        }
    }

    # guard rings: substrate ties for nmos rows, well ties for pmos rows
    proc ring {outer kind} {
        global ring_width
        lassign $outer x1 y1 x2 y2
        set w $ring_width
        set diffusion [expr {$kind eq "pmos" ? "nsubdiff" : "psubdiff"}]
        set contact [expr {$kind eq "pmos" ? "nsubdiffcont" : "psubdiffcont"}]
        foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                                $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
            rect $diffusion $a $b $c $d
            rect metal1 $a $b $c $d
        }
        # contacts stop short of the corners, where the ring's via lands
        set m [expr {$w / 2}]
        set e [expr {$w + 0.4}]
        rect $contact [expr {$x1 + $e}] [expr {$y1 + $m - 0.17}] [expr {$x2 - $e}] [expr {$y1 + $m + 0.17}]
        rect $contact [expr {$x1 + $e}] [expr {$y2 - $m - 0.17}] [expr {$x2 - $e}] [expr {$y2 - $m + 0.17}]
        rect $contact [expr {$x1 + $m - 0.17}] [expr {$y1 + $e}] [expr {$x1 + $m + 0.17}] [expr {$y2 - $e}]
        rect $contact [expr {$x2 - $m - 0.17}] [expr {$y1 + $e}] [expr {$x2 - $m + 0.17}] [expr {$y2 - $e}]
    }

    set previous {}
    foreach row $rows {
        ring [dict get $row ring] [dict get $row kind]
        if {[dict get $row kind] eq "pmos"} {
            lassign [dict get $row ring] x1 y1 x2 y2
            rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
            if {$previous ne "" && [dict get $previous kind] eq "pmos" && [dict get $previous tie] eq [dict get $row tie]} {
                lassign [dict get $previous ring] a b c d
                rect nwell [expr {max($a, $x1) - 0.4}] [expr {$d}] [expr {min($c, $x2) + 0.4}] [expr {$y1}]
            }
        }
        foreach jumper [dict get $row jumpers] {
            lassign $jumper a b c d
            rect metal2 [expr {min($a, $c) - 0.15}] [expr {$b - 0.15}] [expr {max($a, $c) + 0.15}] [expr {$b + 0.15}]
        }
        set previous $row
    }

    # stubs on metal2 from each pin to its track, tracks on metal3, trunks on metal4
    set track_end [dict create]
    for {set c 0} {$c <= $count} {incr c} {
        set pins {}
        if {$c > 0} { lappend pins {*}[lmap pin [dict get [lindex $rows $c-1] pins] {expr {[lindex $pin 2] eq "up" ? $pin : [continue]}}] }
        if {$c < $count} { lappend pins {*}[lmap pin [dict get [lindex $rows $c] pins] {expr {[lindex $pin 2] eq "down" ? $pin : [continue]}}] }
        set tracks [lindex $bands $c]
        foreach pin $pins {
            lassign $pin x y direction net cut
            set ty [dict get $tracks $direction,$net]
            if {$cut} { via 1 $x $y }
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.1}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.1}]
            via 2 $x $ty
            set key $c,$direction,$net
            dict set track_end $key [expr {[dict exists $track_end $key] ? max([dict get $track_end $key], $x) : $x}]
        }
        dict for {key ty} $tracks {
            set net [lindex [split $key ,] 1]
            set tx [dict get $trunk_x $net]
            rect metal3 [expr {$tx - 0.18}] [expr {$ty - 0.18}] [expr {[dict get $track_end $c,$key] + 0.15}] [expr {$ty + 0.18}]
            via 3 $tx $ty
            reach $net $ty
        }
    }

    # miller capacitor: plates in a grid above the rows, joined on metal5 and topmetal1
    # metal5 wider than 30 um needs slits, so the bottom plates are joined by narrow straps
    lassign [lindex $plate_nets 0] plate_top plate_bottom
    set columns [expr {int(ceil(sqrt([llength $caps])))}]
    set pitch_x [expr {$plate_w + $cap_gap}]
    set pitch_y [expr {$plate_l + $cap_gap}]
    set base_x 0.0
    set base_y [expr {$rows_top + 4.0}]
    set k 0
    foreach cap $caps {
        set px [expr {$base_x + ($k % $columns) * $pitch_x}]
        set py [expr {$base_y + ($k / $columns) * $pitch_y}]
        box [ongrid $px]um [ongrid $py]um [ongrid $px]um [ongrid $py]um
        getcell $plate_cell
        set name "plate_[incr k]"
        identify $name
        lassign [bounds $name] a b
        shift $name [expr {$px - 0.6 - $a}] [expr {$py - 0.6 - $b}]
    }
    for {set n 0} {$n < $k} {incr n} {
        set px [expr {$base_x + ($n % $columns) * $pitch_x}]
        set py [expr {$base_y + ($n / $columns) * $pitch_y}]
        if {$n % $columns < $columns - 1 && $n + 1 < $k} {
            foreach layer {metal5 metal6} {
                rect $layer [expr {$px + $plate_w}] [expr {$py + $plate_l / 2 - 1}] [expr {$px + $pitch_x}] [expr {$py + $plate_l / 2 + 1}]
            }
        }
        if {$n + $columns < $k} {
            foreach layer {metal5 metal6} {
                rect $layer [expr {$px + $plate_w / 2 - 1}] [expr {$py + $plate_l}] [expr {$px + $plate_w / 2 + 1}] [expr {$py + $pitch_y}]
            }
        }
    }

    # bottom plates to their trunk on metal5, top plates to theirs on topmetal1
    foreach net [list $plate_top $plate_bottom] {
        if {![dict exists $trunk_x $net]} {
            dict set trunk_x $net [expr {$left - 3.0 - [dict size $trunk_x] * $track_pitch}]
        }
    }
    set bottom_y [expr {$base_y + 10.0}]
    set tx [dict get $trunk_x $plate_bottom]
    rect metal5 [expr {$tx - 0.4}] [expr {$bottom_y - 1.0}] [expr {$base_x}] [expr {$bottom_y + 1.0}]
    via 4 $tx $bottom_y
    reach $plate_bottom $bottom_y
    set top_y [expr {$base_y + 30.0}]
    set tx [dict get $trunk_x $plate_top]
    rect metal6 [expr {$tx - 1.0}] [expr {$top_y - 1.0}] [expr {$base_x + 2.0}] [expr {$top_y + 1.0}]
    rect metal5 [expr {$tx - 0.4}] [expr {$top_y - 0.4}] [expr {$tx + 0.4}] [expr {$top_y + 0.4}]
    rect via5 [expr {$tx - 0.31}] [expr {$top_y - 0.31}] [expr {$tx + 0.31}] [expr {$top_y + 0.31}]
    via 4 $tx $top_y
    reach $plate_top $top_y

    # trunks, and a label on each port and on the nets that benches probe
    dict for {net span} $reach {
        lassign $span low high
        set tx [dict get $trunk_x $net]
        if {$high - $low < 2.0} { set low [expr {$high - 2.0}] }
        rect metal4 [expr {$tx - 0.18}] [expr {$low - 0.15}] [expr {$tx + 0.18}] [expr {$high + 0.15}]
    }
    # a port that no device uses still gets a pin of its own
    set used {}
    foreach device [concat [dict values $devices] $caps] { lappend used {*}[string toupper [dict get $device nodes]] }
    foreach net [concat [lmap port $ports {string toupper $port}] {CSP NWP NWT}] {
        if {![dict exists $reach $net] && $net ni $used} {
            set tx [expr {$left - 3.0 - [dict size $trunk_x] * $track_pitch}]
            dict set trunk_x $net $tx
            rect metal4 [expr {$tx - 0.18}] [expr {$rows_top - 2.0}] [expr {$tx + 0.18}] $rows_top
            dict set reach $net [list [expr {$rows_top - 2.0}] $rows_top]
        }
        if {![dict exists $reach $net]} { fail "$net reaches no device in the floorplan" }
        set tx [dict get $trunk_x $net]
        set ty [lindex [dict get $reach $net] 1]
        box [ongrid [expr {$tx - 0.1}]]um [ongrid [expr {$ty - 0.1}]]um [ongrid [expr {$tx + 0.1}]]um [ongrid [expr {$ty + 0.1}]]um
        label $net c metal4
    }

    select top cell
    puts "matlo_ea: [box values]"
    gds write $out/$top.gds
    exec python3 layout/extblock.py $out/$top.gds
} message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
