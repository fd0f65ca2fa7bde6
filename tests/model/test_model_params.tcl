# ============================================================================
# test_model_params.tcl  tests of the stage delays and the parameter writer
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
set work  [file join $root build model_params_test]
source [file join $root tests tally.tcl]
source [file join $root tools settle.tcl]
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

# Reports a case that must raise an error, with the start of its message.
proc refused {name script expected} {
    set raised [catch {uplevel 1 $script} message]
    report $name [expr {$raised && [string match $expected* $message]}] \
        [expr {$raised ? $message : "no error raised, returned $message"}]
}

# A waveform of piecewise-linear vectors, sampled at the union of their
# corners. signals: name {time value time value ...}, times in ns.
proc pwl_wave {signals} {
    set times {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set wave [dict create time {}]
    foreach time $times {
        dict lappend wave time [expr {$time * 1e-9}]
    }
    dict for {name points} $signals {
        dict set wave $name {}
        foreach time $times {
            dict lappend wave $name [pwl_at $points $time]
        }
    }
    return $wave
}

proc pwl_at {points time} {
    set last_time ""
    foreach {at value} $points {
        if {$time <= $at} {
            if {$last_time eq ""} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($time - $last_time) / ($at - $last_time)}]
        }
        set last_time $at
        set last_value $value
    }
    return $last_value
}

# ---------------------------------------------------------------- read stages
# Word 21 is read at the edge at 10 ns and word 10 at 20 ns. Bit 0 reads 1
# and then 0, bit 5 the complement on its own bitline. Every crossing of
# half the supply lies midway between two corners:
#   clk 10.05, pclk 10.30, rsel21 10.45, lbl1 10.80
#   dout0 rises 11.10, dout5 falls 10.65
#   clk 20.05, pclk 20.25, rsel10 20.45, lbl_r 20.90
#   dout0 falls 20.70, dout5 rises 21.30
set read_wave [pwl_wave {
    v(vdd)    {0 1.8 30 1.8}
    v(clk)    {0 0 10.0 0 10.1 1.8 15.0 1.8 15.1 0 20.0 0 20.1 1.8 25.0 1.8 25.1 0}
    v(pclk)   {0 0 10.25 0 10.35 1.8 15.0 1.8 15.1 0 20.2 0 20.3 1.8 25.0 1.8 25.1 0}
    v(rsel10) {0 0 20.4 0 20.5 1.8 25.0 1.8 25.1 0}
    v(rsel12) {0 0 30 0}
    v(rsel21) {0 0 10.4 0 10.5 1.8 15.0 1.8 15.1 0}
    v(lbl0)   {0 1.8 30 1.8}
    v(lbl1)   {0 1.8 10.7 1.8 10.9 0 15.0 0 15.1 1.8}
    v(lbl_r)  {0 1.8 20.85 1.8 20.95 0 25.0 0 25.1 1.8}
    v(dout0)  {0 0 11.0 0 11.2 1.8 20.6 1.8 20.8 0}
    v(dout5)  {0 1.8 10.6 1.8 10.7 0 21.25 0 21.35 1.8}
}]

set timed {
    {dout0 10e-9 1 rsel21 lbl1  {clk_rsel 0.40 rsel_lbl 0.35 lbl_dout 0.30}}
    {dout5 10e-9 0 rsel21 lbl_r {clk_pclk 0.25 pclk_dout 0.35}}
    {dout0 20e-9 0 rsel10 lbl0  {clk_pclk 0.20 pclk_dout 0.45}}
    {dout5 20e-9 1 rsel10 lbl_r {clk_rsel 0.40 rsel_lbl 0.45 lbl_dout 0.40}}
}
set measured {}
foreach case $timed {
    lassign $case dout edge value select bitline expected
    set label [format "read of %d on %s at %.0f ns" $value $dout [expr {$edge * 1e9}]]
    if {[catch {model_params::read_stages $read_wave $edge $value $select $bitline $dout} stages]} {
        report "$label is timed" 0 $stages
        continue
    }
    dict for {stage delay} $expected {
        report "$label $stage" [near [dict get $stages $stage] $delay 0.0005] \
            "[dict get $stages $stage] ns, expected $delay"
    }
    lappend measured [list $dout $value $stages]
}

