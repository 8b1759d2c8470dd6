#!/usr/bin/env tclsh
# Calibrates and rebuilds the four probes of the whole run and prints its figures.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require kaosa
source [file join $here schedule.tcl]

source [file join $here .. waves.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)
set root [file normalize [file join $here .. ..]]

# READOUT NOISE OF ONE READING
# rms on IOUT of a single acquisition at typical, from the noise bench's .noise
# estimate with the kT/C of C1 and C2 added, and the scope averages of each reading
set reading_noise 59.4e-6
set averages 64
set noise_seed 1
if {![file exists [file join $root build rtl kaosa_ctrl.vvp]]} {
    fail "build/rtl/kaosa_ctrl.vvp is missing, so the control register never ran"
}

set path [file join $folder whole.txt]
read_waves $path {time iout dout beat bl blref se clki}

set plan [whole::plan]
set period $whole::period
set failures 0
set checks 0
set half [expr {$vdd / 2.0}]

# ROM READS
# DOUT is latched after SE and read 8 ns into each ROM cycle.
set dout_errors 0
set reads 0
set m 0
foreach row [dict get $plan address] {
    set t [expr {$m * $period + 8e-9}]
    if {$t < [lindex $times end]} {
        set bit [expr {[at dout $t] > $half ? 1 : 0}]
        if {$bit != [lindex $whole::rows $row]} { incr dout_errors }
        incr reads
    }
    incr m
}
incr failures $dout_errors
incr checks $reads

# CALIBRATION AND REBUILT WAVES
# Each probe is calibrated from its sweep and its samples are rebuilt, with
# Gaussian readout noise of rms sigma (V of IOUT) added to every reading.
# Returns a dict: rebuilt (probe -> wave, first, values), refused (probes and
# their messages) and offset (the rebuilt clock's crossing, or empty).
proc rebuild {sigma} {
    global vdd half period
    set rebuilt {}
    set refused {}
    foreach segment [dict get $::plan segments] {
        set probe [dict get $segment probe]
        set sweep {}
        foreach level [dict get $segment sweep] {
            lassign $level v n length
            lappend sweep [list $v [kaosa::noisy [readings $n $length] $sigma]]
        }
        if {[catch {kaosa::calibrate $sweep -from $vdd} cal]} {
            dict set refused $probe $cal
            continue
        }
        if {$sigma == 0.0} {
            puts "probe $probe calibration:"
            puts [kaosa::record $cal]
        }

        set first [dict get $segment first]
        set currents {}
        for {set n [expr {$first - 1}]} {$n < $first + [dict get $segment samples]} {incr n} {
            lappend currents [at iout [whole::read_time $n]]
        }
        if {[catch {kaosa::unshare $cal [kaosa::noisy $currents $sigma]} values]} {
            dict set refused $probe $values
            continue
        }
        set wave [kaosa::order $values [whole::sample_time $first] $whole::ts $period]
        dict set rebuilt $probe [dict create wave $wave first $first values $values]
    }

    # alignment to the rebuilt ROM clock
    set offset {}
    set note {}
    if {![dict exists $rebuilt 3]} {
        set note "the clock probe gave no rebuilt clock, so no waveform is judged"
    } elseif {[catch {kaosa::clock_crossing [dict get $rebuilt 3 wave] $half $period} offset]} {
        dict set refused clock "rebuilt clock: $offset"
        set offset {}
    }
    dict create rebuilt $rebuilt refused $refused offset $offset note $note
}

set clock_crossings [rising clki $half]
set result [rebuild 0.0]
set rebuilt [dict get $result rebuilt]
set clock_offset [dict get $result offset]
dict for {item message} [dict get $result refused] {
    puts "$item: $message"
    incr failures
}
if {[dict get $result note] ne ""} { puts [dict get $result note] }

# the simulated ROM clock's crossing nearest to a time
proc nearest_crossing {t} {
    global clock_crossings
    set best [lindex $clock_crossings 0]
    foreach c $clock_crossings {
        if {abs($c - $t) < abs($best - $t)} { set best $c }
    }
    return $best
}

# triples {node rebuilt after} of a probe, each sample against its node at the same time
# after the simulated ROM clock's crossing as the rebuilt sample after the rebuilt one
proc pairs {probe node rebuilt clock_offset} {
    global period
    set result {}
    set first [dict get $rebuilt $probe first]
    set k 0
    foreach value [dict get $rebuilt $probe values] {
        set t [whole::sample_time [expr {$first + $k}]]
        set after [expr {fmod(fmod($t, $period) - $clock_offset + 2 * $period, $period)}]
        set crossing [nearest_crossing [expr {$t - $after}]]
        lappend result [list [at $node [expr {$crossing + $after}]] $value $after]
        incr k
    }
    return $result
}

# rebuilt wave of a probe on the rebuilt clock's time axis
proc aligned {probe} {
    global rebuilt clock_offset period
    set result {}
    foreach point [dict get $rebuilt $probe wave] {
        lassign $point t v
        lappend result [list [expr {fmod($t - $clock_offset + 2 * $period, $period)}] $v]
    }
    lsort -real -index 0 $result
}

# simulated crossing of a node after the ROM clock's crossing, in the last full ROM cycle
# of a probe's window
proc simulated_after {probe node edge} {
    global rebuilt half period
    set first [dict get $rebuilt $probe first]
    set end [whole::sample_time [expr {$first + 99}]]
    set crossing [nearest_crossing [expr {$end - 1.5 * $period}]]
    set wave [window $node $crossing [expr {$crossing + $period}]]
    expr {[kaosa::crossing $wave $half $edge] - $crossing}
}

