# ============================================================================
# test_crossed_table.tcl  known-answer and failure tests of crossed_table
# ============================================================================

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts crossed_table.tcl]
set cases  [file join $root tests cases crossed]
source [file join $root tests tally.tcl]

proc run_table {arguments} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    return [list $code $output]
}


# ---------------------------------------------------------------- known answer
# noise from its post script's log, droop at both corners in the
# configuration's order, decoder at ss_hot alone with its wsel delay missing
lassign [run_table [list $cases/corners.toml $cases/run]] code output
set expected [list \
    "| noise | nm_vdd |" \
    "| ss_hot | 0.4725 |" \
    "| droop | droop_mv |" \
    "| ss_hot | 0.0457 |" \
    "| ff_cold | 12.5 |" \
    "| decoder | errors | t_rsel_ns | t_wsel_ns |" \
    "| ss_hot | 0 | 0.3587 | not printed |"]
set lines [lmap line [split $output \n] {expr {[string match "|*" $line] && ![string match "|---*" $line] ? $line : [continue]}}]
report "table of two benches" [expr {$code == 0 && $lines eq $expected}] $output

# ---------------------------------------------------------------- bad inputs
lassign [run_table [list $cases/absent.toml $cases/run]] code output
report "missing configuration" [expr {$code != 0 && [string match "*no such file*" $output]}] $output

lassign [run_table [list $cases/corners.toml $cases/empty]] code output
report "run folder without spec" [expr {$code != 0 && [string match "*has no spec folder*" $output]}] $output

lassign [run_table [list $cases/corners.toml]] code output
report "no run folder" [expr {$code != 0 && [string match "*usage*" $output]}] $output

# ---------------------------------------------------------------- summary
summary