# Bit 0 alone would give 1.05 ns of access and 0.65 ns of hold; bit 5 sets
# both.
if {[llength $measured] == 4} {
    set timing [model_params::access_hold $measured]
    report "access over all bits" [expr {[near [dict get $timing access] 1.25 0.001]
        && [dict get $timing access_bit] eq "dout5"}] $timing
    report "hold over all bits" [expr {[near [dict get $timing hold] 0.60 0.001]
        && [dict get $timing hold_bit] eq "dout5"}] $timing
}

# A read taken at the wrong value, select, bitline or bit must fail, not
# time some other edge.
foreach {label edge value select bitline dout expected} {
    "read of 0 where dout0 rises"     10e-9 0 rsel10 lbl0  dout0 "dout0 already reads 0"
    "read of 1 where dout0 falls"     20e-9 1 rsel21 lbl1  dout0 "dout0 already reads 1"
    "read of 1 where dout5 falls"     10e-9 1 rsel21 lbl_r dout5 "dout5 already reads 1"
    "read of 1 on the other select"   10e-9 1 rsel12 lbl1  dout0 "v(rsel12) never rises"
    "read of 1 on the other bitline"  10e-9 1 rsel21 lbl0  dout0 "v(lbl0) never falls"
    "read of 2"                       10e-9 2 rsel21 lbl1  dout0 "a read returns 0 or 1"
    "read with no such select"        10e-9 1 rsel7  lbl1  dout0 "no vector v(rsel7)"
    "read of a bit not saved"         10e-9 1 rsel21 lbl1  dout2 "no vector v(dout2)"
} {
    refused "$label fails" {
        model_params::read_stages $read_wave $edge $value $select $bitline $dout
    } $expected
}

# ---------------------------------------------------------------- access and hold
# Two reads of each value on two bits, each pair unequal, in both orders.
# Access is the slowest path of any bit and hold the fastest.
set reads {
    {dout0 1 {clk_rsel 0.40 rsel_lbl 0.35 lbl_dout 0.30}}
    {dout3 0 {clk_pclk 0.20 pclk_dout 0.45}}
    {dout3 1 {clk_rsel 0.50 rsel_lbl 0.35 lbl_dout 0.30}}
    {dout0 0 {clk_pclk 0.20 pclk_dout 0.50}}
}
foreach {order list} [list forward $reads reversed [lreverse $reads]] {
    set timing [model_params::access_hold $list]
    report "access $order" [expr {[near [dict get $timing access] 1.15 1e-9]
        && [dict get $timing access_bit] eq "dout3"}] $timing
    report "hold $order" [expr {[near [dict get $timing hold] 0.65 1e-9]
        && [dict get $timing hold_bit] eq "dout3"}] $timing
    report "slowest read of 1 $order" [near [lindex [dict get $timing read1] 0] 1.15 1e-9] \
        [dict get $timing read1]
    report "slowest read of 0 $order" [near [lindex [dict get $timing read0] 0] 0.70 1e-9] \
        [dict get $timing read0]
}
# Where a read of 0 is the slowest, it sets the access.
set timing [model_params::access_hold {
    {dout1 1 {clk_rsel 0.40 rsel_lbl 0.35 lbl_dout 0.30}}
    {dout2 0 {clk_pclk 1.00 pclk_dout 1.00}}
}]
report "slow read of 0 sets access" [expr {[near [dict get $timing access] 2.0 1e-9]
    && [dict get $timing access_bit] eq "dout2"}] $timing
report "fast read of 1 sets hold" [expr {[near [dict get $timing hold] 1.05 1e-9]
    && [dict get $timing hold_bit] eq "dout1"}] $timing

refused "no read of 0 fails" {
    model_params::access_hold {{dout0 1 {clk_rsel 0.4 rsel_lbl 0.35 lbl_dout 0.3}}}
} "no read of 0"
refused "a stage of no time fails" {
    model_params::access_hold {{dout0 1 {clk_rsel 0.4 rsel_lbl 0 lbl_dout 0.3}} {dout0 0 {clk_pclk 0.2 pclk_dout 0.45}}}
} "stage rsel_lbl takes 0"

