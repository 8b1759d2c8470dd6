source [file join [file dirname [info script]] .. whole schedule.tcl]

namespace eval dc {
    variable tests {2.0 1.7 1.3 0.9 0.5 0.1}
    variable test_hold 12
}

# Each probe in turn is selected and calibrated from VCAL at VDD, as in the
# whole run, then tracks its node at each test level with VCAL back at VDD.
# Returns a dict: cycles, segments (probe, start, sweep, track, tests).
proc dc::plan {{probes {0 1 2 3}}} {
    variable tests
    variable test_hold
    set n 3
    set segments {}
    foreach probe $probes {
        set start $n
        incr n $whole::preset
        set sweep [whole::sweep $probe n]
        set track $n
        set levels {}
        foreach level $tests {
            lappend levels [list $level $n $test_hold]
            incr n $test_hold
        }
        lappend segments [dict create probe $probe start $start sweep $sweep track $track tests $levels]

        # The last level's last sample is read in the next cycle, before the next probe is selected.
        incr n
    }
    dict create cycles [expr {$n + 1}] segments $segments
}
