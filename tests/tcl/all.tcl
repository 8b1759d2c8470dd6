package require tcltest

set here [file dirname [file normalize [info script]]]

# The summary is written to a file and echoed, so its counts can be read back
# after runAllTests has reset them.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kaosa_tests_[pid]]
file mkdir $scratch
set log [file join $scratch summary.log]
tcltest::configure -testdir $here -file *.test -tmpdir $scratch -outfile $log {*}$argv
set status [tcltest::runAllTests]
close [tcltest::outputChannel]

set channel [open $log r]
set text [read $channel]
close $channel
file delete -force $scratch
puts -nonewline $text

# COUNTS
set passed 0
set failed 0
if {[regexp -line {^all.tcl:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $text -> total passed skipped failed]} {
    incr failed [regexp -all -line {^Test file error:} $text]
} else {
    puts "all.tcl: no summary line found"
    incr failed
}
if {$status && $failed == 0} {
    incr failed
}

# LISTED MISSES
# A listed test that fails is reported and does not fail the run. A listed test
# that passes is reported too, so that its line can be removed.
set listed {}
set channel [open [file join $here misses.txt] r]
while {[gets $channel line] >= 0} {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set listed [lindex $line 0] [lrange $line 1 end]
}
close $channel
set missed [regexp -all -inline -line {^==== (\S+) .* FAILED$} $text]
set known 0
foreach {line name} $missed {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
        incr known
    }
}
dict for {name reason} $listed {
    if {[lsearch -exact $missed $name] < 0} { puts "listed miss $name passed: remove it from misses.txt" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > $known}]
