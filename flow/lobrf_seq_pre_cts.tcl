# ============================================================================
# lobrf_seq_pre_cts.tcl  nets the clock tree builder must leave alone
# ============================================================================

# clk reaches sleep_set, the clamps and ready only as data, and the SDC
# stops the clock at the set window. The tree builder follows every gate
# all the same, and would rebuffer the kept output buffers' inputs, so
# every net after the set window up to those buffers and the flops is
# skipped.
set skipped {}
set front [list [get_pins set_window/X]]
while {[llength $front] > 0} {
    set next {}
    foreach pin $front {
        set net [get_nets -of_objects $pin]
        set name [get_full_name $net]
        if {$name in $skipped} continue
        lappend skipped $name
        foreach load [get_pins -of_objects $net -filter "direction == input"] {
            set cell [get_cells -of_objects $load]
            if {[regexp {__(df|dl[a-z])} [get_property $cell ref_name]]} continue
            if {[string match *_buffer [get_full_name $cell]]} continue
            lappend next {*}[get_pins -of_objects $cell -filter "direction == output"]
        }
    }
    set front $next
}
set_cts_config -skip_nets $skipped
puts "tree builder skips [llength $skipped] nets: [join $skipped { }]"
