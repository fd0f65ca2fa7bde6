# ============================================================================
# test_column_droop.tcl  tests of the column bench's droop measurement
# ============================================================================
# Usage: tclsh tests/column/test_column_droop.tcl
# The .tran line and control block of bench/column.sp run unchanged on a
# stand-in column whose lbl, VDDP and stored nodes are PWL sources.

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work  [file join $root build column_tests]
file mkdir $work

# ---------------------------------------------------------------- bench parts
set handle [open [file join $root bench column.sp]]
set bench [read $handle]
close $handle
if {![regexp -line {^\.tran .*$} $bench tran]} {
    error "bench/column.sp has no .tran line"
}
if {![regexp {\n(\.control\n.*\n\.endc)\n} $bench -> control]} {
    error "bench/column.sp has no control block"
}

# ---------------------------------------------------------------- stand-in
# Waveforms are lists of time (ns) and volts, held flat after the last point.
proc pwl {points} {
    set out {}
    foreach {t v} $points { lappend out "${t}n" $v }
    return "pwl([join $out])"
}

proc deck {name lbl vddp q} {
    global work tran control
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle "column droop test $name"
    puts $handle ".subckt cell"
    puts $handle "VQ q 0 [pwl $q]"
    puts $handle ".ends cell"
    puts $handle ".subckt column"
    foreach k {0 7 15} { puts $handle "X$k cell" }
    puts $handle ".ends column"
    puts $handle "XCOL column"
    puts $handle "VDD vdd 0 1.8"
    puts $handle "VDDP vddp 0 [pwl $vddp]"
    if {$lbl ne ""} { puts $handle "VLBL lbl 0 [pwl $lbl]" }
    puts $handle $tran
    puts $handle $control
    puts $handle ".end"
    close $handle
    return $path
}

# Returns the printed droop_mv, or "none" when the deck printed none.
proc measure {path} {
    catch {exec ngspice -b $path 2>@1} output
    if {[regexp -line {^droop_mv = (\S+)} $output -> value]} {
        return $value
    }
    return none
}

set failed 0
proc expect {name value want} {
    global failed
    if {$want eq "none"} {
        set ok [expr {$value eq "none"}]
    } else {
        set ok [expr {$value ne "none" && abs($value - $want) <= 0.01 * $want + 1e-6}]
    }
    puts [format "%-4s %-28s droop_mv %-12s expected %s" [expr {$ok ? "ok" : "FAIL"}] $name $value $want]
    if {!$ok} { incr failed }
}

# ---------------------------------------------------------------- cases
set high {0 1.8}
set flat {0 1.8}

# A 12 mV dip in the hold, after a 30 mV kick above VDDP at the pchb edge
# and a 40 mV dip while still precharging, both of which must not count.
set lbl {0 1.8 4 1.8 5 1.76 6 1.8 10 1.8 10.5 1.83 12 1.8 499 1.8 500 1.788 501 1.8}
expect known_dip [measure [deck known_dip $lbl $flat $high]] 12.0

# The larger of two dips, in either order
set lbl {0 1.8 299 1.8 300 1.793 301 1.8 699 1.8 700 1.788 701 1.8}
expect dips_small_first [measure [deck dips_small_first $lbl $flat $high]] 12.0
set lbl {0 1.8 299 1.8 300 1.788 301 1.8 699 1.8 700 1.793 701 1.8}
expect dips_large_first [measure [deck dips_large_first $lbl $flat $high]] 12.0

# A fall measured from VDDP, not from VDD: lbl follows a 5 mV VDDP sag and
# stays 3 mV below it at the end.
set vddp {0 1.8 599 1.8 600 1.795 1000 1.795}
set lbl  {0 1.8 599 1.8 600 1.795 900 1.795 1000 1.792}
expect follows_vddp [measure [deck follows_vddp $lbl $vddp $high]] 3.0

# A lost 1 gives no figure
set lbl {0 1.8 499 1.8 500 1.788 501 1.8}
expect lost_one [measure [deck lost_one $lbl $flat {0 1.8 100 1.8 101 0.0}]] none

# A missing bitline gives no figure
expect missing_lbl [measure [deck missing_lbl "" $flat $high]] none

if {$failed} {
    puts "$failed column droop tests failed"
    exit 1
}
puts "column droop tests passed"
