# Test reporting

set passed 0
set failed 0

# Count and print one result
proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Expect a value within a relative tolerance
proc near {name got expected tolerance} {
    set ok [expr {abs($got - $expected) <= $tolerance * abs($expected)}]
    report $name $ok "got $got, expected $expected"
}

# Expect an error whose message matches a pattern
proc fails {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    report $name [expr {$code == 1 && [string match $pattern $message]}] "returned '$message'"
}

# Print the closing count and leave with its status
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