# ---------------------------------------------------------------- header settling
# hdr crosses half the supply at 30.05 ns; VDDP ramps from 30.05 ns to
# 36.05 ns and passes 95% of VDD at 35.75 ns.
set header_wave [pwl_wave {
    v(vdd)  {0 1.8 40 1.8}
    v(hdr)  {0 0 30.0 0 30.1 1.8}
    v(vddp) {0 0 30.05 0 36.05 1.8}
}]
set settle [model_params::settle_ns $header_wave 29.5e-9]
report "header settles" [near $settle 5.70 0.0005] "$settle ns, expected 5.70"
refused "a rail that stops short fails" {
    model_params::settle_ns [pwl_wave {
        v(vdd)  {0 1.8 40 1.8}
        v(hdr)  {0 0 30.0 0 30.1 1.8}
        v(vddp) {0 0 30.05 0 36.05 1.5}
    }] 29.5e-9
} "v(vddp) never rises"

# ---------------------------------------------------------------- delay chains
# sleep rises at 32.05 ns and sleep_late at 37.05 ns; sleep_q rises at
# 32.25 ns and dis_late at 36.75 ns; sleep_q falls at 20.05 ns and dis_late
# at 20.45 ns.
set chain_signals {
    v(vdd)            {0 1.8 46 1.8}
    v(sleep)          {0 1.8 12.0 1.8 12.1 0 32.0 0 32.1 1.8}
    v(xseq.sleep_late) {0 1.8 12.4 1.8 12.6 0 37.0 0 37.1 1.8}
    v(xseq.sleep_q)   {0 1.8 20.0 1.8 20.1 0 32.2 0 32.3 1.8}
    v(xseq.dis_late)  {0 1.8 20.4 1.8 20.5 0 36.7 0 36.8 1.8}
}
set chains [model_params::chain_ns [pwl_wave $chain_signals] 18e-9 30e-9]
foreach {name expected} {sleep_delay 5.00 dis_delay 4.50 dis_clear 0.40} {
    report "chain $name" [near [dict get $chains $name] $expected 0.0005] \
        "[dict get $chains $name] ns, expected $expected"
}
dict set chain_signals v(xseq.dis_late) {0 0 36.7 0 36.8 1.8}
refused "a discharge that never clears fails" {
    model_params::chain_ns [pwl_wave $chain_signals] 18e-9 30e-9
} "v(xseq.dis_late) never falls"

# ---------------------------------------------------------------- waveform files
set wave [model_params::read_wave [file join $cases wave_ok.txt]]
report "waveform file reads" [expr {[llength [dict get $wave time]] == 4
    && [lindex [dict get $wave v(clk)] 2] == 1.8}] $wave
set at [model_params::crossing $wave v(clk) 0.9 rise 0]
report "crossing in the file" [near $at 1.05e-9 1e-15] $at
set value [model_params::value_at $wave v(dout0) 1.25e-9]
report "value in the file" [near $value 0.9 1e-9] $value
foreach {case expected} {
    wave_garbled.txt    "*line 3: '0.0x' is not a number"
    wave_short_line.txt "*line 3: 3 fields, expected 4"
    wave_no_header.txt  "*the first line must name time*"
    wave_backwards.txt  "*line 4: time does not increase"
    wave_one_point.txt  "*fewer than two points"
    wave_absent.txt     "*no such file"
} {
    set raised [catch {model_params::read_wave [file join $cases $case]} message]
    report "$case fails" [expr {$raised && [string match $expected $message]}] $message
}
refused "crossing in a direction that is no edge fails" {
    model_params::crossing $wave v(clk) 0.9 up 0
} "direction must be rise or fall"
refused "value outside the run fails" {
    model_params::value_at $wave v(clk) 2e-9
} "2e-09 s is outside"

# ---------------------------------------------------------------- deck figures and logs
set figures [model_params::figures [read_text [file join $cases figures.txt]]]
report "figures read" [expr {[dict size $figures] == 3
    && [dict get $figures q_vqmd_read_fc] == 25.0
    && [dict get $figures i_vqseq_sleep_na] == -0.7785}] $figures
refused "a figure with no number fails" {
    model_params::figures [read_text [file join $cases log_failed.txt]]
} "figure i_vqhdr_sleep_na has no number"
refused "a figure printed twice fails" {
    model_params::figures "a_ns = 1.0\na_ns = 2.0\n"
} "figure a_ns is printed twice"
refused "a figure from two decks fails" {
    model_params::merge_figures {a_ns 1.0} {b_ns 2.0} {a_ns 1.0}
} "figure a_ns comes from two decks"

