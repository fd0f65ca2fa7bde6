# ============================================================================
# config.mk  stock-flow settings of lobrf_seq on sky130hd
# ============================================================================

export DESIGN_NAME     = lobrf_seq
export DESIGN_NICKNAME = lobrf_seq
export PLATFORM        = sky130hd

# ---------------------------------------------------------------- sources
export LOBRF_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export VERILOG_FILES  = $(LOBRF_ROOT)/rtl/lobrf_seq_delay.sv \
                        $(LOBRF_ROOT)/rtl/lobrf_seq_dis_delay.sv \
                        $(LOBRF_ROOT)/rtl/lobrf_seq.sv
export SDC_FILE       = $(LOBRF_ROOT)/flow/lobrf_seq.sdc

# The delay chains stay modules of their own, so that synthesis keeps them.
export SYNTH_KEEP_MODULES = lobrf_seq_delay lobrf_seq_dis_delay
export POST_SYNTH_TCL     = $(LOBRF_ROOT)/flow/lobrf_seq_keep.tcl
export PLATFORM_TCL       = $(LOBRF_ROOT)/flow/lobrf_seq_load.tcl

# ---------------------------------------------------------------- corners
LOBRF_LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOBRF_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LOBRF_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- repair
# The port delays count from the built tree, so timing is repaired only
# after the POST_CTS_TCL hook has read the SDC again. SDC_FILE is unset by
# then, and the hook takes the path from LOBRF_SEQ_SDC.
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(LOBRF_ROOT)/flow/lobrf_seq_pre_cts.tcl
export POST_CTS_TCL           = $(LOBRF_ROOT)/flow/lobrf_seq_post_cts.tcl
export LOBRF_SEQ_SDC          = $(SDC_FILE)
