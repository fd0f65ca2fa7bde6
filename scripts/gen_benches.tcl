# ============================================================================
# gen_benches.tcl  writes the whole-macro testbench decks
# ============================================================================
# Usage: tclsh scripts/gen_benches.tcl
# Writes bench/macro.sp, bench/fast.sp, bench/power.sp, bench/sleep.sp and
# bench/paths.sp, which are committed. Each deck drives the pins of lobrf
# through 1 kOhm with 100 ps edges and loads each output with 20 fF.

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------- settings
set edge       0.1   ;# ns, input and clock edges
set setup      1.5   ;# ns, inputs valid before a rising edge
set hold       0.5   ;# ns, inputs held after a rising edge
set late       1.0   ;# ns, plain inputs change after a rising edge
set sample     0.1   ;# ns, dout sampled before the next rising edge
set ready_at   0.3   ;# ns, ready sampled before its rising edge

set pattern    0x5A
set inverse    0xA5

# ---------------------------------------------------------------- schedule
# A schedule is a list of rising edges. Each edge is a dict with
#   rise, fall  clock edges (ns)
#   ready       1 where the sequencer must have ready high at this edge
#   we waddr din raddr   the operation presented at this edge
#   wake        time of the sleep release whose first read this is
#   quiet       1 where no select may rise between this edge and the next
# Sleep is a separate list of {time level} changes.

proc op {args} { dict merge {we 0 waddr 0 din 0 raddr 0 ready 0} $args }

proc bit {value index} { expr {($value >> $index) & 1} }

# ---------------------------------------------------------------- pwl
proc pwl_add {listName time value} {
    upvar $listName points
    global edge
    set last [lindex $points end]
    if {$last == $value} return
    lappend points [format %.3fn $time] $last [format %.3fn [expr {$time + $edge}]] $value
}

proc pwl_line {name node points} {
    set out "V$name ${node}_src 0 pwl(0 [lindex $points 1]"
    foreach {time level} [lrange $points 2 end] { append out "\n+ $time $level" }
    append out ")\n"
    append out "R$name ${node}_src $node 1k\n"
    return $out
}

# Levels in a pwl are words: 0 or the supply parameter.
proc level {b} { expr {$b ? "{vdd}" : "0"} }

# Window mode: the value is valid from setup before an edge to hold after
# it and is the complement in between, so both bounds are exercised.
proc input_points {edges key width index mode} {
    global setup hold late
    set first [dict get [lindex $edges 0] $key]
    set points [list 0 [level [bit $first $index]]]
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        set now  [dict get [lindex $edges $k] rise]
        set here [bit [dict get [lindex $edges $k] $key] $index]
        if {$k + 1 < $count} {
            set next_rise [dict get [lindex $edges [expr {$k + 1}]] rise]
            set next      [bit [dict get [lindex $edges [expr {$k + 1}]] $key] $index]
        } else {
            set next_rise [expr {$now + 10}]
            set next      $here
        }
        if {$mode eq "window"} {
            pwl_add points [expr {$now + $hold}] [level [expr {!$here}]]
            pwl_add points [expr {$next_rise - $setup}] [level $next]
        } else {
            pwl_add points [expr {$now + $late}] [level $next]
        }
    }
    return $points
}

proc clock_points {edges} {
    set points [list 0 0]
    foreach e $edges {
        pwl_add points [dict get $e rise] "{vdd}"
        pwl_add points [dict get $e fall] 0
    }
    return $points
}

proc sleep_points {changes} {
    set points [list 0 [level [lindex $changes 0 1]]]
    foreach change [lrange $changes 1 end] {
        lassign $change time value
        pwl_add points $time [level $value]
    }
    return $points
}

# ---------------------------------------------------------------- stimulus
proc stimulus {edges sleep mode ramp} {
    set out "* ---------------------------------------------------------------- supply\n"
    append out "VDD VDD 0 pwl(0 0 ${ramp}n {vdd})\n"
    append out "VSS VSS 0 0\n"
    append out "\n* ---------------------------------------------------------------- clock and sleep\n"
    append out [pwl_line clk clk [clock_points $edges]]
    append out [pwl_line sleep sleep [sleep_points $sleep]]
    append out "\n* ---------------------------------------------------------------- inputs\n"
    foreach {key width pin} {raddr 5 raddr waddr 5 waddr din 8 din we 1 we} {
        for {set i 0} {$i < $width} {incr i} {
            set node [expr {$width == 1 ? $pin : "$pin$i"}]
            append out [pwl_line $node $node [input_points $edges $key $width $i $mode]]
        }
    }
    append out "\n* ---------------------------------------------------------------- macro\n"
    append out "XDUT clk raddr0 raddr1 raddr2 raddr3 raddr4 waddr0 waddr1 waddr2 waddr3 waddr4\n"
    append out "+ din0 din1 din2 din3 din4 din5 din6 din7 we sleep\n"
    append out "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready VDD VSS lobrf\n"
    for {set b 0} {$b < 8} {incr b} { append out "CDOUT$b dout$b 0 20f\n" }
    append out "CREADY ready 0 20f\n"
    return $out
}

