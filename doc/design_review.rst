=====================================
lobrf design review record
=====================================

1. Findings
===========

The plan was reviewed by reading before any circuit was drawn, and again in a
second round. The table below keeps each failing case, its severity, the fix
taken and the test or run of this project that covers it. Rows 1 to 13 come
from the first round, rows 14 to 18 from the second, rows 19 to 27 from
the review of the first cut, rows 28 to 44 from the review of the
signed-off macro and the plan for the modes (read port B and the second
segment), rows 45 to 53 from the review of the measured figures and
the cost of CI, and row 54 from a whole-macro run of a withdrawn sleep
request. The modes are not built yet, so rows 30, 32 to 36 and 53
name no run of them. A run named here is a
bench of signoff/lobrf.toml or a make target.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A synchronous sleep reset skipped the entry state, so a write launched
       at the edge that sampled sleep was cut to a pulse, and falling-edge
       state flops could turn the header and the discharge on together.
     - serious
     - The sequencer is a sleep state, two rising-edge flops and output
       equations. An operation launched with sleep high is dropped whole, and
       hdr and dis exclude each other by equation.
     - make test-seq (every sleep pattern, from unknown states, with the delay
       chain at both of its bounds); the macro bench's two sleep entries; the
       logic bench, which runs every sleep pattern around the model with the
       ff and ss parameters.
   * - 2
     - The read launched at the edge that sampled sleep reached dout after
       isolation had forced dout low, so the promised read was lost.
     - serious
     - The output latches and drivers sit on VDD with an enable gated by iso
       and the read enable, so dout holds the last read through sleep.
     - macro bench: every read is checked at the next rising edge, including
       the last read before each sleep, and dout is checked at every edge of
       both sleeps.
   * - 3
     - At power-up with sleep high and no clock, random state could leave the
       clamps off and the header on; with the clock stopped low, sleep was
       never taken.
     - serious
     - Sleep sets sleep_q at once while clk is low and drives iso, pch and the
       header directly. The datasheet requires clk low during power-up.
     - make test-seq (power-up case); macro bench powers up with clk low and
       sleep high and sleeps once with the clock stopped low for 200 ns; sleep
       bench.
   * - 4
     - Back-to-back writes at ff: new data reached the bitlines about 10 ps
       before the old write select fell below threshold.
     - serious
     - The din, waddr and we latches reopen from the falling output of a
       replica write driver.
     - paths bench prints m_write_hold_ps at any corner; macro bench writes
       back to back at every corner.
   * - 5
     - The read budget left no room for the merge and the output stage, so the
       path came to 3.15 to 3.8 ns against 3.5 ns.
     - serious
     - The isolation gate left the read path and the stages were rebudgeted to
       3.05 ns at ss.
     - read_access row at every corner; paths bench prints t_read_ns.
   * - 6
     - The CI time did not fit its budget with five whole-macro runs.
     - serious
     - Short macro pattern, sleep bench started asleep, short power and fast
       benches, faults aimed at short benches, -j chosen by memory, klu and
       bypass checked against plain options.
     - README section 2, with the measured run times and the comparison.
   * - 7
     - Ready fell into the decoder enable latch at the sampling edge.
     - moderate
     - Ready changes only while clk is low, or after an edge while the enable
       latch is closed.
     - make test-seq; macro bench counts every edge where ready and the read
       disagree.
   * - 8
     - A one-cycle sleep pulse went through a full sleep and missed the wake
       limit.
     - moderate
     - The output equations have no entry state, so a pulse wakes like any
       other sleep.
     - make test-seq (one-cycle pulse case).
   * - 9
     - dout floated in sleep because its driver sat on VDDP.
     - moderate
     - As row 2.
     - sleep bench prints dout_changes; macro bench checks dout through both
       sleeps.
   * - 10
     - The noise bench swept 16 selects with the other bitline precharged,
       which overstates the margin.
     - moderate
     - The noise bench holds both columns of a bit and the merge, with 1s
       stored and both keepers active, and sweeps all 32 selects together in
       both directions.
     - noise_margin and noise_margin_mismatch.
   * - 11
     - A replica pchb from a plain select driver released the precharge too
       late at ff.
     - moderate
     - pchb is the OR of the gated clock and the replica driver output.
     - paths bench prints m_pch_off_ps and m_pch_on_ps at any corner.
   * - 12
     - A header sized for a 50 mV drop leaked 13 uA hot, and a fixed gate slew
       ended the wake ramp 2.8 times sooner at ff than at ss.
     - moderate
     - 400 um of hvt header sized by its ff leakage, 30 pF of VDDP decap, and a
       gate driver slewed by a Miller capacitor. The header turns on at a
       falling edge, so VDDP has 10 ns to settle.
     - sleep_current, sleep_current_hot, wake_time; header bench and macro
       bench print the VDDP drop and the wake inrush.
   * - 13
     - One-cycle sleeps left VDDP partly charged, so the wake was easier than
       after a real frame.
     - moderate
     - One sleep of the macro bench stops clk low for 200 ns after the
       discharge.
     - macro bench.
   * - 14
     - The forced precharge released just after the waking edge, so a
       periphery evaluate started in mid-cycle while the decoder latches
       were closing on a changing write address.
     - serious
     - iso and pch release through a latch that is transparent while clk is
       low, so they fall at the falling edge after awake rises.
     - make test-seq (iso and pch fall only while clk is low); macro bench
       requires every select to stay low in the cycle after each wake and
       offers a stray write there, which a later read would expose.
   * - 15
     - With the clock stopped high, sleep was never taken, so the selects and
       VDDP stayed up between frames.
     - serious
     - sleep_q is also set once sleep has outlasted a chain of kit delay
       cells (3.9 ns at ff, 8.9 ns at ss, longer than an access).
     - make test-seq (clock stopped high, at both delay bounds); macro bench
       raises sleep while the clock is stopped high for 40 ns.
   * - 16
     - Words 0, 31, 10 and 21 exercise only half of the 3-to-8 predecoder, so
       a decoder slip could leave dead words undetected.
     - serious
     - A transistor bench of both decoders and select drivers steps all 32
       addresses in both banks and requires exactly the addressed select.
     - decoder bench (decoder_select row of signoff/lobrf.toml).
   * - 17
     - Sleep falling just before a rising edge left VDDP 6.5 ns to settle
       instead of 10 ns.
     - moderate
     - sleep_q clears only at a falling edge of clk; the worst wake is then
       28.05 ns at the budgeted access time.
     - make test-seq (sleep falling 1.5 ns before an edge); macro bench wakes
       once with sleep falling 1.5 ns before an edge.
   * - 18
     - The write latches closed from the OR of the periphery clock and the
       replica, about 0.7 ns after clk at ss, beyond the 0.5 ns hold.
     - serious
     - The write latch enable is the OR of clk, taken before the pch gate, and
       the replica, so it closes from an early branch of clk.
     - macro, fast and paths benches drive every input with 1.5 ns setup and
       0.5 ns hold and hold the complement outside that window.
   * - 19
     - Sleep entered and left with the clock stopped high: awake stayed set,
       the discharge waited for a rising edge, so VDDP floated, and ready rose
       at the first falling edge while VDDP was still ramping.
     - serious
     - awake clears whenever sleep_q is high, and the discharge turns on from
       sleep_q through a second delay chain, with no clock edge, once the
       header is off. The chain is cleared as soon as sleep_q falls, so a
       short wake never leaves a stale high level in it.
     - make test-seq (sleep rising and falling with the clock stopped high and
       low, and the short wake); macro bench, whose stopped-high sleep lasts
       70 ns, must find VDDP below 5% of VDD at each sleep release, and checks
       ready and every read after the wake; the logic bench, with the clock
       stopped high and low and the one-cycle pulse.
   * - 20
     - The plan's cost figure of 2.3 CPU minutes per 10 ns of macro transient
       was five times the measured one.
     - moderate
     - The budget uses the measured figures.
     - README section 2 records CI's wall time and CPU minutes by part.
   * - 21
     - No transistor bench raised sleep 1.5 ns before a rising edge, so an
       operation there could be launched and then cut by the clamps.
     - moderate
     - The macro bench raises its second sleep 1.5 ns before an edge that
       presents a write and a read, both of which must be dropped whole.
     - function_corners: ready must be low at that edge, no select may rise
       in its cycle, dout must keep the last read, and the word it would have
       written is read back unchanged after the wake; flow_setup_slack and
       flow_hold_slack, whose constraints give iso, pch and ready output
       delays from their receivers and bound the sleep chain from below.
   * - 22
     - Tracks for the other word's selects drawn in the column would hold
       nets that its schematic lacks.
     - moderate
     - The column holds only its schematic's nets, with room kept for the
       other word's tracks. The select estimates of the level above are
       recomputed from the drawn pitch.
     - lvs of signoff/lobrf_column.toml; datasheet section 8 lists the
       estimates that remain.
   * - 23
     - The kit's Verilog models of the delay cells carry no delay, so the
       model would take sleep at once with the clock stopped high.
     - moderate
     - The sleep delay and the discharge delay are each a leaf module of kit
       cells, and bench/seq_delay.sp measures both in SPICE.
     - make test-seq runs at both measured delay bounds. The model replaces
       each chain by a transport delay from the model benches' sequencer
       run, and the logic bench checks that a read completes before sleep_q
       with the ff and ss values.
   * - 24
     - ready left the sequencer from a nor2_1 and rose 2.5 ns after the clock
       at ss.
     - moderate
     - Every sequencer output leaves through a kit buffer sized for its load.
     - macro bench prints t_ready_ns at every corner; the flow's output
       delay on ready; datasheet section 4 gives the delay at its pin load.
   * - 25
     - dout returns to the precharged level at the start of every read of a
       1, so it is not held from one read to the next.
     - moderate
     - The output hold time is a figure of its own beside the access time.
     - macro bench prints t_hold_ns, the earliest crossing of any dout bit
       after a read edge; the model drives dout to X between the two, and the
       logic bench samples dout only at the next edge. Datasheet section 4
       gives both at every corner.
   * - 26
     - The noise bench's down sweep repeated its up sweep.
     - minor
     - The bench sweeps from the precharged bitline only, which is the
       specification's case, and says so. A discharged bitline stays low with
       its keeper off and has no unity-gain point.
     - noise bench; make test-nmfind keeps both sweep orders.
   * - 27
     - The precharge-on race had 92.8 ps at ff.
     - moderate
     - pchb and the write-latch enable fall two gate delays later, after a
       replica whose wire load is a whole drawn select line.
     - own rows race_precharge_off, race_precharge_on, race_write_hold,
       race_output_latch and race_next_decode at ff and fs, at least 100 ps,
       read from the macro bench; make crossed runs the macro bench fast and
       cold.
   * - 28
     - The sleep bench's 186.0 nA at tt was the residue of the supply
       current's trapezoidal ringing (+10.1 and -10.6 uA on every 0.5 ns
       step), and the cells held whatever state power-up left.
     - serious
     - The sleep bench sets all 1s and then all 0s by initial conditions,
       integrates with gear and runs until two successive doubling windows
       agree within 2%, and prints the worse pattern's settled current.
       Design note 1.31 names the nodes whose settling the decay was.
     - sleep_current and sleep_current_hot on the new bench; make
       test-settle (known decay, a curve still falling, ringing, a source's
       sign, missing and garbled files).
   * - 29
     - The flow's setup slack was 0 on every run, because OpenSTA reports a
       latch that borrows time with zero slack.
     - moderate
     - setup_slack_ns is the least of the slack of every path that borrows
       nothing and, for each latch, its largest borrow less the borrow it
       takes.
     - flow_setup_slack; make test-flow reads a borrowing path at each
       corner, in both orders, and fails on a borrow without its
       information, an actual borrow unlike the path's and a garbled one.
   * - 30
     - A global bitline's precharge would fight its pulldown after every
       read of a 1.
     - serious
     - Both pulldowns reach ground through one foot gated by pclk, which
       falls ahead of pchb by the replica path.
     - None yet: the second segment (lobrf_64) is not built.
   * - 31
     - CI took 50 minutes and 147 CPU minutes on 8 cores and 81 minutes on
       two, with no room for the modes.
     - serious
     - The model's block simulations simulate only their stage, the model's
       reference keeps its wake and about six edges, the paths bench's
       margins moved into the macro bench at ff and fs, and each
       configuration runs as many jobs as its largest deck's memory allows.
     - The README's cost table by bench and its two-core run.
   * - 32
     - lobrf_64's three macro corners would not fit in memory at -j 4.
     - serious
     - The Makefile derives each configuration's jobs from its largest
       deck's peak memory within 22 GB, at most one a core, and a command
       bench runs its decks one at a time.
     - None yet for lobrf_64, which is not built. The peaks of lobrf and its
       column are in the Makefile and the README.
   * - 33
     - A wider header would slow the wake.
     - moderate
     - The header keeps its width and driver in every instance, and the decap
       grows with the edge charge.
     - None yet: no instance with another VDDP load is built.
   * - 34
     - The modes' read and sleep budgets exceeded the limits on paper.
     - moderate
     - The gbl stage gets 0.35 ns inside the 3.05 ns read budget, and every
       sleep budget is bounded by 200 nA and by lobrf's settled figure.
     - None yet: the modes are not built.
   * - 35
     - Port B's races, sf and the largest instance ran in no bench.
     - moderate
     - Each mode's macro bench prints its new races at ff, and make modes
       runs sf and fs of each mode.
     - None yet: the modes are not built.
   * - 36
     - The VDDP drop was budgeted at ss, its best corner.
     - moderate
     - The drop is budgeted at ff, and the decap grows with each instance.
     - None yet for the modes. lobrf's macro bench prints vddp_drop_mv at
       every corner.
   * - 37
     - Setup and hold were never measured.
     - moderate
     - The setup bench searches each input class (raddr, waddr, din, we and
       sleep) at ss and ff for the least setup and hold that leave its latch
       and the gate after it correct.
     - own rows setup_* (at most 1.5 ns) and hold_* (at most 0.5 ns) at ss
       and ff; make test-setup.
   * - 38
     - The README lost its block diagram and results.
     - minor
     - The README opens with the IP, its block diagram and its main results
       with the run that made them.
     - Reading.
   * - 39
     - The transistor wake was timed at a release phase 3.3 ns better than
       the worst.
     - moderate
     - The macro bench's timed wake releases sleep just past a falling edge
       with the clock running, and t_wake_ns is the worse of its wakes.
     - wake_time at every corner.
   * - 40
     - The write margin measured the select pulse, not the write.
     - minor
     - The write bench also prints the write trip voltage, from the seven
       other cells of word 0 with their bitlines held at fixed levels.
     - own row write_trip_mismatch, at least 0.2 VDD over 20 samples at sf
       and fs; make test-write.
   * - 41
     - The model's hold and access came from bit 0 and three reads, and its
       reference missed the first read after the wake.
     - moderate
     - The read block simulation times all eight bits, the model takes the
       least hold and the greatest access, and the reference times its first
       read after the wake with every bit toggling.
     - model_access; own row model_hold at every corner.
   * - 42
     - The model's block sleep currents had the sleep bench's ringing, and
       some came out negative.
     - moderate
     - The block simulations settle their sleep currents as the sleep bench
       does, and no block current may be negative.
     - make test-model-params, which holds the block sum to the settled
       sleep bench at tt and ff.
   * - 43
     - The noise margin was taken on a 5 mV/ns ramp.
     - minor
     - The rate was halved until two rates agreed within 1 mV (2.5 mV/ns),
       and the bench records the four rates tried.
     - noise_margin and noise_margin_mismatch.
   * - 44
     - Two of the power bench's four averaged writes stored what the word
       already held.
     - minor
     - Every averaged write flips all eight cells of its word.
     - active_power.
   * - 45
     - CI could not end on a machine of two cores: 241 CPU minutes, and 118
       minutes 59 seconds pinned to two cores against CI's 120.
     - serious
     - Each bench was cut to the budget of the plan's simulation cost, with
       no check, corner, sample, row or fault dropped (design notes section
       2).
     - the `.ci/run` pinned to two cores recorded in README section 2.
   * - 46
     - model_check repeated the model bench at every corner for one fault.
     - moderate
     - The model's own rows read the model bench at every corner, and
       model_check runs at ss alone with the row that the model fault moves.
     - the fault seldrv_pullup_long, caught by model_check at ss.
   * - 47
     - The model's block simulations took five times their budget.
     - moderate
     - Each block deck simulates its stage for the cycles its figures need.
     - the model bench's rows, and its cost in README section 2.
   * - 48
     - A pending row named a bench rule as an open item.
     - minor
     - The row is removed, and the decoder and header benches say which
       block drives the pins that they feed through 1 kOhm.
     - reading signoff/pending.
   * - 49
     - The macro budget bought fewer edges than the checks need.
     - serious
     - The macro bench runs 14 edges, and its budget is 10.5 CPU minutes a
       run on two cores.
     - README section 2's cost table from the two-core run.
   * - 50
     - The model budget left no room for its reference.
     - serious
     - The model budget is 28 CPU minutes with the 5-edge reference.
     - README section 2's cost table.
   * - 51
     - The two-core total passed 75 minutes.
     - serious
     - The target is 80 minutes on two cores for 136 CPU minutes.
     - the `.ci/run` pinned to two cores in README section 2.
   * - 52
     - The accuracy comparison ran at corners where the cut rows are not
       judged.
     - serious
     - Every cut is compared before and after at every corner that the
       changed bench's rows name, the race rows at ff and fs and the hot
       sleep row at ff among them.
     - design notes section 2.
   * - 53
     - lobrf_2r's budget was short.
     - moderate
     - lobrf_2r's budget is 55 CPU minutes, and the total with it 191.
     - none yet, because lobrf_2r is not built; its two-core `.ci/run` will
       cover it.
   * - 54
     - A sleep withdrawn in a high phase and raised just after the next edge
       set the clamps during that edge's read at ss.
     - moderate
     - The datasheet requires sleep to stay high until taken.
     - no bench runs the sequence.
