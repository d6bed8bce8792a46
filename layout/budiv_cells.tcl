# DRAWING RULES
# Lengths in nm. The kit's generator draws each transistor with its contacts and first metal only. Vias, columns
# and tracks are ours, because the generator's own Via1 on a narrow device lands 0.08 um from its gate pad (M2.b).

namespace eval budiv {
    variable vdd_rail {500 1300}
    variable vss_rail {-1300 -500}
    variable p_bottom 1900
    variable n_top -1900
    variable pitch 1300
    variable column 420
    variable track 440
    variable link 440
    variable cell_gap 400
    variable devices {}
    variable cursor 0
    variable pins {}
    variable pin_places {}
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
# One generated cell for each type, width and choice of contacts

proc budiv::device_cell {type w} {
    variable made
    set key $type/$w
    if {[info exists made($key)]} {
        return $made($key)
    }
    if {$type eq "pmos"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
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
    variable cursor
    variable pitch
    dict set device type $type
    dict set device name $name
    dict set device d $d
    dict set device g $g
    dict set device s $s
    dict set device w $w
    dict set device x [expr {[row_end $type] + $pitch / 2}]
    lappend devices $device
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
    variable pitch
    set end $cursor
    foreach device $devices {
        if {[dict get $device type] eq $type} {
            set end [expr {max($end, [dict get $device x] + $pitch / 2)}]
        }
    }
    return $end
}

proc budiv::align {} {
    variable cursor
    variable cell_gap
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

proc budiv::active_span {device} {
    variable p_bottom
    variable n_top
    set h [active_height [dict get $device w]]
    if {[dict get $device type] eq "pmos"} {
        return [list $p_bottom [expr {$p_bottom + $h}]]
    }
    return [list [expr {$n_top - $h}] $n_top]
}

proc budiv::origin_offset {device} {
    set offset [expr {round([dict get $device w] * 1000) < 300 ? 135 : 95}]
    return [expr {[dict get $device type] eq "pmos" ? -$offset : $offset}]
}

# Each terminal's column: drain left, gate centre, source right. A supply terminal has none.
proc budiv::columns {device} {
    variable column
    set x [dict get $device x]
    set found {}
    foreach {terminal dx} [list d -$column g 0 s $column] {
        set net [dict get $device $terminal]
        if {![supply $net]} {
            lappend found [list $net [expr {$x + $dx}] [dict get $device type] $terminal]
        }
    }
    return $found
}

# DRAW ONE DEVICE
# The via of a source or drain sits on the rail side, so its column passes the gate pad at 0.22 um.

proc budiv::draw_device {device} {
    variable vdd_rail
    variable vss_rail
    set type [dict get $device type]
    set w [dict get $device w]
    set x [dict get $device x]
    lassign [active_span $device] bottom top
    set centre [expr {($bottom + $top) / 2}]
    getcell [device_cell $type $w] child 0 0 parent [um $x] [um [expr {$centre - [origin_offset $device]}]]

    if {$type eq "pmos"} {
        set sign 1
        set rail_edge [lindex $vdd_rail 1]
        set near $bottom
        set far $top
    } else {
        set sign -1
        set rail_edge [lindex $vss_rail 0]
        set near $top
        set far $bottom
    }

    # Source and drain
    set xs [contact_x $w]
    foreach {terminal side} {d -1 s 1} {
        set net [dict get $device $terminal]
        set xc [expr {$x + $side * $xs}]
        if {[supply $net]} {
            paint_box metal1 [expr {$xc - 130}] $rail_edge [expr {$xc + 130}] [expr {$near + $sign * 170}]
            continue
        }
        set via [expr {$near - $sign * 50}]
        paint_box metal1 [expr {$xc - 130}] [expr {$near - $sign * 200}] [expr {$xc + 130}] [expr {$near + $sign * 170}]
        paint_box metal2 [expr {$xc - $side * 100}] [expr {$via - 150}] [expr {$x + $side * 520}] [expr {$via + 150}]
        paint_box via1 [expr {$xc - 100}] [expr {$via - 100}] [expr {$xc + 100}] [expr {$via + 100}]
    }

    # Gate pad, lengthened for its via
    if {![supply [dict get $device g]]} {
        set via [expr {$far + $sign * 320}]
        paint_box metal1 [expr {$x - 130}] [expr {$far + $sign * 140}] [expr {$x + 130}] [expr {$far + $sign * 500}]
        paint_box via1 [expr {$x - 100}] [expr {$via - 100}] [expr {$x + 100}] [expr {$via + 100}]
    }
}

# The end of a terminal's column at the device
proc budiv::column_start {device terminal} {
    lassign [active_span $device] bottom top
    set sign [expr {[dict get $device type] eq "pmos" ? 1 : -1}]
    if {$terminal eq "g"} {
        set far [expr {$sign > 0 ? $top : $bottom}]
        return [expr {$far + $sign * 170}]
    }
    set near [expr {$sign > 0 ? $bottom : $top}]
    return [expr {$near - $sign * 200}]
}

# CHANNELS
# Every net gets a Metal3 track in the channel above the PMOS and in the one below the NMOS where it has terminals.
# Tracks are packed from the left, one net after another on a track. A net in both channels is joined by a Metal4
# link at a free place of its own.

proc budiv::spans {} {
    set spans {}
    foreach device [devices] {
        foreach entry [columns $device] {
            lassign $entry net x type
            set side [expr {$type eq "pmos" ? "above" : "below"}]
            dict lappend spans $side,$net $x
        }
    }
    return $spans
}

proc budiv::devices {} {
    variable devices
    return $devices
}

proc budiv::links {spans} {
    variable link
    set taken {}
    set links {}
    set nets {}
    foreach key [dict keys $spans] {
        lassign [split $key ,] side net
        if {$side eq "above" && [dict exists $spans below,$net]} {
            lappend nets $net
        }
    }
    foreach net [lsort $nets] {
        set xs [concat [dict get $spans above,$net] [dict get $spans below,$net]]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set slot [expr {round($centre / double($link))}]
        for {set step 0} {1} {incr step} {
            set try [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
            if {$try >= 0 && $try ni $taken} {
                break
            }
        }
        lappend taken $try
        dict set links $net [expr {$try * $link}]
    }
    return $links
}

proc budiv::pack {intervals} {
    set ends {}
    set assigned {}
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
            set found [llength $ends]
            lappend ends $right
        } else {
            lset ends $found $right
        }
        dict set assigned $net [list $found $left $right]
    }
    return $assigned
}

proc budiv::channel {spans links side} {
    variable pins
    set intervals {}
    foreach key [dict keys $spans $side,*] {
        set net [lindex [split $key ,] 1]
        set xs [dict get $spans $key]
        if {[dict exists $links $net]} {
            lappend xs [dict get $links $net]
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 150}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 150, $left + 800)}]
        lappend intervals [list $net $left $right]
    }
    if {$side eq "above"} {
        foreach pin $pins {
            lassign $pin net x
            lappend intervals [list $net $x [expr {$x + 800}]]
        }
    }
    return [pack $intervals]
}

