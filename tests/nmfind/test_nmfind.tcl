# ============================================================================
# test_nmfind.tcl  known-answer and failure tests of nmfind
# ============================================================================

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set finder [file join $root tools nmfind.tcl]
set cases  [file join $root tests cases]
source [file join $root tests tally.tcl]

# Curves in tests/cases, 0 to 1.8 V in 10 mV steps, output clipped to 0..1.8 V:
#   nmfind_up_050, nmfind_down_050          vout = vin^2, unity gain at 0.5 V
#   nmfind_up_060, nmfind_down_060          vout = vin^2 / 1.2, unity gain at 0.6 V
#   nmfind_up_falling_040                   vout = 1.8 - 1.25 vin^2, unity gain at 0.4 V
#   nmfind_up_truncated                     vout = vin^2, stops at 0.9 V
#   nmfind_up_flat                          vout = 0.5 vin
#   nmfind_up_short                         vout = vin^2, five points
#   nmfind_up_nonmonotonic                  vout = vin^2, input steps back at 1.0 V
#   nmfind_up_garbled                       vout = vin^2, line 40 has three fields

proc case_file {name} {
    global cases
    return [file join $cases nmfind_$name.dat]
}

# ---------------------------------------------------------------- runner
# The finder runs without SIGNOFF_* variables apart from the case settings.
proc run_finder {settings arguments} {
    global finder env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $settings
    close [file tempfile messages]
    set code [catch {exec [info nameofexecutable] $finder {*}$arguments 2> $messages} output]
    set channel [open $messages]
    set stderr [read $channel]
    close $channel
    file delete $messages
    array unset env SIGNOFF_*
    array set env $saved
    return [list $code $output $stderr]
}


# ---------------------------------------------------------------- cases
# expected: figure names and values, each to be matched within 1%
proc expect_figures {name settings arguments expected} {
    lassign [run_finder $settings $arguments] status output
    if {$status != 0} {
        report $name 0 "exited non-zero: $output"
        return
    }
    foreach {figure value} $expected {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> found]} {
            report $name 0 "no $figure in: $output"
            return
        }
        if {abs($found - $value) > 0.01 * abs($value)} {
            report $name 0 "$figure = $found, expected $value"
            return
        }
    }
    report $name 1 ""
}

proc expect_failure {name settings arguments pattern} {
    lassign [run_finder $settings $arguments] status output message
    set message [string trim $message]
    if {$status == 0} {
        report $name 0 "exited 0: $output"
    } elseif {[llength [split $message \n]] != 1 || ![regexp -- $pattern $message]} {
        report $name 0 "message not one line matching '$pattern': $message"
    } else {
        report $name 1 ""
    }
}

# ---------------------------------------------------------------- known answers
expect_figures "quadratic, up worse" {} \
    [list --vdd 1.8 [case_file up_050] [case_file down_060]] \
    {nm_up_vdd 0.277778 nm_down_vdd 0.333333 nm_vdd 0.277778}

expect_figures "quadratic, down worse" {} \
    [list --vdd 1.8 [case_file up_060] [case_file down_050]] \
    {nm_up_vdd 0.333333 nm_down_vdd 0.277778 nm_vdd 0.277778}

expect_figures "falling output" {} \
    [list --vdd 1.8 [case_file up_falling_040] [case_file down_060]] \
    {nm_up_vdd 0.222222 nm_down_vdd 0.333333 nm_vdd 0.222222}

expect_figures "VDD from SIGNOFF_VDD" {SIGNOFF_VDD 1.8} \
    [list [case_file up_050] [case_file down_050]] \
    {nm_vdd 0.277778}

expect_figures "files in SIGNOFF_DIR" [list SIGNOFF_DIR $cases] \
    {--vdd 1.8 nmfind_up_060.dat nmfind_down_050.dat} \
    {nm_down_vdd 0.277778 nm_vdd 0.277778}

expect_figures "up sweep alone" {} \
    [list --vdd 1.8 [case_file up_060]] \
    {nm_up_vdd 0.333333 nm_vdd 0.333333}

# ---------------------------------------------------------------- bad inputs
expect_failure "truncated sweep" {} \
    [list --vdd 1.8 [case_file up_truncated] [case_file down_050]] {truncated}

expect_failure "up and down swapped" {} \
    [list --vdd 1.8 [case_file down_050] [case_file up_050]] {not up from}

expect_failure "garbled line" {} \
    [list --vdd 1.8 [case_file up_garbled] [case_file down_050]] {line 40 is not two numbers}

expect_failure "missing file" {} \
    [list --vdd 1.8 [case_file absent] [case_file down_050]] {no such file}

expect_failure "empty file" {} \
    [list --vdd 1.8 [case_file empty] [case_file down_050]] {is empty}

expect_failure "no curve" {} \
    {--vdd 1.8} {usage}

expect_failure "three curves" {} \
    [list --vdd 1.8 [case_file up_050] [case_file down_050] [case_file down_060]] {usage}

expect_failure "down sweep given as the only curve" {} \
    [list --vdd 1.8 [case_file down_050]] {not up from}

expect_failure "no VDD" {} \
    [list [case_file up_050] [case_file down_050]] {no VDD}

expect_failure "fewer than 10 points" {} \
    [list --vdd 1.8 [case_file up_short] [case_file down_050]] {fewer than 10}

expect_failure "not monotonic" {} \
    [list --vdd 1.8 [case_file up_nonmonotonic] [case_file down_050]] {not monotonic}

expect_failure "no unity-gain point" {} \
    [list --vdd 1.8 [case_file up_flat] [case_file down_050]] {no unity-gain point}

# ---------------------------------------------------------------- summary
summary
