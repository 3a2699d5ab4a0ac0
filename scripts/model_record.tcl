#!/usr/bin/env tclsh
# The model's gain from 1 Hz to 10 kHz and its linearity from -40 to +40 fF at each corner, with the
# parameters that the model testbench measures there, and the transistor channel at 10, 30 and 40 fF
# at tt beside the testbench's own 20 fF. Results in build/records/model; plots in doc/.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root model parameters.tcl]
source [file join $root model model.tcl]
set base [file join $root build records model]
file mkdir $base
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]
set corners {tt ss_cold ff_hot}
set frequencies {1 2 5 10 20 50 100 200 500 1000 1500 2000 3000 5000 10000}
set amplitudes {-40 -35 -30 -25 -20 -15 -10 -5 5 10 15 20 25 30 35 40}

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

# the model testbench at each corner, which prints the parameters it measured
set names [dict keys $model::defaults]
foreach corner $corners {
    exec signoff sim signoff/spanull.toml model -j $jobs --corner $corner --out [file join build records model $corner] >@ stdout 2>@ stderr
    set folder [file join $base $corner spec model $corner]
    set settings($corner) [parameters::figures [slurp [file join $folder command.log]] $names]
    set measured($corner) [parameters::figures [slurp [file join $folder command.log]] {transistor_amplitude_v model_amplitude_v}]
}

# the gain testbench's measure, on the transistors' and the model's output alike
proc peak_reading {wave_path carrier_us peak_us} {
    set wave [parameters::waveform [slurp $wave_path] 1]
    return [parameters::peak_amplitude $wave [expr {$peak_us * 1e-6}] [expr {$carrier_us * 1e-6}]]
}

# transistor channel at 10, 30 and 40 fF at tt, with the testbench's header and netlist
set folder [file join $base tt spec model tt]
set deck [slurp [file join $folder model_channel.sp]]
set runs {}
foreach peak {10 30 40} {
    set text [string map [list " dcpeak=20" " dcpeak=$peak" model_channel_out.txt channel_${peak}_out.txt] $deck]
    if {$text eq $deck} { error "the channel deck has no dcpeak=20" }
    spit [file join $folder channel_$peak.sp] $text
    lappend runs channel_$peak
}
set env(SPICE_USERINIT_DIR) [file join $base tt spice]
exec sh -c "cd '$folder' && printf '%s\\n' $runs | xargs -P 3 -I @ sh -c 'ngspice -b @.sp > @.log 2>&1'"
set transistor [dict create 20 [dict get $measured(tt) transistor_amplitude_v]]
foreach peak {10 30 40} {
    set times [parameters::figures [slurp [file join $folder channel_$peak.log]] {channel_carrier_at_us channel_peak_at_us}]
    dict set transistor $peak [peak_reading [file join $folder channel_${peak}_out.txt] \
        [dict get $times channel_carrier_at_us] [dict get $times channel_peak_at_us]]
}

# the model alone
set lines {}
set gain_data {}
set linearity_data {}
foreach corner $corners {
    set dir [file join $base $corner model]
    model::build $dir
    set reference [model::gain $dir $settings($corner) 100 20]
    lappend lines "## $corner" "" "| Frequency (Hz) | Gain against 100 Hz (dB) |" "|---|---|"
    foreach frequency $frequencies {
        set relative [expr {20 * log10([model::gain $dir $settings($corner) $frequency 20] / $reference)}]
        lappend lines [format "| %g | %.3f |" $frequency $relative]
        lappend gain_data [format "%s %g %.4f" $corner $frequency $relative]
    }
    lappend lines "" "| dC (fF) | Output at 100 Hz (V) | Against a straight line through 5 fF (%) |" "|---|---|---|"
    set result [model::linearity $dir $settings($corner) $amplitudes]
    set slope [expr {[dict get $result 5] / 5.0}]
    foreach amplitude $amplitudes {
        set value [dict get $result $amplitude]
        lappend lines [format "| %g | %.4f | %.2f |" $amplitude $value [expr {100.0 * ($value / ($slope * $amplitude) - 1.0)}]]
        lappend linearity_data [format "%s %g %.5f" $corner $amplitude $value]
    }
    lappend lines ""
}
lappend lines "## Transistor channel at tt against the model" "" \
    "Both figures are the output at the cosine's peak less its rest level, over the same windows. At" \
    "40 fF both sit at the output limit, which the model takes from the transistors, so only 10 to" \
    "30 fF compare the compression." "" \
    "| dC (fF) | Transistors (V) | Model (V) | Difference (dB) |" "|---|---|---|---|"
set dir [file join $base tt model]
foreach peak {10 20 30 40} {
    set trace [file join $dir peak_$peak.txt]
    set figures [model::trace $dir $settings(tt) $trace freq_hz 100 amp_ff $peak allow_clip 1 peak_us 950]
    set model_value [peak_reading $trace [dict get $figures carrier_at_us] 950]
    set value [dict get $transistor $peak]
    lappend lines [format "| %d | %.4f | %.4f | %.3f |" $peak $value $model_value [parameters::gain_error_db $model_value $value]]
    lappend linearity_data [format "transistors %g %.5f" $peak $value]
}
spit [file join $base result.md] [join $lines \n]\n
spit [file join $base gain.dat] [join $gain_data \n]\n
spit [file join $base linearity.dat] [join $linearity_data \n]\n
puts [join $lines \n]

# datasheet plots
set plot [string map [list @BASE@ $base @DOC@ [file join $root doc]] {
set terminal pngcairo size 640,380 font ",10" rounded noenhanced
set grid
set key bottom left
set output "@DOC@/model_gain.png"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "gain against 100 Hz (dB)"
set yrange [-12:2]
plot for [corner in "tt ss_cold ff_hot"] "< grep '^".corner." ' @BASE@/gain.dat" using 2:3 with linespoints title corner
unset logscale x
set output "@DOC@/model_linearity.png"
set key top left
set xlabel "dC (fF)"
set ylabel "output at 100 Hz about mid-supply (V)"
set yrange [*:*]
plot for [corner in "tt ss_cold ff_hot"] "< grep '^".corner." ' @BASE@/linearity.dat" using 2:3 with linespoints title corner." (model, fundamental)", \
     "< grep '^transistors ' @BASE@/linearity.dat" using 2:3 with points pt 7 ps 1.2 title "tt (transistors, peak)"
}]
spit [file join $base plots.gp] $plot
exec gnuplot [file join $base plots.gp]
puts "wrote doc/model_gain.png and doc/model_linearity.png"
