#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build sequencer]
}

set parameter_file [file join $root model typical_parameters.tcl]
if {$argc == 1} {
    set parameter_file [file normalize [lindex $argv 0]]
} elseif {$argc > 1} {
    puts stderr "usage: tclsh bench/sequencer.tcl ?parameter file?"
    exit 1
}

set benches {
    sequencer_tb       {rtl/spanull_sequencer.sv model/spanull_channel_model.sv tests/sequencer_tb.sv}
    sequencer_reset_tb {rtl/spanull_sequencer.sv tests/sequencer_reset_tb.sv}
}

proc stop {message} {
    puts stderr "sequencer bench: $message"
    exit 1
}

proc save {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs a program and returns its merged output, or stops when it fails to start or exits non-zero
proc run {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    save $log $output
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            stop "[lindex $args 0] exited with status [lindex $code 2], see $log"
        }
        stop "[lindex $args 0] failed ([lrange $code 0 2]), see $log"
    }
    return $output
}

# Every line of a run must be one the testbenches print, so a warning or a stray message from the
# simulator fails the bench instead of passing unread.
proc parse {bench log text} {
    set figures [dict create]
    set finished 0
    foreach line [split $text \n] {
        if {$finished} {
            stop "$bench printed after its \$finish, see $log: $line"
        } elseif {[regexp {^(FAIL|UNKNOWN|case) } $line]} {
            puts $line
        } elseif {[regexp {^(failures|unknown_outputs) = (.*)$} $line -> name value]} {
            if {![regexp {^[0-9]+$} $value]} { stop "$bench printed an unreadable $name, see $log: $line" }
            if {[dict exists $figures $name]} { stop "$bench printed $name twice, see $log" }
            dict set figures $name $value
        } elseif {[regexp {^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9a-z]+\)$} $line]} {
            set finished 1
        } elseif {$line ne ""} {
            stop "$bench printed a line that the bench cannot read, see $log: $line"
        }
    }
    if {!$finished} { stop "$bench did not reach its \$finish, see $log" }
    return $figures
}

# The channel model runs with the parameters that a model testbench run recorded. Every parameter
# of the model must be given, so none falls back to its default.
proc read_parameters {path} {
    global root
    if {![file isfile $path]} { stop "missing the model parameters $path" }
    set reader [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        stop "$path: $message"
    }
    if {[catch {$reader eval {set model_parameters}} parameters]} {
        interp delete $reader
        stop "$path sets no model_parameters"
    }
    interp delete $reader
    source [file join $root model model.tcl]
    if {[catch {dict size $parameters}] || [llength $parameters] % 2} { stop "$path: model_parameters is not a list of names and values" }
    if {[catch {model::settings $parameters} message]} { stop "$path: $message" }
    foreach name [dict keys $model::defaults] {
        if {![dict exists $parameters $name]} { stop "$path gives no $name" }
    }
    set plusargs {}
    dict for {name value} $parameters { lappend plusargs +$name=$value }
    return $plusargs
}

cd $root
file mkdir $folder
set failures 0
set plusargs(sequencer_tb) [read_parameters $parameter_file]
set plusargs(sequencer_reset_tb) {}

foreach {bench sources} $benches {
    foreach source $sources {
        if {![file isfile $source]} { stop "missing $source" }
    }
    set image [file join $folder $bench.vvp]
    file delete -force $image

    # Icarus reports a construct that it cannot simulate as a warning and compiles on, so any
    # compiler output fails the bench.
    set compile_log [file join $folder $bench.compile.log]
    set output [run $compile_log iverilog -g2012 -o $image -s $bench {*}$sources]
    if {[string trim $output] ne ""} {
        stop "iverilog printed on $bench, see $compile_log: [lindex [split $output \n] 0]"
    }

    set log [file join $folder $bench.log]
    cd $folder
    set output [run $log vvp -n $image {*}$plusargs($bench)]
    cd $root
    set figures [parse $bench $log $output]

    if {![dict exists $figures failures]} { stop "$bench printed no failures, see $log" }
    incr failures [dict get $figures failures]
    if {$bench eq "sequencer_reset_tb"} {
        if {![dict exists $figures unknown_outputs]} { stop "$bench printed no unknown_outputs, see $log" }
        set unknown [dict get $figures unknown_outputs]
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
