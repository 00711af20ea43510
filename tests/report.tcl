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

# Print the closing count and leave with its status
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
