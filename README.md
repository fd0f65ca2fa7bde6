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
that its row names, from the `.ci/run` of commit 260845b (section 2) with
the extracted column, except where a run is named beside the figure.

| Figure | Worst | Corner | Limit |
|---|---|---|---|
| Read access | 1.737 ns | ss | at most 3.5 ns |
| Wake to first read, worst release phase | 26.45 ns | ss | at most 30 ns |
| Sleep current, settled | 14.99 nA | tt | at most 200 nA |
| Sleep current, settled | 4,409 nA | ff | at most 5,000 nA (stretch) |
| Active power, a read and a write every cycle | 0.632 mW | tt | at most 2 mW |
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

The `.ci/run` of commit 260845b, on a fresh clone with an empty HOME on this
8-core machine, built everything and passed the unit tests in under a
minute, and its `signoff run` of signoff/lobrf.toml passed all 41 items of
the specification check in 2,846 s (47 minutes). Its faults were still
running 57 minutes after the start, when this section was written, so the
run's whole wall time and CPU minutes are not recorded here. The table
below gives each bench's runs, the summed wall time of its runs (one core
each, five at once), its peak memory and the budget of the plan. The
model's fault reruns model_check at every corner, and the write fault the
write rows.

| Bench | Runs | Minutes | Peak (GB) | Budget (minutes) |
|---|---|---|---|---|
| macro | 5 | 68.1 | 4.05 | 55 |
| model | 5 | 45.3 | 4.05 | 15 |
| model_check | 5 | 25.8 | 1.97 | 5 |
| sleep | 2 | 21.6 | 4.05 | 10 with fast and power |
| fast | 1 | 6.7 | 4.0 |  |
| power | 1 | 4.4 | 4.0 |  |
| setup | 2 | 13.2 | 1.10 | 5 with flow, logic, build and tests |
| write | 45 | 16.5 | 0.69 |  |
| decoder | 3 | 8.7 | 0.91 | 5 |
| noise | 11 | 3.8 | 0.36 | 9 with droop and write |
| droop | 1 | 0.2 | 0.36 |  |
| flow | 1 | 3.3 |  |  |
| logic | 1 | 0.0 |  |  |
The plan's budget for lobrf was 110 CPU minutes, and the benches of this
run alone took 218, so the cut of the plan's section 13 is not reached. The macro runs
cost about 13.6 minutes each with five at once, against 10 with four, and
the model benches about 9 minutes a corner, because the read block deck
now runs every bit at trtol=1 (design note 1.35) and its block simulations
take about 5 minutes a corner against the budget's one. The sleep bench
runs 256 us of gear integration for each pattern at a 100 ns step cap,
about 11 minutes a corner. The setup bench takes 6 minutes a corner.

A `.ci/run` of commit 6f187ac pinned to two cores (`taskset -c 0,1`, -j 2)
was stopped after 47 minutes, before its end, to free the machine for the
run above: by then it had finished the unit tests and five macro runs
(75.8 minutes, 15.2 each, two at once), the sleep bench at tt (9.5
minutes) and part of the model bench. At the CPU of the 8-core run and the
slowdown of its macro runs on two cores, a whole two-core run would take
about 120 minutes, over the 100 minutes that the modes need and at CI's
limit. What would bring it back, in order of the time it saves: the
sleep bench at a 1 us step cap once asleep (3.4 minutes at tt in a
`signoff sim` beside other runs, against 10.8 here, and 14.90 against
14.99 nA), the model's read block deck cut to the read
path alone with its charge windows in a second, shorter deck, the model
fault aimed at a row of fewer corners, and the setup bench's we searches
merged into fewer cycles.
