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
