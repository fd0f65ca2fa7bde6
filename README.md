# lobrf

lobrf is a 32-word by 8-bit register file hard macro on SKY130 for the
always-on sequencer of a low-power image sensor. It has one write port and one
read port, runs from a 100 MHz clock, delivers read data within 3.5 ns of the
rising edge, keeps its contents in sleep with its periphery rail off, and
reads correctly again 30 ns after waking. Its read port is a pseudostatic
local bitline: a deselected read stack sits at minus VDD of gate-source
underdrive, so the bitline holds with low-threshold pulldowns and a small
keeper.

The diagram below shows the blocks and the nets between them.

```
 raddr --> latches --> NAND-NOR decoder --> footed-domino drivers --> rsel[31:0] --+
 waddr, we --> latches --> NAND-NOR decoder --> domino drivers ----> wsel[31:0] --+|
                                     pchb, write-latch enable (replicas) -------+ ||
 din --> latches --> write drivers, local inversion --> wbl, wblb ----------+   | ||
                                                                            v   v vv
                  16 x 16 13T cells: storage on VDD, read ports on VDDP
                  16 local bitlines, each with precharge and keeper
                                        | lbl[15:0]
                  NAND2 merge x 8 (VDDP) --> output latch and driver (VDD) --> dout[7:0]
 sleep, clk --> sequencer (kit cells, VDD) --> hdr, dis, iso, pch, ready
                header: VDD to VDDP hvt pfet, discharge, select clamps, decap
```

The table below gives the main results, each the worst over the corners
that its row names, from the `.ci/run` of commit 260845b (datasheet section
6) with the extracted column, except where a run is named beside the figure.

| Figure | Worst | Corner | Limit |
|---|---|---|---|
| Read access | 1.737 ns | ss | at most 3.5 ns |
| Wake to first read, worst release phase | 26.45 ns | ss | at most 30 ns |
| Sleep current, settled | 14.99 nA | tt | at most 200 nA |
| Sleep current, settled | 4,409 nA | ff | at most 5,000 nA (stretch) |
| Active power, a read and a write every cycle (`.ci/run` of commit b32d2da, design note 1.39) | 0.654 mW | tt | at most 2 mW |
| Noise margin, worst of 10 mismatch samples | 0.468 VDD | ff | at least 0.20 VDD |
| Bitline droop after 1 us | 0.039 mV | ff | at most 20 mV |
| Input setup, worst class (din) | 0.572 ns | ss | at most 1.5 ns |
| Input hold, worst class (waddr) | 0.233 ns | ss | at most 0.5 ns |
| Write trip voltage, worst of 20 mismatch samples | 0.25 VDD | fs | at least 0.2 VDD |
| Race margins, worst (precharge on) | 125.1 ps | ff | at least 100 ps |
| Model read access against the transistors | 4.3% | sf | at most 10% |

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the design,
its pins, timing and currents, and gives every sign-off figure at each corner
with the run that made it, the crossed corners and mismatch, the column
layout, the real-number model and the sequencer's logic and flow. Design
failures met on the way are kept in doc/design_notes.rst, and the review
findings with their fixes in doc/design_review.rst.

## 1 Use

`make` synthesises the sequencer, draws the column, runs the macro bench at
tt and prints its figures. `make check` builds everything from source, runs
the unit tests, runs `signoff run` whole on every configuration in signoff/
and prints signoff/pending; it is the project's test command and what CI
runs, followed by `make plots PLOT_DIR=build/plots`, which draws the
datasheet's plots again from that run. `make crossed` runs the crossed
corners of datasheet section 7, `make layout-png` redraws the layout
picture, `make model-params` renews the model's parameter files in
model/params/ from the model_check bench at each corner, and `make plots`
redraws the datasheet's plots in doc/ from build/signoff/lobrf; none of
these is part of CI.

The project needs `signoff`, the sign-off tool of this design flow, together
with ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
its stock flow under $FLOW_HOME, gnuplot, Tcl and the SKY130 kit under
$PDK_ROOT. `signoff run` ends with one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on signoff/pending, which lists every figure not yet met and every
part not yet built.

## 2 Simulation cost

