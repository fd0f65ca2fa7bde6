* ============================================================================
* lobrf_column.spice  16-cell local bitline, precharge and keeper
* ============================================================================

.subckt lobrf_column rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7
+ rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7
+ wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wbl wblb lbl pchb VDD VDDP VSS

* ---------------------------------------------------------------- cells
X0  rsel0  wsel0  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X1  rsel1  wsel1  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X2  rsel2  wsel2  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X3  rsel3  wsel3  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X4  rsel4  wsel4  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X5  rsel5  wsel5  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X6  rsel6  wsel6  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X7  rsel7  wsel7  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X8  rsel8  wsel8  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X9  rsel9  wsel9  wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X10 rsel10 wsel10 wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X11 rsel11 wsel11 wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X12 rsel12 wsel12 wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X13 rsel13 wsel13 wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X14 rsel14 wsel14 wbl wblb lbl VDD VDDP VSS lobrf_bitcell
X15 rsel15 wsel15 wbl wblb lbl VDD VDDP VSS lobrf_bitcell

* ---------------------------------------------------------------- precharge
XPRE  lbl pchb VDDP VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ restores 16 cells and wire within the low half cycle at ss

* ---------------------------------------------------------------- keeper
XKP   lbl kb  VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, about 5% of the M1-M2 stack current
XKIP  kb  lbl VDDP VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeper inverter
XKIN  kb  lbl VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, trips near VDDP/2 with the 2.5x weaker pfet

.ends lobrf_column
