namespace eval kaosa {
    namespace export calibrate level ratio read_sweep record

    # REFUSAL LIMITS
    variable minimumLevels 8
    variable minimumReadings 4
    variable fitReadings 3           ;# per level after the drop
    variable spanBottom 0.0          ;# V
    variable spanTop 2.1             ;# V
    variable spanTolerance 0.005     ;# V
    variable lagLimit 0.001          ;# settling left after extrapolation, V
    variable ratioCoverage 2.0       ;# standard errors of r
    variable duplicateTolerance 1e-6 ;# V

    # A node held at an end level (0 V on SE and CLK) gives currents on both
    # sides of the fitted end, by the fit residual. Currents up to this margin
    # beyond the end are inverted on the cubic itself, never clamped, and
    # anything further out is refused.
    variable spanMargin 0.005        ;# V

    variable ratioIterations 50
    variable fitIterations 40
    variable fitPasses 3
    variable ratioGrid 0.05          ;# V, spacing of the r table
    variable ratioTerms 3
    variable bendSignificance 2.0    ;# standard errors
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

# SETTLING OVER THE SWEEP

proc kaosa::Ratio {ratio v} {
    set result 0.0
    foreach a [lreverse $ratio] {
        set result [expr {$result * $v + $a}]
    }
    return $result
}

proc kaosa::RatioSlope {ratio v} {
    set result 0.0
    for {set i [expr {[llength $ratio] - 1}]} {$i >= 1} {incr i -1} {
        set result [expr {$result * $v + $i * [lindex $ratio $i]}]
    }
    return $result
}

# Deviations from a level v over count readings, starting at first, each
# transfer with r at the mean of the old and new level. Every row is
# {e de/dfirst de/da0 de/da1 ...} for r = a0 + a1 V + a2 V^2.
proc kaosa::Settle {v first ratio count} {
    variable ratioIterations
    set terms [llength $ratio]
    set e $first
    set byFirst 1.0
    set byRatio [lrepeat $terms 0.0]
    set rows [list [list $e $byFirst {*}$byRatio]]
    for {set k 1} {$k < $count} {incr k} {
        set previous $e
        set next [expr {[Ratio $ratio [expr {$v + $previous}]] * $previous}]
        for {set iteration 0} {$iteration < $ratioIterations} {incr iteration} {
            set candidate [expr {[Ratio $ratio [expr {$v + 0.5 * ($next + $previous)}]] * $previous}]
            set change [expr {abs($candidate - $next)}]
            set next $candidate
            if {$change < 1e-16} {
                break
            }
        }
        set mean [expr {$v + 0.5 * ($next + $previous)}]
        set r [Ratio $ratio $mean]
        set half [expr {0.5 * [RatioSlope $ratio $mean] * $previous}]

        # Sensitivities of the implicit step e = r(mean) e_previous
        set self [expr {1.0 - $half}]
        set carried [expr {$r + $half}]
        set byFirst [expr {$byFirst * $carried / $self}]
        set power 1.0
        set updated {}
        foreach term $byRatio {
            lappend updated [expr {($term * $carried + $previous * $power) / $self}]
            set power [expr {$power * $mean}]
        }
        set byRatio $updated
        set e $next
        lappend rows [list $e $byFirst {*}$byRatio]
    }
    return $rows
}

# Residuals and Jacobian of the whole sweep. The parameters are the settled
# current and the first deviation of every level, then the r(V) coefficients.
# Within a level the readings follow the cubic's shape through the settled
# current, so the cubic's own residual never enters the settling.
proc kaosa::SweepModel {series voltages cubic parameters terms} {
    set count [llength $voltages]
    set size [expr {2 * $count + $terms}]
    set settled [lrange $parameters 0 [expr {$count - 1}]]
    set starts [lrange $parameters $count [expr {2 * $count - 1}]]
    set ratio [lrange $parameters [expr {2 * $count}] end]
    set residuals {}
    set rows {}
    set j 0
    foreach readings $series v $voltages current $settled first $starts {
        set base [Cubic $cubic $v]
        foreach reading $readings path [Settle $v $first $ratio [llength $readings]] {
            set e [lindex $path 0]
            set slope [Slope $cubic [expr {$v + $e}]]
            lappend residuals [expr {$reading - $current - [Cubic $cubic [expr {$v + $e}]] + $base}]
            set row [lrepeat $size 0.0]
            lset row $j 1.0
            lset row [expr {$count + $j}] [expr {$slope * [lindex $path 1]}]
            set i 0
            foreach term [lrange $path 2 end] {
                lset row [expr {2 * $count + $i}] [expr {$slope * $term}]
                incr i
            }
            lappend rows $row
        }
        incr j
    }
    return [list $residuals $rows]
}

proc kaosa::SumSquares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Normal equations of a least-squares step, with the columns scaled to unit
# length. Returns {matrix vector scales}.
proc kaosa::NormalEquations {rows residuals size} {
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows residual $residuals {
        set used [lsearch -all -not -exact -real $row 0.0]
        foreach p $used {
            set x [lindex $row $p]
            lset vector $p [expr {[lindex $vector $p] + $x * $residual}]
            foreach q $used {
                lset matrix $p $q [expr {[lindex $matrix $p $q] + $x * [lindex $row $q]}]
            }
        }
    }
    set scales {}
    for {set p 0} {$p < $size} {incr p} {
        set diagonal [lindex $matrix $p $p]
        lappend scales [expr {$diagonal > 0.0 ? 1.0 / sqrt($diagonal) : 1.0}]
    }
    for {set p 0} {$p < $size} {incr p} {
        lset vector $p [expr {[lindex $vector $p] * [lindex $scales $p]}]
        for {set q 0} {$q < $size} {incr q} {
            lset matrix $p $q [expr {[lindex $matrix $p $q] * [lindex $scales $p] * [lindex $scales $q]}]
        }
    }
    list $matrix $vector $scales
}

# Gaussian elimination with partial pivoting on a list of right-hand sides.
# A pivot under 1e-12 of the unit diagonal means the columns are not
# independent, and an empty list is returned.
proc kaosa::Solve {matrix vectors} {
    set size [llength $matrix]
    set count [llength $vectors]
    set augmented {}
    for {set p 0} {$p < $size} {incr p} {
        lappend augmented [concat [lindex $matrix $p] [lmap vector $vectors {lindex $vector $p}]]
    }
    set width [expr {$size + $count}]
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set p [expr {$column + 1}]} {$p < $size} {incr p} {
            if {abs([lindex $augmented $p $column]) > abs([lindex $augmented $best $column])} {
                set best $p
            }
        }
        if {abs([lindex $augmented $best $column]) < 1e-12} {
            return {}
        }
        if {$best != $column} {
            set swap [lindex $augmented $best]
            lset augmented $best [lindex $augmented $column]
            lset augmented $column $swap
        }
        set pivotRow [lindex $augmented $column]
        set pivot [lindex $pivotRow $column]
        for {set p [expr {$column + 1}]} {$p < $size} {incr p} {
            set factor [expr {[lindex $augmented $p $column] / $pivot}]
            if {$factor == 0.0} continue
            set row [lindex $augmented $p]
            for {set q $column} {$q < $width} {incr q} {
                lset row $q [expr {[lindex $row $q] - $factor * [lindex $pivotRow $q]}]
            }
            lset augmented $p $row
        }
    }
    set solutions {}
    for {set k 0} {$k < $count} {incr k} {
        set x [lrepeat $size 0.0]
        for {set p [expr {$size - 1}]} {$p >= 0} {incr p -1} {
            set row [lindex $augmented $p]
            set sum [lindex $row [expr {$size + $k}]]
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set sum [expr {$sum - [lindex $row $q] * [lindex $x $q]}]
            }
            lset x $p [expr {$sum / [lindex $row $p]}]
        }
        lappend solutions $x
    }
    return $solutions
}

