# Run from the project root, as in the Makefile's layout target
source layout/drawing.tcl
set out build/layout
file mkdir $out
cd $out
load warvolt_pulse -silent
tech unlock *
box values 0 0 0 0

# DEVICES
# Row A holds the divider, the replica leg, the bias mirrors and the two delay
# cells, cell 2 the mirror image of cell 1 so that T1 runs only from one
# inverter to the next. Row B is flipped onto row A's VDDD rail and holds the start-up, the
# enable and the slot logic. A column stands PMOS over NMOS, and each half of
# it runs left to right in table order. Even diffusion strips carry the
# source and odd ones the drain, the other way round in a mirrored device.
#   name device w l nf drain gate source bulk row column
set devices {
    xdivlo sg13_lv_pmos 0.15 10 1 DIVB DIVB MID MID A 1
    xdivhi sg13_lv_pmos 0.15 10 1 MID MID VDDD VDDD A 1
    xdiven sg13_lv_nmos 0.3 0.13 1 DIVB EN VSS VSS A 1
    xmref sg13_lv_nmos 2 1 2 REP NB VSS VSS A 2
    xmnb sg13_lv_pmos 0.6 0.5 1 NB PB VDDD VDDD A 3
    xmnc sg13_lv_pmos 0.6 0.5 1 NC PB VDDD VDDD A 3
    xnbd sg13_lv_nmos 1 1 1 NB NB VSS VSS A 3
    xncd sg13_lv_nmos 0.3 1 2 NC NC VSS VSS A 3
    xs1p sg13_lv_pmos 6.3 0.5 5 S1P PB VDDD VDDD A 4
    xs1n sg13_lv_nmos 5.5 1 11 S1N NC VSS VSS A 4
    xs1pw sg13_lv_pmos 0.3 0.13 1 S1 PH S1P VDDD A 5
    xs1nw sg13_lv_nmos 0.15 0.13 1 S1 PH S1N VSS A 5
    xs2pw sg13_lv_pmos 0.3 0.13 1 S2 T1 S2P VDDD A 8
    xs2nw sg13_lv_nmos 0.15 0.13 1 S2 T1 S2N VSS A 8
    xs2p sg13_lv_pmos 39.6 0.5 15 S2P PB VDDD VDDD A 9
    xs2n sg13_lv_nmos 5.31 1 9 S2N NC VSS VSS A 9
    xsuup sg13_lv_pmos 0.15 20 1 KICK ENB VDDD VDDD B 1
    xsudn sg13_lv_nmos 4 1 4 KICK NB VSS VSS B 1
    xsuen sg13_lv_nmos 0.3 0.13 1 KICK ENB VSS VSS B 1
    xeninvp sg13_lv_pmos 0.3 0.13 1 ENB EN VDDD VDDD B 2
    xpboff sg13_lv_pmos 0.3 0.13 1 PB EN VDDD VDDD B 2
    xeninvn sg13_lv_nmos 0.15 0.13 1 ENB EN VSS VSS B 2
    xnboff sg13_lv_nmos 0.3 0.13 1 NB ENB VSS VSS B 2
    xa0p1 sg13_lv_pmos 0.5 0.13 1 A0B D0 VDDD VDDD B 4
    xa0p2 sg13_lv_pmos 0.5 0.13 1 A0B VDDD VDDD VDDD B 4
    xa0n2 sg13_lv_nmos 0.4 0.13 1 a0m VDDD VSS VSS B 4
    xa0n1 sg13_lv_nmos 0.4 0.13 1 A0B D0 a0m VSS B 4
    xa1p1 sg13_lv_pmos 0.25 0.13 1 A1B D1 VDDD VDDD B 8
    xa1p2 sg13_lv_pmos 0.25 0.13 1 A1B EN VDDD VDDD B 8
    xa1n2 sg13_lv_nmos 0.2 0.13 1 a1m EN VSS VSS B 8
    xa1n1 sg13_lv_nmos 0.2 0.13 1 A1B D1 a1m VSS B 8
    xa2p1 sg13_lv_pmos 0.2 0.13 1 A2B D2 VDDD VDDD B 11
    xa2p2 sg13_lv_pmos 0.2 0.13 1 A2B EN VDDD VDDD B 11
    xa2n2 sg13_lv_nmos 0.15 0.13 1 a2m EN VSS VSS B 11
    xa2n1 sg13_lv_nmos 0.15 0.13 1 A2B D2 a2m VSS B 11
    xo0p sg13_lv_pmos 2 0.13 1 PHD A0B VDDD VDDD B 3
    xo0n sg13_lv_nmos 1 0.13 1 PHD A0B VSS VSS B 3
    xo1p sg13_lv_pmos 1 0.13 1 SLOT1 A1B VDDD VDDD B 9
    xo1n sg13_lv_nmos 0.5 0.13 1 SLOT1 A1B VSS VSS B 9
    xo2p1 sg13_lv_pmos 2 0.13 1 o2m SLOT1 VDDD VDDD B 10
    xo2p2 sg13_lv_pmos 2 0.13 1 SLOT2 A2B o2m VDDD B 10
    xo2n1 sg13_lv_nmos 0.3 0.13 1 SLOT2 A2B VSS VSS B 10
    xo2n2 sg13_lv_nmos 0.3 0.13 1 SLOT2 SLOT1 VSS VSS B 10
}
set mirrored {xs2pw xs2nw xs2p xs2n xr2p xr2n xa0p2 xa1p2 xa2p2 xo2n2
    xp2 xn0 xn1 xx0}

