#!/usr/bin/env tclsh
# Rewrites the results section of README.md from the last `signoff run` of each configuration in
# signoff/: signoff's own table (build/signoff/NAME/spec/table.md), verdict (report.json) and the
# netlist of every figure (spec/values.csv), with the commit and date of the runs.

set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    if {![file exists $path]} { error "missing $path: run signoff first" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# row names by their description, from the limits that a configuration includes and its own rows
proc rows_of {config} {
    global root
    set text [slurp [file join $root $config]]
    if {![regexp -line {^include = "([^"]+)"} $text -> limits]} { error "$config includes no limits" }
    set names [dict create]
    foreach block [lrange [split "[slurp [file join $root $limits]]\n$text" "\["] 1 end] {
        if {[regexp {^\[spec\]\]} "\[$block"] && [regexp -line {^name = "([^"]+)"} $block -> name] \
                && [regexp -line {^about = "([^"]+)"} $block -> about]} {
            dict set names $about $name
        }
    }
    return $names
}

# every configuration in signoff/, or those named on the command line
set configs [lsort [glob -directory [file join $root signoff] *.toml]]
set configs [lmap path $configs {expr {[string match *.limits.toml $path] ? [continue] : "signoff/[file tail $path]"}}]
if {[llength $argv]} { set configs $argv }

# rows whose figure comes from the model, the logic or blocks that are only schematics
set sources [dict create \
    passband_low model passband_high model model_agreement "model and extracted blocks" \
    model_acquisition "model and extracted blocks" \
    ref_loss_ready "bias schematic and RTL" ref_running_ready "bias schematic and RTL" \
    sequencer_bench "RTL in Icarus" sequencer_reset "RTL in Icarus" \
    flow_violations "routed layout" flow_slack "routed layout" \
    swing_top schematic swing_bottom schematic buffer_stability schematic bias_startup schematic]

set lines {}
set stamps {}
set verdicts {}
foreach config $configs {
    set name [file rootname [file tail $config]]
    set folder [file join $root build signoff $name]
    set report [slurp [file join $folder report.json]]
    if {![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} { error "$name: report.json has no verdict" }
    lappend verdicts "$name $verdict"
    lappend stamps [file mtime [file join $folder report.json]]

    set netlists [dict create]
    foreach line [lrange [split [string trim [slurp [file join $folder spec values.csv]]] \n] 1 end] {
        set fields [split $line ,]
        set row [lindex $fields 0]
        set netlist [string trim [lindex $fields end]]
        if {$netlist ni {schematic layout configured}} { error "$name: unknown netlist '$netlist' in values.csv" }
        if {![dict exists $netlists $row] || $netlist ni [dict get $netlists $row]} { dict lappend netlists $row $netlist }
    }
    set names [rows_of $config]
    set drawn [regexp -line {^layout = } [slurp [file join $root $config]]]

    lappend lines "" "### $name ($verdict)" "" \
        "| Row | Limit | Worst | Unit | Where | Netlist | Status |" "|---|---|---|---|---|---|---|"
    foreach row [lrange [split [string trim [slurp [file join $folder spec table.md]]] \n] 2 end] {
        set cells [lmap cell [lrange [split $row |] 1 end-1] {string trim $cell}]
        lassign $cells about limit worst unit where least greatest status
        set netlist ""
        if {[dict exists $names $about] && [dict exists $netlists [dict get $names $about]]} {
            set row [dict get $names $about]
            set kinds [dict get $netlists $row]
            if {[dict exists $sources $row]} {
                set netlist [dict get $sources $row]
            } elseif {"configured" in $kinds} {
                error "$name: row $row has no source named for a command testbench"
            } elseif {"layout" in $kinds || $drawn} {
                set netlist "extracted blocks"
            } else {
                set netlist "schematic"
            }
        }
        lappend lines "| $about | $limit | $worst | $unit | $where | $netlist | $status |"
    }
}

set date [clock format [tcl::mathfunc::max {*}$stamps] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no -- cells bench layout rtl signoff tests Makefile]] ne "" ? " with uncommitted changes to its sources" : ""}]
set head [list "From \`make test\` (\`signoff run\` on each configuration) at commit $commit$dirty, finished $date. Verdicts: [join $verdicts {, }]." "" \
    "\"Extracted blocks\" marks a figure simulated with the drawn front end, multiplier and compensator extracted from their layouts (Magic's extraction with each device's fingers merged); in the channel's testbenches the bias and the buffer are hand-written schematics with estimated wire loads, which signoff's own status column calls \"schematic\". \"Bias schematic and RTL\" marks the watchdog's testbench, the bias block's schematic with the sequencer's RTL co-simulated. \"Model\" marks a figure of the real-number model, whose parameters the same run measured on the transistors. Open items are listed in \`signoff/pending\`."]

set readme [slurp [file join $root README.md]]
set begin "<!-- results begin -->"
set end "<!-- results end -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { error "README.md has no results markers" }
set readme "[string range $readme 0 [expr {$first + [string length $begin] - 1}]]\n[join [concat $head $lines] \n]\n\n[string range $readme $last end]"
set handle [open [file join $root README.md] w]
puts -nonewline $handle $readme
close $handle
puts "results tables written from the runs finished $date ([join $verdicts {, }])"
