# Run from the project root, as in the Makefile's layout target
source layout/drawing.tcl
set schematic [file normalize spice/warvolt_driver.spice]
set out build/layout
file mkdir $out
cd $out
load warvolt_driver -silent
tech unlock *
box values 0 0 0 0

# ROWS
# Each pair of rows faces one channel, PMOS above it and NMOS below. The
# gates follow the signal from the enables and the decode to the latch, the
# level shifters and the exchange drive, and a gate's PMOS and NMOS come in
# the same order in both rows.
#   upper row, lower row
set pairs {
    {xsel_cap} {}
    {xsel_ld xsel_lo xsel_cs xsel_i1p xsel_i2p xsel_i3p xsel_vin xsel_vddd}
    {xsel_a xsel_b xsel_tail xsel_cl xsel_i1n xsel_i2n xsel_i3n}
    {xen_bp xex_bp1 xex_bp2 xexp xph_np xidlep1 xidlep2
     xn1up1 xn1up2 xn1up3 xp1dp xn2sup1 xn2sup2 xn2sup3
     xn1dbp1 xn1dbp2 xn1dbp3 xn1dbp4 xn1dp xn2s_pu
     xgate_bp1 xgate_bp2 xgatep xhbp1 xhbp2 xhkp2 xhkp1 xhbp3 xhp xn2sdp1 xn2sdp2
     xls1pa xls1pb xls1op xp1_pu xx1_p xls2op xls2pa xls2pb
     xx1ip xx1bp1 xx1bp2 xx1bp3 xx1bp4 xx1bp5
     xr1bp1 xr1bp2 xr1bp3 xdn2p1 xdn2p2 xx2bp1 xx2bp2 xx2bp3 xx2bp4 xx2dp
     xn1_pu xdn1p1 xdn1p2 xn2cup1 xn2cup2 xn2c_pu}
    {xen_bn xex_bn1 xex_bn2 xexn xph_nn xidlen1 xidlen2
     xn1un1 xn1un2 xn1un3 xp1dn xn2sun1 xn2sun2 xn2sun3
     xn1dbn1 xn1dbn2 xn1dbn3 xn1dbn4 xn1dn xn2s_pd
     xgate_bn1 xgate_bn2 xgaten xhbn1 xhbn2 xhbn3 xhkn1 xhkn2 xhn xn2sdn1 xn2sdn2
     xls1na xls1nb xls1on xp1_pd xls2on xls2na xls2nb
     xx1in xx1bn1 xx1bn2 xx1bn3 xx1bn4 xx1bn5
     xr1bn1 xr1bn2 xr1bn3 xdn2n2 xx2bn1 xx2bn2 xx2bn3 xx2bn4 xx2dn xx2
     xn1_pd xdn1n1 xdn1n2 xdn1n3 xn2cun1 xn2cun2 xn2c_pd xn2c_pf xdn2n1}
}
set ports {VDDD VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C}

# Wider lanes and spines for the supplies and the switch gates
set wide {VDDD VMAX VSS P1 N1 N2S N2C}
set device_gap 1.0
set well_gap 2.0
set row_gap 1.5
set lane_space 1.0
set spine_space 0.4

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

# CELLS
# Every device carries its own guard ring, with the gate contacted at both
# ends. The ring is drawn 0.25 um further out than the generator's default
# to leave room for the vias to Metal2, which the generator would draw too
# close together on the narrow devices.
proc measure {inst} {
    global devices geometry
    lassign [dict get $devices $inst] device w l nf
    set key [list $device $w $l $nf]
    if {[info exists geometry($key)]} {return $geometry($key)}

    # Below 0.3 um the generator puts the gate contacts too close to the
    # dogbone's source and drain Metal1, so they are moved out.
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
    set center [expr {($cy1 + $cy2) / 2.0}]

    # Distances from the diffusion's center line, which the generator
    # draws symmetric: the ring's outer edge, the gate via and the bounds
    set geometry($key) [dict create cell $cell first $first last $last \
        center $center nf $nf ring [expr {$center - $my1}] \
        gatevia [expr {$center - $gy1 + 0.05}] \
        bx1 $bx1 bx2 $bx2 reach [expr {max($by2 - $center, $center - $by1)}]]
    return $geometry($key)
}