# The two divider PMOS sit in their own wells, xdivlo's at MID, so both are
# drawn with their own guard ring.
set guarded {xdivlo xdivhi}

# Delay-cell inverters, stacked two high. Each side is one device of two
# fingers whose middle strip is left open, so the inner node needs no wire.
#   name device w l top gate bottom bulk row column
set stacks {
    xr1p sg13_lv_pmos 0.9 0.13 T1 S1 VDDD VDDD A 6
    xr1n sg13_lv_nmos 0.45 0.13 T1 S1 VSS VSS A 6
    xr2p sg13_lv_pmos 1.5 0.13 T2 S2 VDDD VDDD A 7
    xr2n sg13_lv_nmos 0.75 0.13 T2 S2 VSS VSS A 7
}

# XOR2, drawn once for each instance, and mirrored as a whole where its
# name is listed above. Input A stands left, B in the middle and X right. Nets other than the pins and the supplies are local
# to the instance.
set xor_devices {
    xp2 sg13_lv_pmos 0.44 0.13 1 n5 A VDDD VDDD
    xp0 sg13_lv_pmos 0.44 0.13 1 n6 A VDDD VDDD
    xp1 sg13_lv_pmos 0.44 0.13 1 n1 B n6 VDDD
    xp4 sg13_lv_pmos 0.44 0.13 1 n5 B VDDD VDDD
    xp3 sg13_lv_pmos 0.44 0.13 1 X n1 n5 VDDD
    xn0 sg13_lv_nmos 0.3 0.13 1 n1 A VSS VSS
    xn4 sg13_lv_nmos 0.3 0.13 1 n3 A VSS VSS
    xn3 sg13_lv_nmos 0.3 0.13 1 X B n3 VSS
    xn1 sg13_lv_nmos 0.3 0.13 1 n1 B VSS VSS
    xn2 sg13_lv_nmos 0.3 0.13 1 X n1 VSS VSS
}
#   instance X A B row column
set xors {
    xx0 D0 PH VSS B 5
    xx1 D1 PH T1 B 6
    xx2 D2 T1 T2 B 7
}

# Replica string of 16 series PMOS with their gates on VSS, as two units of
# eight fingers whose inner strips are left open. Its REP end stands right,
# over xmref, because every femtofarad on REP costs bias-loop phase margin.
set replica {units 2 series 8 w 0.15 l 0.3 device sg13_lv_pmos gate VSS bulk VDDD left VDDD right REP row A column 2}

# A gate on the far rail reaches it through a tie, a riser from the rail at
# the start of its column.
#   net row column
set ties {
    VSS A 2
    VSS B 5
    VDDD B 4
}

# Columns whose halves end at the right, so that a starving device's drain
# meets its switch
set right_aligned {A 2 A 4}

# Capacitors, top plate first. A timing capacitor stands over its delay
# cell's switches below the channel, where no jumper passes; the bias
# capacitors stand left of row A.
#   name size top bottom row column
set caps {
    xc1 1.15 S1 VSS A 5
    xc2 1.15 S2 VSS A 8
    xcnb 11.5 NB VSS - -
    xcnc 11.5 NC VSS - -
}

set ports {VDDD VSS EN PH PB PHD SLOT1 SLOT2 MID REP NB KICK}

# TRACKS
# Horizontal Metal3 tracks in each row's channel, counted from the bottom.
# Nets that share a track do not overlap.
#   row net layer track
set tracks {
    A NB metal3 0
    A PH metal3 0
    A DIVB metal3 1
    A VSS metal3 1
    A REP metal3 1
    A T1 metal3 1
    A NC metal3 2
    A MID metal3 3
    A S1 metal3 3
    A S2 metal3 3
    A EN metal3 4
    A PB metal3 4
    A T2 metal3 5
    B ENB metal3 0
    B NB metal3 1
    B EN metal3 5
    B KICK metal3 2
    B PB metal3 0
    B A0B metal3 2
    B PHD metal3 1
    B VDDD metal3 3
    B D0 metal3 1
    B xx0_n1 metal3 0
    B VSS metal3 2
    B xx0_n5 metal3 3
    B PH metal3 2
    B xx1_n5 metal3 0
    B xx1_n1 metal3 1
    B T1 metal3 2
    B D1 metal3 3
    B xx2_n5 metal3 0
    B xx2_n1 metal3 1
    B T2 metal3 4
    B D2 metal3 2
    B A1B metal3 0
    B SLOT1 metal3 0
    B A2B metal3 1
    B SLOT2 metal3 3
}