# ---------------------------------------------------------------- checks
# Expected contents follow the schedule: a write lands at an edge where ready
# is designed high. A read is checked at the next rising edge, and dout must
# hold its last read at every edge that performed no read.
proc checks {edges} {
    global sample ready_at
    set memory [dict create]
    set held ""
    set out "let errors = 0\nlet tacc = 0\nlet twake = 0\n"
    set count [llength $edges]
    for {set k 0} {$k < $count - 1} {incr k} {
        set e    [lindex $edges $k]
        set now  [dict get $e rise]
        set next [dict get [lindex $edges [expr {$k + 1}]] rise]
        set read [dict get $e raddr]
        set data [expr {[dict exists $memory $read] ? [dict get $memory $read] : ""}]
        set exp  [dict get $e ready]

        append out "\n* edge $k at $now ns\n"
        append out "meas tran r$k find v(ready) at=[expr {$now - $ready_at}]n\n"
        append out "let rdy = r$k gt vh\n"
        if {$exp} { append out "let errors = errors + (rdy eq 0)\n" }
        for {set b 0} {$b < 8} {incr b} {
            append out "meas tran d${k}_$b find v(dout$b) at=[expr {$next - $sample}]n\n"
        }
        # read performed: compare with the word read
        if {$data ne ""} {
            append out "let miss = 0\n"
            for {set b 0} {$b < 8} {incr b} {
                append out "let miss = miss + ((d${k}_$b gt vh) ne [bit $data $b])\n"
            }
            append out "let errors = errors + rdy * (miss gt 0)\n"
        }
        # no read performed: dout holds
        if {$held ne ""} {
            append out "let drift = 0\n"
            for {set b 0} {$b < 8} {incr b} {
                append out "let drift = drift + ((d${k}_$b gt vh) ne [bit $held $b])\n"
            }
            append out "let errors = errors + (1 - rdy) * (drift gt 0)\n"
        }
        # access and wake time of a read that toggles every bit
        if {$exp && $data ne "" && $held ne "" && ($data ^ $held) == 0xFF} {
            append out "if rdy * (miss eq 0)\n"
            append out "  meas tran k$k when v(clk)=\$&vh td=${now}n rise=1\n"
            append out "  let last = 0\n"
            for {set b 0} {$b < 8} {incr b} {
                append out "  meas tran c${k}_$b when v(dout$b)=\$&vh td=${now}n cross=1\n"
                append out "  let last = max(last, c${k}_$b)\n"
            }
            append out "  let tacc = max(tacc, last - k$k)\n"
            if {[dict exists $e wake]} {
                append out "  meas tran s$k when v(sleep)=\$&vh td=[expr {[dict get $e wake] - 0.5}]n fall=1\n"
                append out "  let twake = max(twake, last - s$k)\n"
            }
            append out "else\n"
            append out "  let tacc = 1e-6\n"
            if {[dict exists $e wake]} { append out "  let twake = 1e-6\n" }
            append out "end\n"
        } elseif {[dict exists $e wake]} {
            error "edge $k: a first read after wake must toggle every bit"
        }
        # no select may rise in a quiet cycle
        if {[dict exists $e quiet]} {
            for {set w 0} {$w < 32} {incr w} {
                foreach bank {rsel wsel} {
                    append out "meas tran q${k}_$bank$w max v(xdut.$bank$w) from=${now}n to=${next}n\n"
                    append out "let errors = errors + (q${k}_$bank$w gt 0.2 * vh * 2)\n"
                }
            }
        }
        if {$exp} {
            if {$data ne ""} { set held $data } else { set held "" }
            if {[dict get $e we]} { dict set memory [dict get $e waddr] [dict get $e din] }
        }
    }
    append out "\necho \"errors = \$&errors\"\n"
    append out "let t_access_ns = tacc * 1e9\n"
    append out "echo \"t_access_ns = \$&t_access_ns\"\n"
    return $out
}

