# ============================================================================
# lobrf_seq_keep.tcl  dont_touch on delay chains and output buffers
# ============================================================================

# The stock flow removes and resizes buffers. The delay chains are
# characterised in SPICE and the output buffers are sized for their loads,
# so every cell of both chains and the five output buffers keep their
# masters.
set kept {}
foreach pattern {sleep_delay/* dis_delay/* hdr_buffer dis_buffer iso_buffer pch_buffer ready_buffer} {
    set cells [get_cells -quiet $pattern]
    if {[llength $cells] == 0} {error "no cell matches $pattern"}
    lappend kept {*}$cells
}

# Supplies first
# global_connect skips dont_touch cells, so the kept cells get their supply
# pins here, with the same connections as the platform's grid.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_dont_touch $kept
puts "dont_touch on [llength $kept] cells"
