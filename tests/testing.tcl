set passed 0
set failed 0

proc case {name} {
    return [file join $::cases $name]
}

proc pass {name} {
    incr ::passed
}

proc fail {name text} {
    incr ::failed
    puts "FAIL $name: $text"
}

proc check {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "error: $result"
    } elseif {$result ne $expected} {
        fail $name "got {$result}, expected {$expected}"
    } else {
        pass $name
    }
}

proc check_near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "error: $result"
    } elseif {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        fail $name "got $result, expected $expected within $tolerance"
    } else {
        pass $name
    }
}

proc check_error {name script pattern} {
    if {![catch {uplevel 1 $script} result]} {
        fail $name "no error, returned {$result}"
    } elseif {![regexp -- $pattern $result]} {
        fail $name "error {$result} does not match {$pattern}"
    } else {
        pass $name
    }
}

