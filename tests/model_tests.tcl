#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root model parameters.tcl]

set cases [file join $root tests cases]
set work [file join $root build model_tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0

# A case body returns "" on a pass and the reason otherwise. An error raised by the body is a failure.
proc case {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} reason]} {
        set reason "error: $reason"
    }
    if {$reason eq ""} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $reason"
    }
}

# the body must raise an error whose message matches pattern
proc rejects {name pattern body} {
    global passed failed
    if {![catch {uplevel 1 $body} reason]} {
        incr failed
        puts "FAIL  $name: accepted, returned $reason"
    } elseif {![regexp -- $pattern $reason]} {
        incr failed
        puts "FAIL  $name: wrong error: $reason"
    } else {
        incr passed
        puts "pass  $name"
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return "" }
    return "$value, expected $expected within $tolerance"
}

proc near_relative {value expected tolerance} {
    return [near $value $expected [expr {abs($expected) * $tolerance}]]
}

# synthetic first-order responses
proc low_pass {corner frequency} {
    expr {1.0 / sqrt(1.0 + ($frequency / $corner) ** 2)}
}
proc high_pass {corner frequency} {
    expr {1.0 / sqrt(1.0 + ($corner / $frequency) ** 2)}
}
proc relative {response corner reference frequency} {
    global evaluations
    incr evaluations
    expr {[$response $corner $frequency] / [$response $corner $reference]}
}

# output of one run

case "parse: good block" {
    set figures [model::parse [slurp [file join $cases model_output_good.txt]]]
    set reason ""
    foreach {name expected} {amplitude_v 0.341845011 signed_v -0.341845011 ready_us 355.0 offset_mv 0.0125 residual_mv -0.00025 corr_v 0.0997546} {
        if {[dict get $figures $name] != $expected} {
            append reason "$name = [dict get $figures $name], expected $expected; "
        }
    }
    set reason
}
rejects "parse: garbled figure" {unparsed line in model output: amplitude_v = 0.3418 V} {
    model::parse [slurp [file join $cases model_output_garbled.txt]]
}
rejects "parse: missing figure" {residual_mv missing} {
    model::parse [slurp [file join $cases model_output_missing.txt]]
}
rejects "parse: model error line" {model error: ready not raised} {
    model::parse [slurp [file join $cases model_output_error.txt]]
}
rejects "parse: line that is not a figure" {unparsed line.*VCD info} {
    model::parse [slurp [file join $cases model_output_chatter.txt]]
}
rejects "parse: figure printed twice" {ready_us printed twice} {
    model::parse "[slurp [file join $cases model_output_good.txt]]ready_us = 360.0\n"
}
rejects "parse: not a number" {offset_mv is not a finite number} {
    model::parse [string map {"offset_mv = 0.012500" "offset_mv = nan"} [slurp [file join $cases model_output_good.txt]]]
}

# settings

