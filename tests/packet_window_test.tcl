#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts packet_window.tcl]
set cases [file join $here cases]
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output - value]} {
        return $value
    }
    return ""
}

proc expect_figure {case output name expected tolerance} {
    set value [figure $output $name]
    set ok [expr {$value ne "" && abs($value - $expected) <= $tolerance}]
    report "$case $name" $ok "got '$value', expected $expected within $tolerance"
}

proc expect_failure {case args} {
    lassign [run_script {*}$args] status output
    report "$case fails" [expr {$status != 0}] "exited 0 with: $output"
}

# KNOWN ANSWER
# VOUT ramps as 0.30 V + 10 mV/us, PH rises at 0.5, 1.5 ... 6.5 us and falls
# 0.2 us later, input power is 200 uW and output power 100 uW. Windows on the
# falling edges, or input and output swapped, give other figures.
lassign [run_script [file join $cases ramp_six_periods.txt] 5] status output
report "ramp_six_periods runs" [expr {$status == 0}] $output
expect_figure ramp_six_periods $output vout_mean_v 0.335 0.0002
expect_figure ramp_six_periods $output ripple_mv 60 0.5
expect_figure ramp_six_periods $output efficiency_pct 50 0.01
expect_figure ramp_six_periods $output packet_periods 6 0
expect_figure ramp_six_periods $output packet_period_ns 1000 0.5

# INPUTS THAT MUST FAIL
expect_failure ramp_two_periods [file join $cases ramp_two_periods.txt] 5
expect_failure garbled_field [file join $cases garbled_field.txt] 5
expect_failure ph_still [file join $cases ph_still.txt] 5
expect_failure power_in_negative [file join $cases power_in_negative.txt] 5
expect_failure missing_file [file join $cases no_such_file.txt] 5
expect_failure bad_period_count [file join $cases ramp_six_periods.txt] five

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
