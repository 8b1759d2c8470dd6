source [file join [file dirname [file normalize [info script]]] common.tcl]

set triangle {{0 0.0} {1e-9 1.0} {2e-9 0.0} {3e-9 1.0}}

# CROSSINGS

test crossing-1.1 {first rising crossing} -body {
    kaosa::crossing $triangle 0.25 rise
} -match within -result {0.25e-9 1e-21}

test crossing-1.2 {first falling crossing} -body {
    kaosa::crossing $triangle 0.25 fall
} -match within -result {1.75e-9 1e-21}

test crossing-1.3 {a level never crossed is refused} -body {
    kaosa::crossing $triangle 1.5 rise
} -returnCodes error -match glob -result {measure refused: no rise crossing of 1.5}

test crossing-1.4 {an unknown edge is refused} -body {
    kaosa::crossing $triangle 0.5 up
} -returnCodes error -match glob -result {measure refused: edge 'up'*}

test crossing-1.5 {a garbled wave is refused} -body {
    kaosa::crossing {{0 0.0} {1e-9 x}} 0.5 rise
} -returnCodes error -match glob -result {measure refused: wave point *}

test crossing-1.6 {an empty wave is refused} -body {
    kaosa::crossing {} 0.5 rise
} -returnCodes error -match glob -result {measure refused: a wave needs at least two*}

# RISE TIME

test rise-1.1 {10% to 90% of a 1.8 V per 10 ns ramp is 8 ns} -body {
    kaosa::rise_time {{0 0.0} {2e-9 0.0} {12e-9 1.8} {14e-9 1.8}} 0.0 1.8
} -match within -result {8e-9 1e-18}

test rise-1.2 {rise time of a steeper edge with an offset} -body {
    kaosa::rise_time {{0 0.2} {1e-9 0.2} {1.5e-9 1.2} {3e-9 1.2}} 0.2 1.2
} -match within -result {0.4e-9 1e-18}

test rise-1.3 {the first rising edge is timed, not the second} -body {
    kaosa::rise_time {{0 0.0} {1e-9 1.0} {2e-9 0.0} {6e-9 1.0}} 0.0 1.0
} -match within -result {0.8e-9 1e-18}

test rise-1.4 {a wave that stops short of 90% is refused} -body {
    kaosa::rise_time {{0 0.0} {1e-9 0.85}} 0.0 1.0
} -returnCodes error -match glob -result {measure refused: wave does not rise through 90%*}

test rise-1.5 {a falling wave is refused} -body {
    kaosa::rise_time {{0 1.0} {1e-9 0.0}} 0.0 1.0
} -returnCodes error -match glob -result {measure refused: wave does not rise*}

test rise-1.6 {a wave that starts above 10% is refused} -body {
    kaosa::rise_time {{0 0.5} {1e-9 1.0}} 0.0 1.0
} -returnCodes error -match glob -result {measure refused: wave does not rise through 10%*}

test rise-1.7 {swapped lo and hi are refused} -body {
    kaosa::rise_time {{0 0.0} {1e-9 1.0}} 1.0 0.0
} -returnCodes error -match glob -result {measure refused: hi 0.0 is not above lo 1.0}

# RMS ERROR

test rms-1.1 {rms of a known 2 mV offset} -body {
    kaosa::rms_error {{0.5 0.502} {1.0 1.002} {1.5 1.502}}
} -match within -result {0.002 1e-12}

test rms-1.2 {rms of errors of both signs} -body {
    kaosa::rms_error {{0.5 0.503} {1.0 0.996}}
} -match within -result {0.0035355339 1e-9}

test rms-1.3 {pairs outside the window do not count} -body {
    set rms [kaosa::rms_error {{0.05 0.5} {0.5 0.501} {1.9 1.901} {2.05 0.0}} -count used]
    list [format %.6f $rms] $used
} -result {0.001000 2}

test rms-1.4 {a custom window} -body {
    kaosa::rms_error {{0.05 0.06} {1.0 1.5}} -window {0.0 0.5} -count used
    set used
} -result 1

test rms-1.5 {no pair in the window is refused} -body {
    kaosa::rms_error {{0.05 0.06} {2.05 2.0}}
} -returnCodes error -match glob -result {measure refused: no reference lies in the window*}

test rms-1.6 {a garbled pair is refused} -body {
    kaosa::rms_error {{0.5 0.5} {1.0}}
} -returnCodes error -match glob -result {measure refused: pair '1.0'*}

test rms-1.7 {an empty list is refused} -body {
    kaosa::rms_error {}
} -returnCodes error -match glob -result {measure refused: no reference lies in the window*}