set strip_gap 1.1   ;# strip to strip between neighbours, room for a gate riser
set island_gap 3.0  ;# bounding box to bounding box beside a guard ring
set track_pitch 0.6

# EXPANSION
# Every device, tie and replica unit becomes one entry.
set entries [dict create]
set order {}
proc add_entry {name args} {
    global entries order
    dict set entries $name [dict create name $name {*}$args]
    lappend order $name
}

proc strips_of {drain source nf flip} {
    set strips {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend strips [expr {($strip + $flip) % 2 ? $drain : $source}]
    }
    return $strips
}

proc half_of {device} {
    return [expr {$device eq "sg13_lv_pmos" ? "P" : "N"}]
}

foreach {net row column} $ties {
    add_entry tie_$row$column kind tie net $net row $row column $column \
        half [expr {$net eq "VSS" ? "N" : "P"}] guard 0
}
foreach {name device w l nf drain gate source bulk row column} $devices {
    add_entry $name kind mos device $device w [expr {$w / $nf}] l $l nf $nf \
        strips [strips_of $drain $source $nf [expr {$name in $mirrored}]] \
        gate $gate bulk $bulk guard [expr {$name in $guarded}] \
        row $row column $column half [half_of $device]
}
foreach {name device w l top gate bottom bulk row column} $stacks {
    set strips [list $bottom - $top]
    if {$name in $mirrored} {set strips [lreverse $strips]}
    add_entry $name kind mos device $device w $w l $l nf 2 strips $strips \
        gate $gate bulk $bulk guard 0 row $row column $column half [half_of $device]
}
foreach {xor x a b row column} $xors {
    set pins [dict create X $x A $a B $b VDDD VDDD VSS VSS]
    set flip [expr {$xor in $mirrored}]
    set table $xor_devices
    if {$flip} {
        set table {}
        foreach {name device w l nf drain gate source bulk} $xor_devices {
            set table [linsert $table 0 $name $device $w $l $nf $drain $gate $source $bulk]
        }
    }
    foreach {name device w l nf drain gate source bulk} $table {
        set nets {}
        foreach net [list $drain $gate $source] {
            lappend nets [expr {[dict exists $pins $net] ? [dict get $pins $net] : "${xor}_$net"}]
        }
        lassign $nets drain gate source
        add_entry ${xor}_$name kind mos device $device w $w l $l nf $nf \
            strips [strips_of $drain $source $nf [expr {($name in $mirrored) != $flip}]] \
            gate $gate bulk $bulk guard 0 row $row column $column half [half_of $device]
    }
}
dict with replica {
    for {set unit 1} {$unit <= $units} {incr unit} {
        set strips [list [expr {$unit == 1 ? $left : "xrep_r[expr {$unit - 1}]"}]]
        for {set strip 1} {$strip < $series} {incr strip} {lappend strips -}
        lappend strips [expr {$unit == $units ? $right : "xrep_r$unit"}]
        add_entry xrep$unit kind mos device $device w $w l $l nf $series strips $strips \
            gate $gate bulk $bulk guard 0 row $row column $column half P
    }
}

# Row A has its NMOS below the channel, row B its PMOS
proc side_of {row half} {
    return [expr {($row eq "A") == ($half eq "N") ? 1 : -1}]
}
proc rail_of {half} {
    return [expr {$half eq "N" ? "VSS" : "VDDD"}]
}

foreach name $order {
    set entry [dict get $entries $name]
    dict with entry {}
    if {$kind eq "tie"} {
        dict set entries $name [dict merge $entry {first 0.0 last 0.0 left -0.2 right 0.2}]
        continue
    }
    set shape [device_cell $device $w $l $nf [side_of $row $half] $guard]
    dict set entries $name [dict merge $entry $shape]
}

proc field {name key} {
    global entries
    return [dict get $entries $name $key]
}
proc span {name} {
    return [expr {[field $name last] - [field $name first]}]
}
proc gap {a b} {
    global strip_gap island_gap
    if {[field $a guard] || [field $b guard]} {
        return [expr {[field $a right] - [field $a last] + $island_gap + [field $b first] - [field $b left]}]
    }
    return $strip_gap
}

