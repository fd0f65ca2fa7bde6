# ============================================================================
# model_bench.tcl  model parameters, model read and transistor reference
# ============================================================================
# Run by signoff as a command bench: tclsh scripts/model_bench.tcl ?--reference?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_compare.tcl]

# ---------------------------------------------------------------- setting
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
set reference [expr {$argv eq "--reference"}]
if {!$reference && $argv ne ""} {
    puts stderr "usage: tclsh scripts/model_bench.tcl ?--reference?"
    exit 1
}
set dir    $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set params [file join $dir lobrf_$corner.params]
file mkdir $dir

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# ---------------------------------------------------------------- parameters
if {[catch {exec tclsh [file join $root scripts model_blocks.tcl] $params >@ stdout 2>@ stderr} message]} {
    fail "block simulations failed: $message"
}
if {![file exists $params]} {
    fail "no parameter file $params"
}

# ---------------------------------------------------------------- model read
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
    [file join $root rtl lobrf_seq.sv] [file join $root model lobrf_seq_chains.sv] \
    [file join $root model lobrf.sv] [file join $root bench model_read.sv]]
set image [file join $dir model_read.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s model_read -o $image \
        {*}$sources 2> [file join $dir iverilog.log]} message]} {
    fail "model does not compile: $message (see iverilog.log)"
}
if {[catch {exec vvp -n $image +lobrf_params=$params 2> [file join $dir vvp.err]} output]} {
    fail "model run failed: $output"
}
set channel [open [file join $dir model_read.log] w]
puts $channel $output
close $channel
if {[catch {figures_read $output {model_errors model_access_ns model_hold_ns model_wake_ns}} model]} {
    fail "model run: $model"
}
print_figures $model
if {!$reference} {
    exit 0
}

# ---------------------------------------------------------------- reference
# The committed deck names the levels above the blocks relative to the
# project, and gets the corner's models and cells ahead of it here.
set channel [open [file join $root bench model_ref.sp]]
set body [split [read $channel] \n]
close $channel
set deck "[lindex $body 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
foreach line [lrange $body 1 end] {
    if {[regexp {^\.include\s+(spice/\S+)$} $line -> path]} {
        set line ".include [file join $root $path]"
    }
    append deck $line\n
}
set deck_file [file join $dir model_ref.cir]
set channel [open $deck_file w]
puts -nonewline $channel $deck
close $channel
set log [file join $dir model_ref.log]
cd $dir
if {[catch {exec ngspice -b $deck_file > $log 2>@1} message]} {
    fail "reference run failed: $message (see model_ref.log)"
}
set channel [open $log]
set output [read $channel]
close $channel
if {[regexp -line {^Error|^ERROR|[Ee]rror:} $output line]} {
    fail "reference run: $line"
}
if {[catch {figures_read $output {errors t_access_ns t_hold_ns}} transistors]} {
    fail "reference run: $transistors"
}
if {[dict get $transistors errors] != 0} {
    fail "reference run read wrong data ([dict get $transistors errors] errors)"
}
puts [format "ref_access_ns = %.6g" [dict get $transistors t_access_ns]]
puts [format "ref_hold_ns = %.6g" [dict get $transistors t_hold_ns]]

# The model's dout must turn X no later than the transistors' earliest
# change, or a hold check with the model can pass where the macro fails.
puts [format "hold_margin_ns = %.6g" \
    [expr {[dict get $transistors t_hold_ns] - [dict get $model model_hold_ns]}]]
puts [format "access_error_pct = %.4g" \
    [access_error_pct [dict get $model model_access_ns] [dict get $transistors t_access_ns]]]
