#!/usr/bin/env tclsh
# usage: node_caps.tcl NETLIST [OLD=NEW ...] [P/N ...] [NET ...]
# Node capacitances of an extracted netlist in fF, from its C lines alone (the MIM devices and the
# transistors' diffusion are not counted). OLD=NEW names a net that Magic left unnamed. For each
# pair P/N every other net's coupling to either side is listed, and for the nets given alone the
# largest difference of coupling between the two sides of any pair is printed last.

proc farads {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnu]?)$} $text -> number unit]} {
        error "unreadable capacitance $text"
    }
    set scale [dict create "" 1e15 a 1e-3 f 1 p 1e3 n 1e6 u 1e9]
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# coupling as a dict of dicts in fF, both ways round
proc couplings {path aliases} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set coupling [dict create]
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} continue
        regsub {\s+\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "unreadable capacitor: $line"
        }
        lassign $words name a b value
        set value [farads $value]
        if {[dict exists $aliases $a]} { set a [dict get $aliases $a] }
        if {[dict exists $aliases $b]} { set b [dict get $aliases $b] }
        if {$a eq $b} continue
        incr found
        foreach {from to} [list $a $b $b $a] {
            set old [expr {[dict exists $coupling $from $to] ? [dict get $coupling $from $to] : 0.0}]
            dict set coupling $from $to [expr {$old + $value}]
        }
    }
    if {$found == 0} {
        error "no capacitors in $path"
    }
    return $coupling
}

proc between {coupling from to} {
    if {[dict exists $coupling $from $to]} {
        return [dict get $coupling $from $to]
    }
    return 0.0
}

proc report {path words} {
    set aliases [dict create]
    set pairs {}
    set aggressors {}
    foreach word $words {
        if {[regexp {^([^=]+)=([^=]+)$} $word -> old new]} {
            dict set aliases $old $new
        } elseif {[regexp {^([^/]+)/([^/]+)$} $word -> positive negative]} {
            lappend pairs $positive $negative
        } elseif {[regexp {^[^=/]+$} $word]} {
            lappend aggressors $word
        } else {
            error "unreadable argument $word"
        }
    }
    set coupling [couplings $path $aliases]
    foreach net [concat $pairs $aggressors] {
        if {![dict exists $coupling $net]} {
            error "no net $net in $path"
        }
    }

    set out {}
    foreach net $pairs {
        set total 0.0
        dict for {other value} [dict get $coupling $net] {
            set total [expr {$total + $value}]
        }
        lappend out [format "node %s %.2f" $net $total]
    }

    # nets that Magic left unnamed are summed as one
    foreach {positive negative} $pairs {
        set sides [dict create]
        foreach side [list $positive $negative] index {0 1} {
            dict for {other value} [dict get $coupling $side] {
                if {$other in [list $positive $negative]} continue
                if {[string match *# $other]} { set other unnamed }
                if {![dict exists $sides $other]} { dict set sides $other {0.0 0.0} }
                set pair [dict get $sides $other]
                lset pair $index [expr {[lindex $pair $index] + $value}]
                dict set sides $other $pair
            }
        }
        lappend out [format "across %s %s %.2f" $positive $negative \
            [between $coupling $positive $negative]]
        foreach other [lsort [dict keys $sides]] {
            lassign [dict get $sides $other] a b
            lappend out [format "pair %s %s %s %.2f %.2f %.2f" $positive $negative $other $a $b \
                [expr {$a - $b}]]
        }
    }

    if {[llength $aggressors] && [llength $pairs]} {
        set worst {}
        foreach net $aggressors {
            foreach {positive negative} $pairs {
                if {$net in [list $positive $negative]} continue
                set difference [expr {[between $coupling $net $positive] - [between $coupling $net $negative]}]
                if {$worst eq "" || abs($difference) > abs([lindex $worst 3])} {
                    set worst [list $net $positive $negative $difference]
                }
            }
        }
        if {$worst eq ""} {
            error "no net apart from the pairs to compare"
        }
        lappend out [format "worst %s %s %s %.2f" {*}$worst]
    }
    return [join $out \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: node_caps.tcl NETLIST [OLD=NEW ...] [P/N ...] [NET ...]"
        exit 2
    }
    puts [report [lindex $argv 0] [lrange $argv 1 end]]
}
