source [file join [file dirname [file normalize [info script]]] common.tcl]

# GOOD SWEEPS

test calibrate-1.1 {typical sweep gives the dictionary keys} -body {
    set cal [typicalCalibration]
    lsort [dict keys $cal]
} -result {coef drop imax imin lag_mv levels ratio_coef ratio_error ratios reading_mv residual_mv vmax vmin}

test calibrate-1.2 {span and current span of the typical sweep} -body {
    set cal [typicalCalibration]
    list [dict get $cal vmin] [dict get $cal vmax] \
        [format %.6e [dict get $cal imin]] [format %.6e [dict get $cal imax]] \
        [llength [dict get $cal levels]]
} -result [list 0.0 2.1 [format %.6e [probe_model::current 2.1]] \
    [format %.6e [probe_model::current 0.0]] 8]

test calibrate-1.3 {settled currents match the model's DC transfer} -body {
    set cal [typicalCalibration]
    set worst 0.0
    foreach entry [dict get $cal levels] {
        lassign $entry v current
        set error [expr {abs($current / [probe_model::current $v] - 1.0)}]
        set worst [expr {max($worst, $error)}]
    }
    set worst
} -match below -result 1e-6

test calibrate-1.4 {r per level follows the model within 0.0003} -body {
    set cal [typicalCalibration]
    set worst 0.0
    foreach entry [dict get $cal ratios] {
        lassign $entry v r
        set worst [expr {max($worst, abs($r - [probe_model::ratio $v]))}]
    }
    set worst
} -match below -result 0.0003

test calibrate-1.5 {the exact cubic of the model fits with no residual} -body {
    dict get [typicalCalibration] residual_mv
} -match below -result 0.001

test calibrate-1.6 {level inverts the cubic to better than 1 uV} -body {
    set cal [typicalCalibration]
    set coef [dict get $cal coef]
    set worst 0.0
    for {set k 0} {$k <= 210} {incr k} {
        set v [expr {$k * 0.01}]
        set back [kaosa::level $cal [kaosa::Cubic $coef $v]]
        set worst [expr {max($worst, abs($back - $v))}]
    }
    set worst
} -match below -result 1e-6

test calibrate-1.7 {up and down sweeps agree within 1 mV over 0.1 to 2.0 V (R2)} -body {
    set levels [probe_model::levels]
    set up [kaosa::calibrate [probe_model::sweep $levels 12 0.0] -from 0.0]
    set down [kaosa::calibrate [probe_model::sweep [lreverse $levels] 12 2.1] -from 2.1]
    set worst 0.0
    for {set k 10} {$k <= 200} {incr k} {
        set v [expr {$k * 0.01}]
        set current [kaosa::Cubic [dict get $up coef] $v]
        set worst [expr {max($worst, abs([kaosa::level $down $current] - $v))}]
    }
    set worst
} -match below -result 0.001

test calibrate-1.8 {first step unknown without -from} -body {
    set cal [kaosa::calibrate [probe_model::sweep [probe_model::levels] 12 0.4]]
    expr {abs([kaosa::level $cal [probe_model::current 1.0]] - 1.0)}
} -match below -result 1e-5

test calibrate-1.9 {a rising transfer at the select scale calibrates too} -setup {
    set saved [list $probe_model::coef $probe_model::gain]
    set probe_model::coef {4.0e-5 1.1e-4 -2.0e-5 2.0e-6}
    set probe_model::gain 1.0
} -body {
    set cal [typicalCalibration]
    list [expr {[dict get $cal imax] > [dict get $cal imin]}] \
        [format %.6f [kaosa::level $cal [probe_model::current 1.37]]]
} -cleanup {
    lassign $saved probe_model::coef probe_model::gain
} -result {1 1.370000}

test calibrate-1.10 {ratio interpolates against level and holds beyond the ends} -body {
    set cal [dict create ratios {{0.5 0.56} {1.5 0.58}}]
    list [kaosa::ratio $cal 0.0] [format %.4f [kaosa::ratio $cal 1.0]] \
        [format %.4f [kaosa::ratio $cal 1.25]] [kaosa::ratio $cal 2.1]
} -result {0.56 0.5700 0.5750 0.58}

