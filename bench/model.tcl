# model testbench: block testbenches give the model's parameters at this corner, the model runs in
# Icarus, and the transistor channel runs at 20 fF and 100 Hz for the comparison

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model testbench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
source [file join $root model parameters.tcl]
source [file join $root model model.tcl]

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

# each deck gets the corner's header and netlist after its title line
proc deck {name} {
    global root folder vdd env
    set lines [split [slurp [file join $root bench $name.sp]] \n]
    set include [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
        ".include $root/cells/spanull.spice" \
        ".include $folder/sequencer_cosim.spice" \
        ".include $root/bench/sensor.spice" \
        ".param vdd=$vdd"]
    set text [join [list [lindex $lines 0] {*}$include {*}[lrange $lines 1 end]] \n]
    set text [string map [list ".include stimulus.spice" ".include $root/bench/stimulus.spice"] $text]
    spit [file join $folder $name.sp] $text
}

spit [file join $folder sequencer_cosim.spice] \
    [string map [list {$ROOT} $root] [slurp [file join $root bench sequencer_cosim.spice]]]

# the three decks run side by side, one thread each
set decks {model_static model_multiplier model_channel}
set running {}
foreach name $decks {
    deck $name
    lappend running $name [exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status" &]
}

model::build $folder
foreach {name pid} $running {
    while {![file exists [file join $folder $name.status]]} { after 500 }
}

set wanted {
    model_static     {fe_gain fe_hp_hz lp_hz buf_gain kc comp_fast comp_track buf_low buf_high}
    model_multiplier {mult_small_v mult_large_v}
    model_channel    {channel_amplitude_v}
}
set measured [dict create]
foreach name $decks {
    set log [slurp [file join $folder $name.log]]
    set status [string trim [slurp [file join $folder $name.status]]]
    if {$status ne "0" || [regexp -line {^Error.*$} $log error]} {
        puts stderr "model testbench: $name failed: [expr {$status ne "0" ? "exit $status" : $error}]"
        exit 1
    }
    # an operating point from ngspice's transient fallback can leave a node unsettled
    if {[regexp -line {^Note: Transient op finished.*$} $log]} {
        puts stderr "model testbench: $name found its operating point only through the transient fallback"
        exit 1
    }
    if {[catch {parameters::figures $log [dict get $wanted $name]} figures]} {
        puts stderr "model testbench: $name: $figures"
        exit 1
    }
    set measured [dict merge $measured $figures]
}

# multiplier from its two amplitudes, the rest as measured; a 500 ns step moves the 100 Hz gain
# by 0.003 dB against 250 ns and halves the Icarus time
lassign [parameters::fit_multiplier 5e-3 [dict get $measured mult_small_v] 31e-3 [dict get $measured mult_large_v]] mult_a mult_vs
set settings [dict create vdd $vdd mult_a $mult_a mult_vs $mult_vs dt_ns 500.0]
foreach name {fe_gain fe_hp_hz lp_hz buf_gain kc comp_fast comp_track buf_low buf_high} {
    dict set settings $name [dict get $measured $name]
}

# gains relative to 100 Hz, each frequency run once
set reference [model::gain $folder $settings 100 20]
set relative [dict create]
proc relative {frequency} {
    global folder settings reference relative
    if {![dict exists $relative $frequency]} {
        dict set relative $frequency [expr {[model::gain $folder $settings $frequency 20] / $reference}]
    }
    return [dict get $relative $frequency]
}
set band_low [model::find_edge relative 100.0 $model::low_end_hz $model::edge_steps]
set band_high [model::find_edge relative 100.0 $model::high_end_hz $model::edge_steps]
set transistor_amplitude [dict get $measured channel_amplitude_v]

foreach {name value} $settings {
    puts "$name = $value"
}
puts "model_amplitude_v = $reference"
puts "transistor_amplitude_v = $transistor_amplitude"
puts "gain_error_db = [parameters::gain_error_db $reference $transistor_amplitude]"
puts "band_low_hz = $band_low"
puts "band_high_hz = $band_high"
puts [format "low_end_gain_db = %.4f" [expr {20 * log10([relative $model::low_end_hz])}]]
if {$band_low == $model::low_end_hz} {
    puts "the lower edge lies below $model::low_end_hz Hz, the lowest frequency run; band_low_hz is that bound"
}
