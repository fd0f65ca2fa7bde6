* ============================================================================
* lobrf_header.spice  VDDP header, discharge, select clamps and decap
* ============================================================================
* XMIL couples the header gate to VDDP, so VDDP rises at the driver pull-down
* current over XMIL and the wake inrush is limited at ff. XMIL also slows the
* header turn-off, so XDRVP is wide.

.subckt lobrf_header hdr dis iso_in pch_in iso pch
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10
+ rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21
+ rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10
+ wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 wsel18 wsel19 wsel20 wsel21
+ wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ VDD VDDP VSS

* ---------------------------------------------------------------- header
XHDR0  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ 400 um in eight: 6 nA off at ff, about 20 mV clock-edge drop
XHDR1  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0
XHDR2  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0
XHDR3  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0
XHDR4  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0
XHDR5  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0
XHDR6  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0
XHDR7  VDDP        header_gate VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=50    l=0.15  ad=14.5    as=14.5    pd=100.6  ps=100.6  $ as XHDR0

* ---------------------------------------------------------------- gate driver
XDRVP  header_gate hdr         VDD  VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.15  ad=2.32    as=2.32    pd=16.58  ps=16.58  $ turns the header off in 1 to 2 ns against XMIL
XDRVN  header_gate hdr         VSS  VSS  sky130_fd_pr__nfet_01v8     w=8     l=1     ad=2.32    as=2.32    pd=16.58  ps=16.58  $ weak pull-down sets the ramp (5.5 ns at ff, 9.5 ns at ss), long channel to narrow its corner spread
XMIL   header_gate VDDP                  sky130_fd_pr__cap_mim_m3_1  w=25    l=25    $ 1.27 pF Miller capacitor, about ten times the header's gate-drain overlap

* ---------------------------------------------------------------- discharge
XDIS   VDDP        dis         VSS  VSS  sky130_fd_pr__nfet_01v8     w=20    l=0.15  ad=5.8     as=5.8     pd=40.58  ps=40.58  $ empties about 55 pF to 0.1 V in 11 to 13 ns

* ---------------------------------------------------------------- select clamps
XCR0   rsel0       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum: holds only a dead driver's leakage, adds little select load
XCR1   rsel1       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR2   rsel2       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR3   rsel3       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR4   rsel4       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR5   rsel5       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR6   rsel6       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR7   rsel7       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR8   rsel8       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR9   rsel9       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR10  rsel10      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR11  rsel11      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR12  rsel12      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR13  rsel13      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR14  rsel14      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR15  rsel15      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR16  rsel16      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR17  rsel17      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR18  rsel18      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR19  rsel19      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR20  rsel20      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR21  rsel21      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR22  rsel22      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR23  rsel23      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR24  rsel24      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR25  rsel25      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR26  rsel26      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR27  rsel27      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR28  rsel28      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR29  rsel29      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR30  rsel30      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCR31  rsel31      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW0   wsel0       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW1   wsel1       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW2   wsel2       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW3   wsel3       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW4   wsel4       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW5   wsel5       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW6   wsel6       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW7   wsel7       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW8   wsel8       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW9   wsel9       iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW10  wsel10      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW11  wsel11      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW12  wsel12      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW13  wsel13      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW14  wsel14      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW15  wsel15      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW16  wsel16      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW17  wsel17      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW18  wsel18      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW19  wsel19      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW20  wsel20      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW21  wsel21      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW22  wsel22      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW23  wsel23      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW24  wsel24      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW25  wsel25      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW26  wsel26      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW27  wsel27      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW28  wsel28      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW29  wsel29      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW30  wsel30      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0
XCW31  wsel31      iso         VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ as XCR0

* ---------------------------------------------------------------- iso and pch buffers
XISO1P iso_mid     iso_in      VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ hvt, off in sleep, where a standard pfet leaks 60 nA at ff
XISO1N iso_mid     iso_in      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, drives one inverter
XISO2P iso         iso_mid     VDD  VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ 64 clamp gates and 20 fF outside, about 100 fF
XISO2N iso         iso_mid     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ half the pfet
XPCH1P pch_mid     pch_in      VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ as XISO1P
XPCH1N pch_mid     pch_in      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, drives one inverter
XPCH2P pch         pch_mid     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1    $ two clock gates outside, about 10 fF
XPCH2N pch         pch_mid     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86   ps=1.86   $ half the pfet

* ---------------------------------------------------------------- VDDP decap
XDEC0  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ 30 x 30 um is the largest MIM, 17 give 30.9 pF at tt
XDEC1  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC2  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC3  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC4  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC5  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC6  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC7  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC8  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC9  VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC10 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC11 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC12 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC13 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC14 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC15 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0
XDEC16 VDDP        VSS                   sky130_fd_pr__cap_mim_m3_1  w=30    l=30    $ as XDEC0

.ends lobrf_header