# COLUMNS
# x of every entry is the x of its first strip.
array set halves {}
set numbers [dict create A {} B {}]
foreach name $order {
    set entry [dict get $entries $name]
    lappend halves([dict get $entry row],[dict get $entry column],[dict get $entry half]) $name
    dict lappend numbers [dict get $entry row] [dict get $entry column]
}

proc place_row {row start} {
    global halves entries strip_gap
    upvar #0 numbers numbers right_aligned right_aligned
    set previous [dict create N "" P ""]
    set floor $start
    foreach column [lsort -integer -unique [dict get $numbers $row]] {
        # Width of each half and of the column
        set width 0.0
        set spans [dict create]
        foreach half {N P} {
            set names [expr {[info exists halves($row,$column,$half)] ? $halves($row,$column,$half) : {}}]
            set total 0.0
            set before ""
            foreach name $names {
                if {$before ne ""} {set total [expr {$total + [gap $before $name]}]}
                set total [expr {$total + [span $name]}]
                set before $name
            }
            dict set spans $half $total
            set width [expr {max($width, $total)}]
        }
        set right [expr {$column in [dict_values_for $right_aligned $row]}]

        # Start after the last device of each half
        set x $floor
        foreach half {N P} {
            set names [expr {[info exists halves($row,$column,$half)] ? $halves($row,$column,$half) : {}}]
            set last [dict get $previous $half]
            if {$names eq "" || $last eq ""} continue
            set offset [expr {$right ? $width - [dict get $spans $half] : 0.0}]
            set need [expr {[field $last x] + [span $last] + [gap $last [lindex $names 0]] - $offset}]
            set x [expr {max($x, $need)}]
        }
        set end $x
        foreach half {N P} {
            set names [expr {[info exists halves($row,$column,$half)] ? $halves($row,$column,$half) : {}}]
            if {$names eq ""} continue
            set position [expr {$x + ($right ? $width - [dict get $spans $half] : 0.0)}]
            set before ""
            foreach name $names {
                if {$before ne ""} {set position [expr {$position + [gap $before $name]}]}
                dict set entries $name x $position
                set position [expr {$position + [span $name]}]
                set before $name
            }
            dict set previous $half $before
            set end [expr {max($end, $position)}]
        }
        set floor [expr {$end + $strip_gap}]
    }
}

proc dict_values_for {pairs key} {
    set values {}
    foreach {k v} $pairs {if {$k eq $key} {lappend values $v}}
    return $values
}

place_row A 0.0
# Row B starts over row A's second column, where the shared well begins
set row_b_start [expr {[tcl::mathfunc::min {*}[lmap name [concat $halves(A,2,N) $halves(A,2,P)] {field $name x}]]}]
place_row B $row_b_start

# Extent of each row, by bounding boxes
foreach row {A B} {
    set xs {}
    foreach name $order {
        if {[field $name row] ne $row} continue
        lappend xs [expr {[field $name x] - [field $name first] + [field $name left]}]
        lappend xs [expr {[field $name x] + [span $name] + [field $name right] - [field $name last]}]
    }
    dict set row_left $row [tcl::mathfunc::min {*}$xs]
    dict set row_right $row [tcl::mathfunc::max {*}$xs]
}

# NODES
# Every strip, gate, ring and tie is a node. Strips of one net in one device
# are joined on Metal2, and neighbours' strips of one net on Metal1. A node
# group that is not the whole net gets one riser to the net's track.
set nodes [dict create]
set parent [dict create]
proc node {id net x row side kind owner {index 0}} {
    global nodes parent
    dict set nodes $id [dict create net $net x $x row $row side $side kind $kind owner $owner index $index]
    dict set parent $id $id
}
proc root {id} {
    global parent
    while {[dict get $parent $id] ne $id} {set id [dict get $parent $id]}
    return $id
}
proc unite {a b} {
    global parent
    dict set parent [root $a] [root $b]
}

set bridges {}
set gate_bridges {}
foreach row {A B} {
    foreach half {N P} {
        set side [side_of $row $half]
        set rail [rail_of $half]
        set names {}
        foreach name $order {
            if {[field $name row] eq $row && [field $name half] eq $half} {lappend names $name}
        }
        set names [lsort -command {apply {{a b} {expr {[field $a x] < [field $b x] ? -1 : 1}}}} $names]
        set before ""
        foreach name $names {
            set entry [dict get $entries $name]
            dict with entry {}
            if {$kind eq "tie"} {
                node $name/tie $net $x $row $side tie $name
                set before ""
                continue
            }
            set pitch [expr {[span $name] / $nf}]
            set index 0
            foreach net $strips {
                if {$net ne "-" && $net ne $rail} {
                    node $name/$index $net [expr {$x + $index * $pitch}] $row $side strip $name $index
                }
                incr index
            }
            set index 0
            foreach net $strips {
                if {$net ne "-" && $net ne $rail && $index > [lsearch -exact $strips $net]} {
                    unite $name/$index $name/[lsearch -exact $strips $net]
                }
                incr index
            }
            node $name/gate $gate [expr {$x - 0.6}] $row $side gate $name
            if {$guard && $bulk ne $rail} {
                node $name/ring $bulk [expr {$x + [span $name] + 0.6}] $row $side ring $name
            }

            # Neighbours on one net
            if {$before ne ""} {
                set net [lindex [field $before strips] end]
                set reach [expr {$x - [field $before x] - [span $before]}]
                if {$net eq [lindex $strips 0] && $net ne "-" && $net ne $rail && $reach < 3.0} {
                    unite $before/[expr {[llength [field $before strips]] - 1}] $name/0
                    lappend bridges [list $before $name]
                }
                if {$gate eq [field $before gate] && !$guard && ![field $before guard]} {
                    unite $before/gate $name/gate
                    lappend gate_bridges [list $before $name]
                }
            }
            set before $name
        }
    }
}

