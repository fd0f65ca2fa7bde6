# ============================================================================
# setup_search.tcl  bisection, stimulus and latch checks of the setup bench
# ============================================================================

source [file join [file dirname [file normalize [info script]]] model_params.tcl]

namespace eval setup_search {}

# ---------------------------------------------------------------- bisection
# A search bisects the offset (ns) of one input change against one clock
# edge. The low end of its bracket is taken as a fail and the high end as a
# pass until a step shows them, so a search that never failed or never
# passed has no answer.
proc setup_search::start {low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "bracket '$low $high' is not two increasing numbers"
    }
    return [dict create low $low high $high passed 0 failed 0 answer {}]
}

proc setup_search::midpoint {search} {
    return [expr {([dict get $search low] + [dict get $search high]) / 2.0}]
}

# measured is the offset seen at the pins for this step.
proc setup_search::record {search offset pass measured} {
    if {$pass} {
        dict set search high $offset
        dict set search answer $measured
        dict incr search passed
    } else {
        dict set search low $offset
        dict incr search failed
    }
    return $search
}

# The least offset that passed, as seen at the pins.
proc setup_search::answer {search} {
    if {[dict get $search passed] == 0} {
        error [format "never passed up to %.3f ns, so the bracket holds no pass" [dict get $search high]]
    }
    if {[dict get $search failed] == 0} {
        error [format "never failed down to %.3f ns, so the bracket holds no fail" [dict get $search low]]
    }
    return [dict get $search answer]
}

# Steps that bring a bracket below a resolution: the least count of halvings
# that leaves it strictly narrower.
proc setup_search::steps_for {low high resolution} {
    start $low $high
    if {![string is double -strict $resolution] || $resolution <= 0} {
        error "resolution '$resolution' is not a positive number"
    }
    set steps 0
    set width [expr {double($high - $low)}]
    while {$width >= $resolution} {
        set width [expr {$width / 2.0}]
        incr steps
    }
    return $steps
}

# Largest value under each name of a name and value list.
proc setup_search::worst {pairs} {
    set worst [dict create]
    foreach {name value} $pairs {
        if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
            dict set worst $name $value
        }
    }
    return $worst
}

# ---------------------------------------------------------------- trials
# A trial is a dict of edge (ns), edge_direction (of clk), kind (setup or
# hold), direction (of its own input change) and offset (ns). A setup trial
# changes its input offset before the edge, a hold trial offset after it.
proc setup_search::change_time {trial} {
    set edge [dict get $trial edge]
    set offset [dict get $trial offset]
    switch -- [dict get $trial kind] {
        setup   { return [expr {$edge - $offset}] }
        hold    { return [expr {$edge + $offset}] }
        default { error "kind must be setup or hold, not [dict get $trial kind]" }
    }
}

# The level that must be taken: the new one for setup, the old one for hold.
proc setup_search::captured {trial} {
    if {[dict get $trial direction] ni {rise fall}} {
        error "direction must be rise or fall, not [dict get $trial direction]"
    }
    set rising [expr {[dict get $trial direction] eq "rise"}]
    return [expr {[dict get $trial kind] eq "setup" ? $rising : !$rising}]
}

# Checked after the edge and after the trial's own change, so that a late
# change has had time to corrupt what the latch holds.
proc setup_search::check_time {trial delay} {
    set edge [dict get $trial edge]
    set change [change_time $trial]
    return [expr {($change > $edge ? $change : $edge) + $delay}]
}

# ---------------------------------------------------------------- stimulus
# Steps are {time level} pairs, time in ns and level 0 or 1.
#
# Window steps give one trial a cycle on each pin. The pin holds the
# captured level from the setup before the edge to the hold after it and
# the complement outside, as at the macro's pins. The side that is not
# searched runs to half a period from the edge, the clock's other edge, and
# there the pin turns to the level that the next trial starts from.
proc setup_search::window_steps {trials period} {
    if {[llength $trials] == 0} {
        error "no trials"
    }
    set initial [starting_level [lindex $trials 0]]
    set steps {}
    foreach trial $trials next [lrange $trials 1 end] {
        set level [captured $trial]
        if {[dict get $trial kind] eq "setup"} {
            lappend steps [list [change_time $trial] $level]
        } else {
            lappend steps [list [change_time $trial] [expr {!$level}]]
        }
        set turn [expr {[dict get $trial edge] + $period / 2.0}]
        if {$next eq ""} {
            lappend steps [list $turn [expr {!$level}]]
        } else {
            lappend steps [list $turn [starting_level $next]]
        }
    }
    in_order $steps
    return [list $initial $steps]
}

