# Run from the project root, as in the Makefile's layout target
source layout/drawing.tcl
set out build/layout
file mkdir $out
cd $out
load warvolt_pulse -silent
tech unlock *
box values 0 0 0 0

# DEVICES
# The schematic's devices with their total width. Even diffusion strips carry
# the source and odd ones the drain.
#   name device w l nf drain gate source bulk
set devices {
    xeninvn sg13_lv_nmos 0.15 0.13 1 ENB EN VSS VSS
    xeninvp sg13_lv_pmos 0.3 0.13 1 ENB EN VDDD VDDD
    xpboff sg13_lv_pmos 0.3 0.13 1 PB EN VDDD VDDD
    xnboff sg13_lv_nmos 0.3 0.13 1 NB ENB VSS VSS
    xdivhi sg13_lv_pmos 0.15 10 1 MID MID VDDD VDDD
    xdivlo sg13_lv_pmos 0.15 10 1 DIVB DIVB MID MID
    xdiven sg13_lv_nmos 0.3 0.13 1 DIVB EN VSS VSS
    xmref sg13_lv_nmos 2 1 2 REP NB VSS VSS
    xmnb sg13_lv_pmos 0.6 0.5 1 NB PB VDDD VDDD
    xnbd sg13_lv_nmos 1 1 1 NB NB VSS VSS
    xmnc sg13_lv_pmos 0.6 0.5 1 NC PB VDDD VDDD
    xncd sg13_lv_nmos 0.3 1 2 NC NC VSS VSS
    xsuup sg13_lv_pmos 0.15 20 1 KICK ENB VDDD VDDD
    xsudn sg13_lv_nmos 4 1 1 KICK NB VSS VSS
    xsuen sg13_lv_nmos 0.3 0.13 1 KICK ENB VSS VSS
    xs1p sg13_lv_pmos 1.9 0.5 1 S1P PB VDDD VDDD
    xs1pw sg13_lv_pmos 0.3 0.13 1 S1 PH S1P VDDD
    xs1nw sg13_lv_nmos 0.15 0.13 1 S1 PH S1N VSS
    xs1n sg13_lv_nmos 1.65 1 11 S1N NC VSS VSS
    xs2p sg13_lv_pmos 4.4 0.5 2 S2P PB VDDD VDDD
    xs2pw sg13_lv_pmos 0.3 0.13 1 S2 T1 S2P VDDD
    xs2nw sg13_lv_nmos 0.15 0.13 1 S2 T1 S2N VSS
    xs2n sg13_lv_nmos 1.35 1 9 S2N NC VSS VSS
    xa0n1 sg13_lv_nmos 0.2 0.13 1 A0B D0 a0m VSS
    xa0n2 sg13_lv_nmos 0.2 0.13 1 a0m VDDD VSS VSS
    xa0p1 sg13_lv_pmos 0.25 0.13 1 A0B D0 VDDD VDDD
    xa0p2 sg13_lv_pmos 0.25 0.13 1 A0B VDDD VDDD VDDD
    xa1n1 sg13_lv_nmos 0.2 0.13 1 A1B D1 a1m VSS
    xa1n2 sg13_lv_nmos 0.2 0.13 1 a1m EN VSS VSS
    xa1p1 sg13_lv_pmos 0.25 0.13 1 A1B D1 VDDD VDDD
    xa1p2 sg13_lv_pmos 0.25 0.13 1 A1B EN VDDD VDDD
    xa2n1 sg13_lv_nmos 0.15 0.13 1 A2B D2 a2m VSS
    xa2n2 sg13_lv_nmos 0.15 0.13 1 a2m EN VSS VSS
    xa2p1 sg13_lv_pmos 0.2 0.13 1 A2B D2 VDDD VDDD
    xa2p2 sg13_lv_pmos 0.2 0.13 1 A2B EN VDDD VDDD
    xo0n sg13_lv_nmos 0.5 0.13 1 PHD A0B VSS VSS
    xo0p sg13_lv_pmos 1 0.13 1 PHD A0B VDDD VDDD
    xo1n sg13_lv_nmos 0.5 0.13 1 SLOT1 A1B VSS VSS
    xo1p sg13_lv_pmos 1 0.13 1 SLOT1 A1B VDDD VDDD
    xo2n1 sg13_lv_nmos 0.3 0.13 1 SLOT2 A2B VSS VSS
    xo2n2 sg13_lv_nmos 0.3 0.13 1 SLOT2 SLOT1 VSS VSS
    xo2p1 sg13_lv_pmos 2 0.13 1 o2m SLOT1 VDDD VDDD
    xo2p2 sg13_lv_pmos 2 0.13 1 SLOT2 A2B o2m VDDD
}

