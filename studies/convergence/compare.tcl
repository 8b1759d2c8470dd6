#!/usr/bin/env tclsh
# Compares dc or isolate runs at coarser steps with the finest, in mV at the input.
# usage: tclsh studies/convergence/compare.tcl dc|isolate REFERENCES RUN...
# REFERENCES is a list of run folders. A folder is given as FOLDER@2,3 (say) where
# its deck ran fewer probes.

set here [file dirname [file normalize [info script]]]
set root [file join $here .. ..]
lappend auto_path [file join $root tcl]
package require kaosa
source [file join $root benches dc schedule.tcl]
source [file join $root benches waves.tcl]

set limit 1.0    ;# mV at the input
if {[llength $argv] < 3 || [lindex $argv 0] ni {dc isolate}} {
    fail "usage: compare.tcl dc|isolate REFERENCE RUN..."
}
lassign $argv bench reference
set runs [lrange $argv 2 end]
if {![info exists env(SIGNOFF_VDD)]} { fail "SIGNOFF_VDD is not set" }
set vdd $env(SIGNOFF_VDD)

# READINGS OF ONE RUN
# A run that stopped early keeps the levels it finished, so the levels are a dict
# by name of {v readings key}, and a calibration is ok, refused or short. The
# readings are those that the calibration uses, every one after the first two.
proc finished {n length} {
    global times
    expr {[whole::read_time [expr {$n + $length}]] <= [lindex $times end]}
}

proc calibrated {sweep complete} {
    global vdd
    if {!$complete} { return {short "the run stopped before the sweep ended"} }
    if {[catch {kaosa::calibrate $sweep -from $vdd} cal]} { return [list refused $cal] }
    return [list ok $cal]
}

proc dc_run {folder {probes {0 1 2 3}}} {
    read_waves [file join $folder dc.txt] {time iout}
    set levels {}
    set cals {}
    set rebuilt {}
    foreach segment [dict get [dc::plan $probes] segments] {
        set probe [dict get $segment probe]
        set sweep {}
        set complete 1
        foreach level [dict get $segment sweep] {
            lassign $level v n length
            if {![finished $n $length]} {
                set complete 0
                continue
            }
            set values [readings $n $length]
            lappend sweep [list $v $values]
            dict set levels "probe $probe at [format %.3f $v] V" [list $v [lrange $values 2 end] $probe]
        }
        dict set cals $probe [calibrated $sweep $complete]
        foreach level [dict get $segment tests] {
            lassign $level v n length
            if {![finished $n $length]} continue
            set values [readings $n $length]
            set label "probe $probe test [format %.2f $v] V"
            dict set levels $label [list $v [lrange $values 2 end] $probe]
            lassign [dict get $cals $probe] state cal
            if {$state eq "ok" && ![catch {kaosa::unshare $cal [lrange $values end-1 end]} v1]} {
                dict set rebuilt $label [expr {1e3 * ([lindex $v1 0] - $v)}]
            } else {
                dict set rebuilt $label refused
            }
        }
    }
    dict create levels $levels cals $cals rebuilt $rebuilt
}

proc isolate_run {folder} {
    set levels {}
    set cals {}
    foreach clock {on off} {
        read_waves [file join $folder isolate_$clock.txt] {time iout hold}
        set sweep {}
        set n 20
        foreach v $whole::levels {
            set values [readings $n 14]
            lappend sweep [list $v $values]
            dict set levels "clock $clock at [format %.3f $v] V" [list $v [lrange $values 2 end] $clock]
            incr n 14
        }
        dict set cals $clock [calibrated $sweep 1]
    }
    dict create levels $levels cals $cals rebuilt {}
}

proc summary {name run} {
    set parts {}
    dict for {key result} [dict get $run cals] {
        lassign $result state cal
        if {$state eq "ok"} {
            lappend parts [format "%s %.3f" $key [dict get $cal residual_mv]]
        } else {
            lappend parts "$key $state"
        }
    }
    puts "$name: cubic residual, mV rms: [join $parts {, }]"
}

proc run_of {item} {
    global bench
    lassign [split $item @] folder probes
    if {$probes eq ""} { return [${bench}_run $folder] }
    ${bench}_run $folder [split $probes ,]
}

# REFERENCE
# Levels of several reference runs are merged, and a calibration that is ok in
# one of them is taken over one that is short in another.
set base {levels {} cals {} rebuilt {}}
foreach item $reference {
    set part [run_of $item]
    summary $item $part
    foreach field {levels rebuilt} {
        dict set base $field [dict merge [dict get $base $field] [dict get $part $field]]
    }
    dict for {key result} [dict get $part cals] {
        if {![dict exists $base cals $key] || [lindex $result 0] eq "ok"} {
            dict set base cals $key $result
        }
    }
}
set failed 0
foreach folder $runs {
    set run [run_of $folder]
    summary $folder $run

    # Readings, through the slope of the reference run's cubic, or of this run's
    # where the reference stopped before its calibration ended
    set worst 0.0
    set where ""
    set missing {}
    dict for {label entry} [dict get $run levels] {
        lassign $entry v values key
        set state missing
        if {[dict exists $base cals $key]} {
            lassign [dict get $base cals $key] state cal
        }
        if {$state ne "ok"} {
            lassign [dict get $run cals $key] state cal
        }
        if {![dict exists $base levels $label] || $state ne "ok"} {
            lappend missing $label
            continue
        }
        set expected [lindex [dict get $base levels $label] 1]
        set difference [expr {1e3 * [kaosa::referred_difference $cal $v $values $expected]}]
        puts [format "  %-28s %+8.3f mV" $label $difference]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set where $label
        }
    }
    if {$where eq ""} { fail "$folder shares no level with $reference" }
    puts [format "%s: readings differ by at most %+.3f mV at the input (%s), over %d levels" \
        $folder $worst $where [expr {[dict size [dict get $run levels]] - [llength $missing]}]]
    if {[llength $missing]} {
        puts "$folder: [llength $missing] levels not compared, since neither run has them calibrated: [join $missing {, }]"
    }
    if {abs($worst) > $limit} { incr failed }

    # Levels rebuilt by each run's own calibration
    set worst 0.0
    set where ""
    dict for {label error} [dict get $run rebuilt] {
        if {![dict exists $base rebuilt $label]} continue
        set expected [dict get $base rebuilt $label]
        if {$error eq "refused" || $expected eq "refused"} {
            puts "  $label: rebuilt level refused"
            incr failed
            continue
        }
        set difference [expr {$error - $expected}]
        puts [format "  %-28s %+8.3f mV rebuilt, %+8.3f mV here" $label $difference $error]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set where $label
        }
    }
    if {$where ne ""} {
        puts [format "%s: rebuilt levels differ by at most %+.3f mV (%s)" $folder $worst $where]
        if {abs($worst) > $limit} { incr failed }
    }
}
exit [expr {$failed > 0}]
