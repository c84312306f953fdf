# Run from the project root, as in the Makefile's layout target
source layout/drawing.tcl
set out build/layout
file mkdir $out
cd $out
load warvolt_bias_amp -silent
tech unlock *
box values 0 0 0 0

# DEVICES
# One row from the left, with the input pair side by side in the same
# orientation. Even diffusion strips carry the source.
#   name device w l drain gate source bulk
set devices {
    xkick sg13_lv_nmos 0.15 10 TAIL KICK VSS VSS
    xtail sg13_lv_nmos 0.5 1 TAIL NB VSS VSS
    xota1 sg13_lv_nmos 0.5 2 PB MID TAIL VSS
    xota2 sg13_lv_nmos 0.5 2 VDDD REP TAIL VSS
    xpbd sg13_lv_pmos 0.15 0.5 PB PB VDDD VDDD
}

# PB capacitor right of the trunks, top plate first
#   name size top bottom
set cap {xcpb 32 VDDD PB}

set ports {VDDD VSS MID REP NB KICK PB}

# Track and trunk pitch
set track_pitch 1.0
set trunk_width 0.3
set trunk_pitch 0.8

# DEVICES
# Every terminal leaves its device on a vertical Metal2 riser: the gate at the
# left end of its top contact, each strip from its contact, and the guard ring
# from its top side to the right of the strips.
set x 0.0
set previous ""
set risers {}
set top 0.0
foreach {inst device w l drain gate source bulk} $devices {
    if {$previous ne ""} {
        set x [expr {$x + (($device eq "sg13_lv_pmos" || $previous eq "sg13_lv_pmos") ? 2.0 : 1.0)}]
    }
    set shape [device_cell $device $w $l 1 1 1]
    dict with shape {}

    # Contacts centred on y = 0
    set ox [expr {$x - $left}]
    set oy [expr {-$dy}]
    load warvolt_bias_amp
    box values {*}[um $ox $oy $ox $oy]
    getcell $cell child 0 0
    identify $inst
    set top [expr {max($top, $high)}]
    set x [expr {$ox + $right}]
    set previous $device

    # Strips
    set first [expr {$ox + $first}]
    set last [expr {$ox + $last}]
    foreach strip {0 1} net [list $source $drain] {
        set sx [expr {$strip ? $last : $first}]
        rect metal1 [expr {$sx - 0.13}] -$half_height [expr {$sx + 0.13}] $half_height
        cut via1 $sx 0
        lappend risers [list $net $sx -0.15]
    }

    # Gate pads, the top one drawn out to the left for the riser
    foreach gate_pad [list $far_pad $pad] {
        lassign $gate_pad fx1 fy1 fx2 fy2
        rect metal1 [expr {$ox + $fx1}] $fy1 [expr {$ox + $fx2}] $fy2
    }
    lassign $pad - fy1 - fy2
    set gx [expr {$first - 0.6}]
    set gy [expr {($fy1 + $fy2) / 2.0}]
    rect metal1 [expr {$gx - 0.15}] $fy1 [expr {$ox + $gate_x + 0.1}] $fy2
    cut via1 $gx $gy
    lappend risers [list $gate $gx [expr {$gy - 0.15}]]

    # Guard ring
    set rx [expr {$last + 0.6}]
    rect metal1 [expr {$rx - 0.15}] [expr {$ring - 0.15}] [expr {$rx + 0.15}] [expr {$ring + 0.15}]
    cut via1 $rx $ring
    lappend risers [list $bulk $rx [expr {$ring - 0.15}]]
}
set width $x

# CHANNEL
# One Metal3 track per net above the row, in order of first use. Only the
# capacitor's nets run on to trunks; the other ports are labelled on their
# tracks, which keeps REP and MID short.
lassign $cap inst size top_net bottom_net
set x [expr {$width + 1.5}]
foreach net [list $top_net $bottom_net] {
    dict set trunk $net $x
    set x [expr {$x + $trunk_pitch}]
}
set trunk_right $x

set ty [expr {$top + 0.6}]
set tracks {}
foreach riser $risers {
    set net [lindex $riser 0]
    if {![dict exists $tracks $net]} {
        dict set tracks $net $ty
        set ty [expr {$ty + $track_pitch}]
    }
}
dict for {net ty} $tracks {
    set xs {}
    foreach riser $risers {
        lassign $riser rnet rx ry
        if {$rnet ne $net} continue
        rect metal2 [expr {$rx - 0.1}] $ry [expr {$rx + 0.1}] [expr {$ty + 0.15}]
        cut via2 $rx $ty
        lappend xs $rx
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x1 + 1.0)}]
    if {[dict exists $trunk $net]} {
        set tx [dict get $trunk $net]
        set x2 [expr {$tx + 0.15}]
        cut via3 $tx $ty
        dict lappend spans $net $ty
    } else {
        dict set labels $net [list metal3 [expr {$x2 - 1.0}] [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]]
    }
    rect metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
}

# CAPACITOR
# A Metal5 bar joins the bottom plate to its trunk, and the top plate reaches
# its own bar through TopMetal1 and a TopVia1 pad left of the plate.
set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny 1 doports 0]
set half [expr {$size / 2.0 + 0.6}]
set cx [expr {$trunk_right + 4.0 + $half}]
set cy $half
load warvolt_bias_amp
box values {*}[um $cx $cy $cx $cy]
getcell $cell child 0 0
identify $inst

set bar [expr {$cy - $half + 0.4}]
set tx [dict get $trunk $bottom_net]
rect metal5 [expr {$tx - 0.15}] [expr {$bar - 0.3}] [expr {$cx - $half + 1.0}] [expr {$bar + 0.3}]
cut via4 $tx $bar
dict lappend spans $bottom_net $bar

set pad_x [expr {$cx - $half - 1.5}]
set pad_y [expr {$cy + $half - 1.2}]
set tx [dict get $trunk $top_net]
rect metal6 [expr {$pad_x - 0.82}] [expr {$pad_y - 0.82}] $cx [expr {$pad_y + 0.82}]
rect via5 [expr {$pad_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$pad_x + 0.31}] [expr {$pad_y + 0.31}]
rect metal5 [expr {$tx - 0.15}] [expr {$pad_y - 0.31}] $pad_x [expr {$pad_y + 0.31}]
cut via4 $tx $pad_y
dict lappend spans $top_net $pad_y

# TRUNKS AND PORTS
dict for {net tx} $trunk {
    set ys [dict get $spans $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal4 [expr {$tx - $trunk_width / 2.0}] $y1 [expr {$tx + $trunk_width / 2.0}] $y2
    dict set labels $net [list metal4 [expr {$tx - $trunk_width / 2.0}] [expr {$y2 - 1.0}] [expr {$tx + $trunk_width / 2.0}] $y2]
}
label_ports $ports $labels

# CHECK AND WRITE
finish warvolt_bias_amp
