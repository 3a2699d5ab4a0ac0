#!/usr/bin/env tclsh
# known answers for the model testbench's fits and parsing

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] model parameters.tcl]

source [file join $here harness.tcl]
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# parsing
set log "Note: something\nfe_gain = 1.5e-3\nreadyat  =  3.5e-04 from= 1\nkc = 0.0987\n"
set figures [parameters::figures $log {fe_gain kc}]
check "figures read" {[dict get $figures fe_gain] == 1.5e-3 && [dict get $figures kc] == 0.0987}
refuses "figure missing" { parameters::figures $log {fe_gain kc lp_hz} }
refuses "figure garbled" { parameters::figures "fe_gain = 1.5e-3x\n" {fe_gain} }
refuses "figure twice" { parameters::figures "kc = 0.1\nkc = 0.2\n" {kc} }

# the mean of tanh over a half period: 2r/pi when small, 1 when large
check "tanh mean small" {[near [parameters::tanh_average 1e-3] [expr {2e-3/acos(-1)}] 1e-4]}
check "tanh mean large" {[near [parameters::tanh_average 200.0] 1.0 0.01]}

# fits from means made with known parameters, amplitudes in both orders
proc means {a scale amplitudes} {
    lmap x $amplitudes {expr {$a * [parameters::tanh_average [expr {$x / $scale}]]}}
}
lassign [means 0.6 0.07 {5e-3 31e-3}] y1 y2
lassign [parameters::fit_multiplier 5e-3 $y1 31e-3 $y2] a scale
check "fit amplitude" {[near $a 0.6 1e-3]}
check "fit scale" {[near $scale 0.07 1e-3]}
lassign [parameters::fit_multiplier 31e-3 $y2 5e-3 $y1] a scale
check "fit, amplitudes swapped" {[near $a 0.6 1e-3] && [near $scale 0.07 1e-3]}
lassign [parameters::fit_multiplier 5e-3 [expr {-$y1}] 31e-3 [expr {-$y2}]] a scale
check "fit, inverted output gives a magnitude" {[near $a 0.6 1e-3] && [near $scale 0.07 1e-3]}
lassign [means 1.2 0.14 {5e-3 31e-3}] y1 y2
lassign [parameters::fit_multiplier 5e-3 $y1 31e-3 $y2] a scale
check "fit, twice the scale" {[near $a 1.2 1e-3] && [near $scale 0.14 1e-3]}
refuses "fit, no compression" { parameters::fit_multiplier 5e-3 1.0e-3 31e-3 6.2e-3 }
refuses "fit, signs differ" { parameters::fit_multiplier 5e-3 1.0e-3 31e-3 -5.0e-3 }
refuses "fit, one amplitude" { parameters::fit_multiplier 5e-3 1.0e-3 5e-3 1.0e-3 }

# gain error
check "gain error, 2 to 1" {[near [parameters::gain_error_db 1.0 0.5] 6.0206 1e-4]}
check "gain error, 1 to 2" {[near [parameters::gain_error_db 0.5 1.0] 6.0206 1e-4]}
check "gain error, opposite signs" {[parameters::gain_error_db -0.5 0.5] < 1e-9}
refuses "gain error of zero" { parameters::gain_error_db 0.0 0.5 }

# sign of the correction's effect: the output's phasor for it against that for the signal
check "signed kc, in phase" {[parameters::signed_ratio 0.1 25.5 -0.11 2.58 -0.012] == 0.1}
check "signed kc, in antiphase" {[parameters::signed_ratio 0.1 25.5 -0.11 -2.58 0.012] == -0.1}
check "signed kc, both phasors turned" {[parameters::signed_ratio 0.1 -0.11 25.5 -0.012 2.58] == 0.1}
refuses "signed kc, in quadrature" { parameters::signed_ratio 0.1 25.5 0.0 0.0 2.58 }
refuses "signed kc, garbled" { parameters::signed_ratio 0.1 25.5 0.0 2.58x 0.0 }

