* ============================================================================
* lobrf_merge.spice  NAND2 column merge, output latch and driver
* ============================================================================
* The NAND is on VDDP; the latch and driver are on VDD, so dout keeps the last
* read through sleep. The latch enable is gated by iso, so a dead VDDP input
* is never sampled.

.subckt lobrf_merge lbl0 lbl1 pclk ren iso dout VDD VDDP VSS

* ---------------------------------------------------------------- NAND merge
XMP0  nd  lbl0 VDDP VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ rising nd is the read edge, drives the latch gate
XMP1  nd  lbl1 VDDP VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ matched to XMP0, equal bitline loads
XMN0  nd  lbl0 mn   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=1.26  $ series pair, only the precharge edge, off the read path
XMN1  mn  lbl1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=1.26 ps=2.26  $ matched to XMN0

* ---------------------------------------------------------------- latch enable
XIIP  isob iso  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, iso is static during a read
XIIN  isob iso  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XEP0  enb pclk  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, NAND3 pull-ups in parallel
XEP1  enb ren   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XEP2  enb isob  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XEN0  enb pclk  e1  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.21   pd=2.58 ps=1.42  $ 3-high stack at 2.4x, opens the latch early in the cycle
XEN1  e1  ren   e2  VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.21   as=0.21   pd=1.42 ps=1.42  $ matched to XEN0
XEN2  e2  isob  VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.21   as=0.29   pd=1.42 ps=2.58  $ matched to XEN0
XEIP  en  enb   VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives two gates of the pass gate and feedback
XEIN  en  enb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ falling en closes the latch, ahead of the NAND fall

* ---------------------------------------------------------------- latch
XTN   nd  en   la  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass gate, passes the rising nd edge with the pfet
XTP   nd  enb  la  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ carries the high level of nd to a full VDD
XLIP  lb  la   VDD VDD  sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ forward inverter, drives the output stage
XLIN  lb  la   VSS VSS  sky130_fd_pr__nfet_01v8 w=0.60 l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78  $ falling lb is the read edge
XFP0  fp  lb   VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84  $ minimum, feedback only holds
XFP1  la  en   fp  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=0.84 ps=1.42  $ minimum, feedback off while transparent
XFN1  la  enb  fn  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=0.84  $ minimum
XFN0  fn  lb   VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=0.84 ps=1.42  $ minimum

* ---------------------------------------------------------------- output driver
XOP   dout lb  VDD VDD  sky130_fd_pr__pfet_01v8 w=3.00 l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ 20 fF pin load in about 100 ps
XON   dout lb  VSS VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ half the pfet, balanced edges

.ends lobrf_merge
