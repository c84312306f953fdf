# Run from the project root, as in the Makefile's layout target
set schematic [file normalize spice/warvolt_driver.spice]
set out build/layout
file mkdir $out
cd $out
load warvolt_driver -silent
tech unlock *
box values 0 0 0 0

# ROWS
# Each pair of rows faces one channel of Metal3 tracks: PMOS above it with
# their wiring dropping down, NMOS below it with their wiring rising. A
# gate's PMOS and NMOS come in the same order in both rows. The final
# stages, X1 and X2 come first in their rows, next to the port spines on
# the left.
#   upper row, lower row
set pairs {
    {xsel_cap} {}
    {xsel_ld xsel_lo xsel_cs xsel_i1p xsel_i2p xsel_i3p xsel_vin xsel_vddd}
    {xsel_a xsel_b xsel_tail xsel_cl xsel_i1n xsel_i2n xsel_i3n}
    {xp1_pu xx1_p xls1op xls1pa xls1pb xls2op xls2pa xls2pb
     xn1_pu xn2s_pu xn2c_pu xn2cup1 xn2cup2 xdn1p1 xdn1p2 xdn2p1 xdn2p2
     xx2dp xx2bp1 xx2bp2 xx2bp3 xx2bp4 xr1bp1 xr1bp2 xr1bp3
     xx1ip xx1bp1 xx1bp2 xx1bp3 xx1bp4 xx1bp5}
    {xp1_pd xx2 xn1_pd xdn1n1 xn2s_pd xn2c_pd xn2c_pf xdn2n1
     xls1na xls1nb xls1on xls2na xls2nb xls2on
     xn2cun1 xn2cun2 xdn1n2 xdn1n3 xdn2n2
     xx2dn xx2bn1 xx2bn2 xx2bn3 xx2bn4 xr1bn1 xr1bn2 xr1bn3
     xx1in xx1bn1 xx1bn2 xx1bn3 xx1bn4 xx1bn5}
    {xn1up1 xn1up2 xn1up3 xp1dp xn2sup1 xn2sup2 xn2sup3
     xn1dbp1 xn1dbp2 xn1dbp3 xn1dbp4 xn1dp xn2sdp1 xn2sdp2
     xhbp1 xhbp2 xhbp3 xhkp1 xhkp2 xhp xgate_bp1 xgate_bp2 xgatep
     xph_np xidlep1 xidlep2 xen_bp xex_bp1 xex_bp2 xexp}
    {xn1un1 xn1un2 xn1un3 xp1dn xn2sun1 xn2sun2 xn2sun3
     xn1dbn1 xn1dbn2 xn1dbn3 xn1dbn4 xn1dn xn2sdn1 xn2sdn2
     xhbn1 xhbn2 xhbn3 xhkn1 xhkn2 xhn xgate_bn1 xgate_bn2 xgaten
     xph_nn xidlen1 xidlen2 xen_bn xex_bn1 xex_bn2 xexn}
}
set ports {VDDD VMAX VSS VIN PHD SLOT1 SLOT2 DRV_EN CS_EN P1 N1 N2S N2C}

# Wider tracks and spines for the supplies and the switch gates
set wide {VDDD VMAX VSS P1 N1 N2S N2C}
set device_gap 1.0
set well_gap 2.0
set row_gap 1.5
set track_space 0.4
set spine_space 0.4

