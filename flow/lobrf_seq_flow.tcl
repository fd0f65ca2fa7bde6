# ============================================================================
# lobrf_seq_flow.tcl  stock OpenROAD flow and sign-off figures of lobrf_seq
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lobrf_seq_reports.tcl]

set build   [file join $root build flow]
set work    [file join $build orfs]
set reports [file join $build reports]
set corners {slow fast}
set cores   2

proc fail {message} {
    puts stderr "lobrf_seq_flow: $message"
    exit 1
}

# Each tool's output goes to its own log, so that stdout holds only the
# figures and the lines that explain them.
proc run {log args} {
    global build
    if {[catch {exec {*}$args > [file join $build $log] 2>@1} message]} {
        fail "[lindex $args 0] failed, see build/flow/$log: [lindex [split $message \n] end]"
    }
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {fail "$name is not a directory"}
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]

# ---------------------------------------------------------------- signoff's SDC helpers
# The SDC sources sdc.tcl from the installation of the signoff command on
# PATH, found through its links.
set command [lindex [auto_execok signoff] 0]
if {$command eq ""} {fail "signoff is not on PATH"}
while {[file type $command] eq "link"} {
    set command [file join [file dirname $command] [file readlink $command]]
}
set env(LOBRF_SIGNOFF_SDC) [file join [file dirname [file dirname $command]] sdc.tcl]
if {![file readable $env(LOBRF_SIGNOFF_SDC)]} {fail "no $env(LOBRF_SIGNOFF_SDC) beside signoff"}

# ---------------------------------------------------------------- stock flow
# Every run starts afresh, so that the figures are this RTL's.
file delete -force $work $reports
file mkdir $work $reports

run make.log {*}$make finish drc

# ---------------------------------------------------------------- checks
run variables.log {*}$make print-RESULTS_DIR print-REPORTS_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES print-SDC_FILE
set channel [open [file join $build variables.log]]
set text [read $channel]
close $channel
foreach name {RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES SDC_FILE} {
    if {![regexp -line "^$name: (\\S+)\$" $text -> flow($name)]} {fail "make printed no $name"}
}

set env(LOBRF_SEQ_RESULTS) $flow(RESULTS_DIR)
set env(LOBRF_SEQ_REPORTS) $reports
set env(LOBRF_SEQ_SDC)     $flow(SDC_FILE)
set env(SLOW_LIB_FILES)    $flow(SLOW_LIB_FILES)
set env(FAST_LIB_FILES)    $flow(FAST_LIB_FILES)
run checks.log openroad -no_init -no_splash -threads $cores -exit \
    [file join $root flow lobrf_seq_checks.tcl]

# ---------------------------------------------------------------- figures
set files [dict create \
    router  [file join $flow(REPORTS_DIR) 5_route_drc.rpt] \
    klayout [file join $flow(REPORTS_DIR) 6_drc.lyrdb] \
    antenna [file join $build checks.log] \
    netlist [file join $flow(RESULTS_DIR) 6_final.v]]
foreach corner $corners {
    foreach kind {setup hold electrical} {
        dict set files ${kind}_$corner [file join $reports ${kind}_$corner.rpt]
    }
}
if {[catch {flow_reports::figures $files $corners lobrf_seq} result]} {fail $result}

foreach note [dict get $result notes] {puts $note}
foreach {name value} [dict get $result figures] {puts "$name = $value"}
