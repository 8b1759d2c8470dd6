source [file join [file dirname [file normalize [info script]]] common.tcl]

set ramp {probe_model::ramp 10e-9 0.1 2.0}

# KNOWN RAMP AND CLOCK ORDER

test reconstruct-1.1 {a ramp rebuilds from 100 samples within 1 mV rms} -body {
    set pairs [rebuild [typicalCalibration] $ramp 10.1e-9]
    set rms [figure ramp_rms_10.1ns [kaosa::rms_error $pairs -count used] mV]
    list $used [expr {$rms < 0.001}]
} -result {100 1}

test reconstruct-1.2 {the rebuilt ramp is in time order at 100 ps spacing} -body {
    set cal [typicalCalibration]
    set currents [probe_model::sample $ramp 0.0 10.1e-9 101]
    set wave [kaosa::order [kaosa::unshare $cal $currents] 10.1e-9 10.1e-9 10e-9]
    set bad 0
    foreach point $wave k [lsearch -all $wave *] {
        if {abs([lindex $point 0] - $k * 1e-10) > 1e-15} {
            incr bad
        }
    }
    foreach point [lrange $wave 0 end-1] next [lrange $wave 1 end] {
        if {[lindex $next 1] <= [lindex $point 1]} {
            incr bad
        }
    }
    set bad
} -result 0

test reconstruct-1.3 {the swapped clock (9.9 ns) rebuilds the same ramp in the right order} -body {
    set cal [typicalCalibration]
    set forward [rebuild $cal $ramp 10.1e-9]
    set swapped [rebuild $cal $ramp 9.9e-9]
    set worst 0.0
    foreach a $forward b $swapped {
        set worst [expr {max($worst, abs([lindex $a 1] - [lindex $b 1]))}]
    }
    set rms [figure ramp_rms_9.9ns [kaosa::rms_error $swapped] mV]
    list [expr {$rms < 0.001}] [expr {$worst < 0.001}]
} -result {1 1}

test reconstruct-1.4 {the swapped clock reverses the arrival order} -body {
    set values {a b c d e}
    lmap point [kaosa::order {0 1 2 3 4} 0.0 0.9 1.0] {lindex $values [lindex $point 1]}
} -result {a e d c b}

test reconstruct-1.5 {order wraps times into one period} -body {
    lmap point [kaosa::order {10 11 12 13} 0.25 1.1 1.0] {
        list [format %.2f [lindex $point 0]] [lindex $point 1]
    }
} -result {{0.25 10} {0.35 11} {0.45 12} {0.55 13}}

test reconstruct-1.6 {unshare returns one value fewer than its currents} -body {
    set cal [typicalCalibration]
    llength [kaosa::unshare $cal [probe_model::sample $ramp 0.0 10.1e-9 20]]
} -result 19

# SQUARE WAVE AND SPAN (R3)

test reconstruct-2.1 {first high sample of a 0 to 1.8 V square wave within 3 mV} -body {
    set square {probe_model::square 10e-9 0.0 1.8 5.05e-9}
    set cal [typicalCalibration]
    set currents [probe_model::sample $square 0.0 10.1e-9 101]
    set wave [kaosa::order [kaosa::unshare $cal $currents] 10.1e-9 10.1e-9 10e-9]
    set first ""
    foreach point $wave {
        if {[lindex $point 0] > 5.05e-9} {
            set first [lindex $point 1]
            break
        }
    }
    expr {abs($first - 1.8)}
} -match below -result 0.003

test reconstruct-2.2 {a current beyond the calibrated span is refused} -body {
    set cal [typicalCalibration]
    set imax [dict get $cal imax]
    set imin [dict get $cal imin]
    kaosa::level $cal [expr {$imax + 0.01 * ($imax - $imin)}]
} -returnCodes error -match glob -result {reconstruction refused: current * outside the calibrated span*}

test reconstruct-2.3 {a square wave that dips below 0 V is refused, not clamped} -body {
    set square {probe_model::square 10e-9 -0.05 1.8 5.05e-9}
    set cal [typicalCalibration]
    kaosa::unshare $cal [probe_model::sample $square 0.0 10.1e-9 101]
} -returnCodes error -match glob -result {reconstruction refused: sample * outside the calibrated span*}

