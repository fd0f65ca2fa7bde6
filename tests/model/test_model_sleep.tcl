# ============================================================================
# test_model_sleep.tcl  model sleep current against the macro's sleep bench
# ============================================================================

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
source [file join $root tests tally.tcl]
source [file join $root tools model_params.tcl]

# The block sum takes every instance of a block as the one simulated, so it
# is held to the whole macro within 5%.
set tolerance 0.05

if {[catch {model_params::read_params [file join $cases sleep_bench.txt] run} bench]} {
    report "sleep bench figures read" 0 $bench
    summary
}
report "sleep bench run named" [expr {[dict exists $bench run] && [dict get $bench run] ne "PLACEHOLDER"}] \
    "sleep_bench.txt names no run"
foreach corner {tt ff} {
    if {![dict exists $bench $corner]} {
        report "sleep bench figure at $corner" 0 "sleep_bench.txt has no figure for $corner"
        continue
    }
    set macro [dict get $bench $corner]
    if {!($macro > 0)} {
        report "sleep bench figure at $corner" 0 "sleep_bench.txt gives $macro nA for $corner"
        continue
    }
    if {[catch {model_params::read_params [file join $root model params lobrf_$corner.params]} params]} {
        report "parameter file at $corner" 0 $params
        continue
    }
    set blocks [dict get $params i_sleep_na]
    set deviation [expr {($blocks - $macro) / $macro}]
    report "block sleep sum at $corner" [expr {abs($deviation) <= $tolerance}] \
        [format "%.2f nA against %.2f nA from the sleep bench, %+.1f%%" $blocks $macro [expr {100 * $deviation}]]
}

summary
