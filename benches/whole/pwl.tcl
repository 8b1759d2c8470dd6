proc ns {t} { format %.4fn [expr {$t * 1e9}] }

# PWL of a level that changes at given times, with 100 ps edges
proc pwl {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {t value} $changes {
        if {$value eq $level} continue
        lappend points [ns $t] $level [ns [expr {$t + 100e-12}]] $value
        set level $value
    }
    return "pwl([join $points { }])"
}

proc wrap {line} {
    set out {}
    set current ""
    foreach word [split $line " "] {
        if {[string length $current] + [string length $word] > 100} {
            lappend out $current
            set current "+ $word"
        } elseif {$current eq ""} {
            set current $word
        } else {
            append current " " $word
        }
    }
    lappend out $current
    join $out \n
}
