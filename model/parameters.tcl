namespace eval parameters {}

# figures printed by a deck as "name = number", each exactly once
proc parameters::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        if {$name ni $names} { continue }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name was not printed"
        }
    }
    return $found
}

# mean of tanh(r sin theta) over a half period, by Simpson's rule
proc parameters::tanh_average {r} {
    set steps 400
    set h [expr {acos(-1) / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set weight [expr {($i == 0 || $i == $steps) ? 1 : (($i % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * tanh($r * sin($i * $h))}]
    }
    return [expr {$sum * $h / 3.0 / acos(-1)}]
}

# mult_a and mult_vs of u = mult_a tanh(vin / mult_vs), from the demodulated mean y at two
# carrier amplitudes a. The ratio of the two means falls monotonically as mult_vs shrinks. The
# loop's sign is measured apart (loop_sign), so mult_a is a magnitude.
proc parameters::fit_multiplier {a1 y1 a2 y2} {
    if {$a1 <= 0 || $a2 <= 0 || $a1 == $a2} {
        error "fit needs two different positive amplitudes"
    }
    if {$y1 == 0 || $y2 == 0 || ($y1 > 0) != ($y2 > 0)} {
        error "the two means must share a sign and be non-zero: $y1 and $y2"
    }
    if {$a1 > $a2} {
        lassign [list $a2 $y2 $a1 $y1] a1 y1 a2 y2
    }
    set ratio [expr {$y2 / $y1}]
    set linear [expr {$a2 / $a1}]
    if {$ratio >= $linear * (1.0 - 1e-6) || $ratio <= 1.0} {
        error "the multiplier shows no compression between $a1 and $a2 V (ratio $ratio against $linear)"
    }
    set low [expr {log($a1 / 20.0)}]
    set high [expr {log($a2 * 100.0)}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set scale [expr {exp($middle)}]
        set trial [expr {[tanh_average [expr {$a2 / $scale}]] / [tanh_average [expr {$a1 / $scale}]]}]
        if {$trial < $ratio} { set low $middle } else { set high $middle }
    }
    set scale [expr {exp(($low + $high) / 2.0)}]
    set amplitude [expr {abs($y2) / [tanh_average [expr {$a2 / $scale}]]}]
    return [list $amplitude $scale]
}

# absolute difference of two gains in dB
proc parameters::gain_error_db {model transistor} {
    if {$model == 0 || $transistor == 0} {
        error "a gain of zero has no level in dB"
    }
    return [expr {abs(20.0 * log10(abs(double($model) / $transistor)))}]
}

# signed correction gain: the correction's effect at the signal input, in sign, from the output's
# response to each at the same frequency (real and imaginary parts)
proc parameters::signed_ratio {magnitude signal_re signal_im effect_re effect_im} {
    foreach value [list $magnitude $signal_re $signal_im $effect_re $effect_im] {
        if {![string is double -strict $value]} { error "signed_ratio needs numbers, got $value" }
    }
    set dot [expr {double($signal_re) * $effect_re + double($signal_im) * $effect_im}]
    set norms [expr {hypot($signal_re, $signal_im) * hypot($effect_re, $effect_im)}]
    if {$norms == 0 || abs($dot) < 0.5 * $norms} {
        error "the two responses are neither in phase nor in antiphase: ($signal_re, $signal_im) and ($effect_re, $effect_im)"
    }
    return [expr {$dot > 0 ? abs($magnitude) : -abs($magnitude)}]
}

# Compensator figures from the loop deck, each chain driven past what the correction can cancel:
# the range is the slower of the two slews over the small-signal fast rate, the limit the smaller
# of the two final corrections, and the sign that of the correction for a positive imbalance.
proc parameters::loop_figures {slew_positive slew_negative final_positive final_negative comp_fast} {
    foreach value [list $slew_positive $slew_negative $final_positive $final_negative $comp_fast] {
        if {![string is double -strict $value] || $value != $value} { error "loop_figures needs numbers, got $value" }
    }
    if {$slew_positive <= 0 || $slew_negative <= 0 || $comp_fast <= 0} {
        error "slews and the fast rate must be positive: $slew_positive, $slew_negative, $comp_fast"
    }
    if {$final_positive == 0 || $final_negative == 0 || ($final_positive > 0) == ($final_negative > 0)} {
        error "the two imbalances must drive the correction opposite ways: $final_positive and $final_negative V"
    }
    set range [expr {min($slew_positive, $slew_negative) / double($comp_fast)}]
    set limit [expr {min(abs($final_positive), abs($final_negative))}]
    set sign [expr {$final_positive > 0 ? 1 : -1}]
    return [list $range $limit $sign]
}

# loop sign: the correction's effect at the signal input times the compensator's response to it
proc parameters::loop_sign {kc_signed comp_sign} {
    if {![string is double -strict $kc_signed] || $kc_signed == 0} { error "no sign in kc = $kc_signed" }
    if {$comp_sign ni {1 -1}} { error "the compensator's sign is $comp_sign, not 1 or -1" }
    return [expr {$kc_signed > 0 ? $comp_sign : -$comp_sign}]
}

# sampled waveforms

# Lines of numbers as ngspice's wrdata and the model's trace write them. The waveform is a dict of
# times and values, from the time column and the given value column.
proc parameters::waveform {text {column 1}} {
    set times {}
    set values {}
    set last -1e300
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} continue
        if {[llength $fields] <= $column} { error "waveform line with too few columns: $line" }
        foreach field [list [lindex $fields 0] [lindex $fields $column]] {
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e300} {
                error "waveform line with a field that is not a number: $line"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} { error "waveform time runs backwards at $time s" }
        set last $time
        lappend times [expr {double($time)}]
        lappend values [expr {double([lindex $fields $column])}]
    }
    if {[llength $times] < 2} { error "waveform has fewer than two samples" }
    return [dict create times $times values $values]
}

# value at time t, linear between samples
proc parameters::sample_at {times values index t} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ([lindex $values $index+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# mean over from..to by the trapezoidal rule, the ends interpolated
proc parameters::mean {wave from to} {
    set times [dict get $wave times]
    set values [dict get $wave values]
    if {!($from < $to)} { error "mean over an empty window, $from to $to s" }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to s lies outside the waveform, [lindex $times 0] to [lindex $times end] s"
    }
    set first [lsearch -bisect -real $times $from]
    set last [lsearch -bisect -real $times $to]
    if {$first >= [llength $times] - 1} { set first [expr {[llength $times] - 2}] }
    if {$last >= [llength $times] - 1} { set last [expr {[llength $times] - 2}] }
    set previous_t $from
    set previous_v [sample_at $times $values $first $from]
    set area 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set t [lindex $times $index]
        set v [lindex $values $index]
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set end_v [sample_at $times $values $last $to]
    set area [expr {$area + 0.5 * ($end_v + $previous_v) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

# The gain testbench's measure: the output over 100 us centred on the cosine's peak, less the
# output over the 10 us before the carrier returns.
proc parameters::peak_amplitude {wave peak carrier} {
    if {!($carrier + 0.5e-3 < $peak)} {
        error "the carrier returns at $carrier s, too late for a peak at $peak s"
    }
    set rest [mean $wave [expr {$carrier - 10e-6}] $carrier]
    return [expr {[mean $wave [expr {$peak - 50e-6}] [expr {$peak + 50e-6}]] - $rest}]
}

# Residual at the signal input in each whole period from start to stop, as the waveform's mean over
# the gain. Returns the time from start to the end of the last period whose residual reaches the
# tolerance (0 if none does), whether the residual had settled by stop, and the last period's residual.
proc parameters::settle_time {wave start stop period gain tolerance} {
    if {!($gain > 0)} { error "the residual needs a positive gain, got $gain" }
    if {!($start + $period <= $stop)} { error "no whole period between $start and $stop s" }
    set last $start
    set from $start
    set count 0
    while {$from + $period <= $stop * (1 + 1e-12)} {
        set to [expr {$from + $period}]
        set residual [expr {[mean $wave $from $to] / $gain}]
        if {abs($residual) >= $tolerance} { set last $to }
        set from $to
        incr count
    }
    return [dict create time [expr {$last - $start}] settled [expr {$last < $from}] residual $residual periods $count]
}

# relative difference of two times in percent
proc parameters::error_pct {model transistor} {
    foreach value [list $model $transistor] {
        if {![string is double -strict $value] || !($value > 0)} { error "error_pct needs positive times, got $value" }
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# Share of the multiplier's conversion that a static imbalance keeps at up - un once the reference
# chops it to the carrier, from the demodulated mean of up - un for the given imbalance. The
# baseband conversion is the small-signal slope of the fitted tanh.
proc parameters::chop_share {chop_v imbalance mult_a mult_vs} {
    foreach value [list $chop_v $imbalance $mult_a $mult_vs] {
        if {![string is double -strict $value] || $value != $value} { error "chop_share needs numbers, got $value" }
    }
    if {!($imbalance > 0 && $mult_a > 0 && $mult_vs > 0)} {
        error "the imbalance, mult_a and mult_vs must be positive: $imbalance, $mult_a, $mult_vs"
    }
    set share [expr {abs(double($chop_v)) / $imbalance / ($mult_a / double($mult_vs))}]
    if {!($share > 0 && $share <= 1)} {
        error "a chopped imbalance keeps $share of the conversion, outside 0 to 1"
    }
    return $share
}

# corp's slew with zero high over its slew alone gives the integrator's share of the capacitance on
# corp and corn together. corn's distance from its rest at two times spacing apart gives the time
# constant of its return.
proc parameters::corn_figures {zero_slew free_slew early late spacing} {
    foreach value [list $zero_slew $free_slew $early $late $spacing] {
        if {![string is double -strict $value] || $value != $value} { error "corn_figures needs numbers, got $value" }
    }
    if {!($zero_slew > 0 && $free_slew > 0 && $spacing > 0)} {
        error "slews and spacing must be positive: $zero_slew, $free_slew, $spacing"
    }
    set share [expr {double($zero_slew) / $free_slew}]
    if {$share > 1} { error "corp slews faster with zero high than alone ($zero_slew against $free_slew)" }
    if {$early == 0 || ($early > 0) != ($late > 0) || !(abs($late) < abs($early))} {
        error "corn does not return toward its rest: $early then $late V"
    }
    set tau [expr {$spacing / log(double($early) / $late)}]
    return [list $share $tau]
}

# corp's drift in power-down as a first-order approach to a level, from three samples spacing
# apart, the first lead after zero rises. Returns the level at zero's rise, the level approached
# and the time constant.
proc parameters::drift_fit {early middle late spacing lead} {
    foreach value [list $early $middle $late $spacing $lead] {
        if {![string is double -strict $value] || $value != $value} { error "drift_fit needs numbers, got $value" }
    }
    if {!($spacing > 0 && $lead >= 0)} { error "spacing must be positive and lead not negative: $spacing, $lead" }
    set first [expr {double($middle) - $early}]
    set second [expr {double($late) - $middle}]
    if {$first == 0 || !($second / $first > 0 && $second / $first < 1)} {
        error "corp does not settle toward a level in power-down: $early, $middle, $late V"
    }
    set ratio [expr {$second / $first}]
    set tau [expr {$spacing / -log($ratio)}]
    set level [expr {$early + $first / (1.0 - $ratio)}]
    set start [expr {$level + ($early - $level) * exp($lead / $tau)}]
    return [list $start $level $tau]
}
