# ============================================================================
# crossed_table.tcl  tables of the crossed-corner bench figures
# ============================================================================
# Usage: tclsh scripts/crossed_table.tcl CONFIG RUN_FOLDER...
# Each RUN_FOLDER is the --out folder of one signoff sim call. Figures come
# from each run's run.log and, for a bench with a post script, its post.log.
# A bench that did not run or did not print a figure shows as such. A bench
# may be listed twice, for two tables of its figures.

proc fail {message} {
    puts stderr "crossed_table: $message"
    exit 1
}

set figures {
    noise   {nm_vdd}
    droop   {droop_mv}
    write   {write_margin_ns write_errors}
    decoder {errors t_rsel_ns t_wsel_ns}
    header  {t_ramp_ns i_inrush_ma vddp_drop_mv t_discharge_ns i_leak_na}
    macro   {errors t_access_ns t_hold_ns t_wake_ns t_ready_ns}
    macro   {m_pch_off_ps m_pch_on_ps m_write_hold_ps m_latch_ps m_decode_ps}
}

if {[llength $argv] < 2} {fail "usage: tclsh scripts/crossed_table.tcl CONFIG RUN_FOLDER..."}
set runs [lassign $argv config]

# corners in the order of the configuration
if {![file isfile $config]} {fail "$config: no such file"}
set channel [open $config]
set corners [regexp -all -inline -line {^name\s*=\s*"([^"]+)"} [read $channel]]
close $channel
set corners [lmap {whole name} $corners {set name}]
if {[llength $corners] == 0} {fail "$config names no corner"}

# figures printed as name = number
proc read_figures {path} {
    set channel [open $path]
    set found [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    close $channel
    return $found
}

foreach run $runs {
    if {![file isdirectory [file join $run spec]]} {fail "$run has no spec folder"}
    foreach {bench names} $figures {
        set folder [file join $run spec $bench]
        if {![file isdirectory $folder]} continue
        puts "\n| $bench | [join $names { | }] |"
        puts "|[string repeat ---| [expr {[llength $names] + 1}]]"
        foreach corner $corners {
            set log [file join $folder $corner run.log]
            if {![file isdirectory [file join $folder $corner]]} continue
            set found [dict create]
            if {[file isfile $log]} { set found [read_figures $log] }
            set post [file join $folder $corner post.log]
            if {[file isfile $post]} { set found [dict merge $found [read_figures $post]] }
            set cells {}
            foreach name $names {
                if {[dict exists $found $name]} {
                    lappend cells [format %.4g [dict get $found $name]]
                } elseif {[file isfile $log]} {
                    lappend cells "not printed"
                } else {
                    lappend cells "no run"
                }
            }
            puts "| $corner | [join $cells { | }] |"
        }
    }
}