# compensator figures from the loop deck: the slower slew, the smaller limit, the sign for +150 mV
lassign [parameters::loop_figures 17000.0 15000.0 -0.7 1.1 50000.0] range limit sign
check "loop figures, known" {[near $range 0.3 1e-9] && [near $limit 0.7 1e-9] && $sign == -1}
lassign [parameters::loop_figures 15000.0 17000.0 1.1 -0.7 50000.0] range limit sign
check "loop figures, both swapped" {[near $range 0.3 1e-9] && [near $limit 0.7 1e-9] && $sign == 1}
lassign [parameters::loop_figures 30000.0 34000.0 -0.7 1.1 50000.0] range limit sign
check "loop figures, twice the slew" {[near $range 0.6 1e-9]}
refuses "loop figures, both corrections one way" { parameters::loop_figures 17000.0 15000.0 0.7 1.1 50000.0 }
refuses "loop figures, a correction of zero" { parameters::loop_figures 17000.0 15000.0 0.0 1.1 50000.0 }
refuses "loop figures, no slew" { parameters::loop_figures 0.0 15000.0 -0.7 1.1 50000.0 }
refuses "loop figures, garbled" { parameters::loop_figures 17000.0 15000.0 -0.7 1.1x 50000.0 }

# loop sign: negative where the correction opposes what drove it
check "loop sign, kc positive, compensator negative" {[parameters::loop_sign 0.1 -1] == -1}
check "loop sign, kc negative, compensator positive" {[parameters::loop_sign -0.1 1] == -1}
check "loop sign, both positive" {[parameters::loop_sign 0.1 1] == 1}
check "loop sign, both negative" {[parameters::loop_sign -0.1 -1] == 1}
refuses "loop sign, kc of zero" { parameters::loop_sign 0.0 1 }
refuses "loop sign, compensator sign garbled" { parameters::loop_sign 0.1 0 }

# waveforms as wrdata writes them
set wave [parameters::waveform " 0.000000e+00  1.000000e+00\n 1.000000e-06  3.000000e+00\n\n 3.000000e-06  3.000000e+00\n"]
check "waveform read" {[lmap t [dict get $wave times] {expr {$t * 1e6}}] == {0.0 1.0 3.0} && [dict get $wave values] eq {1.0 3.0 3.0}}
set wave3 [parameters::waveform "0 1 2\n1e-6 3 4\n" 2]
check "waveform, third column" {[dict get $wave3 values] eq {2.0 4.0}}
refuses "waveform, garbled field" { parameters::waveform "0 1\n1e-6 3x\n" }
refuses "waveform, column missing" { parameters::waveform "0 1\n1e-6 3\n" 2 }
refuses "waveform, time backwards" { parameters::waveform "0 1\n2e-6 3\n1e-6 3\n" }
refuses "waveform, empty" { parameters::waveform "" }
refuses "waveform, not a number" { parameters::waveform "0 1\n1e-6 nan\n" }

# means by the trapezoidal rule, ends interpolated
check "mean, ramp and flat" {[near [parameters::mean $wave 0 3e-6] [expr {(2.0 + 6.0) / 3.0}] 1e-12]}
check "mean, inside one interval" {[near [parameters::mean $wave 0.25e-6 0.75e-6] 2.0 1e-12]}
proc sampled {function from to count} {
    set lines {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$from + ($to - $from) * $i / double($count)}]
        lappend lines "$t [$function $t]"
    }
    return [parameters::waveform [join $lines \n]]
}
proc tone {t} { expr {0.9 + 0.25 * sin(2 * acos(-1) * 1e5 * $t)} }
set wave [sampled tone 0 100e-6 20000]
check "mean, whole periods of a tone" {[near [parameters::mean $wave 20e-6 70e-6] 0.9 1e-5]}
refuses "mean, window past the end" { parameters::mean $wave 90e-6 110e-6 }
refuses "mean, empty window" { parameters::mean $wave 50e-6 50e-6 }