# Nets on both rows, joined by a Metal5 jumper
set row_nets [dict create A {} B {}]
dict for {id data} $nodes {
    dict lappend row_nets [dict get $data row] [dict get $data net]
}
set shared {}
foreach net [lsort -unique [dict get $row_nets A]] {
    if {$net in [dict get $row_nets B] && $net ni {VSS VDDD}} {lappend shared $net}
}

# One terminal for each node group
set terminals {}
set groups [dict create]
dict for {id data} $nodes {
    dict lappend groups [dict get $data row],[dict get $data net] $id
}
dict for {key ids} $groups {
    lassign [split $key ,] row net
    set roots [dict create]
    foreach id $ids {
        set r [root $id]
        if {![dict exists $roots $r]} {dict set roots $r $id}
    }
    if {[dict size $roots] == 1 && $net ni $ports && $net ni $shared} continue
    foreach id [dict values $roots] {lappend terminals $id}
}

set track_of [dict create]
foreach {row net layer track} $tracks {
    dict set track_of $row,$net [list $layer $track]
}

# LANDINGS
# Capacitor plates and jumpers reach their tracks on a Metal4 pad, which
# keeps clear of every drop that reaches down to its track, and of every
# landing's Metal5 pad. Scans from a start in steps of 50 nm.
proc clear_x {start net rows} {
    global terminals nodes landings row_left row_right track_of
    set obstacles {}
    foreach id $terminals {
        set data [dict get $nodes $id]
        set row [dict get $data row]
        if {[dict get $data side] > 0 || $row ni $rows} continue
        set drop $row,[dict get $data net]
        if {[dict exists $track_of $drop] && [dict exists $track_of $row,$net]
                && [lindex [dict get $track_of $drop] 1] > [lindex [dict get $track_of $row,$net] 1] + 1} continue
        lappend obstacles [list [dict get $data x] 0.65]
    }
    foreach landing $landings {lappend obstacles [list [lindex $landing 2] 0.8]}
    set low [tcl::mathfunc::max {*}[lmap row $rows {expr {[dict get $row_left $row] + 0.5}}]]
    set high [tcl::mathfunc::min {*}[lmap row $rows {expr {[dict get $row_right $row] - 0.5}}]]
    for {set step 0} {$step < 4000} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$start + $sign * $step * 0.05}]
            if {$x < $low || $x > $high} continue
            set clear 1
            foreach obstacle $obstacles {
                lassign $obstacle other distance
                if {abs($x - $other) < $distance} {set clear 0}
            }
            if {$clear} {return $x}
        }
    }
    error "no clear place near $start"
}

# Timing capacitors over their column
set landings {}
set cap_place [dict create]
foreach {name size top_net bottom_net row column} $caps {
    if {$row eq "-"} continue
    set xs {}
    foreach key [array names halves $row,$column,*] {
        foreach entry $halves($key) {
            lappend xs [field $entry x] [expr {[field $entry x] + [span $entry]}]
        }
    }
    set half [expr {$size / 2.0 + 0.6}]
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set bx [expr {$cx + $half + 0.6}]
    set tx [clear_x $cx $top_net $row]
    dict set cap_place $name [list $tx $cx $bx]
    lappend landings [list $row $top_net $tx]
}

# The bias capacitors stand left of row A, xcnc nearest
set edge [expr {[dict get $row_left A] - 2.0}]
foreach name {xcnc xcnb} {
    set index [lsearch -exact $caps $name]
    lassign [lrange $caps $index [expr {$index + 5}]] - size top_net bottom_net
    set half [expr {$size / 2.0 + 0.6}]
    set tx $edge
    set cx [expr {$tx - 1.0 - $half}]
    set bx [expr {$cx - $half - 0.6}]
    dict set cap_place $name [list $tx $cx $bx]
    lappend landings [list A $top_net $tx]
    set edge [expr {$bx - 2.5}]
}
set rail_left [expr {$edge + 2.0}]

