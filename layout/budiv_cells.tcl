# SETTINGS
# Lengths in nm
namespace eval budiv {
    variable column 500
    variable track 700
    variable cell_gap 760
    variable express_span 30000
    variable express_gap 12000
    variable express_reach 6000
    variable express_pitch 1200
    variable devices {}
    variable cursor 0
    variable pins {}
    variable pin_places {}
    variable region 0
    variable vdd_rail {}
    variable vss_rail {}
}

proc budiv::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc budiv::paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc budiv::supply {net} {
    return [expr {$net in {vdd vss}}]
}

# DEVICE CELLS
# One generated cell for each type and width, with its gate pad on the channel's side. The generator draws
# contacts and first metal only. Its own Via1 on a narrow device lands 0.08 um from the gate pad (M2.b), so the
# vias are ours.

proc budiv::device_cell {type w} {
    variable made
    set key $type/$w
    if {[info exists made($key)]} {
        return $made($key)
    }
    if {$type eq "pmos"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type budiv_tmp w $w l 0.13 nf 1 m 1 {*}$contacts guard 0 full_metal 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    set made($key) [instance list celldef budiv_tmp]
    select cell budiv_tmp
    delete
    select clear
    return $made($key)
}

# PLACEMENT
# Leaf procedures append devices. A leaf ends with budiv::align, so that its PMOS and NMOS share one stretch of the row.

proc budiv::device {type name d g s w} {
    variable devices
    variable region

    # A supply terminal faces a neighbour's supply terminal where it can, since two sides without a column pack
    # closer than sides with one
    set last [last_device $type]
    set facing [expr {$last ne "" && [supply [dict get $last s]]}]
    if {[supply $d] != [supply $s] && [supply $d] != $facing} {
        lassign [list $s $d] d s
    }
    dict set device region $region
    dict set device type $type
    dict set device name $name
    dict set device d $d
    dict set device g $g
    dict set device s $s
    dict set device w $w
    dict set device x [expr {[row_end $type] + 260 + [side_width $d]}]
    lappend devices $device
}

# Half the width of a device on one side: to its column, or to its active area where the terminal is a supply
proc budiv::side_width {net} {
    variable column
    return [expr {[supply $net] ? 435 : $column + 100}]
}

proc budiv::last_device {type} {
    variable devices
    variable cursor
    for {set i [expr {[llength $devices] - 1}]} {$i >= 0} {incr i -1} {
        set device [lindex $devices $i]
        if {[dict get $device type] eq $type} {
            if {[dict get $device x] < $cursor} {
                return ""
            }
            return $device
        }
    }
    return ""
}

proc budiv::pmos {name d g s w} {
    device pmos $name $d $g $s $w
}

proc budiv::nmos {name d g s w} {
    device nmos $name $d $g $s $w
}

proc budiv::row_end {type} {
    variable devices
    variable cursor
    set end [expr {$cursor - 260}]
    foreach device $devices {
        if {[dict get $device type] eq $type} {
            set end [expr {max($end, [dict get $device x] + [side_width [dict get $device s]])}]
        }
    }
    return $end
}

proc budiv::align {} {
    variable cursor
    variable cell_gap
    variable region
    incr region
    set cursor [expr {max([row_end pmos], [row_end nmos]) + $cell_gap}]
}

# A port with no device on it (word_hi1 to word_hi6) gets a stub of track at the current place in the row
proc budiv::pin_stub {net} {
    variable pins
    variable cursor
    lappend pins [list $net $cursor]
    set cursor [expr {$cursor + 600}]
}

# DEVICE GEOMETRY
# Measured from the generator's cells: the active area sits 0.095 um off the cell's origin, away from the gate pad,
# and a 0.15 um device is drawn with 0.3 um of active under its contacts.

proc budiv::active_height {w} {
    return [expr {max(round($w * 1000), 300)}]
}

proc budiv::contact_x {w} {
    return [expr {round($w * 1000) < 300 ? 285 : 255}]
}

# Towards the channel: down from the PMOS row, up from the NMOS row
proc budiv::toward {device} {
    return [expr {[dict get $device type] eq "pmos" ? -1 : 1}]
}

# Devices line up on the channel's side, so that columns are no longer than their device. Each leaf's rows stand
# just clear of the tracks that pass it.
proc budiv::active_span {device} {
    set h [active_height [dict get $device w]]
    if {[dict get $device type] eq "pmos"} {
        return [list [dict get $device floor] [expr {[dict get $device floor] + $h}]]
    }
    return [list [expr {[dict get $device ceiling] - $h}] [dict get $device ceiling]]
}

# Near is the rail's side of the active area, far the channel's
proc budiv::edges {device} {
    lassign [active_span $device] bottom top
    if {[toward $device] < 0} {
        return [list $top $bottom]
    }
    return [list $bottom $top]
}

proc budiv::origin_offset {device} {
    set offset [expr {round([dict get $device w] * 1000) < 300 ? 135 : 95}]
    return [expr {-[toward $device] * $offset}]
}

# Each terminal's column: drain left, gate centre, source right. A supply terminal has none.
proc budiv::columns {device} {
    variable column
    set x [dict get $device x]
    set found {}
    foreach {terminal dx} [list d -$column g 0 s $column] {
        set net [dict get $device $terminal]
        if {![supply $net]} {
            lappend found [list $net [expr {$x + $dx}] $device $terminal]
        }
    }
    return $found
}

# DRAW ONE DEVICE
# The via of a source or drain sits on the rail side, so its column passes the gate pad at 0.22 um. PMOS columns
# are Metal2 and NMOS columns Metal4, so the two rows share the channel without meeting: an NMOS terminal climbs
# to Metal4 through pads of Metal2 and Metal3 drawn to their minimum area.

proc budiv::draw_device {device} {
    variable column
    set type [dict get $device type]
    set w [dict get $device w]
    set x [dict get $device x]
    set sign [toward $device]
    lassign [active_span $device] bottom top
    lassign [edges $device] near far
    set centre [expr {($bottom + $top) / 2}]
    getcell [device_cell $type $w] child 0 0 parent [um $x] [um [expr {$centre - [origin_offset $device]}]]
    set rail [expr {$type eq "pmos" ? [dict get $device vdd] : [dict get $device vss]}]

    # Source and drain
    set xs [contact_x $w]
    foreach {terminal side} {d -1 s 1} {
        set net [dict get $device $terminal]
        set xc [expr {$x + $side * $xs}]
        if {[supply $net]} {
            paint_box metal1 [expr {$xc - 130}] $rail [expr {$xc + 130}] [expr {$near + $sign * 170}]
            continue
        }
        set via [expr {$near - $sign * 50}]
        set xcol [expr {$x + $side * $column}]
        paint_box metal1 [expr {$xc - 130}] [expr {$near - $sign * 200}] [expr {$xc + 130}] [expr {$near + $sign * 170}]
        paint_box metal2 [expr {$xc - $side * 100}] [expr {$via - 150}] [expr {$xcol + $side * 100}] [expr {$via + 150}]
        paint_box via1 [expr {$xc - 100}] [expr {$via - 100}] [expr {$xc + 100}] [expr {$via + 100}]
        if {$type eq "nmos"} {
            paint_box metal2 [expr {$xcol - 100}] [expr {$via - $sign * 400}] [expr {$xcol + 100}] $via
            stack $xcol $via $sign
        }
    }

    # Gate pad, lengthened for its via
    if {![supply [dict get $device g]]} {
        set via [expr {$far + $sign * 320}]
        paint_box metal1 [expr {$x - 130}] [expr {$far + $sign * 140}] [expr {$x + 130}] [expr {$far + $sign * 500}]
        paint_box via1 [expr {$x - 100}] [expr {$via - 100}] [expr {$x + 100}] [expr {$via + 100}]
        if {$type eq "nmos"} {
            paint_box metal2 [expr {$x - 190}] [expr {$via - 190}] [expr {$x + 190}] [expr {$via + 190}]
            stack $x $via 0
        }
    }
}

# Via2 and Via3 on an NMOS terminal, with a Metal3 pad of minimum area: a strip that reaches away from the
# channel, or a square on a gate
proc budiv::stack {x y reach} {
    paint_box via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    if {$reach == 0} {
        paint_box metal3 [expr {$x - 190}] [expr {$y - 190}] [expr {$x + 190}] [expr {$y + 190}]
    } else {
        paint_box metal3 [expr {$x - 100}] [expr {$y + $reach * 150}] [expr {$x + 100}] [expr {$y - $reach * 610}]
    }
    paint_box via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# The end of a terminal's column at the device
proc budiv::column_start {device terminal} {
    lassign [edges $device] near far
    set sign [toward $device]
    if {$terminal eq "g"} {
        return [expr {$far + $sign * 170}]
    }
    return [expr {$near - $sign * 200}]
}

# CHANNEL
# Every net gets one Metal3 track in the channel between the rows. Longest nets are placed first, each on the free
# track nearest the middle, shifted a little towards the row that holds most of its terminals. Nets then gather
# in the middle wherever few of them pass, and the rows there close in on them.

proc budiv::terminals {} {
    variable devices
    set found {}
    foreach device $devices {
        foreach entry [columns $device] {
            dict lappend found [lindex $entry 0] [list [lindex $entry 1] [toward $device]]
        }
    }
    return $found
}

proc budiv::spans {} {
    set spans {}
    foreach {net entries} [terminals] {
        foreach entry $entries {
            dict lappend spans $net [lindex $entry 0]
        }
    }
    return $spans
}

proc budiv::density {intervals} {
    set ends {}
    foreach entry [lsort -integer -index 1 $intervals] {
        lassign $entry net left right
        set found -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 250 <= $left} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            lappend ends $right
        } else {
            lset ends $found $right
        }
    }
    return [llength $ends]
}

