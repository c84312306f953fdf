# Run from the project root, as in the Makefile's layout target
set out build/layout
file mkdir $out
cd $out
load warvolt_bias_amp -silent
tech unlock *
box values 0 0 0 0

# DEVICES
# Rows run left to right, bottom row first. Strips lists the net of each
# diffusion strip from the left, so nf fingers take nf + 1 nets.
#   name device w l nf strips gate bulk
set rows {
    {
        xkick sg13_lv_nmos 0.15 10 1 {TAIL VSS} KICK VSS
        xtail sg13_lv_nmos 0.5 1 1 {TAIL VSS} NB VSS
        xota1 sg13_lv_nmos 0.5 2 1 {TAIL PB} MID VSS
        xota2 sg13_lv_nmos 0.5 2 1 {TAIL VDDD} REP VSS
        xpbd sg13_lv_pmos 0.15 0.5 1 {VDDD PB} PB VDDD
    }
}

# Capacitors to the right of the trunks, top plate first
#   name size top bottom
set caps {
    xcpb 32 VDDD PB
}

set ports {VDDD VSS MID REP NB KICK PB}

# Track and trunk pitch
set track_pitch 0.5
set trunk_width 0.3
set trunk_pitch 0.8

proc um {args} {
    set values {}
    foreach value $args {lappend values [format %.3fum $value]}
    return $values
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

# Bounding box of one layer of a generated cell, inside a window
proc extent {cell layer {window {-500 -500 500 500}}} {
    load $cell
    select clear
    box values {*}[um {*}$window]
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

# A via of one cut with its two metals, centred on x y
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICE CELLS
# Every terminal leaves its device on a vertical Metal2 riser: the gate at the
# left end of its top contact, each strip from its contact, and the guard ring
# from its top side to the right of the strips. The strips' Metal1 is grown
# to the kit's minimum area, and the gate contact is moved out to keep
# Metal1 spacing from it.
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

    # About the centre of the contacts
    set dy [expr {($cy1 + $cy2) / 2.0}]
    return [dict create cell $cell half $half \
        first [expr {$cx1 + 0.08}] last [expr {$cx2 - 0.08}] gate_x $px1 \
        gate_low [expr {$py1 - 0.025 - $dy}] gate_high [expr {$py2 + 0.025 - $dy}] \
        foot [list [expr {$qx1 - 0.175}] [expr {$qy1 - 0.025 - $dy}] [expr {$qx2 + 0.175}] [expr {$qy2 + 0.025 - $dy}]] \
        ring [expr {($ry1 + $ry2) / 2.0 - $dy}] left $bx1 right $bx2 \
        low [expr {$by1 - $dy}] high [expr {$by2 - $dy}] dy $dy]
}

# Place a device with its left edge at x0 and its contacts centred on y0.
# Returns its right edge and its risers as {net x y}.
proc place {top inst shape nf strips gate bulk x0 y0} {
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
            via via1 $x $y0
            lappend risers [list $net $x [expr {$y0 - 0.15}]]
        }
        incr index
    }

    # Gate
    set gx [expr {$first - 0.6}]
    rect metal1 [expr {$gx - 0.15}] [expr {$y0 + $gate_low}] [expr {$ox + $gate_x + 0.1}] [expr {$y0 + $gate_high}]
    via via1 $gx [expr {$y0 + ($gate_low + $gate_high) / 2.0}]
    lassign $foot fx1 fy1 fx2 fy2
    rect metal1 [expr {$ox + $fx1}] [expr {$y0 + $fy1}] [expr {$ox + $fx2}] [expr {$y0 + $fy2}]
    lappend risers [list $gate $gx [expr {$y0 + $gate_low - 0.1}]]

    # Guard ring
    set rx [expr {$last + 0.6}]
    set ry [expr {$y0 + $ring}]
    rect metal1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
    via via1 $rx $ry
    lappend risers [list $bulk $rx [expr {$ry - 0.15}]]

    return [list [expr {$ox + $right}] $risers]
}

# Which nets need a trunk: ports, capacitor plates and nets on two rows
set on_rows {}
foreach row $rows {
    set seen {}
    foreach {inst device w l nf strips gate bulk} $row {
        foreach net [concat $strips $gate $bulk] {
            if {$net ne "-" && $net ni $seen} {lappend seen $net}
        }
    }
    foreach net $seen {dict incr on_rows $net}
}
set trunk_nets $ports
foreach {inst size top_net bottom_net} $caps {
    lappend trunk_nets $top_net $bottom_net
}
dict for {net count} $on_rows {
    if {$count > 1} {lappend trunk_nets $net}
}
set trunk_nets [lsort -unique $trunk_nets]

