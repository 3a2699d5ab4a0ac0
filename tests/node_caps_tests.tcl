#!/usr/bin/env tclsh
# known answers for scripts/node_caps.tcl

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts node_caps.tcl]
set cases [file join $here cases]
set known [file join $cases node_caps_known.spice]
set swapped [file join $cases node_caps_swapped.spice]

source [file join $here harness.tcl]

# the words of the first report line that starts with the given words
proc line {report args} {
    foreach line [split $report \n] {
        if {[lrange $line 0 [llength $args]-1] eq $args} {
            return [lrange $line [llength $args] end]
        }
    }
    return {}
}
proc near {a b} { expr {$a ne "" && abs($a - $b) < 0.006} }

set report [report $known {m1_5_5#=tail inp/inn ref dig}]
check "total of inp, picofarads and repeats added" {[near [line $report node inp] 1504.6]}
check "total of inn, attofarads added" {[near [line $report node inn] 1503.0]}
check "coupling across the pair" {[near [line $report across inp inn] 1.0]}
lassign [line $report pair inp inn ref] a b difference
check "ref to each side" {[near $a 3.0] && [near $b 0.5] && [near $difference 2.5]}
lassign [line $report pair inp inn tail] a b
check "a renamed net" {[near $a 0.2] && [near $b 0.0]}
lassign [line $report pair inp inn unnamed] a b
check "the rest of the unnamed nets" {[near $a 0.0] && [near $b 0.3]}
lassign [line $report worst] net positive negative difference
check "worst is ref on the inp side" {$net eq "ref" && $positive eq "inp" && [near $difference 2.5]}

set report [report $known {inp/inn dig ref}]
lassign [line $report worst] net positive negative difference
check "worst does not depend on the order of the nets" {$net eq "ref" && [near $difference 2.5]}

set report [report $swapped {inp/inn ref dig}]
lassign [line $report worst] net positive negative difference
check "worst on the inn side keeps its sign" {$net eq "ref" && [near $difference -2.5]}
set report [report $swapped {inp/inn dig ref}]
lassign [line $report worst] net
check "and in the other order" {$net eq "ref"}

set report [report $known {inp/inn}]
check "no worst without nets to compare" {[line $report worst] eq ""}

refuses "a garbled capacitor" { report [file join $cases node_caps_garbled.spice] {inp/inn ref} }
refuses "a netlist without capacitors" { report [file join $cases node_caps_no_capacitors.spice] {inp/inn ref} }
refuses "a missing file" { report [file join $cases node_caps_absent.spice] {inp/inn ref} }
refuses "a net that is not there" { report $known {inp/inx ref} }
refuses "an aggressor that is not there" { report $known {inp/inn clock} }
refuses "an unreadable argument" { report $known {inp/inn/x} }

puts "node caps: $failed failed"
exit [expr {$failed > 0}]
