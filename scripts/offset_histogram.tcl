#!/usr/bin/env tclsh
# usage: offset_histogram.tcl ?SIGNOFF_FOLDER?
# Histogram of the offset testbench's 30 mismatch samples at each corner, from a signoff run of the
# channel (default build/signoff/spanull), to doc/offset_histogram.png. Needs gnuplot.

set root [file dirname [file dirname [file normalize [info script]]]]
set run [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build signoff spanull]}]
set corners {tt ss_cold ff_hot}
set width 1.0

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set data {}
set summary {}
foreach corner $corners {
    set values {}
    foreach folder [glob -nocomplain -directory [file join $run spec offset] ${corner}_sample_*] {
        set found [regexp -all -inline -line {^offset_mv = (\S+)$} [slurp [file join $folder run.log]]]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "no single offset_mv in $folder/run.log"
        }
        lappend values [lindex $found 1]
    }
    if {[llength $values] != 30} {
        error "[llength $values] samples at $corner in $run, not 30"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap v $values {expr {($v - $mean) ** 2}}]] / 29.0)}]
    lappend summary [format "%s: mean %.2f mV, sigma %.2f mV, mean plus three sigma %.2f mV, minus %.2f mV" \
        $corner $mean $sigma [expr {$mean + 3 * $sigma}] [expr {$mean - 3 * $sigma}]]
    foreach value $values {
        lappend data "$corner [expr {$width * floor($value / $width) + $width / 2.0}]"
    }
}

set folder [file join $root build plots]
file mkdir $folder
set handle [open [file join $folder offset.dat] w]
puts $handle [join $data \n]
close $handle
set plot [file join $root doc offset_histogram.png]
set handle [open [file join $folder offset.gp] w]
puts $handle [string map [list @DATA@ [file join $folder offset.dat] @PLOT@ $plot @WIDTH@ $width] {
set terminal pngcairo size 640,360 font ",10" rounded noenhanced
set output "@PLOT@"
set xlabel "output offset after calibration (mV)"
set ylabel "samples of 30"
set xrange [-15:15]
set style fill solid 0.4 border
set boxwidth @WIDTH@ * 0.3
set grid ytics
set key top left
plot "< grep '^tt ' @DATA@" using ($2 - 0.3):(1) smooth frequency with boxes title "tt", \
     "< grep '^ss_cold ' @DATA@" using ($2):(1) smooth frequency with boxes title "ss_cold", \
     "< grep '^ff_hot ' @DATA@" using ($2 + 0.3):(1) smooth frequency with boxes title "ff_hot"
}]
close $handle
exec gnuplot [file join $folder offset.gp]
puts [join $summary \n]
puts "wrote $plot from $run"
