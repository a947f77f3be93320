# KHABIT shared-comparator block, drawn from the kit's device generators

set out build/layout/block.gds

set pitch 0.48
set spacing 1.35
set guarded {SN PD0 PD1 PD2 PD3 STORE0 STORE1 STORE2 STORE3}
set ports {PD0 PD1 PD2 PD3 VRST SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
    RSTB0 RSTB1 RSTB2 RSTB3 AZ AZB WEN0 WEN1 WEN2 WEN3 CLR0 CLR1 CLR2 CLR3
    RSEL0 RSEL1 RSEL2 RSEL3 RDB COL RAMP BITX VBN VBC VREFL VDDA VSS}

proc snap {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# device rows

# The generator takes the width of one finger.
proc device_options {w l nf} {
    list w [expr {double($w) / $nf}] l $l nf $nf guard 1 gtc 0 glc 0 grc 0 gbc 1 viasrc 0 viadrn 0 viagate 0 full_metal 0
}

# The kit's generator gives a device's outline only once drawn, so each size is drawn once,
# read and deleted, and kept here.
proc outline {kind w l nf} {
    global outlines
    set key "$kind $w $l $nf"
    if {![info exists outlines($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$kind probe {*}[device_options $w $l $nf]
        set outlines($key) [cellname property [instance list celldef probe] FIXED_BBOX]
        select cell probe
        delete
    }
    return $outlines($key)
}

# A device is {name kind w l nf drain gate source bulk}, and {gap G} widens the next space.
proc group_width {devices} {
    global spacing
    set total 0.0
    set gap $spacing
    set first 1
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {set gap [lindex $entry 1]; continue}
        lassign $entry name kind w l nf
        set bbox [outline $kind $w $l $nf]
        if {!$first} {set total [expr {$total + $gap}]}
        set total [expr {$total + [lindex $bbox 2] - [lindex $bbox 0]}]
        set gap $spacing
        set first 0
    }
    return $total
}

# Lowest bulk via and highest gate via of a row, from its row line.
proc row_reach {devices} {
    set low 0.0
    set high 0.0
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} continue
        lassign $entry name kind w l nf
        set bbox [outline $kind $w $l $nf]
        set low [expr {min($low, [lindex $bbox 1] - 0.3)}]
        set high [expr {max($high, [lindex $bbox 3] + 0.55)}]
    }
    list $low $high
}

proc row_nets {devices {extra {}}} {
    set down {}
    set up $extra
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} continue
        lassign $entry name kind w l nf drain gate source bulk
        lappend down $drain $source $bulk
        lappend up $gate
    }
    list [llength [track_order $down]] [llength [track_order $up]]
}

# Held and floating nodes get a VSS track on either side, since a few femtofarads from a
# switching gate line move SN or a latch node by tens of millivolts.
# Every stub to a track further from the row crosses the tracks before it, and a crossing
# couples about 50 aF. In the comparator's source and drain channels the held tracks therefore
# come last, where only their own short stubs cross other tracks. On SN the crossings of OUT,
# NS1 and NM had added up to about 1.7 fF, which moved the trip by 5 to 9 mV.
proc track_order {nets {held_last 0}} {
    global guarded
    set nets [lsort -unique $nets]
    set held {}
    foreach net $guarded {
        if {$net ni $nets} continue
        if {![llength $held]} {lappend held VSS}
        lappend held $net VSS
    }
    set others {}
    foreach net $nets {
        if {$net ni $held} {lappend others $net}
    }
    if {$held_last} {return [concat $others $held]}
    return [concat $held $others]
}

# Via1 with the Metal1 around it that the deck wants (0.01, end caps 0.05 along y).
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.12}] [expr {$y - 0.17}] [expr {$x + 0.12}] [expr {$y + 0.17}]
    square via1 $x $y 0.2
}