test calibrate-1.11 {a level with too small a step takes r from the fitted r(V)} -body {
    set levels {0.0 0.3 0.6 0.9 1.2 1.2005 1.5 1.8 2.1}
    set cal [kaosa::calibrate [probe_model::sweep $levels 12] -from 0.0]
    lassign [lindex [dict get $cal levels] 5] v current r
    expr {abs($r - [probe_model::ratio 1.2005])}
} -match below -result 0.0003

test calibrate-1.12 {record prints one line per level and the residual} -body {
    llength [split [kaosa::record [typicalCalibration]] \n]
} -result 9

# REFUSED SWEEPS

test calibrate-2.1 {seven levels are refused} -body {
    kaosa::calibrate [lrange [typicalSweep] 0 6] -from 0.0
} -returnCodes error -match glob -result {calibration refused: 7 levels, fewer than 8}

test calibrate-2.2 {a span that stops at 1.8 V is refused} -body {
    set levels {0.0 0.225 0.45 0.675 0.9 1.125 1.35 1.575 1.8}
    kaosa::calibrate [probe_model::sweep $levels 12] -from 0.0
} -returnCodes error -match glob -result {calibration refused: span 0.0 to 1.8 V*}

test calibrate-2.3 {a span that starts at 10 mV is refused} -body {
    set levels {0.01 0.3 0.6 0.9 1.2 1.5 1.8 2.1}
    kaosa::calibrate [probe_model::sweep $levels 12 0.01] -from 0.01
} -returnCodes error -match glob -result {calibration refused: span 0.01 to 2.1 V*}

test calibrate-2.4 {a four-cycle hold at r 0.57, two readings after the drop, is refused} -setup {
    set probe_model::ratioFixed 0.57
} -body {
    kaosa::calibrate [typicalSweep 4] -from 0.0
} -cleanup {
    set probe_model::ratioFixed ""
} -returnCodes error -match glob -result {calibration refused: level 0.0 V is held too short, 4 readings leave 2 after the first 2, and r(V) needs 3 a level}

test calibrate-2.5 {a seven-cycle hold with 3e-4 readout noise leaves over 1 mV and is refused} -setup {
    set probe_model::noise 3e-4
    probe_model::seed 1
} -body {
    kaosa::calibrate [typicalSweep 7] -from 0.0
} -cleanup {
    set probe_model::noise 0.0
} -returnCodes error -match glob -result {calibration refused: level * V is held too short, 5 readings after the first 2 leave * mV of settling*}

test calibrate-2.6 {a transfer that folds back is refused} -setup {
    set saved $probe_model::coef
    set probe_model::coef {2.0e-4 -1.6e-4 6.0e-5 0.0}
} -body {
    kaosa::calibrate [typicalSweep] -from 0.0
} -cleanup {
    set probe_model::coef $saved
} -returnCodes error -match glob -result {calibration refused: settled currents are not strictly monotonic*}

test calibrate-2.7 {a non-numeric reading is refused} -body {
    set sweep [typicalSweep]
    lset sweep 3 1 4 6.1e-4x
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: level 4 (0.8999*) has a reading '6.1e-4x'*}

test calibrate-2.8 {a level with no readings is refused} -body {
    set sweep [typicalSweep]
    lset sweep 2 [list 0.6 {}]
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: level 3 (0.6 V) has no readings}

test calibrate-2.9 {a level given without its reading list is refused} -body {
    set sweep [typicalSweep]
    lset sweep 2 [list 0.6]
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: level 3 (0.6 V) has no readings}

test calibrate-2.10 {three readings are refused} -body {
    set sweep [typicalSweep]
    lset sweep 5 1 [lrange [lindex $sweep 5 1] 0 2]
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: level 6 * has 3 readings, fewer than 4}