# JUMPERS
set jumpers {}
foreach net $shared {
    set xs [dict create A {} B {}]
    foreach id $terminals {
        set data [dict get $nodes $id]
        if {[dict get $data net] eq $net} {dict lappend xs [dict get $data row] [dict get $data x]}
    }
    set low [expr {max([tcl::mathfunc::min {*}[dict get $xs A]], [tcl::mathfunc::min {*}[dict get $xs B]])}]
    set high [expr {min([tcl::mathfunc::max {*}[dict get $xs A]], [tcl::mathfunc::max {*}[dict get $xs B]])}]
    set x [clear_x [expr {($low + $high) / 2.0}] $net {A B}]
    lappend jumpers [list $net $x]
    lappend landings [list A $net $x] [list B $net $x]
}

# TRACK SPANS
set spans [dict create]
proc reach {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
foreach id $terminals {
    set data [dict get $nodes $id]
    reach [dict get $data row],[dict get $data net] [dict get $data x]
}
foreach landing $landings {
    lassign $landing row net x
    reach $row,$net $x
}
dict for {key span} $spans {
    lassign $span x1 x2
    set x1 [expr {$x1 - 0.25}]
    set x2 [expr {max($x2 + 0.25, $x1 + 1.0)}]
    dict set spans $key [list $x1 $x2]
}

set missing {}
dict for {key span} $spans {
    if {![dict exists $track_of $key]} {
        lappend missing "[split $key ,] [format %.2f [lindex $span 0]] [format %.2f [lindex $span 1]]"
    }
}
if {$missing ne ""} {
    puts "tracks missing:"
    foreach line $missing {puts "span $line"}
    error "no track for [llength $missing] nets"
}
dict for {a span} $spans {
    dict for {b other} $spans {
        if {$a >= $b} continue
        lassign [split $a ,] row_a
        lassign [split $b ,] row_b
        if {$row_a ne $row_b || [dict get $track_of $a] ne [dict get $track_of $b]} continue
        if {[lindex $span 0] < [lindex $other 1] + 0.3 && [lindex $other 0] < [lindex $span 1] + 0.3} {
            error "$a and $b overlap on one track"
        }
    }
}

# HEIGHTS
# Each half stands against its channel; its rail lies beyond its tallest device.
proc tallest {row half} {
    global order entries
    set height 0.0
    foreach name $order {
        set entry [dict get $entries $name]
        if {[dict get $entry row] ne $row || [dict get $entry half] ne $half || [dict get $entry kind] ne "mos"} continue
        set height [expr {max($height, [dict get $entry high] - [dict get $entry low])}]
    }
    return $height
}
proc track_count {row} {
    global tracks
    set count 0
    foreach {track_row net layer track} $tracks {
        if {$track_row eq $row} {set count [expr {max($count, $track + 1)}]}
    }
    return $count
}

set rail_y [dict create A,N 0.3]
set channel_low [dict create A [expr {1.0 + [tallest A N]}]]
dict set channel_high A [expr {[dict get $channel_low A] + 0.9 + ([track_count A] - 1) * $track_pitch}]
set middle [expr {[dict get $channel_high A] + [tallest A P] + 0.7}]
dict set rail_y A,P $middle
dict set rail_y B,P $middle
dict set channel_low B [expr {$middle + 0.7 + [tallest B P]}]
dict set channel_high B [expr {[dict get $channel_low B] + 0.9 + ([track_count B] - 1) * $track_pitch}]
dict set rail_y B,N [expr {[dict get $channel_high B] + [tallest B N] + 0.7}]

proc track_y {row index} {
    global channel_low track_pitch
    return [expr {[dict get $channel_low $row] + 0.45 + $index * $track_pitch}]
}
proc net_y {row net} {
    global track_of
    return [track_y $row [lindex [dict get $track_of $row,$net] 1]]
}

# DRAW DEVICES
load warvolt_pulse
foreach name $order {
    set entry [dict get $entries $name]
    dict with entry {}
    if {$kind ne "mos"} continue
    set side [side_of $row $half]
    set rail [rail_of $half]
    set ry [dict get $rail_y $row,$half]
    if {$side > 0} {
        set y0 [expr {[dict get $channel_low $row] - $high}]
    } else {
        set y0 [expr {[dict get $channel_high $row] - $low}]
    }
    dict set entries $name y0 $y0
    set ox [expr {$x - $first}]
    box values {*}[um $ox [expr {$y0 - $dy}] $ox [expr {$y0 - $dy}]]
    getcell $cell child 0 0
    identify $name

    # Strips, those on the rail strapped to it
    set pitch [expr {[span $name] / $nf}]
    set index 0
    foreach net $strips {
        set sx [expr {$x + $index * $pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y0 - $half_height}] [expr {$sx + 0.13}] [expr {$y0 + $half_height}]
        if {$net eq $rail && $guard} {
            # Past the far gate contact on Metal2 to the ring, whose inner
            # edge the via must not cross, and on to the rail
            set inner [expr {$y0 + $ring_far}]
            set far [expr {$inner - $side * 0.15}]
            cut via1 $sx $y0
            cut via1 $sx $far
            rect metal2 [expr {$sx - 0.1}] [expr {min($y0, $far) - 0.15}] [expr {$sx + 0.1}] [expr {max($y0, $far) + 0.15}]
            rect metal1 [expr {$sx - 0.15}] $inner [expr {$sx + 0.15}] $ry
        } elseif {$net eq $rail} {
            rect metal1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $ry
        }
        incr index
    }

    # Strips of one net joined on Metal2
    foreach net [lsort -unique $strips] {
        if {$net eq "-" || $net eq $rail} continue
        set xs {}
        set index 0
        foreach strip $strips {
            if {$strip eq $net} {lappend xs [expr {$x + $index * $pitch}]}
            incr index
        }
        if {[llength $xs] < 2} continue
        foreach sx $xs {cut via1 $sx $y0}
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y0 - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y0 + 0.1}]
    }

    # Gate pad, drawn out to the left for its riser
    lassign $pad fx1 fy1 fx2 fy2
    rect metal1 [expr {$ox + $fx1}] [expr {$y0 + $fy1}] [expr {$ox + $fx2}] [expr {$y0 + $fy2}]
    rect metal1 [expr {$x - 0.75}] [expr {$y0 + $fy1}] [expr {$ox + $gate_x + 0.1}] [expr {$y0 + $fy2}]
    dict set entries $name gate_y [expr {$y0 + ($fy1 + $fy2) / 2.0}]
}