proc um {args} {
    set values {}
    foreach value $args {lappend values [format %.3fum $value]}
    return $values
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
# The upper row goes first. The channel then takes one track per net:
# nets of the upper row alone nearest to it, nets of the lower row alone
# nearest to that, shared nets between. The lower row is then placed left
# to right, each device moved right until none of its stubs would cross a
# stub of the upper row on another net.
set placed {}
set channels {}
set draws {}
set line 0.0
foreach {upper lower} $pairs {
    # Upper row, its ring bottoms on one line
    set height 0.0
    foreach inst $upper {
        set shape [measure $inst]
        set height [expr {max($height, [dict get $shape ring] + [dict get $shape reach])}]
    }
    set edge [expr {$line - $height}]
    set x 0.0
    set stubs {}
    set rails {}
    set previous ""
    foreach inst $upper {
        set shape [measure $inst]
        dict with shape {}
        set bulk [lindex [dict get $devices $inst] 7]
        if {$previous ne "" && $bulk ne $previous} {
            set x [expr {$x + $well_gap - $device_gap}]
        }
        set ox [expr {$x - $bx1}]
        set ymid [expr {$edge + $ring}]
        if {$bulk ne $previous} {
            lappend rails [list $bulk $x $edge -1 0]
            lappend stubs [list $bulk [expr {$x + 0.3}] [expr {$edge + 0.055}]]
        }
        lset rails end 4 [expr {$ox + $bx2}]
        set previous $bulk
        lappend stubs {*}[terminals $inst $ox $ymid -1]
        lappend draws [list $inst $ox $ymid -1]
        set x [expr {$ox + $bx2 + $device_gap}]
    }
    set upper_stubs $stubs

    # Nets of each row, for the track order
    set above {}
    foreach stub $stubs {dict set above [lindex $stub 0] 1}
    set below {}
    foreach inst $lower {
        lassign [dict get $devices $inst] - - - - drain gate source bulk
        foreach net [list $bulk $source $drain $gate] {dict set below $net 1}
    }
    set order {}
    foreach net [dict keys $above] {if {![dict exists $below $net]} {lappend order $net}}
    foreach net [dict keys $above] {if {[dict exists $below $net]} {lappend order $net}}
    foreach net [dict keys $below] {if {![dict exists $above $net]} {lappend order $net}}

    # Tracks
    set tracks {}
    set y [expr {$edge - 0.34 - $track_space}]
    foreach net $order {
        if {$net in $wide} {set width 0.5} else {set width 0.25}
        set y [expr {$y - $width / 2.0}]
        dict set tracks $net [list $y $width]
        set y [expr {$y - $width / 2.0 - $track_space}]
    }

    # Lower row, its ring tops on one line
    set edge [expr {$y - 0.34}]
    set height 0.0
    set x 0.0
    set previous ""
    foreach inst $lower {
        set shape [measure $inst]
        dict with shape {}
        set height [expr {max($height, $ring + $reach)}]
        set bulk [lindex [dict get $devices $inst] 7]
        if {$previous ne "" && $bulk ne $previous} {
            set x [expr {$x + $well_gap - $device_gap}]
        }
        set ox [expr {$x - $bx1}]
        set ymid [expr {$edge - $ring}]
        while 1 {
            set own [terminals $inst $ox $ymid 1]
            if {$bulk ne $previous} {
                lappend own [list $bulk [expr {$ox + $bx1 + 0.3}] [expr {$edge - 0.055}]]
            }
            set clear 1
            foreach stub $own {
                lassign $stub net xstub
                set ystub [lindex [dict get $tracks $net] 0]
                foreach other $upper_stubs {
                    lassign $other net2 x2
                    if {$net2 eq $net || abs($x2 - $xstub) > 0.45} continue
                    if {$ystub > [lindex [dict get $tracks $net2] 0]} {set clear 0}
                }
            }
            if {$clear} break
            set ox [expr {$ox + 0.05}]
        }
        if {$bulk ne $previous} {
            lappend rails [list $bulk [expr {$ox + $bx1}] $edge 1 0]
        }
        lset rails end 4 [expr {$ox + $bx2}]
        set previous $bulk
        lappend stubs {*}$own
        lappend draws [list $inst $ox $ymid 1]
        set x [expr {$ox + $bx2 + $device_gap}]
    }
    lappend channels [dict create stubs $stubs tracks $tracks rails $rails]
    set line [expr {$edge - $height - $row_gap}]
}

foreach entry $draws {
    draw {*}$entry
    lappend placed [lindex $entry 0]
}
if {[lsort $placed] ne [lsort [dict keys $devices]]} {
    error "rows and schematic differ"
}

# SPINES
# Vertical Metal2 left of the rows for every net that reaches more than one
# channel, and for every port
set reach {}
foreach channel $channels {
    foreach net [dict keys [dict get $channel tracks]] {dict lappend reach $net 1}
}
set order {}
foreach net [dict keys $reach] {
    if {$net ni {P1 N1 N2S N2C} && ([llength [dict get $reach $net]] > 1 || $net in $ports)} {
        lappend order $net
    }
}
lappend order P1 N1 N2S N2C
set x -1.0
foreach net [lreverse $order] {
    if {$net in $wide} {set width 0.6} else {set width 0.3}
    dict set spine $net [list [expr {$x - $width / 2.0}] $width]
    set x [expr {$x - $width - $spine_space}]
}

# WIRING
foreach net $order {dict set span $net {}}
foreach channel $channels {
    dict with channel {}

    # Bulk rails along the ring edges facing the channel
    foreach rail $rails {
        lassign $rail net x1 edge toward x2
        rect m1 $x1 [expr {$edge - $toward * 0.16}] $x2 [expr {$edge + $toward * 0.34}]
        cut via1 [expr {$x1 + 0.3}] [expr {$edge + $toward * 0.09}]
    }

    # Stubs on Metal2 to their tracks
    set ends {}
    foreach stub $stubs {
        lassign $stub net xstub yfar
        set ytrack [lindex [dict get $tracks $net] 0]
        if {$yfar > $ytrack} {
            rect m2 [expr {$xstub - 0.1}] [expr {$ytrack - 0.145}] [expr {$xstub + 0.1}] $yfar
        } else {
            rect m2 [expr {$xstub - 0.1}] $yfar [expr {$xstub + 0.1}] [expr {$ytrack + 0.145}]
        }
        cut via2 $xstub $ytrack
        dict lappend ends $net $xstub
    }
    dict for {net track} $tracks {
        lassign $track ytrack width
        set xs [dict get $ends $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spine $net]} {
            lassign [dict get $spine $net] sx
            set x1 [expr {$sx - 0.2}]
            cut via2 $sx $ytrack
            dict lappend span $net $ytrack
        }
        rect m3 $x1 [expr {$ytrack - $width / 2.0}] $x2 [expr {$ytrack + $width / 2.0}]
    }
}

# SPINES AND PORTS
set top 1.0
foreach net $order {
    lassign [dict get $spine $net] sx width
    set ys [dict get $span $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports} {set y2 $top}
    rect m2 [expr {$sx - $width / 2.0}] $y1 [expr {$sx + $width / 2.0}] $y2
}
set index 1
foreach net $ports {
    lassign [dict get $spine $net] sx width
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
