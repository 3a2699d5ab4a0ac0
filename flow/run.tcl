# the flow sources this file again after building the clock tree
# (POST_CTS_TCL), so that the port budgets count from the built tree
if {[info commands repair_timing_helper] ne ""} {
    set ::clock_tree_built 1
    read_sdc $::env(SEQUENCER_SDC)
    repair_timing_helper
    detailed_placement
    return
}

package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc flow {target args} {
    if {[catch {exec {*}$::make {*}$args $target >>& $::log} message]} {
        set lines [split [string trimright [read_text $::log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "make $target failed, see $::log: $message"
    }
}

proc metric {path key} {
    if {[catch {json::json2dict [read_text $path]} metrics]} { fail "unreadable $path: $metrics" }
    if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
        fail "no count $key in $path"
    }
    return [dict get $metrics $key]
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
if {![file isfile rtl/spanull_sequencer.sv]} { fail "start in the project's root" }
set root [pwd]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
write_text $log ""

# KLayout's DRC must run on one thread, so a run-time copy of the flow's deck
# replaces its threads(4)
set deck [read_text [file join $::env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]]
if {[regsub -all {threads\(\d+\)} $deck {threads(1)} deck] != 1} {
    fail "the flow's DRC deck no longer sets its threads in one place"
}
set drc_deck [file join $work sky130hd_one_thread.lydrc]
write_text $drc_deck $deck

# a calling make's job slots would run the flow's steps side by side
unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS) ::env(MAKELEVEL)
set make [list make --file=[file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    KLAYOUT_DRC_FILE=$drc_deck]
set reports [file join $work reports sky130hd spanull_sequencer base]
set logs [file join $work logs sky130hd spanull_sequencer base]

# synthesis to routed layout, then DRC
cd $work
set start [clock milliseconds]
flow finish
flow drc

# slack at each corner on the final parasitics
set session {
    source $::env(SCRIPTS_DIR)/util.tcl
    source $::env(SCRIPTS_DIR)/read_liberty.tcl
    read_db $::env(RESULTS_DIR)/6_final.odb
    read_spef $::env(RESULTS_DIR)/6_final.spef
    set ::clock_tree_built 1
    read_sdc $::env(SEQUENCER_SDC)
    # a load set after the parasitics is timed wrongly until they are read again
    read_spef $::env(RESULTS_DIR)/6_final.spef
    foreach corner $::env(CORNERS) {
        puts "slack setup $corner [worst_slack -corner $corner -max]"
        puts "slack hold $corner [worst_slack -corner $corner -min]"
    }
    check_setup -verbose
    set ends [find_timing_paths -path_group asynchronous -path_delay min_max \
        -group_path_count 10000 -endpoint_path_count 1]
    puts "asynchronous checks [llength $ends]"
}
flow run RUN_SCRIPT=/dev/stdin RUN_LOG_NAME_STEM=6_corner_slack << $session
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

# violations
set routing [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set antenna [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets]

set path [file join $reports 6_drc.lyrdb]
if {![regexp {<items>(.*)</items>\s*</report-database>\s*$} [read_text $path] -> items]} {
    fail "incomplete DRC report $path"
}
set drc [regexp -all {<item[\s>]} $items]

# slack
set path [file join $logs 6_corner_slack.log]
set text [read_text $path]
set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
set slacks {}
foreach check {setup hold} {
    foreach corner {slow fast} {
        if {![regexp -line "^slack $check $corner ($number)\$" $text -> value]} {
            fail "no $check slack at the $corner corner in $path"
        }
        dict set slacks ${check}_${corner} $value
    }
}
# a register without a clock or an endpoint without a constraint is never timed
if {[regexp -line {^Warning: There (?:is|are) \d+ (unclocked|unconstrained)[^\n]*$} $text warning]} {
    fail "$warning, see $path"
}
if {![regexp -line {^asynchronous checks (\d+)$} $text -> asynchronous]} {
    fail "no count of asynchronous checks in $path"
}
if {$asynchronous == 0} { fail "en reaches no timed recovery or removal check" }

puts "route_drc = $routing"
puts "klayout_drc = $drc"
puts "antenna_nets = $antenna"
puts "violations = [expr {$routing + $drc + $antenna}]"
dict for {name value} $slacks {
    puts [format "%s_ns = %.4f" $name $value]
}
puts [format "worst_slack_ns = %.4f" [tcl::mathfunc::min {*}[dict values $slacks]]]
puts "asynchronous_checks = $asynchronous"
puts [format "wall_time_s = %.0f" $wall]
