# ============================================================================
# nmfind.tcl  unity-gain noise margin of the read select
# ============================================================================
#
# usage: tclsh tools/nmfind.tcl [--vdd V] UP_FILE [DOWN_FILE]
#
# Each file holds one wrdata curve, select voltage and NAND output per line.
# The margin is the worse of the curves given.
# A relative file name is read from $SIGNOFF_DIR when that is set, because
# signoff starts the post script in the project root and ngspice writes the
# curves into the run folder.

proc fail {message} {
    puts stderr "nmfind: $message"
    exit 1
}

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# ---------------------------------------------------------------- arguments
set vdd ""
set files {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    if {$word eq "--vdd"} {
        if {[llength $argv] == 0} {fail "--vdd needs a value"}
        set argv [lassign $argv vdd]
    } else {
        lappend files $word
    }
}
if {[llength $files] < 1 || [llength $files] > 2} {
    fail "usage: tclsh tools/nmfind.tcl \[--vdd V\] UP_FILE \[DOWN_FILE\]"
}
if {$vdd eq "" && [info exists env(SIGNOFF_VDD)]} {
    set vdd $env(SIGNOFF_VDD)
}
if {$vdd eq ""} {fail "no VDD: give --vdd or set SIGNOFF_VDD"}
if {![regexp $number $vdd] || $vdd <= 0} {fail "VDD '$vdd' is not a positive number"}

# ---------------------------------------------------------------- reading
proc read_curve {path} {
    global env number
    if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {![file isfile $path]} {fail "$path: no such file"}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set points {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![regexp $number [lindex $fields 0]]
                || ![regexp $number [lindex $fields 1]]} {
            fail "$path line $line_number is not two numbers: [string trim $line]"
        }
        lappend points [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]
    }
    if {[llength $points] == 0} {fail "$path is empty"}
    if {[llength $points] < 20} {
        fail "$path has [expr {[llength $points] / 2}] points, fewer than 10"
    }
    return [list $path $points]
}

# ---------------------------------------------------------------- checks
# direction is up (0 to VDD) or down (VDD to 0)
proc check_sweep {path points direction vdd} {
    set inputs {}
    foreach {vin vout} $points {lappend inputs $vin}
    set sign [expr {[lindex $inputs 1] > [lindex $inputs 0] ? 1 : -1}]
    foreach previous [lrange $inputs 0 end-1] next [lrange $inputs 1 end] {
        if {$sign * ($next - $previous) <= 0} {
            fail "$path is not monotonic in its input at $next V"
        }
    }

    set tolerance [expr {0.02 * $vdd}]
    set first [lindex $inputs 0]
    set last  [lindex $inputs end]
    if {$direction eq "up"} {
        set start 0.0
        set end   $vdd
    } else {
        set start $vdd
        set end   0.0
    }
    if {abs($first - $start) > $tolerance || abs($last - $end) > $tolerance} {
        fail "$path runs from $first V to $last V, not $direction from $start V to $end V (truncated sweep?)"
    }
}

# ---------------------------------------------------------------- unity gain
# Gain g_i = dVout/dVin of each interval, placed at the interval midpoint
# m_i. V_IL is the lowest input where |g| reaches 1, interpolated linearly
# between neighbouring midpoints.
proc unity_gain_input {path points} {
    set sorted [lsort -real -index 0 -stride 2 $points]
    set midpoints {}
    set gains {}
    foreach {x0 y0} [lrange $sorted 0 end-2] {x1 y1} [lrange $sorted 2 end] {
        lappend midpoints [expr {($x0 + $x1) / 2.0}]
        lappend gains     [expr {abs(($y1 - $y0) / ($x1 - $x0))}]
    }

    if {[lindex $gains 0] >= 1.0} {return [lindex $midpoints 0]}
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set g1 [lindex $gains $i]
        if {$g1 < 1.0} continue
        set g0 [lindex $gains [expr {$i - 1}]]
        set m0 [lindex $midpoints [expr {$i - 1}]]
        set m1 [lindex $midpoints $i]
        return [expr {$m0 + (1.0 - $g0) * ($m1 - $m0) / ($g1 - $g0)}]
    }
    fail "$path has no unity-gain point"
}

# ---------------------------------------------------------------- margins
# The deselected select sits at 0 V, so the margin is V_IL itself.
set margin {}
foreach direction {up down} path $files {
    if {$path eq ""} break
    lassign [read_curve $path] path points
    check_sweep $path $points $direction $vdd
    dict set margin $direction [expr {([unity_gain_input $path $points] - 0.0) / $vdd}]
}

dict for {direction value} $margin {
    puts [format "nm_%s_vdd = %.6g" $direction $value]
}
puts [format "nm_vdd = %.6g" [tcl::mathfunc::min {*}[dict values $margin]]]
