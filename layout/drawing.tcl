# Helpers that every layout script sources before it leaves the project root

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

# A via of one cut with its two metals, centred on x y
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

# One generated transistor, its gate contact on the side of its wiring
# (side 1 above, -1 below). A ringed device keeps both gate contacts, since
# pSD misses the gate by the ring otherwise (pSD.i). The strips' Metal1 is
# to be grown to the kit's minimum area, and the gate contact is moved out
# to keep Metal1 spacing from it (M1.b). Returns the geometry about the
# contacts' centre line: strips, gate pad, far gate pad and ring sides.
proc device_cell {device w l nf side guard} {
    set half [expr {max($w / 2.0, 0.18)}]
    set reach [expr {$half - $w / 2.0 + 0.32}]
    set top [expr {$side > 0 ? 1 : 0}]
    set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 \
        guard $guard conn_gates [expr {$nf > 1}] topc [expr {$top || $guard}] botc [expr {!$top || $guard}] viasrc 0 viadrn 0 \
        viagate 0 viagr 0 gate_to_polycont $reach set_x_to_guard 1.2 doports 0]
    set contact [expr {$device eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    if {$top} {
        set window [list -500 $cy2 500 500]
    } else {
        set window [list -500 -500 500 $cy1]
    }
    lassign [extent $cell pc $window] px1 py1 px2 py2
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set dy [expr {($cy1 + $cy2) / 2.0}]
    set shape [dict create cell $cell half_height $half \
        first [expr {$cx1 + 0.08}] last [expr {$cx2 - 0.08}] gate_x $px1 \
        pad [list [expr {$px1 - 0.175}] [expr {$py1 - 0.025 - $dy}] \
            [expr {$px2 + 0.175}] [expr {$py2 + 0.025 - $dy}]] \
        left $bx1 right $bx2 low [expr {$by1 - $dy}] high [expr {$by2 - $dy}] dy $dy]
    if {$guard} {
        if {$top} {
            set window [list $bx1 [expr {$py2 + 0.1}] $bx2 $by2]
        } else {
            set window [list $bx1 $by1 $bx2 [expr {$py1 - 0.1}]]
        }
        lassign [extent $cell metal1 $window] - ry1 - ry2
        dict set shape ring [expr {($ry1 + $ry2) / 2.0 - $dy}]
        if {$top} {
            lassign [extent $cell pc [list -500 -500 500 $cy1]] - qy1
            set window [list $bx1 $by1 $bx2 [expr {$qy1 - 0.1}]]
        } else {
            lassign [extent $cell pc [list -500 $cy2 500 500]] - - - qy2
            set window [list $bx1 [expr {$qy2 + 0.1}] $bx2 $by2]
        }
        lassign [extent $cell metal1 $window] - ry1 - ry2
        dict set shape ring_far [expr {($top ? $ry1 + 0.16 : $ry2 - 0.16) - $dy}]
        set window [expr {$top ? [list -500 -500 500 $cy1] : [list -500 $cy2 500 500]}]
        lassign [extent $cell pc $window] qx1 qy1 qx2 qy2
        dict set shape far_pad [list [expr {$qx1 - 0.175}] [expr {$qy1 - 0.025 - $dy}] \
            [expr {$qx2 + 0.175}] [expr {$qy2 + 0.025 - $dy}]]
    }
    return $shape
}

# Labels each port in order on its rectangle, given as {layer x1 y1 x2 y2}
proc label_ports {ports pins} {
    set index 1
    foreach net $ports {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box values {*}[um $x1 $y1 $x2 $y2]
        label $net c $layer
        select area label
        port make $index
        select clear
        incr index
    }
}

# Prints Magic's own DRC count and writes the GDS
proc finish {name} {
    select top cell
    drc check
    drc catchup
    puts "drc: [drc listall count total]"
    gds write $name.gds
    quit -noprompt
}
