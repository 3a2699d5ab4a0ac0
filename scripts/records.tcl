#!/usr/bin/env tclsh
# Runs kept out of CI, with their results written to build/records/NAME/result.txt:
#   carrier_on     channel transient with the carrier on, 10 mismatch samples at tt, against the
#                  offset testbench of the same seed
#   cp_imbalance   Cp of 3.00 against 3.03 pF at tt
#   corp_preset    ready testbench at ff_hot with the integrator starting at vdd
#   tone           1 mV at 100 Hz in series with a signal-pair gate, at tt
#   acquisition    ready testbench at ss_cold for acq 0 to 3, with the fast loop's margin
#   fast_leak      the compensator's fast branch leakage in track mode, schematic, each corner
#   startup_mismatch  the bias block's start-up over 30 mismatch samples at ss_cold and ff_hot
#   overload       the channel held at five times full scale for 0.2 ms, and its recovery, each corner
#   static_range   the largest static dC at which full scale still fits the output swing, ss_cold
#   crossings      the block testbenches, offset and noise (with its static gain) at the corner
#                  crossings; the gain transient is left out for its hour of CPU a run
# Each deck is built like signoff's: its models and netlists (signoff's offset deck at tt),
# then the testbench with its own copies of models and cells left out.

set root [file dirname [file dirname [file normalize [info script]]]]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 6}]

proc slurp {path} {
    if {![file exists $path]} { error "missing $path" }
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

# models and netlists as signoff writes them for the offset testbench at tt, with the drawn
# blocks extracted unless the schematic is asked for
proc template {{views drawn}} {
    global root template_header template_cells jobs
    if {[info exists template_header]} return
    cd $root
    set flags [expr {$views eq "schematic" ? "--schematic" : ""}]
    global name
    set out [file join build records $name signoff]
    exec signoff sim signoff/spanull.toml offset -j $jobs --corner tt --samples 0 {*}$flags --out $out >@ stdout 2>@ stderr
    set folder [file join $root $out spec offset tt]
    set deck [slurp [file join $folder run.sp]]
    set end [string first ".include cells.spice" $deck]
    if {$end < 0} { error "signoff's offset deck has no cells include" }
    set template_header [string range $deck 0 $end-1]
    set template_cells [slurp [file join $folder cells.spice]]
}

# a corner is a dict: process vdd temp res cap, and optionally seed
proc header {corner} {
    global template_header
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set seed [expr {[dict exists $corner seed] ? [dict get $corner seed] : 0}]
    set names [dict create nom typical high high low low]
    set text $template_header
    set text [string map [list \
        parameters_fet_tt parameters_fet_$process \
        corners/tt.spice corners/$process.spice \
        corners/tt/ corners/$process/ \
        parameters_res_nom parameters_res_$res \
        parameters_cap_nom parameters_cap_$cap \
        res_typical__cap_typical res_[dict get $names $res]__cap_[dict get $names $cap]] $text]
    regsub -line {^\.param MC_MM_SWITCH=.*$} $text ".param MC_MM_SWITCH=[expr {$seed > 0}]" text
    regsub -line {^\.option seed=.*$} $text ".option seed=[expr {max($seed, 1)}]" text
    regsub -line {^\.temp .*$} $text ".temp [dict get $corner temp]" text
    regsub -line {^\.param vdd=.*$} $text ".param vdd=[dict get $corner vdd]" text
    regsub -line {^\* run at .*$} $text "* run at $process, [dict get $corner vdd] V, [dict get $corner temp] C, res $res, cap $cap, seed $seed" text
    return $text
}

# a testbench without its title, models and cells, with its other includes made absolute
proc body {bench} {
    global root
    set lines {}
    set first 1
    foreach line [split [slurp [file join $root bench $bench]] \n] {
        if {$first} { set first 0; continue }
        if {[regexp -nocase {^\.lib\s} $line] || [regexp -nocase {^\.include\s+\S*(sky130_fd_sc_hd\.spice|/cells/spanull_\w+\.spice)} $line]} continue
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            set text [string map [list {$ROOT} $root] [slurp [file join $root bench $path]]]
            lappend lines "* $line" $text
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# writes one run folder; extra lines go after the testbench, the supply last as signoff does
proc deck {folder title corner bench {extra ""}} {
    global template_cells
    template
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder cells.spice] $template_cells
    # the kit's models expect ngspice's HSPICE compatibility, as signoff sets it
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    spit [file join $folder run.sp] "$title\n[header $corner].include cells.spice\n[body $bench]\n$extra\n.param vdd=[dict get $corner vdd]\n"
    return $folder
}

proc run_all {folders} {
    global jobs
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    spit $list [join $folders \n]\n
    exec xargs -P $jobs -I @ sh -c {cd @ && ngspice -b run.sp > run.log 2>&1; echo $? > status} < $list
}

# every "name = number" a run printed, in order
proc figures {folder} {
    set values [dict create]
    set log [slurp [file join $folder run.log]]
    if {[string trim [slurp [file join $folder status]]] ne "0" || [regexp -line -nocase {^\s*(error|fatal)\M} $log]} {
        dict set values error [list "ngspice failed in $folder"]
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend values [string tolower $name] $value
        }
    }
    return $values
}

proc corner {process vdd temp res cap} {
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap]
}