proc budiv::free {taken left right} {
    foreach interval $taken {
        lassign $interval x1 x2
        if {$left < $x2 + 250 && $x1 < $right + 250} {
            return 0
        }
    }
    return 1
}

# Places between leaves, where no column stands, for the risers of express lines
proc budiv::slots {} {
    variable devices
    foreach device $devices {
        set r [dict get $device region]
        set x1 [expr {[dict get $device x] - [side_width [dict get $device d]]}]
        set x2 [expr {[dict get $device x] + [side_width [dict get $device s]]}]
        if {![info exists from($r)]} {
            set from($r) $x1
            set to($r) $x2
        }
        set from($r) [expr {min($from($r), $x1)}]
        set to($r) [expr {max($to($r), $x2)}]
    }
    set regions [lsort -integer [array names from]]
    set found {}
    for {set i 1} {$i < [llength $regions]} {incr i} {
        lappend found [expr {($to([lindex $regions $i-1]) + $from([lindex $regions $i])) / 2}]
    }
    return $found
}

# A long net is cut where its terminals leave a wide gap. Each piece keeps a track of its own, and a Metal4 riser
# between two leaves joins it to a Metal5 line over the channel, so that the channel carries no long net past
# leaves it does not serve.
proc budiv::pieces {xs slots taken} {
    variable express_gap
    variable express_reach
    set xs [lsort -integer $xs]
    set groups [list [list [lindex $xs 0]]]
    foreach x [lrange $xs 1 end] {
        if {$x - [lindex $groups end end] > $express_gap} {
            lappend groups [list $x]
        } else {
            lset groups end [concat [lindex $groups end] $x]
        }
    }
    if {[llength $groups] < 2} {
        return {}
    }
    set found {}
    foreach group $groups {
        set low [lindex $group 0]
        set high [lindex $group end]
        set centre [expr {($low + $high) / 2}]
        set best ""
        foreach slot $slots {
            if {$slot in $taken || $slot < $low - $express_reach || $slot > $high + $express_reach} {
                continue
            }
            if {$best eq "" || abs($slot - $centre) < abs($best - $centre)} {
                set best $slot
            }
        }
        if {$best eq ""} {
            return {}
        }
        lappend taken $best
        lappend found [list $low $high $best]
    }
    return $found
}