# ROWS
# Above each row a channel holds one horizontal Metal3 track per net, which
# the risers reach through Via2.
set cell_name warvolt_bias_amp
set y 0.0
set channels {}
set right 0.0
foreach row $rows {
    set shapes {}
    set low 0.0
    set high 0.0
    foreach {inst device w l nf strips gate bulk} $row {
        set shape [make $device $w $l $nf]
        lappend shapes $shape
        set low [expr {min($low, [dict get $shape low])}]
        set high [expr {max($high, [dict get $shape high])}]
    }
    set y0 [expr {$y - $low}]
    set x 0.0
    set previous ""
    set risers {}
    foreach {inst device w l nf strips gate bulk} $row shape $shapes {
        if {$previous ne ""} {
            set x [expr {$x + (($device eq "sg13_lv_pmos" || $previous eq "sg13_lv_pmos") ? 2.0 : 1.0)}]
        }
        lassign [place $cell_name $inst $shape $nf $strips $gate $bulk $x $y0] x found
        lappend risers {*}$found
        set previous $device
    }
    set right [expr {max($right, $x)}]

    # One track per net, in order of first use
    set nets {}
    foreach riser $risers {
        set net [lindex $riser 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set base [expr {$y0 + $high + 0.6}]
    set tracks {}
    foreach net $nets {
        dict set tracks $net $base
        set base [expr {$base + $track_pitch}]
    }
    lappend channels [list $tracks $risers]
    set y [expr {$base + 1.0}]
}
set ymax $y

# Trunk positions
set x [expr {$right + 1.5}]
foreach net $trunk_nets {
    dict set trunk $net $x
    set x [expr {$x + $trunk_pitch}]
}
set trunk_right $x

# RISERS AND TRACKS
load $cell_name
foreach channel $channels {
    lassign $channel tracks risers
    dict for {net ty} $tracks {
        set xs {}
        foreach riser $risers {
            lassign $riser rnet rx ry
            if {$rnet ne $net} continue
            rect metal2 [expr {$rx - 0.1}] $ry [expr {$rx + 0.1}] [expr {$ty + 0.15}]
            via via2 $rx $ty
            lappend xs $rx
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
            set x2 [expr {$tx + 0.15}]
            via via3 $tx $ty
        }
        rect metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    }
}

# CAPACITORS
# Each sits to the right of the trunks. A Metal5 bar joins the bottom plate
# to its trunk, and the top plate reaches its own bar through TopMetal1 and a
# TopVia1 pad left of the plate.
set cap_left [expr {$trunk_right + 4.0}]
set cap_y 0.0
set bars {}
foreach {inst size top_net bottom_net} $caps {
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
    via via4 [dict get $trunk $bottom_net] $bar

    # Top plate
    set pad_x [expr {$cx - $half - 1.5}]
    set pad_y [expr {$cy + $half - 1.2}]
    rect metal6 [expr {$pad_x - 0.82}] [expr {$pad_y - 0.82}] $cx [expr {$pad_y + 0.82}]
    rect via5 [expr {$pad_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$pad_x + 0.31}] [expr {$pad_y + 0.31}]
    rect metal5 [expr {[dict get $trunk $top_net] - 0.15}] [expr {$pad_y - 0.31}] $pad_x [expr {$pad_y + 0.31}]
    via via4 [dict get $trunk $top_net] $pad_y

    set cap_y [expr {$cap_y + 2 * $half + 2.5}]
}
set ymax [expr {max($ymax, $cap_y)}]

# TRUNKS AND PORTS
dict for {net tx} $trunk {
    rect metal4 [expr {$tx - $trunk_width / 2.0}] -1.0 [expr {$tx + $trunk_width / 2.0}] $ymax
}
set index 1
foreach net $ports {
    set tx [dict get $trunk $net]
    box values {*}[um [expr {$tx - $trunk_width / 2.0}] [expr {$ymax - 1.0}] [expr {$tx + $trunk_width / 2.0}] $ymax]
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "drc: [drc listall count total]"
gds write $cell_name.gds
quit -noprompt
