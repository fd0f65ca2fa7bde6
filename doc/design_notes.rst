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
------------------------------------------------------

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
