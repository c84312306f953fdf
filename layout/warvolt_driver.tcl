# Run from the project root, as in the Makefile's layout target
set schematic [file normalize spice/warvolt_driver.spice]
set out build/layout
file mkdir $out
cd $out
load warvolt_driver -silent
tech unlock *
box values 0 0 0 0

# ROWS
# Each row holds one kind of device on one bulk net and sends its wiring
# down into a channel of Metal3 tracks below it. The final stages, X1 and
# X2 come first in their rows, next to the port spines on the left.
#   bulk devices
set rows {
    VMAX {xsel_cap}
    VMAX {xp1_pu xx1_p xls2op xls2pa xls2pb xls1op xls1pa xls1pb
          xsel_vin xsel_vddd xsel_ld xsel_lo xsel_cs xsel_i1p xsel_i2p xsel_i3p}
    VSS  {xsel_a xsel_b xsel_tail xsel_cl xsel_i1n xsel_i2n xsel_i3n}
    VDDD {xn1_pu xn2s_pu xn2c_pu xn2cup1 xn2cup2 xdn1p1 xdn1p2 xdn2p1 xdn2p2
          xx2dp xx2bp1 xx2bp2 xx2bp3 xx2bp4 xr1bp1 xr1bp2 xr1bp3
          xx1ip xx1bp1 xx1bp2 xx1bp3 xx1bp4 xx1bp5}
    VSS  {xp1_pd xx2 xn1_pd xdn1n1 xdn1n2 xdn1n3 xn2s_pd xn2c_pd xn2c_pf
          xdn2n1 xdn2n2 xn2cun1 xn2cun2 xx2dn xx2bn1 xx2bn2 xx2bn3 xx2bn4
          xr1bn1 xr1bn2 xr1bn3 xx1in xx1bn1 xx1bn2 xx1bn3 xx1bn4 xx1bn5
          xls2na xls2nb xls2on}
    VDDD {xen_bp xex_bp1 xex_bp2 xexp xph_np xidlep1 xidlep2
          xn1up1 xn1up2 xn1up3 xp1dp xn2sup1 xn2sup2 xn2sup3
          xn1dbp1 xn1dbp2 xn1dbp3 xn1dbp4 xn1dp xgate_bp1 xgate_bp2 xgatep
          xhbp1 xhbp2 xhbp3 xhkp1 xhkp2 xn2sdp1 xn2sdp2 xhp}
    VSS  {xen_bn xex_bn1 xex_bn2 xexn xph_nn xidlen1 xidlen2
          xn1un1 xn1un2 xn1un3 xp1dn xn2sun1 xn2sun2 xn2sun3
          xn1dbn1 xn1dbn2 xn1dbn3 xn1dbn4 xn1dn xgate_bn1 xgate_bn2 xgaten
          xhbn1 xhbn2 xhbn3 xhkn1 xhkn2 xn2sdn1 xn2sdn2 xhn
          xls1na xls1nb xls1on}
}
set ports {VDDD VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C}

# Wider tracks and spines for the supplies and the switch gates
set wide {VDDD VMAX VSS P1 N1 N2S N2C}
set device_gap 1.0
set track_space 0.3
set spine_space 0.3

proc um {args} {
    set values {}
    foreach value $args {lappend values [format %.3fum $value]}
    return $values
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}]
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

proc value {text} {
    return [expr {double([string map {u ""} $text])}]
}

# SCHEMATIC DEVICES
# The parts' own supply pins are the wrapper's VDDD and VMAX.
set fd [open $schematic]
set text [string map {"\n+" " "} [read $fd]]
close $fd
foreach line [split $text \n] {
    set line [lindex [split $line \$] 0]
    if {![regexp {^x\S+ .* (sg13_lv_[np]mos) } $line - device]} continue
    lassign $line inst drain gate source bulk
    set terminals {}
    foreach net [list $drain $gate $source $bulk] {
        regsub {^(VDDD|VMAX)_.*} $net {\1} net
        lappend terminals $net
    }
    foreach pair [lrange $line 6 end] {
        lassign [split $pair =] key number
        set parameter($key) $number
    }
    dict set devices $inst [list $device [value $parameter(w)] \
        [value $parameter(l)] $parameter(ng) {*}$terminals]
}

