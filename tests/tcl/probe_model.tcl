namespace eval probe_model {
    # The transfer is an exact cubic and the pedestal is affine, so a correct
    # calibration fits the model with no residual and the tests see only the
    # settling, the recursion and the ordering.
    variable coef {2.0e-4 -1.1e-4 2.0e-5 -2.0e-6} ;# select current against V2, A, falling
    variable gain 6.0                             ;# IOUT over the select current
    variable pedestalOffset 0.09                  ;# V, held level below the input
    variable pedestalSlope 0.01                   ;# V per V
    variable ratioBase 0.56
    variable ratioSlope 0.01                      ;# per V of input-referred level
    variable ratioBend 0.0                        ;# per V squared
    variable ratioFixed ""                        ;# a number holds r constant
    variable noise 0.0                            ;# readout noise, rms over the current
}

# Seeds Tcl's generator, so a noisy run repeats exactly
proc probe_model::seed {value} {
    expr {srand($value)}
    return
}

# Box-Muller, with 1 - rand() kept away from 0
proc probe_model::gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    expr {$radius * cos(6.283185307179586 * rand())}
}

proc probe_model::read {held} {
    variable noise
    set current [current $held]
    if {$noise == 0.0} {
        return $current
    }
    expr {$current * (1.0 + $noise * [gaussian])}
}

proc probe_model::ratio {level} {
    variable ratioBase
    variable ratioSlope
    variable ratioBend
    variable ratioFixed
    if {$ratioFixed ne ""} {
        return $ratioFixed
    }
    expr {$ratioBase + $level * ($ratioSlope + $ratioBend * $level)}
}

# Output current for a hold node at input-referred level u
proc probe_model::current {level} {
    variable coef
    variable gain
    variable pedestalOffset
    variable pedestalSlope
    set held [expr {(1.0 - $pedestalSlope) * $level - $pedestalOffset}]
    lassign $coef c0 c1 c2 c3
    expr {$gain * ($c0 + $held * ($c1 + $held * ($c2 + $held * $c3)))}
}

# One transfer, with r taken at the mean of the new and old hold levels.
# The loop is a fixed point that contracts by about 0.01 per step.
proc probe_model::share {input previous} {
    set held $previous
    for {set step 0} {$step < 60} {incr step} {
        set r [ratio [expr {0.5 * ($held + $previous)}]]
        set next [expr {(1.0 - $r) * $input + $r * $previous}]
        if {abs($next - $held) < 1e-15} {
            return $next
        }
        set held $next
    }
    return $held
}

# SIGNALS
# The phase snaps to 0 as kaosa::order does, so a sample taken exactly at a
# period boundary sees the new period in both.

proc probe_model::phase {period t} {
    set phase [expr {fmod($t, $period)}]
    if {$phase < 0.0} {
        set phase [expr {$phase + $period}]
    }
    if {$phase >= $period * (1.0 - 1e-9)} {
        set phase 0.0
    }
    return $phase
}

proc probe_model::ramp {period low high t} {
    set phase [expr {[phase $period $t] / $period}]
    expr {$low + ($high - $low) * $phase}
}

proc probe_model::square {period low high edge t} {
    set phase [phase $period $t]
    expr {$phase >= $edge ? $high : $low}
}

# Linear edge from low to high starting at edge and lasting width
proc probe_model::edge {period low high edge width t} {
    set phase [phase $period $t]
    if {$phase < $edge} {
        return $low
    }
    if {$phase >= $edge + $width} {
        return $high
    }
    expr {$low + ($high - $low) * ($phase - $edge) / $width}
}

# SAMPLING

# One current reading per sampling cycle, taken at t0 + k ts for k from 0
proc probe_model::sample {signal t0 ts count {start 0.0}} {
    set held $start
    set readings {}
    for {set k 0} {$k < $count} {incr k} {
        set input [{*}$signal [expr {$t0 + $k * $ts}]]
        set held [share $input $held]
        lappend readings [read $held]
    }
    return $readings
}

# Calibration sweep, each level held for hold cycles
proc probe_model::sweep {levels hold {start 0.0}} {
    set held $start
    set result {}
    foreach level $levels {
        set readings {}
        for {set k 0} {$k < $hold} {incr k} {
            set held [share $level $held]
            lappend readings [read $held]
        }
        lappend result [list $level $readings]
    }
    return $result
}

proc probe_model::levels {{step 0.3} {top 2.1}} {
    set result {}
    set count [expr {int(round($top / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$k * $step}]
    }
    return $result
}
