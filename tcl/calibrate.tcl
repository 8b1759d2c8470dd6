namespace eval kaosa {
    namespace export calibrate level ratio read_sweep record

    # REFUSAL LIMITS
    variable minimumLevels 8
    variable minimumReadings 4
    variable spanBottom 0.0          ;# V
    variable spanTop 2.1             ;# V
    variable spanTolerance 0.005     ;# V
    variable lagLimit 0.001          ;# r^n times the step, V
    variable duplicateTolerance 1e-6 ;# V

    # A node held at an end level (0 V on SE and CLK) gives currents on both
    # sides of the fitted end, by the fit residual. Currents up to this margin
    # beyond the end are inverted on the cubic itself, never clamped, and
    # anything further out is refused.
    variable spanMargin 0.005        ;# V

    variable ratioIterations 50
    variable fitPasses 3
}

# SHARED HELPERS

proc kaosa::Refuse {stage message} {
    return -code error -errorcode [list KAOSA REFUSED $stage] \
        "$stage refused: $message"
}

proc kaosa::IsNumber {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    expr {abs($number) < Inf}
}

proc kaosa::Cubic {coef v} {
    lassign $coef c0 c1 c2 c3
    expr {$c0 + $v * ($c1 + $v * ($c2 + $v * $c3))}
}

proc kaosa::Slope {coef v} {
    lassign $coef c0 c1 c2 c3
    expr {$c1 + $v * (2.0 * $c2 + 3.0 * $c3 * $v)}
}

proc kaosa::FitCubic {points} {
    set scale 0.0
    foreach point $points {
        set scale [expr {max($scale, abs([lindex $point 1]))}]
    }
    set rows {}
    set targets {}
    foreach point $points {
        lassign $point v current
        lappend rows [list 1.0 $v [expr {$v * $v}] [expr {$v * $v * $v}]]
        lappend targets [expr {$current / $scale}]
    }
    set coef {}
    foreach c [math::linearalgebra::leastSquaresSVD $rows $targets] {
        lappend coef [expr {$c * $scale}]
    }
    return $coef
}

# The slope is a quadratic, so with equal signs at both ends it can only
# change sign around its vertex.
proc kaosa::IsMonotonic {coef low high} {
    lassign $coef c0 c1 c2 c3
    set first [Slope $coef $low]
    set last [Slope $coef $high]
    if {$first * $last <= 0.0} {
        return 0
    }
    if {$c3 != 0.0} {
        set vertex [expr {-$c2 / (3.0 * $c3)}]
        if {$vertex > $low && $vertex < $high
                && [Slope $coef $vertex] * $first <= 0.0} {
            return 0
        }
    }
    return 1
}

# Bracketed Newton step on a cubic that is monotonic on [low, high]
proc kaosa::Invert {coef low high current} {
    set below [expr {[Cubic $coef $low] - $current}]
    set above [expr {[Cubic $coef $high] - $current}]
    if {$below == 0.0} {
        return $low
    }
    if {$above == 0.0} {
        return $high
    }
    if {($below < 0.0) == ($above < 0.0)} {
        Refuse reconstruction "current $current is not bracketed by the cubic on \[$low, $high\] V"
    }

    set v [expr {$low + ($high - $low) * $below / ($below - $above)}]
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set residue [expr {[Cubic $coef $v] - $current}]
        if {$residue == 0.0} {
            return $v
        }
        if {($residue < 0.0) == ($below < 0.0)} {
            set low $v
            set below $residue
        } else {
            set high $v
            set above $residue
        }
        set slope [Slope $coef $v]
        set next [expr {$slope != 0.0 ? $v - $residue / $slope : $v}]
        if {$next <= $low || $next >= $high} {
            set next [expr {0.5 * ($low + $high)}]
        }
        if {abs($next - $v) < 1e-13 || $high - $low < 1e-13} {
            return $next
        }
        set v $next
    }
    Refuse reconstruction "inversion of current $current did not converge"
}

# SETTLING OF ONE LEVEL