test reconstruct-2.4 {the end currents of the span invert to the end levels} -body {
    set cal [typicalCalibration]
    list [format %.9f [kaosa::level $cal [probe_model::current 0.0]]] \
        [format %.9f [kaosa::level $cal [probe_model::current 2.1]]]
} -result {0.000000000 2.100000000}

test reconstruct-2.5 {a non-numeric current is refused} -body {
    kaosa::unshare [typicalCalibration] {6e-4 6.1e-4 x}
} -returnCodes error -match glob -result {reconstruction refused: sample 2: current 'x'*}

test reconstruct-2.6 {a current 3 mV beyond the bottom end inverts on the cubic, not clamped} -body {
    set cal [typicalCalibration]
    kaosa::level $cal [kaosa::Cubic [dict get $cal coef] -0.003]
} -match within -result {-0.003 1e-9}

test reconstruct-2.7 {a current 10 mV beyond the top end is refused} -body {
    set cal [typicalCalibration]
    kaosa::level $cal [kaosa::Cubic [dict get $cal coef] 2.11]
} -returnCodes error -match glob -result {reconstruction refused: current * outside the calibrated span*}

test reconstruct-2.8 {a node held at 0 V rebuilds after a down sweep} -body {
    set levels [lreverse [probe_model::levels]]
    set cal [kaosa::calibrate [probe_model::sweep $levels 12 2.1] -from 2.1]
    set square {probe_model::square 10e-9 0.0 1.8 5.05e-9}
    set values [kaosa::unshare $cal [probe_model::sample $square 0.0 10.1e-9 101]]
    set low {}
    foreach point [kaosa::order $values 10.1e-9 10.1e-9 10e-9] {
        if {[lindex $point 0] < 5.05e-9} {
            lappend low [lindex $point 1]
        }
    }
    expr {abs([kaosa::worst $low])}
} -match below -result 0.001

# RATIO AGAINST LEVEL (R5)

set steep {probe_model::edge 10e-9 0.1 1.9 5.05e-9 0.3e-9}

test reconstruct-3.1 {a steep edge rebuilds within 1 mV with r interpolated} -body {
    figure steep_edge_worst [expr {abs([worstError [rebuild [typicalCalibration] $steep 10.1e-9]])}] mV
} -match below -result 0.001

test reconstruct-3.2 {the same edge with one mid-range r is off by more than 3 mV} -body {
    set cal [typicalCalibration]
    dict set cal ratios [list [list 1.05 [kaosa::ratio $cal 1.05]]]
    figure steep_edge_worst_one_ratio [expr {abs([worstError [rebuild $cal $steep 10.1e-9]])}] mV
} -match above -result 0.003

# ALIGNMENT

test align-1.1 {clock crossing by linear interpolation} -body {
    kaosa::clock_crossing {{0 0.0} {1 0.0} {2 1.0} {3 1.8} {4 1.8}} 0.9 5
} -match within -result {1.9 1e-12}

test align-1.2 {clock crossing across the period boundary} -body {
    kaosa::clock_crossing {{0 1.8} {1 1.8} {2 0.0} {3 0.0} {4 0.0}} 0.9 5
} -match within -result {4.5 1e-12}

test align-1.3 {a clock wave without a rising crossing is refused} -body {
    kaosa::clock_crossing {{0 0.0} {1 0.2} {2 0.1}} 0.9 3
} -returnCodes error -match glob -result {reconstruction refused: clock wave has 0 rising crossings*}

test align-1.4 {a clock wave with two rising crossings is refused} -body {
    kaosa::clock_crossing {{0 0.0} {1 1.8} {2 0.0} {3 1.8}} 0.9 4
} -returnCodes error -match glob -result {reconstruction refused: clock wave has 2 rising crossings*}

test align-1.5 {align puts the clock's rising crossing at 0 and wraps} -body {
    set clock {{0 0.0} {1 0.0} {2 1.0} {3 1.8} {4 1.8}}
    set wave {{0 10} {1 11} {2 12} {3 13} {4 14}}
    lmap point [kaosa::align $wave $clock 0.9 5] {
        list [format %.1f [lindex $point 0]] [lindex $point 1]
    }
} -result {{0.1 12} {1.1 13} {2.1 14} {3.1 10} {4.1 11}}

test align-1.6 {align refuses a garbled wave} -body {
    kaosa::align {{0 1} {1}} {{0 0.0} {1 1.8}} 0.9 2
} -returnCodes error -match glob -result {reconstruction refused: wave point '1' *}

cleanupTests
