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

# Probe 0 alone, planned as the dc bench plans it: calibrated, then tracking its
# node at the dc bench's test levels. Returns a dict: cycles and that one segment.
proc source::plan {} {
    set plan [dc::plan {0}]
    dict create cycles [dict get $plan cycles] segment [lindex [dict get $plan segments] 0]
}