# WORST AND MISMATCH

test worst-1.1 {worst keeps the sign, negative last} -body {
    kaosa::worst {1 -3}
} -result -3

test worst-1.2 {worst keeps the sign, negative first} -body {
    kaosa::worst {-3 1}
} -result -3

test worst-1.3 {worst of a positive peak in both orders} -body {
    list [kaosa::worst {3 -1}] [kaosa::worst {-1 3}]
} -result {3 3}

test worst-1.4 {an empty list is refused} -body {
    kaosa::worst {}
} -returnCodes error -match glob -result {measure refused: no values}

test worst-1.5 {a non-numeric value is refused} -body {
    kaosa::worst {1 x}
} -returnCodes error -match glob -result {measure refused: value 'x'*}

test mismatch-1.1 {positions that differ are counted} -body {
    kaosa::count_mismatch {1 0 1 1 0 0 1 0} {1 1 1 0 0 0 1 0}
} -result 2

test mismatch-1.2 {equal lists give zero, numbers compare by value} -body {
    kaosa::count_mismatch {1 0 1.0} {1 0.0 1}
} -result 0

test mismatch-1.3 {lists of different lengths are refused} -body {
    kaosa::count_mismatch {1 0 1} {1 0}
} -returnCodes error -match glob -result {measure refused: 3 expected values against 2}

# CALIBRATIONS COMPARED

set calibrationA {levels {{0.0 1.0e-3 0.58} {1.05 1.5e-3 0.60} {2.1 2.0e-3 0.62}}}
set calibrationB {levels {{0.0 1.002e-3 0.575} {1.05 1.5e-3 0.61} {2.1 1.999e-3 0.62}}}

test difference-1.1 {largest differences in r and current} -body {
    lassign [kaosa::calibration_difference $calibrationA $calibrationB] dr di
    list [format %.4f $dr] [format %.2e $di]
} -result {0.0100 2.00e-06}

test difference-1.2 {the same in the other order} -body {
    lassign [kaosa::calibration_difference $calibrationB $calibrationA] dr di
    list [format %.4f $dr] [format %.2e $di]
} -result {0.0100 2.00e-06}

test difference-1.3 {a negative difference counts by magnitude, first or last} -body {
    set low {levels {{0.0 1.0e-3 0.58} {2.1 2.0e-3 0.62}}}
    set first {levels {{0.0 0.995e-3 0.58} {2.1 2.001e-3 0.62}}}
    set last {levels {{0.0 1.001e-3 0.58} {2.1 1.995e-3 0.62}}}
    list [format %.2e [lindex [kaosa::calibration_difference $low $first] 1]] \
        [format %.2e [lindex [kaosa::calibration_difference $low $last] 1]]
} -result {5.00e-06 5.00e-06}

test difference-1.4 {identical calibrations differ by zero} -body {
    kaosa::calibration_difference $calibrationA $calibrationA
} -result {0.0 0.0}

test difference-1.5 {different levels are refused} -body {
    kaosa::calibration_difference $calibrationA {levels {{0.0 1e-3 0.58} {1.2 1.5e-3 0.6} {2.1 2e-3 0.62}}}
} -returnCodes error -match glob -result {measure refused: level 1.05 V against 1.2 V}

test difference-1.6 {a different number of levels is refused} -body {
    kaosa::calibration_difference $calibrationA {levels {{0.0 1e-3 0.58}}}
} -returnCodes error -match glob -result {measure refused: 3 levels against 1}

test difference-1.7 {a calibration without levels is refused} -body {
    kaosa::calibration_difference $calibrationA {coef {1 2 3 4}}
} -returnCodes error -match glob -result {measure refused: a calibration without levels}

test difference-1.8 {a garbled level is refused} -body {
    kaosa::calibration_difference $calibrationA {levels {{0.0 1e-3 nan} {1.05 1.5e-3 0.6} {2.1 2e-3 0.62}}}
} -returnCodes error -match glob -result {measure refused: level * holds 'nan'*}

# EDGES PER WINDOW

test edges-1.1 {edges counted in each window} -body {
    kaosa::edge_counts {1 2 15 25 26 27} 0 10 3
} -result {2 1 3}

test edges-1.2 {an edge on a boundary belongs to the later window, outside edges are left out} -body {
    kaosa::edge_counts {-1 10 20 30} 0 10 3
} -result {0 1 1}

test edges-1.3 {edges in any order, with an offset start} -body {
    kaosa::edge_counts {27e-9 16e-9 8e-9} 5e-9 10e-9 3
} -result {1 1 1}