# Settled value from the last reading pairs, x = (x[k] - r x[k-1]) / (1 - r)
proc kaosa::Extrapolate {values ratio drop} {
    set count [llength $values]
    set first [expr {max($drop + 1, $count - 3)}]
    set sum 0.0
    set pairs 0
    for {set k $first} {$k < $count} {incr k} {
        set now [lindex $values $k]
        set before [lindex $values [expr {$k - 1}]]
        if {$now eq "" || $before eq ""} {
            continue
        }
        set sum [expr {$sum + ($now - $ratio * $before) / (1.0 - $ratio)}]
        incr pairs
    }
    if {$pairs == 0} {
        return ""
    }
    expr {$sum / $pairs}
}

# Fits e[k] = r e[k-1] to the deviations e from the settled value, over the
# pairs whose earlier deviation is at least floor. The settled value needs r,
# so the two are iterated. Returns {r level} or an empty list when fewer than
# two pairs qualify. The level is the mean of the pair levels weighted as in
# the fit, which is where a level-dependent r was actually measured.
proc kaosa::SettlingRatio {values drop floor start} {
    variable ratioIterations
    set ratio $start
    set result {}
    for {set iteration 0} {$iteration < $ratioIterations} {incr iteration} {
        set settled [Extrapolate $values $ratio $drop]
        if {$settled eq ""} {
            return {}
        }
        set products 0.0
        set squares 0.0
        set weighted 0.0
        set pairs 0
        for {set k [expr {$drop + 1}]} {$k < [llength $values]} {incr k} {
            set now [lindex $values $k]
            set before [lindex $values [expr {$k - 1}]]
            if {$now eq "" || $before eq ""} {
                continue
            }
            set earlier [expr {$before - $settled}]
            if {abs($earlier) < $floor} {
                continue
            }
            set later [expr {$now - $settled}]
            set products [expr {$products + $earlier * $later}]
            set squares [expr {$squares + $earlier * $earlier}]
            set weighted [expr {$weighted + $earlier * $earlier * 0.5 * ($now + $before)}]
            incr pairs
        }
        if {$pairs < 2} {
            return {}
        }
        set next [expr {$products / $squares}]
        set result [list $next [expr {$weighted / $squares}]]
        if {abs($next - $ratio) < 1e-12} {
            break
        }
        set ratio $next
        if {$ratio <= 0.0 || $ratio >= 1.0} {
            break
        }
    }
    return $result
}

# SWEEP INPUT

proc kaosa::CheckSweep {sweep drop} {
    variable minimumLevels
    variable minimumReadings
    variable duplicateTolerance
    variable spanBottom
    variable spanTop
    variable spanTolerance

    set entries {}
    set index 0
    foreach entry $sweep {
        incr index
        if {[catch {llength $entry} size] || $size < 1 || $size > 2} {
            Refuse calibration "level $index is not a pair {vcal readings}"
        }
        lassign $entry vcal readings
        if {![IsNumber $vcal]} {
            Refuse calibration "level $index has a voltage '$vcal' that is not a finite number"
        }
        if {[catch {llength $readings} count]} {
            Refuse calibration "level $index ($vcal V) has readings that are not a list"
        }
        if {$count == 0} {
            Refuse calibration "level $index ($vcal V) has no readings"
        }
        if {$count < max($minimumReadings, $drop + 2)} {
            Refuse calibration "level $index ($vcal V) has $count readings, fewer than [expr {max($minimumReadings, $drop + 2)}]"
        }
        set values {}
        foreach reading $readings {
            if {![IsNumber $reading]} {
                Refuse calibration "level $index ($vcal V) has a reading '$reading' that is not a finite number"
            }
            lappend values [expr {double($reading)}]
        }
        lappend entries [list [expr {double($vcal)}] $values]
    }

    if {[llength $entries] < $minimumLevels} {
        Refuse calibration "[llength $entries] levels, fewer than $minimumLevels"
    }

    set voltages [lsort -real [lmap entry $entries {lindex $entry 0}]]
    foreach lower [lrange $voltages 0 end-1] upper [lrange $voltages 1 end] {
        if {$upper - $lower < $duplicateTolerance} {
            Refuse calibration "level $upper V is applied twice"
        }
    }
    set bottom [lindex $voltages 0]
    set top [lindex $voltages end]
    if {$bottom > $spanBottom + $spanTolerance || $top < $spanTop - $spanTolerance} {
        Refuse calibration "span $bottom to $top V does not reach from $spanBottom to $spanTop V within [expr {1000 * $spanTolerance}] mV"
    }
    return $entries
}