test calibrate-2.11 {NaN and Inf readings are refused} -body {
    set sweep [typicalSweep]
    lset sweep 1 1 2 NaN
    set first [catch {kaosa::calibrate $sweep -from 0.0} message]
    lset sweep 1 1 2 Inf
    set second [catch {kaosa::calibrate $sweep -from 0.0} other]
    list $first [string match {calibration refused:*'NaN'*} $message] \
        $second [string match {calibration refused:*'Inf'*} $other]
} -result {1 1 1 1}

test calibrate-2.12 {a level applied twice is refused} -body {
    set levels {0.0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 0.9}
    kaosa::calibrate [probe_model::sweep $levels 12] -from 0.0
} -returnCodes error -match glob -result {calibration refused: level 0.9 V is applied twice}

test calibrate-2.13 {a non-numeric level voltage is refused} -body {
    set sweep [typicalSweep]
    lset sweep 4 0 1.2V
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: level 5 has a voltage '1.2V'*}

test calibrate-2.14 {flat readings give no r and are refused} -body {
    set sweep {}
    foreach v [probe_model::levels] {
        set current [probe_model::current $v]
        lappend sweep [list $v [lrepeat 12 $current]]
    }
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: no level settles*}

test calibrate-2.15 {an unknown option is refused} -body {
    kaosa::calibrate [typicalSweep] -start 0.0
} -returnCodes error -match glob -result {calibration refused: unknown option '-start'*}

# SHORT HOLDS

test calibrate-3.1 {a bent r(V) is recovered within 0.003 from seven-cycle holds} -setup {
    set saved [list $probe_model::ratioBase $probe_model::ratioSlope $probe_model::ratioBend]
    lassign {0.55 0.03 -0.01} probe_model::ratioBase probe_model::ratioSlope probe_model::ratioBend
} -body {
    set cal [kaosa::calibrate [typicalSweep 7] -from 0.0]
    set worst 0.0
    for {set k 0} {$k <= 21} {incr k} {
        set v [expr {$k * 0.1}]
        set worst [expr {max($worst, abs([kaosa::ratio $cal $v] - [probe_model::ratio $v]))}]
    }
    figure bent_ratio_worst_error $worst
    list [llength [dict get $cal ratio_coef]] [expr {$worst < 0.003}]
} -cleanup {
    lassign $saved probe_model::ratioBase probe_model::ratioSlope probe_model::ratioBend
} -result {3 1}

test calibrate-3.2 {up and down sweeps from seven-cycle holds agree within 1 mV (R2)} -body {
    set levels [probe_model::levels]
    set up [kaosa::calibrate [probe_model::sweep $levels 7 0.0]]
    set down [kaosa::calibrate [probe_model::sweep [lreverse $levels] 7 1.8]]
    set worst 0.0
    for {set k 10} {$k <= 200} {incr k} {
        set v [expr {$k * 0.01}]
        set current [kaosa::Cubic [dict get $up coef] $v]
        set worst [expr {max($worst, abs([kaosa::level $down $current] - $v))}]
    }
    figure short_up_down_worst $worst mV
} -match below -result 0.001

test calibrate-3.3 {3e-4 readout noise leaves a ramp rebuilt from nine-cycle holds within 3 mV rms} -setup {
    set probe_model::noise 3e-4
    probe_model::seed 1
} -body {
    set cal [kaosa::calibrate [typicalSweep 9] -from 0.0]
    figure noisy_ramp_rms [kaosa::rms_error [rebuild $cal {probe_model::ramp 10e-9 0.1 2.0} 10.1e-9]] mV
} -cleanup {
    set probe_model::noise 0.0
} -match below -result 0.003

