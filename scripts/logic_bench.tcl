# ============================================================================
# logic_bench.tcl  logic bench and reset test of the lobrf sequencer
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]

set usage "usage: tclsh scripts/logic_bench.tcl ?-model FILES? ?-reset_rtl FILES?\
?-reset_netlist FILES? ?-sdf FILE? FF_PARAMS SS_PARAMS"

proc abort {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# ---------------------------------------------------------------- arguments
# Files named on the command line are taken from the current directory,
# and the defaults from the repository.
set model         [list [file join $root model lobrf.sv]]
set reset_rtl     [list [file join $root rtl lobrf_seq_delay.sv] \
                        [file join $root rtl lobrf_seq_dis_delay.sv] \
                        [file join $root rtl lobrf_seq.sv]]
set reset_netlist [list [file join $root build seq lobrf_seq.v]]
set sdf           [file join $root tests cases seq_delay_slow.sdf]
set netlist_given 0
set parameters    {}

for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word in {-model -reset_rtl -reset_netlist -sdf}} {
        if {[incr index] >= [llength $argv]} {
            puts stderr $usage
            exit 2
        }
        set value [lindex $argv $index]
        switch -- $word {
            -model         { set model [lmap file $value {file normalize $file}] }
            -reset_rtl     { set reset_rtl [lmap file $value {file normalize $file}] }
            -reset_netlist {
                set reset_netlist [lmap file $value {file normalize $file}]
                set netlist_given 1
            }
            -sdf           { set sdf [expr {$value eq "" ? "" : [file normalize $value]}] }
        }
    } elseif {[string match -* $word]} {
        puts stderr $usage
        exit 2
    } else {
        lappend parameters [file normalize $word]
    }
}
if {[llength $parameters] != 2} {
    puts stderr $usage
    exit 2
}

# ---------------------------------------------------------------- inputs
if {![info exists env(PDK_ROOT)]} {
    abort "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set kit_models [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]

foreach file [concat $kit_models $parameters] {
    if {![file isfile $file] || ![file readable $file]} {
        abort "cannot read $file"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        abort "$tool not found"
    }
}
if {$sdf ne "" && ![file readable $sdf]} {
    abort "cannot read $sdf"
}

# The synthesised netlist must come from the sequencer's present RTL.
if {!$netlist_given} {
    set netlist [lindex $reset_netlist 0]
    if {![file isfile $netlist]} {
        abort "$netlist is missing, run make first"
    }
    foreach source [glob -directory [file join $root rtl] lobrf_seq*.sv] {
        if {[file mtime $source] > [file mtime $netlist]} {
            abort "$netlist is older than $source, run make first"
        }
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# ---------------------------------------------------------------- tools
# A compile error ends the bench without figures.
proc compile {name top flags sources} {
    global work kit_models
    set image [file join $work $name.vvp]
    set log   [file join $work $name.compile.log]
    file delete -force $image
    set command [list iverilog -g2012 {*}$flags -s $top -o $image {*}$kit_models {*}$sources]
    if {[catch {exec {*}$command >& $log}] || ![file isfile $image]} {
        abort "$name does not compile, see $log"
    }
    return $image
}

# Runs one simulation into its log. Returns whether vvp ended normally
# and the log's text.
proc simulate {name image arguments} {
    global work
    set log [file join $work $name.log]
    set ended [expr {![catch {exec vvp -n $image {*}$arguments >& $log}]}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [list $ended $text]
}

set incomplete 0

proc incomplete {message} {
    global incomplete
    set incomplete 1
    puts stderr "logic_bench: $message"
}

# ---------------------------------------------------------------- model runs
# A run that stops early or leaves out its summary adds one failure.
set image [compile model tb_lobrf_logic {-DFUNCTIONAL -DUNIT_DELAY=#1} \
    [list [file join $root rtl lobrf_seq.sv] [file join $root model lobrf_seq_chains.sv] \
          {*}$model [file join $root bench logic tb_lobrf_logic.sv]]]

set failures 0
foreach corner {ff ss} file $parameters {
    lassign [simulate model_$corner $image [list +lobrf_params=$file]] ended text
    set listed [regexp -all -line {^FAIL } $text]
    set count $listed
    if {[regexp -line {^summary: (\d+) failures} $text -> reported]} {
        set count [expr {max($listed, $reported)}]
        if {!$ended} {
            incr count
            incomplete "model run at $corner did not end normally"
        }
    } else {
        incr count
        incomplete "model run at $corner printed no summary"
    }
    puts "model run at $corner: $count failures, log [file join $work model_$corner.log]"
    incr failures $count
}

# ---------------------------------------------------------------- reset runs
# A run that stops early, misses its summary or rejects the SDF file counts
# all five outputs.
set unknown_outputs 0
set plusargs [expr {$sdf eq "" ? {} : [list +sdf=$sdf]}]
foreach form {rtl netlist} sources [list $reset_rtl $reset_netlist] {
    set image [compile reset_$form tb_lobrf_reset {-gspecify -DUNIT_DELAY=#1} \
        [concat $sources [list [file join $root bench logic tb_lobrf_reset.sv]]]]
    lassign [simulate reset_$form $image $plusargs] ended text
    if {$ended && ![regexp {SDF (ERROR|WARNING)} $text]
            && [regexp -line {^summary: (\d+) unknown outputs} $text -> count]} {
        puts "reset of the $form: $count of 5 outputs unknown, log [file join $work reset_$form.log]"
    } else {
        set count 5
        incomplete "reset run of the $form did not finish cleanly, see [file join $work reset_$form.log]"
    }
    incr unknown_outputs $count
}

# ---------------------------------------------------------------- figures
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
exit $incomplete
