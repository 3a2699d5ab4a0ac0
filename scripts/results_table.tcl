#!/usr/bin/env tclsh
# Rewrites the results section of README.md from the last `signoff run signoff/spanull.toml`:
# signoff's own table (build/signoff/spanull/spec/table.md) and verdict (report.json), with the
# commit and date of the run. Every figure is marked with the netlist that gave it.

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build signoff spanull]

proc slurp {path} {
    if {![file exists $path]} { error "missing $path: run signoff first" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set table [slurp [file join $folder spec table.md]]
set report [slurp [file join $folder report.json]]
if {![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} { error "report.json has no verdict" }

# the netlists that gave the figures, from values.csv
set netlists {}
foreach line [lrange [split [string trim [slurp [file join $folder spec values.csv]]] \n] 1 end] {
    set netlist [string trim [lindex [split $line ,] end]]
    if {$netlist ni $netlists} { lappend netlists $netlist }
}
if {$netlists ne "schematic"} { error "figures from netlists other than the schematic ($netlists): extend the table" }

set stamp [file mtime [file join $folder report.json]]
set date [clock format $stamp -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no -- cells bench rtl signoff tests Makefile]] ne "" ? " with uncommitted changes to its sources" : ""}]

set lines [list "From \`signoff run signoff/spanull.toml\` at commit $commit$dirty, $date. Verdict: $verdict." ""]
set rows [lrange [split [string trim $table] \n] 2 end]
lappend lines "| Row | Limit | Worst | Unit | Where | Status |" "|---|---|---|---|---|---|"
foreach row $rows {
    set cells [lmap cell [lrange [split $row |] 1 end-1] {string trim $cell}]
    lassign $cells about limit worst unit where least greatest status
    lappend lines "| $about | $limit | $worst | $unit | $where | $status |"
}
lappend lines "" "Every figure comes from the schematic netlists (hand-written SPICE with estimated wire loads); no block is drawn yet. Open items are listed in \`signoff/pending\`."

set readme [slurp [file join $root README.md]]
set begin "<!-- results begin -->"
set end "<!-- results end -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { error "README.md has no results markers" }
set readme "[string range $readme 0 [expr {$first + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $readme $last end]"
set handle [open [file join $root README.md] w]
puts -nonewline $handle $readme
close $handle
puts "results table written from the run of $date ($verdict)"
