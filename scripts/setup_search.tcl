# ============================================================================
# setup_search.tcl  setup and hold of every input class
# ============================================================================
# Run by signoff as a command bench: tclsh scripts/setup_search.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools setup_search.tcl]
source [file join $root tools command_bench.tcl]

proc fail {message} {
    puts stderr "setup_search: $message"
    exit 1
}

# ---------------------------------------------------------------- settings
# Times and offsets in ns. Each kind bisects its own bracket, and the search
# runs as many steps as the kind that needs most to get below its
# resolution, 1% of its limit. A step is one transient of each deck,
# holding one trial of every search. Each bracket leaves at least 0.2 ns
# around every figure measured at ss and ff, and a search that leaves its
# bracket gives no answer and fails the bench.
set brackets   {setup {-1.5 2.3} hold {-0.75 0.5}}
set resolution {setup 0.015 hold 0.005}
set delay    1.5
set edge     0.1
set period   10.0
set max_step 100p

# Clock of each deck: first trial edge and trial cycles. latches.sp is
# awake from its operating point, so its first edge only leaves room for the
# earliest setup change. sleep.sp powers up asleep with clk low and starts
# its trials asleep.
set clocks {
    latches {3.0 4}
    sleep   {1.0 6}
}

# Input latches of latches.sp: class, pin, stored node and the gate after
# it. Every stored node holds the complement of its pin.
set channels {
    raddr raddr0 xrdec.xl0.m xrdec.q0
    raddr raddr1 xrdec.xl1.m xrdec.q1
    raddr raddr2 xrdec.xl2.m xrdec.q2
    raddr raddr3 xrdec.xl3.m xrdec.q3
    raddr raddr4 xrdec.xl4.m xrdec.q4
    waddr waddr0 xwdec.xl0.m xwdec.q0
    waddr waddr1 xwdec.xl1.m xwdec.q1
    waddr waddr2 xwdec.xl2.m xwdec.q2
    waddr waddr3 xwdec.xl3.m xwdec.q3
    waddr waddr4 xwdec.xl4.m xwdec.q4
    we    we     xwdec.me    wen
    din   din0   xwrd0.la    xwrd0.lb
    din   din1   xwrd1.la    xwrd1.lb
    din   din2   xwrd2.la    xwrd2.lb
    din   din3   xwrd3.la    xwrd3.lb
    din   din4   xwrd4.la    xwrd4.lb
    din   din5   xwrd5.la    xwrd5.lb
    din   din6   xwrd6.la    xwrd6.lb
    din   din7   xwrd7.la    xwrd7.lb
}
set kinds {{setup rise} {setup fall} {hold rise} {hold fall}}

# Sleep is taken at once while clk is low and cleared only at a falling
# edge, so a rising sleep is sampled by the set window that the rising edge
# of clk closes, and a falling sleep by sleep_q at the falling edge. Each
# direction's setup and hold are taken against its own edge, with ready
# and hdr as the gates after sleep_q.
#
# The four trials share the one sequencer of sleep.sp, and each must find
# it in the state it needs whether the trial before passed or failed. A
# rising sleep that missed its window is set only at the next falling edge,
# so the falling trial after it waits a whole cycle more, where a sleep that
# falls before the edge still finds sleep_q set. A falling sleep that missed
# its edge clears sleep_q a cycle late, so the rising trial after it may
# come at the very edge where the macro wakes. Its checks read the same
# either way, because sleep_q decides them and ready rises within 1 ns of
# that edge. Every check comes before the sleep delay can set sleep_q from
# a change that the window missed.
# Fields: kind, direction, cycle, clock edge and checks.
set sleep_trials {
    {setup fall 0 fall {xseq.sleep_q 0 hdr 1}}
    {setup rise 2 rise {xseq.sleep_q 1 ready 0}}
    {hold  fall 3 fall {xseq.sleep_q 1 hdr 0}}
    {hold  rise 5 rise {xseq.sleep_q 0 ready 1}}
}

set cells {lobrf_decoder lobrf_seldrv lobrf_wrdrv lobrf_seq}

# ---------------------------------------------------------------- environment
if {[catch {
    command_bench::environment {SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} SIGNOFF_VDD
    set netlist [command_bench::netlist $env(SIGNOFF_NETLIST) $cells]
} message]} {
    fail $message
}
set vdd $env(SIGNOFF_VDD)
set dir [file normalize $env(SIGNOFF_DIR)]
if {[llength $argv]} {
    fail "usage: tclsh scripts/setup_search.tcl"
}

proc slurp {path} {
    if {[catch {command_bench::slurp $path} text]} {
        fail $text
    }
    return $text
}

set levels [slurp [file join $root spice lobrf.spice]]
foreach deck {latches sleep} {
    set stale [model_params::estimate_errors [slurp [file join $root bench setup $deck.sp]] $levels]
    if {[llength $stale]} {
        fail "bench/setup/$deck.sp is out of step with the levels: [join $stale {; }]"
    }
}