# The terminals of one device, placed with its center line at ymid and its
# channel on the side given by toward (1 above, -1 below). Each stub is a
# net, an x and the far end of its Metal2 from the channel.
proc terminals {inst ox ymid toward} {
    global devices
    lassign [dict get $devices $inst] device w l nf drain gate source bulk
    set shape [measure $inst]
    dict with shape {}
    set x0 [expr {$ox + $first}]
    set x1 [expr {$ox + $last}]
    if {$nf == 1} {
        set ys $ymid
        set yd $ymid
    } else {
        set ys [expr {$ymid - $toward * 0.3}]
        set yd [expr {$ymid + $toward * 0.3}]
    }
    set yg [expr {$ymid + $toward * $gatevia}]
    return [list \
        [list $source [expr {$x0 - 0.3}] [expr {$ys - $toward * 0.145}]] \
        [list $drain [expr {$x1 + 0.3}] [expr {$yd - $toward * 0.145}]] \
        [list $gate [expr {($x0 + $x1) / 2.0}] [expr {$yg - $toward * 0.145}]]]
}

# Draws one device with its Metal1 pads and vias to Metal2. A single finger
# takes its vias beside the strips on widened Metal1. More fingers join
# their source strips on a Metal2 bar further from the channel than the
# drain strips' bar. The even strips are the source, so the drawn junctions
# follow the schematic's as and ad.
proc draw {inst ox ymid toward} {
    global devices
    lassign [dict get $devices $inst] device w l nf
    set shape [measure $inst]
    dict with shape {}
    load warvolt_driver
    set oy [expr {$ymid - $center}]
    box values {*}[um $ox $oy $ox $oy]
    getcell $cell child 0 0
    identify $inst

    set x0 [expr {$ox + $first}]
    set x1 [expr {$ox + $last}]
    set xs [expr {$x0 - 0.3}]
    set xd [expr {$x1 + 0.3}]
    if {$nf == 1} {
        rect m1 [expr {$x0 - 0.45}] [expr {$ymid - 0.105}] [expr {$x0 + 0.13}] [expr {$ymid + 0.105}]
        rect m1 [expr {$x1 - 0.13}] [expr {$ymid - 0.105}] [expr {$x1 + 0.45}] [expr {$ymid + 0.105}]
        cut via1 $xs $ymid
        cut via1 $xd $ymid
    } else {
        set ys [expr {$ymid - $toward * 0.3}]
        set yd [expr {$ymid + $toward * 0.3}]
        set pitch [expr {($last - $first) / $nf}]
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

    # Gate via beside the contact on the channel's side. The far contact
    # gets the same Metal1 pad, without a via, to meet the minimum area.
    set xg [expr {($x0 + $x1) / 2.0}]
    foreach side {1 -1} {
        set yg [expr {$ymid + $side * $toward * $gatevia}]
        rect m1 [expr {$xg - 0.145}] [expr {$yg + $side * $toward * 0.15}] \
            [expr {$xg + 0.145}] [expr {$yg - $side * $toward * 0.1}]
    }
    cut via1 $xg [expr {$ymid + $toward * $gatevia}]
}

# PLACEMENT
# Both rows of a pair are placed left to right together, the one that lags
# taking the next device. Each device is moved right until none of its
# stubs comes within reach of a stub of the other row, unless both are on
# one net and in line, so the channel's lanes carry no order between the
# rows.
proc pair {upper lower} {
    global devices device_gap well_gap
    set names [list $upper $lower]
    foreach side {0 1} {
        set x($side) 0.0
        set next($side) 0
        set previous($side) ""
        set places($side) {}
        set stubs($side) {}
        set rails($side) {}
    }
    while 1 {
        set side ""
        foreach candidate {0 1} {
            if {$next($candidate) >= [llength [lindex $names $candidate]]} continue
            if {$side eq "" || $x($candidate) < $x($side)} {set side $candidate}
        }
        if {$side eq ""} break
        set other [expr {1 - $side}]
        set inst [lindex $names $side $next($side)]
        incr next($side)

        set shape [measure $inst]
        dict with shape {}
        set bulk [lindex [dict get $devices $inst] 7]
        if {$previous($side) ne "" && $bulk ne $previous($side)} {
            set x($side) [expr {$x($side) + $well_gap - $device_gap}]
        }
        set ox [expr {$x($side) - $bx1}]
        while 1 {
            set own {}
            foreach stub [terminals $inst $ox 0.0 1] {lappend own [lrange $stub 0 1]}
            if {$bulk ne $previous($side)} {
                lappend own [list $bulk [expr {$ox + $bx1 + 0.3}]]
            }
            set clear 1
            foreach stub $own {
                lassign $stub net xstub
                foreach stub2 $stubs($other) {
                    lassign $stub2 net2 x2
                    set gap [expr {abs($x2 - $xstub)}]
                    if {$gap < 0.45 && ($net2 ne $net || $gap > 0.001)} {set clear 0}
                }
            }
            if {$clear} break
            set ox [expr {$ox + 0.05}]
        }
        if {$bulk ne $previous($side)} {
            lappend rails($side) [list $bulk [expr {$ox + $bx1}] 0]
        }
        lset rails($side) end 2 [expr {$ox + $bx2}]
        lappend stubs($side) {*}$own
        lappend places($side) [list $inst $ox]
        set previous($side) $bulk
        set x($side) [expr {$ox + $bx2 + $device_gap}]
    }
    set nets {}
    set pull {}
    foreach side {0 1} sign {1 -1} {
        foreach stub $stubs($side) {
            dict lappend nets {*}$stub
            dict incr pull [lindex $stub 0] $sign
        }
    }
    return [list $places(0) $rails(0) $places(1) $rails(1) $nets $pull]
}

if {[lsort [concat {*}$pairs]] ne [lsort [dict keys $devices]]} {
    error "rows and schematic differ"
}
set layouts {}
foreach {upper lower} $pairs {
    lappend layouts [pair $upper $lower]
}

# SPINES
# Vertical Metal2 left of the rows for every net that reaches more than
# one channel. Other ports are labelled on their lanes.
set count {}
foreach layout $layouts {
    foreach net [dict keys [lindex $layout 4]] {dict incr count $net}
}
set order {}
dict for {net channels} $count {
    if {$channels > 1} {lappend order $net}
}
set x -1.0
foreach net [lreverse $order] {
    if {$net in $wide} {set width 0.6} else {set width 0.3}
    dict set spine $net [list [expr {$x - $width / 2.0}] $width]
    set x [expr {$x - $width - $spine_space}]
}

# TRACKS
# Nets share a lane where their spans leave room, taken left edge first
proc tracks {nets pull} {
    global spine wide lane_space
    set spans {}
    dict for {net xs} $nets {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        if {[dict exists $spine $net]} {set x1 [expr {[lindex [dict get $spine $net] 0] - 0.2}]}
        lappend spans [list $net $x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set lanes {}
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $x1 - 0.6} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $x2} else {lset ends $lane $x2}
        dict set lanes $net [list $lane $x1 $x2]
    }

    # Lanes with more stubs from the upper row sit nearer to it
    set weights [lrepeat [llength $ends] 0]
    dict for {net lane} $lanes {
        set index [lindex $lane 0]
        lset weights $index [expr {[lindex $weights $index] + [dict get $pull $net]}]
    }
    set rank {}
    foreach index [lsort -integer -decreasing -indices $weights] {lappend rank $index}

    # Two lanes to a level, one on Metal3 and one on Metal1 midway to the
    # next level, so that no two lanes overlap
    set widths [lrepeat [expr {([llength $ends] + 1) / 2}] 0.25]
    dict for {net lane} $lanes {
        lassign $lane index x1 x2
        set index [lsearch $rank $index]
        set level [expr {$index / 2}]
        set layer [lindex {m3 m1} [expr {$index % 2}]]
        dict set lanes $net [list $level $x1 $x2 $layer]
        if {$net in $wide} {lset widths $level 0.5}
    }
    return [list $lanes $widths]
}