A whole-macro deck with the extracted column holds about 5,500 transistors
and peaks at 4.05 GB (GNU time's maximum resident size of a `signoff sim`
run). The decks cap the transient step at 200 ps and the configuration
runs ngspice with `klu bypass=1`, which moved no figure of the first cut's
macro bench by more than 0.8% and cut a run from 44 minutes to 11.6. The
Makefile gives each configuration as many sign-off jobs as its largest
deck's peak memory allows within 22 GB, at most one a core: 5 for
signoff/lobrf.toml and 8 for signoff/lobrf_column.toml on this 8-core
machine, and 2 for both on two cores. The command benches (model,
model_check and setup) run their decks one at a time.

The cost of sign-off was cut bench by bench to fit CI on a two-core
machine, with no check, corner, mismatch sample, row or fault dropped, and
each cut was kept only where the figures of the rows that read its bench
moved by less than 1% of their limits at every corner they name (design
notes section 2). The one exception is setup_sleep at ss, which the setup
bench's sleep deck does not resolve to 1% of its limit before or after the
cut, and which stays on signoff/pending (design note 1.38). The table below gives each bench's runs, its CPU minutes
before the cut (the summed wall time of its runs in the `.ci/run` of commit
260845b, one core each, five at once), its CPU minutes after the cut (the
summed user time of `signoff sim` runs of each bench on this 8-core
machine, with up to four other runs beside them), its minutes on two cores
(the summed wall time of its runs in the `.ci/run` of commit b32d2da
pinned to two cores, two runs at once, whose power bench runs one cycle
more than in the After column, design note 1.39), its peak memory and the
budget of the plan.

| Bench | Runs | Before | After | Two cores | Peak (GB) | Budget |
|---|---|---|---|---|---|---|
| macro | 5 | 68.1 | 46.8 | 39.3 | 4.05 | 51 |
| model, with its reference | 5 | 45.3 | 39.4 | 30.2 | 4.05 | 28 |
| model_check | 1 (ss) | 25.8 (5 runs) | 4.2 | 2.9 | 1.97 | 2 |
| sleep | 2 | 21.6 | 6.0 | 6.0 | 4.05 | 7 |
| fast and power | 2 | 11.1 | 7.0 | 7.1 | 4.05 | 8 |
| setup | 2 | 13.2 | 9.3 | 5.5 | 0.84 | 6 |
| write | 45 | 16.5 | 12.9 | 9.0 | 0.60 | 12 |
| decoder | 3 | 8.7 | 5.3 | 3.3 | 0.91 | 5 |
| noise and droop | 12 | 4.0 | not cut | 1.8 | 0.36 | 4 |
| flow and logic | 2 | 3.3 | not cut | 2.8 | | 3 |
| faults | 3 | about 26 | about 7 | 3.1 (wall, one at a time) | 1.97 | 6 |

In the After column the benches add up to about 145 CPU minutes against
the 132 that the plan gives them. The macro bench runs 14 clock edges instead of 21, the
sleep bench steps 1 us once asleep, the fast bench writes three words and
reads them back, and the model's own rows read the model bench, so
model_check and the model fault run at ss alone. In that column the
model, model_check and setup benches miss their budgets by 2 to 11 minutes, and the write and
decoder benches and the faults by about a minute each. The model bench's
read block deck must take its first 57.5 ns exactly as
before to hold the model's access error within 0.1 points, and its block
simulations take about 4 minutes a corner against 1.5 (design note 2.11).
The setup bench no longer wakes the sequencer in each step, but its sleep
deck is now a third of its time (note 2.5).

On two cores the benches add up to about 111 CPU minutes, and only the
model and model_check benches miss their budgets, by 2.2 and 0.9 minutes.
The `.ci/run` of commit b32d2da pinned to two cores (`taskset -c 0,1`),
on a fresh clone beside a copy of shared/ with an empty HOME and CI=true
on this 8-core machine, passed every unit test and ended SIGNOFF PASS on
both configurations in 3,456 s of wall time (57.6 minutes, against the
plan's 80 for lobrf and CI's 120): signoff/lobrf.toml passed all 42 items
of its specification check in 3,245 s and its 3 faults in 188 s, and
signoff/lobrf_column.toml took under half a minute. The same run of
commit 1a5dc09, before the power bench's change, took 3,571 s. The
`.ci/run` of commit 25543d6 on eight cores took 2,097 s (35 minutes).