proc budiv::channel {} {
    variable pins
    variable express_span
    set intervals {}
    set lean {}
    set risers {}
    set slots [slots]
    set taken {}
    foreach {net entries} [terminals] {
        set xs {}
        set balance 0
        foreach entry $entries {
            lappend xs [lindex $entry 0]
            incr balance [expr {-[lindex $entry 1]}]
        }
        set pieces {}
        if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] > $express_span} {
            set pieces [pieces $xs $slots $taken]
        }
        if {$pieces eq ""} {
            set pieces [list [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] ""]]
        }
        set k 0
        foreach piece $pieces {
            lassign $piece low high slot
            if {$slot ne ""} {
                lappend taken $slot
                dict lappend risers $net [list $slot $net#$k]
                set low [expr {min($low, $slot)}]
                set high [expr {max($high, $slot)}]
            }
            set left [expr {$low - 150}]
            set right [expr {max($high + 150, $left + 800)}]
            lappend intervals [list $net#$k $left $right]
            dict set lean $net#$k $balance
            incr k
        }
    }
    foreach pin $pins {
        lassign $pin net x
        lappend intervals [list $net#0 $x [expr {$x + 800}]]
        dict set lean $net#0 0
    }
    set count [density $intervals]

    # Longest first
    set order [lsort -decreasing -command {apply {{a b} {
        expr {([lindex $a 2] - [lindex $a 1]) > ([lindex $b 2] - [lindex $b 1]) ? 1 :
              ([lindex $a 2] - [lindex $a 1]) < ([lindex $b 2] - [lindex $b 1]) ? -1 : 0}
    }}} $intervals]
    set used [lrepeat $count {}]
    set assigned {}
    foreach entry $order {
        lassign $entry key left right
        set balance [dict get $lean $key]
        set wanted [expr {$count / 2 + ($balance > 0 ? 2 : $balance < 0 ? -2 : 0)}]
        set best -1
        for {set i 0} {$i < [llength $used]} {incr i} {
            if {[free [lindex $used $i] $left $right] && ($best < 0 || abs($i - $wanted) < abs($best - $wanted))} {
                set best $i
            }
        }
        if {$best < 0} {
            set best [llength $used]
            lappend used {}
        }
        lset used $best [concat [lindex $used $best] [list [list $left $right]]]
        dict set assigned $key [list $best $left $right]
    }
    return [dict create tracks $assigned risers $risers]
}

# The piece of a net's track that serves a place
proc budiv::piece_at {tracks net x} {
    foreach key [dict keys $tracks $net#*] {
        lassign [dict get $tracks $key] index left right
        if {$left <= $x && $x <= $right} {
            return $key
        }
    }
    error "no track of $net at $x"
}

# ROUTE AND DRAW
# Packs the channel, sets each leaf's rows and rails around the tracks that pass it, draws every device, the rails
# with their ties, the well, columns and tracks, and returns the track of each net for labels.

proc budiv::build {} {
    variable devices
    variable track
    variable vdd_rail
    variable vss_rail

    # Tracks passing each leaf
    set routes [channel]
    set tracks [dict get $routes tracks]
    set p_height 0
    set n_height 0
    foreach device $devices {
        set h [active_height [dict get $device w]]
        if {[dict get $device type] eq "pmos"} {
            set p_height [expr {max($p_height, $h)}]
        } else {
            set n_height [expr {max($n_height, $h)}]
        }
        set r [dict get $device region]
        set x1 [expr {[dict get $device x] - [side_width [dict get $device d]]}]
        set x2 [expr {[dict get $device x] + [side_width [dict get $device s]]}]
        if {![info exists from($r)]} {
            set from($r) $x1
            set to($r) $x2
        }
        set from($r) [expr {min($from($r), $x1)}]
        set to($r) [expr {max($to($r), $x2)}]
    }
    set regions [lsort -integer [array names from]]
    foreach r $regions {
        set low {}
        set high {}
        foreach {net entry} $tracks {
            lassign $entry index x1 x2
            if {$x1 < $to($r) && $from($r) < $x2} {
                set low [expr {$low eq "" ? $index : min($low, $index)}]
                set high [expr {$high eq "" ? $index : max($high, $index)}]
            }
        }
        set floor($r) [expr {$high * $track + 550}]
        set ceiling($r) [expr {$low * $track - 900}]
        set vdd($r) [list [expr {$floor($r) + $p_height + 600}] [expr {$floor($r) + $p_height + 1400}]]
        set vss($r) [list [expr {$ceiling($r) - $n_height - 1400}] [expr {$ceiling($r) - $n_height - 600}]]
    }
    set vdd_rail $vdd([lindex $regions 0])
    set vss_rail $vss([lindex $regions 0])

    # Devices
    set placed {}
    foreach device $devices {
        set r [dict get $device region]
        dict set device floor $floor($r)
        dict set device ceiling $ceiling($r)
        dict set device vdd [lindex $vdd($r) 0]
        dict set device vss [lindex $vss($r) 1]
        draw_device $device
        lappend placed $device
    }
    set devices $placed

    # Tracks
    set places {}
    set left [expr {$from([lindex $regions 0]) - 300}]
    set right [expr {$to([lindex $regions end]) + 300}]
    foreach {key entry} $tracks {
        lassign $entry index x1 x2
        set y [expr {$index * $track}]
        dict set places $key $y
        paint_box metal3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
    }

    # Columns
    foreach device $devices {
        set sign [toward $device]
        set metal [expr {$sign < 0 ? "metal2" : "metal4"}]
        set via [expr {$sign < 0 ? "via2" : "via3"}]
        foreach entry [columns $device] {
            lassign $entry net x - terminal
            set y [dict get $places [piece_at $tracks $net $x]]
            set start [column_start $device $terminal]
            set end [expr {$y + $sign * 150}]

            # A short column is lengthened past its track to the minimum area of Metal2
            if {abs($end - $start) < 750} {
                set end [expr {$start + $sign * 750}]
            }
            paint_box $metal [expr {$x - 100}] $start [expr {$x + 100}] $end
            paint_box $via [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        }
    }

    # Express lines
    variable express_pitch
    set lines {}
    foreach {net list} [dict get $routes risers] {
        set xs {}
        foreach riser $list {
            lappend xs [lindex $riser 0]
        }
        lappend lines [list $net [expr {[tcl::mathfunc::min {*}$xs] - 150}] [expr {[tcl::mathfunc::max {*}$xs] + 150}]]
    }
    set ends {}
    foreach line [lsort -integer -index 1 $lines] {
        lassign $line net x1 x2
        set found -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 250 <= $x1} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            set found [llength $ends]
            lappend ends $x2
        } else {
            lset ends $found $x2
        }
        set y5 [expr {$found * $express_pitch}]
        paint_box metal5 $x1 [expr {$y5 - 100}] $x2 [expr {$y5 + 100}]
        foreach riser [dict get $routes risers $net] {
            lassign $riser x key
            set y3 [dict get $places $key]
            set y1 [expr {min($y3, $y5) - 150}]
            set y2 [expr {max(max($y3, $y5) + 150, $y1 + 750)}]
            paint_box metal4 [expr {$x - 100}] $y1 [expr {$x + 100}] $y2
            paint_box via3 [expr {$x - 100}] [expr {$y3 - 100}] [expr {$x + 100}] [expr {$y3 + 100}]
            paint_box via4 [expr {$x - 100}] [expr {$y5 - 100}] [expr {$x + 100}] [expr {$y5 + 100}]
        }
    }

    # Rails and ties
    # A tie strip under each rail over every leaf keeps every N+ area within 4 um of a tie (LU.b). Where two leaves
    # have their rails at different heights, a strip of Metal1 in the gap between them joins the rails.
    set count [llength $regions]
    for {set i 0} {$i < $count} {incr i} {
        set r [lindex $regions $i]
        set x1 [expr {$i == 0 ? $left : ($from($r) + $to([lindex $regions $i-1])) / 2}]
        set x2 [expr {$i == $count - 1 ? $right : ($to($r) + $from([lindex $regions $i+1])) / 2}]
        lassign $vdd($r) y1 y2
        paint_box nwell [expr {$x1 - 300}] [expr {$floor($r) - 400}] [expr {$x2 + 300}] [expr {$y2 + 400}]
        paint_box nsd [expr {$x1 + 300}] [expr {$y1 + 50}] [expr {$x2 - 300}] [expr {$y2 - 50}]
        paint_box nsc [expr {$x1 + 500}] [expr {$y1 + 250}] [expr {$x2 - 500}] [expr {$y2 - 250}]
        paint_box metal1 $x1 $y1 $x2 $y2
        lassign $vss($r) y1 y2
        paint_box psd [expr {$x1 + 300}] [expr {$y1 + 50}] [expr {$x2 - 300}] [expr {$y2 - 50}]
        paint_box psc [expr {$x1 + 500}] [expr {$y1 + 250}] [expr {$x2 - 500}] [expr {$y2 - 250}]
        paint_box metal1 $x1 $y1 $x2 $y2
        if {$i > 0} {
            set before [lindex $regions $i-1]
            foreach rail {vdd vss} {
                set y1 [expr {min([lindex [set ${rail}($r)] 0], [lindex [set ${rail}($before)] 0])}]
                set y2 [expr {max([lindex [set ${rail}($r)] 1], [lindex [set ${rail}($before)] 1])}]
                paint_box metal1 [expr {$x1 - 100}] $y1 [expr {$x1 + 100}] $y2
            }
        }
    }

    return [dict create tracks $tracks places $places left $left right $right]
}

