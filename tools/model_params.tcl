# ============================================================================
# model_params.tcl  stage delays and parameters of the lobrf model
# ============================================================================

namespace eval model_params {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Parameters in file order, each with its decimals
    variable order {
        t_access_ns      3
        t_hold_ns        3
        t_sleep_delay_ns 3
        t_dis_delay_ns   3
        t_dis_clear_ns   3
        t_settle_ns      3
        i_sleep_na       2
        i_standby_na     2
        e_idle_pj        3
        e_read_pj        3
        e_write_pj       3
    }
}

# ---------------------------------------------------------------- figures
# Lines of the form "name = number", as the decks echo them. A line with a
# figure's form but no number is an error, because ngspice leaves the value
# out when the measurement behind it failed.
proc model_params::figures {text} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z]\w*) =(.*)$} [string trimright $line] -> name value]} continue
        set value [string trim $value]
        if {![regexp $number $value]} {
            error "figure $name has no number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name [expr {double($value)}]
    }
    return $found
}

proc model_params::merge_figures {args} {
    set merged [dict create]
    foreach part $args {
        dict for {name value} $part {
            if {[dict exists $merged $name]} {
                error "figure $name comes from two decks"
            }
            dict set merged $name $value
        }
    }
    return $merged
}

proc model_params::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "missing figure $name"
    }
    return [dict get $figures $name]
}

# ngspice goes on after most errors and a failed measurement, and still
# exits 0, so its log is searched for them.
proc model_params::log_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|failed!|aborted|timestep too small|fatal} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# ---------------------------------------------------------------- waveforms
# A wrdata file with one time column and a header line of vector names.
proc model_params::read_wave {path} {
    variable number
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path: the first line must name time and the vectors"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set last ""
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $line_number: [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $line_number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$last ne "" && $time <= $last} {
            error "$path line $line_number: time does not increase"
        }
        set last $time
        foreach name $names field $fields {
            dict lappend data $name [expr {double($field)}]
        }
    }
    if {[llength [dict get $data time]] < 2} {
        error "$path: fewer than two points"
    }
    return $data
}

proc model_params::trace {wave name} {
    if {![dict exists $wave $name]} {
        error "no vector $name in the waveform"
    }
    return [dict get $wave $name]
}

# The first time after from at which the vector passes level in the given
# direction (rise or fall), interpolated between the points around it.
proc model_params::crossing {wave name level direction from} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times [trace $wave time]
    set values [trace $wave $name]
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time <= $from} continue
        set before [expr {$sign * ([lindex $values [expr {$i - 1}]] - $level)}]
        set after  [expr {$sign * ([lindex $values $i] - $level)}]
        if {$before < 0 && $after >= 0} {
            set start [lindex $times [expr {$i - 1}]]
            set at [expr {$start - $before * ($time - $start) / ($after - $before)}]
            if {$at > $from} {
                return $at
            }
        }
    }
    error [format "%s never %ss through %.4g V after %.4g s" $name $direction $level $from]
}

# Value of a vector at a time, interpolated.
proc model_params::value_at {wave name at} {
    set times [trace $wave time]
    set values [trace $wave $name]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error [format "%.4g s is outside the waveform" $at]
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set time [lindex $times $i]
        if {$time >= $at} {
            set start [lindex $times [expr {$i - 1}]]
            set low [lindex $values [expr {$i - 1}]]
            set high [lindex $values $i]
            return [expr {$low + ($high - $low) * ($at - $start) / ($time - $start)}]
        }
    }
    return [lindex $values end]
}

# Half the supply at the end of the run, as the macro bench takes it.
proc model_params::half_supply {wave} {
    return [expr {[lindex [trace $wave v(vdd)] end] / 2.0}]
}

