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

puts "parameters: $failed failed"
exit [expr {$failed > 0}]
