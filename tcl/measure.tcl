namespace eval kaosa {
    namespace export crossing rise_time rms_error worst count_mismatch
    namespace export calibration_difference edge_counts noisy averaged_noise sense_margin
    namespace export step_response synchronous_error referred_difference
}

# CROSSINGS

proc kaosa::Crossings {wave level edge} {
    set times {}
    foreach point [lrange $wave 0 end-1] after [lrange $wave 1 end] {
        lassign $point t0 v0
        lassign $after t1 v1
        if {($edge eq "rise" && $v0 < $level && $v1 >= $level)
                || ($edge eq "fall" && $v0 > $level && $v1 <= $level)} {
            lappend times [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $times
}

proc kaosa::crossing {wave level edge} {
    if {$edge ni {rise fall}} {
        Refuse measure "edge '$edge' is not rise or fall"
    }
    if {![IsNumber $level]} {
        Refuse measure "level '$level' is not a finite number"
    }
    CheckWave measure $wave
    set times [Crossings $wave $level $edge]
    if {[llength $times] == 0} {
        Refuse measure "no $edge crossing of $level"
    }
    lindex $times 0
}

# 10% to 90% of the first rising edge that reaches 90%, timed from the last
# 10% crossing before it
proc kaosa::rise_time {wave lo hi} {
    foreach {name value} [list lo $lo hi $hi] {
        if {![IsNumber $value]} {
            Refuse measure "$name '$value' is not a finite number"
        }
    }
    if {$hi <= $lo} {
        Refuse measure "hi $hi is not above lo $lo"
    }
    CheckWave measure $wave
    set bottom [expr {$lo + 0.1 * ($hi - $lo)}]
    set top [expr {$lo + 0.9 * ($hi - $lo)}]
    set ends [Crossings $wave $top rise]
    if {[llength $ends] == 0} {
        Refuse measure "wave does not rise through 90% ($top)"
    }
    set end [lindex $ends 0]
    set start ""
    foreach t [Crossings $wave $bottom rise] {
        if {$t <= $end} {
            set start $t
        }
    }
    if {$start eq ""} {
        Refuse measure "wave does not rise through 10% ($bottom) before its 90% crossing"
    }
    expr {$end - $start}
}

# ERRORS

proc kaosa::rms_error {pairs args} {
    set window {0.1 2.0}
    set countName ""
    foreach {option value} $args {
        switch -- $option {
            -window {
                set window $value
            }
            -count {
                set countName $value
            }
            default {
                Refuse measure "unknown option '$option', use -window or -count"
            }
        }
    }
    if {[llength $args] % 2} {
        Refuse measure "option '[lindex $args end]' has no value"
    }
    if {[llength $window] != 2 || ![IsNumber [lindex $window 0]]
            || ![IsNumber [lindex $window 1]] || [lindex $window 0] > [lindex $window 1]} {
        Refuse measure "window '$window' is not {low high}"
    }
    lassign $window low high

    set squares 0.0
    set count 0
    foreach pair $pairs {
        if {[catch {llength $pair} size] || $size != 2
                || ![IsNumber [lindex $pair 0]] || ![IsNumber [lindex $pair 1]]} {
            Refuse measure "pair '$pair' is not {reference measured}"
        }
        lassign $pair reference measured
        if {$reference < $low || $reference > $high} {
            continue
        }
        set squares [expr {$squares + ($measured - $reference) ** 2}]
        incr count
    }
    if {$count == 0} {
        Refuse measure "no reference lies in the window $low to $high"
    }
    if {$countName ne ""} {
        upvar 1 $countName used
        set used $count
    }
    expr {sqrt($squares / $count)}
}

proc kaosa::worst {values} {
    if {[catch {llength $values} size] || $size == 0} {
        Refuse measure "no values"
    }
    set result ""
    foreach v $values {
        if {![IsNumber $v]} {
            Refuse measure "value '$v' is not a finite number"
        }
        if {$result eq "" || abs($v) > abs($result)} {
            set result $v
        }
    }
    return $result
}

# Numbers compare by value, anything else as text
proc kaosa::count_mismatch {expected got} {
    if {[catch {llength $expected} wanted] || [catch {llength $got} size]} {
        Refuse measure "inputs are not lists"
    }
    if {$wanted != $size} {
        Refuse measure "$wanted expected values against $size"
    }
    set count 0
    foreach a $expected b $got {
        if {[IsNumber $a] && [IsNumber $b]} {
            if {$a != $b} {
                incr count
            }
        } elseif {$a ne $b} {
            incr count
        }
    }
    return $count
}

# CALIBRATIONS COMPARED
# Returns {dr di}: the largest magnitude of the difference in r and in settled
# current between two calibrations of the same levels.
proc kaosa::calibration_difference {first second} {
    set tables {}
    foreach cal [list $first $second] {
        if {[catch {dict get $cal levels} levels] || [llength $levels] == 0} {
            Refuse measure "a calibration without levels"
        }
        foreach level $levels {
            if {[catch {llength $level} size] || $size != 3} {
                Refuse measure "level '$level' is not {v current r}"
            }
            foreach value $level {
                if {![IsNumber $value]} {
                    Refuse measure "level '$level' holds '$value', not a finite number"
                }
            }
        }
        lappend tables $levels
    }
    lassign $tables a b
    if {[llength $a] != [llength $b]} {
        Refuse measure "[llength $a] levels against [llength $b]"
    }
    set dr 0.0
    set di 0.0
    foreach x $a y $b {
        lassign $x va ia ra
        lassign $y vb ib rb
        if {abs($va - $vb) > 1e-6} {
            Refuse measure "level $va V against $vb V"
        }
        set dr [expr {max($dr, abs($ra - $rb))}]
        set di [expr {max($di, abs($ia - $ib))}]
    }
    list $dr $di
}

# READINGS COMPARED AT THE INPUT
# Returns the difference of largest magnitude between two runs' readings of one
# level, in volts at the input through the slope of the calibration's cubic there.
proc kaosa::referred_difference {cal v readings reference} {
    if {![IsNumber $v]} {
        Refuse measure "level '$v' is not a finite number"
    }
    if {[catch {dict get $cal coef} coef] || [llength $coef] != 4} {
        Refuse measure "a calibration without a cubic"
    }
    foreach c $coef {
        if {![IsNumber $c]} {
            Refuse measure "cubic coefficient '$c' is not a finite number"
        }
    }
    if {[catch {llength $readings} size] || [catch {llength $reference} wanted]} {
        Refuse measure "readings are not lists"
    }
    if {$size == 0 || $size != $wanted} {
        Refuse measure "$size readings against $wanted"
    }
    set slope [Slope $coef $v]
    if {$slope == 0.0} {
        Refuse measure "the cubic is flat at $v V"
    }
    set differences {}
    foreach a $readings b $reference {
        if {![IsNumber $a] || ![IsNumber $b]} {
            Refuse measure "reading pair '$a' '$b' is not two finite numbers"
        }
        lappend differences [expr {($a - $b) / $slope}]
    }
    worst $differences
}

# EDGES PER WINDOW
# Counts the edge times in each of count windows [start + k step, start + (k + 1) step).
proc kaosa::edge_counts {edges start step count} {
    foreach {name value} [list start $start step $step] {
        if {![IsNumber $value]} {
            Refuse measure "$name '$value' is not a finite number"
        }
    }
    if {$step <= 0} {
        Refuse measure "step $step is not positive"
    }
    if {![string is integer -strict $count] || $count < 1} {
        Refuse measure "count '$count' is not a positive integer"
    }
    if {[catch {llength $edges}]} {
        Refuse measure "edges are not a list"
    }
    set counts [lrepeat $count 0]
    foreach t $edges {
        if {![IsNumber $t]} {
            Refuse measure "edge '$t' is not a finite number"
        }
        set k [expr {int(floor(($t - $start) / $step))}]
        if {$k >= 0 && $k < $count} {
            lset counts $k [expr {[lindex $counts $k] + 1}]
        }
    }
    return $counts
}

# READOUT NOISE

# Gaussian noise of rms sigma added to each value, from Tcl's generator. The
# caller seeds it with srand, so a run repeats exactly. Box-Muller, with
# 1 - rand() kept away from 0.
proc kaosa::noisy {values sigma} {
    if {![IsNumber $sigma] || $sigma < 0.0} {
        Refuse measure "noise '$sigma' is not a non-negative number"
    }
    if {[catch {llength $values}]} {
        Refuse measure "values are not a list"
    }
    set result {}
    foreach v $values {
        if {![IsNumber $v]} {
            Refuse measure "value '$v' is not a finite number"
        }
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        lappend result [expr {$v + $sigma * $radius * cos(6.283185307179586 * rand())}]
    }
    return $result
}

# Noise of one reading left after averages acquisitions
proc kaosa::averaged_noise {single averages} {
    if {![IsNumber $single] || $single < 0.0} {
        Refuse measure "noise '$single' is not a non-negative number"
    }
    if {![string is integer -strict $averages] || $averages < 1} {
        Refuse measure "averages '$averages' is not a positive count"
    }
    expr {$single / sqrt($averages)}
}

# SENSE MARGIN
# Each read is {bit diff dout}: the bit the ROM should give, BL - BLREF at SE and
# DOUT after the read. A read of 1 needs BL above BLREF and a read of 0 below it,
# so the margin of a read is diff for a 1 and -diff for a 0. Returns a dict of
# the worst margin over all reads (margin), over the reads of 1 (one) and of 0
# (zero), and the count of reads whose DOUT lies on the wrong side of half (errors).
proc kaosa::sense_margin {reads half} {
    if {![IsNumber $half]} {
        Refuse measure "half '$half' is not a finite number"
    }
    if {[catch {llength $reads}]} {
        Refuse measure "reads are not a list"
    }
    set worst [dict create 1 "" 0 ""]
    set errors 0
    foreach read $reads {
        if {[catch {llength $read} size] || $size != 3} {
            Refuse measure "read '$read' is not {bit diff dout}"
        }
        lassign $read bit diff dout
        if {$bit ni {0 1}} {
            Refuse measure "bit '$bit' is not 0 or 1"
        }
        foreach value [list $diff $dout] {
            if {![IsNumber $value]} {
                Refuse measure "read '$read' holds '$value', not a finite number"
            }
        }
        set margin [expr {$bit ? $diff : -$diff}]
        set previous [dict get $worst $bit]
        if {$previous eq "" || $margin < $previous} {
            dict set worst $bit $margin
        }
        if {($bit && $dout < $half) || (!$bit && $dout > $half)} {
            incr errors
        }
    }
    foreach bit {1 0} {
        if {[dict get $worst $bit] eq ""} {
            Refuse measure "no read of $bit"
        }
    }
    set one [dict get $worst 1]
    set zero [dict get $worst 0]
    dict create margin [expr {min($one, $zero)}] one $one zero $zero errors $errors
}

# STEP RESPONSE
# Readings of a probe whose input stepped by step volts, from the last reading
# before the step. Returns {slope r}: the settled change of the reading per volt,
# and the ratio of the second to the first remaining distance from the last reading.
proc kaosa::step_response {readings step} {
    if {![IsNumber $step] || $step == 0.0} {
        Refuse measure "step '$step' is not a finite non-zero number"
    }
    if {[catch {llength $readings} size] || $size < 4} {
        Refuse measure "a step response needs at least 4 readings"
    }
    foreach v $readings {
        if {![IsNumber $v]} {
            Refuse measure "reading '$v' is not a finite number"
        }
    }
    set settled [lindex $readings end]
    set first [expr {$settled - [lindex $readings 1]}]
    set second [expr {$settled - [lindex $readings 2]}]
    set change [expr {$settled - [lindex $readings 0]}]
    set last [expr {$settled - [lindex $readings end-1]}]
    if {$change == 0.0 || abs($first) >= abs($change) || $first * $change <= 0.0
            || abs($last) > 0.01 * abs($change)} {
        Refuse measure "the readings do not settle towards the step"
    }
    set r [expr {$second / $first}]
    if {$r < 0.0 || $r >= 1.0} {
        Refuse measure "r $r lies outside 0 to 1"
    }
    list [expr {$change / $step}] $r
}

# ERROR OF ONE RUN AGAINST ANOTHER
# busy and idle are readings of the same samples. The difference is taken to the
# input through slope, both as held and after the charge-sharing inverse with r.
# Returns a dict of held_peak, held_rms, rebuilt_peak and rebuilt_rms in volts.
proc kaosa::synchronous_error {busy idle slope r} {
    if {![IsNumber $slope] || $slope == 0.0} {
        Refuse measure "slope '$slope' is not a finite non-zero number"
    }
    if {![IsNumber $r] || $r < 0.0 || $r >= 1.0} {
        Refuse measure "r '$r' lies outside 0 to 1"
    }
    if {[catch {llength $busy} size] || [catch {llength $idle} other]} {
        Refuse measure "readings are not lists"
    }
    if {$size != $other} {
        Refuse measure "$size readings against $other"
    }
    if {$size < 2} {
        Refuse measure "$size readings, at least 2 are needed"
    }
    set held {}
    foreach a $busy b $idle {
        if {![IsNumber $a] || ![IsNumber $b]} {
            Refuse measure "reading '$a' or '$b' is not a finite number"
        }
        lappend held [expr {($a - $b) / $slope}]
    }
    set rebuilt {}
    foreach before [lrange $held 0 end-1] now [lrange $held 1 end] {
        lappend rebuilt [expr {($now - $r * $before) / (1.0 - $r)}]
    }
    set result {}
    foreach name {held rebuilt} {
        set values [set $name]
        set squares 0.0
        foreach v $values {
            set squares [expr {$squares + $v * $v}]
        }
        dict set result ${name}_peak [expr {abs([worst $values])}]
        dict set result ${name}_rms [expr {sqrt($squares / [llength $values])}]
    }
    return $result
}
