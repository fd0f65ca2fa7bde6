# ============================================================================
# lobrf_seq_reports.tcl  figures read from the sequencer flow's reports
# ============================================================================

namespace eval flow_reports {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc flow_reports::read_file {path} {
    if {![file isfile $path]} {error "$path: no such file"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- timing
# Every path of an OpenSTA report_checks report, as {margin start end}. Each
# path must be of the corner and path type asked for, and its verdict must
# agree with the sign of its slack. A path into a latch that borrows time is
# reported with zero slack, so its margin is the latch's largest borrow less
# the borrow it takes, unless it fails even so. Every other path's margin is
# its slack.
proc flow_reports::paths {path corner type} {
    variable number
    set paths {}
    set current {}
    set borrowing {}
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        set where "$path line $line_number"
        if {$line eq "No paths found."} {
            error "$path: no paths found"
        } elseif {[regexp {^Startpoint: (.+)$} $line -> start]} {
            if {[dict size $current] > 0} {error "$where: the path before has no slack"}
            if {[dict size $borrowing] > 0} {error "$where: the path before has no whole borrow"}
            set current [dict create start $start]
        } elseif {[regexp {^Endpoint: (.+)$} $line -> end]} {
            if {![dict exists $current start]} {error "$where: endpoint without a startpoint"}
            dict set current end $end
        } elseif {[regexp {^Path Type: (\S+)} $line -> found]} {
            if {$found ne $type} {error "$where: path type $found, expected $type"}
            dict set current type $found
        } elseif {[regexp {^Corner: (\S+)} $line -> found]} {
            if {$found ne $corner} {error "$where: corner $found, expected $corner"}
            dict set current corner $found
        } elseif {[regexp {^(\S+)\s+\S+\s+time borrowed from endpoint$} $line -> borrow]} {
            if {![dict exists $current end]} {error "$where: borrow of a path without its endpoint"}
            if {![regexp $number $borrow]} {error "$where: borrow '$borrow' is not a number"}
            dict set current borrow [expr {double($borrow)}]
        } elseif {[regexp {^(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> slack verdict]} {
            foreach key {end type corner} {
                if {![dict exists $current $key]} {error "$where: slack of a path without its $key"}
            }
            if {![regexp $number $slack]} {error "$where: slack '$slack' is not a number"}
            if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
                error "$where: slack $slack marked $verdict"
            }
            set margin [expr {double($slack)}]
            if {[dict exists $current borrow] && [dict get $current borrow] > 0} {
                set borrowing [dict create taken [dict get $current borrow] slack $margin]
            }
            lappend paths [list $margin [dict get $current start] [dict get $current end]]
            set current {}
        } elseif {[regexp {^(max|actual) time borrow\s+(\S+)$} $line -> kind value]} {
            if {[dict size $borrowing] == 0} {error "$where: $kind time borrow of a path that borrows nothing"}
            if {![regexp $number $value]} {error "$where: $kind borrow '$value' is not a number"}
            dict set borrowing $kind [expr {double($value)}]
            if {[dict exists $borrowing max] && [dict exists $borrowing actual]} {
                if {abs([dict get $borrowing actual] - [dict get $borrowing taken]) > 1e-4} {
                    error "$where: actual borrow [dict get $borrowing actual] against [dict get $borrowing taken] on the path"
                }
                set left [expr {[dict get $borrowing max] - [dict get $borrowing actual]}]
                if {[dict get $borrowing slack] >= 0} {
                    lset paths end 0 $left
                }
                set borrowing {}
            }
        }
    }
    if {[dict size $current] > 0} {error "$path: the last path has no slack"}
    if {[dict size $borrowing] > 0} {error "$path: the last path has no whole borrow"}
    if {[llength $paths] == 0} {error "$path: no path"}
    return $paths
}

# The least slack over the corners given as {corner report ...}, as
# {slack corner start end}
proc flow_reports::worst_slack {type reports} {
    set worst {}
    foreach {corner path} $reports {
        foreach found [paths $path $corner $type] {
            lassign $found slack start end
            if {[llength $worst] == 0 || $slack < [lindex $worst 0]} {
                set worst [list $slack $corner $start $end]
            }
        }
    }
    return $worst
}

# ---------------------------------------------------------------- violations
# Markers of the detailed router's DRC report, which is empty when clean
proc flow_reports::router_markers {path} {
    set markers 0
    set boxes 0
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match "violation type:*" $line]} {
            incr markers
        } elseif {[string match "bbox = *" $line]} {
            incr boxes
            if {$boxes > $markers} {error "$path line $line_number: box without a violation type"}
        } elseif {![regexp {^(srcs|comment|congestion information):} $line]} {
            error "$path line $line_number: unexpected line: $line"
        }
    }
    if {$boxes != $markers} {error "$path: $markers violations but $boxes boxes"}
    return $markers
}

