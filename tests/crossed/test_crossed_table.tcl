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
# configuration's order, decoder at ss_hot alone with its wsel delay missing,
# and the macro's timing and race margins as two tables, ff_cold without its
# decode margin
lassign [run_table [list $cases/corners.toml $cases/run]] code output
set expected [list \
    "| noise | nm_vdd |" \
    "| ss_hot | 0.4725 |" \
    "| droop | droop_mv |" \
    "| ss_hot | 0.0457 |" \
    "| ff_cold | 12.5 |" \
    "| decoder | errors | t_rsel_ns | t_wsel_ns |" \
    "| ss_hot | 0 | 0.3587 | not printed |" \
    "| macro | errors | t_access_ns | t_hold_ns | t_wake_ns | t_ready_ns |" \
    "| ss_hot | 0 | 2.113 | 0.6012 | 26.87 | 1.204 |" \
    "| ff_cold | 1 | 1.025 | 0.3318 | 25.74 | 0.5521 |" \
    "| macro | m_pch_off_ps | m_pch_on_ps | m_write_hold_ps | m_latch_ps | m_decode_ps |" \
    "| ss_hot | 310.2 | 187.5 | 402.9 | 355.1 | 244.6 |" \
    "| ff_cold | 161.4 | 125.3 | 230.8 | 198.2 | not printed |"]
set lines [lmap line [split $output \n] {expr {[string match "|*" $line] && ![string match "|---*" $line] ? $line : [continue]}}]
report "table of four benches" [expr {$code == 0 && $lines eq $expected}] $output

# ---------------------------------------------------------------- bad inputs
lassign [run_table [list $cases/absent.toml $cases/run]] code output
report "missing configuration" [expr {$code != 0 && [string match "*no such file*" $output]}] $output

lassign [run_table [list $cases/corners.toml $cases/empty]] code output
report "run folder without spec" [expr {$code != 0 && [string match "*has no spec folder*" $output]}] $output

lassign [run_table [list $cases/corners.toml]] code output
report "no run folder" [expr {$code != 0 && [string match "*usage*" $output]}] $output

# ---------------------------------------------------------------- summary
summary