proc record {name lines} {
    global root
    set folder [file join $root build records $name]
    file mkdir $folder
    spit [file join $folder result.txt] [join $lines \n]\n
    puts [join $lines \n]
}

proc carrier_on {} {
    global root
    set base [file join $root build records carrier_on]
    set runs {}
    for {set seed 1} {$seed <= 10} {incr seed} {
        set corner [dict merge [corner tt 1.8 27 nom nom] [dict create seed $seed]]
        lappend runs [deck [file join $base offset_$seed] "offset, seed $seed" $corner offset.sp]
        lappend runs [deck [file join $base transient_$seed] "carrier on, seed $seed" $corner carrier_on.sp]
    }
    run_all $runs
    set lines [list "| Seed | Offset testbench (mV) | Transient (mV) | Difference (mV) |" "|---|---|---|---|"]
    for {set seed 1} {$seed <= 10} {incr seed} {
        set static [figures [file join $base offset_$seed]]
        set moving [figures [file join $base transient_$seed]]
        if {[dict exists $static error] || [dict exists $moving error] || ![dict exists $static offset_mv] || ![dict exists $moving output_offset_mv]} {
            lappend lines "| $seed | no figure | no figure | |"
            continue
        }
        set a [lindex [dict get $static offset_mv] 0]
        set b [lindex [dict get $moving output_offset_mv] 0]
        lappend lines [format "| %d | %.3f | %.3f | %.3f |" $seed $a $b [expr {$b - $a}]]
    }
    record carrier_on $lines
}

proc cp_imbalance {} {
    global root
    set folder [deck [file join $root build records cp_imbalance run] "Cp of 3.00 against 3.03 pF" [corner tt 1.8 27 nom nom] cp_imbalance.sp]
    run_all [list $folder]
    set values [figures $folder]
    if {[dict exists $values error] || ![dict exists $values shift_mv]} { error "cp_imbalance printed no figure" }
    record cp_imbalance [list "output shift for 30 fF of Cp imbalance at tt: [dict get $values shift_mv] mV" \
        "per fF: [expr {[dict get $values shift_mv] / 30.0}] mV"]
}

proc corp_preset {} {
    global root
    set base [file join $root build records corp_preset]
    set corner [corner ff 1.98 70 low low]
    set plain [deck [file join $base plain] "ready at ff_hot" $corner ready.sp]
    set preset [deck [file join $base preset] "ready at ff_hot, integrator at vdd" $corner ready.sp ".ic v(corp)=1.98"]
    run_all [list $plain $preset]
    set lines {}
    foreach folder [list $plain $preset] name {"as the ready testbench" "integrator preset to vdd"} {
        set values [figures $folder]
        set line "$name:"
        foreach figure {ready_us output_settled_us residual_settled_us final_residual_mv} {
            append line " $figure = [expr {[dict exists $values $figure] ? [dict get $values $figure] : {none}}]"
        }
        if {[dict exists $values error]} { append line " (ngspice failed)" }
        lappend lines $line
    }
    record corp_preset $lines
}

