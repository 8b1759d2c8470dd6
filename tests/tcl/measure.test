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

cleanupTests