# PORTS
# Labels in the order of the schematic's .subckt line. vdd and vss label the rails, every other port its track.

proc budiv::label_ports {layout ports} {
    variable vdd_rail
    variable vss_rail
    set tracks [dict get $layout tracks]
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "vdd" || $net eq "vss"} {
            set rail [set ${net}_rail]
            set x [expr {[dict get $layout left] + 200}]
            set y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
            set layer metal1
        } else {
            set x [pin_place $net]
            if {[catch {piece_at $tracks $net $x} key]} {
                set key [lindex [dict keys $tracks $net#*] 0]
                set x [expr {[lindex [dict get $tracks $key] 1] + 150}]
            }
            set y [dict get $layout places $key]
            set layer metal3
        }
        box [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
        label $net c $layer
        port make $index
    }
}

# A port's label goes on its track above a chosen device, or else at the track's left end
proc budiv::pin_at {net x} {
    variable pin_places
    dict set pin_places $net $x
}

proc budiv::pin_place {net} {
    variable pins
    variable pin_places
    if {[dict exists $pin_places $net]} {
        return [dict get $pin_places $net]
    }
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {
            return [expr {[lindex $pin 1] + 400}]
        }
    }
    return [tcl::mathfunc::min {*}[dict get [spans] $net]]
}

# LEAF CELLS
# Each takes its instance name and the nets on its ports, as in the schematic. Inner nets are named instance_net.

