# Run from the project root, as in the Makefile's layout target
source layout/drawing.tcl
set out build/layout
file mkdir $out
cd $out
load warvolt_switches -silent
tech unlock *
box values 0 0 0 0

# SWITCHES
# The outer diffusion strips (ng/2 + 1 of them) carry the schematic's source,
# so the drawn junction areas follow the schematic's ad and as.
#   name device nf l outer inner gate bulk
set switches {
    xs1 sg13_lv_pmos  48 0.13 VIN  C1T P1  VMAX
    xs2 sg13_lv_pmos  88 0.13 C2T  C1B P1  C2T
    xs3 sg13_lv_nmos 108 0.15 VOUT C2B N1  VSS
    xs4 sg13_lv_nmos  44 0.15 VOUT C1T N2S VSS
    xs5 sg13_lv_nmos  22 0.13 VSS  C1B N2S VSS
    xs6 sg13_lv_nmos  44 0.15 VOUT C2T N2C VSS
    xs7 sg13_lv_nmos  22 0.13 VSS  C2B N2C VSS
}
set finger 4.0

# TRUNKS
# Vertical Metal4 to the right of the rows, one per net
#   net width
set trunks {
    VOUT 2.0  VSS 2.0  C1T 2.0  C1B 2.0  C2T 2.0  C2B 2.0
    VIN 2.0  VMAX 1.0  P1 1.0  N1 1.0  N2S 1.0  N2C 1.0
}
set ports {VIN VOUT VSS VMAX P1 N1 N2S N2C C1T C1B C2T C2B}
set trunk_space 0.6

# DEVICES
set rows {}
set top 0.0
set previous ""
foreach {inst device nf l outer inner gate bulk} $switches {
    set cell [magic::gencell_makecell sg13g2::$device w $finger l $l nf $nf \
        m 1 guard 1 conn_gates 1 topc 1 botc 1 viagr 100 doports 0]

    # Geometry of the generated cell, about its own origin
    if {$device eq "sg13_lv_pmos"} {set contact pdiffc} else {set contact ndiffc}
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    lassign [extent $cell metal2 [list $cx1 $cy2 $cx2 [expr {$cy2 + 1.0}]]] - ry1
    lassign [extent $cell via1 [list [expr {$cx2 + 0.3}] -500 500 500]] vx1 vy1 vx2
    load $cell
    select top cell
    lassign [box values] - y1 x2 y2

    # Wells on different nets and the substrate ties keep 2 um apart
    if {$previous eq ""} {
        set gap 0.0
    } elseif {$device eq "sg13_lv_pmos" || $previous eq "sg13_lv_pmos"} {
        set gap 2.0
    } else {
        set gap 1.0
    }
    set oy [expr {$top - $gap - $y2}]
    set ox [expr {-$x2}]
    set top [expr {$oy + $y1}]
    set previous $device

    load warvolt_switches
    box values {*}[um $ox $oy $ox $oy]
    getcell $cell child 0 0
    identify $inst

    lappend rows [dict create inst $inst nf $nf pitch [expr {$l + 0.38}] \
        first [expr {$ox + $cx1 + 0.08}] last [expr {$ox + $cx2 - 0.08}] \
        center [expr {$oy + ($cy1 + $cy2) / 2.0}] \
        rail [expr {$oy + $ry1}] ring [expr {$ox + ($vx1 + $vx2) / 2.0}] \
        tie [expr {$oy + $vy1}] \
        outer $outer inner $inner gate $gate bulk $bulk]
}
set bottom $top

# Trunk positions
set x 1.0
foreach {net width} $trunks {
    dict set trunk $net [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $trunk_space}]
}

# STRAPS
# Metal3 lines run from each row to its net's trunk. Source and drain take
# the upper and lower halves of the fingers, the gate its top rail, and the
# guard ring a line below the fingers.
proc line {net y1 y2 xstart} {
    global trunk
    lassign [dict get $trunk $net] t1 t2
    rect m3 $xstart $y1 $t2 $y2
    rect via3 [expr {$t1 + 0.05}] [expr {$y1 + 0.05}] \
        [expr {$t2 - 0.05}] [expr {$y2 - 0.05}]
}

# Source and drain straps also run on Metal4 over the fingers and on Metal5
# up to the trunk, which cuts their resistance to a third over the fingers
# and to a half beyond them.
proc strap {net y1 y2 xstart} {
    global trunk
    line $net $y1 $y2 $xstart
    lassign [dict get $trunk $net] t1 t2
    set cuts [list [expr {$xstart + 0.05}] [expr {$y1 + 0.05}] \
        -0.05 [expr {$y2 - 0.05}]]
    rect m4 $xstart $y1 0.0 $y2
    rect via3 {*}$cuts
    rect via4 {*}$cuts
    rect m5 $xstart $y1 $t2 $y2
    rect via4 [expr {$t1 + 0.05}] [expr {$y1 + 0.05}] \
        [expr {$t2 - 0.05}] [expr {$y2 - 0.05}]
}

foreach row $rows {
    dict with row {}
    set xstart [expr {$first - 0.3}]

    # Source and drain
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set xs [expr {$first + $strip * $pitch}]
        if {$strip % 2 == 0} {
            rect via2 [expr {$xs - 0.1}] [expr {$center + 0.3}] \
                [expr {$xs + 0.1}] [expr {$center + 1.7}]
        } else {
            rect via2 [expr {$xs - 0.1}] [expr {$center - 1.6}] \
                [expr {$xs + 0.1}] [expr {$center - 0.3}]
        }
    }
    strap $outer [expr {$center + 0.2}] [expr {$center + 1.8}] $xstart
    strap $inner [expr {$center - 1.7}] [expr {$center - 0.2}] $xstart

    # Gate rail
    rect via2 [expr {$first + 0.05}] [expr {$rail + 0.045}] \
        [expr {$last - 0.05}] [expr {$rail + 0.245}]
    line $gate $rail [expr {$rail + 0.5}] $xstart

    # Guard ring, from its right side below the lower strap
    rect via2 [expr {$ring - 0.1}] $tie [expr {$ring + 0.1}] [expr {$tie + 0.2}]
    line $bulk [expr {$tie - 0.05}] [expr {$tie + 0.25}] [expr {$ring - 0.15}]
}

# TRUNKS AND PORTS
set ymax 1.0
set ymin [expr {$bottom - 1.0}]
foreach {net width} $trunks {
    lassign [dict get $trunk $net] t1 t2
    rect m4 $t1 $ymin $t2 $ymax
}
set index 1
foreach net $ports {
    lassign [dict get $trunk $net] t1 t2
    box values {*}[um $t1 [expr {$ymax - 1.0}] $t2 $ymax]
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}

# CHECK AND WRITE
finish warvolt_switches