# Neighbours on one net. A strip bridge is narrower than the strips, to keep
# the wide-line spacing from a long gate pad (M1.e).
foreach pair $bridges {
    lassign $pair a b
    set xa [expr {[field $a x] + [span $a]}]
    set xb [field $b x]
    set y1 [expr {max([field $a y0] - [field $a half_height], [field $b y0] - [field $b half_height])}]
    set y2 [expr {min([field $a y0] + [field $a half_height], [field $b y0] + [field $b half_height])}]
    rect metal1 [expr {$xa - 0.13}] [expr {$y1 + 0.03}] [expr {$xb + 0.13}] [expr {$y2 - 0.03}]
}

foreach pair $gate_bridges {
    lassign $pair a b
    lassign [field $a pad] - y1 x2 y2
    set xa [expr {[field $a x] - [field $a first] + $x2}]
    set y1 [expr {[field $a y0] + $y1}]
    set y2 [expr {[field $a y0] + $y2}]
    rect metal1 [expr {$xa - 0.1}] $y1 [expr {[field $b x] - 0.6}] $y2
}

# TERMINALS
# A terminal below its channel rises on Metal2. One above its channel drops
# on Metal4, so that it never meets the risers from below, and its Metal2
# and Metal3 stubs run away from the channel to reach the minimum area.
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