test calibrate-3.4 {the bound on settling grows with readout noise and stays under 1 mV} -body {
    set clean [kaosa::calibrate [typicalSweep 9] -from 0.0]
    set probe_model::noise 3e-4
    probe_model::seed 1
    set noisy [kaosa::calibrate [typicalSweep 9] -from 0.0]
    set worst [lmap cal [list $clean $noisy] {
        tcl::mathfunc::max {*}[lmap entry [dict get $cal lag_mv] {lindex $entry 1}]
    }]
    figure noisy_lag_worst [expr {0.001 * [lindex $worst 1]}] mV
    figure noisy_ratio_error_at_0V [lindex [dict get $noisy ratio_error] 0]
    list [expr {[lindex $worst 0] < 1e-6}] [expr {[lindex $worst 1] > 0.05 && [lindex $worst 1] < 1.0}] \
        [expr {[lindex [dict get $noisy ratio_error] 0] > 1e-3}]
} -cleanup {
    set probe_model::noise 0.0
} -result {1 1 1}

test calibrate-3.5 {two readings after a drop of four are refused} -body {
    kaosa::calibrate [typicalSweep 6] -from 0.0 -drop 4
} -returnCodes error -match glob -result {calibration refused: level 0.0 V is held too short, 6 readings leave 2 after the first 4*}

test calibrate-3.6 {readings that grow away from their level are refused} -setup {
    set probe_model::ratioFixed 1.05
} -body {
    kaosa::calibrate [typicalSweep 7] -from 0.0
} -cleanup {
    set probe_model::ratioFixed ""
} -returnCodes error -match glob -result {calibration refused: the readings settle with a pooled ratio of *, outside 0 to 1}

test calibrate-3.7 {settling at a constant r and its sensitivities} -body {
    lmap row [kaosa::Settle 1.0 0.1 {0.5} 3] {
        lmap value $row {format %.6f $value}
    }
} -result {{0.100000 1.000000 0.000000} {0.050000 0.500000 0.100000} {0.025000 0.250000 0.100000}}

test calibrate-3.8 {a level-dependent r is taken at the mean of the old and new level} -body {
    set path [kaosa::Settle 1.0 0.1 {0.5 0.1} 2]
    set e [lindex $path 1 0]
    expr {abs($e - 0.1 * (0.5 + 0.1 * (1.0 + 0.5 * ($e + 0.1)))) / $e}
} -match below -result 1e-15

test calibrate-3.9 {extrapolation shift of a settled value for a unit change of r} -body {
    list [format %.6f [kaosa::ExtrapolationShift {1.0 0.5 0.25} {0.0 0.1 0.1}]] \
        [format %.6f [kaosa::ExtrapolationShift {1.0 0.6} {0.0 0.1}]] \
        [kaosa::ExtrapolationShift {1.0 1.0} {0.0 0.1}]
} -result {-0.150000 -0.250000 Inf}

# SWEEP FILES

# READOUT NOISE OF THE WHOLE RUN
# The model's gain is set so that its mean slope is the 6.85 uV of IOUT a millivolt
# of the noise bench, in volts across the 50 ohm, and every reading gets the noise
# of one reading after 64 averages.

source [file join $root benches whole schedule.tcl]

proc wholeSweep {holds sigma} {
    set held 1.8
    set sweep {}
    foreach level $whole::levels hold $holds {
        set readings {}
        for {set k 0} {$k < $hold} {incr k} {
            set held [probe_model::share $level $held]
            lappend readings [probe_model::read $held]
        }
        lappend sweep [list $level [kaosa::noisy $readings $sigma]]
    }
    return $sweep
}

proc wholeNoise {} {
    kaosa::averaged_noise 59.4e-6 64
}

test calibrate-4.1 {the whole run's holds take 64-average readout noise, ten seeds} -setup {
    set probe_model::gain 84.5
} -body {
    set worst 0.0
    for {set seed 1} {$seed <= 10} {incr seed} {
        expr {srand($seed)}
        set cal [kaosa::calibrate [wholeSweep $whole::holds [wholeNoise]] -from 1.8]
        foreach entry [dict get $cal lag_mv] {
            set worst [expr {max($worst, [lindex $entry 1])}]
        }
    }
    figure whole_noisy_lag_worst [expr {0.001 * $worst}] mV
} -cleanup {
    set probe_model::gain 6.0
} -match below -result 0.9

