# ============================================================================
# test_write.tcl  known-answer and failure tests of the write checks
# ============================================================================

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set bench  [file join $root bench write.sp]
set cases  [file join $root tests cases]
source [file join $root tests tally.tcl]

# Cases in tests/cases drive wsel0 and the storage nodes of word 0 with
# straight ramps at VDD = 1.8 V. Edges are at 5, 15 and 25 ns, and the bench
# writes 0, 1, 0 over a stored 1. The select crosses VDD/2 0.4 ns after each
# edge and 0.2 VDD falling 5.56 ns after it. A flip of D ns starts 0.45 ns
# after its edge and parts q and qb by VDD/2 at 0.75 D, so it gives a flip
# time of 0.05 + 0.75 D and a margin of 5.11 - 0.75 D.
#   write_known          D = 0.2, 0.6, 0.2
#   write_worst_first    D = 1.2, 0.2, 0.6
#   write_worst_last     D = 0.6, 0.2, 1.2
#   write_no_flip        the write of 1 never flips
#   write_late_flip      the write of 1 flips from 20.7 ns, after its select
#   write_lost           the written 1 falls back to 0 at 22 ns
#   write_disturb        xc1.x3.q, which stores 0, rises at 12 ns
#   write_disturb_one    xc0.x4.q, which stores 1, falls at 12 ns
#   write_no_select      wsel0 stays low
#   write_wrong_start    the cell starts at 0, so the first write finds 0
#   write_missing_probe  write_known without xc0.x0.qb
# The trip cells xt1 to xt7 try the levels 0.10 to 0.70 VDD at the first
# write, are reset at the second and try 0.15 to 0.75 VDD at the third. A
# case without them gets trip cells that never flip.
#   write_trip_known         1 to 4 flip at 6 and 26 ns: trip 0.45
#   write_trip_gap_second    xt2 (0.25) fails at the third write: trip 0.20
#   write_trip_gap_first     xt3 (0.30) fails at the first write: trip 0.25
#   write_trip_late          every cell flips at 11 ns, after its select
#   write_trip_reset_lost    xt1 keeps its 1 through the reset
#   write_trip_missing       write_trip_known without xt7.qb

# ---------------------------------------------------------------- deck
# The bench's control block runs unchanged on the case's sources. Every
# storage node that the case leaves out holds its .ic value from the bench.
proc control_block {table} {
    global bench
    set channel [open $bench]
    set text [read $channel]
    close $channel
    if {![regexp {(?w)^\.control$.*?^\.endc$} $text block]} {
        error "no control block in $bench"
    }
    if {$table ne ""} {
        if {![regsub -line {^compose data values .*$} $block "compose data values $table" block]} {
            error "no write table in $bench"
        }
    }
    return $block
}

proc case_deck {name table} {
    global cases
    set channel [open [file join $cases write_$name.cir]]
    set sources [read $channel]
    close $channel
    set deck "write checks test: $name\n"
    append deck "VDD   vdd     0 1.8\n"
    append deck "VCLK  clk_src 0 pwl(0 0)\n"
    append deck "RCLK  clk_src clk 1k\n"
    append deck "VDIN  din_src 0 pwl(0 0)\n"
    append deck "RDIN  din_src din 1k\n"
    foreach column {0 1} {
        for {set row 0} {$row < 16} {incr row} {
            if {$column == 0 && $row == 0} continue
            set node "xc$column.x$row.q"
            if {[regexp -line "^V\\S*\\s+[string map {. \\.} $node]\\s" $sources]} continue
            set level [expr {$row % 2 == 0 ? 1.8 : 0}]
            append deck "VN${column}_$row $node 0 $level\n"
        }
    }
    if {![regexp -line {^V\S*\s+xt\d\.} $sources]} {
        for {set cell 1} {$cell <= 7} {incr cell} {
            append deck "VT${cell}Q xt$cell.q 0 0\nVT${cell}QB xt$cell.qb 0 1.8\n"
        }
    }
    for {set cell 1} {$cell <= 7} {incr cell} {
        append deck "VTBL$cell tbl$cell 0 pwl(0 0)\nVTBLB$cell tblb$cell 0 pwl(0 0)\n"
    }
    append deck $sources
    append deck [control_block $table]
    append deck "\n.end\n"
    return $deck
}

