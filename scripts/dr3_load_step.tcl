#!/usr/bin/env tclsh
# Design review DR3: the offset testbench must see the multiplier's load mismatch. One load
# (xrlp) is lengthened by 1 % in a copy of the cells, and the offset figure of the nominal and
# the changed channel are compared at the typical corner with no mismatch. The plan expects a
# shift of about 9 mV (V_L times 1 % times the buffer gain of 2.1).

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build dr3]
file delete -force $folder

proc offset_of {copy} {
    cd [file join $copy bench]
    set status [catch {exec ngspice -b offset.sp 2>@1} log]
    set handle [open offset.log w]
    puts $handle $log
    close $handle
    if {$status || [regexp -line -nocase {^\s*(error|fatal)\M} $log]} { error "ngspice failed in $copy (see offset.log there)" }
    if {![regexp -line {^offset_mv = (\S+)$} $log -> value] || ![string is double -strict $value]} {
        error "no offset_mv in $copy/bench/offset.log"
    }
    return $value
}

# the kit's models expect HSPICE compatibility, as its own start-up file sets
file mkdir $folder
set handle [open [file join $folder .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset num_threads=1"
close $handle
set env(SPICE_USERINIT_DIR) $folder

foreach copy {nominal load_plus_1pct} {
    file mkdir [file join $folder $copy]
    file copy [file join $root cells] [file join $root bench] [file join $folder $copy]
}

set path [file join $folder load_plus_1pct cells spanull_multiplier.spice]
set handle [open $path]
set text [read $handle]
close $handle
if {![regexp -line {^(xrlp .* l=)([0-9.]+)(.*)$} $text line head length tail]} { error "no load xrlp in the multiplier" }
set longer [format %.4f [expr {$length * 1.01}]]
set text [string map [list $line "$head$longer$tail"] $text]
set handle [open $path w]
puts -nonewline $handle $text
close $handle

set nominal [offset_of [file join $folder nominal]]
set changed [offset_of [file join $folder load_plus_1pct]]
puts [format "offset with matched loads:          %8.3f mV" $nominal]
puts [format "offset with xrlp %s um long (+1 %%): %8.3f mV" $longer $changed]
puts [format "shift:                              %8.3f mV" [expr {$changed - $nominal}]]