# ---------------------------------------------------------------- read path
# One read of one bit, whose clock edge is due at edge (s). A read of 1 runs
# clk to select, select to bitline and bitline to dout. A read of 0 leaves
# the bitline precharged, so dout falls as soon as the output latch opens,
# and runs clk to pclk and pclk to dout. dout must hold the other value at
# the clock edge and change first in the direction read, as the macro bench
# requires of every timed read. Returns a dict of stage delays in ns.
proc model_params::read_stages {wave edge value select bitline dout} {
    set half [half_supply $wave]
    set clock [crossing $wave v(clk) $half rise [expr {$edge - 0.5e-9}]]
    set held [value_at $wave v($dout) $clock]
    if {$value == 1} {
        set expected rise
        set other fall
        set stale [expr {$held > $half}]
    } elseif {$value == 0} {
        set expected fall
        set other rise
        set stale [expr {$held < $half}]
    } else {
        error "a read returns 0 or 1, not $value"
    }
    if {$stale} {
        error [format "%s already reads %d at the edge at %.4g s" $dout $value $edge]
    }
    set out [crossing $wave v($dout) $half $expected $clock]
    if {![catch {crossing $wave v($dout) $half $other $clock} wrong] && $wrong < $out} {
        error [format "%s %ss before it %ss after the edge at %.4g s" $dout $other $expected $edge]
    }
    if {$value == 1} {
        set rising [crossing $wave v($select) $half rise $clock]
        set falling [crossing $wave v($bitline) $half fall $rising]
        return [dict create \
            clk_rsel [expr {($rising - $clock) * 1e9}] \
            rsel_lbl [expr {($falling - $rising) * 1e9}] \
            lbl_dout [expr {($out - $falling) * 1e9}]]
    }
    set gate [crossing $wave v(pclk) $half rise $clock]
    return [dict create \
        clk_pclk [expr {($gate - $clock) * 1e9}] \
        pclk_dout [expr {($out - $gate) * 1e9}]]
}

proc model_params::path_ns {stages} {
    set total 0.0
    dict for {stage delay} $stages {
        if {$delay <= 0} {
            error [format "stage %s takes %.4g ns" $stage $delay]
        }
        set total [expr {$total + $delay}]
    }
    return $total
}

# reads: a list of {bit value stages}, one for each bit of each timed read.
# Access is the slowest path of any bit, and hold the fastest, since the
# model moves all eight bits of dout at once. The stages of the slowest
# read of each value are returned as well, each with its bit, and the bits
# that set the access and the hold.
proc model_params::access_hold {reads} {
    set slowest [dict create]
    set hold ""
    foreach read $reads {
        lassign $read bit value stages
        set path [path_ns $stages]
        if {![dict exists $slowest $value] || $path > [lindex [dict get $slowest $value] 0]} {
            dict set slowest $value [list $path $stages $bit]
        }
        if {$hold eq "" || $path < $hold} {
            set hold $path
            set hold_bit $bit
        }
    }
    foreach value {0 1} {
        if {![dict exists $slowest $value]} {
            error "no read of $value, so the worst of both cannot be taken"
        }
    }
    set worst [expr {[lindex [dict get $slowest 0] 0] > [lindex [dict get $slowest 1] 0] ? 0 : 1}]
    return [dict create \
        access     [lindex [dict get $slowest $worst] 0] \
        access_bit [lindex [dict get $slowest $worst] 2] \
        hold       $hold \
        hold_bit   $hold_bit \
        read0      [lrange [dict get $slowest 0] 0 1] \
        read1      [lrange [dict get $slowest 1] 0 1]]
}

# ---------------------------------------------------------------- header and sequencer
# Header turn-on at hdr rising through VDD/2 to VDDP within 5% of VDD.
proc model_params::settle_ns {wave from} {
    set half [half_supply $wave]
    set on [crossing $wave v(hdr) $half rise $from]
    set near [crossing $wave v(vddp) [expr {1.9 * $half}] rise $on]
    return [expr {($near - $on) * 1e9}]
}

# The sleep delay from the sleep pin, the discharge delay from sleep_q and
# the discharge clear, from sleep_q falling to dis_late falling.
proc model_params::chain_ns {wave clear_from delay_from} {
    set half [half_supply $wave]
    set sleep [crossing $wave v(sleep) $half rise $delay_from]
    set late [crossing $wave v(xseq.sleep_late) $half rise $sleep]
    set taken [crossing $wave v(xseq.sleep_q) $half rise $delay_from]
    set discharge [crossing $wave v(xseq.dis_late) $half rise $taken]
    set woken [crossing $wave v(xseq.sleep_q) $half fall $clear_from]
    set cleared [crossing $wave v(xseq.dis_late) $half fall $woken]
    return [dict create \
        sleep_delay [expr {($late - $sleep) * 1e9}] \
        dis_delay [expr {($discharge - $taken) * 1e9}] \
        dis_clear [expr {($cleared - $woken) * 1e9}]]
}

# ---------------------------------------------------------------- blocks
# blocks: a list of {name count meters}, where meters pairs each supply
# meter with its weight in one instance. A figure is named
# PREFIX_METER_STATE_UNIT, for example q_vqmd_read_fc. Returns the value of
# one instance of each block, and the sum over all instances.
proc model_params::block_values {figures blocks prefix state unit} {
    set values [dict create]
    set total 0.0
    foreach block $blocks {
        lassign $block name count meters
        set value 0.0
        foreach {meter weight} $meters {
            set value [expr {$value + $weight * [figure $figures ${prefix}_${meter}_${state}_$unit]}]
        }
        dict set values $name $value
        set total [expr {$total + $count * $value}]
    }
    return [list $values $total]
}