# Places devices left to right from x0 on the row line y and records their terminals.
# The guard ring has contacts on its lower side only, so that the gate leaves upwards and a
# single finger's drain and source leave sideways on Metal1. The vias of the generator sit
# too close to the gate contacts of the small thick-oxide devices, so the script places its own.
proc place_group {row devices x0 y} {
    global terminals spacing
    set x $x0
    set gap $spacing
    set first 1
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {set gap [lindex $entry 1]; continue}
        lassign $entry name kind w l nf drain gate source bulk
        if {!$first} {set x [expr {$x + $gap}]}
        set gap $spacing
        set first 0

        set bbox [outline $kind $w $l $nf]
        lassign $bbox left bottom right top
        set ox [snap [expr {$x - $left}]]
        set x [expr {$ox + $right}]
        box values [snap [expr {$ox + $left}]] [snap [expr {$y + $bottom}]] \
            [snap [expr {$ox + $left}]] [snap [expr {$y + $bottom}]]
        magic::gencell sg13g2::sg13_hv_$kind $name {*}[device_options $w $l $nf]

        # drains and sources
        set column [expr {$l + 0.38}]
        set finger [expr {double($w) / $nf}]
        if {$nf == 1} {
            foreach net [list $drain $source] cx [list [expr {$ox - $column / 2.0}] [expr {$ox + $column / 2.0}]] \
                vx [list [expr {$ox + $left - 0.45}] [expr {$ox + $right + 0.45}]] {
                set inner [expr {$cx + ($vx > $cx ? -0.1 : 0.1)}]
                rect metal1 [expr {min($inner, $vx)}] [expr {$y - 0.08}] [expr {max($inner, $vx)}] [expr {$y + 0.08}]
                via1_at $vx $y
                lappend terminals($row,down) [list $net $vx [expr {$y + 0.145}] metal2]
            }
        } else {
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 == 0 ? $drain : $source}]
                set cx [expr {$ox + ($i - $nf / 2.0) * $column}]
                via1_at $cx $y
                lappend terminals($row,down) [list $net $cx [expr {$y + 0.145}] metal2]
            }
        }

        # gates, up through the open top of the ring
        set vy [expr {$y + $top + 0.4}]
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$ox + ($j + 0.5 - $nf / 2.0) * $column}]
            rect metal1 [expr {$gx - 0.12}] [expr {$y + $finger / 2.0 + 0.2}] [expr {$gx + 0.12}] [expr {$vy + 0.17}]
            square via1 $gx $vy 0.2

            # the unused lower gate contact is too small a piece of Metal1 on its own
            if {$l < 1} {
                rect metal1 [expr {$gx - 0.3}] [expr {$y - $finger / 2.0 - 0.3}] [expr {$gx + 0.3}] [expr {$y - $finger / 2.0 - 0.14}]
            }
            lappend terminals($row,up) [list $gate $gx [expr {$vy - 0.145}] metal2]
        }

        # bulk, down from the ring's lower side under the first gate, clear of every contact column
        set bx [expr {$ox + (0.5 - $nf / 2.0) * $column}]
        set by [expr {$y + $bottom}]
        rect metal1 [expr {$bx - 0.15}] [expr {$by - 0.3}] [expr {$bx + 0.15}] [expr {$by + 0.08}]
        square via1 $bx [expr {$by - 0.12}] 0.2
        lappend terminals($row,down) [list $bulk $bx [expr {$by - 0.12 + 0.145}] metal2]
    }
}

# The centre halves meet at x = 0, and the side groups sit mirrored at equal distance.
proc place_row {row y left centre_left centre_right right} {
    global reach spacing
    set half_gap [expr {$spacing / 2.0}]
    set west [expr {[group_width $centre_left] + $half_gap}]
    set east [expr {[group_width $centre_right] + $half_gap}]
    if {[llength $centre_left]} {place_group $row $centre_left [expr {-$west}] $y}
    if {[llength $centre_right]} {place_group $row $centre_right $half_gap $y}
    set edge [expr {[llength $centre_left] ? max($west, $east) + $spacing : $half_gap}]
    set side [group_width $right]
    place_group $row $left [expr {-$edge - $side}] $y
    place_group $row $right $edge $y
    set reach [expr {max($reach, $edge + $side)}]

    # Two wells of VDDA closer than the NWell space must merge, so the wider gap beside the
    # shorter centre half gets a strip of NWell as high as the taller well.
    if {[lindex $right 0 1] eq "pmos"} {
        foreach inner [list $west $east] sign {-1 1} pair [list \
            [list [lindex $centre_left 0] [lindex $left end]] [list [lindex $centre_right end] [lindex $right 0]]] {
            if {$edge - $inner < $spacing + 0.1} continue
            set high 0.0
            foreach device $pair {
                lassign $device name kind w l nf
                set high [expr {max($high, [lindex [outline $kind $w $l $nf] 3] + 0.77)}]
            }
            rect nwell [expr {$sign * ($inner - 0.1)}] [expr {$y - $high}] [expr {$sign * ($edge + 0.1)}] [expr {$y + $high}]
        }
    }
}