report "clean log passes" [expr {[model_params::log_errors [read_text [file join $cases log_clean.txt]]] eq {}}] \
    [model_params::log_errors [read_text [file join $cases log_clean.txt]]]
foreach case {log_failed.txt log_timestep.txt} {
    set bad [model_params::log_errors [read_text [file join $cases $case]]]
    report "$case is caught" [expr {[llength $bad] == 1}] $bad
}

# ---------------------------------------------------------------- blocks
# One instance of block one is va less vb, 6 fC; of block two half of vb,
# 2 fC. Two of one and three of two make 18 fC.
set figures {q_va_read_fc 10.0 q_vb_read_fc 4.0}
lassign [model_params::block_values $figures {{one 2 {va 1 vb -1}} {two 3 {vb 0.5}}} q read fc] values total
report "block one" [near [dict get $values one] 6.0 1e-9] $values
report "block two" [near [dict get $values two] 2.0 1e-9] $values
report "blocks' total" [near $total 18.0 1e-9] $total
refused "a block with no figure fails" {
    model_params::block_values $figures {{one 1 {vc 1}}} q read fc
} "missing figure q_vc_read_fc"
set energy [model_params::energy_pj 1000.0 1.8]
report "energy of 1000 fC at 1.8 V" [near $energy 1.8 1e-9] $energy

# ---------------------------------------------------------------- settled currents
# A waveform sampled every step (s) up to end (s). signals: name and an
# expression of the time t.
proc sampled_wave {step end signals} {
    set wave [dict create time {}]
    dict for {name expression} $signals {
        dict set wave $name {}
    }
    for {set k 0} {$k * $step <= $end * (1 + 1e-9)} {incr k} {
        set t [expr {$k * $step}]
        dict lappend wave time $t
        dict for {name expression} $signals {
            dict lappend wave $name [expr $expression]
        }
    }
    return $wave
}

# One header of va less vb, 2.5 nA, and sixteen columns of half va and
# half vc, 1.5 nA once vc's start has died away: 26.5 nA in all.
set idle_wave [sampled_wave 50e-9 2e-6 {
    i(va) {2e-9}
    i(vb) {-0.5e-9}
    i(vc) {1e-9 * (1 + exp(-$t / 20e-9))}
    i(vd) {1e-9 * (2 - $t / 2e-6)}
}]
set trace [model_params::block_trace $idle_wave {va 1 vb -1}]
report "block trace" [expr {[llength $trace] == 41 && [near [lindex $trace 7] 2.5e-9 1e-15]}] $trace
lassign [model_params::settled_blocks $idle_wave {{header 1 {va 1 vb -1}} {column 16 {vc 0.5 va 0.5}}} \
    250e-9 0.02] values total
report "settled header" [near [dict get $values header] 2.5 0.001] $values
report "settled column" [near [dict get $values column] 1.5 0.001] $values
report "settled sum" [near $total 26.5 0.01] $total

foreach {label blocks expected} {
    "a block that draws no current"  {{leak 1 {vb 1}}}  "block leak settles at -0.5 nA, which is not a supply draw"
    "a block still falling"          {{slow 1 {vd 1}}}  "block slow: slow is still settling"
    "a block with no meter"          {{gone 1 {vz 1}}}  "no vector i(vz)"
} {
    refused "$label fails" {
        model_params::settled_blocks $idle_wave $blocks 250e-9 0.02
    } $expected
}
refused "a run too short to settle fails" {
    model_params::settled_blocks $idle_wave {{header 1 {va 1 vb -1}}} 1e-6 0.02
} "no two whole windows"