# ---------------------------------------------------------------- settled currents
# The trace of one block's supply current: the sum of its meters' currents,
# each with its weight.
proc model_params::block_trace {wave meters} {
    set sum {}
    foreach {meter weight} $meters {
        set values [trace $wave i($meter)]
        if {![llength $sum]} {
            set sum [lmap value $values {expr {$weight * $value}}]
        } else {
            set sum [lmap total $sum value $values {expr {$total + $weight * $value}}]
        }
    }
    return $sum
}

# blocks: a list of {name count meters}, as for block_values. Each block's
# current is settled over windows that double from from (s) to the end of
# the run, with tools/settle.tcl as for the macro's sleep current, and must
# come out a supply draw. Returns the current of one instance of each block
# in nA, and the sum over all instances.
proc model_params::settled_blocks {wave blocks from tolerance} {
    set bounds [settle::bounds $from [lindex [trace $wave time] end]]
    set values [dict create]
    set total 0.0
    foreach block $blocks {
        lassign $block name count meters
        dict set wave $name [block_trace $wave $meters]
        if {[catch {settle::settled $wave $name $bounds $tolerance} result]} {
            error "block $name: $result"
        }
        set current [expr {[dict get $result mean] * 1e9}]
        if {!($current > 0)} {
            error [format "block %s settles at %.4g nA, which is not a supply draw" $name $current]
        }
        dict set values $name $current
        set total [expr {$total + $count * $current}]
    }
    return [list $values $total]
}

# Energy in pJ of a charge in fC drawn from VDD.
proc model_params::energy_pj {charge_fc vdd} {
    return [expr {$charge_fc * $vdd * 1e-3}]
}

# ---------------------------------------------------------------- wire estimates
# Each capacitor of a deck that shares its name with an estimate of a level
# netlist must sit on the same net with the same value, so that the deck
# follows the levels.
proc model_params::capacitors {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(C\w+)\s+(\S+)\s+\S+\s+(\S+)} $line -> name net value]} {
            dict set found [string toupper $name] [list $net [string tolower $value]]
        }
    }
    return $found
}

proc model_params::estimate_errors {deck levels} {
    set wanted [capacitors $deck]
    set known [capacitors $levels]
    set bad {}
    dict for {name placed} $wanted {
        if {[dict exists $known $name] && [dict get $known $name] ne $placed} {
            lappend bad "$name is [join $placed { }] here and [join [dict get $known $name] { }] in the levels"
        }
    }
    return $bad
}

# ---------------------------------------------------------------- parameter file
proc model_params::decimal {value places} {
    if {![string is double -strict $value] || $value != $value
            || $value in {Inf -Inf}} {
        error "'$value' is not a finite number"
    }
    return [format %.${places}f $value]
}

proc model_params::params_text {name corner vdd temp params} {
    variable order
    set rule [string repeat = 76]
    set text "# $rule\n# $name  model parameters at corner $corner\n# $rule\n"
    append text [format "# Generated by scripts/model_blocks.tcl from block simulations at %s, %.2f V, %s C.\n" \
        $corner $vdd [expr {round($temp) == $temp ? int($temp) : $temp}]]
    append text [format "%-16s %s\n" corner $corner]
    append text [format "%-16s %s\n" vdd_v [decimal $vdd 2]]
    foreach {parameter places} $order {
        if {![dict exists $params $parameter]} {
            error "missing parameter $parameter"
        }
        append text [format "%-16s %s\n" $parameter [decimal [dict get $params $parameter] $places]]
    }
    dict for {parameter value} $params {
        if {![dict exists $order $parameter]} {
            error "unknown parameter $parameter"
        }
    }
    return $text
}

# A parameter file as a dict of name and value. The values of the names in
# words are words, and every other value a number.
proc model_params::read_params {path {words corner}} {
    variable number
    if {[catch {open $path} channel]} {
        error "$path: no such file"
    }
    set lines [split [read $channel] \n]
    close $channel
    set params [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "$path line $line_number: '$line' is not a name and a value"
        }
        lassign $line name value
        if {$name ni $words && ![regexp $number $value]} {
            error "$path line $line_number: $name is '$value', not a number"
        }
        dict set params $name $value
    }
    return $params
}

proc model_params::write_params {path corner vdd temp params} {
    set text [params_text [file tail $path] $corner $vdd $temp $params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