# Gauss-Newton on the whole sweep, with the step halved while it does not
# lower the sum of squares. Returns a dict of the parameters, residuals and
# Jacobian, and the covariance of the r(V) coefficients per unit residual
# variance (empty when the sweep does not separate them).
proc kaosa::FitSweep {series voltages cubic parameters terms} {
    variable fitIterations
    set size [llength $parameters]
    lassign [SweepModel $series $voltages $cubic $parameters $terms] residuals rows
    set squares [SumSquares $residuals]
    for {set iteration 0} {$iteration < $fitIterations} {incr iteration} {
        lassign [NormalEquations $rows $residuals $size] matrix vector scales
        set solution [Solve $matrix [list $vector]]
        if {[llength $solution] == 0} {
            break
        }
        set step [lmap x [lindex $solution 0] scale $scales {expr {$x * $scale}}]

        set accepted 0
        set factor 1.0
        for {set halving 0} {$halving < 30} {incr halving} {
            set trial [lmap p $parameters s $step {expr {$p + $factor * $s}}]
            lassign [SweepModel $series $voltages $cubic $trial $terms] trialResiduals trialRows
            set trialSquares [SumSquares $trialResiduals]
            if {$trialSquares <= $squares} {
                set accepted 1
                break
            }
            set factor [expr {0.5 * $factor}]
        }
        if {!$accepted} {
            break
        }
        set moved [tcl::mathfunc::max {*}[lmap s $step {expr {abs($factor * $s)}}]]
        set parameters $trial
        set residuals $trialResiduals
        set rows $trialRows
        set squares $trialSquares
        if {$moved < 1e-13} {
            break
        }
    }

    # Columns of the inverse for the r(V) coefficients
    lassign [NormalEquations $rows $residuals $size] matrix vector scales
    set first [expr {$size - $terms}]
    set units {}
    for {set p $first} {$p < $size} {incr p} {
        set unit [lrepeat $size 0.0]
        lset unit $p 1.0
        lappend units $unit
    }
    set covariance {}
    set inverse [Solve $matrix $units]
    if {[llength $inverse] > 0} {
        set p 0
        foreach column $inverse {
            set row {}
            for {set q 0} {$q < $terms} {incr q} {
                lappend row [expr {[lindex $column [expr {$first + $q}]] \
                    * [lindex $scales [expr {$first + $p}]] * [lindex $scales [expr {$first + $q}]]}]
            }
            lappend covariance $row
            incr p
        }
    }
    dict create parameters $parameters residuals $residuals rows $rows \
        squares $squares covariance $covariance
}

