#!/usr/bin/env tclsh
# Plots the rebuilt bitline and sense enable of a whole run against their nodes.
# Usage: plot.tcl RUN_FOLDER OUTPUT.png

lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: plot.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
foreach probe {0 2} {
    if {![file exists [file join $folder rebuilt_$probe.txt]]} {
        puts stderr "plot.tcl: [file join $folder rebuilt_$probe.txt] is missing"
        exit 1
    }
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot.tcl: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}

set script [file join $folder plot.gp]
set channel [open $script w]
puts $channel [string map [list FOLDER $folder OUTPUT $output] {
set terminal pngcairo size 900,600 font ",10"
set output "OUTPUT"
set multiplot layout 2,1
set xlabel "time after the ROM clock's rising edge (ns)"
set ylabel "bitline (V)"
set key bottom left
plot "FOLDER/rebuilt_0.txt" using ($1*1e9):3 with lines title "simulated node", \
     "FOLDER/rebuilt_0.txt" using ($1*1e9):2 with points pt 7 ps 0.5 title "rebuilt"
set ylabel "sense enable (V)"
plot "FOLDER/rebuilt_2.txt" using ($1*1e9):3 with lines title "simulated node", \
     "FOLDER/rebuilt_2.txt" using ($1*1e9):2 with points pt 7 ps 0.5 title "rebuilt"
unset multiplot
}]
close $channel
exec gnuplot $script
puts "wrote $output"
