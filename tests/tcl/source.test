source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches source schedule.tcl]

# SYNTHETIC RUNS
# Each case's IOUT follows the probe model through the bench's schedule, with
# offset added to the probed node's test levels.
proc writeSourceCase {folder name offset {vdd 1.8}} {
    set segment [dict get [source::plan] segment]
    set inputs {}
    foreach level [dict get $segment sweep] {
        lassign $level v n length
        lappend inputs [list [expr {$n + 1}] [expr {$n + $length}] $v]
    }
    foreach level [dict get $segment tests] {
        lassign $level v n length
        lappend inputs [list [expr {$n + 1}] [expr {$n + $length}] [expr {$v + $offset}]]
    }
    set first [lindex $inputs 0 0]
    set last [lindex $inputs end 1]
    set held $vdd
    set channel [open [file join $folder source_$name.txt] w]
    puts $channel "time v(iout)"
    for {set j [expr {$first - 2}]} {$j <= $last} {incr j} {
        set input $vdd
        foreach entry $inputs {
            lassign $entry from to v
            if {$j >= $from && $j <= $to} { set input $v }
        }
        set held [probe_model::share $input $held]
        set current [probe_model::current $held]
        set t [whole::read_time $j]
        foreach shift {-4e-9 -2e-9 -1e-9 0.0 1e-9 2e-9 4e-9 4.5e-9} {
            puts $channel [format "%.6e %.9e" [expr {$t + $shift}] $current]
        }
    }
    close $channel
}

proc runSourcePost {folder} {
    set script [file join $::root benches source post.tcl]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set status [catch {exec tclsh $script 2>@1} output]
    array unset ::env SIGNOFF_*
    list $status $output
}

proc sourceFigure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { return "missing" }
    return $value
}

proc sourceFolder {offsets} {
    set folder [makeDirectory source_[incr ::sourceFolders]]
    foreach case $source::cases offset $offsets {
        writeSourceCase $folder [lindex $case 0] $offset
    }
    return $folder
}
set sourceFolders 0

# KNOWN ANSWERS

test source-1.1 {a node without offset rebuilds to zero error} -body {
    lassign [runSourcePost [sourceFolder {0 0 0 0 0 0}]] status output
    expr {$status == 0 && abs([sourceFigure $output source_error_mv]) < 0.01}
} -result 1

test source-1.2 {a +5 mV node reads +5 mV in its own case only} -body {
    lassign [runSourcePost [sourceFolder {0 0 0.005 0 0 0}]] status output
    set own [sourceFigure $output source_20k_100f_mv]
    set other [sourceFigure $output source_2k_100f_mv]
    expr {$status == 0 && abs($own - 5.0) < 0.01 && abs($other) < 0.01}
} -result 1

test source-1.3 {a low node keeps its sign} -body {
    lassign [runSourcePost [sourceFolder {0 0 0 -0.004 0 0}]] status output
    list $status [sourceFigure $output source_0k2_30f_mv]
} -match glob -result {0 -4.00*}

test source-1.4 {worst over the cases, largest last} -body {
    lassign [runSourcePost [sourceFolder {0.003 0 0 0 0 -0.006}]] status output
    list $status [sourceFigure $output source_error_mv]
} -match glob -result {0 6.00*}

test source-1.5 {worst over the cases, largest first} -body {
    lassign [runSourcePost [sourceFolder {-0.006 0 0 0 0 0.003}]] status output
    list $status [sourceFigure $output source_error_mv]
} -match glob -result {0 6.00*}

# REFUSED RUNS

test source-2.1 {a missing case fails} -body {
    set folder [sourceFolder {0 0 0 0 0 0}]
    file delete [file join $folder source_2k_30f.txt]
    lassign [runSourcePost $folder] status output
    list $status [sourceFigure $output source_error_mv] [string match *missing* $output]
} -result {1 missing 1}

test source-2.2 {a garbled reading fails} -body {
    set folder [sourceFolder {0 0 0 0 0 0}]
    set path [file join $folder source_0k2_100f.txt]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 500 "1.0e-7 nan"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [runSourcePost $folder] status output
    list $status [sourceFigure $output source_error_mv]
} -result {1 missing}

cleanupTests