proc tone {} {
    global root
    set base [file join $root build records tone]
    set corner [corner tt 1.8 27 nom nom]
    set transient [deck [file join $base transient] "tone at a signal-pair gate" $corner tone.sp]
    set noise [deck [file join $base noise] "static gain" $corner noise.sp]
    run_all [list $transient $noise]
    set values [figures $transient]
    if {[dict exists $values error] || ![dict exists $values tone_out_uv]} { error "tone printed no figure" }
    set parts [slurp [file join $noise noise_parts.txt]]
    if {![regexp -line {^static_gain = (\S+)$} $parts -> gain]} { error "no static gain in the noise run" }
    set out [dict get $values tone_out_uv]
    record tone [list "output at 100 Hz for 1 mV at a signal-pair gate, tt: $out uV" \
        [format "against the input tone: %.1f dB" [expr {20 * log10($out / 1000.0)}]] \
        [format "against the static-reference path (gain %.2f): %.1f dB" $gain [expr {20 * log10($out / (1000.0 * $gain))}]]]
}

proc overload {} {
    global root
    set base [file join $root build records overload]
    set lines {}
    set runs {}
    set cases [dict create tt [corner tt 1.8 27 nom nom] ss_cold [corner ss 1.62 0 high high] ff_hot [corner ff 1.98 70 low low]]
    dict for {name corner} $cases {
        lappend runs [deck [file join $base $name] "overload at $name" $corner overload.sp]
    }
    run_all $runs
    dict for {name corner} $cases {
        set values [figures [file join $base $name]]
        set line "$name:"
        foreach figure {rest_v held_v recovery_us} {
            append line " $figure = [expr {[dict exists $values $figure] ? [dict get $values $figure] : {none}}]"
        }
        if {[dict exists $values error]} { append line " (ngspice failed)" }
        lappend lines $line
    }
    record overload $lines
}

# the static sense-capacitor mismatch that full scale still fits beside, at the low supply
proc static_range {} {
    global root
    set folder [deck [file join $root build records static_range ss_cold] "static range at ss_cold" \
        [corner ss 1.62 0 high high] static_range.sp]
    run_all [list $folder]
    set values [figures $folder]
    if {[dict exists $values error] || ![dict exists $values static_upper_ff] || ![dict exists $values static_lower_ff]} {
        error "static_range printed no figure"
    }
    record static_range [list \
        "largest static dC with 20 fF of full scale inside the upper swing limit, ss_cold at 1.62 V: [dict get $values static_upper_ff] fF" \
        "the same inside the lower limit: [dict get $values static_lower_ff] fF"]
}

# the bias block's start-up over 30 mismatch samples at each extreme corner
proc startup_mismatch {} {
    global root
    set base [file join $root build records startup_mismatch]
    set cases [dict create ss_cold [corner ss 1.62 0 high high] ff_hot [corner ff 1.98 70 low low]]
    set runs {}
    dict for {name corner} $cases {
        for {set seed 1} {$seed <= 30} {incr seed} {
            lappend runs [deck [file join $base ${name}_$seed] "startup at $name, seed $seed" \
                [dict merge $corner [dict create seed $seed]] startup.sp]
        }
    }
    run_all $runs
    set lines [list "| Corner | Samples with figures | bias_settle_us, worst of each sample's cases | Samples without |" "|---|---|---|---|"]
    dict for {name corner} $cases {
        set worst {}
        set missing {}
        for {set seed 1} {$seed <= 30} {incr seed} {
            set values [figures [file join $base ${name}_$seed]]
            if {[dict exists $values error] || ![dict exists $values bias_settle_us]} {
                lappend missing $seed
                continue
            }
            lappend worst [tcl::mathfunc::max {*}[dict get $values bias_settle_us]]
        }
        set text [expr {[llength $worst] ? [format "%.2f to %.2f" [tcl::mathfunc::min {*}$worst] [tcl::mathfunc::max {*}$worst]] : "none"}]
        lappend lines "| $name | [llength $worst] | $text | [expr {[llength $missing] ? [join $missing {, }] : {none}}] |"
    }
    record startup_mismatch $lines
}

