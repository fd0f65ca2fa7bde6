=====================================
lobrf design notes
=====================================

1. Design failures
==================

Each note below records a failure met while the first cut was built, with its
cause and the fix that was kept.

1.1 Delay cell refused at ss, -40 C
-----------------------------------

The sequencer's sleep delay was first a chain of sky130_fd_sc_hd__dlygate4sd3_1
cells. At ss, -40 C the kit's model of the 0.42/0.5 um hvt pfet inside that
cell fails its parameter check (negative Dsub), so ngspice stops, which would
have stopped every ss macro run. The chain now uses
sky130_fd_sc_hd__clkdlybuf4s50_1, which simulates at every corner and spreads
less from ff to ss.

1.2 Sleep delay too short at ff
-------------------------------

Eleven delay cells sized from the Liberty tables gave 3.03 ns at ff, 1.98 V,
100 C, short of the 3.5 ns needed to outlast a read, because 1.98 V lies above
the Liberty ff voltage. The chain was resized from SPICE stage delays to 14
clkdlybuf4s50_1 cells, 3.94 ns at ff and 8.89 ns at ss.

1.3 Isolation cell picked by the mapper
---------------------------------------

ABC mapped an OR gate of the sequencer to an lpflow input-isolation cell,
which has an extra supply pin. The lpflow cells are now excluded from both
mapping steps.

1.4 Header ramp could not meet both corners
-------------------------------------------

A plain inverter with a weak pull-down slews the header gate 1.8 times faster
at ff than at ss, so a ramp of 8.5 ns at ss gave 40 mA of inrush at ff. A
1.27 pF MIM capacitor from the header gate to VDDP now sets the ramp rate as a
Miller integrator, and a long-channel pull-down narrows the corner spread.

1.5 Miller capacitor slowed the header turn-off
-----------------------------------------------

With the Miller capacitor, a w=4 pull-up took about 4 ns to turn the header
off at ss, and the VDDP discharge pulled the header gate down by 0.24 V. A w=8
pull-up turns the header off in 1 to 2 ns and holds the dip to 0.11 V.

1.6 Buffer pfets dominated the hot sleep current
------------------------------------------------

The first-stage pfets of the iso and pch buffers are off in sleep and leaked
64 nA each at ff, 100 C. They are now hvt devices, which brought the header
block from 135 nA to 7.4 nA at ff.

1.7 Write data pin forward-biased a VDDP well
---------------------------------------------

The first write driver took din through a pass gate whose pfet sat in a VDDP
well. In sleep, with VDDP discharged, a high din pin would forward-bias that
drain junction and feed VDDP from the pin. din now enters through an inverter
gate, and the address latches do the same.

1.8 Droop bench measured the precharge kick
-------------------------------------------

The first droop bench took the bitline level just after pchb rose as its
reference, which includes the capacitive kick of the precharge gate, about
6 mV above VDDP. The droop is now the largest fall of either bitline below
VDDP over the 1 us hold.

1.9 Next read address reached the domino during evaluate
--------------------------------------------------------

The read address latches first opened as soon as clk fell. At ff the next
word's decode line reached 0.4 V about 20 ps before the pclk foot of its
domino driver turned off, and that driver's dynamic node dipped by 110 mV.
The decoder's local clock is now lclk OR a delayed copy of it, so the latches
close at once but open about 0.3 ns later, which leaves 288 ps of margin at
ff.

1.10 pchb did not lead the read selects
---------------------------------------

Built as NOR(pclk, rep) and an inverter, pchb rose 260 ps after pclk at ss,
level with the selects, so the bitline precharge could still be on when the
upper read device began to conduct. pchb is now NAND(pclkn, NOT rep) with a
strong pull-up, so it rises with pclk and leads the select by 0.24 ns at ss.
The write-latch enable is built the same way from the buffered clk.

1.11 Macro simulation dominated by a 20 ps step cap
---------------------------------------------------

The first whole-macro run did not finish in 60 minutes. The transient step
was capped at its 20 ps print step even through the stopped-clock intervals,
and the Sparse solver spent about 50 ms factoring each Newton iteration of
the 5,000-transistor matrix. The decks now cap the step at 200 ps, and the
sign-off configuration runs KLU with bypass=1 (section 4 of the README gives
the comparison with plain options).

1.12 Corner rows looked for a sequencer schematic
-------------------------------------------------

The first whole sign-off run simulated the macro at tt only. The rows held at
every corner took the sequencer's schematic, which pointed at
spice/lobrf_seq.spice, a file that does not exist because the sequencer is
synthesised. The configuration now names the synthesised netlist in
build/spice/ as the sequencer's schematic as well as its netlist.

1.13 Precharge-on race short at ff
----------------------------------

pchb fell 92.8 ps after the read select crossed 0.2 VDD at ff, short of the
100 ps every race is designed for, because the replica's inverse was a single
inverter. Two minimum inverters now stand ahead of it, so pchb and the
write-latch enable both fall later. The paths bench at ff (schematic column)
then gave 133.1 ps for the precharge-on race and 149.1 ps for the write hold,
against 92.8 ps and 108 ps before.

1.14 Decoder bench capped at 20 ps steps
----------------------------------------

The decoder bench ran its transient as `tran 20p stop`, which caps every step
at the 20 ps print step, as note 1.11 found for the macro decks. It took
4.1 minutes at fs on this machine. With a 200 ps cap it takes 1.3 minutes, and
the select delays move by less than 1% (t_rsel_ns 0.3587 against 0.3564,
t_wsel_ns 0.3406 against 0.3378, errors 0 in both, `signoff sim` at fs).

1.15 Cycle table read as one expression
---------------------------------------

The first cycle table of the generated benches marked an unknown word as -1.
ngspice's compose reads its list of values as one expression, so
`-1 -1 -1 90` became three entries shorter, and the checks indexed past its
end. Unknown words are now 256, and the generator keeps every entry
non-negative.