# ROWS AND CHANNELS, TOP DOWN
set line 0.0
set channels {}
foreach layout $layouts {
    lassign $layout places rails places2 rails2 nets pull

    # Upper row, its ring bottoms on one line, wiring going down
    set height 0.0
    foreach place $places {
        set shape [measure [lindex $place 0]]
        set height [expr {max($height, [dict get $shape ring] + [dict get $shape reach])}]
    }
    set edge [expr {$line - $height}]
    set stubs {}
    set rows {}
    foreach place $places {
        lassign $place inst ox
        set ymid [expr {$edge + [dict get [measure $inst] ring]}]
        draw $inst $ox $ymid -1
        lappend stubs {*}[terminals $inst $ox $ymid -1]
    }
    foreach rail $rails {
        lassign $rail net x1 x2
        lappend rows [list $net $x1 $x2 $edge -1]
        lappend stubs [list $net [expr {$x1 + 0.3}] [expr {$edge + 0.055}]]
    }

    # Tracks
    lassign [tracks $nets $pull] lanes widths
    set y [expr {$edge - 0.34 - $lane_space}]
    set levels {}
    foreach width $widths {
        lappend levels [expr {$y - $width / 2.0}]
        set y [expr {$y - $width - $lane_space}]
    }
    set y [expr {$y - 0.5}]

    # Lower row, its ring tops on one line, wiring going up
    set edge [expr {$y - 0.34}]
    set height 0.0
    foreach place $places2 {
        lassign $place inst ox
        set shape [measure $inst]
        set height [expr {max($height, [dict get $shape ring] + [dict get $shape reach])}]
        set ymid [expr {$edge - [dict get $shape ring]}]
        draw $inst $ox $ymid 1
        lappend stubs {*}[terminals $inst $ox $ymid 1]
    }
    foreach rail $rails2 {
        lassign $rail net x1 x2
        lappend rows [list $net $x1 $x2 $edge 1]
        lappend stubs [list $net [expr {$x1 + 0.3}] [expr {$edge - 0.055}]]
    }
    lappend channels [list $stubs $rows $lanes $widths $levels]
    if {$places2 eq ""} {set edge $y}
    set line [expr {$edge - $height - $row_gap}]
}

