namespace eval whole {
    variable period 10e-9        ;# ROM clock
    variable ts 10.1e-9          ;# sampling clock
    variable delay 0.5e-9        ;# first rise of the sampling clock
    variable rows {1 0 0 1 0 1 1 0}
    # Eight even levels from -0.1 V to 2.1 V. The top covers 120 mV over the highest VDD,
    # and the bottom covers the dip of SE and the ROM clock below ground just before they
    # rise (105 mV at slow_cold), which the probe samples and must not find out of span.
    # The sweep rises, so it ends 0.3 V from the VDD precharge that comes before tracking.
    variable levels {-0.1 0.214 0.529 0.843 1.157 1.471 1.786 2.1}
    variable preset 4            ;# VCAL at VDD while the converter's rail comes up with RUN
    # Cycles at each level, two dropped. The first level is a step of about 1.9 V from
    # the preset, and its settling fixes r over most of the span. The upper levels are
    # held longer because the transfer's slope falls there. Together they keep the
    # calibration's settling bound under 1 mV with the readout noise of 64 averages
    # (doc/design_notes.md, Readout noise).
    variable holds {20 10 10 11 12 13 14 15}
    variable vdd_hold 3          ;# cycles at VDD after the sweep, the register's PRESET_CYCLES
    variable samples 100
    variable drop 2
    variable alternate 10        ;# ROM cycles of alternating data after M1 first closes
    variable order {3 0 2 1}
}

# TIMES OF A SAMPLING CYCLE
# A control or VCAL change made in cycle n is taken by the register at the falling
# edge of cycle n and first acts on the track phase of cycle n + 1.
proc whole::rise {n} {
    variable delay
    variable ts
    expr {$delay + $n * $ts}
}
proc whole::control_time {n} { expr {[rise $n] + 1e-9} }
proc whole::vcal_time {n} { expr {[rise $n] + 7e-9} }
proc whole::sample_time {n} { expr {[rise $n] + 5.05e-9} }
# Sample n is read late in the transfer phase of cycle n, while C1 and C2 still
# share it. The track phase of cycle n + 1 then brings the next level onto C1
# only after the reading.
proc whole::read_time {n} { expr {[rise [expr {$n + 1}]] + 0.25e-9} }

# ROM cycle in which a time falls
proc whole::rom_cycle {t} {
    variable period
    expr {int(floor($t / $period))}
}

# CALIBRATION SWEEP
# Levels {vcal cycle length} of a probe from cycle at, which is moved past the sweep.
proc whole::sweep {probe atName} {
    variable levels
    variable holds
    upvar 1 $atName at
    set sweep {}
    foreach level $levels hold $holds {
        lappend sweep [list $level $at $hold]
        incr at $hold
    }
    return $sweep
}

# THE RUN
# Returns a dict: cycles, rom_cycles, segments (one dict a probe) and address
# (row read in each ROM cycle).
proc whole::plan {} {
    variable preset
    variable vdd_hold
    variable samples
    variable drop
    variable alternate
    variable order
    variable period

    set n 3
    set segments {}
    set alternating {}
    foreach probe $order {
        set start $n
        set at [expr {$n + $preset}]
        set sweep [sweep $probe at]

        set precharge [list $at $vdd_hold]
        set track [expr {$at + $vdd_hold}]
        set first [expr {$track + 1 + $drop}]
        if {$probe in {0 1}} {
            set close [expr {[rise [expr {$track + 1}]] + 1.74e-9}]
            lappend alternating [list [rom_cycle $close] $alternate]
            set first [expr {$track + 1 + int(ceil($alternate * 10.0 / 10.1)) + $drop}]
        }
        lappend segments [dict create probe $probe start $start sweep $sweep \
            precharge $precharge track $track first $first samples $samples]
        set n [expr {$first + $samples}]
    }

    # ROM rows: the programmed rows once, then row 1 (a 0), with alternating
    # rows 0 and 1 while a bitline probe first runs
    set cycles [expr {$n + 1}]
    set rom_cycles [expr {int(ceil([rise $cycles] / $period)) + 1}]
    set address {}
    for {set m 0} {$m < $rom_cycles} {incr m} {
        lappend address [expr {$m < 8 ? $m : 1}]
    }
    foreach item $alternating {
        lassign $item begin count
        for {set m $begin} {$m < $begin + $count} {incr m} {
            lset address $m [expr {($m - $begin) % 2 == 0 ? 0 : 1}]
        }
    }
    dict create cycles $cycles rom_cycles $rom_cycles segments $segments address $address
}
