#!/usr/bin/env tclsh
# Prints the ROM-synchronous error of the supply bench at probe 0's input.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here .. whole schedule.tcl]
source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)
read_waves [file join $folder supply.txt] {time iout idle dout vss vddh vdd_core}

# SAMPLES OF THE RUN
# Cycles 20 to 119 are recorded at 1.0 V, after the hold nodes have settled from the
# operating point. The quiet node steps to 1.1 V before the track phase of cycle 120.
set first 20
set samples 100
set step_cycle 120
set step 0.1

set busy {}
set quiet {}
for {set n $first} {$n < $first + $samples} {incr n} {
    set t [whole::read_time $n]
    if {$t > [lindex $times end]} { fail "the run ends before sample $n" }
    lappend busy [at iout $t]
    lappend quiet [at idle $t]
}
set response {}
for {set n [expr {$step_cycle - 1}]} {$n <= $step_cycle + 10} {incr n} {
    set t [whole::read_time $n]
    if {$t > [lindex $times end]} { fail "the run ends before sample $n" }
    lappend response [at idle $t]
}

# ROM READS
# DOUT is read 8 ns into each ROM cycle. Row 0 holds 1 and row 1 holds 0, read in turn.
set rom_errors 0
set half [expr {$vdd / 2.0}]
set end [expr {[whole::read_time [expr {$first + $samples}]]}]
for {set m 1} {$m * $whole::period + 8e-9 < $end} {incr m} {
    set bit [expr {[at dout [expr {$m * $whole::period + 8e-9}]] > $half ? 1 : 0}]
    if {$bit != [lindex $whole::rows [expr {$m % 2}]]} { incr rom_errors }
}

# SUPPLY BOUNCE
# seen by the running die's sampler, over the recorded cycles
set from [whole::rise $first]
set bounce {}
foreach name {vss vddh vdd_core} nominal [list 0.0 $env(SIGNOFF_VDDH) $vdd] {
    set low Inf
    set high -Inf
    foreach point [window $name $from $end] {
        set v [lindex $point 1]
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    lappend bounce [expr {($high - $low) * 1e3}]
}

if {[catch {kaosa::step_response $response $step} fit]} { fail $fit }
lassign $fit slope r
if {[catch {kaosa::synchronous_error $busy $quiet $slope $r} errors]} { fail $errors }

puts [format "slope %.5f V of IOUT per V, r %.4f" $slope $r]
puts [format "supply bounce over the record: VSS %.2f mV, VDDH %.2f mV, VDD %.2f mV" {*}$bounce]
puts "supply_rom_errors = $rom_errors"
puts [format "supply_peak_mv = %.3f" [expr {[dict get $errors rebuilt_peak] * 1e3}]]
puts [format "supply_rms_mv = %.3f" [expr {[dict get $errors rebuilt_rms] * 1e3}]]
puts [format "supply_held_peak_mv = %.3f" [expr {[dict get $errors held_peak] * 1e3}]]
puts [format "supply_held_rms_mv = %.3f" [expr {[dict get $errors held_rms] * 1e3}]]
puts [format "supply_vss_bounce_mv = %.2f" [lindex $bounce 0]]
