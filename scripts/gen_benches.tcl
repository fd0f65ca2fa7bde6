# ============================================================================
# gen_benches.tcl  writes the whole-macro testbench decks
# ============================================================================
# Usage: tclsh scripts/gen_benches.tcl
# Writes bench/macro.sp, bench/fast.sp, bench/power.sp, bench/sleep.sp and
# bench/model_ref.sp, which are committed. Each deck drives the pins of
# lobrf through 1 kOhm with 100 ps edges and loads each output with 20 fF.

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
# A ramp of 0 gives a steady supply, for a deck with initial contents.
proc stimulus {edges sleep mode ramp} {
    set out "* ---------------------------------------------------------------- supply\n"
    if {$ramp > 0} {
        append out "VDD VDD 0 pwl(0 0 ${ramp}n {vdd})\n"
    } else {
        append out "VDD VDD 0 {vdd}\n"
    }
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
# is designed high. Each edge becomes one row of a cycle table in the deck,
# and one loop of the control language checks every row:
#   edge_t     rising edge (s)
#   next_t     next rising edge, where dout is sampled just before (s)
#   ready_exp  level ready must have just before the edge
#   dout_exp   word dout must show before the next edge, 256 where unknown
#   timed      1 where every bit toggles, so access and hold are measured
#   wake_t     sleep release whose first read this is, 0 for none (s)
#   woke       1 at the edge where ready rises after a wake
#   quiet      1 where no select may rise before the next edge
#   active_end end of the window for the VDDP drop (s): the next edge, 10 ns
#              on, or 3 ns after sleep rises in the cycle, because the sleep
#              delay keeps the header on for at least 3.9 ns after that
# memory holds the words known before the first edge and held the word
# dout starts with, for a deck with initial contents.
# compose reads a list of numbers as one expression, so no entry may be
# negative: -1 -1 would be read as -2.
proc cycle_table {edges sleep {memory {}} {held 256}} {
    set columns {edge_t next_t ready_exp dout_exp timed wake_t woke quiet active_end}
    foreach column $columns { set $column {} }
    set previous_ready 0
    set count [llength $edges]
    for {set k 0} {$k < $count - 1} {incr k} {
        set e    [lindex $edges $k]
        set now  [dict get $e rise]
        set next [dict get [lindex $edges [expr {$k + 1}]] rise]
        set read [dict get $e raddr]
        set on   [dict get $e ready]
        set data [expr {$on && [dict exists $memory $read] ? [dict get $memory $read] : 256}]
        if {$on} { set shown $data } else { set shown $held }
        set toggles [expr {$on && $data < 256 && $held < 256 && ($data ^ $held) == 0xFF}]
        if {[dict exists $e wake] && !$toggles} {
            error "edge $k: a first read after wake must toggle every bit"
        }
        set rises [expr {!$previous_ready && $on ? 1 : 0}]

        lappend edge_t    [format %.6ge-9 $now]
        lappend next_t    [format %.6ge-9 $next]
        lappend ready_exp $on
        lappend dout_exp  [expr {$shown}]
        lappend timed     $toggles
        lappend wake_t    [expr {[dict exists $e wake] ? [format %.6ge-9 [dict get $e wake]] : 0}]
        lappend woke      0
        lappend quiet     [expr {[dict exists $e quiet] ? 1 : 0}]
        set stop [expr {min($next, $now + 10)}]
        foreach change [lrange $sleep 1 end] {
            lassign $change time level
            if {$level && $time > $now && $time < $stop} { set stop [expr {min($stop, $time + 3)}] }
        }
        lappend active_end [format %.6ge-9 $stop]
        # ready rises after the edge before the first ready edge
        if {$rises && $k > 0} { lset woke end-1 1 }

        if {$on} {
            set held $shown
            if {[dict get $e we]} { dict set memory [dict get $e waddr] [dict get $e din] }
        }
        set previous_ready $on
    }
    set out "* ---------------------------------------------------------------- cycle table\n"
    foreach column $columns {
        append out [format "compose %-9s values [join [set $column] { }]\n" $column]
    }
    return $out
}

proc selects {} {
    set names {}
    foreach bank {rsel wsel} {
        for {set w 0} {$w < 32} {incr w} { lappend names $bank$w }
    }
    return $names
}

# dword is dout as a number, so one find compares all eight bits.
proc checks {edges sleep {memory {}} {held 256}} {
    global sample ready_at
    set word {}
    for {set b 0} {$b < 8} {incr b} { lappend word "[expr {1 << $b}] * (v(dout$b) gt vh)" }
    set out [cycle_table $edges $sleep $memory $held]
    append out "\nlet dword = [join $word { + }]\n"
    append out "let gap = v(vdd) - v(xdut.vddp)\nlet draw = -i(vdd)\n"
    append out [string map [list @SAMPLE@ $sample @READY@ $ready_at @SELECTS@ [selects]] {
* ---------------------------------------------------------------- checks
let errors = 0
let tacc = 0
let thold = 1
let twake = 0
let tready = 0
let drop = 0
let surge = 0
let k = 0
while k < length(edge_t)
  let t = edge_t[k]
  let tn = next_t[k]
  let t_look = t - @READY@e-9
  let t_sample = tn - @SAMPLE@e-9
  let t_from = t - 0.5e-9
  let expected = dout_exp[k]

  * ready before the edge, dout before the next edge
  meas tran ready_level find v(ready) at=$&t_look
  let ready_seen = ready_level gt vh
  let errors = errors + (ready_seen ne ready_exp[k])
  meas tran shown find dword at=$&t_sample
  if expected lt 256
    let errors = errors + (shown ne expected)
  end

  * access and hold of a correct read that toggles every bit
  if timed[k]
    if (shown eq expected) * ready_seen
      meas tran clk_at when v(clk)=$&vh td=$&t_from rise=1
      let first = 1
      let last = 0
      foreach bit 0 1 2 3 4 5 6 7
        meas tran bit_at when v(dout$bit)=$&vh td=$&clk_at cross=1
        let first = min(first, bit_at)
        let last = max(last, bit_at)
      end
      let tacc = max(tacc, last - clk_at)
      let thold = min(thold, first - clk_at)
      if wake_t[k] gt 0
        let t_release = wake_t[k] - 0.5e-9
        meas tran release_at when v(sleep)=$&vh td=$&t_release fall=1
        let twake = max(twake, last - release_at)
      end
    else
      let tacc = 1e-6
      let thold = 0
      if wake_t[k] gt 0
        let twake = 1e-6
      end
    end
  end

  * ready's delay and the header's inrush at the edge ready rises from
  if woke[k]
    meas tran clk_at when v(clk)=$&vh td=$&t_from rise=1
    meas tran ready_up when v(ready)=$&vh td=$&clk_at rise=1
    let tready = max(tready, ready_up - clk_at)
    let t_before = t - 10e-9
    meas tran draw_peak max draw from=$&t_before to=$&tn
    let surge = max(surge, draw_peak)
  end

  * VDDP drop in every cycle that performs operations
  if ready_exp[k]
    let t_end = active_end[k]
    meas tran gap_peak max gap from=$&t to=$&t_end
    let drop = max(drop, gap_peak)
  end

  * no select rises in a cycle that must do nothing
  if quiet[k]
    foreach sel @SELECTS@
      meas tran sel_peak max v(xdut.$sel) from=$&t to=$&tn
      let errors = errors + (sel_peak gt 0.4 * vh)
    end
  end
  let k = k + 1
end
}]
    return $out
}

# Every written cell must hold full rails on its storage nodes at the end,
# so a storage supply that does not reach the cells cannot pass on charge
# alone, and the bit that the schedule's last write to its word stored.
# Word w, bit b lies in cell w/2 of column 2b + w%2, simulated as the
# column's extraction (x0.q becomes x0_q).
proc storage_checks {edges probes} {
    set contents [dict create]
    foreach e $edges {
        if {[dict get $e ready] && [dict get $e we]} {
            dict set contents [dict get $e waddr] [dict get $e din]
        }
    }
    set nodes {}
    set bits {}
    foreach probe $probes {
        lassign $probe word b
        if {![dict exists $contents $word]} { error "word $word is probed but never written" }
        set cell [storage_cell $word $b]
        lappend nodes ${cell}_q ${cell}_qb
        lappend bits [bit [dict get $contents $word] $b]
    }
    set out "\n* ---------------------------------------------------------------- storage levels\n"
    append out "* Nodes come in pairs, q then qb of one cell, and stored_exp holds each\n"
    append out "* cell's bit.\n"
    append out "compose stored_exp values [join $bits { }]\n"
    append out "let split_min = 2 * vh\nlet pair_start = 1\nlet pair = 0\n"
    append out "foreach node [join $nodes { }]\n"
    append out {  let level = v(xdut.xarr.$node)
  let final = level[length(level) - 1]
  if pair_start
    let held = final
    let pair_start = 0
  else
    let split_min = min(split_min, abs(held - final))
    let errors = errors + ((held gt final) ne stored_exp[pair])
    let pair = pair + 1
    let pair_start = 1
  end
end
let errors = errors + (split_min lt 1.8 * vh)
let storage_split_vdd = split_min / (2 * vh)
echo "storage_split_vdd = $&storage_split_vdd"
}
    return $out
}

proc storage_cell {word b} {
    return "xc${b}_[expr {$word % 2}].x[expr {$word / 2}]"
}

# ---------------------------------------------------------------- initial contents
# Initial conditions on every storage node and output latch. Word w, bit b
# lies in cell w/2 of column 2b + w%2. Words missing from contents hold 0,
# one and zero are the levels of a stored 1 and 0, and latch is the word
# dout starts with. A deck with initial contents starts with a steady supply
# and uic: the operating point of the powered macro does not converge
# (dynamic gmin stepping ran for over 8 minutes at tt), and a ramped supply
# would lose the contents. The other nodes settle within the first 20 ns.
proc contents_ic {contents latch {one "{vdd}"} {zero 0}} {
    set out "\n* ---------------------------------------------------------------- initial contents\n"
    for {set b 0} {$b < 8} {incr b} {
        foreach half {0 1} {
            set nodes {}
            for {set row 0} {$row < 16} {incr row} {
                set word [expr {2 * $row + $half}]
                set value [expr {[dict exists $contents $word] ? [dict get $contents $word] : 0}]
                set cell xdut.xarr.xc${b}_$half.x$row
                lassign [expr {[bit $value $b] ? [list $one $zero] : [list $zero $one]}] q qb
                lappend nodes "v(${cell}_q)=$q v(${cell}_qb)=$qb"
            }
            append out ".ic [join [lrange $nodes 0 3] { }]\n"
            foreach first {4 8 12} {
                append out "+ [join [lrange $nodes $first [expr {$first + 3}]] { }]\n"
            }
        }
    }
    for {set b 0} {$b < 8} {incr b} {
        lassign [expr {[bit $latch $b] ? [list $one $zero] : [list $zero $one]}] la lb
        append out ".ic v(xdut.xmrg$b.la)=$la v(xdut.xmrg$b.lb)=$lb\n"
    }
    return $out
}

proc report {names} {
    set scale {t_access_ns {tacc 1e9} t_hold_ns {thold 1e9} t_wake_ns {twake 1e9}
        t_ready_ns {tready 1e9} vddp_drop_mv {drop 1e3} i_inrush_ma {surge 1e3}}
    set out "\necho \"errors = \$&errors\"\n"
    foreach name $names {
        lassign [dict get $scale $name] vector factor
        append out "let $name = $vector * $factor\necho \"$name = \$&$name\"\n"
    }
    return $out
}

# VDDP must be empty before each sleep release, so every wake starts from
# the state that a frame leaves behind.
proc empty_checks {times} {
    set out "\n* ---------------------------------------------------------------- empty VDDP\n"
    append out "compose release_t values [join [lmap t $times {format %.6ge-9 $t}] { }]\n"
    append out {let vddp_left = 0
let k = 0
while k < length(release_t)
  let t = release_t[k] - 0.5e-9
  meas tran left find v(xdut.vddp) at=$&t
  let vddp_left = max(vddp_left, left)
  let k = k + 1
end
let errors = errors + (vddp_left gt 0.1 * vh)
let vddp_asleep_mv = vddp_left * 1e3
echo "vddp_asleep_mv = $&vddp_asleep_mv"
}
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
    return [lmap name [selects] {string cat v(xdut. $name )}]
}

# ---------------------------------------------------------------- macro
# Power-up asleep with clk low, wake, two writes and a read, a sleep entered
# and left while the clock is stopped high, a wake whose first cycle must do
# nothing, the race edge between two reads, a sleep risen 1.5 ns before an
# edge whose operation must be dropped, the clock stopped low, and a wake
# released just past a falling edge with the clock running, the latest
# release relative to the first read. Every read after the first toggles
# every bit, each read after a wake shows a write that must have landed or
# one that must have been dropped, and the storage checks show the last
# write to every word.
set asleep_low 60   ;# ns, clock stopped low in the second sleep
proc macro_schedule {} {
    global pattern inverse asleep_low
    set p $pattern
    set n $inverse
    set e {}
    set t 20.0
    # first wake
    lappend e [op rise $t fall [expr {$t+5}] raddr 21]
    set t [expr {$t + 10}]
    lappend e [op rise $t fall [expr {$t+5}] raddr 21 quiet 1]
    set t [expr {$t + 10}]
    # first round: w10 = P, w0 = ~P, and w10 read back
    foreach {we wa din ra} [list 1 10 $p 21  1 0 $n 10] {
        lappend e [op rise $t fall [expr {$t+5}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + 10}]
    }
    # clock stopped high for 70 ns after the last read. Sleep rises 1 ns in,
    # outlasts the sleep and discharge delays and the discharge itself, and
    # falls 5 ns before the clock resumes with a falling edge.
    set stop [expr {$t - 10}]
    set resume [expr {$stop + 70}]
    lset e end [dict replace [lindex $e end] fall $resume]
    set sleep1 [expr {$stop + 1}]
    set wake1 [expr {$resume - 5}]
    set t [expr {$resume + 5}]
    # awake edge: its operation is dropped, and this stray write must not land
    lappend e [op rise $t fall [expr {$t+5}] we 1 waddr 10 din $n raddr 10 quiet 1]
    set t [expr {$t + 10}]
    # second round: the retained ~P of w0, the P of w10 that the stray write
    # left, and the race edge, which reads ~P from w0 and writes w10 after
    # a cycle that writes w21 and reads w10. The first read after each wake
    # comes with a write, which loads VDDP as the slowest read sees it.
    set first1 [llength $e]
    foreach {we wa din ra} [list 1 31 $p 0  1 21 $p 10  1 10 $n 0] {
        lappend e [op rise $t fall [expr {$t+5}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + 10}]
    }
    lset e $first1 [dict merge [lindex $e $first1] [dict create wake $wake1]]
    set races [dict get [lindex $e end] rise]
    # sleep rises 1.5 ns before this edge, so its write of w21 and its read
    # of w31 are dropped whole, while w31 is the address that the race edge's
    # read latches take when they reopen; the clock then stops low
    set sleep2 [expr {$t - 1.5}]
    lappend e [op rise $t fall [expr {$t+5}] we 1 waddr 21 din $n raddr 31 quiet 1]
    set t [expr {$t + 5 + $asleep_low}]
    # the clock resumes while asleep, and sleep falls just past a falling
    # edge, so sleep_q clears only at the next one
    set wake2 [expr {$t + 5.3}]
    foreach step {1 2 3} {
        lappend e [op rise $t fall [expr {$t+5}] raddr 21 quiet 1]
        set t [expr {$t + 10}]
    }
    # w21 still holds P, because the write at the sleep edge was dropped,
    # and w10 the ~P of the race edge
    foreach {we wa din ra} [list 1 31 $n 21  0 0 0 10] {
        lappend e [op rise $t fall [expr {$t+5}] ready 1 we $we waddr $wa din $din raddr $ra]
        set t [expr {$t + 10}]
    }
    lset e end-1 [dict merge [lindex $e end-1] [dict create wake $wake2]]
    # the last edge only bounds the last read's sample; the run stops at it
    lappend e [op rise $t fall [expr {$t+5}] raddr 21]
    set sleep [list {0 1} [list [expr {20 + 1}] 0] [list $sleep1 1] [list $wake1 0] [list $sleep2 1] [list $wake2 0]]
    return [list $e $sleep [list $wake1 $wake2] $races]
}

# The five races of the read and write paths, at the read of a 1 in bit 0
# from w0 (row 0 of column 0) and the write of w10 at the same edge. Each is
# taken at 0.2 VDD for a falling select or a rising upper-device gate, 0.75
# VDD for pchb and 0.5 VDD for a latch enable.
proc race_checks {at} {
    return [string map [list @AT@ $at @CELL@ xdut.xarr.xc0_0.x0] {
* ---------------------------------------------------------------- races
let top = 2 * vh
let hi = 0.75 * top
let lo = 0.2 * top
let near = 0.8 * top

* precharge off before the upper device conducts
meas tran pch_off when v(xdut.pchb)=$&hi td=@AT@n rise=1
meas tran upper_on when v(@CELL@_n)=$&lo td=@AT@n rise=1
let m_pch_off_ps = (upper_on - pch_off) * 1e12
echo "m_pch_off_ps = $&m_pch_off_ps"

* precharge on only after the read select is below threshold
meas tran sel_off when v(xdut.rsel0)=$&lo td=@AT@n fall=1
meas tran pch_on when v(xdut.pchb)=$&hi td=@AT@n fall=1
let m_pch_on_ps = (pch_on - sel_off) * 1e12
echo "m_pch_on_ps = $&m_pch_on_ps"

* write latches reopen only after the write select is below threshold
meas tran wsel_off when v(xdut.wsel10)=$&lo td=@AT@n fall=1
meas tran wle_open when v(xdut.wle)=$&vh td=@AT@n fall=1
let m_write_hold_ps = (wle_open - wsel_off) * 1e12
echo "m_write_hold_ps = $&m_write_hold_ps"

* output latch closed before the NAND output falls
meas tran latch_shut when v(xdut.xmrg0.en)=$&vh td=@AT@n fall=1
meas tran nand_fall when v(xdut.xmrg0.nd)=$&near td=@AT@n fall=1
let m_latch_ps = (nand_fall - latch_shut) * 1e12
echo "m_latch_ps = $&m_latch_ps"

* the address that enters when the read latches reopen (w31, the
* complement of w0) decodes after the domino foot is off
meas tran foot_off when v(xdut.pclk)=$&lo td=@AT@n fall=1
meas tran next_dec when v(xdut.rdec31)=$&lo td=@AT@n rise=1
let m_decode_ps = (next_dec - foot_off) * 1e12
echo "m_decode_ps = $&m_decode_ps"
}]
}

lassign [macro_schedule] edges sleep releases races
set stop [format %.3f [dict get [lindex $edges end] rise]]
set text [stimulus $edges $sleep window 2]
append text "\n.tran 20p ${stop}n 0 200p\n\n.control\n"
set probes {{0 0} {0 7} {10 0} {10 7} {21 0} {21 7} {31 0} {31 7}}
set written [lmap probe $probes {storage_cell {*}$probe}]
append text [save_list [concat [all_selects] [lmap c $written {string cat v(xdut.xarr. $c _q)}] \
    [lmap c $written {string cat v(xdut.xarr. $c _qb)}] \
    {v(xdut.pchb) v(xdut.xarr.xc0_0.x0_n) v(xdut.wle) v(xdut.pclk) v(xdut.rdec31) v(xdut.xmrg0.en) v(xdut.xmrg0.nd)}]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n\n"
append text [checks $edges $sleep]
append text [empty_checks $releases]
append text [storage_checks $edges $probes]
append text [race_checks $races]
append text [report {t_access_ns t_hold_ns t_wake_ns t_ready_ns vddp_drop_mv i_inrush_ma}]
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
# Three writes, each read back in the next cycle, the last two reads
# toggling every bit. The last edge only bounds the last read's sample.
set period [expr {1000.0 / 150}]
lassign [short_schedule $period [list 1 0 $p 21  1 31 $n 0  1 10 $p 31  0 0 0 10]] edges sleep
set stop [format %.3f [dict get [lindex $edges end] rise]]
set text [stimulus $edges $sleep window 2]
append text "\n.tran 20p ${stop}n 0 200p\n\n.control\n"
append text [save_list [all_selects]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n\n"
append text [checks $edges $sleep]
append text [report {t_access_ns t_hold_ns}]
append text ".endc\n"
write_deck fast "lobrf fast bench: writes and reads at 150 MHz" $text

# ---------------------------------------------------------------- power
# A read and a write every cycle, with alternating data and addresses.
# The four written words start with the complement of what is written, so
# every write of the window flips all eight cells, and every read toggles
# dout. The window runs over the four operations' cycles. A fifth operation
# is presented in the last of them, as in a steady stream, and runs after
# the window; the last edge bounds its read's sample.
set contents [dict create 0 $n 31 $p 10 $n 21 $p]
lassign [short_schedule 10.0 [list 1 0 $p 10  1 31 $n 0  1 10 $p 31  1 21 $n 10  1 0 $p 21]] edges sleep
set from [dict get [lindex $edges 2] rise]
set to   [dict get [lindex $edges end-1] rise]
set stop [dict get [lindex $edges end] rise]
set text [stimulus $edges $sleep plain 0]
append text [contents_ic $contents $p]
append text [string map [list @STOP@ $stop] {
* Gear integration: with the trapezoidal rule the supply current swings by
* about +/-115 uA on every step in the quiet part of each cycle, and the
* average reads 0.8% high.
.option method=gear
.tran 20p @STOP@n 0 200p uic

.control
}]
append text [save_list [all_selects]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n\n"
append text [checks $edges $sleep $contents $p]
append text [report {}]
append text "meas tran supply avg i(vdd) from=${from}n to=${to}n\n"
append text "let p_active_mw = -supply * 2 * vh * 1000\n"
append text "echo \"p_active_mw = \$&p_active_mw\"\n"
append text ".endc\n"
write_deck power "lobrf power bench: a read and a write every cycle" $text

# ---------------------------------------------------------------- sleep
# The cells and output latches hold all 1s, then all 0s, from initial
# conditions, and the second run takes them again after alterparam and
# reset. One edge, then the clock stays low. tools/settle.tcl reads the two
# current files and prints the settled current of each pattern. 256 us keeps
# a doubling window in hand, because at tt the 0s first agree within 1.9%,
# in the window from 64 to 128 us. Once asleep nothing switches, so the
# step cap is 1 us; the edge and the discharge still take the short steps
# that their breakpoints and truncation error call for.
set sleep_end  256
set sleep_cap  1u
set sleep_grid 4    ;# us, end of a 100 ns grid of breakpoints
set ones [dict create]
for {set w 0} {$w < 32} {incr w} { dict set ones $w 0xFF }
set edges [list [op rise 20.0 fall 25.0]]
set text [stimulus $edges {{0 1}} plain 0]
append text [contents_ic $ones 0xFF "{stored * vdd}" "{(1 - stored) * vdd}"]
append text ".param stored=1\n"
append text "\n* The first settling windows (1 to 2 us and 2 to 4 us) need several samples\n"
append text "* each, which the 1 us cap alone would not give. This source only adds\n"
append text "* breakpoints every 100 ns up to [set sleep_grid] us.\n"
set grid {}
for {set k 1} {$k <= 10 * $sleep_grid} {incr k} { lappend grid [format %gu [expr {$k / 10.0}]] 0 }
append text "Vgrid grid 0 pwl(0 0"
foreach {time level} $grid {
    if {[string length [lindex [split $text \n] end]] > 68} { append text "\n+" }
    append text " $time $level"
}
append text ")\nRgrid grid 0 1k\n"
append text [string map [list @END@ $sleep_end @CAP@ $sleep_cap] {
* With the trapezoidal rule the current of an ideal supply rings on every
* step, and an average of it keeps a residue that moves with the step cap.
.option method=gear
.tran 1n @END@u 0 @CAP@ uic

.control
}]
append text [save_list {}]
append text [string map [list @END@ $sleep_end] {set wr_vecnames
set wr_singlescale
let vddp_max = 0
let dout_changes = 0
let k = 0
foreach pattern ones zeros
  if k gt 0
    alterparam stored=0
    reset
  end
  run
  let vh = v(vdd)[length(v(vdd)) - 1] / 2
  let i_drawn = -i(vdd)
  wrdata sleep_{$pattern}.dat i_drawn

  * VDDP off and dout unchanged while asleep
  meas tran vddp_peak max v(xdut.vddp) from=1u to=@END@u
  let vddp_max = max(vddp_max, vddp_peak)
  foreach bit 0 1 2 3 4 5 6 7
    meas tran held find v(dout$bit) at=30n
    meas tran kept find v(dout$bit) at=@END@u
    let dout_changes = dout_changes + ((held gt vh) ne (kept gt vh))
  end
  let k = k + 1
end
let vddp_sleep_mv = vddp_max * 1000
echo "vddp_sleep_mv = $&vddp_sleep_mv"
echo "dout_changes = $&dout_changes"
.endc
}]
write_deck sleep "lobrf sleep bench: settled supply current asleep, clock stopped low" $text

# ---------------------------------------------------------------- model reference
# The model's reference read: the wake and three reads, each toggling every
# bit. The cells and the output latches start with known contents, so the
# first read after the wake, the slowest, is timed too. It is run by
# scripts/model_bench.tcl, which puts the corner's models and cells ahead of
# it, and its waveforms are the datasheet's read and wake plots.
set contents [dict create 0 $p 10 $p 21 $n]
lassign [short_schedule 10.0 [list 1 10 $n 0  1 21 $p 10  0 0 0 21]] edges sleep
lset edges 2 [dict merge [lindex $edges 2] [dict create wake 21.0]]
set stop [expr {[dict get [lindex $edges end] rise] + 2}]
set text [stimulus $edges $sleep window 0]
append text [contents_ic $contents $n]
append text "\n.tran 20p ${stop}n 0 200p uic\n\n.control\n"
append text [save_list [all_selects]]
append text "run\nlet vh = v(vdd)\[length(v(vdd)) - 1\] / 2\n\n"
append text [checks $edges $sleep $contents $n]
append text [report {t_access_ns t_hold_ns}]
append text "wrdata model_ref.dat v(clk) v(sleep) v(ready) v(xdut.vddp) v(dout0) v(dout1)\n"
append text ".endc\n"
write_deck model_ref "lobrf model reference: a short read of the whole macro" $text
