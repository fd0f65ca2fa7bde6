# ============================================================================
# test_logic_bench.tcl  known-answer and failure tests of the logic bench
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases logic]
set bench [file join $root scripts logic_bench.tcl]
source [file join $root tests tally.tcl]

set ff_params     [file join $cases lobrf_ff.params]
set ss_params     [file join $cases lobrf_ss.params]
set standin       [file join $cases lobrf_standin.sv]
set reset_standin [file join $cases seq_reset_standin.sv]

# ---------------------------------------------------------------- one run
# Each run works in its own folder under build/logic_test. Returns 1 for a
# non-zero exit, the figures printed and the folder.
proc run_bench {name arguments} {
    global root bench env
    set work [file join $root build logic_test $name]
    file delete -force $work
    file mkdir $work
    set env(SIGNOFF_DIR) $work
    set status [catch {exec tclsh $bench {*}$arguments 2> [file join $work stderr.log]} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures $work]
}

# A missing log reads as empty.
proc log_text {work name} {
    if {[catch {open [file join $work $name]} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    return $text
}

# figure must be printed and equal value
proc expect_figure {figures figure value} {
    if {![dict exists $figures $figure]} {
        return "no $figure printed"
    }
    if {[dict get $figures $figure] != $value} {
        return "$figure = [dict get $figures $figure], expected $value"
    }
    return ""
}

# A run fails when it exits non-zero or counts a failure, and never with
# failures = 0 printed.
proc run_failed {status figures} {
    set counted [expr {[dict exists $figures failures] ? [dict get $figures failures] : ""}]
    if {$counted eq "0"} {
        return "failures = 0 printed"
    }
    if {$status == 0 && $counted eq ""} {
        return "exit status 0 and no failures figure"
    }
    return ""
}

# ---------------------------------------------------------------- known answers
# The stand-in model holds the sequencer's RTL and an ideal array, so every
# check holds at both corners.
lassign [run_bench standin [list -model $standin $ff_params $ss_params]] status figures work
set problem [expect_figure $figures failures 0]
if {$problem eq ""} { set problem [expect_figure $figures unknown_outputs 0] }
if {$problem eq "" && $status != 0} { set problem "exit status $status" }
report "stand-in model passes" [expr {$problem eq ""}] $problem

# Every word written at an edge where ready is low must show in a sweep as
# a wrong dout, while ready keeps to the equations.
lassign [run_bench write_slip [list -model [list [file join $cases lobrf_write_slip.sv] $standin] \
    $ff_params $ss_params]] status figures work
set problem ""
if {![dict exists $figures failures] || [dict get $figures failures] < 2} {
    set problem "failures [expr {[dict exists $figures failures] ? [dict get $figures failures] : {missing}}], expected 2 or more"
} else {
    foreach corner {ff ss} {
        set text [log_text $work model_$corner.log]
        if {![regexp -line {^FAIL .*: dout \S+ before edge} $text]} {
            set problem "no dout failure at $corner"
        } elseif {[regexp -line {^FAIL .*: ready [01xz]} $text]} {
            set problem "ready failure at $corner"
        }
    }
}
report "write performed while ready is low" [expr {$problem eq ""}] $problem

# A ready pin one edge late must fail the equations at edges, while the
# operations follow the pin and read back right.
lassign [run_bench ready_slip [list -model [list [file join $cases lobrf_ready_slip.sv] $standin] \
    $ff_params $ss_params]] status figures work
set problem ""
if {![dict exists $figures failures] || [dict get $figures failures] < 2} {
    set problem "failures [expr {[dict exists $figures failures] ? [dict get $figures failures] : {missing}}], expected 2 or more"
} else {
    foreach corner {ff ss} {
        set text [log_text $work model_$corner.log]
        if {![regexp -line {^FAIL .*: ready [01] at edge \d+, expected [01]$} $text]} {
            set problem "no ready failure at an edge at $corner"
        } elseif {[regexp -line {^FAIL .*: dout } $text]} {
            set problem "dout failure at $corner"
        }
    }
}
report "ready one edge late" [expr {$problem eq ""}] $problem

# With a sleep delay of 0.5 ns at ss, ready falls 1.5 ns after the edge that
# stops the clock, before that edge's read reaches dout at 1.75 ns. Exactly
# that check fails, at the first corner only.
lassign [run_bench short_delay [list -model $standin \
    [file join $cases lobrf_short_delay.params] $ss_params]] status figures work
set problem [expect_figure $figures failures 1]
if {$problem eq ""} {
    set text [log_text $work model_ff.log]
    if {![regexp -line {^FAIL .*clock stopped high, sleep rising and falling in the stop: ready fell 1\.500 ns after edge \d+, before its read reached dout \(dout xx} $text]} {
        set problem "the failure is not the read at the stop"
    }
}
report "sleep delay shorter than the access" [expr {$problem eq ""}] $problem

# One X and two Z outputs in each of the two reset runs
lassign [run_bench reset_standin [list -model $standin -sdf "" \
    -reset_rtl $reset_standin -reset_netlist $reset_standin $ff_params $ss_params]] status figures work
set problem [expect_figure $figures unknown_outputs 6]
if {$problem eq "" && $status != 0} { set problem "exit status $status" }
report "reset counts X and Z outputs" [expr {$problem eq ""}] $problem

# ---------------------------------------------------------------- runs that can't finish
# An SDF file that names no cell of the stand-in voids both reset runs.
lassign [run_bench reset_sdf [list -model $standin \
    -reset_rtl $reset_standin -reset_netlist $reset_standin $ff_params $ss_params]] status figures work
set problem [expect_figure $figures unknown_outputs 10]
if {$problem eq "" && $status == 0} { set problem "exit status 0" }
report "SDF file that reaches no chain" [expr {$problem eq ""}] $problem

lassign [run_bench no_summary [list -model [file join $cases lobrf_no_summary.sv] \
    $ff_params $ss_params]] status figures work
set problem ""
if {$status == 0} {
    set problem "exit status 0"
} elseif {![dict exists $figures failures] || [dict get $figures failures] < 2} {
    set problem "a run without its summary was not counted"
}
report "model run ending without a summary" [expr {$problem eq ""}] $problem

lassign [run_bench compile_error [list -model [file join $cases lobrf_broken.sv] \
    $ff_params $ss_params]] status figures work
set problem ""
if {$status == 0} {
    set problem "exit status 0"
} elseif {[dict size $figures] > 0} {
    set problem "figures printed: $figures"
}
report "model that does not compile" [expr {$problem eq ""}] $problem

lassign [run_bench missing_params [list -model $standin \
    [file join $cases lobrf_tt.params] $ss_params]] status figures work
set problem [run_failed $status $figures]
report "missing parameter file" [expr {$problem eq ""}] $problem

# The model itself rejects the garbled file.
lassign [run_bench garbled_params [list $ff_params [file join $cases lobrf_garbled.params]]] \
    status figures work
set problem [run_failed $status $figures]
report "garbled parameter file" [expr {$problem eq ""}] $problem

# ---------------------------------------------------------------- summary
summary