1.16 Stopped-high sleep left VDDP charged
-----------------------------------------

The reworked macro bench enters and leaves a sleep while the clock is stopped
high. On the first-cut sequencer at tt, VDDP was still 1.85 V when sleep fell,
because the discharge waited for a rising edge, and ready was already high at
the first edge after the clock resumed, so that edge's stray write landed.
The sequencer now clears awake whenever sleep_q is high and turns the
discharge on from a delayed sleep_q (design review row 19).

1.17 Column layout under the kit's rules
----------------------------------------

The kit's device generators draw at the origin whatever the box, so each
device size is drawn once in its own cell, placed by its origin and
flattened in place, which also lets neighbours share a diffusion contact. An
lvt gate needs 0.415 um to a regular gate along a diffusion (lvtn.3b), so the
pitch of M1 to the NOR's nfet is 0.57 um. Poly contacts need 0.235 um from
p diffusion and taps and 0.19 um from n diffusion, which set the contact
rows. The generator's own n-well reaches 0.31 um past a pfet, so the cell's
well starts 0.35 um below the pfet row to avoid a notch. Tap and via cuts on
a shared rail are centred on the cell edge, so a mirrored neighbour's cuts
coincide with them. The keeper's 1.5 um gate needed a strap as wide as its
contact pad to avoid a poly notch.

lbl first ran beside the wblb track and coupled 6.5 fF of its 17.4 fF to it,
so a write could push the bitline of a read. The VSS strap now runs between
them, which leaves 0.53 fF of coupling.

1.18 Probes through the levels above a drawn column
---------------------------------------------------

`signoff` renames a probe of a drawn cell's inner net when the cell is
instantiated in the deck itself (v(xcol.x0.q) becomes v(xcol.x0_q)), but not
through the array and top levels, which the macro decks include. The paths
bench therefore probes the upper read gate by its extracted name,
v(xdut.xarr.xc0_0.x1_n).

1.19 Array VDD floated in every whole-macro run
-----------------------------------------------

The array subcircuit had 116 ports with VDD at the 114th. ngspice substitutes
a parameter for a node name past the hundredth port when the name matches
one, and signoff defines the parameter vdd, so the array's VDD became a
floating node named {vdd}. The storage pfets and the n-wells of every cell
had no supply, written cells held their data only as charge from the pass
gates, and a cell that was never written sat with both nodes near 0 V. Reads
still passed at tt, which hid the fault in the first cut. At ss, with the
extracted column, the first read of a word written one cycle earlier
returned a 1 for a 0, because qb reached only VDD minus a threshold through
its pass gate. A 116-port test subcircuit reproduced the substitution from
102 ports on. The array now lists VDD, VDDP, VSS and pchb first, and the macro
bench requires every written cell it probes to hold at least 0.9 VDD between
its storage nodes at the end of the run (storage_split_vdd).

1.20 Discharge left to a rising edge, and a short wake
------------------------------------------------------

With the clock stopped high, awake and the discharge flop were updated only
at rising edges, so a sleep taken and left during the stop skipped the wake
and VDDP floated. awake is now cleared whenever sleep_q is high, and the
discharge turns on from sleep_q through its own delay chain. A plain chain
still held its high level after a wake shorter than its delay, so the
discharge came back at once on the next sleep. Every stage now ANDs with a
buffered copy of sleep_q, and twelve gate stages ahead of the eight delay
cells stay low for longer than the delay cells take to empty (0.75 ns
against 0.54 ns at ff). Seven delay stages first left 0.87 ns at ff between
the header turning off and the discharge turning on; eight give 1.29 ns.

1.21 Clamp latch raced sleep_q at the waking edge
-------------------------------------------------

Once awake cleared without a clock, the latch that holds the clamps until a
falling edge had to change at the same falling edge that clears sleep_q. The
latch is now also set directly by sleep_q, so it already holds when sleep_q
falls.

1.22 Icarus could not annotate a gate with joined inputs
--------------------------------------------------------

An AND gate of the discharge chain first had both inputs on sleep_q, and
Icarus refused the SDF path of its second input. The first gate now takes
sleep_q directly on one input and its buffered copy on the other.

1.23 Noise sweep started on the discharged branch when cold
-----------------------------------------------------------

The first `make crossed` run could not measure the noise margin at tt, ff and
sf at 1.98 V, -40 C and at ff at 1.62 V, -40 C. The DC sweep's operating
point fell back to gmin stepping, which left every cell at its trip point
(q and qb both 0.88 V) and the bitlines discharged, so the NAND output never
fell and the finder found no unity-gain point. Nodesets on qb, the stack
nodes and the keeper gates did not change that. The bench now precharges the
bitlines and stores the 1s as initial conditions and ramps the selects at
5 mV/ns, dropping the first 10 ns while the released conditions settle. It
gave 0.4763 VDD at ff, 1.98 V, 100 C against 0.4725 VDD from the DC sweep, and
a margin at every crossing.

1.24 VDDP drop measured across a sleep entry
--------------------------------------------

The macro bench first took the VDDP drop over each active cycle up to the
next rising edge. With the clock stopped high for 70 ns after the last read,
that window held the whole sleep entry, and the figure read 549 mV at ff,
which was the intended discharge of VDDP. The window of a cycle now ends at
the next edge, 10 ns after its own edge, or 3 ns after a sleep that rises in
it, whichever comes first, because the sleep delay keeps the header on for at
least 3.9 ns after sleep rises with the clock high.

1.25 Late sleep reached the clamps only through the flop's set
--------------------------------------------------------------

