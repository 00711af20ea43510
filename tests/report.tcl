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

# Return this process's scratch folder, made on first use
proc scratch_folder {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gaspix_test_[pid]]
    file mkdir $folder
    return $folder
}

# Write text to a scratch file and return its path
proc scratch {name text} {
    set path [file join [scratch_folder] $name.log]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Print the closing count, remove the scratch files and leave with the status
proc finish {} {
    global passed failed
    file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gaspix_test_[pid]]
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