proc budiv::tff0 {name clk gq ck rq enb q y} {
    set n ${name}_
    pmos ${n}mp1 ${n}x $q vdd 0.6
    pmos ${n}mpva ${n}vg $gq vdd 5
    pmos ${n}mpvb ${n}vg $gq vdd 5
    pmos ${n}mp2ba ${n}b $clk ${n}vg 3
    pmos ${n}mp2bb ${n}b $clk ${n}vg 3
    pmos ${n}mp2aa $y ${n}x ${n}b 3
    pmos ${n}mp2ab $y ${n}x ${n}b 3
    pmos ${n}mp3aa ${n}c $y ${n}vg 3
    pmos ${n}mp3ab ${n}c $y ${n}vg 3
    pmos ${n}mp3ba $q $clk ${n}c 3
    pmos ${n}mp3bb $q $clk ${n}c 3
    pmos ${n}mpa1 ${n}gb $rq ${n}pa 2
    pmos ${n}mpa4 ${n}pa $enb vdd 2
    pmos ${n}mpa2 ${n}gb $ck vdd 2
    pmos ${n}mpa3 ${n}g ${n}gb vdd 3
    nmos ${n}mn1a ${n}a $q vss 0.6
    nmos ${n}mn1b ${n}x $clk ${n}a 0.6
    nmos ${n}mnv ${n}vg $gq vss 1
    nmos ${n}mn2 $y $clk vss 0.8
    nmos ${n}mne $y $enb vss 0.3
    nmos ${n}mn3 $q $y vss 1.6
    nmos ${n}mna1 ${n}gb $ck ${n}g1 4
    nmos ${n}mna2 ${n}g1 $rq vss 4
    nmos ${n}mna4 ${n}g1 $enb vss 1
    nmos ${n}mna3 ${n}g ${n}gb vss 1.2
    nmos ${n}mnra $q ${n}g vss 1.6
    nmos ${n}mnrb $q ${n}g vss 1.6
    align
}