set risers {}
foreach id $terminals {
    set data [dict get $nodes $id]
    dict with data {}
    switch $kind {
        strip {set y [field $owner y0]}
        gate {set y [field $owner gate_y]}
        ring {
            set y [expr {[field $owner y0] + [field $owner ring]}]
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
        tie {set y [dict get $rail_y $row,[field $owner half]]}
    }
    lappend risers [list $row {*}[terminal $net $x $y $side]]
}

# TRACKS
set labels [dict create]
dict for {key span} $spans {
    lassign [split $key ,] row net
    lassign [dict get $track_of $key] layer
    lassign $span x1 x2
    set ty [net_y $row $net]
    rect $layer $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    if {$net in $ports && ![dict exists $labels $net]} {
        dict set labels $net [list $layer [expr {$x2 - 1.0}] [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]]
    }
}
foreach riser $risers {
    lassign $riser row net x y layer
    set ty [net_y $row $net]
    rect $layer [expr {$x - 0.1}] [expr {min($y, $ty - 0.15)}] [expr {$x + 0.1}] [expr {max($y, $ty + 0.15)}]
    cut [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $ty
}

# LANDINGS AND JUMPERS
# A landing is a Metal4 pad with its vias up to Metal5, and for a top plate
# on to a TopVia1 pad.
proc stack {x y top} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
    cut via4 $x $y
    if {$top} {
        rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# A bottom plate reaches the VSS rail through every via down to Metal1
proc rail_stack {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via4 $x $y
    cut via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 $x $y
}

foreach jumper $jumpers {
    lassign $jumper net x
    set ya [net_y A $net]
    set yb [net_y B $net]
    stack $x $ya 0
    stack $x $yb 0
    rect metal5 [expr {$x - 0.2}] [expr {$ya - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
}

# CAPACITORS
# The generator draws no Vmim cut in a plate under 2 um, so a contact of
# 1.14 um is painted, which holds exactly one cut.
set vss_y [dict get $rail_y A,N]
foreach {name size top_net bottom_net row column} $caps {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny 1 doports 0]
    set half [expr {$size / 2.0 + 0.6}]
    set ty [net_y A $top_net]
    lassign [dict get $cap_place $name] tx cx bx
    if {$row eq "-"} {
        set cy [expr {$vss_y + $half - 1.0}]
    } else {
        set cy [expr {[dict get $channel_low A] - $half - 0.4}]
    }
    load warvolt_pulse
    box values {*}[um $cx $cy $cx $cy]
    getcell $cell child 0 0
    identify $name
    if {$size < 2.0} {
        rect mimcc [expr {$cx - 0.57}] [expr {$cy - 0.57}] [expr {$cx + 0.57}] [expr {$cy + 0.57}]
    }

    # Bottom plate to the VSS rail
    if {$row eq "-"} {
        rect metal5 [expr {$bx - 0.3}] [expr {$vss_y - 0.3}] [expr {$cx - $half + 1.0}] [expr {$vss_y + 0.3}]
    } else {
        rect metal5 $cx [expr {$cy - 0.3}] [expr {$bx + 0.3}] [expr {$cy + 0.3}]
        rect metal5 [expr {$bx - 0.3}] [expr {$vss_y - 0.3}] [expr {$bx + 0.3}] [expr {$cy + 0.3}]
    }
    rail_stack $bx $vss_y

    # Top plate through TopMetal1 to its track
    if {$row eq "-"} {
        rect metal6 $cx [expr {$ty - 0.82}] [expr {$tx + 0.82}] [expr {$ty + 0.82}]
    } else {
        rect metal6 [expr {min($tx, $cx) - 0.82}] [expr {min($cy, $ty) - 0.82}] [expr {max($tx, $cx) + 0.82}] [expr {max($cy, $ty) + 0.82}]
    }
    stack $tx $ty 1
}

# RAILS AND WELLS
# VSS rails on p-taps, the shared VDDD rail on an n-tap in the PMOS well.
# The divider's wells stay apart from it.
set right_end [expr {max([dict get $row_right A], [dict get $row_right B])}]
set strap_x [expr {$right_end + 1.5}]
proc rail {x1 x2 y tap contact} {
    rect $tap [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
rail [expr {$rail_left - 0.5}] [expr {$strap_x + 0.5}] $vss_y psd psc
rail [expr {[dict get $row_left B] - 0.5}] [expr {$strap_x + 0.5}] [dict get $rail_y B,N] psd psc

set well_left 1e9
foreach name $order {
    if {[field $name half] ne "P" || [field $name guard] || [field $name kind] ne "mos"} continue
    set well_left [expr {min($well_left, [field $name x] - [field $name first] + [field $name left] - 0.2)}]
}
rect metal1 [expr {[dict get $row_left A] - 0.5}] [expr {$middle - 0.3}] [expr {$right_end + 0.5}] [expr {$middle + 0.3}]
rail [expr {$well_left + 0.3}] [expr {$right_end + 0.5}] $middle nsd nsc
rect nwell $well_left [dict get $channel_high A] [expr {[dict get $row_right A] + 0.3}] [expr {$middle + 0.75}]
rect nwell [expr {max($well_left, [dict get $row_left B] - 0.3)}] [expr {$middle - 0.75}] \
    [expr {[dict get $row_right B] + 0.3}] [dict get $channel_low B]
rect nwell $well_left [expr {$middle - 0.75}] [expr {$right_end + 0.8}] [expr {$middle + 0.75}]

# The two VSS rails meet on a Metal2 strap right of the rows
cut via1 $strap_x $vss_y
cut via1 $strap_x [dict get $rail_y B,N]
rect metal2 [expr {$strap_x - 0.15}] [expr {$vss_y - 0.2}] [expr {$strap_x + 0.15}] [expr {[dict get $rail_y B,N] + 0.2}]

# PORTS
dict set labels VSS [list metal1 [expr {$rail_left - 0.5}] [expr {$vss_y - 0.3}] [expr {$rail_left + 0.5}] [expr {$vss_y + 0.3}]]
dict set labels VDDD [list metal1 [expr {[dict get $row_left A] - 0.5}] [expr {$middle - 0.3}] [expr {[dict get $row_left A] + 0.5}] [expr {$middle + 0.3}]]
label_ports $ports $labels

# CHECK AND WRITE
finish warvolt_pulse
