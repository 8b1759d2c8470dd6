namespace eval enable {
    variable ts 10.1e-9          ;# sampling clock, and the ROM clock in this bench
    variable idle 1e-6           ;# both clocks stopped, every probe off
    variable delay [expr {1e-6 + 0.5e-9}] ;# first rise of the sampling clock
    variable tail 6              ;# cycles of a sweep's last level
    variable tail_level -0.1
    # M1's gate crosses VDDH/2 2.42 ns after CLKS rises, and SE crosses VDD/2 2.32 ns
    # after CLK rises (slow_cold). The ROM clock runs 0.25 ns behind CLKS, so every
    # closing of M1 lands about 150 ps ahead of SE.
    variable rom_offset 0.25e-9
    variable rtl [file join [file dirname [file normalize [info script]]] .. .. rtl kaosa_ctrl.sv]
}

# The preset follows the register's own parameter, so the cases stay aligned with it.
proc enable::preset {} {
    variable rtl
    set channel [open $rtl r]
    set text [read $channel]
    close $channel
    if {![regexp {parameter\s+int\s+PRESET_CYCLES\s*=\s*(\d+)} $text -> cycles]} {
        error "no PRESET_CYCLES in $rtl"
    }
    return $cycles
}

# TIMES OF A SAMPLING CYCLE
# A control or VCAL change made in cycle n is taken by the register at the falling
# edge of cycle n and first acts on the track phase of cycle n + 1.
proc enable::rise {n} {
    variable delay
    variable ts
    expr {$delay + $n * $ts}
}
proc enable::control_time {n} { expr {[rise $n] + 1e-9} }
proc enable::vcal_time {n} { expr {[rise $n] + 7e-9} }
proc enable::rom_start {n} { variable rom_offset; expr {[rise $n] + $rom_offset} }

# CASES
# Returns {changes cases cycles}. Each change is {cycle name value ...}. Each case
# is {probe bit enable first}: the probe, the bit read while it first tracks, the
# cycle of the control change and the cycle of its first closing of M1. Probe 0
# sits on BL and is checked on reads of 1, probe 1 on BLREF and reads of 0, since
# a kick that pulls either line down eats the margin of those reads.
proc enable::plan {} {
    variable tail
    variable tail_level
    set preset [preset]
    set changes {}
    set cases {}
    set n 1

    # probe 0, then probe 1, after the idle spell
    lappend changes [list $n pen 1 psel 0 cal 0]
    lappend cases [list 0 1 $n [expr {$n + $preset + 1}]]
    incr n [expr {$preset + 2}]
    lappend changes [list $n psel 1]
    lappend cases [list 1 0 $n [expr {$n + $preset + 1}]]
    incr n [expr {$preset + 2}]

    # The last level of a sweep on probe 1, then on probe 0. Probe 0 leaves
    # calibration with VCAL back at VDD, then probe 1 is selected again.
    lappend changes [list $n cal 1 vcal $tail_level]
    incr n $tail
    lappend changes [list $n psel 0]
    incr n $tail
    lappend changes [list $n cal 0 vcal vdd]
    lappend cases [list 0 1 $n [expr {$n + $preset + 1}]]
    incr n [expr {$preset + 2}]
    lappend changes [list $n psel 1]
    lappend cases [list 1 0 $n [expr {$n + $preset + 1}]]
    incr n [expr {$preset + 2}]

    list $changes $cases $n
}

# Bit read in each ROM cycle: the case's bit from its control change to one cycle
# after its first closing, alternating data elsewhere.
proc enable::data {cases cycles} {
    set bits {}
    for {set m 0} {$m < $cycles} {incr m} { lappend bits [expr {$m % 2}] }
    foreach item $cases {
        lassign $item probe bit enable first
        for {set m $enable} {$m <= $first + 1 && $m < $cycles} {incr m} { lset bits $m $bit }
    }
    return $bits
}
