* ============================================================================
* lobrf_bitcell.spice  13T cell with pseudostatic read port
* ============================================================================
* Storage on VDD and written through two nfet pass gates. The read port is on
* VDDP: a select-driven pfet holds the stack node x at VDDP while rsel is low,
* so the upper lvt device sees -VDDP of gate-source underdrive whenever the
* word is deselected. Every pfet sits in the VDD n-well.

.subckt lobrf_bitcell rsel wsel wbl wblb lbl VDD VDDP VSS

* ---------------------------------------------------------------- storage
XPU0  q   qb  VDD VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, weakest pull-up so both pass gates win a write
XPU1  qb  q   VDD VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, mirror of XPU0
XPD0  q   qb  VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, storage is never read through the pass gates
XPD1  qb  q   VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, mirror of XPD0
XPG0  wbl wsel q  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2.5x the pull-up pfet, pulls q low against it
XPG1  wblb wsel qb VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matched to XPG0, the two sides assist each other

* ---------------------------------------------------------------- read stack
XM1   x   rsel VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt minimum width, pulls x down when selected
XM2   lbl n   x   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26  $ lvt minimum width, bitline pulldown, shares x with XM1
XPS   x   rsel VDDP VDD sky130_fd_pr__pfet_01v8    w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 2x the lvt pull-down after mobility, keeps x above the NOR trip under select noise

* ---------------------------------------------------------------- NOR of x and qb
XNP0  np  x   VDDP VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=1.26  $ series pair at 2x width, n rise is on the read path
XNP1  n   qb  np  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=1.26  $ matched to XNP0
XNN0  n   x   VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds n low while x is high
XNN1  n   qb  VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds n low for a stored 0

.ends lobrf_bitcell