set bitline_error ""
set se_excess ""
if {$clock_offset ne ""} {
    # rebuilt samples against their nodes, also written for the datasheet's plots
    set compared {}
    foreach {probe node} {0 bl 1 blref 2 se 3 clki} {
        if {![dict exists $rebuilt $probe]} continue
        dict set compared $probe [pairs $probe $node $rebuilt $clock_offset]
        set channel [open [file join $folder rebuilt_$probe.txt] w]
        foreach triple [lsort -real -index 2 [dict get $compared $probe]] {
            lassign $triple simulated value after
            puts $channel "$after $value $simulated"
        }
        close $channel
    }

    # bitline and reference bitline
    foreach {probe node} {0 bl 1 blref} {
        if {![dict exists $rebuilt $probe]} continue
        set both {}
        foreach triple [dict get $compared $probe] { lappend both [lrange $triple 0 1] }
        set rms [expr {1e3 * [kaosa::rms_error $both -window {0.1 2.0} -count used]}]
        puts [format "probe %d: %.2f mV rms over %d samples" $probe $rms $used]
        if {$probe == 0} { set bitline_error $rms }
        if {$rms > 30} { incr failures }
        incr checks
    }

    # sense enable and ROM clock crossings
    foreach {probe node edges} {2 se {rise fall} 3 clki {fall}} {
        if {![dict exists $rebuilt $probe]} continue
        set wave [aligned $probe]
        foreach edge $edges {
            set built [kaosa::crossing $wave $half $edge]
            set simulated [simulated_after $probe $node $edge]
            set error [expr {1e12 * ($built - $simulated)}]
            puts [format "probe %d %s crossing: rebuilt %.1f ps, simulated %.1f ps" $probe $edge [expr {$built * 1e12}] [expr {$simulated * 1e12}]]
            if {abs($error) > 100} { incr failures }
            incr checks
        }
    }

    # sense enable rise time
    if {[dict exists $rebuilt 2]} {
        set built [kaosa::rise_time [aligned 2] 0 $vdd]
        set first [dict get $rebuilt 2 first]
        set crossing [nearest_crossing [expr {[whole::sample_time [expr {$first + 99}]] - 1.5 * $period}]]
        set simulated [kaosa::rise_time [window se $crossing [expr {$crossing + $period}]] 0 $vdd]
        set se_excess [expr {1e12 * ($built - $simulated)}]
        puts [format "sense enable rise: rebuilt %.1f ps, simulated %.1f ps" [expr {$built * 1e12}] [expr {$simulated * 1e12}]]
    }
}

# BEAT
# From 20 cycles after the clock probe's own window, each beat period of 100 cycles
# must hold exactly one rising BEAT. The periods start where the sample falls half a
# ROM period from the clock's rising edge, halfway between two expected edges.
set segment [lindex [dict get $plan segments] 0]
set begin [expr {[dict get $segment first] + [dict get $segment samples] + 20}]
proc phase {n} { expr {fmod([whole::sample_time $n], $::period)} }
while {[phase $begin] < 5e-9 || [phase $begin] >= 5.1e-9} {
    incr begin
}
set beat_period [expr {100 * $whole::ts}]
set beat_checks [expr {int(floor(([lindex $times end] - [whole::rise $begin]) / $beat_period))}]
set beat_failures 0
foreach count [kaosa::edge_counts [rising beat $half] [whole::rise $begin] $beat_period $beat_checks] {
    if {$count != 1} { incr beat_failures }
}
incr failures $beat_failures
incr checks $beat_checks

# READOUT NOISE
# The same readings again with the noise of one reading after the stated number
# of scope averages, seeded so the figure repeats. The locked rows above keep the
# noiseless figures.
expr {srand($noise_seed)}
set sigma [kaosa::averaged_noise $reading_noise $averages]
set noisy [rebuild $sigma]
set bitline_noisy ""
dict for {item message} [dict get $noisy refused] {
    puts "with readout noise, $item: $message"
}
if {[dict size [dict get $noisy refused]] == 0 && [dict exists $noisy rebuilt 0]} {
    set both {}
    foreach triple [pairs 0 bl [dict get $noisy rebuilt] [dict get $noisy offset]] {
        lappend both [lrange $triple 0 1]
    }
    set bitline_noisy [expr {1e3 * [kaosa::rms_error $both -window {0.1 2.0}]}]
    puts [format "probe 0 with %.2f uV rms of readout noise (%d averages): %.2f mV rms" \
        [expr {1e6 * $sigma}] $averages $bitline_noisy]
}

# CPU TIME
set cpu ""
set log [file join $folder run.log]
if {[file exists $log]} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu
}
if {$cpu eq ""} { fail "no analysis time in $log" }

puts "dout_errors = $dout_errors"
puts "beat_failures = $beat_failures"
if {$bitline_error ne ""} { puts [format "bitline_error_mv = %.3f" $bitline_error] }
if {$bitline_noisy ne ""} { puts [format "bitline_noisy_mv = %.3f" $bitline_noisy] }
if {$se_excess ne ""} { puts [format "se_rise_excess_ps = %.1f" $se_excess] }
puts "function_failures = $failures"
puts "function_checks = $checks"
puts [format "cpu_s_per_cycle = %.3f" [expr {$cpu / [dict get $plan cycles]}]]
