namespace eval kaosa {
    namespace export unshare order align clock_crossing
}

# CHARGE SHARING

# r is taken at the mean of V2[n] and V2[n-1], the span over which C2's
# charge moved in that transfer.
proc kaosa::unshare {cal currents} {
    if {[llength $currents] < 2} {
        Refuse reconstruction "[llength $currents] currents, at least 2 are needed"
    }
    set held {}
    set index 0
    foreach current $currents {
        if {[catch {level $cal $current} v]} {
            Refuse reconstruction "sample $index: [regsub {^reconstruction refused: } $v {}]"
        }
        lappend held $v
        incr index
    }
    set result {}
    foreach before [lrange $held 0 end-1] now [lrange $held 1 end] {
        set r [ratio $cal [expr {0.5 * ($now + $before)}]]
        lappend result [expr {($now - $r * $before) / (1.0 - $r)}]
    }
    return $result
}

# EQUIVALENT TIME

proc kaosa::CheckTime {name value} {
    if {![IsNumber $value]} {
        Refuse reconstruction "$name '$value' is not a finite number"
    }
}

# A time within 1e-9 of a period below the wrap is taken as 0, because the
# rounding in k ts can otherwise put a sample taken at 0 at the end.
proc kaosa::Wrap {t period} {
    set t [expr {fmod($t, $period)}]
    if {$t < 0.0} {
        set t [expr {$t + $period}]
    }
    if {$t >= $period * (1.0 - 1e-9)} {
        set t 0.0
    }
    return $t
}

proc kaosa::order {values t0 ts period} {
    CheckTime t0 $t0
    CheckTime ts $ts
    CheckTime period $period
    if {$period <= 0.0} {
        Refuse reconstruction "period $period is not positive"
    }
    set points {}
    set k 0
    foreach v $values {
        if {![IsNumber $v]} {
            Refuse reconstruction "value $k '$v' is not a finite number"
        }
        lappend points [list [Wrap [expr {$t0 + $k * $ts}] $period] $v]
        incr k
    }
    lsort -real -index 0 $points
}

proc kaosa::CheckWave {stage wave {ordered 1}} {
    if {[catch {llength $wave} size] || $size < 2} {
        Refuse $stage "a wave needs at least two {t v} points"
    }
    set previous -Inf
    foreach point $wave {
        if {[catch {llength $point} size] || $size != 2
                || ![IsNumber [lindex $point 0]] || ![IsNumber [lindex $point 1]]} {
            Refuse $stage "wave point '$point' is not a pair of finite numbers"
        }
        if {$ordered && [lindex $point 0] <= $previous} {
            Refuse $stage "wave times are not strictly increasing at [lindex $point 0]"
        }
        set previous [lindex $point 0]
    }
}

# The wave is taken as periodic, so the last point joins the first one
# period later.
proc kaosa::clock_crossing {clockwave level period} {
    CheckTime level $level
    CheckTime period $period
    if {$period <= 0.0} {
        Refuse reconstruction "period $period is not positive"
    }
    CheckWave reconstruction $clockwave
    if {[lindex $clockwave end 0] - [lindex $clockwave 0 0] >= $period} {
        Refuse reconstruction "clock wave spans more than one period of $period"
    }
    set next [lrange $clockwave 1 end]
    lassign [lindex $clockwave 0] t v
    lappend next [list [expr {$t + $period}] $v]
    set crossings {}
    foreach point [lrange $clockwave 0 end] after $next {
        lassign $point t0 v0
        lassign $after t1 v1
        if {$v0 < $level && $v1 >= $level} {
            lappend crossings [Wrap [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] $period]
        }
    }
    if {[llength $crossings] != 1} {
        Refuse reconstruction "clock wave has [llength $crossings] rising crossings of $level V, exactly one is needed"
    }
    lindex $crossings 0
}

proc kaosa::align {wave clockwave level period} {
    set origin [clock_crossing $clockwave $level $period]
    CheckWave reconstruction $wave 0
    set points {}
    foreach point $wave {
        lassign $point t v
        lappend points [list [Wrap [expr {$t - $origin}] $period] $v]
    }
    lsort -real -index 0 $points
}