# the gain testbench's measure: 0.5 V at the cosine's peak at 950 us over a rest level of 0.92 V,
# the carrier back at 200 us
proc channel_output {t} {
    if {$t < 200.1e-6} { return 0.92 }
    expr {0.92 + 0.5 * cos(2 * acos(-1) * 100 * ($t - 950e-6))}
}
set window [expr {acos(-1) * 100 * 100e-6}]
set wave [sampled channel_output 0 1e-3 20000]
check "peak amplitude, known" {[near [parameters::peak_amplitude $wave 950e-6 200e-6] [expr {0.5 * sin($window) / $window}] 1e-5]}
proc inverted_output {t} { expr {1.8 - [channel_output $t]} }
set wave [sampled inverted_output 0 1e-3 20000]
check "peak amplitude, inverted" {[near [parameters::peak_amplitude $wave 950e-6 200e-6] [expr {-0.5 * sin($window) / $window}] 1e-5]}
refuses "peak amplitude, carrier too late" { parameters::peak_amplitude $wave 950e-6 600e-6 }
refuses "peak amplitude, peak past the end" { parameters::peak_amplitude $wave 980e-6 200e-6 }

# residual settling: 20 mV decaying with 15 us from 50 us, seen through a gain of 2, from 30 us
proc decay {t} {
    if {$t < 50e-6} { return 0.04 }
    expr {0.04 * exp(-($t - 50e-6) / 15e-6)}
}
proc expected_settle {scale tau} {
    set last 30e-6
    for {set k 0} {$k < 21} {incr k} {
        set from [expr {30e-6 + 10e-6 * $k}]
        set to [expr {$from + 10e-6}]
        if {$to <= 50e-6} {
            set mean $scale
        } elseif {$from >= 50e-6} {
            set mean [expr {$scale * $tau / 10e-6 * (exp(-($from - 50e-6) / $tau) - exp(-($to - 50e-6) / $tau))}]
        } else {
            set mean [expr {($scale * (50e-6 - $from) + $scale * $tau * (1 - exp(-($to - 50e-6) / $tau))) / 10e-6}]
        }
        if {abs($mean) >= 1e-3} { set last $to }
    }
    return [expr {$last - 30e-6}]
}
set wave [sampled decay 0 250e-6 25000]
set result [parameters::settle_time $wave 30e-6 240e-6 10e-6 2.0 1e-3]
check "settle time, known" {[near [dict get $result time] [expr {[expected_settle 0.02 15e-6]}] 1e-9] && [dict get $result settled] && [dict get $result periods] == 21}
check "settle time, by hand 70 us" {[near [dict get $result time] 70e-6 1e-9]}
set result [parameters::settle_time $wave 30e-6 240e-6 10e-6 1.0 1e-3]
check "settle time, half the gain reads later" {[near [dict get $result time] [expected_settle 0.04 15e-6] 1e-9] && [near [dict get $result time] 80e-6 1e-9]}
proc negative_decay {t} { expr {-[decay $t]} }
set wave [sampled negative_decay 0 250e-6 25000]
set result [parameters::settle_time $wave 30e-6 240e-6 10e-6 2.0 1e-3]
check "settle time, negative residual" {[near [dict get $result time] 70e-6 1e-9]}
proc stuck {t} { return 0.01 }
set wave [sampled stuck 0 250e-6 2500]
set result [parameters::settle_time $wave 30e-6 240e-6 10e-6 2.0 1e-3]
check "settle time, never settles" {![dict get $result settled] && [near [dict get $result residual] 5e-3 1e-9]}
refuses "settle time, gain of zero" { parameters::settle_time $wave 30e-6 240e-6 10e-6 0.0 1e-3 }
refuses "settle time, no whole period" { parameters::settle_time $wave 30e-6 35e-6 10e-6 2.0 1e-3 }