# ---------------------------------------------------------------- runs that end once settled
# idle.sp ends a run at the first bound at which every block's last two
# windows agree. The part of a waveform up to a time (s):
proc wave_until {wave end} {
    set cut [dict create]
    set times [dict get $wave time]
    set count 0
    foreach time $times {
        if {$time > $end * (1 + 1e-9)} break
        incr count
    }
    dict for {name values} $wave {
        dict set cut $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $cut
}

# The header and columns agree over the first two windows, so a run ended
# at 1 us gives what the whole run gives.
set both {{header 1 {va 1 vb -1}} {column 16 {vc 0.5 va 0.5}}}
lassign [model_params::settled_blocks [wave_until $idle_wave 1e-6] $both 250e-9 0.02] early_values early_total
report "run ended at the first agreement gives the header" \
    [near [dict get $early_values header] [dict get $values header] 1e-9] $early_values
report "run ended at the first agreement gives the columns" \
    [near [dict get $early_values column] [dict get $values column] 1e-9] $early_values
report "run ended at the first agreement gives the sum" [near $early_total 26.5 0.01] $early_total

# A current whose first two windows differ by 4% and whose next two agree
# within 0.5%: 1 nA once settled. A run ended at 1 us, before the third
# window, must fail, not give the second window's mean.
set late_wave [sampled_wave 50e-9 2e-6 {
    i(ve) {1e-9 * (1 + 0.5 * exp(-$t / 150e-9))}
}]
lassign [model_params::settled_blocks $late_wave {{late 1 {ve 1}}} 250e-9 0.02] late_values late_total
report "current that agrees over the third window" [near $late_total 1.0 0.001] $late_total
refused "run ended before a current agrees fails" {
    model_params::settled_blocks [wave_until $late_wave 1e-6] {{late 1 {ve 1}}} 250e-9 0.02
} "block late: late is still settling at 1e-06 s"

# ---------------------------------------------------------------- wire estimates
set levels "CWRSEL10 rsel10 0 12f\nCWPCH pch 0 3f\n"
report "matching estimates pass" \
    [expr {[model_params::estimate_errors "CWRSEL10 rsel10 VSS 12f\n" $levels] eq {}}] "flagged"
set bad [model_params::estimate_errors "CWRSEL10 rsel10 VSS 24f\nCWPCH pchb VSS 3f\n" $levels]
report "a changed value and a moved net are caught" [expr {[llength $bad] == 2}] $bad

# ---------------------------------------------------------------- parameter file
set params [dict create \
    t_access_ns 1.1137 t_hold_ns 0.5421 t_sleep_delay_ns 5.2698 t_dis_delay_ns 4.5991 \
    t_dis_clear_ns 0.4067 t_settle_ns 5.784 i_sleep_na 141.1263 i_standby_na 269.6324 \
    e_idle_pj 1.1096 e_read_pj 4.4876 e_write_pj 1.9449]
set path [file join $work lobrf_tt.params]
model_params::write_params $path tt 1.8 25 $params
set written [read_text $path]
set expected [read_text [file join $cases known_tt.params]]
report "parameter file matches its known text" [expr {$written eq $expected}] "\n$written"

foreach {label edit message} {
    {a missing}  {dict unset params t_hold_ns}     "missing parameter t_hold_ns"
    {an unknown} {dict set params t_bogus_ns 1.0}   "unknown parameter t_bogus_ns"
    {a garbled}  {dict set params e_read_pj 4.4x}   "'4.4x' is not a finite number"
    {an infinite} {dict set params e_read_pj Inf}   "'Inf' is not a finite number"
} {
    set broken $params
    eval [string map {params broken} $edit]
    refused "parameter file with $label parameter fails" {
        model_params::params_text lobrf_tt.params tt 1.8 25 $broken
    } $message
}

# The file just written reads back, and the committed cases of the model
# read bench that must fail do so here too.
set read_back [model_params::read_params $path]
report "parameter file reads back" [expr {[dict get $read_back corner] eq "tt"
    && [dict get $read_back i_sleep_na] == 141.13 && [dict get $read_back t_hold_ns] == 0.542}] $read_back
foreach {case expected} {
    garbled.params "*t_access_ns is 'fast', not a number"
    absent.params  "*no such file"
} {
    set raised [catch {model_params::read_params [file join $root tests cases model_read $case]} message]
    report "$case fails to read" [expr {$raised && [string match $expected $message]}] $message
}

# ---------------------------------------------------------------- driver
# Outside a signoff bench the block script must stop, not write a file.
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
set raised [catch {exec tclsh [file join $root scripts model_blocks.tcl] [file join $work stray.params]} message]
report "block script outside a bench fails" \
    [expr {$raised && [string match "*SIGNOFF_CORNER is not set*" $message] \
        && ![file exists [file join $work stray.params]]}] $message
array set env $saved

summary
