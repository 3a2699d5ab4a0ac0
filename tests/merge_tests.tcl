#!/usr/bin/env tclsh
# known answers for scripts/merge_fingers.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts merge_fingers.tcl]
set cases [file join $here cases]
set schematic [file join $cases merge_fingers_core_schematic.spice]

source [file join $here harness.tcl]

# the device lines of a merged netlist, by name
proc devices {text} {
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^X} [lindex $words 0]]} {
            set values [dict create]
            foreach word [lrange $words 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set values $key $value }
            }
            dict set found [lindex $words 0] [list [lrange $words 1 5] $values]
        }
    }
    return $found
}
proc near {a b} { expr {abs($a - $b) < 1e-9} }

set text [merge [file join $cases merge_fingers_core.spice] $schematic]
set found [devices $text]
check "subcircuit in the schematic's port order" {[regexp -line {^\.subckt core vdd vss bias in out$} $text]}
check "three fingers, one turned, become one device" {[dict exists $found X0] && ![dict exists $found X1] && ![dict exists $found X2]}
lassign [dict get $found X0] pins values
check "merged device keeps the first finger's drain" {$pins eq {out in m1_10_20# vss sky130_fd_pr__nfet_01v8}}
check "widths and fingers add" {[near [dict get $values w] 3] && [dict get $values nf] == 3}
check "the turned finger's source adds to the drain" {[near [dict get $values ad] 0.58] && [near [dict get $values pd] 5.16]}
check "and its drain to the source" {[near [dict get $values as] 0.435] && [near [dict get $values ps] 3.87]}
check "another length stays apart" {[dict exists $found X3] && [dict exists $found X4]}
check "another model stays apart" {[dict exists $found X5]}
check "another gate stays apart" {[dict exists $found X7]}
check "another bulk stays apart" {[dict exists $found X8]}
check "capacitors pass through" {[regexp -line {^X6 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10$} $text] && [regexp -line {^C0 out in 1.5f$} $text]}
refuses "a multiplied device" { merge [file join $cases merge_fingers_multiplied.spice] $schematic }
refuses "a parameter the merge does not know" { merge [file join $cases merge_fingers_kit_multiplier.spice] $schematic }
refuses "a device without a width" { merge [file join $cases merge_fingers_no_width.spice] $schematic }
refuses "ports that differ from the schematic" { merge [file join $cases merge_fingers_other_ports.spice] $schematic }
refuses "a missing file" { merge [file join $cases merge_fingers_absent.spice] $schematic }

puts "merge: $failed failed"
exit [expr {$failed > 0}]
