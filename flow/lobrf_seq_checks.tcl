# ============================================================================
# lobrf_seq_checks.tcl  timing and rule reports of the routed sequencer
# ============================================================================

set results $::env(LOBRF_SEQ_RESULTS)
set reports $::env(LOBRF_SEQ_REPORTS)
set corners {slow fast}

# ---------------------------------------------------------------- design
define_corners {*}$corners
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb

# The SDC is read before the parasitics, so that the port delays are timed
# with the extracted loads.
set ::clock_tree_built 1
read_sdc $::env(LOBRF_SEQ_SDC)
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}

# ---------------------------------------------------------------- supplies
# global_connect skips dont_touch cells, so a supply pin left open by the
# flow stops the checks here.
set open {}
foreach inst [[ord::get_db_block] getInsts] {
    foreach term [$inst getITerms] {
        set master [$term getMTerm]
        if {[$master getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
            lappend open "[$inst getName]/[$master getName]"
        }
    }
}
if {[llength $open] > 0} {
    error "[llength $open] supply pins are open: [lrange $open 0 9]"
}

# ---------------------------------------------------------------- timing
foreach corner $corners {
    report_checks -path_delay max -corner $corner -group_path_count 1000 \
        -endpoint_path_count 1 -fields {slew cap input_pins} -digits 4 \
        > $reports/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -group_path_count 1000 \
        -endpoint_path_count 1 -fields {slew cap input_pins} -digits 4 \
        > $reports/hold_$corner.rpt
    report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout \
        -violators -digits 4 > $reports/electrical_$corner.rpt
}

# ---------------------------------------------------------------- antennas
# The counts go to the session log as ANT-0001 and ANT-0002.
check_antennas -report_file $reports/antenna.rpt