# DEVICES
# Every device carries its own guard ring, with the gate contacted at both
# ends. The ring is drawn 0.25 um further out than the generator's default
# to leave room for the vias to Metal2, which the generator would draw too
# close together on the narrow devices. The even strips are the source, so
# the drawn junctions follow the schematic's as and ad.
set placed {}
set row_top 0.0
set channels {}
foreach {rail names} $rows {
    # Generate and measure the row's cells
    set height 0.0
    foreach inst $names {
        lassign [dict get $devices $inst] device w l nf drain gate source bulk
        if {$bulk ne $rail} {error "$inst has its bulk on $bulk"}
        set key [list $device $w $l $nf]
        if {![info exists geometry($key)]} {
            # Below 0.3 um the generator puts the gate contacts too close to
            # the dogbone's source and drain Metal1, so they are moved out.
            set options {}
            if {$w / $nf < 0.3} {set options {gate_to_polycont 0.32}}
            set cell [magic::gencell_makecell sg13g2::$device \
                w [expr {$w / $nf}] l $l nf $nf m 1 guard 1 conn_gates 1 \
                topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 viagr 0 doports 0 \
                set_x_to_guard 0.61 set_y_to_guard 0.47 {*}$options]
            if {$device eq "sg13_lv_pmos"} {set contact pdiffc} else {set contact ndiffc}
            lassign [extent $cell $contact] cx1 cy1 cx2 cy2
            lassign [extent $cell metal1] - my1
            set first [expr {$cx1 + 0.08}]
            set last [expr {$cx2 - 0.08}]
            lassign [extent $cell metal1 [list $first [expr {$my1 + 0.3}] \
                $last [expr {$cy1 - 0.07}]]] - gy1
            load $cell
            select top cell
            lassign [box values] bx1 by1 bx2 by2
            set geometry($key) [dict create cell $cell first $first last $last \
                center [expr {($cy1 + $cy2) / 2.0}] ring $my1 contact $gy1 \
                bx1 $bx1 bx2 $bx2 top [expr {$by2 - $my1}]]
        }
        set height [expr {max($height, [dict get $geometry($key) top])}]
    }

    # Place them with their ring bottoms on one line
    set base [expr {$row_top - $height}]
    set x 0.0
    set stubs {}
    foreach inst $names {
        lassign [dict get $devices $inst] device w l nf drain gate source bulk
        dict with geometry([list $device $w $l $nf]) {}
        set ox [expr {$x - $bx1}]
        set oy [expr {$base - $ring}]
        set x [expr {$ox + $bx2 + $device_gap}]
        load warvolt_driver
        box values {*}[um $ox $oy $ox $oy]
        getcell $cell child 0 0
        identify $inst
        lappend placed $inst

        # Source and drain. A single finger takes its vias beside the strips
        # on widened Metal1. More fingers join their source strips on a
        # Metal2 bar above the drain strips' bar. Both drop to the channel
        # beside the fingers.
        set x0 [expr {$ox + $first}]
        set x1 [expr {$ox + $last}]
        set pitch [expr {($last - $first) / $nf}]
        set ymid [expr {$oy + $center}]
        set xs [expr {$x0 - 0.3}]
        set xd [expr {$x1 + 0.3}]
        if {$nf == 1} {
            set ys $ymid
            set yd $ymid
            rect m1 [expr {$x0 - 0.45}] [expr {$ymid - 0.105}] [expr {$x0 + 0.13}] [expr {$ymid + 0.105}]
            rect m1 [expr {$x1 - 0.13}] [expr {$ymid - 0.105}] [expr {$x1 + 0.45}] [expr {$ymid + 0.105}]
            cut via1 $xs $ys
            cut via1 $xd $yd
        } else {
            set ys [expr {$ymid + 0.3}]
            set yd [expr {$ymid - 0.3}]
            for {set strip 0} {$strip <= $nf} {incr strip} {
                set xstrip [expr {$x0 + $strip * $pitch}]
                if {$strip % 2 == 0} {
                    cut via1 $xstrip $ys
                    set xend $xstrip
                } else {
                    cut via1 $xstrip $yd
                    if {$strip == 1} {set xstart $xstrip}
                }
            }
            rect m2 [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xend + 0.145}] [expr {$ys + 0.1}]
            rect m2 [expr {$xstart - 0.145}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
        }
        lappend stubs [list $source $xs [expr {$ys + 0.145}]]
        lappend stubs [list $drain $xd [expr {$yd + 0.145}]]

        # Gate, from below its bottom contact. The top contact gets the same
        # Metal1 pad, without a via, to meet the minimum area.
        set xg [expr {($x0 + $x1) / 2.0}]
        set yg [expr {$oy + $contact - 0.05}]
        set ytop [expr {2.0 * $ymid - $yg}]
        rect m1 [expr {$xg - 0.145}] [expr {$yg - 0.15}] [expr {$xg + 0.145}] [expr {$yg + 0.1}]
        rect m1 [expr {$xg - 0.145}] [expr {$ytop - 0.1}] [expr {$xg + 0.145}] [expr {$ytop + 0.15}]
        cut via1 $xg $yg
        lappend stubs [list $gate $xg [expr {$yg + 0.145}]]
    }
    set row_end [expr {$x - $device_gap}]

    # One track per net in the channel, in order of first use
    set tracks {}
    set y [expr {$base - 0.34}]
    set previous 0.0
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {[dict exists $tracks $net]} continue
        if {$net in $wide} {set width 0.5} else {set width 0.25}
        set y [expr {$y - $previous / 2.0 - $track_space - $width / 2.0}]
        dict set tracks $net [list $y $width]
        set previous $width
    }
    lappend channels [dict create rail $rail base $base end $row_end \
        stubs $stubs tracks $tracks]
    set row_top [expr {$y - $previous / 2.0 - 1.5}]
}
if {[lsort $placed] ne [lsort [dict keys $devices]]} {
    error "rows and schematic differ"
}