proc run_case {name table} {
    close [file tempfile directory]
    file delete $directory
    file mkdir $directory
    set deck [file join $directory write.sp]
    set channel [open $deck w]
    puts -nonewline $channel [case_deck $name $table]
    close $channel
    set code [catch {exec ngspice -b $deck 2>@1} output]
    file delete -force $directory
    return [list $code $output]
}


# ---------------------------------------------------------------- cases
# expected: figure names and values in ns or counts, each within 2 ps + 0.5%
proc expect_figures {name expected} {
    lassign [run_case $name ""] status output
    if {$status != 0 || [regexp -line {^Error} $output]} {
        report $name 0 "ngspice failed: $output"
        return
    }
    foreach {figure value} $expected {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> found]} {
            report $name 0 "no $figure in: $output"
            return
        }
        if {abs($found - $value) > 0.002 + 0.005 * abs($value)} {
            report $name 0 "$figure = $found, expected $value"
            return
        }
    }
    report $name 1 ""
}

# A check that can't run must print no figure.
proc expect_no_figures {name case table pattern} {
    lassign [run_case $case $table] status output
    if {[regexp -line {^write_\w+ = } $output]} {
        report $name 0 "figures printed: $output"
    } elseif {![regexp -- $pattern $output]} {
        report $name 0 "no message matching '$pattern': $output"
    } else {
        report $name 1 ""
    }
}

# ---------------------------------------------------------------- known answers
expect_figures known \
    {write_margin_ns 4.66 write_flip_ns 0.50 write_errors 0}

expect_figures worst_first \
    {write_margin_ns 4.21 write_flip_ns 0.95 write_errors 0}

expect_figures worst_last \
    {write_margin_ns 4.21 write_flip_ns 0.95 write_errors 0}

# ---------------------------------------------------------------- failed writes
# A write that never flips is put at the end of its cycle: 20.56 - 25 ns.
expect_figures no_flip \
    {write_margin_ns -4.44 write_flip_ns 9.6 write_errors 1}

# parted at 20.85 ns, select off at 20.56 ns
expect_figures late_flip \
    {write_margin_ns -0.29 write_flip_ns 5.45 write_errors 1}

expect_figures lost \
    {write_margin_ns 4.96 write_errors 1}

expect_figures disturb \
    {write_margin_ns 4.96 write_errors 1}

expect_figures disturb_one \
    {write_margin_ns 4.96 write_errors 1}

expect_figures no_select \
    {write_margin_ns 0 write_errors 3}

expect_figures wrong_start \
    {write_errors 1}

# ---------------------------------------------------------------- trip voltage
expect_figures trip_known \
    {write_trip_vdd 0.45 write_errors 0}

expect_figures trip_gap_second \
    {write_trip_vdd 0.20 write_errors 0}

expect_figures trip_gap_first \
    {write_trip_vdd 0.25 write_errors 0}

expect_figures trip_late \
    {write_trip_vdd 0 write_errors 0}

expect_figures trip_reset_lost \
    {write_trip_vdd 0.45 write_errors 1}

expect_figures known \
    {write_trip_vdd 0}

# ---------------------------------------------------------------- bad inputs
expect_no_figures "missing probe" missing_probe "" {48 of 49 probes}

expect_no_figures "missing trip probe" trip_missing "" {48 of 49 probes}

expect_no_figures "write table longer than the trip table" known {0 1 0 1} {trip table must hold 7 levels a write}

expect_no_figures "table with a repeated value" known {0 0 1} {must alternate}

expect_no_figures "table with a value of 2" known {0 2 1} {must alternate}

expect_no_figures "table starting at the stored value" known {1 0 1} {must alternate}

# ---------------------------------------------------------------- summary
summary
