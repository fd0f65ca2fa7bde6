# ============================================================================
# settle.tcl  settled supply current over doubling windows
# ============================================================================
# usage: tclsh tools/settle.tcl FIGURE FILE ?FILE ...?

namespace eval settle {
    variable tolerance 0.02
    variable from      1e-6
}
source [file join [file dirname [file normalize [info script]]] model_params.tcl]

# ---------------------------------------------------------------- windows
# Window edges grow by doubling, so a decay of any time constant must have
# died out within a window before two successive means can agree.
proc settle::bounds {from end} {
    if {!($from > 0)} {
        error [format "windows cannot start at %s s" $from]
    }
    set bounds [list $from]
    while {2 * [lindex $bounds end] <= $end * (1 + 1e-9)} {
        lappend bounds [expr {2 * [lindex $bounds end]}]
    }
    if {[llength $bounds] < 3} {
        error [format "no two whole windows from %.4g s to %.4g s" $from $end]
    }
    return $bounds
}

# Mean of a trace over each window: trapezoidal area of its samples, with
# the window's edges interpolated, over the window's length
proc settle::means {wave name bounds} {
    set times  [model_params::trace $wave time]
    set values [model_params::trace $wave $name]
    if {[lindex $times 0] > [lindex $bounds 0] || [lindex $times end] < [lindex $bounds end]} {
        error [format "%s covers %.4g to %.4g s, not the windows from %.4g to %.4g s" \
            $name [lindex $times 0] [lindex $times end] [lindex $bounds 0] [lindex $bounds end]]
    }
    set means {}
    foreach start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
        set area 0.0
        set inside 0
        set previous_time  $start
        set previous_value [model_params::value_at $wave $name $start]
        foreach time $times value $values {
            if {$time <= $start} continue
            if {$time >= $end} break
            set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2}]
            set previous_time $time
            set previous_value $value
            incr inside
        }
        if {$inside < 2} {
            error [format "%s has %d samples from %.4g to %.4g s" $name $inside $start $end]
        }
        set last [model_params::value_at $wave $name $end]
        set area [expr {$area + ($end - $previous_time) * ($last + $previous_value) / 2}]
        lappend means [expr {$area / ($end - $start)}]
    }
    return $means
}

# The first window whose mean agrees with the one before within tolerance.
# A trace that rings about its mean can still give agreeing means, so every
# sample of that window must lie within the mean's own size of it.
proc settle::settled {wave name bounds tolerance} {
    set means [means $wave $name $bounds]
    for {set k 1} {$k < [llength $means]} {incr k} {
        set before [lindex $means [expr {$k - 1}]]
        set mean   [lindex $means $k]
        if {abs($mean - $before) <= $tolerance * abs($mean)} {
            set start [lindex $bounds $k]
            set end   [lindex $bounds [expr {$k + 1}]]
            foreach time [model_params::trace $wave time] value [model_params::trace $wave $name] {
                if {$time >= $start && $time <= $end && abs($value - $mean) > abs($mean)} {
                    error [format "%s rings about its mean of %.4g: %.4g at %.4g s" $name $mean $value $time]
                }
            }
            return [dict create mean $mean from $start to $end]
        }
    }
    set count [llength $means]
    error [format "%s is still settling at %.4g s: the last two windows give %.4g and %.4g" \
        $name [lindex $bounds end] [lindex $means end-1] [lindex $means end]]
}

# ---------------------------------------------------------------- figures
# Each file holds the time and one drawn supply current (A). The pattern is
# the part of the file's name after its last underscore (sleep_ones.dat).
proc settle::figures {figure files} {
    variable tolerance
    variable from
    if {[llength $files] == 0} {
        error "no waveform file given"
    }
    set lines {}
    set worst {}
    foreach path $files {
        set wave [model_params::read_wave $path]
        set names [lrange [dict keys $wave] 1 end]
        if {[llength $names] != 1} {
            error "$path: [llength $names] traces, expected one current"
        }
        set pattern [lindex [split [file rootname [file tail $path]] _] end]
        set bounds [bounds $from [lindex [dict get $wave time] end]]
        set result [settled $wave [lindex $names 0] $bounds $tolerance]
        set current [dict get $result mean]
        if {!($current > 0)} {
            error [format "%s: settles at %.4g A, which is not a supply draw" $path $current]
        }
        lappend lines [format "%s_%s_na = %.4f" $figure $pattern [expr {$current * 1e9}]]
        lappend lines [format "t_settle_%s_us = %.4g" $pattern [expr {[dict get $result from] * 1e6}]]
        if {$worst eq "" || $current > $worst} {
            set worst $current
        }
    }
    lappend lines [format "%s_na = %.4f" $figure [expr {$worst * 1e9}]]
    return $lines
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/settle.tcl FIGURE FILE ?FILE ...?"
        exit 1
    }
    # signoff starts a post script in the project root and ngspice writes
    # into the run folder, so a relative name is read from $SIGNOFF_DIR.
    set files {}
    foreach path [lrange $argv 1 end] {
        if {[file pathtype $path] eq "relative" && [info exists env(SIGNOFF_DIR)]} {
            set path [file join $env(SIGNOFF_DIR) $path]
        }
        lappend files $path
    }
    if {[catch {settle::figures [lindex $argv 0] $files} lines]} {
        puts stderr "settle: $lines"
        exit 1
    }
    puts [join $lines \n]
}
