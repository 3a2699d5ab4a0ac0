#!/usr/bin/env tclsh
# Channel at the typical corner from enable through 20 fF at 100 Hz, and PNGs of its output.
# The run folder is build/sim; the plots are written to doc/channel_output.png and doc/startup.png.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build sim]
file mkdir $folder
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# the testbench sequencer names the compiled logic by $ROOT, as signoff does
set handle [open [file join $root bench sequencer_cosim.spice]]
set text [string map [list {$ROOT} $root] [read $handle]]
close $handle
set handle [open [file join $folder sequencer_cosim.spice] w]
puts -nonewline $handle $text
close $handle

set deck [string map [list @PDK@ $pdk @ROOT@ $root] {channel at typical, 20 fF at 100 Hz
.lib @PDK@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/cells/spanull_bias.spice
.include @ROOT@/cells/spanull_frontend.spice
.include @ROOT@/cells/spanull_multiplier.spice
.include @ROOT@/cells/spanull_compensator.spice
.include @ROOT@/cells/spanull_buffer.spice
.include @ROOT@/cells/spanull.spice
.include sequencer_cosim.spice
.include @ROOT@/bench/sensor.spice
.param vdd=1.8
.include @ROOT@/bench/stimulus.spice

ven ensrc 0 pwl(0 0 5u 0 5.005u {vdd})
vsig dcin 0 sin(0 20 100)
rcar carsrc car 50
rref refsrc ref 50
ren ensrc en 50
x1 vdd 0 en ref car pm sp sn out ready vdd vdd 0 0 spanull
xs pm sp sn dcin 0 spanull_sensor cp=0
rl out midbench 10k
cl out 0 20p

.save v(out) v(ready) v(dcin)
.tran 1u 12m 0 0.2u
.control
set num_threads=1
run
* the points are written as simulated, because a 1 us grid clips the fast edges at enable
wrdata channel.dat v(out) v(ready) v(dcin)
.endc
.end
}]
set handle [open [file join $folder channel.sp] w]
puts $handle $deck
close $handle

# the kit's models expect HSPICE compatibility, as its own start-up file sets
set handle [open [file join $folder .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset num_threads=1"
close $handle
set env(SPICE_USERINIT_DIR) $folder

cd $folder
exec ngspice -b channel.sp > channel.log 2>@1
if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} [exec cat channel.log] line]} {
    puts stderr "ngspice: $line (see build/sim/channel.log)"
    exit 1
}

# round joins, because the carrier ripple puts hundreds of points in each pixel column and
# the default mitered joins turn them into spikes that look like steps in the output
set plot [file join $root doc channel_output.png]
set script [string map [list @PLOT@ $plot] {
set terminal pngcairo size 720,400 font ",10" rounded
set output "@PLOT@"
set xlabel "time (ms)"
set ylabel "output (V)"
set yrange [0:1.8]
set y2label "dC (fF)"
set ytics nomirror
set y2tics
set key bottom right
set grid
plot "channel.dat" using ($1*1e3):2 with lines lw 1.5 title "out", \
     "" using ($1*1e3):6 axes x1y2 with lines dt 2 title "dC", \
     "" using ($1*1e3):($4*0.5) with lines dt 3 title "ready / 2"
}]
append script [string map [list @PLOT@ [file join $root doc startup.png]] {
set output "@PLOT@"
set xrange [0:1.2]
unset y2tics
unset y2label
set key top right
plot "channel.dat" using ($1*1e3):2 with lines lw 1.5 title "out", \
     "" using ($1*1e3):($4*0.5) with lines dt 3 title "ready / 2"
}]
set handle [open channel.gp w]
puts $handle $script
close $handle
exec gnuplot channel.gp
puts "wrote $plot and doc/startup.png"