# SPINES
# Vertical Metal2 left of the rows for every net that reaches more than one
# channel, every port and every bulk rail
set reach {}
foreach channel $channels {
    foreach net [dict keys [dict get $channel tracks]] {dict lappend reach $net 1}
}
set spines {}
foreach net [dict keys $reach] {
    if {[llength [dict get $reach $net]] > 1 || $net in $ports} {lappend spines $net}
}
foreach net $ports {
    if {$net ni $spines} {lappend spines $net}
}
set order {}
foreach net $spines {
    if {$net ni {P1 N1 N2S N2C}} {lappend order $net}
}
lappend order P1 N1 N2S N2C
set x 0.0
foreach net $order {
    if {$net in $wide} {set width 0.6} else {set width 0.3}
    dict set spine $net [list [expr {$x + $width / 2.0}] $width]
    set x [expr {$x + $width + $spine_space}]
}
set shift [expr {$x + 1.0}]

# WIRING
foreach net $order {dict set span $net {}}
set ends {}
foreach channel $channels {
    dict with channel {}

    # Bulk rail along the ring bottoms, out to its spine
    lassign [dict get $spine $rail] sx
    rect m1 [expr {$sx - $shift - 0.3}] [expr {$base - 0.34}] $end [expr {$base + 0.16}]
    cut via1 [expr {$sx - $shift}] [expr {$base - 0.09}]
    dict lappend span $rail [expr {$base - 0.09}]

    # Stubs on Metal2 down to their tracks
    foreach stub $stubs {
        lassign $stub net xstub ytop
        lassign [dict get $tracks $net] ytrack
        rect m2 [expr {$xstub - 0.1}] [expr {$ytrack - 0.145}] [expr {$xstub + 0.1}] $ytop
        cut via2 $xstub $ytrack
        dict lappend ends $net $xstub
    }
    dict for {net track} $tracks {
        lassign $track ytrack width
        set xs [dict get $ends $net]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spine $net]} {
            lassign [dict get $spine $net] sx
            set x1 [expr {$sx - $shift - 0.2}]
            cut via2 [expr {$sx - $shift}] $ytrack
            dict lappend span $net $ytrack
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        }
        rect m3 $x1 [expr {$ytrack - $width / 2.0}] $x2 [expr {$ytrack + $width / 2.0}]
    }
    set ends {}
}

# SPINES AND PORTS
set top 1.0
foreach net $order {
    lassign [dict get $spine $net] sx width
    set ys [dict get $span $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports} {set y2 $top}
    set sx [expr {$sx - $shift}]
    rect m2 [expr {$sx - $width / 2.0}] $y1 [expr {$sx + $width / 2.0}] $y2
}
set index 1
foreach net $ports {
    lassign [dict get $spine $net] sx width
    set sx [expr {$sx - $shift}]
    box values {*}[um [expr {$sx - $width / 2.0}] [expr {$top - 1.0}] \
        [expr {$sx + $width / 2.0}] $top]
    label $net c metal2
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
gds write warvolt_driver.gds
quit -noprompt