The routed sequencer missed setup by 1.10 ns at the slow corner (ss, -40 C,
1.60 V, 5% derate). A sleep raised 1.5 ns before an edge reached iso, pch
and ready only through sleep_q, whose set-to-output alone takes 0.9 ns
there, and the outputs must settle 0.3 ns before the edge. The macro bench
passed with 0.24 ns to spare at ss, 1.62 V, which left no room for a larger
load or a slower die. The clamps and ready now also take the set term
itself, so a late sleep passes two gates and a buffer. The seq_delay bench
(`signoff sim` at ss) gives 0.32 ns from sleep to ready and 0.57 ns from
sleep to iso, against 1.26 ns to the clamps before.

1.26 Clock tree builder took the clamps for clock sinks
-------------------------------------------------------

With clk in the set term and the set term feeding the clamps, the stock
flow's tree builder followed clk through every gate to the kept output
buffers and stopped on them (ODB-0370). The set window (the OR of not clk
and sleep_late) is a kit cell of its own, the SDC stops the clock at its
output, and a hook before the tree is built skips every net between that
output and the kept buffers or flops. The timer was also left with paths
that cannot move an output (sleep through the sleep delay, through
sleep_q's set-to-output, and a falling sleep), and each carries a written
false path in flow/lobrf_seq.sdc.

1.27 Reset test voided a run whose discharge was unknown
--------------------------------------------------------

With the set window's inputs swapped, sleep never set sleep_q from reset,
so dis stayed unknown. The reset test took a dis that never rose for an SDF
file that had missed the chains, and ended without its count, so the logic
bench exited with an error instead of a figure. The test now judges the SDF
file only when dis is known, and an unknown dis is counted with the other
outputs (5 of 5 in each reset run of that sequencer).

1.28 Model sleep current taken from a different window than the macro's
-----------------------------------------------------------------------

The header block simulation first took the sleep current at 25 to 50 us
with Gear integration, after the floating VDDP nets had finished draining,
which gave 88 nA at tt against the macro's 140 nA and cost over 20 CPU
minutes a corner. It now stays asleep for 400 ns and averages 200 to
400 ns with the trapezoidal rule, as the sleep bench does, and gives
141.1 nA at tt (`signoff sim` of model_check at tt). Gear at a 2 ns step
gave the header 70 nA less in the same window, so the window and the
method both follow the sleep bench.

1.29 Sleep current moved with the sequencer netlist
---------------------------------------------------

After the set term change of note 1.25, the sleep bench gave 186.0 nA at tt
and 4,560 nA at ff, against 140.1 nA and 3,554 nA before, and the model's
block sum stayed at 141.1 nA and 3,537 nA. The sleep bench was run again at
tt on both sequencer netlists with a meter on each VDD branch of the top
level. The array's VDD current at 200 to 400 ns was 173.1 nA against
128.6 nA, while the sequencer (1.0 nA against 0.9 nA), the header's VDD and
the merges moved by less than 0.2 nA. hdr, dis, iso and VDDP followed the
same waveforms at power-up in both runs, and in both the current fell
through the run (436, 272 and 163 nA against 348, 221 and 122 nA at 50 to
100, 100 to 200 and 300 to 400 ns). The cause is not established. The
data that the storage cells take at power-up is the first suspect, because
nothing in the array itself changed. The row is met with 14 nA to spare.

1.30 More sign-off jobs than cores
----------------------------------

A ``.ci/run`` pinned to two cores ran ``signoff run`` at -j 4, so four
whole-macro runs of about 4 GB each shared two cores. Each cost about
17.5 CPU minutes, against 10 when the same four ran on eight cores, which
put the whole run at about 170 minutes on two cores. The Makefile now runs
one job a core, at most four, and the model block decks run one at a time
on a machine of two cores. No 2-core run of that form has been made.

1.31 Sleep current was the supply's trapezoidal ringing
-------------------------------------------------------

The sleep bench averaged I(VDD) from 200 to 400 ns with the trapezoidal
rule, under which the ideal supply's current alternated between about +10
and -10 uA on every step, so its 186.0 nA at tt (and the 140.1 nA before
it, note 1.29) was the residue of that alternation and moved with the step
cap. The bench now sets all 1s and then all 0s by initial conditions,
integrates with gear at a step cap of 100 ns once asleep, runs 256 us, and
takes the first doubling window that agrees with the one before within 2%
(tools/settle.tcl). At tt both patterns settle by the 64 to 128 us window,
at 13.28 nA (all 1s) and 14.99 nA (all 0s), and at ff by 2 us, at 3,440 and
4,409 nA (`signoff sim` of the sleep bench at tt and ff). The decay was the
read-port nodes that float while VDDP is off: over 0.1 to 255 us at tt the
stack nodes fall from 0.46 to 0.21 V, the keeper inverters' outputs from
0.70 to 0.33 V, the NAND outputs from 0.63 to 0.50 V (all 1s) or 0.37 V
(all 0s), pchb from 0.25 to 0.016 V and the write bitlines from 0.12 to
0.02 V, while VDDP stays at microvolts and the storage nodes and the
sequencer's outputs do not move. Note 1.29's open question has the same
answer: the cells' power-up data and these floating nodes, averaged over a
ringing current.

Starting the whole macro from initial conditions with a steady supply left
its operating point unsolved after 8 minutes of gmin stepping, and a ramped
supply would lose the stored data, so the decks with known contents
(sleep, power and the model's reference) start with uic.

The power bench's current rang too, between -113 and +120 uA on every step
in the quiet part of each cycle. Gear moves its average by 0.8% (0.6324
against 0.6375 mW at tt), and the bench now integrates with gear.

1.32 Flow setup slack was a latch's time borrowing
--------------------------------------------------

flow_setup_slack read 0.0000 ns on every run, because OpenSTA reports a
path into a latch that borrows time with zero slack. The worst setup path
at the slow corner ends at the iso_hold latch, which borrows 2.287 ns of
the 4.545 ns it may. The report reader now takes a borrowing path's margin
as its largest borrow less the borrow it takes (2.258 ns there), and every
other path's slack as before, so the figure is 0.2664 ns at the slow
corner, from sleep to ready (tclsh flow/lobrf_seq_flow.tcl on commit
c4ef79e's sequencer).

1.33 Noise margin moved with the select ramp
--------------------------------------------

The noise bench ramped all selects at 5 mV/ns and gave 0.47634 VDD at ff,
while the DC sweep of note 1.23 gave 0.4725 VDD. Halving the rate gave
0.47601, 0.47554 and 0.47525 VDD at 2.5, 1.25 and 0.625 mV/ns (`signoff
sim` of the noise bench at ff with each rate, 11, 18, 30 and 51 s of wall
time). The first two rates agree within 1 mV, so the bench now ramps at
2.5 mV/ns. Each halving still lowers the margin by 0.6 to 0.9 mV, so the
ramp's figure sits a few millivolts above the DC figure. The margin is
more than twice the 0.20 VDD limit either way.

1.34 Write margin measured the select pulse
-------------------------------------------

The write margin is the select pulse left after the cell has flipped, so
it read 5.00 to 5.06 ns at every corner and over mismatch, and a cell near
failing its write would show the same figure until the write failed. The
write bench now replaces the stand-in gate load of word 0's other seven
cells with seven real cells, whose bitlines are held at fixed levels, and
prints the write trip voltage, the highest level of the low write bitline
at which each still flips within the select pulse. Nominal runs gave 0.35,
0.30, 0.40, 0.45 and 0.30 VDD at tt, ss, ff, sf and fs, and the worst of
20 samples was 0.35 VDD at sf and 0.25 VDD at fs (`signoff sim` of the write
bench). The cell needed its own entry in the configuration's library,
because the extracted column carries no bitcell subcircuit.

1.35 Model hold later than the transistors' by the time step
-------------------------------------------------------------

With every bit timed, the model's output hold still came out later than the
reference run's earliest dout change at four corners, by 5.7, 0.1, 10.0
and 4.0 ps at tt, ff, sf and fs (`signoff sim` of the model bench at each
corner on commit 210b37f), while ss kept 3 ps. The read block simulation
and the reference cross the dout edge in steps of about 60 ps at the
default truncation tolerance, and the block's latch and driver stages came
out about 5 ps slower each. With trtol=1 in bench/model/read.sp the margin
is 7.3, 16.0, 6.9, 3.0 and 5.0 ps at tt, ss, ff, sf and fs, and the access
error 2.1, 2.5, 2.0, 4.3 and 3.6% (`signoff sim` of the model bench with
that deck). The read deck takes about 1.7 times as long.

1.36 Sleep bench's first settling window held one sample
---------------------------------------------------------

With the sleep bench's step cap raised from 100 ns to 1 us, the run at ff
stopped in tools/settle.tcl: the window from 1 to 2 us held a single
sample of the supply current, and the check refuses a window with fewer
than two. At tt the same deck passed, because its current settles only in
the 32 to 64 us window, where 1 us steps give dozens of samples. The deck
now carries a source that only adds breakpoints every 100 ns up to 4 us,
so the first two windows are sampled as finely as before, and the 1 us
cap holds after them. The settling check is unchanged.

1.37 Sleep trials depended on the trial before
----------------------------------------------

sleep.sp runs its four trials on one sequencer, and each trial found the
sequencer as the trial before left it. A rising sleep that misses its set
window (the setup trial of a rising sleep, at the rising edge of 21 ns) sets
sleep_q only at the next falling edge, which was the very edge of the hold
trial of a falling sleep (26 ns). A falling sleep shortly before that edge
then found sleep_q still clear and failed for want of the setup trial, not
of its own hold, in every step where the setup trial failed. The hold trial
of a falling sleep now comes a cycle later (36 ns), and the hold trial of a
rising sleep two cycles after it (51 ns), so that each trial finds the state
it needs whether the trial before passed or failed. sleep.sp runs 53 ns a
step against 43.

1.38 Sleep races not resolved at the 100 ps step cap
----------------------------------------------------

A rising sleep is taken through the set window that the rising edge of clk
closes, and near the edge that window passes only a runt pulse to the set
input of the sleep_q flop. A falling sleep races the falling edge into the
same flop. At the 100 ps step cap of sleep.sp, with ngspice's default
tolerances, the outcome of a trial near its threshold depends on where the
steps fall, not monotonically on the offset. Single trials of sleep.sp at ss
(ngspice by hand on the deck with signoff's header of the setup bench) gave
the results below, each a pass (P) or fail (F) of the trial's own checks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Trial, offset (ns)
     - 100 ps cap
     - 10 ps or 5 ps cap
   * - setup of a rising sleep, -0.08 to -0.145
     - P at -0.08, F at -0.10 to -0.12, P at -0.125 to -0.14, F at -0.145
     - P at -0.10 and above, F at -0.11 and below (5 ps)
   * - hold of a rising sleep, 0.02 to 0.14
     - F at 0.02 to 0.08, P at 0.10 and 0.12, F at 0.14
     - F at 0.10 and below, P at 0.105 and above (10 ps)
   * - setup of a falling sleep, 0.06 to 0.13
     - F at 0.06 and 0.07, P at 0.08 and 0.09, F at 0.10, P at 0.11 up
     - F at 0.08 and below, P at 0.09 and above (10 ps)

A 25 ps cap gave the 10 ps threshold of the hold trial, at 2.3 times the
cost of a trial, and reltol=3e-5 at the 100 ps cap came within 5 ps of the
rising thresholds with twice the time points. The sleep figures of both the
old and the new bench therefore move by tens of picoseconds with the order
in which a search meets its offsets: setup_sleep at ss read 0.0996, 0.0878
and 0.1282 ns in the three runs of note 2.5, against a threshold
between 0.08 and 0.09 ns at the 10 ps cap. Every sleep figure stays far
inside its limit, but the 1% rule cannot be judged on them until sleep.sp
resolves the races, which would add about 40% to the setup bench. The item
stays on signoff/pending as setup-sleep-resolution.

1.39 Power window's last cycle presented no operation
-----------------------------------------------------

The power bench averages the supply current over the four cycles from 40
to 80 ns, each launching a read and a write. Its stimulus presented an
idle cycle (we low, addresses and data at 0) 1 ns after the last of those
edges, so the window's last cycle lacked the input, latch and decode
activity that every cycle of a steady stream has. The current of the deck
of the ``.ci/run`` of commit 1a5dc09 at tt, written out by ngspice by hand,
showed that cycle's falling-edge pulse at 1.1 mA against 1.9 mA in the
other three, and cycle means of 0.360, 0.365, 0.365 and 0.316 mA, so
p_active_mw read about 3% low. The bench now presents a fifth operation in
that cycle, continuing the pattern, and stops one edge later so that the
fifth read is checked too; the window is unchanged. `signoff sim` of the
power bench at tt gave 0.6539 mW against 0.6324, with errors 0, as did the
``.ci/run`` of commit b32d2da pinned to two cores. Its deck, with the
current written out in the same way, gives cycle means of 0.360, 0.365,
0.365 and 0.363 mA, and each cycle's current falls below 4 uA in the last
nanosecond before the next edge.

1.40 Sleep current steps at the breakpoint grid
-----------------------------------------------

Plotted from the sleep bench's current files of the ``.ci/run`` of commit
1a5dc09, the sleep current at tt jumps at each 100 ns breakpoint of the
grid of note 1.36 and falls back within a few steps: by up to 7.5 nA on
30 nA at 1 us and about 1 nA by 4 us, and about 1 nA on 4.4 uA at ff.
Gear restarts at first order with a small step at each breakpoint, and no
node of the macro switches there, so the jumps are the integration's and
not the circuit's. After 4 us the current decays smoothly with no ringing
at both corners and in both patterns. At tt the figures come from the 64
to 128 us windows, past the grid; at ff they come from the 2 to 4 us
window, where the jumps are under 0.05% of the current. The grid is kept.

2. Cuts of simulation cost
==========================

Each note below records a change of step cap, pattern or run length made
to fit the sign-off into a two-core CI machine, with the figures of the
rows that read the changed bench at every corner they name, before and
after. The "before" figures are those of the ``.ci/run`` of commit 260845b
(datasheet section 6), whose simulated decks equal those of the commit
before the cut. A change is kept only where no signed-off figure moves by
more than 1% of its row's limit. CPU minutes are user time of one
`signoff sim` run on the 8-core machine with other runs beside it.

2.1 Sleep bench at a 1 us step cap
----------------------------------

Once asleep nothing in the macro switches, so the sleep bench now caps its
step at 1 us instead of 100 ns, with a 100 ns grid of breakpoints over the
first 4 us (note 1.36). `signoff sim` of the sleep bench gave the figures
below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt before
     - tt after
     - ff before
     - ff after
   * - i_sleep_na, worse pattern (all 0s)
     - 14.99
     - 14.90
     - 4409
     - 4410
   * - all 1s (nA)
     - 13.28
     - 13.30
     - 3440
     - 3440
   * - CPU minutes
     - 10.8
     - 2.9
     - about 11
     - 3.1

The rows sleep_current (tt, limit 200 nA) and sleep_current_hot (ff, 5,000
nA) moved by 0.09 and 0.7 nA, against 2 and 50 nA allowed.

2.2 Macro bench in 14 clock edges
---------------------------------

The macro bench ran 21 edges over 482 ns. Its schedule now runs 14 edges
over 280 ns and stops at the rising edge that bounds its last read's
sample. It keeps every check and figure: two writes and a read before a
sleep entered and left with the clock stopped high for 70 ns, the dropped
operation of the waking edge, the first read after each wake with a write
in the same cycle and every bit toggling, the race edge with the cycles
before and after it as they were (a write of w21 and a read of w10, then a
write of w10 and a read of ~P from w0, then the read address of w31), the
sleep risen 1.5 ns before an edge, and a wake released 0.3 ns past a
falling edge. The clock now stops low for 60 ns instead of 200 ns, which
still leaves VDDP at 0.06 to 0.11 mV at the release. The storage checks
now probe bits 0 and 7 of all four written words and check the bit each
holds as well as its levels, because two of the words written last are
read back by no cycle. A first cut without writes in the first cycles after
the wakes read 9 and 15 ps faster at ss and sf than before, because those
writes load VDDP in the slowest reads, so they were put back. The table
below gives the final schedule's figures from `signoff sim` of the macro
bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Figure, before / after
     - tt
     - ss
     - ff
     - sf
     - fs
   * - errors
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - t_access_ns
     - 1.111 / 1.116
     - 1.737 / 1.741
     - 0.8429 / 0.8421
     - 1.429 / 1.416
     - 1.053 / 1.053
   * - t_wake_ns
     - 25.82 / 25.83
     - 26.45 / 26.45
     - 25.56 / 25.56
     - 26.13 / 26.12
     - 25.77 / 25.77
   * - m_pch_off_ps
     -
     -
     - 198.3 / 198.3
     -
     - 229.9 / 229.9
   * - m_pch_on_ps
     -
     -
     - 125.1 / 125.1
     -
     - 150.0 / 150.0
   * - m_write_hold_ps
     -
     -
     - 169.2 / 169.2
     -
     - 196.2 / 196.2
   * - m_latch_ps
     -
     -
     - 379.7 / 379.7
     -
     - 444.3 / 444.3
   * - m_decode_ps
     -
     -
     - 285.9 / 285.7
     -
     - 337.2 / 336.9
   * - CPU minutes
     - 9.8
     - 8.8
     - 8.5
     - 11.4
     - 8.3

The largest moves are 13 ps of access at sf (35 ps allowed), 0.02 ns of
wake (0.3 ns allowed) and 0.3 ps of race margin (1 ps allowed). The access
at sf and tt is slightly lower because the old schedule's slowest read, in
its second round of writes, is not repeated. Before the cut a run cost
about 13.6 CPU minutes with five at once, and the CPU minutes above were
taken with up to four other runs on the machine.

2.3 Fast bench in six edges
---------------------------

The fast bench ran seven operations at 150 MHz over ten edges. It now
writes three words and reads each back in the next cycle, the last two
reads toggling every bit, and stops at the edge that bounds its last
sample, six edges in all. Its row fast_clock counts errors, which stay 0
at tt, and its access came out at 1.108 ns. It costs 3.1 CPU minutes
against 6.7.

2.4 Power bench stops at its window's end
-----------------------------------------

The power bench averages the supply current from its first active edge to
its last rising edge, and ran 1 ns past it. It then stopped at that edge, so
the window and its samples were unchanged: p_active_mw was 0.6324 mW at tt
before and after, and a run cost 3.9 CPU minutes against 4.4. Note 1.39
later added one cycle after the window.

2.5 Setup bench without the sequencer's wake
--------------------------------------------

The setup bench cost 13.9 CPU minutes for ss and ff, 84% of it in
latches.sp. Every step woke the whole sequencer on a short clock before the
first trial, 12 ns of 52 with eight clock edges, and the sequencer's 477
transistors were a third of the deck. latches.sp now leaves the sequencer
out. ready and pch hold still while the macro is awake, so the sequencer's
own output buffers (sky130_fd_sc_hd__buf_4 and buf_2) drive them from held
inputs, and its four cells on clk (clkinv_1, dlrtn_1, dfrtp_1, or2b_1) stay
as its clock load, tied as when awake. scripts/setup_search.tcl compares
every cell on clk, ready and pch with the sequencer netlist and stops when
they differ, so a new synthesis cannot leave the deck behind. The first
trial edge comes 3 ns after the operating point.

A window trial now keeps its pin at the starting level from half a period
before the edge, where the trial before it ends, and no longer returns it 3
ns either side of the edge. In the cyclic order of kinds every trial ends at
the level that the next one starts from, so each pin changes once a cycle,
at its trial. Each kind bisects its own bracket: setup from -1.5 to 2.3 ns
and hold from -0.75 to 0.5 ns, each at least 0.2 ns wider than every figure
at ss and ff. Eight steps then resolve 14.8 ps of setup and 4.9 ps of hold,
against 19.5 ps for both before, which was coarser than 1% of either limit.
The script derives the number of steps from the brackets and 1% of each
limit, and a search that leaves its bracket still stops the bench.

The table below compares the figures of the sign-off run of commit 260845b
(eight steps of 19.5 ps), the same code rerun with eleven steps (2.4 ps, the
scripts of commit 98556c8 with only the step count changed, run by `tclsh`
with signoff's environment of the setup bench), and the new bench
(`signoff sim` of the setup bench), each at ss and ff. The change column is the new
figure less the eleven-step one. Every figure is within 1% of its limit of
the eleven-step run (15 ps for setup, 5 ps for hold) except setup_sleep at
ss, whose figure is not resolved at the step cap of either bench (see the
note on the sleep races). The setup figures sit about 10 ps above the
eleven-step run because an answer is the passing end of a 14.8 ps bracket.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 10 12 12 12 10

   * - Figure (ns)
     - ss, 8 steps
     - ss, 11 steps
     - ss, new
     - change (ps)
     - ff, 8 steps
     - ff, 11 steps
     - ff, new
     - change (ps)
   * - setup_raddr
     - 0.1031
     - 0.0909
     - 0.1014
     - 10.5
     - 0.0291
     - 0.0267
     - 0.0315
     - 4.8
   * - hold_raddr
     - 0.0959
     - 0.0790
     - 0.0765
     - -2.5
     - 0.0529
     - 0.0459
     - 0.0482
     - 2.3
   * - setup_waddr
     - -0.0335
     - -0.0507
     - -0.0470
     - 3.7
     - -0.0490
     - -0.0539
     - -0.0428
     - 11.1
   * - hold_waddr
     - 0.2328
     - 0.2230
     - 0.2231
     - 0.1
     - 0.1310
     - 0.1289
     - 0.1312
     - 2.3
   * - setup_din
     - 0.5724
     - 0.5651
     - 0.5769
     - 11.8
     - 0.1859
     - 0.1688
     - 0.1804
     - 11.6
   * - hold_din
     - -0.0411
     - -0.0557
     - -0.0607
     - -5.0
     - -0.0258
     - -0.0258
     - -0.0256
     - 0.2
   * - setup_we
     - -0.0146
     - -0.0171
     - -0.0030
     - 14.1
     - -0.0497
     - -0.0497
     - -0.0434
     - 6.3
   * - hold_we
     - 0.2137
     - 0.2113
     - 0.2138
     - 2.5
     - 0.1314
     - 0.1195
     - 0.1171
     - -2.4
   * - setup_sleep
     - 0.0996
     - 0.0878
     - 0.1282
     - 40.4
     - 0.0636
     - 0.0467
     - 0.0567
     - 10.0
   * - hold_sleep
     - 0.1565
     - 0.1491
     - 0.1467
     - -2.4
     - 0.0178
     - 0.0111
     - 0.0137
     - 2.6

Run at the same time on the same machine, the old bench took 7.14 and 6.76
CPU minutes at ss and ff (13.9 together, 1.10 GB peak), and the new bench
4.78 and 4.50 (9.28 together, 0.84 GB peak). The six minutes of the plan's
budget are not reached. Of a new step at ss, latches.sp takes about 2,500
Newton iterations and sleep.sp about 3,500, so sleep.sp is now about a third
of the time, and each further step of either deck costs what a bisection
step needs: four trial cycles of latches.sp and one trial sequence of
sleep.sp.

One step of latches.sp with every hold trial at 0.2175 ns was run at ss with
the 100 ps cap and with a 10 ps cap, for the old deck and the new one
(ngspice through the setup script with signoff's environment). At 10 ps the
two decks agree within 0.5 ps on the latch clocks: wle rises 147.0 and 147.3
ps after clk and the read decoder's lclkd 162.7 and 162.8 ps. At the 100 ps
cap the old deck gave 142.2 and 156.8 ps, 5 ps early, and the new deck 148.1
and 161.6 ps. The hold trial of we at 0.2175 ns passed only in the old deck
at the 100 ps cap and failed in the other three runs. The hold figures of
the latches therefore carry a few picoseconds of the step placement in
either deck, which is the size of 1% of the hold limit.

2.6 Write bench at a 500 ps step cap
------------------------------------

The write bench ran at ngspice's default truncation tolerance (trtol=7)
with a 50 ps step cap. It now runs at trtol=2 with a 500 ps cap, which only
bounds the stretches between edges, where no node that the checks read
moves, and reads VDD from its source instead of from a separate operating
point run. The table below gives the nominal write margin at each corner
(`signoff sim` of the write bench, before and after side by side).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - write_margin_ns
     - tt
     - ss
     - ff
     - sf
     - fs
   * - before
     - 5.0415
     - 5.0062
     - 5.0601
     - 5.0203
     - 5.0427
   * - after
     - 5.0374
     - 5.0074
     - 5.0551
     - 5.0218
     - 5.0366

The nominal write trip stays 0.35, 0.30, 0.40, 0.45 and 0.30 VDD at tt, ss,
ff, sf and fs, and errors stay 0 everywhere. Over the 20 samples the worst
margin moved from 4.9989 to 4.9982 ns at sf and from 5.0325 to 5.0276 ns at
fs, no sample's margin moved by more than 11.5 ps (18 ps allowed), and the
worst trip stays 0.35 VDD at sf and 0.25 VDD at fs. One sample's trip moved
from 0.40 to 0.45 VDD (sf, sample 11), because the check reads the trip
cell at the first time point after the select turns off, which now comes
later. The 45 runs took 12.9 CPU minutes against 17.2 for the old deck in
the same loaded session, where the plan's figure was 16.5.

2.7 Decoder bench at four times the truncation error
----------------------------------------------------

The decoder bench stepped both banks through all 32 words in 35 cycles at
the default truncation error (trtol=7) and a 200 ps step cap, 23,700 Newton
iterations and 3 minutes a corner at ss. Its row reads only the count of
wrong select levels, each compared with 0.9 or 0.2 VDDP. The bench now runs
at trtol=28 with a 1 ns cap, starts its clock at 2 ns instead of 10 ns, and
puts the cycles of ready low and we low before the last two words, whose
cycles show that both banks recover, so 34 cycles cover every word of both
banks. The table below gives both runs (`signoff sim` of the decoder bench
at each corner, the two run side by side). The printed delays and the
highest level of a select that must stay low are not rows.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - ss, before
     - ss, after
     - ff, before
     - ff, after
     - fs, before
     - fs, after
   * - errors (decoder_select)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - t_rsel_ns
     - 0.5987
     - 0.6019
     - 0.3313
     - 0.3587
     - 0.3716
     - 0.3935
   * - t_wsel_ns
     - 0.5669
     - 0.5695
     - 0.3202
     - 0.3369
     - 0.3558
     - 0.3759
   * - v_off_peak (mV)
     - 1.51
     - 1.07
     - 2.59
     - 1.49
     - 2.87
     - 1.78
   * - CPU minutes
     - 2.97
     - 1.52
     - 2.70
     - 1.88
     - 3.00
     - 1.87

The delays at ff and fs come out up to 8% later and the few millivolts of
coupling on the idle selects 40% lower, so the bench no longer times the
selects to better than 10%. To check that the coarser steps still count a
bad decode, the ff deck was run with its address hold cut from 0.5 ns to
0.05 and 0.03 ns, at and inside the address latches' own hold. At trtol=7
with the 200 ps cap it counted 92 and 113 errors, and at trtol=28 with the 1
ns cap 93 and 116. The three corners took 8.67 CPU minutes before and 5.27
after (0.91 GB peak both), short of the five of the plan.

2.8 Model rows read the model bench, and model_check runs at ss alone
---------------------------------------------------------------------

model_check ran the model's block simulations and the model at every
corner, 22 CPU minutes in all, only so that the select driver fault had a
bench without the whole-macro reference, and the fault reran it at every
corner although it is caught at ss alone. The model's own rows
(model_read_access, model_wake, model_function and model_hold) now read the
model bench, which prints the same figures at every corner, and model_check
has one row of its own, model_check_access, which holds the model's access
within 3.5 ns at ss. The fault seldrv_pullup_long is aimed at that row. In a
copy of the tree with the patch applied, ``signoff sim`` of model_check at
ss gave 3.652 ns against the limit of 3.5 ns, and the unpatched bench gave
1.669 ns. ``make model-params`` still runs model_check at every corner,
because ``signoff sim`` runs a bench at the corner it is given, and its run
folder can now be chosen with PARAMS_OUT.

2.9 Model read deck at the default truncation tolerance after its timed reads
-----------------------------------------------------------------------------

The read block deck ran 85 ns at trtol=1 (note 1.35), the larger part of
its corner's block simulations. It now runs at trtol=1 up to 57.5 ns,
2.5 ns after the edge of the last timed read, and the two write cycles
after that at the default of 7, switched by ngspice's option command at a
pause of the run. Up to 57.5 ns the run takes exactly the steps it took
before, so every timed read of every bit at every corner gave the same
access and hold to five digits as the deck of commit 260845b (``signoff
sim`` of model_check at each corner with both decks). The idle and read
charge windows end before 57.5 ns and did not move. The write energy, which
no row reads, moved as the table below gives.

.. list-table::
   :header-rows: 1

   * - e_write_pj
     - tt
     - ss
     - ff
     - sf
     - fs
   * - trtol=1 throughout
     - 1.914
     - 1.541
     - 2.564
     - 1.476
     - 2.581
   * - default after 57.5 ns
     - 1.937
     - 1.516
     - 2.639
     - 1.430
     - 2.662

The model bench's rows then gave the same figures as the run of commit
260845b in datasheet section 6, at every corner, as the table below gives
(``signoff sim`` of the model bench at each corner).

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - model_access (access_error_pct)
     - 2.116
     - 2.476
     - 2.004
     - 4.281
     - 3.598
   * - model_read_access (model_access_ns)
     - 1.084
     - 1.669
     - 0.826
     - 1.362
     - 1.013
   * - model_wake (model_wake_ns)
     - 25.984
     - 26.569
     - 25.726
     - 26.262
     - 25.913
   * - model_function (model_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model_hold (hold_margin_ns)
     - 0.00728
     - 0.01599
     - 0.00686
     - 0.00303
     - 0.00502

Three cheaper decks were run first and dropped, because each moved the
model's access by more than 0.1 points of access error at one corner. With
the wake at the default of 7 as well, up to 0.5 ns before the first timed
edge, the first read after the wake came out 2.7 ps slower at sf (1.3644
against 1.3617 ns) and 1.2 ps slower at fs, which moves the access error at
sf by 0.14 points. With trtol=1 only from 0.5 ns before to 2.5 ns after
each timed edge, and with bits 1 to 7 as one merge instance of m=7 (trtol=1
throughout), the model's access at ss came out at 1.663 and 1.665 ns
against 1.669 ns, 0.35 and 0.23 points of access error. The deck of commit
260845b gives the third read at ss 5.6 ps slower than the first, and either
change takes most of that away, so the timed reads carry a few picoseconds
of numerical uncertainty, more than the 1 ps that 0.1 points of access
error allow at ff. Those decks took 80 to 116 s at tt or ss, against
170 to 180 s for this one and 190 to 205 s for the deck of commit 260845b,
each run beside one other block run.

2.10 Idle deck ends once its currents have settled
--------------------------------------------------

The standby run of the idle block deck integrated 256 us at every corner.
It now pauses every 20 time points and ends at the first bound of the
doubling windows from 2 us at which the last two windows of every block
agree within 1.9%, a hair inside the 2% of tools/settle.tcl, which still
judges the written waveform. The pause is ngspice's ``stop after``, which
sets no breakpoint. A pause at a given time (``stop when``) sets one, and
the restart after it put spikes of up to 6.8 uA into the sequencer's meter
at ff, so that its standby current no longer settled by 256 us, and a
header current of 11 pA at sf rang past its mean. The operating points of
the sleep runs also skip ngspice's direct Newton attempt (noopiter), which
failed after its 100 iterations every time before gmin stepping found the
point. The sleep runs give the same currents as before. ``signoff sim`` of
model_check at each corner gave the standby figures in the table below.

.. list-table::
   :header-rows: 1

   * - Standby run
     - tt
     - ss
     - ff
     - sf
     - fs
   * - end (us), before
     - 256
     - 256
     - 256
     - 256
     - 256
   * - end (us), now
     - 47.4
     - 139.7
     - 11.7
     - 256
     - 25.4
   * - i_standby_na, before
     - 71.858
     - 4.9292
     - 35668.88
     - 4.9173
     - 15788.97
   * - i_standby_na, now
     - 71.861
     - 4.9256
     - 35668.99
     - 4.9537
     - 15789.01

At sf the decoders and select drivers draw 145 to 190 pA each in standby,
and the run with pauses gave them up to 12% more (the read select driver
0.1638 against 0.1461 nA) and the sum 0.7% more, which shows how far the
settled figure is resolved there. No row reads it.

Three other forms were run and dropped. A standby run from the operating
point, not from the initial conditions (uic), took 27,000 iterations at ss
and left a column drawing 318 nA. Both sleep patterns in one run, with the
even column and the merge holding 1s and the odd column and a second merge
holding 0s, tripled the run's time points after 1 us and had not finished
after 10 CPU minutes. The standby run without the reset that precedes it
settled to the same currents at tt, ss and ff, but not by 256 us at sf,
where the header's 11 pA moved by 2.3% between the last two windows.

2.11 Cost of the model benches
------------------------------

The block simulations of model_check at tt, with the decks of commit
260845b and with these, run at the same time beside each other, took 274
and 245 s of CPU time. The read deck took 189 and 171 s and the idle deck
85 and 67 s of wall time. The plan's budget
of 1.5 CPU minutes a corner for the block simulations is not met. A deck
load costs about 15 s and a reset about 7 s before its first time point
(ngspice's subcircuit and parameter expansion of the kit's models), a
Newton iteration of the read deck about 13 ms, and the read deck must keep
its first 57.5 ns as they are to hold the model's access within 0.1 points
of access error. With the cheaper read decks above the block simulations
would still take 2.5 to 3 minutes a corner.

The model bench at the five corners took 490, 470, 433, 524 and 446 s of
CPU time at tt, ss, ff, sf and fs (39.4 minutes, peak 4.05 GB), of which
the whole-macro reference took 198 to 264 s of wall time (18.8 minutes in
all). Before, model_check's 21.6 minutes at five corners and the same
reference come to about 40 minutes, and the CI run of commit 260845b
summed 45.3 minutes of wall time for the model bench, so its budget of
28 minutes is not met either. model_check at ss took 254 s (4.2 minutes,
peak 1.97 GB) against 21.6 minutes at five corners before, and the select
driver fault took 268 s at ss against a run at every corner before.
