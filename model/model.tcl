package provide spanull_model 1.0

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the model's own parameter defaults, as in spanull_channel_model
    variable defaults {
        vdd 1.8 fe_gain 1.54e-3 fe_hp_hz 0.2 mult_a 0.6 mult_vs 0.07 mult_chop 0.7 lp_hz 2400.0 kc 0.1
        comp_fast 5.0e4 comp_track 5.0 comp_null 0.0 comp_range 0.25 corr_limit 0.6 comp_share 0.89 corn_tau 9.0e-6
        off_start 0.0 off_level 0.0 off_tau 8.0e-5 loop_sign -1.0
        buf_gain 2.1 buf_low 0.02 buf_high 1.78 dt_ns 250.0
    }
    variable stimulus {freq_hz 100.0 amp_ff 20.0 offset_v 0.0 acq 0 peak_us 0.0 allow_clip 0}

    variable figures {
        freq_hz amp_ff ready_us window_start_us window_periods window_samples amplitude_v signed_v
        phase_deg offset_mv residual_mv corr_v out_min_v out_max_v
    }

    # Each band edge is searched on log frequency from 100 Hz to the far end of its bracket, in
    # 7 steps that leave a last interval about 1.04 times wide for the interpolation. The upper
    # edge is set by the low-pass corner (1.45 to 3 kHz), well inside 20 kHz. A run lasts at
    # least one signal period, so the run at the lower end simulates 100 s of the channel, which
    # at a 500 ns step takes about 3 minutes in the Verilator build and an hour and a half in Icarus,
    # and at a 5 us step about 35 s in Verilator.
    variable reference_hz 100.0
    variable low_end_hz 0.01
    variable high_end_hz 20000.0
    variable edge_steps 7
}

# settings

proc model::settings {params args} {
    variable defaults
    variable stimulus
    set merged [dict merge $defaults $stimulus]
    foreach {name value} [concat $params $args] {
        if {![dict exists $merged $name]} {
            error "unknown model setting $name"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "model setting $name is not a finite number: $value"
        }
        dict set merged $name $value
    }
    return $merged
}

proc model::plusargs {settings} {
    set arguments {}
    dict for {name value} $settings {
        if {$name eq "allow_clip"} {
            if {$value} { lappend arguments +allow_clip }
        } else {
            lappend arguments +$name=$value
        }
    }
    return $arguments
}

# output of one testbench run

proc model::parse {text {names {}}} {
    variable figures
    if {$names eq {}} { set names $figures }
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {model error:\s*(.*)$} $line -> message]} {
            error "model error: $message"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "unparsed line in model output: $line"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "figure $name is not a finite number: $value"
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing from model output"
        }
    }
    return $found
}

# band edges

# Frequency at which the gain crosses target between two points, with the gain in dB taken as
# linear in log frequency. Gains are ratios to the passband gain.
proc model::edge_between {f1 g1 f2 g2 {target 0.7071067811865476}} {
    foreach value [list $f1 $g1 $f2 $g2 $target] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
            error "edge_between needs positive finite numbers, got $value"
        }
    }
    if {$f1 == $f2} {
        error "edge_between needs two different frequencies"
    }
    set y1 [expr {20.0 * log10($g1)}]
    set y2 [expr {20.0 * log10($g2)}]
    set yt [expr {20.0 * log10($target)}]
    if {($y1 - $yt) * ($y2 - $yt) > 0 || $y1 == $y2} {
        error "gain does not cross $target between $f1 Hz ($g1) and $f2 Hz ($g2)"
    }
    set x1 [expr {log($f1)}]
    set x2 [expr {log($f2)}]
    return [expr {exp($x1 + ($yt - $y1) * ($x2 - $x1) / ($y2 - $y1))}]
}

