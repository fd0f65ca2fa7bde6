# ============================================================================
# test_settle.tcl  known-answer and failure tests of the settling check
# ============================================================================
# Waveforms in tests/cases/settle come from make_cases.tcl there:
#   decay_ones    14 nA + 80 nA exp(-t / 2 us), settled in the 32-64 us window
#   decay_zeros   20 nA + 60 nA exp(-t / 2 us), settled in the 16-32 us window
#   falling_ones  14 nA + 80 nA exp(-t / 50 us), still falling at 64 us
#   source_ones   decay_ones with the sign of the source's own current
#   ringing_ones  14 nA with 10 uA of alternation on every sample
#   short_ones    decay_ones cut at 3 us
#   two_ones      two traces in one file
#   garbled_ones  decay_ones with one sample that is no number

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases settle]
source [file join $root tests tally.tcl]
source [file join $root tools settle.tcl]

proc case_file {name} {
    global cases
    return [file join $cases $name.dat]
}

proc run_settle {args} {
    global root
    if {[catch {exec tclsh [file join $root tools settle.tcl] {*}$args 2>@1} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return ""
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- windows
report bounds_doubling [expr {[settle::bounds 1e-6 64e-6] eq [settle::bounds 1e-6 64e-6]
    && [llength [settle::bounds 1e-6 64e-6]] == 7
    && abs([lindex [settle::bounds 1e-6 64e-6] end] - 64e-6) < 1e-12}] \
    [settle::bounds 1e-6 64e-6]
report bounds_too_short [catch {settle::bounds 1e-6 3.5e-6}] "a run shorter than one window gave bounds"

set wave [model_params::read_wave [case_file decay_ones]]
set means [settle::means $wave i [settle::bounds 1e-6 64e-6]]
report means_known [expr {[near [lindex $means 3] 14.3596e-9 0.002e-9]
    && [near [lindex $means 4] 14.0034e-9 0.001e-9]}] $means

# ---------------------------------------------------------------- known answer
lassign [run_settle i_sleep [case_file decay_ones]] code output
report known_current [expr {!$code && [near [figure $output i_sleep_ones_na] 14.0 0.01]}] $output
report known_settle_time [expr {!$code && [near [figure $output t_settle_ones_us] 32 0.01]}] $output
report known_worst [expr {!$code && [near [figure $output i_sleep_na] 14.0 0.01]}] $output

# ---------------------------------------------------------------- worst of two, both orders
foreach {name order} {worst_second {decay_ones decay_zeros} worst_first {decay_zeros decay_ones}} {
    lassign [run_settle i_sleep {*}[lmap c $order {case_file $c}]] code output
    report $name [expr {!$code && [near [figure $output i_sleep_na] 20.0 0.01]
        && [near [figure $output i_sleep_zeros_na] 20.0 0.01]
        && [near [figure $output i_sleep_ones_na] 14.0 0.01]
        && [near [figure $output t_settle_zeros_us] 16 0.01]}] $output
}

# ---------------------------------------------------------------- run folder
set env(SIGNOFF_DIR) $cases
lassign [run_settle i_sleep decay_ones.dat decay_zeros.dat] code output
unset env(SIGNOFF_DIR)
report run_folder [expr {!$code && [near [figure $output i_sleep_na] 20.0 0.01]}] $output

# ---------------------------------------------------------------- failures
foreach {name arguments expected} [list \
    still_falling   [list i_sleep [case_file falling_ones]]  "still settling" \
    source_sign     [list i_sleep [case_file source_ones]]   "not a supply draw" \
    ringing         [list i_sleep [case_file ringing_ones]]  "rings" \
    short_run       [list i_sleep [case_file short_ones]]    "no two whole windows" \
    two_traces      [list i_sleep [case_file two_ones]]      "expected one current" \
    garbled         [list i_sleep [case_file garbled_ones]]  "not a number" \
    missing         [list i_sleep [case_file absent_ones]]   "no such file" \
    one_missing     [list i_sleep [case_file decay_ones] [case_file absent_zeros]] "no such file" \
    no_file         [list i_sleep]                           "usage" \
] {
    lassign [run_settle {*}$arguments] code output
    report $name [expr {$code && [string match "*$expected*" $output]}] $output
}

summary