# WIRING
set vias {m1 via1 m3 via2}
proc lane {levels widths level layer} {
    global lane_space
    set y [lindex $levels $level]
    if {$layer eq "m1"} {
        set y [expr {$y - [lindex $widths $level] / 2.0 - $lane_space / 2.0}]
    }
    return $y
}
foreach net $order {dict set span $net {}}
foreach channel $channels {
    lassign $channel stubs rows lanes widths levels

    # Bulk rails along the ring edges facing the channel
    foreach rail $rows {
        lassign $rail net x1 x2 edge toward
        rect m1 $x1 [expr {$edge - $toward * 0.16}] $x2 [expr {$edge + $toward * 0.34}]
        cut via1 [expr {$x1 + 0.3}] [expr {$edge + $toward * 0.09}]
    }

    # Stubs on Metal2 to their lanes
    foreach stub $stubs {
        lassign $stub net xstub yfar
        lassign [dict get $lanes $net] level - - layer
        set ytrack [lane $levels $widths $level $layer]
        if {$yfar > $ytrack} {
            rect m2 [expr {$xstub - 0.1}] [expr {$ytrack - 0.145}] [expr {$xstub + 0.1}] $yfar
        } else {
            rect m2 [expr {$xstub - 0.1}] $yfar [expr {$xstub + 0.1}] [expr {$ytrack + 0.145}]
        }
        cut [dict get $vias $layer] $xstub $ytrack
    }

    # Tracks, and the ports that have no spine at their left ends
    dict for {net lane} $lanes {
        lassign $lane level x1 x2 layer
        set ytrack [lane $levels $widths $level $layer]
        set width [lindex $widths $level]
        rect $layer $x1 [expr {$ytrack - $width / 2.0}] $x2 [expr {$ytrack + $width / 2.0}]
        if {[dict exists $spine $net]} {
            cut [dict get $vias $layer] [lindex [dict get $spine $net] 0] $ytrack
            dict lappend span $net $ytrack
        } elseif {$net in $ports} {
            dict set pin $net [list [dict get {m1 metal1 m3 metal3} $layer] $x1 [expr {$ytrack - $width / 2.0}] \
                [expr {$x1 + 0.5}] [expr {$ytrack + $width / 2.0}]]
        }
    }
}

# SPINES AND PORTS
foreach net $order {
    lassign [dict get $spine $net] sx width
    set ys [dict get $span $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m2 [expr {$sx - $width / 2.0}] $y1 [expr {$sx + $width / 2.0}] $y2
    dict set pin $net [list metal2 [expr {$sx - $width / 2.0}] [expr {$y2 - 0.5}] \
        [expr {$sx + $width / 2.0}] $y2]
}
label_ports $ports $pin

# CHECK AND WRITE
finish warvolt_driver