# The level a window trial holds before its own change.
proc setup_search::starting_level {trial} {
    set level [captured $trial]
    return [expr {[dict get $trial kind] eq "setup" ? !$level : $level}]
}

# Sequence steps give each trial only its own change, so every trial must
# leave the pin at the level that the next one changes from.
proc setup_search::sequence_steps {initial trials} {
    set steps {}
    set level $initial
    foreach trial $trials {
        set next [expr {[dict get $trial direction] eq "rise"}]
        if {$next == $level} {
            error "a [dict get $trial kind] trial at [dict get $trial edge] ns finds the pin already at $level"
        }
        lappend steps [list [change_time $trial] $next]
        set level $next
    }
    in_order $steps
    return $steps
}

proc setup_search::in_order {steps} {
    set last ""
    foreach step $steps {
        set time [lindex $step 0]
        if {$last ne "" && $time <= $last} {
            error [format "a step at %.4f ns does not follow the one at %.4f ns" $time $last]
        }
        set last $time
    }
}

# PWL points for a source, each step an edge of the given width centred on
# its time. A step to the level already held adds nothing.
proc setup_search::pwl {initial steps edge vdd} {
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    set last 0.0
    foreach step $steps {
        lassign $step time next
        if {$next == $level} continue
        set from [expr {$time - $edge / 2.0}]
        if {$from <= $last} {
            error [format "a step at %.4f ns comes within an edge of the one before" $time]
        }
        set last [expr {$time + $edge / 2.0}]
        lappend points [format %.4fn $from] [expr {$level * $vdd}] [format %.4fn $last] [expr {$next * $vdd}]
        set level $next
    }
    return $points
}

# ---------------------------------------------------------------- netlists
# Instances of one subcircuit, or of the top level for an empty name, as
# {cell nodes} pairs. Continuation lines are joined and parameters dropped.
proc setup_search::instances {text subckt} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside ""
    set found [expr {$subckt eq ""}]
    set instances {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $fields 1]
            if {$inside eq $subckt} {
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside ne $subckt || ![string match x* $first]} continue
        set nodes [lmap field [lrange $fields 1 end] {
            if {[string match *=* $field]} continue
            set field
        }]
        if {[llength $nodes] < 2} {
            error "instance [lindex $fields 0] names no cell"
        }
        lappend instances [list [lindex $nodes end] [lrange $nodes 0 end-1]]
    }
    if {!$found} {
        error "no subcircuit $subckt"
    }
    return $instances
}

# Every port that a net drives, as sorted {cell position} pairs, counting
# only the given cells, or every cell for an empty list.
proc setup_search::loads {instances net cells} {
    set loads {}
    foreach instance $instances {
        lassign $instance cell nodes
        if {[llength $cells] && $cell ni $cells} continue
        set position 0
        foreach node $nodes {
            if {$node eq $net} {
                lappend loads [list $cell $position]
            }
            incr position
        }
    }
    return [lsort $loads]
}

# ---------------------------------------------------------------- checks
# A trial passes if every checked node sits within 0.2 VDD of the rail it
# must hold at the check time. A node between is a latch not yet resolved.
proc setup_search::settled {wave at checks vdd} {
    if {[llength $checks] == 0 || [llength $checks] % 2} {
        error "checks must be node and level pairs"
    }
    foreach {node level} $checks {
        set value [model_params::value_at $wave v($node) [expr {$at * 1e-9}]]
        if {$level == 1 && $value < 0.8 * $vdd} {
            return 0
        }
        if {$level == 0 && $value > 0.2 * $vdd} {
            return 0
        }
    }
    return 1
}

# The trial's offset at the pins (ns): from the input crossing VDD/2 to
# the clock crossing VDD/2 for setup, and the other way for hold.
proc setup_search::pin_offset {wave trial pin} {
    set half [model_params::half_supply $wave]
    set edge [dict get $trial edge]
    set change [change_time $trial]
    set clock [model_params::crossing $wave v(clk) $half [dict get $trial edge_direction] \
        [expr {($edge - 0.5) * 1e-9}]]
    set input [model_params::crossing $wave v($pin) $half [dict get $trial direction] \
        [expr {($change - 0.5) * 1e-9}]]
    if {abs($input - $change * 1e-9) > 0.3e-9} {
        error [format "%s crosses VDD/2 at %.4f ns, not near its change at %.4f ns" $pin [expr {$input * 1e9}] $change]
    }
    if {[dict get $trial kind] eq "setup"} {
        return [expr {($clock - $input) * 1e9}]
    }
    return [expr {($input - $clock) * 1e9}]
}