proc kaosa::read_sweep {file} {
    if {[catch {open $file r} channel]} {
        Refuse calibration "cannot read sweep file $file"
    }
    set text [read $channel]
    close $channel

    set sweep {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        foreach word $words {
            if {![IsNumber $word]} {
                Refuse calibration "$file line $number: '$word' is not a finite number"
            }
        }
        if {[llength $words] < 2} {
            Refuse calibration "$file line $number: level [lindex $words 0] V has no readings"
        }
        lappend sweep [list [lindex $words 0] [lrange $words 1 end]]
    }
    if {[llength $sweep] == 0} {
        Refuse calibration "$file holds no levels"
    }
    return $sweep
}

# CALIBRATION

proc kaosa::calibrate {sweep args} {
    variable fitPasses
    variable spanMargin

    set from ""
    set drop 2
    set floor 0.002
    foreach {option value} $args {
        switch -- $option {
            -from {
                if {![IsNumber $value]} {
                    Refuse calibration "-from '$value' is not a finite number"
                }
                set from $value
            }
            -drop {
                if {![string is integer -strict $value] || $value < 0} {
                    Refuse calibration "-drop '$value' is not a count"
                }
                set drop $value
            }
            -floor {
                if {![IsNumber $value] || $value <= 0.0} {
                    Refuse calibration "-floor '$value' is not a positive voltage"
                }
                set floor $value
            }
            default {
                Refuse calibration "unknown option '$option', use -from, -drop or -floor"
            }
        }
    }
    if {[llength $args] % 2} {
        Refuse calibration "option '[lindex $args end]' has no value"
    }

    set entries [CheckSweep $sweep $drop]
    set count [llength $entries]
    set voltages [lmap entry $entries {lindex $entry 0}]
    set bottom [tcl::mathfunc::min {*}$voltages]
    set top [tcl::mathfunc::max {*}$voltages]

    # Step of every level from the one held before it
    set steps {}
    set previous $from
    foreach v $voltages {
        lappend steps [expr {$previous eq "" ? "" : abs($v - $previous)}]
        set previous $v
    }

    # FIRST PASS IN CURRENT
    # Curvature of the transfer biases r here by about 1%, so this pass only
    # gives the settled currents for a first cubic. The hold is judged after
    # the last pass, because r from currents is far off where the transfer
    # folds back.
    set lows [lindex [lsort -real -index 0 $entries] 0 1]
    set highs [lindex [lsort -real -index 0 $entries] end 1]
    set currentFloor [expr {$floor * abs([lindex $highs end] - [lindex $lows end]) / ($top - $bottom)}]
    set ratios {}
    foreach entry $entries {
        lappend ratios [lindex [SettlingRatio [lindex $entry 1] $drop $currentFloor 0.5] 0]
    }
    set ratios [Borrow $voltages $ratios]
    set settled [SettledCurrents $entries $ratios $drop]
    CheckMonotonic $voltages $settled
    set coef [FitCubic [lmap v $voltages i $settled {list $v $i}]]
    if {![IsMonotonic $coef [expr {$bottom - $spanMargin}] [expr {$top + $spanMargin}]]} {
        Refuse calibration "the fitted cubic is not monotonic over $bottom to $top V"
    }

    set firstLevels {}
    set measured $ratios
    set ratioLevels $voltages

    # LATER PASSES IN LEVEL
    # Readings mapped through the cubic settle geometrically, so r is fitted
    # on levels. A reading outside the current span is left out of the fit.
    for {set pass 1} {$pass < $fitPasses} {incr pass} {
        set low [Cubic $coef $bottom]
        set high [Cubic $coef $top]
        if {$low > $high} {
            lassign [list $high $low] low high
        }
        set measured {}
        set ratioLevels {}
        set firstLevels {}
        foreach entry $entries start $ratios {
            set levels {}
            foreach current [lindex $entry 1] {
                if {$current < $low || $current > $high} {
                    lappend levels ""
                } else {
                    lappend levels [Invert $coef $bottom $top $current]
                }
            }
            lassign [SettlingRatio $levels $drop $floor $start] ratio where
            lappend measured $ratio
            lappend ratioLevels $where
            if {[llength $firstLevels] == 0} {
                set firstLevels $levels
            }
        }
        set ratios [Borrow $voltages $measured]
        set table [lsort -real -index 0 [lmap where $ratioLevels ratio $measured {
            if {$ratio eq ""} continue
            list $where $ratio
        }]]
        set settled [SettledCurrents $entries [lmap v $voltages {RatioLine $table $v}] $drop]
        CheckMonotonic $voltages $settled
        set coef [FitCubic [lmap v $voltages i $settled {list $v $i}]]
        if {![IsMonotonic $coef [expr {$bottom - $spanMargin}] [expr {$top + $spanMargin}]]} {
            Refuse calibration "the fitted cubic is not monotonic over $bottom to $top V"
        }
    }

    # Unknown first step, taken from its first reading in use
    if {[lindex $steps 0] eq ""} {
        set ratio [lindex $ratios 0]
        set settledLevel [Extrapolate $firstLevels $ratio $drop]
        set estimate ""
        for {set k $drop} {$k < [llength $firstLevels]} {incr k} {
            set reading [lindex $firstLevels $k]
            if {$reading ne "" && $settledLevel ne ""} {
                set estimate [expr {abs($reading - $settledLevel) / pow($ratio, $k + 1)}]
                break
            }
        }
        if {$estimate eq ""} {
            Refuse calibration "the step to the first level ([lindex $voltages 0] V) cannot be estimated, give -from"
        }
        lset steps 0 $estimate
    }
    set lags [CheckLag $voltages $entries $steps $ratios]

    # RESULT
    set squares 0.0
    foreach v $voltages current $settled {
        set error [expr {($current - [Cubic $coef $v]) / [Slope $coef $v]}]
        set squares [expr {$squares + $error * $error}]
    }
    set ends [list [Cubic $coef $bottom] [Cubic $coef $top]]
    set levels {}
    set lagList {}
    foreach v $voltages current $settled ratio $ratios lag $lags {
        lappend levels [list $v $current $ratio]
        lappend lagList [list $v [expr {1000.0 * $lag}]]
    }
    set ratioTable {}
    foreach where $ratioLevels ratio $measured {
        if {$ratio ne ""} {
            lappend ratioTable [list $where $ratio]
        }
    }
    dict create \
        coef $coef \
        vmin $bottom \
        vmax $top \
        imin [tcl::mathfunc::min {*}$ends] \
        imax [tcl::mathfunc::max {*}$ends] \
        levels [lsort -real -index 0 $levels] \
        ratios [lsort -real -index 0 $ratioTable] \
        lag_mv [lsort -real -index 0 $lagList] \
        residual_mv [expr {1000.0 * sqrt($squares / $count)}] \
        drop $drop
}

