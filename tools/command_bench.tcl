# ============================================================================
# command_bench.tcl  run environment of a signoff command bench
# ============================================================================

namespace eval command_bench {}

# ---------------------------------------------------------------- environment
# names must be set, numbers must be numbers, the header and netlist must be
# readable and the run folder a folder.
proc command_bench::environment {names numbers} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; the script runs as a signoff command bench"
        }
    }
    foreach name $numbers {
        if {![string is double -strict $env($name)]} {
            error "$name is '$env($name)', not a number"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {$name in $names && ![file readable $env($name)]} {
            error "$name names $env($name), which cannot be read"
        }
    }
    if {"SIGNOFF_DIR" in $names && ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $env(SIGNOFF_DIR) is not a folder"
    }
}

proc command_bench::slurp {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- netlist
# The bench's cell key decides what the netlist holds, and the sequencer
# comes through an .include of its own, so the includes are read too.
proc command_bench::netlist {path cells} {
    set netlist [slurp $path]
    foreach {line include} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?} $netlist] {
        if {![file readable $include]} {
            error "the netlist includes $include, which cannot be read"
        }
        append netlist \n [slurp $include]
    }
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
            error "subcircuit $cell is not in $path; list it in the bench's cell key"
        }
    }
    return $netlist
}
