#!/usr/bin/env tclsh
# Calibrates probe 0 in each case and prints its worst DC error over the test levels.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here schedule.tcl]
source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)
set segment [dict get [source::plan] segment]

set worst {}
foreach case $source::cases {
    set name [lindex $case 0]
    read_waves [file join $folder source_$name.txt] {time iout}

    set sweep {}
    foreach level [dict get $segment sweep] {
        lassign $level v n length
        lappend sweep [list $v [readings $n $length]]
    }
    if {[catch {kaosa::calibrate $sweep -from $vdd} cal]} { fail "$name: $cal" }

    # rebuilt from the last two readings, as in the dc bench
    set errors {}
    foreach level [dict get $segment tests] {
        lassign $level v n length
        if {[catch {kaosa::unshare $cal [lrange [readings $n $length] end-1 end]} rebuilt]} {
            fail "$name at $v V: $rebuilt"
        }
        set error [expr {1e3 * ([lindex $rebuilt 0] - $v)}]
        puts [format "%s at %.2f V: %+.3f mV" $name $v $error]
        lappend errors $error
    }
    set error [kaosa::worst $errors]
    puts [format "source_%s_mv = %.3f" $name $error]
    lappend worst $error
}
puts [format "source_error_mv = %.3f" [expr {abs([kaosa::worst $worst])}]]