# A level whose step is too small for r takes r from the nearest level that has one
proc kaosa::Borrow {voltages ratios} {
    set known {}
    foreach v $voltages ratio $ratios {
        if {$ratio ne ""} {
            if {$ratio <= 0.0 || $ratio >= 1.0} {
                Refuse calibration "level $v V settles with ratio $ratio, outside 0 to 1"
            }
            lappend known [list $v $ratio]
        }
    }
    if {[llength $known] == 0} {
        Refuse calibration "no level settles over enough readings to measure r"
    }
    set result {}
    foreach v $voltages ratio $ratios {
        if {$ratio eq ""} {
            set distance Inf
            foreach pair $known {
                if {abs([lindex $pair 0] - $v) < $distance} {
                    set distance [expr {abs([lindex $pair 0] - $v)}]
                    set ratio [lindex $pair 1]
                }
            }
        }
        lappend result $ratio
    }
    return $result
}

# r on the line through the measured ratios, extended beyond the end levels.
# The settled value is extrapolated with r where the last readings sit, at the
# level itself, rather than where r was measured on the way there.
proc kaosa::RatioLine {table v} {
    if {[llength $table] == 1} {
        return [lindex $table 0 1]
    }
    set index 0
    while {$index < [llength $table] - 2 && $v > [lindex $table [expr {$index + 1}] 0]} {
        incr index
    }
    lassign [lindex $table $index] v0 r0
    lassign [lindex $table [expr {$index + 1}]] v1 r1
    expr {$r0 + ($r1 - $r0) * ($v - $v0) / ($v1 - $v0)}
}

