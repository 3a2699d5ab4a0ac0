#!/usr/bin/env tclsh
# The transistor channel's gain at 10 Hz against 100 Hz at tt, each read at the peak of a quarter
# period of sine that starts when the carrier returns. Result in build/records/band_low/result.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root model parameters.tcl]
set base [file join $root build records band_low]
file delete -force $base
file mkdir $base

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# models, netlists and logic as the model testbench has them at tt
exec signoff sim signoff/spanull.toml model --corner tt --out [file join build records band_low signoff] >@ stdout 2>@ stderr
set folder [file join $base signoff spec model tt]
foreach name {header.spice cells.spice sequencer_cosim.spice} {
    if {![file exists [file join $folder $name]]} { error "the model testbench left no $name in $folder" }
}
set env(SPICE_USERINIT_DIR) [file join $base signoff spice]

set lines [split [slurp [file join $root bench model_band_low.sp]] \n]
set include [list \
    ".include [file join $folder header.spice]" \
    ".include [file join $folder cells.spice]" \
    ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    ".include $root/cells/spanull.spice" \
    ".include [file join $folder sequencer_cosim.spice]" \
    ".include $root/bench/sensor.spice" \
    ".param vdd=1.8"]
set template [join [list [lindex $lines 0] {*}$include {*}[lrange $lines 1 end]] \n]
set template [string map [list ".include stimulus.spice" ".include $root/bench/stimulus.spice"] $template]

# one run at a time, on one core
set amplitude [dict create]
set seconds [dict create]
foreach frequency {100 10} {
    set text [string map [list " freq=10 " " freq=$frequency "] $template]
    if {[string first " freq=$frequency " $text] < 0} { error "the band deck has no freq=10" }
    spit [file join $base band_$frequency.sp] $text
    set start [clock seconds]
    exec sh -c "cd '$base' && ngspice -b band_$frequency.sp > band_$frequency.log 2>&1"
    dict set seconds $frequency [expr {[clock seconds] - $start}]
    set log [slurp [file join $base band_$frequency.log]]
    dict set amplitude $frequency [dict get [parameters::figures $log band_amplitude_v] band_amplitude_v]
}

set low [dict get $amplitude 10]
set high [dict get $amplitude 100]
set lines [list \
    "transistor channel at tt, 20 fF, Cp = 0, core extracted" \
    "each amplitude is the output over 100 us at the peak of a sine that starts at the carrier's return (200 us), less the output over the 10 us before it" \
    [format "amplitude_100hz_v = %.6f" $high] \
    [format "amplitude_10hz_v = %.6f" $low] \
    [format "gain_10hz_db = %.4f" [expr {20.0 * log10($low / $high)}]] \
    "run_100hz_s = [dict get $seconds 100]" \
    "run_10hz_s = [dict get $seconds 10]"]
spit [file join $base result.txt] [join $lines \n]\n
puts [join $lines \n]
