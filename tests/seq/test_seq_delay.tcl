# ============================================================================
# test_seq_delay.tcl  known-answer tests of the seq_delay bench figures
# ============================================================================

# Usage: tclsh tests/seq/test_seq_delay.tcl BENCH STANDIN WORKDIR

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh test_seq_delay.tcl BENCH STANDIN WORKDIR"
    exit 2
}
lassign $argv bench_path standin_path work_dir
file mkdir $work_dir

set channel [open $bench_path r]
set bench [read $channel]
close $channel
set title [lindex [split $bench \n] 0]
set body  [join [lrange [split $bench \n] 1 end] \n]

# ---------------------------------------------------------------- one run
# The stand-ins replace the cells, and params sets their switches. Returns
# the figures printed as numbers.
proc run_case {name params} {
    global title body standin_path work_dir
    set deck [file join $work_dir $name.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".param vdd=1.8"
    puts $channel ".include [file normalize $standin_path]"
    foreach {key value} $params {
        puts $channel ".param $key=$value"
    }
    puts $channel $body
    close $channel

    catch {exec ngspice -b $deck 2>@1} output
    set channel [open [file join $work_dir $name.log] w]
    puts $channel $output
    close $channel

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> figure value]
                && [string is double -strict $value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# ---------------------------------------------------------------- checks
source [file join [file dirname [file dirname [file normalize [info script]]]] tally.tcl]

proc check {name ok message} { report $name $ok $message }

proc expect_value {name figures figure want} {
    if {![dict exists $figures $figure]} {
        check $name 0 "$figure missing"
        return
    }
    set value [dict get $figures $figure]
    check $name [expr {abs($value - $want) < 0.005}] "$figure = $value, expected $want"
}

# Known answers
set figures [run_case known {}]
foreach {figure want} {
    t_sleep_delay_ns   4.0
    t_dis_delay_ns     3.0
    t_sleep_ready_ns   0.7
    t_sleep_iso_ns     1.1
    t_clk_ready_ns     0.6
    m_dis_off_ns       1.5
    m_dis_off_short_ns 2.2
} {
    expect_value known $figures $figure $want
}

# dis never returns after the short wake: its margin must not be printed
set figures [run_case no_discharge {dis_back 0}]
check no_discharge [expr {![dict exists $figures m_dis_off_short_ns]}] \
    "m_dis_off_short_ns printed without a discharge"
expect_value no_discharge $figures m_dis_off_ns 1.5

# The sleep delay output never rises: its figure must not be printed
set figures [run_case no_sleep_late {late_rise 0}]
check no_sleep_late [expr {![dict exists $figures t_sleep_delay_ns]}] \
    "t_sleep_delay_ns printed without a sleep delay edge"
expect_value no_sleep_late $figures t_dis_delay_ns 3.0

summary
