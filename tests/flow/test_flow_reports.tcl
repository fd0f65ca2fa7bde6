# ============================================================================
# test_flow_reports.tcl  known-answer and failure tests of the flow reader
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases flow]
source [file join $root tests tally.tcl]
source [file join $root flow lobrf_seq_reports.tcl]

# Timing reports in tests/cases/flow, each with two paths:
#   setup_slow_low    -0.4210, 1.2500      setup_fast_high   -0.2105, 2.5000
#   setup_slow_high    0.3000, 1.1000      setup_fast_low     0.6000, 0.1500
#   hold_slow_low      0.0450, 0.9542      hold_fast_high     0.1966, 0.0900
#   hold_slow_high     1.0858, 0.9542      hold_fast_low      0.2853, -0.0300
# and each with a latch that borrows time (slack 0) before a plain path:
#   setup_slow_borrow  borrows 2.2874 of 4.5454, so 2.2580; plain 3.1000
#   setup_fast_borrow  borrows 0.6465 of 4.8992, so 4.2527; plain 0.2664

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

proc timing {corner name} {
    return [list $corner [case_file $name.rpt]]
}

# ---------------------------------------------------------------- runners
proc expect_value {name script expected} {
    if {[catch {uplevel #0 $script} found]} {
        report $name 0 "failed: $found"
    } elseif {$found != $expected} {
        report $name 0 "gave $found, expected $expected"
    } else {
        report $name 1 ""
    }
}

# expected: slack, corner and endpoint name
proc expect_worst {name type reports slack corner endpoint} {
    if {[catch {flow_reports::worst_slack $type $reports} found]} {
        report $name 0 "failed: $found"
        return
    }
    lassign $found found_slack found_corner start end
    if {abs($found_slack - $slack) > 1e-9 || $found_corner ne $corner
            || [lindex [split $end] 0] ne $endpoint} {
        report $name 0 "gave $found, expected $slack at $corner to $endpoint"
    } else {
        report $name 1 ""
    }
}

proc expect_failure {name script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        report $name 0 "passed with $message"
    } elseif {![regexp -- $pattern $message]} {
        report $name 0 "message '$message' does not match '$pattern'"
    } else {
        report $name 1 ""
    }
}

# ---------------------------------------------------------------- worst slack
expect_worst "setup, slow worse" max \
    [concat [timing slow setup_slow_low] [timing fast setup_fast_high]] -0.4210 slow {sleep_q$_DFF_NP1_}
expect_worst "setup, fast worse" max \
    [concat [timing slow setup_slow_high] [timing fast setup_fast_low]] 0.1500 fast iso
expect_worst "setup, fast listed first" max \
    [concat [timing fast setup_fast_high] [timing slow setup_slow_low]] -0.4210 slow {sleep_q$_DFF_NP1_}
expect_worst "setup, a borrowing latch worst" max \
    [concat [timing slow setup_slow_borrow]] 2.2580 slow {iso_hold$_DLATCH_NP1_}
expect_worst "setup, a borrowing latch beside a worse plain path" max \
    [concat [timing slow setup_slow_borrow] [timing fast setup_fast_borrow]] 0.2664 fast ready
expect_worst "setup, borrowing, fast listed first" max \
    [concat [timing fast setup_fast_borrow] [timing slow setup_slow_borrow]] 0.2664 fast ready
expect_worst "hold, slow worse" min \
    [concat [timing slow hold_slow_low] [timing fast hold_fast_high]] 0.0450 slow {sleep_q$_DFF_NP1_}
expect_worst "hold, fast worse" min \
    [concat [timing slow hold_slow_high] [timing fast hold_fast_low]] -0.0300 fast ready

# ---------------------------------------------------------------- counts
expect_value "router markers" {flow_reports::router_markers [case_file route_drc_two.rpt]} 2
expect_value "clean router report" {flow_reports::router_markers [case_file route_drc_clean.rpt]} 0
expect_value "KLayout items" {flow_reports::klayout_items [case_file drc_three.lyrdb]} 3
expect_value "clean KLayout report" {flow_reports::klayout_items [case_file drc_clean.lyrdb]} 0
expect_value "antenna nets" {flow_reports::antenna_nets [case_file checks_antenna.log]} 1
expect_value "clean antenna check" {flow_reports::antenna_nets [case_file checks_clean.log]} 0
expect_value "electrical violators" {flow_reports::electrical_violations [case_file electrical_three.rpt]} 3
expect_value "clean electrical report" {flow_reports::electrical_violations [case_file electrical_clean.rpt]} 0
expect_value "delay cells of every size" {flow_reports::delay_cells [case_file netlist_22.v] lobrf_seq} 22

# ---------------------------------------------------------------- figures
# Router 2, KLayout 3, antenna 1 and electrical 3 and 0 make 9 violations.
set files [dict create \
    setup_slow      [case_file setup_slow_low.rpt] \
    setup_fast      [case_file setup_fast_high.rpt] \
    hold_slow       [case_file hold_slow_high.rpt] \
    hold_fast       [case_file hold_fast_low.rpt] \
    electrical_slow [case_file electrical_three.rpt] \
    electrical_fast [case_file electrical_clean.rpt] \
    router          [case_file route_drc_two.rpt] \
    klayout         [case_file drc_three.lyrdb] \
    antenna         [case_file checks_antenna.log] \
    netlist         [case_file netlist_22.v]]

expect_value "figures in print order" \
    {dict get [flow_reports::figures $files {slow fast} lobrf_seq] figures} \
    {setup_slack_ns -0.4210 hold_slack_ns -0.0300 violations 9 delay_cells 22}

# ---------------------------------------------------------------- bad inputs
expect_failure "missing timing report" \
    {flow_reports::paths [case_file setup_absent.rpt] slow max} {no such file}
expect_failure "empty timing report" \
    {flow_reports::paths [case_file setup_empty.rpt] slow max} {no path}
expect_failure "no paths found" \
    {flow_reports::paths [case_file setup_no_paths.rpt] slow max} {no paths found}
expect_failure "garbled slack" \
    {flow_reports::paths [case_file setup_garbled.rpt] slow max} {'-0.42l0' is not a number}
expect_failure "truncated timing report" \
    {flow_reports::paths [case_file setup_truncated.rpt] slow max} {last path has no slack}
expect_failure "verdict against the sign" \
    {flow_reports::paths [case_file setup_wrong_verdict.rpt] slow max} {1.2500 marked VIOLATED}
expect_failure "corners swapped" \
    {flow_reports::worst_slack max [concat [timing slow setup_fast_high] [timing fast setup_slow_low]]} \
    {corner fast, expected slow}
expect_failure "borrow without its borrowing information" \
    {flow_reports::paths [case_file setup_borrow_no_info.rpt] slow max} {path before has no whole borrow}
expect_failure "actual borrow unlike the path's" \
    {flow_reports::paths [case_file setup_borrow_mismatch.rpt] slow max} {actual borrow 1.0 against 2.2874}
expect_failure "garbled largest borrow" \
    {flow_reports::paths [case_file setup_borrow_garbled.rpt] slow max} {max borrow '4.54x4' is not a number}
expect_failure "hold report read as setup" \
    {flow_reports::paths [case_file hold_slow_low.rpt] slow max} {path type min, expected max}
expect_failure "garbled router report" \
    {flow_reports::router_markers [case_file route_drc_garbled.rpt]} {line 6: unexpected line}
expect_failure "missing router report" \
    {flow_reports::router_markers [case_file route_drc_absent.rpt]} {no such file}
expect_failure "truncated KLayout report" \
    {flow_reports::klayout_items [case_file drc_truncated.lyrdb]} {not a whole KLayout report}
expect_failure "log without antenna check" \
    {flow_reports::antenna_nets [case_file checks_no_antenna.log]} {0 antenna summaries}
expect_failure "garbled electrical report" \
    {flow_reports::electrical_violations [case_file electrical_garbled.rpt]} {line 5: unexpected line}
expect_failure "truncated netlist" \
    {flow_reports::delay_cells [case_file netlist_truncated.v] lobrf_seq} {no whole module lobrf_seq}
expect_failure "netlist of another module" \
    {flow_reports::delay_cells [case_file netlist_22.v] lobrf} {no whole module lobrf$}
expect_failure "figures without the KLayout report" \
    {flow_reports::figures [dict replace $files klayout [case_file drc_absent.lyrdb]] {slow fast} lobrf_seq} \
    {drc_absent.lyrdb: no such file}

# ---------------------------------------------------------------- summary
summary
