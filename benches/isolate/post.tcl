#!/usr/bin/env tclsh
# Calibrates probe 0 with the clock probe running and idle, and prints the differences.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here .. whole schedule.tcl]
source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)

# SCHEDULE OF THE DECK
# selected in cycle 17, eight levels of 14 cycles from cycle 20
set select 17
set first 20
set hold 14

foreach run {on off} {
    read_waves [file join $folder isolate_$run.txt] {time iout hold}

    set sweep {}
    set n $first
    foreach v $whole::levels {
        lappend sweep [list $v [readings $n $hold]]
        incr n $hold
    }
    if {[catch {kaosa::calibrate $sweep -from $vdd} cal]} { fail "clock probe $run: $cal" }
    puts "probe 0 calibration, clock probe $run:"
    puts [kaosa::record $cal]
    set calibration($run) $cal

    # hold node at the last read before selection and at the first after it
    set before [at hold [whole::read_time [expr {$select - 1}]]]
    set after [at hold [whole::read_time $select]]
    set earlier [at hold [whole::read_time [expr {$select - 2}]]]
    set step($run) [expr {1e3 * ($after - $before)}]
    puts [format "clock probe %s: hold node step on selection %+.3f mV, one cycle earlier %+.3f mV" \
        $run $step($run) [expr {1e3 * ($before - $earlier)}]]
}

lassign [kaosa::calibration_difference $calibration(on) $calibration(off)] dr di
puts [format "isolate_r = %.5f" $dr]
puts [format "isolate_uv = %.3f" [expr {1e6 * $di}]]
puts [format "select_step_mv = %.3f" [kaosa::worst [list $step(on) $step(off)]]]
