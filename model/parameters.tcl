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
# model fixes its own loop sign, so mult_a is a magnitude.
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