# Delay-cell inverters, stacked two high. Each side is one generated device
# of two fingers whose middle strip is left open, so that the inner node
# (r1p, r1n and so on) costs no track.
#   name device w l top gate bottom bulk
set stacks {
    xr1p sg13_lv_pmos 0.3 0.13 T1 S1 VDDD VDDD
    xr1n sg13_lv_nmos 0.15 0.13 T1 S1 VSS VSS
    xr2p sg13_lv_pmos 0.3 0.13 T2 S2 VDDD VDDD
    xr2n sg13_lv_nmos 0.15 0.13 T2 S2 VSS VSS
}

# XOR2, drawn once for each instance below. Nets other than the pins and the
# supplies are local to the instance.
set xor_devices {
    xn0 sg13_lv_nmos 0.15 0.13 1 n1 A VSS VSS
    xn1 sg13_lv_nmos 0.15 0.13 1 n1 B VSS VSS
    xp0 sg13_lv_pmos 0.22 0.13 1 n6 A VDDD VDDD
    xp1 sg13_lv_pmos 0.22 0.13 1 n1 B n6 VDDD
    xn4 sg13_lv_nmos 0.15 0.13 1 n3 A VSS VSS
    xn3 sg13_lv_nmos 0.15 0.13 1 X B n3 VSS
    xn2 sg13_lv_nmos 0.15 0.13 1 X n1 VSS VSS
    xp2 sg13_lv_pmos 0.22 0.13 1 n5 A VDDD VDDD
    xp4 sg13_lv_pmos 0.22 0.13 1 n5 B VDDD VDDD
    xp3 sg13_lv_pmos 0.22 0.13 1 X n1 n5 VDDD
}
#   instance X A B
set xors {
    xx0 D0 PH VSS
    xx1 D1 PH T1
    xx2 D2 T1 T2
}

# Replica string: units of series PMOS with their gates on VSS, each unit
# one generated device whose inner strips are left open. Left is the VDDD
# end, so that the REP end stands next to xmref.
set replica {units 2 series 8 w 0.15 l 0.3 device sg13_lv_pmos gate VSS bulk VDDD left VDDD right REP}