# Items of a KLayout report database
proc flow_reports::klayout_items {path} {
    set text [read_file $path]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "$path: not a whole KLayout report database"
    }
    if {![regexp {<items>.*</items>|<items/>} $text]} {error "$path: no items section"}
    return [regexp -all {<item>} $text]
}

# Net violations from check_antennas (ANT-0002) in an OpenROAD log
proc flow_reports::antenna_nets {path} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} [read_file $path]]
    if {[llength $found] != 2} {
        error "$path: [expr {[llength $found] / 2}] antenna summaries, expected 1"
    }
    return [lindex $found 1]
}

# Rows of an OpenSTA report_check_types -violators report, which is empty
# when clean
proc flow_reports::electrical_violations {path} {
    set rows 0
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""
                || [regexp {^(max|min) (slew|capacitance|fanout)$} $line]
                || [regexp {^Pin\s+Limit\s} $line]
                || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp {^\S+\s.*\(VIOLATED\)$} $line]} {
            error "$path line $line_number: unexpected line: $line"
        }
        incr rows
    }
    return $rows
}

# ---------------------------------------------------------------- netlist
# Kit delay cells of every drive strength in the module's netlist
proc flow_reports::delay_cells {path module} {
    set text [read_file $path]
    if {![regexp "(^|\n)module $module\\M.*\nendmodule" $text]} {
        error "$path: no whole module $module"
    }
    return [regexp -all -line {^\s*sky130_fd_sc_hd__clkdlybuf4s50_\d+\s+\S+\s*\(} $text]
}

# ---------------------------------------------------------------- figures
# files: setup_CORNER, hold_CORNER and electrical_CORNER for each corner,
# router, klayout, antenna and netlist. The result holds the figures in
# print order and the lines that explain them.
proc flow_reports::figures {files corners module} {
    foreach type {setup hold} path_type {max min} {
        set reports {}
        foreach corner $corners {
            lappend reports $corner [dict get $files ${type}_$corner]
        }
        set worst($type) [worst_slack $path_type $reports]
    }

    set counts [dict create \
        router  [router_markers [dict get $files router]] \
        klayout [klayout_items [dict get $files klayout]] \
        antenna [antenna_nets [dict get $files antenna]]]
    foreach corner $corners {
        dict set counts electrical_$corner [electrical_violations [dict get $files electrical_$corner]]
    }
    set violations [tcl::mathop::+ {*}[dict values $counts]]

    set figures [list \
        setup_slack_ns [format %.4f [lindex $worst(setup) 0]] \
        hold_slack_ns  [format %.4f [lindex $worst(hold) 0]] \
        violations     $violations \
        delay_cells    [delay_cells [dict get $files netlist] $module]]

    set notes {}
    foreach type {setup hold} {
        lassign $worst($type) slack corner start end
        lappend notes [format "worst %s slack %.4f ns at %s, from %s to %s" $type $slack $corner $start $end]
    }
    set parts {}
    dict for {name count} $counts {lappend parts "$name $count"}
    lappend notes "violations by source: [join $parts {, }]"
    return [dict create figures $figures notes $notes]
}