# latches.sp holds the sequencer's cells on clk, ready and pch in place of
# the sequencer, and they must still be the cells on those nets in the
# netlist.
if {[catch {
    set sequencer [setup_search::instances $netlist lobrf_seq]
    set used [lsort -unique [lmap instance $sequencer {lindex $instance 0}]]
    set stand_in [setup_search::instances [slurp [file join $root bench setup latches.sp]] ""]
    foreach net {clk ready pch} {
        set wanted [setup_search::loads $sequencer $net {}]
        set placed [setup_search::loads $stand_in $net $used]
        if {[llength $wanted] == 0 || $placed ne $wanted} {
            error "bench/setup/latches.sp has [join $placed {, }] on $net, and the sequencer [join $wanted {, }]"
        }
    }
} message]} {
    fail "sequencer stand-in: $message"
}

dict for {type bracket} $brackets {
    if {[catch {setup_search::steps_for {*}$bracket [dict get $resolution $type]} count]} {
        fail "$type bracket: $count"
    }
    lappend counts $count
}
set steps [tcl::mathfunc::max {*}$counts]

# ---------------------------------------------------------------- searches
# Each search has its deck, pin, trial and checks. A channel's kinds turn
# by one cycle from the channel before, so four cycles give every channel
# of every class all four kinds.
proc edge_time {deck cycle direction} {
    global clocks period
    set time [expr {[lindex [dict get $clocks $deck] 0] + $cycle * $period}]
    return [expr {$direction eq "rise" ? $time : $time + $period / 2.0}]
}

set searches [dict create]
set index [dict create]
foreach {class pin stored gate} $channels {
    dict incr index $class
    set channel [dict get $index $class]
    for {set turn 0} {$turn < [llength $kinds]} {incr turn} {
        set cycle [expr {($turn + $channel) % [lindex [dict get $clocks latches] 1]}]
        lassign [lindex $kinds $turn] type direction
        set trial [dict create edge [edge_time latches $cycle rise] edge_direction rise \
            kind $type direction $direction offset 0]
        set level [setup_search::captured $trial]
        dict set searches [list $class $pin $type $direction] [dict create \
            deck latches pin $pin trial $trial \
            checks [list $stored [expr {!$level}] $gate $level] \
            state [setup_search::start {*}[dict get $brackets $type]]]
    }
}
foreach row $sleep_trials {
    lassign $row type direction cycle clock checks
    set trial [dict create edge [edge_time sleep $cycle $clock] edge_direction $clock \
        kind $type direction $direction offset 0]
    dict set searches [list sleep sleep $type $direction] [dict create \
        deck sleep pin sleep trial $trial checks $checks \
        state [setup_search::start {*}[dict get $brackets $type]]]
}

# ---------------------------------------------------------------- stimulus
# Trials of one deck at the searches' midpoints, in time order.
proc deck_trials {deck} {
    global searches
    set trials {}
    dict for {key search} $searches {
        if {[dict get $search deck] ne $deck} continue
        set trial [dict get $search trial]
        dict set trial offset [setup_search::midpoint [dict get $search state]]
        lappend trials [list [setup_search::change_time $trial] $key $trial]
    }
    return [lsort -real -index 0 $trials]
}

proc source_points {initial steps} {
    global edge vdd
    return [setup_search::pwl $initial $steps $edge $vdd]
}

# Vectors of one deck: the supply, the pins and every checked node.
proc deck_probes {deck} {
    global searches
    set probes {v(vdd) v(clk)}
    dict for {key search} $searches {
        if {[dict get $search deck] ne $deck} continue
        lappend probes v([dict get $search pin])
        foreach {node level} [dict get $search checks] {
            lappend probes v($node)
        }
    }
    return [lsort -unique $probes]
}

# The commands of one step: every source's waveform, the transient and the
# waveform file. Returns the commands and the trials by key.
proc step_commands {deck} {
    global clocks period delay max_step
    lassign [dict get $clocks $deck] first cycles
    set clock {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend clock [list [edge_time $deck $cycle rise] 1] [list [edge_time $deck $cycle fall] 0]
    }
    set sources [dict create clk [source_points 0 $clock]]
    set trials [dict create]
    set pins [dict create]
    set stop 0.0
    foreach entry [deck_trials $deck] {
        lassign $entry time key trial
        dict set trials $key $trial
        dict lappend pins [lindex $key 1] $trial
        set check [setup_search::check_time $trial $delay]
        set stop [expr {$check > $stop ? $check : $stop}]
    }
    if {$deck eq "sleep"} {
        dict set sources sleep [source_points 1 [setup_search::sequence_steps 1 [dict get $pins sleep]]]
    } else {
        dict for {pin list} $pins {
            lassign [setup_search::window_steps $list $period] initial steps
            dict set sources $pin [source_points $initial $steps]
        }
    }
    set commands {}
    dict for {pin points} $sources {
        lappend commands "compose w_$pin values $points" "alter @v$pin\[pwl\] = w_$pin"
    }
    lappend commands [format "tran 20p %.4fn 0 %s" [expr {$stop + 0.2}] $max_step] \
        "wrdata ${deck}_wave.txt [join [deck_probes $deck]]" "destroy all"
    return [list $commands $trials]
}

