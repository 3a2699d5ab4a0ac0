#!/usr/bin/env tclsh
# usage: merge_fingers.tcl EXTRACTED SCHEMATIC > NETLIST
# Magic writes each drawn finger as its own transistor. Fingers that share every terminal, model
# and length are written back as one device with nf fingers, as the schematic has them, because
# the channel's transients run 1.6 times slower with every finger apart. Diffusion areas and
# perimeters add up on each side; a finger drawn the other way round adds its source to the drain.

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# continuation lines joined
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc ports_of {text cell} {
    foreach line [logical_lines $text] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [lmap port [split [string trim $ports]] {if {$port eq ""} continue; set port}]
        }
    }
    error "no subcircuit $cell"
}

proc merge {extracted schematic} {
    set text [slurp $extracted]
    if {![regexp -nocase -line {^\.subckt\s+(\S+)} $text -> cell]} {
        error "no subcircuit in $extracted"
    }
    set wanted [ports_of [slurp $schematic] $cell]
    set found [ports_of $text $cell]
    if {[lsort $wanted] ne [lsort $found]} {
        error "ports differ: schematic {$wanted}, layout {$found}"
    }

    set groups [dict create]
    set order {}
    set others {}
    set inside 0
    foreach line [logical_lines $text] {
        if {[regexp -nocase {^\.subckt} $line]} { set inside 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {!$inside} continue
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {__[np]fet_} [lindex $words 5]]} {
            if {[llength $words]} { lappend others $line }
            continue
        }
        lassign $words name drain gate source bulk model
        set values [dict create nf 1 ad 0 as 0 pd 0 ps 0]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
                error "unreadable parameter $word of $name"
            }
            set key [string tolower $key]
            if {$key ni {w l nf ad as pd ps m}} {
                error "$name has a parameter that the merge does not know: $word"
            }
            dict set values $key $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} { error "$name has no $key" }
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "$name has m = [dict get $values m]"
        }
        set ends [lsort [list $drain $source]]
        set key [list $model [dict get $values l] $gate $bulk {*}$ends]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source w 0 nf 0 ad 0 as 0 pd 0 ps 0]
            lappend order $key
        }
        set group [dict get $groups $key]
        set turned [expr {$drain ne [dict get $group drain]}]
        dict set group w [expr {[dict get $group w] + [dict get $values w]}]
        dict set group nf [expr {[dict get $group nf] + [dict get $values nf]}]
        foreach {side other} {ad as as ad pd ps ps pd} {
            set from [expr {$turned ? $other : $side}]
            dict set group $side [expr {[dict get $group $side] + [dict get $values $from]}]
        }
        dict set groups $key $group
    }

    set out [list "* $cell: Magic's extraction with fingers merged by scripts/merge_fingers.tcl (generated)"]
    lappend out ".subckt $cell [join $wanted]"
    foreach key $order {
        lassign $key model length gate bulk
        set group [dict get $groups $key]
        lappend out [format "%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $group name] [dict get $group drain] $gate [dict get $group source] $bulk $model \
            [dict get $group w] $length [dict get $group nf] \
            [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
    }
    lappend out {*}$others ".ends $cell"
    return [join $out \n]\n
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED SCHEMATIC"
        exit 2
    }
    puts -nonewline [merge {*}$argv]
}