proc budiv::tffp {name ck rstb rqb o y} {
    set n ${name}_
    pmos ${n}mp1a ${n}a $o vdd 0.6
    pmos ${n}mp1b ${n}x $ck ${n}a 0.6
    pmos ${n}mp2 $y $ck vdd 0.8
    pmos ${n}mp3 $o $y vdd 4
    pmos ${n}mpr $o $rstb vdd 1.2
    pmos ${n}mpr2 $o $rqb vdd 1.2
    nmos ${n}mn1 ${n}x $o vss 0.6
    nmos ${n}mn2a $y ${n}x ${n}b 3
    nmos ${n}mn2b ${n}b $ck vss 3
    nmos ${n}mn3a $o $ck ${n}c 2
    nmos ${n}mn3b ${n}c $y vss 2
    align
}

proc budiv::tffu {name ck rst rstb o} {
    set n ${name}_
    pmos ${n}mp1a ${n}a $o vdd 0.6
    pmos ${n}mp1b ${n}x $ck ${n}a 0.6
    pmos ${n}mp2 ${n}y $ck vdd 0.8
    pmos ${n}mp3 $o ${n}y vdd 1.6
    pmos ${n}mpr $o $rstb vdd 1.2
    nmos ${n}mn1 ${n}x $o vss 0.6
    nmos ${n}mn2a ${n}y ${n}x ${n}b 2
    nmos ${n}mn2b ${n}b $ck vss 2
    nmos ${n}mn3a $o $ck ${n}c 1.2
    nmos ${n}mn3b ${n}c ${n}y vss 1.2
    nmos ${n}mnr ${n}y $rst vss 1.2
    align
}