test edges-1.4 {no edges give zero in every window} -body {
    kaosa::edge_counts {} 0 10 2
} -result {0 0}

test edges-1.5 {a garbled edge is refused} -body {
    kaosa::edge_counts {1 x} 0 10 2
} -returnCodes error -match glob -result {measure refused: edge 'x'*}

test edges-1.6 {a step that is not positive is refused} -body {
    kaosa::edge_counts {1 2} 0 -10 2
} -returnCodes error -match glob -result {measure refused: step -10 is not positive}

test edges-1.7 {a count that is not a positive integer is refused} -body {
    kaosa::edge_counts {1 2} 0 10 0
} -returnCodes error -match glob -result {measure refused: count '0'*}

# STEP RESPONSE

# readings from one before a step of the input to twelve after it
proc stepReadings {before slope step r} {
    set change [expr {$slope * $step}]
    set readings [list $before]
    for {set k 1} {$k <= 12} {incr k} {
        lappend readings [expr {$before + $change * (1.0 - $r ** $k)}]
    }
    return $readings
}

test step-1.1 {slope and r of a rising step} -body {
    lassign [kaosa::step_response [stepReadings 0.020 0.007 0.1 0.58] 0.1] slope r
    list [expr {abs($slope - 0.007) < 2e-5}] [expr {abs($r - 0.58) < 0.003}]
} -result {1 1}

test step-1.2 {a reading that falls as the input rises gives a negative slope} -body {
    lindex [kaosa::step_response [stepReadings 0.030 -0.007 0.1 0.4] 0.1] 0
} -match within -result {-0.007 2e-5}

test step-1.3 {readings in reverse order are refused} -body {
    kaosa::step_response [lreverse [stepReadings 0.020 0.007 0.1 0.58]] 0.1
} -returnCodes error -match glob -result {measure refused: *}

test step-1.4 {a garbled reading is refused} -body {
    kaosa::step_response {0.02 0.021 x 0.0215 0.0216} 0.1
} -returnCodes error -match glob -result {measure refused: reading 'x'*}

test step-1.5 {too few readings are refused} -body {
    kaosa::step_response {0.02 0.021 0.0215} 0.1
} -returnCodes error -match glob -result {measure refused: a step response needs*}

# ERROR OF ONE RUN AGAINST ANOTHER

# idle readings at 20 mV, busy ones moved by slope times the given input errors
proc busyReadings {errors slope} {
    lmap e $errors {expr {0.020 + $slope * $e}}
}

test synchronous-1.1 {one held error of 3 mV, held and rebuilt with r 0.5} -body {
    set result [kaosa::synchronous_error [busyReadings {0 0.003 0 0} 0.007] {0.02 0.02 0.02 0.02} 0.007 0.5]
    lmap name {held_peak held_rms rebuilt_peak rebuilt_rms} want {0.003 0.0015 0.006 0.0038730} {
        expr {abs([dict get $result $name] - $want) < 1e-6}
    }
} -result {1 1 1 1}

test synchronous-1.2 {the worst held error is found low then high} -body {
    dict get [kaosa::synchronous_error [busyReadings {0 -0.004 0.002 0} 0.007] {0.02 0.02 0.02 0.02} 0.007 0.5] held_peak
} -match within -result {0.004 1e-6}

test synchronous-1.3 {the worst held error is found high then low} -body {
    dict get [kaosa::synchronous_error [busyReadings {0 0.002 -0.004 0} 0.007] {0.02 0.02 0.02 0.02} 0.007 0.5] held_peak
} -match within -result {0.004 1e-6}

test synchronous-1.4 {a negative slope gives the same size of error} -body {
    dict get [kaosa::synchronous_error [busyReadings {0 0.003 0 0} -0.007] {0.02 0.02 0.02 0.02} -0.007 0.5] held_peak
} -match within -result {0.003 1e-6}

test synchronous-1.5 {runs of different length are refused} -body {
    kaosa::synchronous_error {0.02 0.02 0.02} {0.02 0.02} 0.007 0.5
} -returnCodes error -match glob -result {measure refused: 3 readings against 2}

test synchronous-1.6 {a garbled reading is refused} -body {
    kaosa::synchronous_error {0.02 nan 0.02} {0.02 0.02 0.02} 0.007 0.5
} -returnCodes error -match glob -result {measure refused: reading*}

test synchronous-1.7 {r of 1 is refused} -body {
    kaosa::synchronous_error {0.02 0.02} {0.02 0.02} 0.007 1.0
} -returnCodes error -match glob -result {measure refused: r '1.0'*}

# READOUT NOISE

