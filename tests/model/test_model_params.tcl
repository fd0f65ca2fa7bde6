# ============================================================================
# test_model_params.tcl  tests of the stage delays and the parameter writer
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
set work  [file join $root build model_params_test]
source [file join $root tests tally.tcl]
source [file join $root tools model_params.tcl]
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
# A read of 1 at the edge at 10 ns and a read of 0 at 20 ns. Every
# crossing of half the supply lies midway between two corners:
#   clk 10.05, rsel21 10.45, lbl1 10.80, dout0 rises 11.10
#   clk 20.05, pclk 20.25, dout0 falls 20.70
set read_wave [pwl_wave {
    v(vdd)    {0 1.8 30 1.8}
    v(clk)    {0 0 10.0 0 10.1 1.8 15.0 1.8 15.1 0 20.0 0 20.1 1.8 25.0 1.8 25.1 0}
    v(pclk)   {0 0 10.25 0 10.35 1.8 15.0 1.8 15.1 0 20.2 0 20.3 1.8 25.0 1.8 25.1 0}
    v(rsel10) {0 0 30 0}
    v(rsel21) {0 0 10.4 0 10.5 1.8 15.0 1.8 15.1 0}
    v(lbl0)   {0 1.8 30 1.8}
    v(lbl1)   {0 1.8 10.7 1.8 10.9 0 15.0 0 15.1 1.8}
    v(dout0)  {0 0 11.0 0 11.2 1.8 20.6 1.8 20.8 0}
}]

if {[catch {model_params::read_stages $read_wave 10e-9 1 rsel21 lbl1} stages]} {
    report "read of 1 is timed" 0 $stages
} else {
    foreach {stage expected} {clk_rsel 0.40 rsel_lbl 0.35 lbl_dout 0.30} {
        report "read of 1 $stage" [near [dict get $stages $stage] $expected 0.0005] \
            "[dict get $stages $stage] ns, expected $expected"
    }
    report "read of 1 path" [near [model_params::path_ns $stages] 1.05 0.0005] \
        "[model_params::path_ns $stages] ns, expected 1.05"
}
if {[catch {model_params::read_stages $read_wave 20e-9 0 rsel10 lbl0} stages]} {
    report "read of 0 is timed" 0 $stages
} else {
    foreach {stage expected} {clk_pclk 0.20 pclk_dout 0.45} {
        report "read of 0 $stage" [near [dict get $stages $stage] $expected 0.0005] \
            "[dict get $stages $stage] ns, expected $expected"
    }
}

# A read taken at the wrong value, select or bitline must fail, not time
# some other edge.
foreach {label edge value select bitline expected} {
    "read of 0 where dout0 rises"     10e-9 0 rsel10 lbl0 "dout0 already reads 0"
    "read of 1 where dout0 falls"     20e-9 1 rsel21 lbl1 "dout0 already reads 1"
    "read of 1 on the other select"   10e-9 1 rsel10 lbl1 "v(rsel10) never rises"
    "read of 1 on the other bitline"  10e-9 1 rsel21 lbl0 "v(lbl0) never falls"
    "read of 2"                       10e-9 2 rsel21 lbl1 "a read returns 0 or 1"
    "read with no such vector"        10e-9 1 rsel7  lbl1 "no vector v(rsel7)"
} {
    refused "$label fails" {
        model_params::read_stages $read_wave $edge $value $select $bitline
    } $expected
}

# ---------------------------------------------------------------- access and hold
# Two reads of each value, each pair unequal, in both orders. Access is the
# slowest path and hold the fastest.
set reads {
    {1 {clk_rsel 0.40 rsel_lbl 0.35 lbl_dout 0.30}}
    {0 {clk_pclk 0.20 pclk_dout 0.45}}
    {1 {clk_rsel 0.50 rsel_lbl 0.35 lbl_dout 0.30}}
    {0 {clk_pclk 0.20 pclk_dout 0.50}}
}
foreach {order list} [list forward $reads reversed [lreverse $reads]] {
    set timing [model_params::access_hold $list]
    report "access $order" [near [dict get $timing access] 1.15 1e-9] [dict get $timing access]
    report "hold $order" [near [dict get $timing hold] 0.65 1e-9] [dict get $timing hold]
    report "slowest read of 1 $order" [near [lindex [dict get $timing read1] 0] 1.15 1e-9] \
        [dict get $timing read1]
    report "slowest read of 0 $order" [near [lindex [dict get $timing read0] 0] 0.70 1e-9] \
        [dict get $timing read0]
}
# Where a read of 0 is the slowest, it sets the access.
set timing [model_params::access_hold {
    {1 {clk_rsel 0.40 rsel_lbl 0.35 lbl_dout 0.30}}
    {0 {clk_pclk 1.00 pclk_dout 1.00}}
}]
report "slow read of 0 sets access" [near [dict get $timing access] 2.0 1e-9] [dict get $timing access]
report "fast read of 1 sets hold" [near [dict get $timing hold] 1.05 1e-9] [dict get $timing hold]

refused "no read of 0 fails" {
    model_params::access_hold {{1 {clk_rsel 0.4 rsel_lbl 0.35 lbl_dout 0.3}}}
} "no read of 0"
refused "a stage of no time fails" {
    model_params::access_hold {{1 {clk_rsel 0.4 rsel_lbl 0 lbl_dout 0.3}} {0 {clk_pclk 0.2 pclk_dout 0.45}}}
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
