# ============================================================================
# test_model_read.tcl  tests of the model, its read bench and its error
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model_read]
set work  [file join $root build model_read_test]
source [file join $root tests tally.tcl]
source [file join $root tools model_compare.tcl]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- build
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set image [file join $work model_read.vvp]
exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s model_read -o $image \
    [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
    [file join $root rtl lobrf_seq.sv] [file join $root model lobrf_seq_chains.sv] \
    [file join $root model lobrf.sv] [file join $root bench model_read.sv] \
    2> [file join $work iverilog.log]

# Returns the run's output, or raises an error where the run fails.
proc model_run {params} {
    global image work
    exec vvp -n $image +lobrf_params=$params 2> [file join $work vvp.err]
}

set names {model_errors model_access_ns model_hold_ns model_wake_ns}

# ---------------------------------------------------------------- known answers
# Reads are timed at every edge where all bits toggle. The worst wake
# releases sleep 5.1 ns after an edge, just after the falling edge, so the
# first read is launched 24.9 ns later and lands one access after that.
foreach {case access hold wake} {
    known.params 1.234 0.500 26.134
    slow.params  2.500 0.900 27.400
} {
    if {[catch {figures_read [model_run [file join $cases $case]] $names} figures]} {
        report "$case runs" 0 $figures
        continue
    }
    report "$case reads back" [expr {[dict get $figures model_errors] == 0}] \
        "model_errors [dict get $figures model_errors]"
    foreach {name expected} [list model_access_ns $access model_hold_ns $hold model_wake_ns $wake] {
        report "$case $name" [near [dict get $figures $name] $expected 0.001] \
            "[dict get $figures $name], expected $expected"
    }
}

# A periphery rail that settles 30 ns after the header turns on leaves
# every first read after a wake undefined, and the writes and four checked
# reads after power-up too. The missing timed reads add one more error.
if {[catch {figures_read [model_run [file join $cases settle_slow.params]] $names} figures]} {
    report "settle_slow.params runs" 0 $figures
} else {
    report "settle_slow.params wake fails" [expr {[dict get $figures model_wake_ns] == 1000.0}] \
        "model_wake_ns [dict get $figures model_wake_ns]"
    report "settle_slow.params errors" [expr {[dict get $figures model_errors] == 14}] \
        "model_errors [dict get $figures model_errors]"
}

# ---------------------------------------------------------------- parameter files that must fail
foreach case {hold_late.params garbled.params missing.params unknown.params truncated.params absent.params} {
    set refused [catch {model_run [file join $cases $case]} output]
    report "$case fails" [expr {$refused && ![string match *model_access_ns* $output]}] \
        "the model ran: $output"
}

# ---------------------------------------------------------------- figures
set text [read_text [file join $cases figures.txt]]
set figures [figures_read $text $names]
report "figures read" [expr {[dict get $figures model_access_ns] == 1.234 \
    && [dict get $figures model_wake_ns] == 26.134}] $figures

foreach {label edit expected} {
    missing   {model_hold_ns = 0.5000}      "figure model_hold_ns is missing"
    garbled   {model_hold_ns = 0.5e}        "figure model_hold_ns is not a number: 0.5e"
    repeated  {model_hold_ns = 0.5000
model_hold_ns = 0.6000}                     "figure model_hold_ns is printed more than once"
} {
    set broken [string map [list "model_hold_ns = 0.5000" [expr {$label eq "missing" ? "" : $edit}]] $text]
    set refused [catch {figures_read $broken $names} message]
    report "figures $label fails" [expr {$refused && $message eq $expected}] $message
}

# ---------------------------------------------------------------- error
# The error is taken against the transistors' access, in both directions.
foreach {model reference expected} {
    1.10 1.00 10.0
    0.90 1.00 10.0
    1.00 1.10 9.0909
    2.00 1.00 100.0
} {
    set error [access_error_pct $model $reference]
    report "error of $model against $reference" [near $error $expected 0.001] $error
}
foreach {model reference} {1.0 0 1.0 -1.0 fast 1.0 1.0 {}} {
    report "error of '$model' against '$reference' fails" \
        [catch {access_error_pct $model $reference}] "no error raised"
}

summary
