# lobrf

lobrf is a 32-word by 8-bit register file hard macro on SKY130 for the
always-on sequencer of a low-power image sensor. It has one write port and one
read port, runs from a 100 MHz clock, delivers read data within 3.5 ns of the
rising edge, keeps its contents in sleep with its periphery rail off, and
reads correctly again 30 ns after waking. Its read port is a pseudostatic
local bitline: a deselected read stack sits at minus VDD of gate-source
underdrive, so the bitline holds with low-threshold pulldowns and a small
keeper.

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
on one core of this machine (`signoff sim` at ss, the first run with the
extracted column, timed by GNU time). At most four such runs fit in
24 GB, so `make check` keeps `signoff run` at -j 4. The decks cap the
transient step at 200 ps and the configuration runs ngspice with
`klu bypass=1`. These options were compared with plain ones on the first
cut's macro bench at tt and ss, where every figure moved by less than 0.8%
and a run took 11.6 minutes against 44 to 47.

The decoder bench capped its step at the 20 ps print step and took
4.1 minutes at fs; with a 200 ps cap it takes 1.3 minutes, and its select
delays move by less than 1% (design note 1.14).

The whole `.ci/run` that made the figures of the datasheet, on a fresh clone
with an empty HOME, took 85 min 10 s of wall time and 334 CPU minutes
(328.2 user, 6.1 system) on this 8-core machine, of which `signoff run` took
3,738 s for the rows of signoff/lobrf.toml and 1,346 s for its faults, and
about 20 s for signoff/lobrf_column.toml. Up to ten ngspice processes shared
the eight cores, since each model bench runs two decks at once under -j 4,
and every run slowed down: the macro bench took 18 to 22 minutes a corner
against 9.5 minutes alone. The table below gives the CPU minutes by part, as
the summed wall time of each part's runs, beside the plan's budget. The two
model benches run two decks at once, so their CPU time is higher than their
summed wall time.

| Part | Runs | Minutes | Budget |
|---|---|---|---|
| macro, fast, power, sleep, paths | 5 + 1 + 1 + 2 + 2 whole-macro runs | 133.4 | 95 |
| decoder | 3 corners | 13.0 | 10 |
| noise, droop, write with mismatch | 11 + 1 + 45 short runs | 20.1 | 15 |
| column: DRC, LVS, extraction, droop | one | 0.3 | 5 |
| model and model_check benches | 5 + 5 corners, with a macro read of 7 edges in each model run | 79.5 | 25 |
| faults | write row and model_read_access at five corners, logic bench | 44.6 | 12 |
| logic, flow, build and unit tests | one each | 2.0 for the flow, about 1 for the rest | 8 |
| total, from the shell's time | | 334 | 170 |

Alone on one core, a model_check run took 3.7 CPU minutes at tt and a model
run 5.8 (`signoff sim` at tt, timed by the shell). The model benches are
over their budget because the header block simulation holds the whole VDDP
load for 450 ns and the read block simulation holds the whole periphery for
15 cycles, and the fault on the model's row repeats model_check at every
corner.

The same `.ci/run` was started on two cores of this machine (taskset to
cores 0 and 1, on a fresh clone of the commit with the datasheet) and
stopped after 38 minutes, before its end. Its first four macro runs, four
at once on the two cores, took 34.6 to 37.0 minutes of wall time each, so
each cost about 17.5 CPU minutes, as on eight cores. At that rate the whole
run needs about 334 CPU minutes, which two cores take in about 170 minutes,
over CI's 120. The same parts cost less in the previous sign-off run,
before the model benches were added: the whole-macro benches took 76 CPU
minutes there against 133 here, and signoff/lobrf_column.toml, which runs
alone after the rest, 11 s against 20 s, so the same work ran slower on
this machine. Even at the earlier rate
the run would need about 190 CPU minutes, 95 minutes on two cores, so a
2-core machine keeps little margin, and the whole-macro benches, which are
over half the cost, are the place to cut it. The 30-minute aim of the
specification is missed on eight cores and on two.
