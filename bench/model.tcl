# model testbench: block testbenches give the model's parameters at this corner, the model runs in
# Verilator, and the transistor channel runs at 20 fF and 100 Hz and from enable with offsets injected
# for the comparisons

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

# Three shells side by side, one thread each: the multiplier's two decks, the static and loop decks and
# then the transistor channel, and the acquisition. The model's parameters need the first four decks.
set groups {
    {model_multiplier model_chop}
    {model_static model_loop model_channel}
    {model_acquire}
}
foreach names $groups {
    set script {}
    foreach name $names {
        deck $name
        lappend script "ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status"
    }
    exec sh -c "cd '$folder' && [join $script {; }]" &
}

proc await {names} {
    global folder
    foreach name $names {
        while {![file exists [file join $folder $name.status]]} { after 500 }
    }
}

set wanted {
    model_static     {fe_gain fe_hp_hz lp_hz buf_gain kc comp_fast comp_track buf_low buf_high
                      kc_signal_re kc_signal_im kc_effect_re kc_effect_im}
    model_loop       {loop_slew_positive loop_slew_negative loop_final_positive_v loop_final_negative_v
                      drag_zero_slew drag_free_slew drag_corn_early_v drag_corn_late_v
                      off_early_v off_middle_v off_late_v}
    model_multiplier {mult_small_v mult_large_v}
    model_chop       {mult_chop_v comp_null_v}
    model_channel    {channel_carrier_at_us channel_peak_at_us}
    model_acquire    {acquire_start_at_us acquire_step_at_us acquire_stop_at_us acquire_step_v}
}
set measured [dict create]
proc collect {names} {
    global folder wanted measured
    await $names
    foreach name $names {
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
}

proc waveform {path column} {
    if {![file exists $path]} {
        puts stderr "model testbench: no $path"
        exit 1
    }
    if {[catch {parameters::waveform [slurp $path] $column} wave]} {
        puts stderr "model testbench: $path: $wave"
        exit 1
    }
    return $wave
}

proc stop {message} {
    puts stderr "model testbench: $message"
    exit 1
}

if {[catch {model::build $folder {} verilator} message]} { stop $message }
collect {model_static model_loop model_multiplier model_chop}

# Multiplier from its two amplitudes, and the share of it that a chopped 2 mV imbalance keeps. The
# compensator's range, its limit, the loop's sign, and what corp and corn carry into the release of
# zero, come from the loop deck and the sign of the correction's effect at the signal input. A
# 500 ns step moves the 100 Hz gain by 0.003 dB against 250 ns.
if {[catch {
    lassign [parameters::fit_multiplier 5e-3 [dict get $measured mult_small_v] 31e-3 [dict get $measured mult_large_v]] mult_a mult_vs
    set kc_signed [parameters::signed_ratio [dict get $measured kc] \
        [dict get $measured kc_signal_re] [dict get $measured kc_signal_im] \
        [dict get $measured kc_effect_re] [dict get $measured kc_effect_im]]
    lassign [parameters::loop_figures \
        [dict get $measured loop_slew_positive] [dict get $measured loop_slew_negative] \
        [dict get $measured loop_final_positive_v] [dict get $measured loop_final_negative_v] \
        [dict get $measured comp_fast]] comp_range corr_limit comp_sign
    set loop_sign [parameters::loop_sign $kc_signed $comp_sign]
    set mult_chop [parameters::chop_share [dict get $measured mult_chop_v] 2e-3 $mult_a $mult_vs]
    lassign [parameters::corn_figures \
        [dict get $measured drag_zero_slew] [dict get $measured drag_free_slew] \
        [dict get $measured drag_corn_early_v] [dict get $measured drag_corn_late_v] 10e-6] comp_share corn_tau
    lassign [parameters::drift_fit [dict get $measured off_early_v] [dict get $measured off_middle_v] \
        [dict get $measured off_late_v] 26e-6 4e-6] off_start off_level off_tau
    # corp above corn's rest acts as corp - corn once corn returns, which counts against corr_v
    # where the correction's effect at the signal input is positive
    set off_sign [expr {$kc_signed > 0 ? -1.0 : 1.0}]
    set off_start [expr {$off_sign * $off_start}]
    set off_level [expr {$off_sign * $off_level}]
} message]} { stop $message }
set settings [dict create vdd $vdd mult_a $mult_a mult_vs $mult_vs mult_chop $mult_chop dt_ns 500.0 \
    comp_range $comp_range corr_limit $corr_limit comp_share $comp_share corn_tau $corn_tau \
    off_start $off_start off_level $off_level off_tau $off_tau loop_sign $loop_sign]
foreach name {fe_gain fe_hp_hz lp_hz buf_gain kc comp_fast comp_track buf_low buf_high} {
    dict set settings $name [dict get $measured $name]
}
dict set settings comp_null [dict get $measured comp_null_v]

# Band: fundamentals relative to 100 Hz, each frequency run once. The lower edge is searched with a
# 5 us step, one per half-period of the reference, against a 100 Hz reference at the same step;
# that makes the 100 s run at 0.01 Hz take about 20 s.
set low_settings [dict replace $settings dt_ns 5000.0]
set reference [model::gain $folder $settings 100 20]
set references [dict create $settings $reference $low_settings [model::gain $folder $low_settings 100 20]]
set relative [dict create]
proc relative {run frequency} {
    global folder references relative
    if {![dict exists $relative $run $frequency]} {
        dict set relative $run $frequency [expr {[model::gain $folder $run $frequency 20] / [dict get $references $run]}]
    }
    return [dict get $relative $run $frequency]
}
set band_low [model::find_edge [list relative $low_settings] 100.0 $model::low_end_hz $model::edge_steps]
set band_high [model::find_edge [list relative $settings] 100.0 $model::high_end_hz $model::edge_steps]

collect {model_channel model_acquire}

# gain: both outputs read the same way at the cosine's peak
set peak [expr {[dict get $measured channel_peak_at_us] * 1e-6}]
set figures [model::trace $folder $settings [file join $folder model_gain_trace.txt] \
    freq_hz 100 amp_ff 20 peak_us [dict get $measured channel_peak_at_us]]
set model_wave [waveform [file join $folder model_gain_trace.txt] 1]
set transistor_wave [waveform [file join $folder model_channel_out.txt] 1]
if {[catch {
    set model_amplitude [parameters::peak_amplitude $model_wave $peak [expr {[dict get $figures carrier_at_us] * 1e-6}]]
    set transistor_amplitude [parameters::peak_amplitude $transistor_wave $peak \
        [expr {[dict get $measured channel_carrier_at_us] * 1e-6}]]
    set gain_error [parameters::gain_error_db $model_amplitude $transistor_amplitude]
} message]} { stop $message }

# acquisition: the residual at the signal input in each reference period from the rise of bias_en,
# up to the transistors' gain step; the model's signal input is read directly
set step_at [expr {[dict get $measured acquire_step_at_us] * 1e-6}]
set stop_at [expr {[dict get $measured acquire_stop_at_us] * 1e-6}]
set dem [waveform [file join $folder model_acquire_dem.txt] 1]
set figures [model::trace $folder $settings [file join $folder model_acquire_trace.txt] \
    freq_hz 1000 amp_ff 0 offset_v 0.02 acq 0]
set model_vin [waveform [file join $folder model_acquire_trace.txt] 2]
if {[catch {
    set gain [expr {([parameters::mean $dem [expr {$step_at + 10e-6}] $stop_at] \
        - [parameters::mean $dem [expr {$step_at - 40e-6}] $step_at]) / [dict get $measured acquire_step_v]}]
    set transistor_acquire [parameters::settle_time $dem [expr {[dict get $measured acquire_start_at_us] * 1e-6}] \
        $step_at 10e-6 $gain 1e-3]
    set model_acquire [parameters::settle_time $model_vin [expr {[dict get $figures bias_on_at_us] * 1e-6}] \
        $step_at 10e-6 1.0 1e-3]
} message]} { stop $message }

foreach {name value} $settings {
    puts "$name = $value"
}
puts "correction_sign = [expr {$kc_signed > 0 ? 1 : -1}]"
puts "compensator_sign = $comp_sign"
puts "model_fundamental_v = $reference"
puts "model_amplitude_v = $model_amplitude"
puts "transistor_amplitude_v = $transistor_amplitude"
puts "gain_error_db = $gain_error"
puts "band_low_hz = $band_low"
puts "band_high_hz = $band_high"
puts [format "low_end_gain_db = %.4f" [expr {20 * log10([relative $low_settings $model::low_end_hz])}]]
if {$band_low == $model::low_end_hz} {
    puts "the lower edge lies below $model::low_end_hz Hz, the lowest frequency run; band_low_hz is that bound"
}
puts [format "acquire_input_gain = %.6g" $gain]
puts [format "acquire_model_residual_mv = %.6f" [expr {1e3 * [dict get $model_acquire residual]}]]
puts [format "acquire_transistor_residual_mv = %.6f" [expr {1e3 * [dict get $transistor_acquire residual]}]]
set settled 1
foreach {name result} [list model $model_acquire transistor $transistor_acquire] {
    if {[dict get $result settled]} {
        puts [format "acquire_${name}_us = %.3f" [expr {1e6 * [dict get $result time]}]]
    } else {
        puts "the $name's residual at the signal input was still outside 1 mV at [expr {$step_at * 1e6}] us"
        set settled 0
    }
}
# A loop that does not settle has no acquisition time, and the comparison fails.
if {$settled} {
    puts [format "acquire_error_pct = %.3f" [parameters::error_pct [dict get $model_acquire time] [dict get $transistor_acquire time]]]
} else {
    puts "acquire_error_pct = 100"
}
