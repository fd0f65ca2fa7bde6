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