# One Metal3 track a net; each terminal drops onto its own track through a via.
proc route_channel {channel list start direction {held_last 0}} {
    global pitch tracks
    set order [track_order [lmap t $list {lindex $t 0}] $held_last]
    set step [expr {$direction eq "down" ? -$pitch : $pitch}]
    set all [lmap t $list {lindex $t 1}]
    set done {}
    set index 0
    foreach net $order {
        set ty [snap [expr {$start + $index * $step}]]
        incr index

        # a second track of a net, or one with no terminal here, is a shield across the channel
        if {$net in $done || $net ni [lmap t $list {lindex $t 0}]} {
            lappend tracks($net) [list $channel $ty [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
            continue
        }
        lappend done $net

        set xs {}
        foreach terminal $list {
            lassign $terminal tnet tx tend layer
            if {$tnet ne $net} continue
            set via [expr {$layer eq "metal2" ? "via2" : "via3"}]

            # A Metal4 terminal is the centre of a via4. Its stub runs on past the via, because
            # a landing next to its track would leave less Metal4 than the minimum area.
            if {$layer eq "metal4"} {set tend [expr {$tend > $ty ? $tend + 0.7 : $tend - 0.7}]}
            if {$tend > $ty} {
                rect $layer [expr {$tx - 0.1}] [expr {$ty - 0.15}] [expr {$tx + 0.1}] $tend
            } else {
                rect $layer [expr {$tx - 0.1}] $tend [expr {$tx + 0.1}] [expr {$ty + 0.15}]
            }
            square $via $tx $ty 0.2
            lappend xs $tx
        }
        lappend tracks($net) [list $channel $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

cellname create block
load block
select top cell

# four latches, mirrored about the block axis
proc latch {k} {
    list \
        [list MW1_$k nmos 0.3 1 1 BITX WR NW$k VSS] \
        [list MW2_$k nmos 0.3 1 1 NW$k WEN$k STORE$k VSS] \
        [list MC_$k nmos 0.3 1 1 STORE$k CLR$k VSS VSS] \
        [list MR_$k nmos 0.5 0.45 1 NR$k STORE$k RDB VSS] \
        [list MS_$k nmos 0.5 0.45 1 COL RSEL$k NR$k VSS]
}
set latch_left [concat [latch 0] [latch 1]]
set latch_centre {}
set latch_right [concat [lreverse [latch 2]] [lreverse [latch 3]]]

# comparator NMOS: the input pair as ABBA between dummies about the axis
set ncmp_centre_left {
    {MI1S nmos 0.2 4 1 VSS VBN NS1 VSS}
    {MI1N nmos 0.3 0.45 1 NS1 OUT N1 VSS}
    {MI2N nmos 0.3 0.45 1 N2 N1 VSS VSS}
    {MI3N nmos 0.5 0.45 1 WR N2 VSS VSS}
    {MGNS nmos 0.2 4 1 NGS VBN VSS VSS}
    {MT nmos 2 4 1 TAIL VBN VSS VSS}
    {MDUM0 nmos 2 1 1 VSS VSS VSS VSS}
    {M1A nmos 2 1 1 NA RAMP TAIL VSS}
    {M2A nmos 2 1 1 NX SN TAIL VSS}
}
set ncmp_centre_right {
    {M2B nmos 2 1 1 TAIL SN NX VSS}
    {M1B nmos 2 1 1 TAIL RAMP NA VSS}
    {MDUM1 nmos 2 1 1 VSS VSS VSS VSS}
    {MC nmos 2 0.5 1 OUT CG NX VSS}
    {MGNN nmos 0.3 0.45 1 GN AZB NGS VSS}
    {MSHN nmos 0.6 0.45 1 SHG GN VSS VSS}
    {MS1N nmos 0.6 0.45 1 OUT GN NM VSS}
    {MSH nmos 0.3 0.45 1 NM SHG VREFL VSS}
    {MS2N nmos 0.7 0.45 1 NM GN SN VSS}
    {MD2N nmos 0.3 0.45 1 SN GP SN VSS}
    {MGPN nmos 0.3 0.45 1 VSS AZ GP VSS}
}

# pixel selects outside, mirrored
set ncmp_left {
    {MS0N nmos 0.3 0.5 1 PD0 SEL0 SN VSS}
    {MS1N_PIX nmos 0.3 0.5 1 PD1 SEL1 SN VSS}
}
set ncmp_right {
    {MS2N_PIX nmos 0.3 0.5 1 SN SEL2 PD2 VSS}
    {MS3N_PIX nmos 0.3 0.5 1 SN SEL3 PD3 VSS}
}

# comparator PMOS: the Wilson pair as ABBA about the axis, the follower and the Wilson output
# device in their own wells
# The GP driver sits at the end of the right centre half, beside the switches it drives, to keep
# GP short. Its source node NPS drops by about 2 V as AZ falls, so it is kept away from OUT,
# where it kicked the closing loop. The wide gap after MI3P keeps the left half the longer one,
# so that GP at the end does not sit beside VRST.
set pcmp_centre_left {
    {MI1P pmos 0.3 4 1 N1 OUT VDDA VDDA}
    {MI2P pmos 0.6 0.4 1 N2 N1 VDDA VDDA}
    {MI3P pmos 1 0.4 1 WR N2 VDDA VDDA}
    {gap 8}
    {MF pmos 8 1 2 VSS RAMP CG CG}
    {gap 3.5}
    {MP3 pmos 4 0.5 1 OUT NA NB NB}
    {gap 3.5}
    {MP1A pmos 8 1 2 NB NB VDDA VDDA}
    {MP2A pmos 8 1 2 NA NB VDDA VDDA}
}
set pcmp_centre_right {
    {MP2B pmos 8 1 2 NA NB VDDA VDDA}
    {MP1B pmos 8 1 2 NB NB VDDA VDDA}
    {MFS pmos 0.3 1 1 CG VBC VDDA VDDA}
    {MGNP pmos 0.3 0.4 1 GN AZB VDDA VDDA}
    {MSHP pmos 0.3 4 1 SHG GN NSS VDDA}
    {MSHS pmos 2 1 1 NSS VBC VDDA VDDA}
    {MS1P pmos 0.3 0.4 1 OUT GP NM VDDA}
    {MS2P pmos 0.3 0.4 1 NM GP SN VDDA}
    {MGPS pmos 0.3 1 1 VDDA VBC NPS VDDA}
    {MGPP pmos 0.3 0.4 1 NPS AZ GP VDDA}
}

# pixel selects and resets outside, mirrored
set pcmp_left {
    {MS0P pmos 0.3 0.5 1 PD0 SELB0 SN VDDA}
    {MR0 pmos 0.5 0.5 1 PD0 RSTB0 VRST VDDA}
    {MS1P_PIX pmos 0.3 0.5 1 PD1 SELB1 SN VDDA}
    {MR1 pmos 0.5 0.5 1 PD1 RSTB1 VRST VDDA}
}
set pcmp_right {
    {MR2 pmos 0.5 0.5 1 VRST RSTB2 PD2 VDDA}
    {MS2P_PIX pmos 0.3 0.5 1 SN SELB2 PD2 VDDA}
    {MR3 pmos 0.5 0.5 1 VRST RSTB3 PD3 VDDA}
    {MS3P_PIX pmos 0.3 0.5 1 SN SELB3 PD3 VDDA}
}

# capacitors over the top gate channel: CSN near the axis, the latch capacitors two a side, and
# the shunt delay capacitor at the right end near its driver
set caps {
    {CS0 2.6 STORE0} {CS1 2.6 STORE1} {CSN 7.3 SN} {CS2 2.6 STORE2} {CS3 2.6 STORE3} {CSHG 4 SHG}
}

# Places the capacitors with their landings on the line base; returns their terminals.
proc place_caps {base} {
    global caps cap_top
    set gap 2.0
    set width 0.0
    foreach cap $caps {set width [expr {$width + [lindex $cap 1] + 1.2 + $gap}]}
    set x [expr {-($width - $gap) / 2.0}]
    set list {}
    foreach cap $caps {
        lassign $cap name size top
        set h [expr {$size / 2.0 + 0.6}]
        set cx [snap [expr {$x + $h}]]
        set x [expr {$x + 2 * $h + $gap}]
        set cy [snap [expr {$base + 1.3 + $h}]]
        box values [snap [expr {$cx - $h}]] [snap [expr {$cy - $h}]] [snap [expr {$cx - $h}]] [snap [expr {$cy - $h}]]
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        set cap_top [expr {max($cap_top, $cy + $h)}]

        # lower plate to VSS
        set vx [expr {$cx - $h + 0.5}]
        set vy [expr {$cy - $h + 0.5}]
        square via4 $vx $vy 0.2
        lappend list [list VSS $vx $vy metal4]

        # upper plate through a TopMetal1 strap onto a Metal5 landing below the plate
        set px $cx
        set py [expr {$cy - $h - 1.3}]
        square metal5 $px $py 1.0
        square via4 $px $py 0.2
        square via5 $px $py 0.62
        rect metal6 [expr {$px - 0.82}] [expr {$py - 0.82}] [expr {$px + 0.82}] $cy
        lappend list [list $top $px $py metal4]
    }
    return $list
}

# rows bottom up, each with its source and drain channel below and its gate channel above
set rows {
    latch latch_left latch_centre latch_centre latch_right
    ncmp ncmp_left ncmp_centre_left ncmp_centre_right ncmp_right
    pcmp pcmp_left pcmp_centre_left pcmp_centre_right pcmp_right
}
set reach 0.0
set y 0.0
set metal4 {}
set cap_top 0.0
foreach {row left centre_left centre_right right} $rows {
    set devices [concat [set $left] [set $centre_left] [set $centre_right] [set $right]]
    set extra [expr {$row eq "pcmp" ? [concat VSS [lmap c $caps {lindex $c 2}]] : {}}]
    lassign [row_reach $devices] low high
    lassign [row_nets $devices $extra] down_count up_count
    set terminals($row,down) {}
    set terminals($row,up) {}

    set ds_top [expr {$y + 0.3 + ($down_count - 1) * $pitch}]
    set line [snap [expr {$ds_top + 0.5 - $low}]]
    place_row $row $line [set $left] [set $centre_left] [set $centre_right] [set $right]
    route_channel $row,down $terminals($row,down) $ds_top down [expr {$row ne "latch"}]

    set gate_bottom [expr {$line + $high + 0.5}]
    set gate_top [expr {$gate_bottom + ($up_count - 1) * $pitch}]
    if {[llength $extra]} {
        set cap_terminals [place_caps [expr {$gate_bottom + 0.5}]]
        lappend terminals($row,up) {*}$cap_terminals
        foreach terminal $cap_terminals {
            lappend metal4 [list [lindex $terminal 1] [expr {$gate_bottom - 0.5}] [expr {max($gate_top, $cap_top) + 0.5}]]
        }
    }
    route_channel $row,up $terminals($row,up) $gate_bottom up
    set y [expr {$gate_top + 0.6}]
}

# Spines on Metal4 join a net's tracks across channels. Each sits near the middle of its
# net's terminals, on the first free column, so that the starved gate lines (GN, GP) stay
# short. A guarded net's spine has a VSS spine on either side.

proc column_free {x low high} {
    global metal4
    foreach used $metal4 {
        lassign $used ux ulow uhigh
        if {abs($ux - $x) < 0.45 && $low < $uhigh + 0.5 && $high > $ulow - 0.5} {return 0}
    }
    return 1
}

# Nearest column to want where the column and width - 1 more on either side are free.
proc free_column {want low high {width 1}} {
    global pitch
    for {set k 0} {$k < 400} {incr k} {
        foreach x [list [expr {$want + $k * $pitch}] [expr {$want - $k * $pitch}]] {
            set clear 1
            for {set d [expr {1 - $width}]} {$d < $width} {incr d} {
                if {![column_free [expr {$x + $d * $pitch}] $low $high]} {set clear 0; break}
            }
            if {$clear} {return $x}
        }
    }
    error "no free Metal4 column near $want"
}

proc span {net} {
    global tracks
    set ys [lmap t $tracks($net) {lindex $t 1}]
    list [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

set left_edge 0.0
set right_edge 0.0
foreach net [array names tracks] {
    foreach track $tracks($net) {
        set left_edge [expr {min($left_edge, [lindex $track 2])}]
        set right_edge [expr {max($right_edge, [lindex $track 3])}]
    }
}

# VSS runs the width of the block in every channel, with one spine at the right edge
set vss_tracks {}
foreach track $tracks(VSS) {
    lassign $track channel ty
    lappend vss_tracks [list $channel $ty $left_edge $right_edge]
}
set tracks(VSS) $vss_tracks
lassign [span VSS] low high
set spines(VSS) [list [snap [expr {$right_edge + 1.0}]]]
lappend metal4 [list [lindex $spines(VSS) 0] $low $high]

foreach net [lsort [array names tracks]] {
    if {$net eq "VSS" || [llength [lsort -unique [lmap t $tracks($net) {lindex $t 0}]]] < 2} continue
    lassign [span $net] low high
    set middle 0.0
    foreach track $tracks($net) {set middle [expr {$middle + ([lindex $track 2] + [lindex $track 3]) / 2.0}]}
    set want [snap [expr {$middle / [llength $tracks($net)]}]]
    if {$net in $guarded} {
        lassign [span VSS] vlow vhigh
        set shield_low [expr {max($vlow, $low - 1.0)}]
        set shield_high [expr {min($vhigh, $high + 1.0)}]
        set x [free_column $want $shield_low $shield_high 2]
        foreach side [list [expr {$x - $pitch}] [expr {$x + $pitch}]] {
            set side [snap $side]
            lappend metal4 [list $side $shield_low $shield_high]
            rect metal4 [expr {$side - 0.1}] $shield_low [expr {$side + 0.1}] $shield_high
            foreach track $tracks(VSS) {
                set ty [lindex $track 1]
                if {$ty > $shield_low + 0.15 && $ty < $shield_high - 0.15} {square via3 $side $ty 0.2}
            }
        }
    } else {
        set x [free_column $want $low $high]
    }
    set spines($net) [list [snap $x]]
    lappend metal4 [list [snap $x] $low $high]
}

foreach net [lsort [array names tracks]] {
    foreach track $tracks($net) {
        lassign $track channel ty x1 x2
        if {[info exists spines($net)]} {
            set x1 [expr {min($x1, [tcl::mathfunc::min {*}$spines($net)])}]
            set x2 [expr {max($x2, [tcl::mathfunc::max {*}$spines($net)])}]
        }
        set x2 [expr {max($x2, $x1 + 0.7)}]
        rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.1}] [expr {$x2 + 0.15}] [expr {$ty + 0.1}]
        if {[info exists spines($net)]} {
            foreach sx $spines($net) {square via3 $sx $ty 0.2}
        }
    }
    if {[info exists spines($net)]} {
        lassign [span $net] low high
        foreach sx $spines($net) {rect metal4 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] $high}
    }
}

# port labels on each port's first track, and SN and WR for probes
set index 0
foreach net [concat $ports SN WR] {
    lassign [lindex $tracks($net) 0] channel ty x1 x2
    box values [snap [expr {$x1 - 0.1}]] [snap [expr {$ty - 0.1}]] [snap [expr {$x1 + 0.1}]] [snap [expr {$ty + 0.1}]]
    label $net c metal3
    if {$net in $ports} {
        incr index
        port make $index
    }
}

select top cell
file mkdir [file dirname $out]
gds write $out
puts "block written to $out"
quit -noprompt