# VDDP drop over every cycle that performs operations, and the peak supply
# current around every release of the header.
proc supply_figures {edges} {
    set out "let gap = v(vdd) - v(xdut.vddp)\nlet draw = -i(vdd)\nlet drop = 0\nlet surge = 0\n"
    set count [llength $edges]
    for {set k 0} {$k < $count - 1} {incr k} {
        set e [lindex $edges $k]
        set next [dict get [lindex $edges [expr {$k + 1}]] rise]
        if {[dict get $e ready]} {
            append out "meas tran g$k max gap from=[dict get $e rise]n to=${next}n\n"
            append out "let drop = max(drop, g$k)\n"
        }
        if {[dict exists $e quiet]} {
            set from [dict get [lindex $edges [expr {$k - 1}]] rise]
            append out "meas tran u$k max draw from=${from}n to=${next}n\n"
            append out "let surge = max(surge, u$k)\n"
        }
    }
    append out "let vddp_drop_mv = drop * 1000\necho \"vddp_drop_mv = \$&vddp_drop_mv\"\n"
    append out "let i_inrush_ma = surge * 1000\necho \"i_inrush_ma = \$&i_inrush_ma\"\n"
    return $out
}

proc save_list {extra} {
    set nodes {vdd clk sleep ready v(xdut.vddp) i(vdd)}
    for {set b 0} {$b < 8} {incr b} { lappend nodes dout$b }
    return "save [join [concat $nodes $extra] { }]\n"
}

proc write_deck {name title text} {
    global root
    set rule "* [string repeat = 76]"
    set handle [open [file join $root bench $name.sp] w]
    puts -nonewline $handle "$title\n$rule\n* $name.sp  [lindex [split $title :] 1]\n$rule\n"
    puts -nonewline $handle "* Generated by scripts/gen_benches.tcl; edit the script, not this deck.\n\n"
    puts -nonewline $handle ".include spice/lobrf_array.spice\n.include spice/lobrf.spice\n\n"
    puts -nonewline $handle $text
    puts -nonewline $handle ".end\n"
    close $handle
}

proc all_selects {} {
    set nodes {}
    for {set w 0} {$w < 32} {incr w} { lappend nodes v(xdut.rsel$w) v(xdut.wsel$w) }
    return $nodes
}

# ---------------------------------------------------------------- macro
# Power-up asleep with clk low, wake, four writes and reads, a sleep with the
# clock stopped high, a wake whose first cycle must do nothing, a second round
# of writes and reads, a sleep with the clock stopped low for 200 ns, and a
# wake with sleep falling 1.5 ns before an edge.
proc macro_schedule {} {
    global pattern inverse
    set p $pattern
    set n $inverse
    set e {}
    set t 20.0
    # first wake
    lappend e [op rise $t fall [expr {$t+5}] raddr 21]
    set t [expr {$t + 10}]
    lappend e [op rise $t fall [expr {$t+5}] raddr 21 quiet 1]
    set t [expr {$t + 10}]
    # first round: w0 = P, w31 = ~P, w10 = P, w21 = ~P
    foreach {we wa din ra} [list 1 0 $p 21  1 31 $n 0  1 10 $p 31  1 21 $n 10  0 0 0 21] {
        lappend e [op rise $t fall [expr {$t+5}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + 10}]
    }
    # clock stopped high for 40 ns after the last read; sleep rises meanwhile
    set stop [expr {$t - 10}]
    lset e end [dict replace [lindex $e end] fall [expr {$stop + 40}]]
    set t [expr {$stop + 45}]
    set sleep1 [expr {$stop + 1}]
    lappend e [op rise $t fall [expr {$t+5}] raddr 0]
    set wake1 [expr {$t + 1}]
    set t [expr {$t + 10}]
    # awake edge: its operation is dropped, and this stray write must not land
    lappend e [op rise $t fall [expr {$t+5}] we 1 waddr 10 din $n raddr 10 quiet 1]
    set t [expr {$t + 10}]
    # second round: reads alternate P and ~P; writes flip every word
    set first [llength $e]
    foreach {we wa din ra} [list 1 31 $p 0  1 0 $n 21  1 21 $p 10  1 10 $n 0  0 0 0 31  0 0 0 10] {
        lappend e [op rise $t fall [expr {$t+5}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + 10}]
    }
    lset e $first [dict merge [lindex $e $first] [dict create wake $wake1]]
    set sleep2 [expr {$t - 10 + 1}]
    # entry edge, then the clock stops low for 200 ns
    lappend e [op rise $t fall [expr {$t+5}] raddr 21]
    set t [expr {$t + 205}]
    # wake with sleep falling 1.5 ns before an edge
    set wake2 [expr {$t - 1.5}]
    lappend e [op rise $t fall [expr {$t+5}] raddr 21]
    set t [expr {$t + 10}]
    lappend e [op rise $t fall [expr {$t+5}] raddr 21 quiet 1]
    set t [expr {$t + 10}]
    foreach {we wa din ra} [list 1 31 $n 21  0 0 0 31] {
        lappend e [op rise $t fall [expr {$t+5}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + 10}]
    }
    set first [expr {[llength $e] - 2}]
    lset e $first [dict merge [lindex $e $first] [dict create wake $wake2]]
    lappend e [op rise $t fall [expr {$t+5}] raddr 31]
    set sleep [list {0 1} [list [expr {20 + 1}] 0] [list $sleep1 1] [list $wake1 0] [list $sleep2 1] [list $wake2 0]]
    return [list $e $sleep]
}

