#!/usr/bin/env tclsh
# Measures the sense margin and DOUT of every read of the enable bench.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here schedule.tcl]
source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
read_waves [file join $folder enable.txt] \
    {time vdd vddh dout bl blref se phi1t0 phi1t1 phi1c0 phi1c1}
set half [expr {[lindex $data(vdd) end] / 2.0}]
set halfh [expr {[lindex $data(vddh) end] / 2.0}]
lassign [enable::plan] changes cases cycles
set bits [enable::data $cases $cycles]

# READS
# Each ROM cycle from the second on is read at the rising half-VDD crossing of SE,
# and DOUT 8 ns into the cycle.
set reads {}
for {set m 1} {$m < $cycles} {incr m} {
    set start [enable::rom_start $m]
    if {[catch {kaosa::crossing [window se [expr {$start + 1e-9}] [expr {$start + 4.5e-9}]] \
            $half rise} t]} {
        fail "ROM cycle $m: $t"
    }
    set se($m) $t
    lappend reads [list [lindex $bits $m] [expr {[at bl $t] - [at blref $t]}] \
        [at dout [expr {$start + 8e-9}]]]
}
if {[catch {kaosa::sense_margin $reads $half} result]} { fail $result }

# FIRST CLOSINGS
# The first rise of the probe's M1 gate after its control change, with or without
# the preset in between, is timed against SE of the same cycle. The closings of M3
# in between are the preset that the probe got.
set leads {}
set presets {}
foreach item $cases {
    lassign $item probe bit enable first
    set from [enable::control_time $enable]
    set closings [rising phi1t$probe $halfh]
    set closing ""
    foreach t $closings {
        if {$t > $from} { set closing $t; break }
    }
    if {$closing eq ""} { fail "probe $probe never tracks after cycle $enable" }
    set m [expr {int(floor(($closing - $enable::delay) / $enable::ts))}]
    if {![info exists se($m)]} { fail "probe $probe first closes in cycle $m, which is not read" }
    lappend leads [expr {$se($m) - $closing}]
    set preset 0
    foreach t [rising phi1c$probe $halfh] {
        if {$t > [enable::rise [expr {$enable + 1}]] && $t < $closing} { incr preset }
    }
    lappend presets $preset
    puts [format "probe %d, control change in cycle %d: %d cycles on M3, first closing in cycle %d, %.0f ps before SE" \
        $probe $enable $preset $m [expr {($se($m) - $closing) * 1e12}]]
}

puts [format "enable_margin_mv = %.2f" [expr {[dict get $result margin] * 1000}]]
puts [format "enable_margin_one_mv = %.2f" [expr {[dict get $result one] * 1000}]]
puts [format "enable_margin_zero_mv = %.2f" [expr {[dict get $result zero] * 1000}]]
puts "enable_dout_errors = [dict get $result errors]"
puts [format "enable_lead_min_ps = %.0f" [expr {[tcl::mathfunc::min {*}$leads] * 1e12}]]
puts [format "enable_lead_max_ps = %.0f" [expr {[tcl::mathfunc::max {*}$leads] * 1e12}]]
puts "enable_preset_min = [tcl::mathfunc::min {*}$presets]"