proc budiv::hff {name ck d rst rstb qb} {
    set n ${name}_
    pmos ${n}mp1a ${n}a $d vdd 1
    pmos ${n}mp1b ${n}x $ck ${n}a 1
    pmos ${n}mp2 ${n}y $ck vdd 0.8
    pmos ${n}mp3 $qb ${n}y vdd 2
    pmos ${n}mpr $qb $rstb vdd 1.2
    nmos ${n}mn1 ${n}x $d vss 0.6
    nmos ${n}mn2a ${n}y ${n}x ${n}b 2
    nmos ${n}mn2b ${n}b $ck vss 2
    nmos ${n}mn3a $qb $ck ${n}c 1.6
    nmos ${n}mn3b ${n}c ${n}y vss 1.6
    nmos ${n}mnr ${n}y $rst vss 1.2
    align
}

proc budiv::xnorf {name b bb w x} {
    set n ${name}_
    pmos ${n}mpw ${n}wb $w vdd 0.6
    pmos ${n}mp1 $x ${n}wb $b 1.6
    pmos ${n}mp2 $x $w $bb 1.6
    nmos ${n}mnw ${n}wb $w vss 0.3
    nmos ${n}mn1 $x $w $b 1.6
    nmos ${n}mn2 $x ${n}wb $bb 1.6
    align
}

proc budiv::dff {name ck d en qb} {
    set n ${name}_
    pmos ${n}mp1a ${n}a $d vdd 2
    pmos ${n}mp1b ${n}x $ck ${n}a 2
    pmos ${n}mp2 ${n}y $ck vdd 1
    pmos ${n}mp3 $qb ${n}y vdd 2
    pmos ${n}mpr $qb $en vdd 1
    nmos ${n}mn1 ${n}x $d vss 1
    nmos ${n}mn2a ${n}y ${n}x ${n}b 2
    nmos ${n}mn2b ${n}b $ck vss 2
    nmos ${n}mn3a $qb $ck ${n}c 2
    nmos ${n}mn3b ${n}c ${n}y vss 2
    align
}

proc budiv::wsel {name sel selb hi lo w wb} {
    set n ${name}_
    pmos ${n}mp1 ${n}p1 $sel vdd 3
    pmos ${n}mp2 ${n}p1 $hi vdd 3
    pmos ${n}mp3 $wb $selb ${n}p1 3
    pmos ${n}mp4 $wb $lo ${n}p1 3
    pmos ${n}mp5 $w $wb vdd 4
    nmos ${n}mn1 $wb $sel ${n}n1 2
    nmos ${n}mn2 ${n}n1 $hi vss 2
    nmos ${n}mn3 $wb $selb ${n}n2 2
    nmos ${n}mn4 ${n}n2 $lo vss 2
    nmos ${n}mn5 $w $wb vss 2
    align
}

proc budiv::xnor {name b bb w x} {
    set n ${name}_
    pmos ${n}mpw ${n}wb $w vdd 0.6
    pmos ${n}mp1 $x ${n}wb $b 0.8
    pmos ${n}mp2 $x $w $bb 0.8
    nmos ${n}mnw ${n}wb $w vss 0.3
    nmos ${n}mn1 $x $w $b 0.8
    nmos ${n}mn2 $x ${n}wb $bb 0.8
    align
}

proc budiv::inv {name a y} {
    set n ${name}_
    pmos ${n}mp $y $a vdd 1.6
    nmos ${n}mn $y $a vss 0.8
    align
}
