#!/usr/bin/env tclsh
# Counts the rising edges of BEAT in each beat period of the beat bench.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here .. whole schedule.tcl]
source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)
read_waves [file join $folder beat.txt] {time beat}

# BEAT PERIODS
# The deck delays the ROM clock so that cycle 20 samples half a ROM period after its
# rising edge, halfway between two expected rising BEATs.
set begin 20
set cycles 100
set windows [expr {int(floor(([lindex $times end] - [whole::rise $begin]) / ($cycles * $whole::ts)))}]
if {$windows < 1} { fail "the run holds no whole beat period after cycle $begin" }
set edges [rising beat [expr {$vdd / 2.0}]]
set counts [kaosa::edge_counts $edges [whole::rise $begin] [expr {$cycles * $whole::ts}] $windows]
set failures 0
foreach count $counts {
    if {$count != 1} { incr failures }
}
puts "rising BEAT per period: $counts, at [lmap t $edges {format %.1fns [expr {$t * 1e9}]}]"
puts "beat_failures = $failures"
puts "beat_windows = $windows"
