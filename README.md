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

@RESULTS@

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

A whole-macro deck with the extracted column holds about 5,500 transistors.
The macro bench at ss took 9.5 minutes of wall time and 4.0 GB of peak memory
on one core (`signoff sim` at ss, the first run with the extracted column,
timed by GNU time). At most four such runs fit in 24 GB, so `make check`
runs `signoff run` with one job a core, at most four. The decks cap the
transient step at 200 ps and the configuration runs ngspice with
`klu bypass=1`. These options were compared with plain ones on the first
cut's macro bench at tt and ss, where every figure moved by less than 0.8%
and a run took 11.6 minutes against 44 to 47.

The decoder bench capped its step at the 20 ps print step and took
4.1 minutes at fs; with a 200 ps cap it takes 1.3 minutes, and its select
delays move by less than 1% (design note 1.14).

The last `.ci/run`, on a fresh clone with an empty HOME, took 50 min 17 s of
wall time and 147 CPU minutes (144.1 user, 3.3 system) on this 8-core
machine, of which `signoff run` took 1,924 s for the rows of
signoff/lobrf.toml and 1,075 s for its faults, and about 10 s for
signoff/lobrf_column.toml. It ended SIGNOFF PASS on both configurations,
and its 31 figures equal those of the sign-off run of the datasheet. The
table below gives the CPU minutes by part, as the summed wall time of each
part's runs under -j 4, beside the plan's budget. The model benches run two
decks at once on this machine, so their CPU time is somewhat higher than
their summed wall time.

| Part | Runs | Minutes | Budget |
|---|---|---|---|
| macro, fast, power, sleep, paths | 5 + 1 + 1 + 2 + 2 whole-macro runs | 60.3 | 95 |
| decoder | 3 corners | 4.6 | 10 |
| noise, droop, write with mismatch | 11 + 1 + 45 short runs | 7.8 | 15 |
| column: DRC, LVS, extraction, droop | one | 0.2 | 5 |
| model and model_check benches | 5 + 5 corners, with a macro read of 7 edges in each model run | 53.5 | 25 |
| faults | write row and model_read_access at five corners, logic bench | 32.7 | 12 |
| logic, flow, build and unit tests | one each | 1.4 for the flow, about 1 for the rest | 8 |
| total, from the shell's time | | 147 | 170 |

The model benches and the model fault are over their budgets because the
header block simulation holds the whole VDDP load for 450 ns and the read
block simulation holds the whole periphery for 15 cycles, and the fault
repeats model_check at every corner. The total stays within the plan's 170.

The sign-off run of the datasheet (commit a43785b) took 85 min 10 s and
334 CPU minutes, because other simulations shared the machine with it, and
every run slowed down: the macro bench took 18 to 22 minutes a corner there
against 9.3 to 11.3 in the last run.

An earlier `.ci/run` pinned to two cores of this machine (taskset) ran
`signoff run` at -j 4 and was stopped after 38 minutes, before its end. Its
first four macro runs, four at once on two cores, cost about 17.5 CPU
minutes each, against 10 on eight cores, because more jobs than cores thrash
the cache. The Makefile now runs one sign-off job a core, at most four, and
the model benches run one deck at a time on a machine of two cores. A
2-core run of that form was not made, so the figure for two cores is an
estimate: of the last run's 147 CPU minutes, about 17 are the model fault's
five corners, which run one after the other, so two cores need about
(147 - 17) / 2 + 17 = 82 minutes, within CI's 120. The 30-minute aim of the
specification is missed on eight cores and would be on two.