# ready testbench at ss_cold for the shortest acquisition codes; the loop must be settled when
# the sequencer leaves fast mode, 17 periods before the ready pin
proc acquisition {} {
    global root
    set base [file join $root build records acquisition]
    set corner [corner ss 1.62 0 high high]
    set runs {}
    foreach code {0 1 2 3} {
        set pins [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}]
        set folder [deck [file join $base acq_$code] "ready at ss_cold, acq = $code" $corner ready.sp]
        set text [slurp [file join $folder run.sp]]
        if {![regsub -line {^(xseq vdd 0 refclk en) vdd vdd 0 0 } $text "\\1 [join $pins { }] " text]} {
            error "the ready testbench has no sequencer line with acq = 3"
        }
        spit [file join $folder run.sp] $text
        lappend runs $folder
    }
    run_all $runs
    set lines [list "| acq | Ready pin (us) | Residual settled (us) | Fast mode ends (us) | Margin (us) | ready_us |" "|---|---|---|---|---|---|"]
    foreach code {0 1 2 3} {
        set values [figures [file join $base acq_$code]]
        if {[dict exists $values error] || ![dict exists $values ready_pin_us]} {
            lappend lines "| $code | no figure | | | | |"
            continue
        }
        set pin [dict get $values ready_pin_us]
        set settled [dict get $values residual_settled_us]
        set track [expr {$pin - 170.0}]
        lappend lines [format "| %d | %.1f | %.1f | %.1f | %.1f | %.1f |" $code $pin $settled $track [expr {$track - $settled}] [dict get $values ready_us]]
    }
    record acquisition $lines
}

# the fast branch's off-state leakage probes schematic devices by name
proc fast_leak {} {
    global root
    template schematic
    set base [file join $root build records fast_leak]
    set cases [dict create tt [corner tt 1.8 27 nom nom] ss_cold [corner ss 1.62 0 high high] ff_hot [corner ff 1.98 70 low low]]
    set runs {}
    dict for {name corner} $cases {
        lappend runs [deck [file join $base $name] "fast leak at $name" $corner fast_leak.sp]
    }
    run_all $runs
    set lines {}
    dict for {name corner} $cases {
        set values [figures [file join $base $name]]
        if {[dict exists $values error] || ![dict exists $values fast_leak_ratio]} { error "fast_leak printed no figure at $name" }
        lappend lines "$name: fast branch leakage over the track output current, reference high and low: [join [dict get $values fast_leak_ratio] {, }]"
    }
    record fast_leak $lines
}

proc crossings {} {
    global root
    set base [file join $root build records crossings]
    set cases [dict create \
        ss_hot [corner ss 1.62 70 high high] \
        ff_cold [corner ff 1.98 0 low low] \
        ff_hot_low [corner ff 1.62 70 low low] \
        ss_passives_low [corner ss 1.62 0 low low] \
        ff_passives_high [corner ff 1.98 70 high high]]
    set benches {startup frontend_loop frontend_cmfb comp_loop comp_track buffer_loop swing offset noise}
    set runs {}
    dict for {name corner} $cases {
        foreach bench $benches {
            lappend runs [deck [file join $base $name $bench] "$bench at $name" $corner $bench.sp]
        }
    }
    run_all $runs
    set lines [list "| Crossing | Testbench | Figures |" "|---|---|---|"]
    dict for {name corner} $cases {
        foreach bench $benches {
            set folder [file join $base $name $bench]
            if {$bench eq "noise"} {
                catch {exec tclsh [file join $root bench noise_post.tcl] $folder >> [file join $folder run.log] 2>@1}
            }
            set values [figures $folder]
            set text {}
            dict for {figure list} $values { lappend text "$figure = [join $list {, }]" }
            lappend lines "| $name | $bench | [join $text {; }] |"
        }
    }
    record crossings $lines
}

set name [lindex $argv 0]
if {$name ni {carrier_on cp_imbalance corp_preset tone acquisition fast_leak crossings overload startup_mismatch static_range}} {
    puts stderr "usage: records.tcl carrier_on|cp_imbalance|corp_preset|tone|acquisition|fast_leak|crossings|overload|startup_mismatch|static_range"
    exit 2
}
$name
