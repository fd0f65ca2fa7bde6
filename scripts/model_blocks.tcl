# ============================================================================
# model_blocks.tcl  block simulations behind the lobrf model parameters
# ============================================================================
# usage: tclsh scripts/model_blocks.tcl [PARAMFILE]
#
# Runs as the command of a signoff bench, which sets the SIGNOFF_ variables.
# PARAMFILE defaults to $SIGNOFF_DIR/lobrf_$SIGNOFF_CORNER.params.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools settle.tcl]
source [file join $root tools command_bench.tcl]

proc fail {message} {
    puts stderr "model_blocks: $message"
    exit 1
}

# ---------------------------------------------------------------- settings
# Decks in bench/model, longest first. They run one at a time, because
# signoff already runs a job a core and sizes its jobs by one deck's memory.
set decks    {read idle seq}
set parallel 1

set cells {lobrf_seq lobrf_header lobrf_decoder lobrf_seldrv lobrf_column lobrf_merge lobrf_wrdrv}

# Timed reads of read.sp: clock edge (s), select, and the value and bitline
# of bit 0. Bits 1 to 7 read the complement from the load column. Word 21
# holds 1 in bit 0, in the odd column, and word 10 holds 0.
set reads {
    {35e-9 rsel21 1 lbl1}
    {45e-9 rsel10 0 lbl0}
    {55e-9 rsel21 1 lbl1}
}
set idle_edge 25e-9

# The wake of read.sp, and the sequencer's events in seq.sp
set header_from    5e-9
set seq_clear_from 7e-9
set seq_delay_from 13e-9

# Blocks with their instance counts and supply meters, the same in read.sp
# and idle.sp. The header's own charge is its VDD charge less what it
# passes to VDDP. A column is the mean of bit 0's even and odd columns.
set blocks {
    {seq      1  {vqseq 1}}
    {header   1  {vqhdr 1 vqhdo -1}}
    {rdecoder 1  {vqrdec 1}}
    {rseldrv  1  {vqrdrv 1}}
    {wdecoder 1  {vqwdec 1}}
    {wseldrv  1  {vqwdrv 1}}
    {column   16 {vqc0d 0.5 vqc0p 0.5 vqc1d 0.5 vqc1p 0.5}}
    {merge    8  {vqmd 1 vqmp 1}}
    {wrdrv    8  {vqwrd 1}}
}

# Asleep, VDDP sits at the discharge's few microvolts, and the VDDP meters
# carry only the well leakage that the discharge returns to ground, so each
# block's sleep current is its draw from VDD. The decoders, select drivers
# and write drivers draw nothing from VDD.
set sleepers {
    {seq    1  {vqseq 1}}
    {header 1  {vqhdr 1}}
    {column 16 {vqc0d 0.5 vqc1d 0.5}}
    {merge  8  {vqmd 1}}
}

# Settling windows double from these times, after the standby run's wake.
set sleep_from   250e-9
set standby_from 2e-6

# ---------------------------------------------------------------- environment
if {[catch {
    command_bench::environment {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR
        SIGNOFF_HEADER SIGNOFF_NETLIST} {SIGNOFF_VDD SIGNOFF_TEMP}
    command_bench::netlist $env(SIGNOFF_NETLIST) $cells
} message]} {
    fail $message
}
set corner $env(SIGNOFF_CORNER)
set vdd    $env(SIGNOFF_VDD)
set temp   $env(SIGNOFF_TEMP)
set dir    [file normalize $env(SIGNOFF_DIR)]
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/model_blocks.tcl \[PARAMFILE\]"
}
if {[llength $argv] == 1} {
    set paramfile [file normalize [lindex $argv 0]]
} else {
    set paramfile [file join $dir lobrf_$corner.params]
}

# ---------------------------------------------------------------- inputs
proc slurp {path} {
    if {[catch {command_bench::slurp $path} text]} {
        fail $text
    }
    return $text
}

set levels [slurp [file join $root spice lobrf_array.spice]]
append levels \n [slurp [file join $root spice lobrf.spice]]
foreach deck $decks {
    set text [slurp [file join $root bench model $deck.sp]]
    set stale [model_params::estimate_errors $text $levels]
    if {[llength $stale]} {
        fail "bench/model/$deck.sp is out of step with the levels: [join $stale {; }]"
    }
}

# ---------------------------------------------------------------- runs
# ngspice starts in the run folder with the options signoff gives its own
# decks, so every file a deck writes lands there.
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
puts $init "set norefvalue"
puts $init "set numdgt=10"
puts $init "set ngbehavior=hsa"
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init
cd $dir

# ngspice writes its notes to stderr unbuffered, so they would break into
# the figures on stdout; they go to a file of their own.
proc start {deck} {
    global root dir running
    set log [open [file join $dir $deck.log] w]
    set pipe [open |[list ngspice -b [file join $root bench model $deck.sp] \
        2> [file join $dir $deck.err]] r]
    fconfigure $pipe -blocking 0
    dict set running $pipe [list $deck $log]
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running status
    lassign [dict get $running $pipe] deck log
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set detail [dict get $options -errorcode]
        set code [expr {[lindex $detail 0] eq "CHILDSTATUS" ? [lindex $detail 2] : -1}]
    }
    close $log
    dict unset running $pipe
    dict set status $deck $code
}

