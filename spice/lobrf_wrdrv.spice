* ============================================================================
* lobrf_wrdrv.spice  write data latch and bitline drivers of one bit
* ============================================================================
* The latch holds while wle is high, from the rising clock edge until the
* replica write select has fallen, so new data never meets an open word.

.subckt lobrf_wrdrv din wle wbl0 wblb0 wbl1 wblb1 VDDP VSS

* ---------------------------------------------------------------- clock
XCP   wleb wle VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, local complement of wle
XCN   wleb wle VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ---------------------------------------------------------------- input
* din reaches gates only, so a high pin never forward-biases a VDDP well in
* sleep.
XIP   dinb din VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, half a cycle to settle
XIN   dinb din VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ---------------------------------------------------------------- latch
XTN   dinb wleb la  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
XTP   dinb wle  la  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes the high level
XLIP  lb  la   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives two driver gates and the feedback
XLIN  lb  la   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XFP0  fp  lb   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84  $ minimum, feedback only holds
XFP1  la  wleb fp  VDDP  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=0.84 ps=1.42  $ minimum, on while wle is high
XFN1  la  wle  fn  VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84  $ minimum
XFN0  fn  lb   VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=0.84 ps=1.42  $ minimum

* ---------------------------------------------------------------- drivers
* la holds the complement of din, lb the true value, so wbl is driven from la
* and wblb from lb. Each column has its own pair to keep the two loads equal.
XT0P  wbl0  la  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 16 pass-gate drains and 45 um of wire in 0.2 ns
XT0N  wbl0  la  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ low side does the write, 3x the pass gate
XT1P  wbl1  la  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as XT0P
XT1N  wbl1  la  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XT0N
XC0P  wblb0 lb  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as XT0P
XC0N  wblb0 lb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XT0N
XC1P  wblb1 lb  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as XT0P
XC1N  wblb1 lb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XT0N

.ends lobrf_wrdrv