# Channels from the bottom. Each channel holds one Metal3 track per net and
# serves the row below it and the row above it. A name xx0/* stands for that
# XOR's devices and xrep for the replica units. The mirror devices share one
# row in one orientation, and the delay cells face them across the channel.
# The replica ends next to xmref, because every femtofarad on REP costs
# phase margin in the bias loop.
#   {row below} {row above}
set floorplan {
    {{xrep xmref xnbd xmnb xncd xmnc xs1n xs1p xs2n xs2p} {xs1pw xs1nw xr1p xr1n xs2pw xs2nw xr2p xr2n}}
    {{xx1/* xx2/*} {xx0/* xa0n1 xa0n2 xa0p1 xa0p2}}
    {{xa1n1 xa1n2 xa1p1 xa1p2 xa2n1 xa2n2 xa2p1 xa2p2} {xo0n xo0p xo1n xo1p xo2n1 xo2n2 xo2p1 xo2p2}}
    {{xeninvn xeninvp xpboff xnboff xdiven xdivhi xdivlo xsudn xsuen xsuup} {}}
}

# Nets of the slot path, whose tracks stand nearest their devices
set slot_path {S1 S2 T1 T2 PH D0 D1 D2 A0B A1B A2B SLOT1 SLOT2 PHD S1P S1N S2P S2N}

# Capacitors, top plate first. The timing capacitors sit over their channel
# at an offset from its right end; the others stand right of the trunks.
#   name size top bottom channel offset
set caps {
    xc1 1.15 S1 VSS 0 26
    xc2 1.15 S2 VSS 0 10
    xcnb 11.5 NB VSS - -
    xcnc 11.5 NC VSS - -
}

set ports {VDDD VSS EN PH PB PHD SLOT1 SLOT2 MID REP NB KICK}

# Track and trunk pitch
set track_pitch 1.0
set trunk_width 0.3
set trunk_pitch 0.8

# Expand the tables into rows of {inst device w l nf strips gate bulk}, with
# the width of one finger
proc entry {inst device w l nf drain gate source bulk} {
    set strips {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {$strip % 2 ? $drain : $source}]
    }
    return [list $inst $device [expr {$w / $nf}] $l $nf $strips $gate $bulk]
}

set table {}
foreach {inst device w l nf drain gate source bulk} $devices {
    dict set table $inst [entry $inst $device $w $l $nf $drain $gate $source $bulk]
}
foreach {inst device w l top gate bottom bulk} $stacks {
    dict set table $inst [list $inst $device $w $l 2 [list $bottom - $top] $gate $bulk]
}
foreach {xor x a b} $xors {
    set pins [dict create X $x A $a B $b VDDD VDDD VSS VSS]
    foreach {inst device w l nf drain gate source bulk} $xor_devices {
        set nets {}
        foreach net [list $drain $gate $source] {
            if {[dict exists $pins $net]} {
                lappend nets [dict get $pins $net]
            } else {
                lappend nets ${xor}_$net
            }
        }
        dict set table $xor/$inst [entry ${xor}_$inst $device $w $l $nf {*}$nets $bulk]
    }
}
dict with replica {
    for {set unit 1} {$unit <= $units} {incr unit} {
        set strips [list [expr {$unit == 1 ? $left : "R[expr {$unit - 1}]"}]]
        for {set strip 1} {$strip < $series} {incr strip} {lappend strips -}
        lappend strips [expr {$unit == $units ? $right : "R$unit"}]
        dict set table xrep/$unit [list xrep$unit $device $w $l $series $strips $gate $bulk]
    }
}

set channels {}
foreach pair $floorplan {
    set rows {}
    foreach names $pair {
        set row {}
        foreach name $names {
            if {$name eq "xrep"} {set name xrep/*}
            foreach key [dict keys $table $name] {
                lappend row {*}[dict get $table $key]
            }
        }
        lappend rows $row
    }
    lappend channels $rows
}


# DEVICE CELLS
# Every terminal leaves its device on a vertical riser: the gate at the left
# end of a gate contact, each strip from its contact, and the guard ring to
# the right of the strips. A device below its channel uses its top gate
# contact and ring side, one above its channel the bottom ones. The strips'
# Metal1 is grown to the kit's minimum area, and the gate contact is moved
# out to keep Metal1 spacing from it.
proc make {device w l nf} {
    set half [expr {max($w / 2.0, 0.18)}]
    set reach [expr {$half - $w / 2.0 + 0.32}]
    set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 \
        guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 \
        viagr 0 gate_to_polycont $reach set_x_to_guard 1.2 doports 0]
    if {$device eq "sg13_lv_pmos"} {
        set contact pdiffc
    } else {
        set contact ndiffc
    }
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    lassign [extent $cell pc [list -500 $cy2 500 500]] px1 py1 px2 py2
    lassign [extent $cell pc [list -500 -500 500 $cy1]] qx1 qy1 qx2 qy2
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    lassign [extent $cell metal1 [list $bx1 [expr {$py2 + 0.1}] $bx2 $by2]] - ry1 - ry2
    lassign [extent $cell metal1 [list $bx1 $by1 $bx2 [expr {$qy1 - 0.1}]]] - sy1 - sy2

    # About the centre of the contacts
    set dy [expr {($cy1 + $cy2) / 2.0}]
    return [dict create cell $cell half $half \
        first [expr {$cx1 + 0.08}] last [expr {$cx2 - 0.08}] gate_x $px1 \
        gate_low [expr {$py1 - 0.025 - $dy}] gate_high [expr {$py2 + 0.025 - $dy}] \
        head [list [expr {$px1 - 0.175}] [expr {$py1 - 0.025 - $dy}] [expr {$px2 + 0.175}] [expr {$py2 + 0.025 - $dy}]] \
        foot [list [expr {$qx1 - 0.175}] [expr {$qy1 - 0.025 - $dy}] [expr {$qx2 + 0.175}] [expr {$qy2 + 0.025 - $dy}]] \
        ring [expr {($ry1 + $ry2) / 2.0 - $dy}] \
        ring_low [expr {($sy1 + $sy2) / 2.0 - $dy}] left $bx1 right $bx2 \
        low [expr {$by1 - $dy}] high [expr {$by2 - $dy}] dy $dy]
}


# A terminal below its channel rises on Metal2. One above its channel
# drops on Metal4, so that it never meets the risers from below, and its
# Metal2 and Metal3 stubs run up to reach the minimum area.
proc terminal {net x y side} {
    cut via1 $x $y
    if {$side > 0} {
        return [list $net $x [expr {$y - 0.15}] metal2]
    }
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.75}]
    cut via2 $x $y
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.75}]
    cut via3 $x $y
    return [list $net $x [expr {$y + 0.15}] metal4]
}

# Place a device with its left edge at x0 and its contacts centred on y0.
# Its risers run up (side 1) or down (side -1). Returns its right edge and
# its risers as {net x y}.
proc place {top inst shape nf strips gate bulk x0 y0 side} {
    dict with shape {}
    set ox [expr {$x0 - $left}]
    load $top
    box values {*}[um $ox [expr {$y0 - $dy}] $ox [expr {$y0 - $dy}]]
    getcell $cell child 0 0
    identify $inst

    set first [expr {$ox + $first}]
    set last [expr {$ox + $last}]
    set pitch [expr {($last - $first) / $nf}]
    set risers {}

    # Strips
    set index 0
    foreach net $strips {
        set x [expr {$first + $index * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - $half}] [expr {$x + 0.13}] [expr {$y0 + $half}]
        if {$net ne "-"} {
            lappend risers [terminal $net $x $y0 $side]
        }
        incr index
    }

    # Gate pads
    foreach pad [list $head $foot] {
        lassign $pad fx1 fy1 fx2 fy2
        rect metal1 [expr {$ox + $fx1}] [expr {$y0 + $fy1}] [expr {$ox + $fx2}] [expr {$y0 + $fy2}]
    }
    if {$side > 0} {
        set low $gate_low
        set high $gate_high
        set edge $gate_x
    } else {
        set low $fy1
        set high $fy2
        set edge [expr {$fx1 + 0.175}]
    }
    set gx [expr {$first - 0.6}]
    set gy [expr {$y0 + ($low + $high) / 2.0}]
    rect metal1 [expr {$gx - 0.15}] [expr {$y0 + $low}] [expr {$ox + $edge + 0.1}] [expr {$y0 + $high}]
    lappend risers [terminal $gate $gx $gy $side]

    # Guard ring
    set rx [expr {$last + 0.6}]
    set ry [expr {$y0 + ($side > 0 ? $ring : $ring_low)}]
    rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
    lappend risers [terminal $bulk $rx $ry $side]

    return [list [expr {$ox + $right}] $risers]
}

# Order of tracks, the slot path's nets first
proc slot_first {a b} {
    global slot_path
    set ia [lsearch $slot_path $a]
    set ib [lsearch $slot_path $b]
    if {$ia < 0} {set ia 99}
    if {$ib < 0} {set ib 99}
    return [expr {$ia - $ib}]
}

proc spacing {device previous} {
    if {$previous eq ""} {return 0.0}
    if {$device eq "sg13_lv_pmos" || $previous eq "sg13_lv_pmos"} {return 2.0}
    return 1.0
}

# Which nets need a trunk: the plates of the capacitors right of the trunks
# and nets on two channels. A port on one channel is labelled on its track.
set on_channels {}
foreach rows $channels {
    set seen {}
    foreach row $rows {
        foreach {inst device w l nf strips gate bulk} $row {
            foreach net [concat $strips $gate $bulk] {
                if {$net ne "-" && $net ni $seen} {lappend seen $net}
            }
        }
    }
    foreach net $seen {dict incr on_channels $net}
}
set trunk_nets {}
foreach {inst size top_net bottom_net channel offset} $caps {
    if {$channel eq "-"} {lappend trunk_nets $top_net $bottom_net}
}
dict for {net count} $on_channels {
    if {$count > 1 && $net ni $trunk_nets} {lappend trunk_nets $net}
}
set trunk_nets [lsort -unique $trunk_nets]

# ROWS
# Both rows of a channel end at the same x, next to the trunks.
set cell_name warvolt_pulse
set shapes {}
set width 0.0
foreach rows $channels {
    foreach row $rows {
        set x 0.0
        set previous ""
        foreach {inst device w l nf strips gate bulk} $row {
            set shape [make $device $w $l $nf]
            dict set shapes $inst $shape
            set x [expr {$x + [spacing $device $previous] + [dict get $shape right] - [dict get $shape left]}]
            set previous $device
        }
        set width [expr {max($width, $x)}]
    }
}

set y 0.0
set routes {}
foreach rows $channels {
    set risers {}
    set side 1
    foreach row $rows {
        set low 0.0
        set high 0.0
        set x 0.0
        set previous ""
        foreach {inst device w l nf strips gate bulk} $row {
            set shape [dict get $shapes $inst]
            set low [expr {min($low, [dict get $shape low])}]
            set high [expr {max($high, [dict get $shape high])}]
            set x [expr {$x + [spacing $device $previous] + [dict get $shape right] - [dict get $shape left]}]
            set previous $device
        }
        if {$side > 0} {
            set y0 [expr {$y - $low}]
            set base [expr {$y0 + $high + 0.6}]
        } else {
            set y0 [expr {$y + 0.6 - $low}]
        }
        if {$row ne ""} {
            set x [expr {$width - $x}]
            set previous ""
            foreach {inst device w l nf strips gate bulk} $row {
                set x [expr {$x + [spacing $device $previous]}]
                lassign [place $cell_name $inst [dict get $shapes $inst] $nf $strips $gate $bulk $x $y0 $side] x found
                lappend risers {*}$found
                set previous $device
            }
        }
        if {$side > 0} {
            # One track per net. Nets of the row below only come first and
            # those of the row above only last, with the shared ones between,
            # and the slot path's nets stand nearest their row.
            set below {}
            foreach riser $risers {
                set net [lindex $riser 0]
                if {$net ni $below} {lappend below $net}
            }
            set above {}
            foreach {inst device w l nf strips gate bulk} [lindex $rows 1] {
                foreach net [concat $strips $gate $bulk] {
                    if {$net ne "-" && $net ni $above} {lappend above $net}
                }
            }
            set low_nets {}
            set shared {}
            set high_nets {}
            foreach net $below {
                if {$net in $above} {lappend shared $net} else {lappend low_nets $net}
            }
            foreach net $above {
                if {$net ni $below} {lappend high_nets $net}
            }
            set nets [concat [lsort -command slot_first $low_nets] $shared \
                [lreverse [lsort -command slot_first $high_nets]]]
            set tracks {}
            foreach net $nets {
                dict set tracks $net $base
                set base [expr {$base + $track_pitch}]
            }
            set y [expr {$base - $track_pitch + 0.1}]
            set side -1
        } else {
            set y [expr {$y0 + $high + 1.0}]
        }
    }
    lappend routes [list $tracks $risers]
}

# Trunk positions
set x [expr {$width + 1.5}]
foreach net $trunk_nets {
    dict set trunk $net $x
    set x [expr {$x + $trunk_pitch}]
}
set trunk_right $x

# CAPACITORS OVER CHANNELS
# The plates reach their tracks through stacked vias beside the plate: the
# bottom plate on a Metal5 tab to its right, the top plate through TopMetal1
# and a TopVia1 pad to its left. Via4 keeps 0.81 um from the plate's MIM.
proc stack {x y top} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
    cut via4 $x $y
    if {$top} {
        rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

set landings {}
foreach {inst size top_net bottom_net channel offset} $caps {
    if {$channel eq "-"} continue
    lassign [lindex $routes $channel] tracks
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny 1 doports 0]
    set half [expr {$size / 2.0 + 0.6}]

    # Slide left until neither via stack meets a Metal4 drop
    lassign [lindex $routes $channel] - risers
    set drops {}
    foreach riser $risers {
        if {[lindex $riser 3] eq "metal4"} {lappend drops [lindex $riser 1]}
    }
    foreach landing $landings {lappend drops [lindex $landing 1]}
    set cx [expr {$width - $offset}]
    while 1 {
        set clear 1
        foreach x $drops {
            foreach stack_x [list [expr {$cx + $half + 0.6}] [expr {$cx - $half - 1.0}]] {
                if {abs($x - $stack_x) < 0.6} {set clear 0}
            }
        }
        if {$clear} break
        set cx [expr {$cx - 0.1}]
    }
    set ty [dict get $tracks $top_net]
    set by [dict get $tracks $bottom_net]
    set cy [expr {($ty + $by) / 2.0}]
    load $cell_name
    box values {*}[um $cx $cy $cx $cy]
    getcell $cell child 0 0
    identify $inst

    # The generator draws no Vmim cut in a plate under 2 um, so a contact of
    # 1.14 um is painted, which holds exactly one cut.
    rect mimcc [expr {$cx - 0.57}] [expr {$cy - 0.57}] [expr {$cx + 0.57}] [expr {$cy + 0.57}]

    # Bottom plate
    set bx [expr {$cx + $half + 0.6}]
    rect metal5 $cx [expr {min($cy, $by) - 0.3}] [expr {$bx + 0.3}] [expr {max($cy, $by) + 0.3}]
    stack $bx $by 0
    lappend landings [list $bottom_net $bx $channel]

    # Top plate
    set tx [expr {$cx - $half - 1.0}]
    rect metal6 [expr {$tx - 0.82}] [expr {min($cy, $ty) - 0.82}] $cx [expr {max($cy, $ty) + 0.82}]
    stack $tx $ty 1
    lappend landings [list $top_net $tx $channel]
}

# RISERS AND TRACKS
load $cell_name
set index 0
set spans {}
foreach route $routes {
    lassign $route tracks risers
    dict for {net ty} $tracks {
        set xs {}
        foreach riser $risers {
            lassign $riser rnet rx ry layer
            if {$rnet ne $net} continue
            rect $layer [expr {$rx - 0.1}] [expr {min($ry, $ty - 0.15)}] [expr {$rx + 0.1}] [expr {max($ry, $ty + 0.15)}]
            cut [expr {$layer eq "metal2" ? "via2" : "via3"}] $rx $ty
            lappend xs $rx
        }
        foreach landing $landings {
            lassign $landing lnet lx lchannel
            if {$lnet eq $net && $lchannel == $index} {lappend xs $lx}
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 1.0)}]
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
            set x2 [expr {$tx + 0.15}]
            cut via3 $tx $ty
            dict lappend spans $net $ty
        }
        rect metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
        if {$net in $ports && ![dict exists $trunk $net]} {
            dict set labels $net [list metal3 [expr {$x2 - 1.0}] [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]]
        }
    }
    incr index
}

# CAPACITORS RIGHT OF THE TRUNKS
# A Metal5 bar joins the bottom plate to its trunk, and the top plate reaches
# its own bar through TopMetal1 and a TopVia1 pad left of the plate.
set cap_left [expr {$trunk_right + 4.0}]
set cap_y 0.0
foreach {inst size top_net bottom_net channel offset} $caps {
    if {$channel ne "-"} continue
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny 1 doports 0]
    set half [expr {$size / 2.0 + 0.6}]
    set cx [expr {$cap_left + $half}]
    set cy [expr {$cap_y + $half}]
    load $cell_name
    box values {*}[um $cx $cy $cx $cy]
    getcell $cell child 0 0
    identify $inst

    # Bottom plate
    set bar [expr {$cy - $half + 0.4}]
    rect metal5 [expr {[dict get $trunk $bottom_net] - 0.15}] [expr {$bar - 0.3}] [expr {$cx - $half + 1.0}] [expr {$bar + 0.3}]
    cut via4 [dict get $trunk $bottom_net] $bar
    dict lappend spans $bottom_net $bar

    # Top plate
    set pad_x [expr {$cx - $half - 1.5}]
    set pad_y [expr {$cy + $half - 1.2}]
    rect metal6 [expr {$pad_x - 0.82}] [expr {$pad_y - 0.82}] $cx [expr {$pad_y + 0.82}]
    rect via5 [expr {$pad_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$pad_x + 0.31}] [expr {$pad_y + 0.31}]
    rect metal5 [expr {[dict get $trunk $top_net] - 0.15}] [expr {$pad_y - 0.31}] $pad_x [expr {$pad_y + 0.31}]
    cut via4 [dict get $trunk $top_net] $pad_y
    dict lappend spans $top_net $pad_y

    set cap_y [expr {$cap_y + 2 * $half + 2.5}]
}

# TRUNKS AND PORTS
# Each trunk spans its own tracks and bars only. Ports are labelled at its top.
dict for {net tx} $trunk {
    set ys [dict get $spans $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    if {$net in $ports} {set y2 [expr {max($y2, $y1 + 1.5)}]}
    rect metal4 [expr {$tx - $trunk_width / 2.0}] $y1 [expr {$tx + $trunk_width / 2.0}] $y2
    dict set labels $net [list metal4 [expr {$tx - $trunk_width / 2.0}] [expr {$y2 - 1.0}] [expr {$tx + $trunk_width / 2.0}] $y2]
}
label_ports $ports $labels

# CHECK AND WRITE
finish $cell_name
