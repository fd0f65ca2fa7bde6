# ============================================================================
# tally.tcl  pass and fail counting for the Tcl unit tests
# ============================================================================

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Closing line and exit status
proc summary {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
