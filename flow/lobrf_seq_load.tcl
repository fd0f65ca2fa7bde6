# ============================================================================
# lobrf_seq_load.tcl  timer settings for every stage of the flow
# ============================================================================

# The SDC that each stage writes for the next holds no timer variables, so
# the preset and clear arcs are enabled again before every load.
set ::sta_preset_clear_arcs_enabled 1