test calibrate-4.2 {the same noise on nine-cycle holds is refused} -setup {
    set probe_model::gain 84.5
} -body {
    expr {srand(1)}
    kaosa::calibrate [wholeSweep [lrepeat 8 9] [wholeNoise]] -from 1.8
} -cleanup {
    set probe_model::gain 6.0
} -returnCodes error -match glob -result {calibration refused: level * V is held too short*}

test calibrate-4.3 {a ramp rebuilt with 64-average readout noise lies within 5 mV rms} -setup {
    set probe_model::gain 84.5
} -body {
    expr {srand(2)}
    set cal [kaosa::calibrate [wholeSweep $whole::holds [wholeNoise]] -from 1.8]
    set currents [kaosa::noisy [probe_model::sample {probe_model::ramp 10e-9 0.1 2.0} 0.0 10.1e-9 101] [wholeNoise]]
    set wave [kaosa::order [kaosa::unshare $cal $currents] 10.1e-9 10.1e-9 10e-9]
    set pairs [lmap point $wave {
        list [probe_model::ramp 10e-9 0.1 2.0 [lindex $point 0]] [lindex $point 1]
    }]
    figure whole_noisy_ramp_rms [kaosa::rms_error $pairs] mV
} -cleanup {
    set probe_model::gain 6.0
} -match below -result 0.005

test sweep-1.1 {the typical sweep file reads and calibrates} -body {
    set sweep [kaosa::read_sweep [file join $cases sweep_typical.txt]]
    set cal [kaosa::calibrate $sweep -from 0.0]
    list [llength $sweep] [format %.4f [kaosa::level $cal [probe_model::current 1.0]]]
} -result {8 1.0000}

test sweep-1.2 {a written sweep reads back unchanged} -setup {
    set sweep [typicalSweep]
    set lines [lmap entry $sweep {concat [lindex $entry 0] [lindex $entry 1]}]
    set file [makeFile "# vcal readings\n[join $lines \n]" roundtrip.txt]
} -body {
    expr {[kaosa::read_sweep $file] eq $sweep}
} -cleanup {
    removeFile roundtrip.txt
} -result 1

test sweep-2.1 {a non-numeric reading in a file is refused} -body {
    kaosa::read_sweep [file join $cases sweep_text_reading.txt]
} -returnCodes error -match glob -result {calibration refused: *sweep_text_reading.txt line 6: '7.4O2e-04' is not a finite number}

test sweep-2.2 {a level with no readings in a file is refused} -body {
    kaosa::read_sweep [file join $cases sweep_empty_level.txt]
} -returnCodes error -match glob -result {calibration refused: *sweep_empty_level.txt line 5: level 0.6 V has no readings}

test sweep-2.3 {a NaN reading in a file is refused} -body {
    kaosa::read_sweep [file join $cases sweep_nan.txt]
} -returnCodes error -match glob -result {calibration refused: *sweep_nan.txt line 9: 'nan' is not a finite number}

test sweep-2.4 {a line cut inside a number is refused} -body {
    kaosa::read_sweep [file join $cases sweep_cut_line.txt]
} -returnCodes error -match glob -result {calibration refused: *sweep_cut_line.txt line 10: '2.785463e-' is not a finite number}

test sweep-2.5 {a file cut after seven levels reads but does not calibrate} -body {
    set sweep [kaosa::read_sweep [file join $cases sweep_seven_levels.txt]]
    kaosa::calibrate $sweep -from 0.0
} -returnCodes error -match glob -result {calibration refused: 7 levels, fewer than 8}

test sweep-2.6 {a missing file is refused} -body {
    kaosa::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {calibration refused: cannot read sweep file *}

test sweep-2.7 {a file of comments only is refused} -setup {
    set file [makeFile "# no levels\n\n" comments.txt]
} -body {
    kaosa::read_sweep $file
} -cleanup {
    removeFile comments.txt
} -returnCodes error -match glob -result {calibration refused: * holds no levels}

cleanupTests
