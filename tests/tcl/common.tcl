package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require kaosa
source [file join $here probe_model.tcl]

# MATCHES
# within takes {value tolerance}, below and above take a bound
proc matchWithin {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
proc matchBelow {expected actual} {
    expr {[string is double -strict $actual] && $actual < $expected}
}
proc matchAbove {expected actual} {
    expr {[string is double -strict $actual] && $actual > $expected}
}
customMatch within matchWithin
customMatch below matchBelow
customMatch above matchAbove

# HELPERS

# Prints a figure for the test log and returns it unchanged
proc figure {name value {unit ""}} {
    if {$unit eq "mV"} {
        puts [format "figure %s = %.3g mV" $name [expr {1000.0 * $value}]]
    } else {
        puts [format "figure %s = %.3g" $name $value]
    }
    return $value
}

proc typicalSweep {{hold 12}} {
    probe_model::sweep [probe_model::levels] $hold
}

proc typicalCalibration {{hold 12}} {
    kaosa::calibrate [typicalSweep $hold] -from 0.0
}

# Samples a periodic signal with the 10 ns ROM period, rebuilds it and
# returns {reference rebuilt} pairs in time order
proc rebuild {cal signal ts {count 101} {period 10e-9}} {
    set currents [probe_model::sample $signal 0.0 $ts $count]
    set values [kaosa::unshare $cal $currents]
    set wave [kaosa::order $values $ts $ts $period]
    lmap point $wave {
        list [{*}$signal [lindex $point 0]] [lindex $point 1]
    }
}

proc worstError {pairs {low 0.1} {high 2.0}} {
    set errors {}
    foreach pair $pairs {
        lassign $pair reference rebuilt
        if {$reference >= $low && $reference <= $high} {
            lappend errors [expr {$rebuilt - $reference}]
        }
    }
    kaosa::worst $errors
}