# Bisection on log frequency between a passband point and the far end of a bracket, with
# gain_command called as {*}$gain_command frequency for the gain relative to the passband.
# Where the far end is still within the target, it is returned as the bound on the edge.
proc model::find_edge {gain_command inside outside steps {target 0.7071067811865476}} {
    set g_in [{*}$gain_command $inside]
    set g_out [{*}$gain_command $outside]
    if {$g_in < $target} {
        error "gain at $inside Hz is $g_in, already outside the band"
    }
    if {$g_out >= $target} {
        return $outside
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($inside * $outside)}]
        set g_middle [{*}$gain_command $middle]
        if {$g_middle >= $target} {
            set inside $middle
            set g_in $g_middle
        } else {
            set outside $middle
            set g_out $g_middle
        }
    }
    return [edge_between $inside $g_in $outside $g_out $target]
}

# Icarus, or Verilator where runs are long

# Verilator runs the same sources about 35 times faster than Icarus and printed the same figures to
# the last digit in a hand comparison at 1, 10 and 100 Hz; the delays are real numbers set at run
# time, which it can only warn about (ZERODLY).
proc model::build {dir {model_source {}} {engine icarus}} {
    variable root
    if {$model_source eq ""} {
        set model_source [file join $root model spanull_channel_model.sv]
    }
    set sources [list \
        [file join $root rtl spanull_sequencer.sv] \
        $model_source \
        [file join $root model spanull_model_tb.sv]]
    foreach source $sources {
        if {![file exists $source]} { error "model build: missing $source" }
    }
    file mkdir $dir
    set vvp [file join $dir spanull_model_tb.vvp]
    set binary [file join $dir spanull_model_tb]
    file delete $vvp $binary
    switch -- $engine {
        icarus {
            set image $vvp
            set command [list iverilog -g2012 -o $image {*}$sources]
        }
        verilator {
            set image $binary
            set work [file join $dir verilator]
            file delete -force $work
            set command [list verilator --binary -j 1 --timing -Wno-ZERODLY --top-module spanull_model_tb \
                -Mdir $work -o [file normalize $image] {*}$sources]
        }
        default { error "model build: unknown engine $engine" }
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model build failed: $output"
    }
    if {![file exists $image]} {
        error "model build wrote no $image: $output"
    }
    return $image
}

# A trace, where given, is a file of every step's time, output and signal input.
proc model::run {dir params args} {
    set trace {}
    if {[llength $args] % 2 && [string match +trace=* [lindex $args end]]} {
        set trace [lindex $args end]
        set args [lrange $args 0 end-1]
    }
    set vvp [file join $dir spanull_model_tb.vvp]
    set binary [file join $dir spanull_model_tb]
    if {[file exists $binary]} {
        set command [list $binary +verilator+quiet]
    } elseif {[file exists $vvp]} {
        set command [list vvp -n $vvp]
    } else {
        error "model run: no model image in $dir, build it first"
    }
    set settings [settings $params {*}$args]
    if {[catch {exec {*}$command {*}[plusargs $settings] {*}$trace 2>@1} output options]} {
        set reason [lindex [dict get $options -errorcode] 0]
        if {[regexp -line {model error:.*$} $output message]} {
            error $message
        }
        error "model run failed ($reason): [string range $output 0 2000]"
    }
    # Verilator's own line at $finish
    regsub -all -line {^- \S+:[0-9]+: Verilog \$finish$} $output {} output
    return [parse $output]
}

proc model::trace {dir params path args} {
    return [run $dir $params {*}$args +trace=$path]
}

proc model::gain {dir params freq_hz {amp_ff 20.0}} {
    return [dict get [run $dir $params freq_hz $freq_hz amp_ff $amp_ff] amplitude_v]
}

proc model::relative_gain {dir params reference_hz reference freq_hz} {
    if {$freq_hz == $reference_hz} { return 1.0 }
    return [expr {[gain $dir $params $freq_hz] / $reference}]
}

# Full-scale record at 100 Hz. Each point is the fundamental's amplitude, negative where the
# output is in antiphase with the stimulus, so a negative dC gives a negative value. Clipping
# is allowed here because it belongs to the large-signal record.
proc model::linearity {dir params amps} {
    variable reference_hz
    set record {}
    foreach amp $amps {
        set figures [run $dir $params freq_hz $reference_hz amp_ff $amp allow_clip 1]
        lappend record $amp [dict get $figures signed_v]
    }
    return $record
}
