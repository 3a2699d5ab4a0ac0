#!/usr/bin/env tclsh
# Equivalent input noise of the channel from the parts that bench/noise.sp wrote in its run folder.
#
#   sidebands   noise at the multiplier input over 99.0 to 99.99 and 100.01 to 101.0 kHz, which the
#               reference demodulates into 10 Hz to 1 kHz; its odd harmonics fold in a factor of pi^2/8
#   baseband    output noise over 10 Hz to 1 kHz of the multiplier's loads and low-pass resistors and
#               of the buffer, referred through the whole gain
#
# Devices ahead of the quad (front end, signal and correction pairs, compensator, and the bias that
# feeds them) give no baseband noise in operation, because the quad moves it to the carrier. A
# static reference passes their noise straight to the output, so they are left out here.

set carrier_peak 0.8
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set after_quad {^xbuf\.|^xmult\.(xrl|xrf)}

proc read_values {path} {
    if {![file exists $path]} { error "missing $path" }
    set handle [open $path]
    set values [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "unreadable value in $path: $line" }
            dict set values $name $value
        }
    }
    close $handle
    return $values
}

set parts [read_values [file join $folder noise_parts.txt]]
foreach name {fe_gain_v_per_f_v static_gain sideband_low_v sideband_high_v} {
    if {![dict exists $parts $name]} { error "noise_parts.txt has no $name" }
}
set fe_gain [expr {[dict get $parts fe_gain_v_per_f_v] * $carrier_peak}]
set channel_gain [expr {2.0 / acos(-1) * [dict get $parts static_gain] * $fe_gain}]
if {$fe_gain <= 0 || $channel_gain <= 0} { error "a gain is zero" }

# totals of single devices: the names that extend no other name (the rest are their parts)
set totals [read_values [file join $folder baseband_noise.txt]]
set devices [lsearch -all -inline -regexp [dict keys $totals] {^onoise_total[._]}]
set baseband 0.0
set counted 0
foreach name $devices {
    set extended 0
    foreach other $devices {
        if {$other ne $name && ([string first "$other." $name] == 0 || [string first "${other}_" $name] == 0)} {
            set extended 1
            break
        }
    }
    if {$extended} continue
    set path [join [lrange [split [regsub {^onoise_total[._]} $name ""] .] 1 end-1] .]
    if {[regexp $after_quad $path]} {
        set baseband [expr {$baseband + [dict get $totals $name] ** 2}]
        incr counted
    }
}
if {!$counted} { error "no device after the quad was found in baseband_noise.txt" }

set sideband [expr {hypot([dict get $parts sideband_low_v], [dict get $parts sideband_high_v])}]
set sideband_f [expr {$sideband * sqrt(acos(-1) ** 2 / 8) / $fe_gain}]
set baseband_f [expr {sqrt($baseband) / $channel_gain}]
puts [format "noise_af = %.6g" [expr {1e18 * hypot($sideband_f, $baseband_f)}]]
puts [format "sideband_af = %.6g" [expr {1e18 * $sideband_f}]]
puts [format "baseband_af = %.6g" [expr {1e18 * $baseband_f}]]
puts [format "channel_gain_mv_per_ff = %.6g" [expr {1e-12 * $channel_gain}]]
