proc fail {message} {
    puts stderr "[file tail [info script]]: $message"
    exit 1
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames into data(NAME),
# with times in the list times.
proc read_waves {path columns} {
    global data times last
    if {![file exists $path]} { fail "$path is missing" }
    set channel [open $path r]
    set header [gets $channel]
    if {[llength $header] != [llength $columns]} { fail "unexpected header '$header' in $path" }
    foreach name $columns { set data($name) {} }
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        if {[llength $line] != [llength $columns]} { fail "line $row of $path has [llength $line] fields" }
        foreach name $columns value $line {
            if {![string is double -strict $value]} { fail "line $row of $path: '$value' is not a number" }
            lappend data($name) $value
        }
    }
    close $channel
    if {$row < 1000} { fail "$path holds only $row points" }
    set times $data(time)
    set last [expr {[llength $times] - 1}]
}

# value of a column at time t, by linear interpolation
proc at {name t} {
    global data times last
    set low 0
    set high $last
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { fail "time $t outside the run" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $data($name) $low]
    set v1 [lindex $data($name) $high]
    if {$t1 == $t0} { return $v0 }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# {t v} list of a column between two times
proc window {name from to} {
    global data times
    set wave {}
    foreach t $times v $data($name) {
        if {$t >= $from && $t <= $to} { lappend wave [list $t $v] }
    }
    return $wave
}

# rising crossings of a level, each by linear interpolation
proc rising {name level} {
    global data times
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $data($name) 0]
    foreach t [lrange $times 1 end] v [lrange $data($name) 1 end] {
        if {$previous_v < $level && $v >= $level} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# IOUT readings of a level applied in sampling cycle n and held for length cycles
proc readings {n length} {
    set result {}
    for {set k 1} {$k <= $length} {incr k} {
        lappend result [at iout [whole::read_time [expr {$n + $k}]]]
    }
    return $result
}