# ROUTE AND DRAW
# Draws every device, both rails with their ties, the wells, the columns, tracks and links, and returns the
# track of each net for labels.

proc budiv::build {} {
    variable devices
    variable vdd_rail
    variable vss_rail
    variable track

    # Devices
    set left 0
    set right 0
    set p_top 0
    set n_bottom 0
    foreach device $devices {
        draw_device $device
        lassign [active_span $device] bottom top
        set p_top [expr {[dict get $device type] eq "pmos" ? max($p_top, $top) : $p_top}]
        set n_bottom [expr {[dict get $device type] eq "nmos" ? min($n_bottom, $bottom) : $n_bottom}]
        set right [expr {max($right, [dict get $device x] + 700)}]
    }
    set left -700

    # Channels
    set spans [spans]
    set links [links $spans]
    set above [channel $spans $links above]
    set below [channel $spans $links below]
    set above_base [expr {$p_top + 500 + 450}]
    set below_base [expr {$n_bottom - 500 - 450}]
    set tracks {}
    foreach {side base sign} [list above $above_base 1 below $below_base -1] {
        foreach {net entry} [set $side] {
            lassign $entry index x1 x2
            set y [expr {$base + $sign * $index * $track}]
            dict set tracks $side,$net $y
            paint_box metal3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
            set right [expr {max($right, $x2 + 300)}]
        }
    }

    # Columns
    foreach device $devices {
        set side [expr {[dict get $device type] eq "pmos" ? "above" : "below"}]
        set sign [expr {$side eq "above" ? 1 : -1}]
        foreach entry [columns $device] {
            lassign $entry net x type terminal
            set y [dict get $tracks $side,$net]
            set start [column_start $device $terminal]
            paint_box metal2 [expr {$x - 100}] $start [expr {$x + 100}] [expr {$y + $sign * 150}]
            paint_box via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        }
    }

    # Links
    foreach {net x} $links {
        set top [dict get $tracks above,$net]
        set bottom [dict get $tracks below,$net]
        paint_box metal4 [expr {$x - 100}] [expr {$bottom - 150}] [expr {$x + 100}] [expr {$top + 150}]
        paint_box via3 [expr {$x - 100}] [expr {$top - 100}] [expr {$x + 100}] [expr {$top + 100}]
        paint_box via3 [expr {$x - 100}] [expr {$bottom - 100}] [expr {$x + 100}] [expr {$bottom + 100}]
    }

    # Rails and ties
    # One tie strip under each rail over the whole row keeps every N+ area within 3 um of a tie (LU.b).
    lassign $vdd_rail y1 y2
    paint_box nwell [expr {$left - 300}] 200 [expr {$right + 300}] [expr {$p_top + 400}]
    paint_box nsd [expr {$left + 100}] [expr {$y1 + 50}] [expr {$right - 100}] [expr {$y2 - 50}]
    paint_box nsc [expr {$left + 300}] [expr {$y1 + 250}] [expr {$right - 300}] [expr {$y2 - 250}]
    paint_box metal1 $left $y1 $right $y2
    lassign $vss_rail y1 y2
    paint_box psd [expr {$left + 100}] [expr {$y1 + 50}] [expr {$right - 100}] [expr {$y2 - 50}]
    paint_box psc [expr {$left + 300}] [expr {$y1 + 250}] [expr {$right - 300}] [expr {$y2 - 250}]
    paint_box metal1 $left $y1 $right $y2

    return [dict create tracks $tracks left $left right $right]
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
            set key [expr {[dict exists $tracks above,$net] ? "above,$net" : "below,$net"}]
            set y [dict get $tracks $key]
            set x [pin_place $net $key]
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

proc budiv::pin_place {net key} {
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
    set xs [dict get [spans] $key]
    return [tcl::mathfunc::min {*}$xs]
}

# LEAF CELLS
# Each takes its instance name and the nets on its ports, as in the schematic. Inner nets are named instance_net.

proc budiv::inv {name a y} {
    pmos ${name}_mp $y $a vdd 0.8
    nmos ${name}_mn $y $a vss 0.4
    align
}

proc budiv::tff0 {name clk gq ck rst enb q y} {
    set n ${name}_
    pmos ${n}mp1 ${n}x $q vdd 0.3
    pmos ${n}mpv ${n}vg $gq vdd 5
    pmos ${n}mp2b ${n}b $clk ${n}vg 3
    pmos ${n}mp2a $y ${n}x ${n}b 3
    pmos ${n}mp3a ${n}c $y ${n}vg 1.5
    pmos ${n}mp3b $q $clk ${n}c 1.5
    pmos ${n}mpa1 ${n}gb $rst vdd 0.5
    pmos ${n}mpa2 ${n}gb $ck vdd 0.5
    pmos ${n}mpa3 ${n}g ${n}gb vdd 0.6
    nmos ${n}mn1a ${n}a $q vss 0.3
    nmos ${n}mn1b ${n}x $clk ${n}a 0.3
    nmos ${n}mnv ${n}vg $gq vss 0.5
    nmos ${n}mn2 $y $clk vss 0.4
    nmos ${n}mne $y $enb vss 0.15
    nmos ${n}mn3 $q $y vss 0.8
    nmos ${n}mna1 ${n}gb $rst ${n}g1 0.6
    nmos ${n}mna2 ${n}g1 $ck vss 0.6
    nmos ${n}mna3 ${n}g ${n}gb vss 0.3
    nmos ${n}mnr $q ${n}g vss 0.8
    align
}

proc budiv::tffn {name ck rst q y} {
    set n ${name}_
    pmos ${n}mp1 ${n}x $q vdd 0.3
    pmos ${n}mp2b ${n}b $ck vdd 3
    pmos ${n}mp2a $y ${n}x ${n}b 3
    pmos ${n}mp3a ${n}c $y vdd 1
    pmos ${n}mp3b $q $ck ${n}c 1
    nmos ${n}mn1a ${n}a $q vss 0.3
    nmos ${n}mn1b ${n}x $ck ${n}a 0.3
    nmos ${n}mn2 $y $ck vss 0.3
    nmos ${n}mn3 $q $y vss 0.4
    nmos ${n}mnr $q $rst vss 0.5
    align
}

proc budiv::tffp {name ck rstb o y} {
    set n ${name}_
    pmos ${n}mp1a ${n}a $o vdd 0.3
    pmos ${n}mp1b ${n}x $ck ${n}a 0.3
    pmos ${n}mp2 $y $ck vdd 0.4
    pmos ${n}mp3 $o $y vdd 0.8
    pmos ${n}mpr $o $rstb vdd 0.6
    nmos ${n}mn1 ${n}x $o vss 0.3
    nmos ${n}mn2a $y ${n}x ${n}b 1.5
    nmos ${n}mn2b ${n}b $ck vss 1.5
    nmos ${n}mn3a $o $ck ${n}c 0.6
    nmos ${n}mn3b ${n}c $y vss 0.6
    align
}

proc budiv::dff {name ck d en qb} {
    set n ${name}_
    pmos ${n}mp1a ${n}a $d vdd 1
    pmos ${n}mp1b ${n}x $ck ${n}a 1
    pmos ${n}mp2 ${n}y $ck vdd 0.5
    pmos ${n}mp3 $qb ${n}y vdd 1
    pmos ${n}mpr $qb $en vdd 0.5
    nmos ${n}mn1 ${n}x $d vss 0.5
    nmos ${n}mn2a ${n}y ${n}x ${n}b 1
    nmos ${n}mn2b ${n}b $ck vss 1
    nmos ${n}mn3a $qb $ck ${n}c 1
    nmos ${n}mn3b ${n}c ${n}y vss 1
    align
}

proc budiv::wsel {name sel selb hi lo w wb} {
    set n ${name}_
    pmos ${n}mp1 ${n}p1 $sel vdd 1
    pmos ${n}mp2 ${n}p1 $hi vdd 1
    pmos ${n}mp3 $wb $selb ${n}p1 1
    pmos ${n}mp4 $wb $lo ${n}p1 1
    pmos ${n}mp5 $w $wb vdd 1
    nmos ${n}mn1 $wb $sel ${n}n1 0.5
    nmos ${n}mn2 ${n}n1 $hi vss 0.5
    nmos ${n}mn3 $wb $selb ${n}n2 0.5
    nmos ${n}mn4 ${n}n2 $lo vss 0.5
    nmos ${n}mn5 $w $wb vss 0.5
    align
}

proc budiv::xnor {name b bb w x} {
    set n ${name}_
    pmos ${n}mpw ${n}wb $w vdd 0.3
    pmos ${n}mp1 $x ${n}wb $b 0.4
    pmos ${n}mp2 $x $w $bb 0.4
    nmos ${n}mnw ${n}wb $w vss 0.15
    nmos ${n}mn1 $x $w $b 0.4
    nmos ${n}mn2 $x ${n}wb $bb 0.4
    align
}