lassign [macro_schedule] edges sleep
set stop [expr {[dict get [lindex $edges end] rise] + 2}]
set text [stimulus $edges $sleep window 2]
append text "\n.tran 20p ${stop}n 0 200p\n\n.control\n"
append text [save_list [all_selects]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n"
append text [checks $edges]
append text "let t_wake_ns = twake * 1e9\necho \"t_wake_ns = \$&t_wake_ns\"\n"
append text [supply_figures $edges]
append text ".endc\n"
write_deck macro "lobrf macro bench: pattern across two sleep and wake cycles" $text

# ---------------------------------------------------------------- short schedules
# Power-up asleep, release one nanosecond after the first edge, ready at the
# third; the list of operations starts at the third edge.
proc short_schedule {period operations} {
    set half [expr {$period / 2.0}]
    set e {}
    set t 20.0
    lappend e [op rise $t fall [expr {$t + $half}]]
    set t [expr {$t + $period}]
    lappend e [op rise $t fall [expr {$t + $half}] quiet 1]
    set t [expr {$t + $period}]
    foreach {we wa din ra} $operations {
        lappend e [op rise $t fall [expr {$t + $half}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + $period}]
    }
    lappend e [op rise $t fall [expr {$t + $half}]]
    return [list $e [list {0 1} {21 0}]]
}

set p $pattern
set n $inverse

# ---------------------------------------------------------------- fast
set period [expr {1000.0 / 150}]
lassign [short_schedule $period [list 1 0 $p 21  1 31 $n 0  1 10 $p 31  1 21 $n 10  0 0 0 21  0 0 0 0  0 0 0 31]] edges sleep
set stop [expr {[dict get [lindex $edges end] rise] + 2}]
set text [stimulus $edges $sleep window 2]
append text "\n.tran 20p ${stop}n 0 200p\n\n.control\n"
append text [save_list [all_selects]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n"
append text [checks $edges]
append text ".endc\n"
write_deck fast "lobrf fast bench: the macro pattern at 150 MHz" $text

# ---------------------------------------------------------------- power
# A read and a write every cycle; data, write and read addresses all toggle.
lassign [short_schedule 10.0 [list 1 0 $p 31  1 31 $n 0  1 0 $p 31  1 31 $n 0]] edges sleep
set from [dict get [lindex $edges 2] rise]
set to   [dict get [lindex $edges end] rise]
set text [stimulus $edges $sleep plain 2]
append text "\n.tran 20p [expr {$to + 1}]n 0 200p\n\n.control\n"
append text [save_list [all_selects]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n"
append text [checks $edges]
append text "meas tran supply avg i(vdd) from=${from}n to=${to}n\n"
append text "let p_active_mw = -supply * 2 * vh * 1000\n"
append text "echo \"p_active_mw = \$&p_active_mw\"\n"
append text ".endc\n"
write_deck power "lobrf power bench: a read and a write every cycle" $text

# ---------------------------------------------------------------- sleep
# One edge to turn the discharge on, then the clock stays low.
set edges [list [op rise 20.0 fall 25.0]]
set text [stimulus $edges {{0 1}} plain 2]
append text "\n.tran 100p 400n 0 500p\n\n.control\n"
append text [save_list {}]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n"
append text "meas tran leak avg i(vdd) from=200n to=400n\n"
append text "let i_sleep_na = -leak * 1e9\n"
append text "echo \"i_sleep_na = \$&i_sleep_na\"\n"
append text "meas tran vddp_sleep max v(xdut.vddp) from=200n to=400n\n"
append text "let vddp_sleep_mv = vddp_sleep * 1000\n"
append text "echo \"vddp_sleep_mv = \$&vddp_sleep_mv\"\n"
append text "let dout_changes = 0\n"
for {set b 0} {$b < 8} {incr b} {
    append text "meas tran h$b find v(dout$b) at=30n\n"
    append text "meas tran f$b find v(dout$b) at=400n\n"
    append text "let dout_changes = dout_changes + ((h$b gt vh) ne (f$b gt vh))\n"
}
append text "echo \"dout_changes = \$&dout_changes\"\n"
append text ".endc\n"
write_deck sleep "lobrf sleep bench: supply current asleep, clock stopped low" $text

# ---------------------------------------------------------------- paths
# Back-to-back writes down one even column with toggling data, and reads of
# the words just written. The races are taken at edge 4 (a read of a 1 in bit
# 0 from word 2, row 1 of column 0) and edge 3 (the write of word 2).
lassign [short_schedule 10.0 [list 1 0 $p 21  1 2 $n 0  1 4 $p 2  1 6 $n 4  0 0 0 6]] edges sleep
set stop [expr {[dict get [lindex $edges end] rise] + 2}]
set read  [dict get [lindex $edges 4] rise]
set write [dict get [lindex $edges 3] rise]
set cell  xdut.xarr.xc0_0.x1
set text [stimulus $edges $sleep window 2]
append text "\n.tran 20p ${stop}n 0 200p\n\n.control\n"
append text [save_list [concat [all_selects] [list v(xdut.pchb) v($cell.n) v(xdut.wle) \
    v(xdut.pclk) v(xdut.rdec29) v(xdut.xmrg0.en) v(xdut.xmrg0.nd)]]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\nlet top = 2 * vh\n"
append text "let hi = 0.75 * top\nlet lo = 0.2 * top\nlet near = 0.8 * top\n"
append text [checks $edges]
append text [string map [list @READ@ $read @WRITE@ $write @CELL@ $cell] {
* precharge off before the upper device conducts
meas tran pch_off when v(xdut.pchb)=$&hi td=@READ@n rise=1
meas tran upper_on when v(@CELL@.n)=$&lo td=@READ@n rise=1
let m_pch_off_ps = (upper_on - pch_off) * 1e12
echo "m_pch_off_ps = $&m_pch_off_ps"

* precharge on only after the read select is below threshold
meas tran sel_off when v(xdut.rsel2)=$&lo td=@READ@n fall=1
meas tran pch_on when v(xdut.pchb)=$&hi td=@READ@n fall=1
let m_pch_on_ps = (pch_on - sel_off) * 1e12
echo "m_pch_on_ps = $&m_pch_on_ps"

* write latches reopen only after the write select is below threshold
meas tran wsel_off when v(xdut.wsel2)=$&lo td=@WRITE@n fall=1
meas tran wle_open when v(xdut.wle)=$&vh td=@WRITE@n fall=1
let m_write_hold_ps = (wle_open - wsel_off) * 1e12
echo "m_write_hold_ps = $&m_write_hold_ps"

* output latch closed before the NAND output falls
meas tran latch_shut when v(xdut.xmrg0.en)=$&vh td=@READ@n fall=1
meas tran nand_fall when v(xdut.xmrg0.nd)=$&near td=@READ@n fall=1
let m_latch_ps = (nand_fall - latch_shut) * 1e12
echo "m_latch_ps = $&m_latch_ps"

* the address that enters when the read latches reopen (the complement of
* word 2, held outside the setup and hold window) decodes after the domino
* foot is off
meas tran foot_off when v(xdut.pclk)=$&lo td=@READ@n fall=1
meas tran next_dec when v(xdut.rdec29)=$&lo td=@READ@n rise=1
let m_decode_ps = (next_dec - foot_off) * 1e12
echo "m_decode_ps = $&m_decode_ps"

let t_read_ns = t_access_ns
echo "t_read_ns = $&t_read_ns"
}]
append text ".endc\n"
write_deck paths "lobrf paths bench: read path delay and race margins" $text
