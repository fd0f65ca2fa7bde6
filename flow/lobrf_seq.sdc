# ============================================================================
# lobrf_seq.sdc  constraints of the sleep and wake sequencer
# ============================================================================

source $::env(LOBRF_SIGNOFF_SDC)

# ---------------------------------------------------------------- clock
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]

# Sleep sets sleep_q, and sleep_q clears awake and iso_hold, through their
# asynchronous pins. OpenSTA leaves these arcs out unless told, and the
# sleep entry runs through them.
set ::sta_preset_clear_arcs_enabled 1

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- pins
# 1 kOhm drivers with 100 ps edges
set_drive            1.0 [get_ports {clk sleep}]
set_input_transition 0.1 [get_ports {clk sleep}]

set_load 0.044 [get_ports ready]
set_load 0.007 [get_ports {iso pch}]
set_load 0.090 [get_ports hdr]
set_load 0.040 [get_ports dis]

# The port delays count from the mean clock arrival at the registers once
# the tree is built, and from the clock edge before that.
set outside [at_mean_arrival clk]

# Sleep changes from 0.5 ns after a rising edge (the pins' hold) to 1.5 ns
# before the next (their setup).
set_input_delay {*}$outside -max 8.5 [get_ports sleep]
set_input_delay {*}$outside -min 0.5 [get_ports sleep]

# iso, pch and ready must settle 0.3 ns before the next rising edge, the
# setup of the decoders' enable latches and of the pch gate. They must
# also hold 0.2 ns past the edge, which covers the two gate stages that
# close the enable latches and their hold time.
set_output_delay {*}$outside -max  0.3 [get_ports {iso pch ready}]
set_output_delay {*}$outside -min -0.2 [get_ports {iso pch ready}]

# hdr and dis drive the header and the discharge, which no clock samples,
# so they carry loads only.

# ---------------------------------------------------------------- exceptions
# clk takes part in sleep_set only as data, which sets sleep_q and forces
# the clamps and ready while clk is low. The clock stops at the set
# window, so that the tree builder does not take the clamps' buffers for
# sinks.
set_sense -type clock -stop_propagation -clocks [get_clocks clk] [get_pins set_window/X]

# Sleep rising 0.5 ns after an edge while clk is high must not set sleep_q
# through the sleep delay before the read of that edge is out (0.85 ns at
# ff). The delay must hold the set back to 2.0 ns after the edge, the
# access plus margin, and the fast corner checks it. SET_B has no check arc
# on its asserting edge, so OpenSTA times the release instead. The chain
# falls faster than it rises at ff, so the bound holds for the set too.
set_min_delay 2.0 -from [get_ports sleep] \
    -through [get_pins sleep_delay/stage13/X] -to [get_pins {sleep_q$_DFF_NP1_/SET_B}]

# Sleep is sampled at the falling edge only to clear sleep_q. A change near
# that edge moves the wake by one cycle, and sleep_q has 5 ns to resolve
# before awake samples it at the rising edge.
set_false_path -from [get_ports sleep] -to [get_pins {sleep_q$_DFF_NP1_/D}]

# The set of sleep_q is released when sleep falls, whether straight or
# after the sleep delay, which follows sleep only once sleep is already low.
# Its recovery against the falling edge is the same falling-edge sample as
# the D input, so it is not timed either. The removal check and the
# minimum delay above stay.
set_false_path -setup -from [get_ports sleep] -to [get_pins {sleep_q$_DFF_NP1_/SET_B}]

# Sleep raises iso, pch and ready's clear through sleep_set directly. The
# same sleep reaches them again through sleep_q's set-to-output and the
# clear of awake, later, when they are already forced, so those paths
# cannot move an output and are not timed.
set_false_path -from [get_ports sleep] -through [get_pins {sleep_q$_DFF_NP1_/Q}]

# The sleep delay forces the outputs and sets sleep_q only for a sleep
# that rose while clk was high. With the clock running, clk falling has
# then already forced them through the set window, or the delay ends
# inside that same high phase (ff), half a cycle ahead of the next edge.
# With the clock stopped high no edge follows. No setup check through the
# chain is therefore real, and the minimum delay above stays.
set_false_path -setup -from [get_ports sleep] -through [get_pins sleep_delay/stage13/X]

# A falling sleep moves none of iso, pch and ready. Either sleep_q is set
# and holds them at their sleep levels until it clears at a falling edge,
# which is timed from clk, or sleep_set never rose and nothing changed.
set_false_path -fall_from [get_ports sleep] -to [get_ports {iso pch ready}]
