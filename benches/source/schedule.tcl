source [file join [file dirname [info script]] .. dc schedule.tcl]

namespace eval source {
    # name, series resistance and node capacitance of each probed node
    variable cases {
        {0k2_100f 200 100f}
        {2k_100f 2k 100f}
        {20k_100f 20k 100f}
        {0k2_30f 200 30f}
        {2k_30f 2k 30f}
        {20k_30f 20k 30f}
    }
}

# Probe 0 alone, calibrated and then tracking its node at the dc bench's test
# levels. Returns a dict: cycles and one segment as dc::plan gives it.
proc source::plan {} {
    set n 3
    set start $n
    incr n $whole::preset
    set sweep [whole::sweep 0 n]
    set track $n
    set levels {}
    foreach level $dc::tests {
        lappend levels [list $level $n $dc::test_hold]
        incr n $dc::test_hold
    }
    set segment [dict create probe 0 start $start sweep $sweep track $track tests $levels]
    incr n
    dict create cycles [expr {$n + 1}] segment $segment
}
