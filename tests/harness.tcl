# pass and fail counting for the script tests

set failed 0

proc check {name condition} {
    global failed
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $condition"
    }
}

proc refuses {name script} {
    global failed
    if {[catch {uplevel 1 $script} message]} {
        puts "pass  $name (refused: $message)"
    } else {
        incr failed
        puts "FAIL  $name: accepted, gave $message"
    }
}
