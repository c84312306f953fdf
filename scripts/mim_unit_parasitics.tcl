# Run from the project root after layout/warvolt_mim_unit.tcl
cd build/layout/mim_unit

# UNIT CAPACITANCE
# cap_cmim is 1.5 fF/um2 at the typical corner, and its sidewall term is
# negligible at this size.
set unit_ff [expr {1.5 * 30 * 30}]
set estimate {PLUS 0.1 MINUS 0.5}

# Sum of the capacitance from each port to the substrate in an ext2spice deck,
# over the nodes of the listed instances only if a list is given
proc plate_caps {deck {instances {}}} {
    set caps [dict create PLUS 0.0 MINUS 0.0]
    set scale {a 1e-3 f 1.0 p 1e3}
    set file [open $deck]
    while {[gets $file line] >= 0} {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afp])} \
                $line - a b value unit]} continue
        if {$b ne "sub"} {lassign [list $b $a] a b}
        if {$b ne "sub"} continue
        set path [split $a /.]
        set plate [lindex $path end]
        if {[llength $instances] && [lindex $path 0] ni $instances} continue
        if {![dict exists $caps $plate]} {
            error "unexpected node $a to the substrate in $deck"
        }
        dict set caps $plate [expr {[dict get $caps $plate] \
            + $value * [dict get $scale $unit]}]
    }
    close $file
    dict for {plate value} $caps {
        if {$value <= 0.0} {error "no capacitance from $plate to the substrate in $deck"}
    }
    return $caps
}

# Magic's hierarchical extraction takes most of the Metal5 plate's area
# capacitance off again where the cell's tab overlaps the generated plate,
# so every cell is flattened first.
proc extract_cell {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    set cell ${cell}_flat
    select top cell
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $cell.spice
    return $cell.spice
}

# 3 X 3 TILE
# The unit repeated at the array pitch, so that the middle unit sees its
# neighbours as it would inside a flying capacitor
set pitch [expr {30.0 + 2 * 0.6 + 0.6}]
load warvolt_mim_tile -silent
set index 0
foreach row {-1 0 1} {
    foreach column {-1 0 1} {
        box values [expr {$column * $pitch}]um [expr {$row * $pitch}]um \
            [expr {$column * $pitch}]um [expr {$row * $pitch}]um
        getcell warvolt_mim_unit child 0 0
        identify x$index
        incr index
    }
}

# REPORT
set unit [extract_cell warvolt_mim_unit]
set tile [extract_cell warvolt_mim_tile]
set results [list "unit alone" 1 [plate_caps $unit] \
    "3 x 3 tile, mean" 9 [plate_caps $tile] \
    "3 x 3 tile, middle column" 3 [plate_caps $tile {x1 x4 x7}]]
puts "Plate to substrate, per unit"
puts [format "%-26s %-16s %8s %8s %10s" case plate fF "% of C" "estimate %"]
foreach {case count caps} $results {
    foreach {plate name} {MINUS "bottom (Metal5)" PLUS "top (TopMetal1)"} {
        set value [expr {[dict get $caps $plate] / $count}]
        puts [format "%-26s %-16s %8.2f %8.3f %10.1f" $case $name $value \
            [expr {100.0 * $value / $unit_ff}] [dict get $estimate $plate]]
    }
}
puts [format "C of one unit: %.0f fF" $unit_ff]
quit -noprompt
