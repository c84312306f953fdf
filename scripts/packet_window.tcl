#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "packet_window: $message"
    exit 1
}

# ngspice wrdata output: time and value columns for VOUT, PH, input power
# and output power
proc read_columns {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set rows {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 8} {
            close $channel
            fail "line $line_number has [llength $fields] fields, not 8"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                fail "line $line_number has a field that is no number: $field"
            }
        }
        lassign $fields time vout - ph - power_in - power_out
        lappend rows [list $time $vout $ph $power_in $power_out]
    }
    close $channel
    if {[llength $rows] < 2} {
        fail "$path holds fewer than two samples"
    }
    return $rows
}

proc rising_edges {rows} {
    set high -1e99
    set low 1e99
    foreach row $rows {
        set ph [lindex $row 2]
        if {$ph > $high} {set high $ph}
        if {$ph < $low} {set low $ph}
    }
    if {$high - $low < 0.2} {
        fail "PH never switches"
    }
    set threshold [expr {($high + $low) / 2.0}]
    set edges {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous t0 - p0
        lassign $row t1 - p1
        if {$p0 < $threshold && $p1 >= $threshold} {
            lappend edges [expr {$t0 + ($threshold - $p0) * ($t1 - $t0) / ($p1 - $p0)}]
        }
        set previous $row
    }
    return $edges
}

# Trapezoidal integral of column INDEX from START to STOP; the rows are
# clipped to the window by linear interpolation.
proc integral {rows index start stop} {
    set sum 0.0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set t0 [lindex $previous 0]
        set t1 [lindex $row 0]
        set y0 [lindex $previous $index]
        set y1 [lindex $row $index]
        set previous $row
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} continue
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set slope [expr {($y1 - $y0) / ($t1 - $t0)}]
        set ya [expr {$y0 + $slope * ($a - $t0)}]
        set yb [expr {$y0 + $slope * ($b - $t0)}]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $sum
}

proc extremes {rows index start stop} {
    set high -1e99
    set low 1e99
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $start || $t > $stop} continue
        set y [lindex $row $index]
        if {$y > $high} {set high $y}
        if {$y < $low} {set low $y}
    }
    return [list $low $high]
}

# MAIN
# The window runs between the first and last rising edges of PH, so that
# it holds whole packet periods only.
if {$argc != 2} {
    fail "usage: packet_window.tcl FILE MIN_PERIODS"
}
lassign $argv path min_periods
if {![string is integer -strict $min_periods] || $min_periods < 1} {
    fail "MIN_PERIODS must be a positive whole number"
}

set rows [read_columns $path]
set edges [rising_edges $rows]
set periods [expr {[llength $edges] - 1}]
if {$periods < $min_periods} {
    fail "only $periods whole packet periods in the window, $min_periods needed"
}
set start [lindex $edges 0]
set stop [lindex $edges end]
set span [expr {$stop - $start}]

set energy_in [integral $rows 3 $start $stop]
set energy_out [integral $rows 4 $start $stop]
if {$energy_in <= 0} {
    fail "input energy is not positive"
}
lassign [extremes $rows 1 $start $stop] vout_low vout_high

puts [format "vout_mean_v = %.6g" [expr {[integral $rows 1 $start $stop] / $span}]]
puts [format "ripple_mv = %.6g" [expr {($vout_high - $vout_low) * 1e3}]]
puts [format "efficiency_pct = %.6g" [expr {100.0 * $energy_out / $energy_in}]]
puts [format "packet_periods = %d" $periods]
puts [format "packet_period_ns = %.6g" [expr {$span / $periods * 1e9}]]