test noisy-1.1 {rms and mean of 20000 draws within 2% of sigma and 0.03 sigma} -setup {
    expr {srand(7)}
} -body {
    set values [kaosa::noisy [lrepeat 20000 1.0] 5e-6]
    set sum 0.0
    set squares 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - 1.0)}]
        set squares [expr {$squares + ($v - 1.0) ** 2}]
    }
    set mean [expr {$sum / 20000}]
    set rms [expr {sqrt($squares / 20000 - $mean ** 2)}]
    list [expr {abs($rms / 5e-6 - 1.0) < 0.02}] [expr {abs($mean) < 0.03 * 5e-6}]
} -result {1 1}

test noisy-1.2 {the same seed gives the same draws} -body {
    expr {srand(11)}
    set first [kaosa::noisy {0.0 0.0 0.0} 1.0]
    expr {srand(11)}
    set second [kaosa::noisy {0.0 0.0 0.0} 1.0]
    expr {$first eq $second && [lindex $first 0] != [lindex $first 1]}
} -result 1

test noisy-1.3 {zero noise leaves the values as they are} -body {
    kaosa::noisy {0.5 -0.25} 0.0
} -result {0.5 -0.25}

test noisy-1.4 {a negative or garbled sigma is refused} -body {
    list [catch {kaosa::noisy {1.0} -1e-6}] [catch {kaosa::noisy {1.0} abc}]
} -result {1 1}

test noisy-1.5 {a garbled value is refused} -body {
    kaosa::noisy {1.0 x} 1e-6
} -returnCodes error -match glob -result {measure refused: value 'x'*}

test averaged-1.1 {64 averages take 48 uV to 6 uV} -body {
    kaosa::averaged_noise 48e-6 64
} -match within -result {6e-6 1e-15}

test averaged-1.2 {zero or garbled averages are refused} -body {
    list [catch {kaosa::averaged_noise 1e-6 0}] [catch {kaosa::averaged_noise 1e-6 2.5}] [catch {kaosa::averaged_noise x 4}]
} -result {1 1 1}

# READINGS COMPARED AT THE INPUT

set straight {coef {1e-3 -1e-5 0.0 0.0}}
set bent {coef {1e-3 -1e-5 0.0 -1e-6}}

test referred-1.1 {10 nA against a slope of -10 uA/V is -1 mV at the input} -body {
    kaosa::referred_difference $straight 1.0 {1.00001e-3} {1.0e-3}
} -match within -result {-1e-3 1e-12}

test referred-1.2 {the slope is taken at the level, not at 0 V} -body {
    kaosa::referred_difference $bent 1.0 {1.000013e-3} {1.0e-3}
} -match within -result {-1e-3 1e-12}

test referred-1.3 {the larger difference is taken, with its sign} -body {
    kaosa::referred_difference $straight 1.0 {1.0e-3 0.99998e-3} {1.00001e-3 1.0e-3}
} -match within -result {2e-3 1e-12}

test referred-1.4 {the same with the readings in the other order} -body {
    kaosa::referred_difference $straight 1.0 {0.99998e-3 1.0e-3} {1.0e-3 1.00001e-3}
} -match within -result {2e-3 1e-12}

test referred-1.5 {swapped runs give the opposite sign} -body {
    kaosa::referred_difference $straight 1.0 {1.0e-3} {1.00001e-3}
} -match within -result {1e-3 1e-12}

test referred-1.6 {a garbled reading is refused} -body {
    kaosa::referred_difference $straight 1.0 {1.0e-3 x} {1.0e-3 1.0e-3}
} -returnCodes error -match glob -result {measure refused: reading pair 'x' '1.0e-3' is not two finite numbers}

test referred-1.7 {a missing reading is refused} -body {
    kaosa::referred_difference $straight 1.0 {1.0e-3} {1.0e-3 1.0e-3}
} -returnCodes error -match glob -result {measure refused: 1 readings against 2}

test referred-1.8 {no readings are refused} -body {
    kaosa::referred_difference $straight 1.0 {} {}
} -returnCodes error -match glob -result {measure refused: 0 readings against 0}

test referred-1.9 {a calibration without a cubic is refused} -body {
    kaosa::referred_difference {levels {}} 1.0 {1.0e-3} {1.0e-3}
} -returnCodes error -match glob -result {measure refused: a calibration without a cubic}

test referred-1.10 {a flat cubic is refused} -body {
    kaosa::referred_difference {coef {1e-3 0.0 0.0 0.0}} 1.0 {1.0e-3} {1.0e-3}
} -returnCodes error -match glob -result {measure refused: the cubic is flat at 1.0 V}

cleanupTests