# chopped share: 2 mV demodulated to 18 mV against a slope of 0.6 / 0.04 = 15, which keeps 0.6
check "chop share" {[near [parameters::chop_share 0.018 2e-3 0.6 0.04] 0.6 1e-9]}
check "chop share, inverted output gives a magnitude" {[near [parameters::chop_share -0.018 2e-3 0.6 0.04] 0.6 1e-9]}
check "chop share, twice the imbalance halves it" {[near [parameters::chop_share 0.018 4e-3 0.6 0.04] 0.3 1e-9]}
refuses "chop share above the whole conversion" { parameters::chop_share 0.036 2e-3 0.6 0.04 }
refuses "chop share, nothing at up - un" { parameters::chop_share 0.0 2e-3 0.6 0.04 }
refuses "chop share, garbled" { parameters::chop_share 18m 2e-3 0.6 0.04 }

# corn: slews 9 and 10 V/ms give 0.9; a return from -0.12 to -0.03 V in 10 us is 10 us / ln 4
lassign [parameters::corn_figures 9e3 10e3 -0.12 -0.03 10e-6] share tau
check "corn share" {[near $share 0.9 1e-9]}
check "corn time constant" {[near $tau [expr {10e-6 / log(4.0)}] 1e-9]}
lassign [parameters::corn_figures 9e3 10e3 0.12 0.06 10e-6] share tau
check "corn time constant, displaced upward" {[near $tau [expr {10e-6 / log(2.0)}] 1e-9]}
refuses "corn, slews swapped" { parameters::corn_figures 10e3 9e3 -0.12 -0.03 10e-6 }
refuses "corn moving away from its rest" { parameters::corn_figures 9e3 10e3 -0.03 -0.12 10e-6 }
refuses "corn crossing its rest" { parameters::corn_figures 9e3 10e3 -0.12 0.03 10e-6 }
refuses "corn, garbled" { parameters::corn_figures 9e3 10e3 -0.12 nan 10e-6 }

# drift: level 0.5 V, time constant 50 us, -0.2 V at zero's rise, sampled 5, 45 and 85 us later
proc drift {t} { expr {0.5 - 0.7 * exp(-$t / 50e-6)} }
lassign [parameters::drift_fit [drift 5e-6] [drift 45e-6] [drift 85e-6] 40e-6 5e-6] start level tau
check "drift start" {[near $start -0.2 1e-9]}
check "drift level" {[near $level 0.5 1e-9]}
check "drift time constant" {[near $tau 50e-6 1e-9]}
lassign [parameters::drift_fit [expr {-[drift 5e-6]}] [expr {-[drift 45e-6]}] [expr {-[drift 85e-6]}] 40e-6 5e-6] start level tau
check "drift downward" {[near $start 0.2 1e-9] && [near $level -0.5 1e-9] && [near $tau 50e-6 1e-9]}
refuses "drift speeding up" { parameters::drift_fit 0.0 0.1 0.3 40e-6 5e-6 }
refuses "drift turning back" { parameters::drift_fit 0.0 0.1 0.05 40e-6 5e-6 }
refuses "drift, garbled" { parameters::drift_fit 0.0 0.1 x 40e-6 5e-6 }

# relative difference of two times
check "error, model late" {[near [parameters::error_pct 110.0 100.0] 10.0 1e-9]}
check "error, model early" {[near [parameters::error_pct 90.0 100.0] 10.0 1e-9]}
check "error, the transistors' time is the base" {[near [parameters::error_pct 100.0 110.0] [expr {1000.0 / 110.0}] 1e-9]}
refuses "error, time of zero" { parameters::error_pct 100.0 0.0 }
refuses "error, garbled" { parameters::error_pct 100.0 1x }

puts "parameters: $failed failed"
exit [expr {$failed > 0}]
