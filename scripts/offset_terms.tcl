#!/usr/bin/env tclsh
# One-sigma contribution of each block to the output offset, at each corner. signoff writes the
# offset testbench's 30 mismatch samples; each sample is then run again with the kit's mismatch
# switch cleared inside every block but one, so that block alone carries its draw. The schematic
# netlists are used, because the extracted core takes four times as long to load and solve.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build offset_terms]
set samples 30
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 6}]
set corners {tt ss_cold ff_hot}
set blocks {spanull_bias spanull_frontend spanull_multiplier spanull_compensator spanull_buffer}
set figures {offset_mv dc_offset_mv carrier_offset_mv}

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

proc figures_of {log} {
    global figures
    set values {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            return {}
        }
        lappend values $value
    }
    return $values
}

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

file delete -force $folder
file mkdir $folder
cd $root

# the samples as signoff writes them
set runs {}
foreach corner $corners {
    set out [file join build offset_terms signoff]
    exec signoff sim signoff/spanull.toml offset -j $jobs --corner $corner --samples $samples --schematic --out $out >@ stdout 2>@ stderr
    set source [file join $root $out spec offset]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set from [file join $source ${corner}_sample_$sample]
        if {![file exists [file join $from run.sp]]} { error "signoff wrote no deck for $corner sample $sample" }
        set cells [slurp [file join $from cells.spice]]
        foreach block $blocks {
            set run [file join $folder $corner $block $sample]
            file mkdir $run
            file copy [file join $from run.sp] $run
            set kept $cells
            foreach other $blocks {
                if {$other eq $block} continue
                if {![regsub -line "^(\\.subckt $other .*)\$" $kept "\\1\n.param MC_MM_SWITCH=0" kept]} {
                    error "no subckt $other in the deck of $corner sample $sample"
                }
            }
            spit [file join $run cells.spice] $kept
            lappend runs $run
        }
    }
}

# the runs, a few at a time
spit [file join $folder runs.txt] [join $runs \n]\n
exec xargs -P $jobs -I @ sh -c {cd @ && ngspice -b run.sp > run.log 2>&1} < [file join $folder runs.txt]

set table [list "| Corner | Block | offset_mv sigma | dc_offset_mv sigma | carrier_offset_mv sigma |" "|---|---|---|---|---|"]
foreach corner $corners {
    foreach block $blocks {
        set columns {}
        foreach name $figures { dict set columns $name {} }
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set log [slurp [file join $folder $corner $block $sample run.log]]
            set values [figures_of $log]
            if {![llength $values]} { error "no figures in $corner $block sample $sample" }
            foreach name $figures value $values { dict lappend columns $name $value }
        }
        set row "| $corner | $block |"
        foreach name $figures {
            lassign [sigma [dict get $columns $name]] mean deviation
            append row [format " %.3f |" $deviation]
        }
        lappend table $row
    }
}
spit [file join $folder table.md] [join $table \n]\n
puts [join $table \n]
