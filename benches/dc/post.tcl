#!/usr/bin/env tclsh
# Calibrates each probe and prints its worst DC error over the test levels.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here schedule.tcl]
source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)
read_waves [file join $folder dc.txt] {time iout}

# A shortened deck of the convergence study runs only the probes given as arguments.
set probes [expr {[llength $argv] ? $argv : {0 1 2 3}}]
foreach probe $probes {
    if {$probe ni {0 1 2 3}} { fail "no probe '$probe'" }
}

set errors {}
foreach segment [dict get [dc::plan $probes] segments] {
    set probe [dict get $segment probe]
    set sweep {}
    foreach level [dict get $segment sweep] {
        lassign $level v n length
        lappend sweep [list $v [readings $n $length]]
    }
    if {[catch {kaosa::calibrate $sweep -from $vdd} cal]} { fail "probe $probe: $cal" }
    puts "probe $probe calibration:"
    puts [kaosa::record $cal]

    # The level is rebuilt as the whole run rebuilds a sample, from the last two readings.
    foreach level [dict get $segment tests] {
        lassign $level v n length
        if {[catch {kaosa::unshare $cal [lrange [readings $n $length] end-1 end]} rebuilt]} {
            fail "probe $probe at $v V: $rebuilt"
        }
        set error [expr {1e3 * ([lindex $rebuilt 0] - $v)}]
        puts [format "probe %d at %.2f V: %+.3f mV" $probe $v $error]
        lappend errors $error
    }
}
puts [format "dc_error_mv = %.3f" [expr {abs([kaosa::worst $errors])}]]