# ---------------------------------------------------------------- ngspice
# Each deck stays loaded in one ngspice in pipe mode, so its netlist is
# expanded once for all the steps. A marker echoed after the commands ends
# each exchange.
proc session_open {deck} {
    global root dir
    set pipe [open |[list ngspice -p [file join $root bench setup $deck.sp] 2>@1] r+]
    fconfigure $pipe -buffering line
    set log [open [file join $dir $deck.log] w]
    return [list $pipe $log]
}

proc session_send {session commands marker} {
    set pipe [lindex $session 0]
    foreach command $commands {
        puts $pipe $command
    }
    puts $pipe "echo $marker"
}

proc session_collect {session marker deck} {
    lassign $session pipe log
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {$line eq $marker} {
            flush $log
            set bad [model_params::log_errors [join $lines \n]]
            if {[llength $bad]} {
                fail "$deck.sp: [lindex $bad 0]; see $deck.log"
            }
            return $lines
        }
        lappend lines $line
    }
    fail "ngspice ended during $deck.sp; see $deck.log"
}

proc session_close {session deck} {
    lassign $session pipe log
    puts $pipe quit
    flush $pipe
    while {[gets $pipe line] >= 0} {
        puts $log $line
    }
    close $log
    if {[catch {close $pipe} message]} {
        fail "ngspice exited badly on $deck.sp: $message"
    }
}

# ngspice starts in the run folder with the options signoff gives its own
# decks, so every file a deck writes lands there.
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
puts $init "set norefvalue"
puts $init "set numdgt=10"
puts $init "set ngbehavior=hsa"
close $init
cd $dir

# ---------------------------------------------------------------- search
# Both decks stay loaded, and each step runs them one after the other,
# because signoff already runs a job a core and sizes its jobs by one deck's
# memory.
set decks {latches sleep}

set sessions [dict create]
foreach deck $decks {
    dict set sessions $deck [session_open $deck]
    session_send [dict get $sessions $deck] [list "set wr_singlescale" "set wr_vecnames" \
        "save [join [deck_probes $deck]]"] @@loaded
    session_collect [dict get $sessions $deck] @@loaded $deck
}

proc finish_step {deck step trials} {
    global searches delay
    if {[catch {model_params::read_wave ${deck}_wave.txt} wave]} {
        fail "$deck.sp step $step: $wave"
    }
    set vdd [expr {2 * [model_params::half_supply $wave]}]
    dict for {key trial} $trials {
        set search [dict get $searches $key]
        if {[catch {
            set pass [setup_search::settled $wave \
                [setup_search::check_time $trial $delay] [dict get $search checks] $vdd]
            set measured [setup_search::pin_offset $wave $trial [dict get $search pin]]
        } message]} {
            fail "$deck.sp step $step, $key: $message"
        }
        dict set search state [setup_search::record [dict get $search state] \
            [dict get $trial offset] $pass $measured]
        dict set searches $key $search
    }
}

for {set step 1} {$step <= $steps} {incr step} {
    foreach deck $decks {
        if {[catch {step_commands $deck} built]} {
            fail "$deck.sp step $step: $built"
        }
        lassign $built commands trials($deck)
        session_send [dict get $sessions $deck] $commands @@step$step
        session_collect [dict get $sessions $deck] @@step$step $deck
        finish_step $deck $step $trials($deck)
    }
}
dict for {deck session} $sessions {
    session_close $session $deck
}

# ---------------------------------------------------------------- figures
# Every class's setup and hold are the worst over its bits and both
# directions. The table lists every search.
set table [open [file join $dir setup_searches.txt] w]
puts $table [format "%-6s %-7s %-5s %-4s %8s %8s %8s" class pin kind dir low high pin_ns]
set pairs {}
set errors {}
dict for {key search} $searches {
    lassign $key class pin type direction
    set state [dict get $search state]
    if {[catch {setup_search::answer $state} answer]} {
        lappend errors "$key: $answer"
        set shown none
    } else {
        lappend pairs ${type}_${class}_ns $answer ${type}_${class}_${direction}_ns $answer
        set shown [format %.4f $answer]
    }
    puts $table [format "%-6s %-7s %-5s %-4s %8.4f %8.4f %8s" $class $pin $type $direction \
        [dict get $state low] [dict get $state high] $shown]
}
close $table
if {[llength $errors]} {
    fail "[lindex $errors 0] (and [expr {[llength $errors] - 1}] more); see setup_searches.txt"
}

set worst [setup_search::worst $pairs]
foreach class {raddr waddr din we sleep} {
    foreach type {setup hold} {
        set name ${type}_${class}_ns
        if {![dict exists $worst $name]} {
            fail "no search gave $name"
        }
        puts [format "%s = %.4f" $name [dict get $worst $name]]
        foreach direction {rise fall} {
            set name ${type}_${class}_${direction}_ns
            puts [format "%s = %.4f" $name [dict get $worst $name]]
        }
    }
}
