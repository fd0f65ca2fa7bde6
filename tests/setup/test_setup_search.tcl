# ============================================================================
# test_setup_search.tcl  known-answer and failure tests of the setup search
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases setup]
source [file join $root tests tally.tcl]
source [file join $root tools setup_search.tcl]
source [file join $root tools command_bench.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Reports a case that must raise an error, with part of its message.
proc refused {name script expected} {
    set raised [catch {uplevel 1 $script} message]
    report $name [expr {$raised && [string match *$expected* $message]}] \
        [expr {$raised ? $message : "no error raised, returned $message"}]
}

# The bench's bracket of each kind and its eight steps, against a trial that
# passes at or above threshold and is seen at the pins moved by shift.
set brackets {setup {-1.5 2.3} hold {-0.75 0.5}}
set steps 8

proc bisect {kind threshold shift} {
    global brackets steps
    set search [setup_search::start {*}[dict get $brackets $kind]]
    for {set step 0} {$step < $steps} {incr step} {
        set offset [setup_search::midpoint $search]
        set search [setup_search::record $search $offset \
            [expr {$offset >= $threshold}] [expr {$offset + $shift}]]
    }
    return $search
}

# The result of a script, or its error message after "error: ".
proc outcome {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

proc trial {edge clock kind direction offset} {
    dict create edge $edge edge_direction $clock kind $kind direction $direction offset $offset
}

# ---------------------------------------------------------------- bisection
# tests/cases/setup/thresholds.txt: the bracket ends one step of a 256th of
# the kind's bracket around the threshold, and the answer is its passing end
# at the pins. A threshold outside the bracket gives no answer.
set channel [open [file join $cases thresholds.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lassign $line name kind threshold shift
    lassign [dict get $brackets $kind] bottom top
    if {$threshold > $top} {
        refused "bisect_$name" {setup_search::answer [bisect $kind $threshold $shift]} \
            [format "never passed up to %.3f ns" $top]
    } elseif {$threshold < $bottom} {
        refused "bisect_$name" {setup_search::answer [bisect $kind $threshold $shift]} \
            [format "never failed down to %.3f ns" $bottom]
    } else {
        set search [bisect $kind $threshold $shift]
        set low [dict get $search low]
        set high [dict get $search high]
        set found [setup_search::answer $search]
        report "bisect_$name" [expr {$low < $threshold && $high >= $threshold
            && [near [expr {$high - $low}] [expr {($top - $bottom) / 256.0}] 1e-9]
            && [near $found [expr {$high + $shift}] 1e-9]}] \
            "bracket $low to $high and answer $found for threshold $threshold"
    }
}
close $channel

# The bench's steps: eight for 1% of 1.5 ns over the setup bracket and of
# 0.5 ns over the hold bracket, strictly narrower at an exact power of two.
foreach {name low high resolution expected} {
    setup       -1.5  2.3  0.015  8
    hold        -0.75 0.5  0.005  8
    wider       -2.0  3.0  0.015  9
    finer       -1.5  2.3  0.005  10
    exact        0.0  1.0  0.25   3
    wide_enough  0.0  1.0  2.0    0
} {
    set got [outcome {setup_search::steps_for $low $high $resolution}]
    report steps_$name [expr {$got eq $expected}] "$got steps, expected $expected"
}
refused steps_zero {setup_search::steps_for -2.0 3.0 0} "not a positive number"
refused steps_garbled {setup_search::steps_for -2.0 3.0 0.0l5} "not a positive number"
refused steps_reversed {setup_search::steps_for 3.0 -2.0 0.015} "not two increasing numbers"

refused bracket_reversed {setup_search::start 3.0 -2.0} "not two increasing numbers"
refused bracket_garbled {setup_search::start -2.0 3.O} "not two increasing numbers"

# ---------------------------------------------------------------- worst
set worst [setup_search::worst {setup_din_ns 0.31 setup_din_ns 0.52 hold_din_ns -0.40 hold_din_ns -0.12}]
report worst_rising_last [expr {[dict get $worst setup_din_ns] == 0.52 && [dict get $worst hold_din_ns] == -0.12}] $worst
set worst [setup_search::worst {setup_din_ns 0.52 setup_din_ns 0.31 hold_din_ns -0.12 hold_din_ns -0.40}]
report worst_rising_first [expr {[dict get $worst setup_din_ns] == 0.52 && [dict get $worst hold_din_ns] == -0.12}] $worst

# ---------------------------------------------------------------- trials
# Change, level taken and check time of each kind at an edge of 22 ns with
# a check 1.5 ns after the later of the edge and the change.
foreach {name kind direction offset change level check} {
    setup_rise setup rise  0.5 21.5 1 23.5
    setup_fall setup fall -1.0 23.0 0 24.5
    hold_rise  hold  rise  2.0 24.0 0 25.5
    hold_fall  hold  fall -1.0 21.0 1 23.5
} {
    set t [trial 22.0 rise $kind $direction $offset]
    set got [outcome {list [setup_search::change_time $t] [setup_search::captured $t] [setup_search::check_time $t 1.5]}]
    report trial_$name [expr {[near [lindex $got 0] $change 1e-9] && [lindex $got 1] == $level
        && [near [lindex $got 2] $check 1e-9]}] "change, level and check $got"
}
refused trial_bad_kind {setup_search::change_time [trial 22.0 rise recovery rise 0.5]} "kind must be"
refused trial_bad_direction {setup_search::captured [trial 22.0 rise setup up 0.5]} "direction must be"

# ---------------------------------------------------------------- stimulus
# A setup of a rising input at 12 ns and a hold of a rising input at 22 ns
# on one pin: the setup change, the turn at the falling edge of 17 ns to the
# low level that the hold trial holds, the hold change, and the close at
# 27 ns, where the pin already sits.
set trials [list [trial 12.0 rise setup rise 0.5] [trial 22.0 rise hold rise 0.25]]
lassign [outcome {setup_search::window_steps $trials 10.0}] initial steps
report window_steps [expr {$initial == 0 && $steps eq {{11.5 1} {17.0 0} {22.25 1} {27.0 1}}}] \
    "initial $initial, steps $steps"
set trials [list [trial 12.0 rise hold fall -0.5] [trial 22.0 rise setup fall 1.0]]
lassign [outcome {setup_search::window_steps $trials 10.0}] initial steps
report window_steps_hold_first [expr {$initial == 1 && $steps eq {{11.5 0} {17.0 1} {21.0 0} {27.0 1}}}] \
    "initial $initial, steps $steps"
refused window_steps_overlap {setup_search::window_steps [list [trial 12.0 rise setup rise 0.5] \
    [trial 14.0 rise setup rise 0.5]] 10.0} "does not follow"
refused window_steps_past_turn {setup_search::window_steps [list [trial 12.0 rise hold rise 6.0]] 10.0} \
    "does not follow"
refused window_steps_none {setup_search::window_steps {} 10.0} "no trials"

set trials [list [trial 12.0 rise hold rise 0.5] [trial 27.0 fall setup fall 0.25] \
    [trial 42.0 rise setup rise -0.5] [trial 47.0 fall hold fall 1.0]]
set steps [outcome {setup_search::sequence_steps 0 $trials}]
report sequence_steps [expr {$steps eq {{12.5 1} {26.75 0} {42.5 1} {48.0 0}}}] "steps $steps"
refused sequence_steps_repeat {setup_search::sequence_steps 0 [lrange $trials 1 end]} "already at 0"

set points [outcome {setup_search::pwl 0 {{11.5 1} {15.0 0} {17.0 0}} 0.1 1.8}]
report pwl_points [expr {$points eq {0 0.0 11.4500n 0.0 11.5500n 1.8 14.9500n 1.8 15.0500n 0.0}}] $points
refused pwl_close {setup_search::pwl 0 {{11.5 1} {11.55 0}} 0.1 1.8} "within an edge"

# ---------------------------------------------------------------- latch waveforms
# tests/cases/setup/latch_known.txt at VDD = 1.8 V: clk crosses VDD/2
# rising at 12.02 ns and falling at 17.03 ns. raddr0 crosses rising at
# 11.40 ns, falling at 12.50 ns and rising again at 16.50 ns. The stored
# node falls and the gate after it rises before the edge and stay there.
# latch_unresolved.txt leaves both at VDD/2.
set known [model_params::read_wave [file join $cases latch_known.txt]]
set checks {xrdec.xl0.m 0 xrdec.q0 1}
set swapped {xrdec.xl0.m 1 xrdec.q0 0}

report settled_right [expr {[setup_search::settled $known 13.5 $checks 1.8] == 1}] "the latch holds 1"
report settled_swapped [expr {[setup_search::settled $known 13.5 $swapped 1.8] == 0}] "the latch holds 1, not 0"
report settled_before [expr {[setup_search::settled $known 11.0 $checks 1.8] == 0}] "nothing taken at 11 ns"
set unresolved [model_params::read_wave [file join $cases latch_unresolved.txt]]
foreach {node level} {xrdec.xl0.m 0 xrdec.xl0.m 1 xrdec.q0 0 xrdec.q0 1} {
    report unresolved_${node}_$level [expr {[setup_search::settled $unresolved 13.5 [list $node $level] 1.8] == 0}] \
        "$node at VDD/2 taken as $level"
}
refused settled_missing_node {setup_search::settled $known 13.5 {xrdec.xl1.m 0} 1.8} "no vector v(xrdec.xl1.m)"
refused settled_odd_checks {setup_search::settled $known 13.5 {xrdec.xl0.m} 1.8} "node and level pairs"

foreach {name clock kind direction offset edge expected} {
    setup_rise_pin rise setup rise 0.6 12.0 0.62
    hold_fall_pin  rise hold  fall 0.5 12.0 0.48
    setup_on_fall  fall setup rise 0.5 17.0 0.53
} {
    if {[catch {setup_search::pin_offset $known [trial $edge $clock $kind $direction $offset] raddr0} found]} {
        report $name 0 $found
    } else {
        report $name [near $found $expected 0.002] "offset $found ns, expected $expected"
    }
}
refused pin_offset_wrong_direction {setup_search::pin_offset $known [trial 12.0 rise setup fall 0.6] raddr0} \
    "not near its change"
refused pin_offset_no_crossing {setup_search::pin_offset $known [trial 12.0 rise hold rise 5.0] raddr0} \
    "never rises"

# ---------------------------------------------------------------- clock loads
# tests/cases/setup/clock_netlist.spice: the sequencer's clk drives an
# inverter's input, a latch's gate and, on a continuation line, an OR
# gate's inverted input. clock_deck.sp stands in for it in another order
# beside other clk loads, and clock_deck_swapped.sp has the OR gate's
# inputs swapped.
proc case_text {name} {
    global cases
    return [command_bench::slurp [file join $cases $name]]
}

set expected {{sky130_fd_sc_hd__clkinv_1 0} {sky130_fd_sc_hd__dlrtn_1 1} {sky130_fd_sc_hd__or2b_1 1}}
set sequencer [outcome {setup_search::instances [case_text clock_netlist.spice] lobrf_seq}]
set wanted [outcome {setup_search::loads $sequencer clk {}}]
report loads_sequencer [expr {$wanted eq $expected}] $wanted
set used [lsort -unique [lmap instance $sequencer {lindex $instance 0}]]
report loads_cells [expr {$used eq {sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__dlrtn_1 sky130_fd_sc_hd__or2b_1}}] $used
set placed [outcome {setup_search::loads [setup_search::instances [case_text clock_deck.sp] ""] clk $used}]
report loads_stand_in [expr {$placed eq $expected}] $placed
set reversed [outcome {setup_search::loads [lreverse [setup_search::instances [case_text clock_deck.sp] ""]] clk $used}]
report loads_stand_in_reversed [expr {$reversed eq $expected}] $reversed
set every [outcome {setup_search::loads [setup_search::instances [case_text clock_deck.sp] ""] clk {}}]
report loads_every_cell [expr {[llength $every] == 6}] $every
set swapped [outcome {setup_search::loads [setup_search::instances [case_text clock_deck_swapped.sp] ""] clk $used}]
report loads_swapped [expr {$swapped ne $expected
    && [lsearch -exact $swapped {sky130_fd_sc_hd__or2b_1 0}] >= 0}] $swapped
set other [outcome {setup_search::loads [setup_search::instances [case_text clock_netlist.spice] lobrf_other] clk {}}]
report loads_other_subckt [expr {$other eq {{sky130_fd_sc_hd__buf_1 0}}}] $other
set top [outcome {setup_search::instances [case_text clock_netlist.spice] ""}]
report loads_top_level_empty [expr {$top eq {}}] $top
refused loads_no_subckt {setup_search::instances [case_text clock_netlist.spice] lobrf_seqq} "no subcircuit lobrf_seqq"
refused loads_garbled {setup_search::instances [case_text clock_deck_garbled.sp] ""} "XLAT names no cell"

refused wave_garbled {model_params::read_wave [file join $cases latch_garbled.txt]} "is not a number"
refused wave_missing {model_params::read_wave [file join $cases latch_none.txt]} "no such file"

summary