# Change of a level's settled value for a unit shift of r, with the level's
# settled value and first deviation refitted. The columns are the readings'
# sensitivities to the first deviation and to r.
proc kaosa::ExtrapolationShift {startColumn ratioColumn} {
    set count [llength $startColumn]
    set sx 0.0
    set sxx 0.0
    set sy 0.0
    set sxy 0.0
    foreach x $startColumn y $ratioColumn {
        set sx [expr {$sx + $x}]
        set sxx [expr {$sxx + $x * $x}]
        set sy [expr {$sy + $y}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 0.0} {
        return Inf
    }
    expr {-($sxx * $sy - $sx * $sxy) / $determinant}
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
    variable fitReadings
    variable lagLimit
    variable ratioCoverage
    variable ratioGrid
    variable ratioTerms
    variable bendSignificance

    # -from is still checked, but every level's first deviation is fitted, so
    # the step into the first level is no longer needed.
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

    # READINGS IN USE
    # Every level needs three readings after the drop, since two are taken up
    # by its own settled current and first deviation.
    foreach entry $entries {
        lassign $entry v values
        set left [expr {[llength $values] - $drop}]
        if {$left < $fitReadings} {
            Refuse calibration "level $v V is held too short, [llength $values] readings leave $left after the first $drop, and r(V) needs $fitReadings a level"
        }
    }
    set scale 0.0
    foreach entry $entries {
        foreach reading [lindex $entry 1] {
            set scale [expr {max($scale, abs($reading))}]
        }
    }
    if {$scale == 0.0} {
        Refuse calibration "every reading is zero"
    }
    set series [lmap entry $entries {
        lmap reading [lrange [lindex $entry 1] $drop end] {expr {$reading / $scale}}
    }]

    # FIRST ESTIMATE
    # Successive differences settle by r whatever the settled value, so one r
    # pooled over the sweep starts the fit.
    set products 0.0
    set squares 0.0
    foreach readings $series {
        set differences [lmap before [lrange $readings 0 end-1] now [lrange $readings 1 end] {
            expr {$now - $before}
        }]
        foreach earlier [lrange $differences 0 end-1] later [lrange $differences 1 end] {
            set products [expr {$products + $earlier * $later}]
            set squares [expr {$squares + $earlier * $earlier}]
        }
    }
    if {$squares == 0.0} {
        Refuse calibration "no level settles over enough readings to measure r"
    }
    set pooled [expr {$products / $squares}]
    if {$pooled <= 0.0 || $pooled >= 1.0} {
        Refuse calibration [format "the readings settle with a pooled ratio of %.4f, outside 0 to 1" $pooled]
    }
    set settled [lmap readings $series {
        set last [lindex $readings end]
        expr {$last + $pooled * ($last - [lindex $readings end-1]) / (1.0 - $pooled)}
    }]
    set cubic [CheckedCubic $voltages $settled $bottom $top]

    # Levels that take part in r(V), and its order
    set starts {}
    set settling 0
    foreach readings $series v $voltages current $settled {
        set start [expr {([lindex $readings 0] - $current) / [Slope $cubic $v]}]
        lappend starts $start
        if {abs($start) >= $floor} {
            incr settling
        }
    }
    if {$settling == 0} {
        Refuse calibration "no level settles over enough readings to measure r"
    }
    set terms [expr {min($ratioTerms, $settling)}]
    set ratio [concat $pooled [lrepeat [expr {$terms - 1}] 0.0]]

    # JOINT FIT
    # A bend in r(V) is kept only when it stands out of its own noise, since
    # an unneeded term doubles the error of r at the ends of the span.
    set fit [FitRatio $series $voltages $cubic [concat $settled $starts $ratio] $terms $bottom $top]
    if {$terms == 3} {
        set bend [lindex [dict get $fit ratio] 2]
        if {abs($bend) < $bendSignificance * [lindex [dict get $fit errors] 2]} {
            set terms 2
            set parameters [lrange [dict get $fit parameters] 0 end-1]
            set fit [FitRatio $series $voltages [dict get $fit cubic] $parameters $terms $bottom $top]
        }
    }
    foreach key {parameters cubic ratio errors covariance rows residuals used} {
        set $key [dict get $fit $key]
    }
    set settled [lrange $parameters 0 [expr {$count - 1}]]
    set starts [lrange $parameters $count [expr {2 * $count - 1}]]

    set steps [expr {max(1, int(ceil(($top - $bottom) / $ratioGrid - 1e-9)))}]
    set ratioTable {}
    for {set k 0} {$k <= $steps} {incr k} {
        set v [expr {$bottom + ($top - $bottom) * $k / $steps}]
        set r [Ratio $ratio $v]
        if {$r <= 0.0 || $r >= 1.0} {
            Refuse calibration [format "r(V) reaches %.4f at %.3f V, outside 0 to 1" $r $v]
        }
        lappend ratioTable [list $v $r]
    }

    # HOLD
    # The settling left after extrapolation is the shift of each settled value
    # when r moves by ratioCoverage standard errors at its level.
    set lags {}
    set first 0
    set j 0
    foreach v $voltages readings $series {
        set last [expr {$first + [llength $readings] - 1}]
        set startColumn [lmap row [lrange $rows $first $last] {lindex $row [expr {$count + $j}]}]
        set ratioColumn [lmap row [lrange $rows $first $last] {lindex $row [expr {2 * $count}]}]
        set gradient {}
        set power 1.0
        foreach term $ratio {
            lappend gradient $power
            set power [expr {$power * $v}]
        }
        set spread 0.0
        foreach gp $gradient covarianceRow $covariance {
            foreach gq $gradient element $covarianceRow {
                set spread [expr {$spread + $gp * $gq * $element}]
            }
        }
        set error [expr {sqrt(max(0.0, $spread))}]
        set lag [expr {abs([ExtrapolationShift $startColumn $ratioColumn] * $ratioCoverage * $error / [Slope $cubic $v])}]
        if {$lag >= $lagLimit} {
            Refuse calibration [format "level %g V is held too short, %d readings after the first %d leave %.2f mV of settling at r %.4f +- %.4f" \
                $v [llength $readings] $drop [expr {1000.0 * $lag}] [Ratio $ratio $v] [expr {$ratioCoverage * $error}]]
        }
        lappend lags $lag
        set first [expr {$last + 1}]
        incr j
    }

    # RESULT
    set settled [lmap current $settled {expr {$current * $scale}}]
    set cubic [FitCubic [lmap v $voltages i $settled {list $v $i}]]
    set squares 0.0
    foreach v $voltages current $settled {
        set error [expr {($current - [Cubic $cubic $v]) / [Slope $cubic $v]}]
        set squares [expr {$squares + $error * $error}]
    }
    set spread 0.0
    set first 0
    foreach v $voltages readings $series start $starts {
        foreach residual [lrange $residuals $first [expr {$first + [llength $readings] - 1}]] \
                path [Settle $v $start $ratio [llength $readings]] {
            set error [expr {$residual * $scale / [Slope $cubic [expr {$v + [lindex $path 0]}]]}]
            set spread [expr {$spread + $error * $error}]
        }
        incr first [llength $readings]
    }
    set ends [list [Cubic $cubic $bottom] [Cubic $cubic $top]]
    set levels {}
    set lagList {}
    foreach v $voltages current $settled lag $lags {
        lappend levels [list $v $current [Ratio $ratio $v]]
        lappend lagList [list $v [expr {1000.0 * $lag}]]
    }
    dict create \
        coef $cubic \
        vmin $bottom \
        vmax $top \
        imin [tcl::mathfunc::min {*}$ends] \
        imax [tcl::mathfunc::max {*}$ends] \
        levels [lsort -real -index 0 $levels] \
        ratios $ratioTable \
        ratio_coef $ratio \
        ratio_error $errors \
        lag_mv [lsort -real -index 0 $lagList] \
        residual_mv [expr {1000.0 * sqrt($squares / $count)}] \
        reading_mv [expr {1000.0 * sqrt($spread / $used)}] \
        drop $drop
}

# Fit passes of the whole sweep, then the covariance of the r(V)
# coefficients. Returns a dict of parameters, cubic, ratio, errors,
# covariance, rows, residuals and used.
proc kaosa::FitRatio {series voltages cubic parameters terms bottom top} {
    variable fitPasses
    set count [llength $voltages]
    for {set pass 0} {$pass < $fitPasses} {incr pass} {
        set fit [FitSweep $series $voltages $cubic $parameters $terms]
        set parameters [dict get $fit parameters]
        set cubic [CheckedCubic $voltages [lrange $parameters 0 [expr {$count - 1}]] $bottom $top]
    }

    set size [llength $parameters]
    set used [llength [dict get $fit residuals]]
    set unit [dict get $fit covariance]
    if {[llength $unit] == 0} {
        Refuse calibration "the sweep does not separate r(V) from the settled currents"
    }
    set variance [expr {[dict get $fit squares] / ($used - $size)}]
    set covariance [lmap row $unit {
        lmap element $row {expr {$variance * $element}}
    }]
    set errors {}
    for {set index 0} {$index < $terms} {incr index} {
        lappend errors [expr {sqrt([lindex $covariance $index $index])}]
    }
    dict create parameters $parameters cubic $cubic \
        ratio [lrange $parameters [expr {2 * $count}] end] errors $errors \
        covariance $covariance rows [dict get $fit rows] \
        residuals [dict get $fit residuals] used $used
}

# Cubic through the settled currents, refused unless both are monotonic
proc kaosa::CheckedCubic {voltages settled bottom top} {
    variable spanMargin
    CheckMonotonic $voltages $settled
    set cubic [FitCubic [lmap v $voltages i $settled {list $v $i}]]
    if {![IsMonotonic $cubic [expr {$bottom - $spanMargin}] [expr {$top + $spanMargin}]]} {
        Refuse calibration "the fitted cubic is not monotonic over $bottom to $top V"
    }
    return $cubic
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

# Calibration record, one line per level, then the fit
proc kaosa::record {cal} {
    set lines {}
    foreach entry [dict get $cal levels] lag [dict get $cal lag_mv] {
        lassign $entry v current ratio
        lappend lines [format "level %.4f V settled %.6e r %.5f lag %.3f mV" \
            $v $current $ratio [lindex $lag 1]]
    }
    set terms [lmap a [dict get $cal ratio_coef] e [dict get $cal ratio_error] {
        format "%.5f +- %.5f" $a $e
    }]
    lappend lines [format "fit residual %.3f mV rms, readings %.3f mV rms, r(V) coefficients %s" \
        [dict get $cal residual_mv] [dict get $cal reading_mv] [join $terms ", "]]
    join $lines \n
}