set running [dict create]
set status [dict create]
set waiting $decks
while {[llength $waiting] || [dict size $running]} {
    while {[llength $waiting] && [dict size $running] < $parallel} {
        set waiting [lassign $waiting deck]
        start $deck
    }
    vwait status
}

set figures [dict create]
foreach deck $decks {
    set log [file join $dir $deck.log]
    if {[dict get $status $deck] != 0} {
        fail "ngspice exited with [dict get $status $deck] on $deck.sp; see $log"
    }
    set text [slurp $log]
    set bad [model_params::log_errors "$text\n[slurp [file join $dir $deck.err]]"]
    if {[llength $bad]} {
        fail "$deck.sp: [lindex $bad 0] (and [expr {[llength $bad] - 1}] more); see $log"
    }
    if {[catch {model_params::figures $text} found]} {
        fail "$deck.sp: $found"
    }
    if {[catch {model_params::merge_figures $figures $found} figures]} {
        fail $figures
    }
}

# ---------------------------------------------------------------- read path
if {[catch {
    set wave [model_params::read_wave [file join $dir read_wave.txt]]
    set settled [model_params::value_at $wave v(vddp) $idle_edge]
    if {$settled < 0.99 * $vdd} {
        error [format "VDDP is %.3f V at the idle cycle, not yet settled" $settled]
    }
    set measured {}
    foreach read $reads {
        lassign $read edge select value bitline
        foreach bit {0 1 2 3 4 5 6 7} {
            if {$bit > 0} {
                set value [expr {1 - [lindex $read 2]}]
                set bitline lbl_r
            }
            lappend measured [list dout$bit $value \
                [model_params::read_stages $wave $edge $value $select $bitline dout$bit]]
        }
    }
    set timing [model_params::access_hold $measured]
    set settle [model_params::settle_ns $wave $header_from]
} message]} {
    fail "read.sp: $message"
}
set read1 [lindex [dict get $timing read1] 1]
set read0 [lindex [dict get $timing read0] 1]

# ---------------------------------------------------------------- sequencer
if {[catch {
    model_params::chain_ns [model_params::read_wave [file join $dir seq_wave.txt]] \
        $seq_clear_from $seq_delay_from
} chains]} {
    fail "seq.sp: $chains"
}

# ---------------------------------------------------------------- charge and leakage
if {[catch {
    foreach state {idle read write} {
        lassign [model_params::block_values $figures $blocks q $state fc] charge($state) total($state)
    }
} message]} {
    fail $message
}
if {[catch {
    foreach pattern {ones zeros} {
        set wave [model_params::read_wave [file join $dir sleep_$pattern.txt]]
        lassign [model_params::settled_blocks $wave $sleepers $sleep_from $settle::tolerance] \
            current($pattern) sum($pattern)
    }
    set wave [model_params::read_wave [file join $dir standby.txt]]
    lassign [model_params::settled_blocks $wave $blocks $standby_from $settle::tolerance] \
        current(standby) sum(standby)
} message]} {
    fail "idle.sp: $message"
}

set params [dict create \
    t_access_ns      [dict get $timing access] \
    t_hold_ns        [dict get $timing hold] \
    t_sleep_delay_ns [dict get $chains sleep_delay] \
    t_dis_delay_ns   [dict get $chains dis_delay] \
    t_dis_clear_ns   [dict get $chains dis_clear] \
    t_settle_ns      $settle \
    i_sleep_na       [expr {max($sum(ones), $sum(zeros))}] \
    i_standby_na     $sum(standby) \
    e_idle_pj        [model_params::energy_pj $total(idle) $vdd] \
    e_read_pj        [model_params::energy_pj $total(read) $vdd] \
    e_write_pj       [model_params::energy_pj [expr {$total(write) - $total(read)}] $vdd]]

foreach name {i_sleep_na i_standby_na e_idle_pj e_read_pj e_write_pj} {
    if {[dict get $params $name] <= 0} {
        fail [format "%s comes out at %.4g, which is not a supply draw" $name [dict get $params $name]]
    }
}

# ---------------------------------------------------------------- figures
dict for {stage delay} $read1 {
    puts [format "t_%s_ns = %.4f" $stage $delay]
}
dict for {stage delay} $read0 {
    puts [format "t_%s_ns = %.4f" $stage $delay]
}
puts [format "t_read1_ns = %.4f" [lindex [dict get $timing read1] 0]]
puts [format "t_read0_ns = %.4f" [lindex [dict get $timing read0] 0]]
puts "access from [dict get $timing access_bit], hold from [dict get $timing hold_bit]"
foreach state {idle read write} {
    dict for {block value} $charge($state) {
        puts [format "q_%s_%s_fc = %.3f" $block $state $value]
    }
}
foreach state {ones zeros standby} {
    set suffix [expr {$state eq "standby" ? "standby" : "sleep_$state"}]
    dict for {block value} $current($state) {
        puts [format "i_%s_%s_na = %.4f" $block $suffix $value]
    }
}
puts [format "i_sleep_ones_na = %.4f" $sum(ones)]
puts [format "i_sleep_zeros_na = %.4f" $sum(zeros)]
dict for {name value} $params {
    puts [format "%s = %.4f" $name $value]
}

if {[catch {model_params::write_params $paramfile $corner $vdd $temp $params} message]} {
    fail "cannot write $paramfile: $message"
}
puts "wrote $paramfile"
