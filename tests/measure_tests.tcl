#!/usr/bin/env tclsh
# Runs each known-answer case in tests/cases through ngspice and compares what the bench's
# measurement printed with the case's own expectations:
#   * expect NAME VALUE TOLERANCE   every value printed under NAME, in order
#   * absent NAME                   NAME must not be printed
#   * fails                         ngspice must report an error or print no figure
# A case named in tests/known_misses is reported but does not fail the run.

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] measure_*.sp]]
set misses {}
if {[file exists [file join $here known_misses]]} {
    set handle [open [file join $here known_misses]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([\w.]+)} $line -> name]} { lappend misses $name }
    }
    close $handle
}

proc expectations {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)\s+(\S+)} $line -> name value tolerance]} {
            lappend found [list expect [string tolower $name] $value $tolerance]
        } elseif {[regexp {^\*\s+absent\s+(\w+)} $line -> name]} {
            lappend found [list absent [string tolower $name]]
        } elseif {[regexp {^\*\s+fails\s*$} $line]} {
            lappend found [list fails]
        }
    }
    return $found
}

proc printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend values [string tolower $name] $value
        }
    }
    return $values
}

set passed 0
set failed 0
set listed 0

proc tally {name verdict} {
    global passed failed listed misses
    if {$verdict eq ""} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $misses} {
        incr listed
        puts "miss  $name: $verdict (listed in tests/known_misses)"
    } else {
        incr failed
        puts "FAIL  $name: $verdict"
    }
}
foreach case $cases {
    set name [file rootname [file tail $case]]
    set wanted [expectations $case]
    if {![llength $wanted]} {
        set verdict "the case states no expectation"
    } else {
        cd [file join $here cases]
        set status [catch {exec ngspice -b [file tail $case] 2>@1} log]
        cd $here
        set errors [regexp -line -nocase {^\s*(error|fatal)\M} $log]
        set values [printed $log]
        set verdict ""
        set seen [dict create]
        foreach item $wanted {
            switch [lindex $item 0] {
                fails {
                    if {!$errors && [dict size $values] && !$status} {
                        set verdict "expected a failure, got [dict keys $values]"
                    }
                }
                absent {
                    if {[dict exists $values [lindex $item 1]]} {
                        set verdict "[lindex $item 1] was printed"
                    }
                }
                expect {
                    lassign $item - key value tolerance
                    if {$errors || $status} {
                        set verdict "ngspice reported an error"
                    } elseif {![dict exists $values $key]} {
                        set verdict "$key was not printed"
                    } else {
                        set list [dict get $values $key]
                        dict incr seen $key
                        set position [expr {[dict get $seen $key] - 1}]
                        if {$position >= [llength $list]} {
                            set verdict "$key was printed [llength $list] times"
                        } elseif {abs([lindex $list $position] - $value) > $tolerance} {
                            set verdict "$key is [lindex $list $position], expected $value"
                        }
                    }
                }
            }
            if {$verdict ne ""} break
        }
    }
    tally $name $verdict
}
# post steps: a folder tests/cases/BENCH_post_NAME holds the files that the deck would write and
# an expect file of "NAME VALUE TOLERANCE" lines, or "fails"
foreach folder [lsort [glob -nocomplain -type d -directory [file join $here cases] *_post_*]] {
    set name [file tail $folder]
    set script [file join [file dirname $here] bench "[lindex [split $name _] 0]_post.tcl"]
    set handle [open [file join $folder expect]]
    set wanted [split [string trim [read $handle]] \n]
    close $handle
    set status [catch {exec tclsh $script $folder 2>@1} log]
    set values [printed $log]
    set verdict ""
    if {$wanted eq "fails"} {
        if {!$status} { set verdict "expected a failure, got [dict keys $values]" }
    } elseif {$status} {
        set verdict "the post step failed: [lindex [split $log \n] 0]"
    } else {
        foreach line $wanted {
            lassign $line key value tolerance
            if {![dict exists $values $key]} {
                set verdict "$key was not printed"
            } elseif {abs([lindex [dict get $values $key] 0] - $value) > $tolerance} {
                set verdict "$key is [lindex [dict get $values $key] 0], expected $value"
            }
            if {$verdict ne ""} break
        }
    }
    tally $name $verdict
}

puts "measure: $passed passed, $failed failed"
if {$listed} { puts "measure: $listed listed misses" }
exit [expr {$failed > 0}]