proc kaosa::SettledCurrents {entries ratios drop} {
    lmap entry $entries ratio $ratios {
        Extrapolate [lindex $entry 1] $ratio $drop
    }
}

# A level whose step is blank is skipped here and checked once estimated
proc kaosa::CheckLag {voltages entries steps ratios} {
    variable lagLimit
    set lags {}
    foreach v $voltages entry $entries step $steps ratio $ratios {
        if {$step eq ""} {
            lappend lags ""
            continue
        }
        set readings [llength [lindex $entry 1]]
        set lag [expr {pow($ratio, $readings) * $step}]
        if {$lag >= $lagLimit} {
            Refuse calibration [format "level %g V is held too short, %d readings at r %.3f leave %.2f mV of its %.3f V step" \
                $v $readings $ratio [expr {1000.0 * $lag}] $step]
        }
        lappend lags $lag
    }
    return $lags
}

proc kaosa::CheckMonotonic {voltages settled} {
    set pairs [lsort -real -index 0 [lmap v $voltages i $settled {list $v $i}]]
    set sign 0
    foreach lower [lrange $pairs 0 end-1] upper [lrange $pairs 1 end] {
        set difference [expr {[lindex $upper 1] - [lindex $lower 1]}]
        set here [expr {$difference > 0.0 ? 1 : ($difference < 0.0 ? -1 : 0)}]
        if {$here == 0 || ($sign != 0 && $here != $sign)} {
            Refuse calibration "settled currents are not strictly monotonic between [lindex $lower 0] and [lindex $upper 0] V"
        }
        set sign $here
    }
}

# INVERSE AND RATIO

proc kaosa::level {cal current} {
    variable spanMargin
    if {![IsNumber $current]} {
        Refuse reconstruction "current '$current' is not a finite number"
    }
    set coef [dict get $cal coef]
    set low [expr {[dict get $cal vmin] - $spanMargin}]
    set high [expr {[dict get $cal vmax] + $spanMargin}]
    set ends [list [Cubic $coef $low] [Cubic $coef $high]]
    if {$current < [tcl::mathfunc::min {*}$ends] || $current > [tcl::mathfunc::max {*}$ends]} {
        Refuse reconstruction "current $current outside the calibrated span [dict get $cal imin] to [dict get $cal imax]"
    }
    Invert $coef $low $high $current
}

proc kaosa::ratio {cal v} {
    if {![IsNumber $v]} {
        Refuse reconstruction "level '$v' is not a finite number"
    }
    set table [dict get $cal ratios]
    if {$v <= [lindex $table 0 0]} {
        return [lindex $table 0 1]
    }
    if {$v >= [lindex $table end 0]} {
        return [lindex $table end 1]
    }
    foreach lower [lrange $table 0 end-1] upper [lrange $table 1 end] {
        lassign $lower v0 r0
        lassign $upper v1 r1
        if {$v <= $v1} {
            return [expr {$r0 + ($r1 - $r0) * ($v - $v0) / ($v1 - $v0)}]
        }
    }
}

# Calibration record, one line per level
proc kaosa::record {cal} {
    set lines {}
    foreach entry [dict get $cal levels] lag [dict get $cal lag_mv] {
        lassign $entry v current ratio
        lappend lines [format "level %.4f V settled %.6e r %.5f lag %.3f mV" \
            $v $current $ratio [lindex $lag 1]]
    }
    lappend lines [format "fit residual %.3f mV rms" [dict get $cal residual_mv]]
    join $lines \n
}