case "settings: defaults match the model's parameters" {
    set text [slurp [file join $root model spanull_channel_model.sv]]
    set reason ""
    set count 0
    foreach {all name value} [regexp -all -inline {parameter real (\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        if {$name eq "carrier_hz"} continue
        incr count
        if {![dict exists $model::defaults $name]} {
            append reason "$name has no default; "
        } elseif {[dict get $model::defaults $name] != $value} {
            append reason "$name is [dict get $model::defaults $name], the model has $value; "
        }
    }
    if {$count != [dict size $model::defaults]} {
        append reason "the model has $count parameters, the defaults [dict size $model::defaults]"
    }
    set reason
}
case "settings: given values override defaults" {
    set settings [model::settings {lp_hz 1450.0 mult_a 0.87} freq_hz 1000]
    set reason ""
    foreach {name expected} {lp_hz 1450.0 mult_a 0.87 freq_hz 1000 kc 0.1 amp_ff 20.0} {
        if {[dict get $settings $name] != $expected} {
            append reason "$name = [dict get $settings $name], expected $expected; "
        }
    }
    set reason
}
rejects "settings: unknown name" {unknown model setting lp_corner} {
    model::settings {lp_corner 2400}
}
rejects "settings: value not a number" {mult_vs is not a finite number} {
    model::settings {mult_vs 70m}
}
rejects "settings: value infinite" {fe_gain is not a finite number} {
    model::settings {fe_gain Inf}
}

# edge interpolation

set fc 2400.0
case "edge_between: low-pass, ascending" {
    near_relative [model::edge_between 2300.0 [low_pass $fc 2300.0] 2500.0 [low_pass $fc 2500.0]] $fc 1e-3
}
case "edge_between: low-pass, descending" {
    near_relative [model::edge_between 2500.0 [low_pass $fc 2500.0] 2300.0 [low_pass $fc 2300.0]] $fc 1e-3
}
case "edge_between: high-pass, ascending" {
    near_relative [model::edge_between 2.9 [high_pass 3.0 2.9] 3.1 [high_pass 3.0 3.1]] 3.0 1e-3
}
case "edge_between: high-pass, descending" {
    near_relative [model::edge_between 3.1 [high_pass 3.0 3.1] 2.9 [high_pass 3.0 2.9]] 3.0 1e-3
}
case "edge_between: corner twice as high is told apart" {
    set edge [model::edge_between 4600.0 [low_pass 4800.0 4600.0] 5000.0 [low_pass 4800.0 5000.0]]
    expr {[near_relative $edge $fc 1e-3] eq "" ? "$edge Hz taken for $fc Hz" : ""}
}
rejects "edge_between: gains with swapped sign in dB" {does not cross} {
    model::edge_between 2300.0 [expr {1.0 / [low_pass $fc 2300.0]}] 2500.0 [expr {1.0 / [low_pass $fc 2500.0]}]
}
rejects "edge_between: both points inside the band" {does not cross} {
    model::edge_between 1000.0 [low_pass $fc 1000.0] 2000.0 [low_pass $fc 2000.0]
}
rejects "edge_between: negative gain" {positive finite numbers} {
    model::edge_between 2300.0 -0.72 2500.0 0.69
}
rejects "edge_between: garbled frequency" {positive finite numbers} {
    model::edge_between 2300.0 0.72 2.5k 0.69
}

# bisection on synthetic responses

case "find_edge: first-order low-pass at 2400 Hz, against 100 Hz" {
    set evaluations 0
    set edge [model::find_edge [list relative low_pass 2400.0 100.0] 100.0 20000.0 7]
    set expected [expr {2400.0 * sqrt(1.0 + 2.0 * (100.0 / 2400.0) ** 2)}]
    set reason [near_relative $edge $expected 1e-3]
    if {$evaluations != 9} { append reason "$evaluations evaluations, expected 9" }
    set reason
}
case "find_edge: first-order high-pass at 3 Hz, against 100 Hz" {
    set edge [model::find_edge [list relative high_pass 3.0 100.0] 100.0 1.0 7]
    near_relative $edge [expr {3.0 / sqrt(1.0 + 2.0 * (3.0 / 100.0) ** 2)}] 1e-3
}
case "find_edge: high-pass at 6 Hz is told apart from 3 Hz" {
    set edge [model::find_edge [list relative high_pass 6.0 100.0] 100.0 1.0 7]
    set expected [expr {6.0 / sqrt(1.0 + 2.0 * (6.0 / 100.0) ** 2)}]
    expr {[near_relative $edge 3.0 1e-2] eq "" ? "$edge Hz taken for 3 Hz" : [near_relative $edge $expected 1e-3]}
}
case "find_edge: high-pass at 0.3 Hz gives the bracket's end" {
    set evaluations 0
    set edge [model::find_edge [list relative high_pass 0.3 100.0] 100.0 1.0 7]
    set reason [expr {$edge == 1.0 ? "" : "$edge, expected 1.0"}]
    if {$evaluations != 2} { append reason "$evaluations evaluations, expected 2" }
    set reason
}
rejects "find_edge: reference outside the band" {already outside the band} {
    model::find_edge [list relative low_pass 50.0 10.0] 100.0 20000.0 7
}

# compiled model at default parameters

# Hand calculation. The front end gives a carrier of peak a = fe_gain dC. Demodulated by the
# reference, the multiplier gives on average
#   g(a) = mult_a / pi * integral over 0..pi of tanh(a sin(theta) / mult_vs),
# which for small a is mult_a (2/pi) a / mult_vs. With dC a sine of peak amp_ff, the output's
# fundamental is
#   b1 = 1 / pi * integral over 0..2 pi of g(fe_gain amp_ff sin(phi)) sin(phi),
# then the low-pass magnitude at the frequency and the buffer gain follow. Both integrals are
# midpoint sums, which converge fast for these smooth periodic integrands.
proc hand_amplitude {amp_ff freq_hz} {
    set s [model::settings {}]
    set pi [expr {acos(-1.0)}]
    set n 200
    set b1 0.0
    for {set j 0} {$j < $n} {incr j} {
        set phi [expr {2.0 * $pi * ($j + 0.5) / $n}]
        set a [expr {[dict get $s fe_gain] * $amp_ff * sin($phi)}]
        set g 0.0
        for {set k 0} {$k < $n} {incr k} {
            set g [expr {$g + tanh($a * sin($pi * ($k + 0.5) / $n) / [dict get $s mult_vs])}]
        }
        set g [expr {[dict get $s mult_a] * $g / $n}]
        set b1 [expr {$b1 + 2.0 * $g * sin($phi) / $n}]
    }
    set lp [expr {1.0 / sqrt(1.0 + ($freq_hz / [dict get $s lp_hz]) ** 2)}]
    return [expr {[dict get $s buf_gain] * $lp * $b1}]
}

if {[catch {model::build [file join $work default]} reason]} {
    incr failed
    puts "FAIL  build: $reason"
} else {
    set dir [file join $work default]

    set main {}
    case "run: 20 fF at 100 Hz against the hand calculation" {
        set main [model::run $dir {} freq_hz 100 amp_ff 20]
        set expected [hand_amplitude 20 100]
        puts "      amplitude_v [dict get $main amplitude_v], hand calculation [format %.6f $expected]"
        near_relative [dict get $main amplitude_v] $expected 0.01
    }
    case "run: phase of the low-pass at 100 Hz" {
        near [dict get $main phase_deg] [expr {-atan(100.0 / 2400.0) * 180.0 / acos(-1.0)}] 0.05
    }
    case "run: ready 355 us after enable at acq 0" {
        near [dict get $main ready_us] 355.0 0.5
    }
    case "run: ready 40 us later at acq 1" {
        near [dict get [model::run $dir {} freq_hz 1000 amp_ff 0 acq 1] ready_us] 395.0 0.5
    }
    case "linearity: -20 fF gives the negative of 20 fF" {
        set record [model::linearity $dir {} {-20}]
        near [dict get $record -20] [expr {-[dict get $main amplitude_v]}] 1e-6
    }

    # The output mean cannot show the loop on its own. An offset ahead of the quad is chopped to
    # the carrier and leaves the output at mid-supply even with the loop dead, so the null is
    # judged on the imbalance left at the signal input.
    set null {}
    case "null: +10 mV offset, output within 1 mV of mid-supply" {
        set null [model::run $dir {} freq_hz 1000 amp_ff 0 offset_v 0.01]
        near [dict get $null offset_mv] 0.0 1.0
    }
    case "null: +10 mV offset, under 0.1 mV left at the signal input" {
        near [dict get $null residual_mv] 0.0 0.1
    }

    case "band: upper edge of the default model" {
        set reference [dict get $main amplitude_v]
        set edge [model::find_edge [list model::relative_gain $dir {} 100.0 $reference] 100.0 20000.0 7]
        puts "      upper edge [format %.1f $edge] Hz"
        near_relative $edge [expr {2400.0 * sqrt(1.0 + 2.0 * (100.0 / 2400.0) ** 2)}] 5e-3
    }

    rejects "run: output clipped at 200 fF" {model error: output clipped} {
        model::run $dir {} freq_hz 1000 amp_ff 200
    }
    # Hand calculation at the cosine's peak: the output held at dC = 20 fF, through the buffer and
    # the low-pass's lag at 100 Hz, and averaged over the 100 us window; the rest level is vdd/2.
    case "peak: 20 fF cosine at 100 Hz, read as the gain testbench reads it" {
        set trace [file join $dir peak.txt]
        set figures [model::trace $dir {} $trace freq_hz 100 amp_ff 20 peak_us 950]
        set s [model::settings {}]
        set pi [expr {acos(-1.0)}]
        set a [expr {[dict get $s fe_gain] * 20.0}]
        set g 0.0
        for {set k 0} {$k < 400} {incr k} {
            set g [expr {$g + tanh($a * sin($pi * ($k + 0.5) / 400) / [dict get $s mult_vs])}]
        }
        set g [expr {[dict get $s mult_a] * $g / 400}]
        set phase [expr {atan(100.0 / [dict get $s lp_hz])}]
        set window [expr {$pi * 100 * 100e-6}]
        set expected [expr {[dict get $s buf_gain] * $g * cos($phase) ** 2 * sin($window) / $window}]
        set amplitude [parameters::peak_amplitude [parameters::waveform [slurp $trace] 1] 950e-6 \
            [expr {[dict get $figures carrier_at_us] * 1e-6}]]
        puts "      peak amplitude [format %.6f $amplitude], hand calculation [format %.6f $expected]"
        near_relative $amplitude $expected 0.005
    }
    case "peak: carrier back 200 us and bias on 30 us after time zero at acq 0" {
        set reason [near [dict get $figures carrier_at_us] 200.0 1e-6]
        append reason [near [dict get $figures bias_on_at_us] 30.0 1e-6]
    }

    # Hand calculation of the acquisition, vin = 20 mV - kc corr. The quad chops mult_a tanh(vin /
    # mult_vs) with the reference (high for the first 5 us), the low-pass follows that from time
    # zero, and up - un is mult_chop of it plus the rest of the low-pass. Zero is high from time
    # zero, and until bias_en rises at 30 us the move that corp and corn share drifts from
    # off_start toward off_level. Fast mode then moves both by comp_share of the integrator's
    # drive, which runs on up - un less comp_null, while corn bleeds the move away over
    # corn_tau / (1 - comp_share). Once zero falls two
    # periods later, corn's return over corn_tau adds the move to the correction. Each reference
    # period's mean is taken from the same Euler steps. Returns the time to 1 mV from bias_en.
    proc hand_acquisition {params} {
        set s [model::settings $params]
        dict with s {}
        set pi [expr {acos(-1.0)}]
        set step 1e-8
        set corr 0.0
        set shared $off_start
        set lowpass 0.0
        set last 0.0
        set sum 0.0
        set rate [expr {$comp_fast * $comp_range}]
        for {set n 0} {$n < 24000} {incr n} {
            set t [expr {($n + 0.5) * $step}]
            set reference [expr {int($t / 5e-6) % 2 ? -1.0 : 1.0}]
            set vin [expr {0.02 - $kc * $corr}]
            if {$n >= 3000} {
                set sum [expr {$sum + $vin}]
                if {$n % 1000 == 999} {
                    if {abs($sum / 1000) >= 1e-3} { set last [expr {($n + 1) * $step - 30e-6}] }
                    set sum 0.0
                }
            }
            set source [expr {$mult_a * tanh($vin / $mult_vs) * $reference}]
            set lowpass [expr {$lowpass + $step * 2.0 * $pi * $lp_hz * ($source - $lowpass)}]
            set u [expr {$mult_chop * $source + (1.0 - $mult_chop) * $lowpass}]
            set drive [expr {$step * $rate * tanh(($u * $reference - $comp_null) / $comp_range)}]
            if {$n >= 5000} {
                set corr [expr {$corr + $drive + $step * $shared / $corn_tau}]
                set shared [expr {$shared - $step * $shared / $corn_tau}]
            } elseif {$n >= 3000} {
                set shared [expr {$shared + $comp_share * $drive - $step * (1.0 - $comp_share) * $shared / $corn_tau}]
            } else {
                set shared [expr {$shared + $step * ($off_level - $shared) / $off_tau}]
            }
        }
        return $last
    }
    foreach {label params} {
        "default parameters" {}
        "corp drifting in power-down" {off_start -0.05 off_level -0.3 off_tau 60e-6}
        "fast loop settling 2 mV off zero" {comp_null -0.002}
    } {
        case "acquisition: 20 mV at the signal input, $label, read by the settling measure" {
            set trace [file join $dir acquire.txt]
            set figures [model::trace $dir $params $trace freq_hz 1000 amp_ff 0 offset_v 0.02 acq 0]
            set last [hand_acquisition $params]
            set result [parameters::settle_time [parameters::waveform [slurp $trace] 2] \
                [expr {[dict get $figures bias_on_at_us] * 1e-6}] 240e-6 10e-6 1.0 1e-3]
            puts "      settled [expr {[dict get $result time] * 1e6}] us after bias_en, hand calculation [expr {$last * 1e6}] us"
            near [dict get $result time] $last 1e-9
        }
    }
    case "acquisition: a loop measured positive never settles" {
        set trace [file join $dir acquire_positive.txt]
        set figures [model::trace $dir {loop_sign 1.0} $trace freq_hz 1000 amp_ff 0 offset_v 0.02 acq 0]
        set result [parameters::settle_time [parameters::waveform [slurp $trace] 2] \
            [expr {[dict get $figures bias_on_at_us] * 1e-6}] 240e-6 10e-6 1.0 1e-3]
        expr {[dict get $result settled] ? "settled with the loop positive" : ""}
    }
    rejects "run: loop sign other than 1 or -1" {loop_sign = 0.5 is neither} {
        model::run $dir {loop_sign 0.5} freq_hz 1000 amp_ff 0
    }

    rejects "run: unknown setting" {unknown model setting} {
        model::run $dir {} gain 2
    }
    rejects "testbench: plusarg missing" {model error: plusarg \+fe_gain=<number> missing} {
        set arguments [lsearch -all -inline -not -glob [model::plusargs [model::settings {}]] +fe_gain=*]
        exec vvp -n [file join $dir spanull_model_tb.vvp] {*}$arguments 2>@1
    }
    rejects "testbench: plusarg not a number" {model error: plusarg \+lp_hz=2.4k is not a number} {
        set arguments [string map {+lp_hz=2400.0 +lp_hz=2.4k} [model::plusargs [model::settings {}]]]
        exec vvp -n [file join $dir spanull_model_tb.vvp] {*}$arguments 2>@1
    }
}

# Verilator build, which the model testbench uses, against Icarus
set fast [file join $work verilator]
if {[catch {model::build $fast {} verilator} reason]} {
    incr failed
    puts "FAIL  verilator build: $reason"
} else {
    case "verilator: 20 fF at 100 Hz as in Icarus" {
        near_relative [dict get [model::run $fast {} freq_hz 100 amp_ff 20] amplitude_v] [dict get $main amplitude_v] 1e-6
    }
    case "verilator: null with +10 mV as in Icarus" {
        near [dict get [model::run $fast {} freq_hz 1000 amp_ff 0 offset_v 0.01] residual_mv] [dict get $null residual_mv] 1e-6
    }
    rejects "verilator: plusarg not a number" {model error: plusarg \+lp_hz=2.4k is not a number} {
        set arguments [string map {+lp_hz=2400.0 +lp_hz=2.4k} [model::plusargs [model::settings {}]]]
        exec [file join $fast spanull_model_tb] {*}$arguments 2>@1
    }
}

# sequencer testbench: the recorded parameters, and a dead loop, which must be reported
proc sequencer_bench {name parameters} {
    global root work
    set env_dir [file join $work sequencer $name]
    set command [list env SIGNOFF_DIR=$env_dir tclsh [file join $root bench sequencer.tcl]]
    if {$parameters ne ""} { lappend command $parameters }
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}
case "sequencer: recorded parameters, no failures" {
    lassign [sequencer_bench typical {}] status output
    if {$status} { return "bench failed: [string range $output 0 400]" }
    expr {[regexp -line {^failures = 0$} $output] ? "" : "[lindex [split $output \n] end-1]"}
}
case "sequencer: dead loop, the residual at ready fails" {
    lassign [sequencer_bench dead_loop [file join $cases sequencer_dead_loop.tcl]] status output
    if {$status} { return "bench failed: [string range $output 0 400]" }
    set count [regexp -all -line {^FAIL .*offset left at the signal input at ready} $output]
    puts "      $count failures at ready"
    expr {[regexp -line {^failures = [1-9][0-9]*$} $output] && $count > 0 ? "" : "no failure reported"}
}
case "sequencer: parameter file lacking kc stops the bench" {
    lassign [sequencer_bench missing [file join $cases sequencer_missing_kc.tcl]] status output
    expr {$status && [regexp {gives no kc} $output] ? "" : "bench ran: [string range $output 0 200]"}
}
case "sequencer: garbled parameter stops the bench" {
    lassign [sequencer_bench garbled [file join $cases sequencer_garbled.tcl]] status output
    expr {$status && [regexp {mult_vs is not a finite number} $output] ? "" : "bench ran: [string range $output 0 200]"}
}

# planted loop-sign fault in a copy of the model
set copy [file join $work fault]
file mkdir [file join $copy model]
file copy [file join $root model spanull_channel_model.sv] [file join $copy model]
if {[catch {exec patch -p1 -d $copy -i [file join $root tests faults model_loop_sign.patch] 2>@1} reason]} {
    incr failed
    puts "FAIL  fault: patch does not apply: $reason"
} elseif {[catch {model::build $copy [file join $copy model spanull_channel_model.sv]} reason]} {
    incr failed
    puts "FAIL  fault: build: $reason"
} else {
    case "fault: reversed loop fails the null" {
        set figures [model::run $copy {} freq_hz 1000 amp_ff 0 offset_v 0.01]
        puts "      residual_mv [dict get $figures residual_mv], offset_mv [dict get $figures offset_mv]"
        expr {[near [dict get $figures residual_mv] 0.0 0.1] eq "" ? "null passed with the loop reversed" : ""}
    }
}

puts "$failed failed"
exit [expr {$failed > 0}]
