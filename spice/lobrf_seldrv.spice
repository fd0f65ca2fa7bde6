* ============================================================================
* lobrf_seldrv.spice  gated clock and footed-domino select drivers
* ============================================================================
* pchb and wle rise straight from their clocks and fall only after rep has
* fallen, so the bitline precharge and the write latches wait for every select.

* ============================================================================
* Domino stage
* ============================================================================
.subckt lobrf_seldrv_stage dec sel pclk VDDP VSS

XPRE dyn  pclk VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ restores dyn within 0.3 ns, a light load on pclk
XEVA dyn  dec  foot VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ top of the stack, dyn falls in 0.1 ns at ss
XFOT foot pclk VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ matched to XEVA
XKEP dyn  sel  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, far above the stack leakage at ff, 100 C and weak against evaluate
XOUP sel  dyn  VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ raises a 40 fF select line within 0.15 ns at ss
XOUN sel  dyn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.50 l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ select fall has the whole low phase

.ends lobrf_seldrv_stage

* ============================================================================
* Select drivers
* ============================================================================
.subckt lobrf_seldrv clk pch
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ dec16 dec17 dec18 dec19 dec20 dec21 dec22 dec23 dec24 dec25 dec26 dec27 dec28 dec29 dec30 dec31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ rep pclk pchb wle VDDP VSS

* ---------------------------------------------------------------- clock input
XCIP clkb clk VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58  $ one gate load of about 5 fF on the clock pin
XCIN clkb clk VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ half the pfet after mobility

* ---------------------------------------------------------------- pclk gate and buffer
XGPA pgp   clkb  VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ two in series, rise starts the evaluate
XGPB pclkg pch   pgp  VDDP sky130_fd_pr__pfet_01v8 w=4.00  l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ as XGPA
XGNA pclkg clkb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ fast pclk fall, the foot is off before the next address decodes
XGNB pclkg pch   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ as XGNA
XB1P pclkn pclkg VDDP VDDP sky130_fd_pr__pfet_01v8 w=5.00  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ the final stage and the pchb gate, fanout four
XB1N pclkn pclkg VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.50  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ half the pfet after mobility
XB2P pclk  pclkn VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.00 l=0.15 ad=2.90  as=2.90  pd=20.58 ps=20.58  $ 33 precharge and foot gates, about 180 fF
XB2N pclk  pclkn VSS  VSS  sky130_fd_pr__nfet_01v8 w=5.00  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ half the pfet after mobility

* ---------------------------------------------------------------- word drivers
XS0  dec0  sel0  pclk VDDP VSS lobrf_seldrv_stage
XS1  dec1  sel1  pclk VDDP VSS lobrf_seldrv_stage
XS2  dec2  sel2  pclk VDDP VSS lobrf_seldrv_stage
XS3  dec3  sel3  pclk VDDP VSS lobrf_seldrv_stage
XS4  dec4  sel4  pclk VDDP VSS lobrf_seldrv_stage
XS5  dec5  sel5  pclk VDDP VSS lobrf_seldrv_stage
XS6  dec6  sel6  pclk VDDP VSS lobrf_seldrv_stage
XS7  dec7  sel7  pclk VDDP VSS lobrf_seldrv_stage
XS8  dec8  sel8  pclk VDDP VSS lobrf_seldrv_stage
XS9  dec9  sel9  pclk VDDP VSS lobrf_seldrv_stage
XS10 dec10 sel10 pclk VDDP VSS lobrf_seldrv_stage
XS11 dec11 sel11 pclk VDDP VSS lobrf_seldrv_stage
XS12 dec12 sel12 pclk VDDP VSS lobrf_seldrv_stage
XS13 dec13 sel13 pclk VDDP VSS lobrf_seldrv_stage
XS14 dec14 sel14 pclk VDDP VSS lobrf_seldrv_stage
XS15 dec15 sel15 pclk VDDP VSS lobrf_seldrv_stage
XS16 dec16 sel16 pclk VDDP VSS lobrf_seldrv_stage
XS17 dec17 sel17 pclk VDDP VSS lobrf_seldrv_stage
XS18 dec18 sel18 pclk VDDP VSS lobrf_seldrv_stage
XS19 dec19 sel19 pclk VDDP VSS lobrf_seldrv_stage
XS20 dec20 sel20 pclk VDDP VSS lobrf_seldrv_stage
XS21 dec21 sel21 pclk VDDP VSS lobrf_seldrv_stage
XS22 dec22 sel22 pclk VDDP VSS lobrf_seldrv_stage
XS23 dec23 sel23 pclk VDDP VSS lobrf_seldrv_stage
XS24 dec24 sel24 pclk VDDP VSS lobrf_seldrv_stage
XS25 dec25 sel25 pclk VDDP VSS lobrf_seldrv_stage
XS26 dec26 sel26 pclk VDDP VSS lobrf_seldrv_stage
XS27 dec27 sel27 pclk VDDP VSS lobrf_seldrv_stage
XS28 dec28 sel28 pclk VDDP VSS lobrf_seldrv_stage
XS29 dec29 sel29 pclk VDDP VSS lobrf_seldrv_stage
XS30 dec30 sel30 pclk VDDP VSS lobrf_seldrv_stage
XS31 dec31 sel31 pclk VDDP VSS lobrf_seldrv_stage

* ---------------------------------------------------------------- replica driver
XREP VDDP rep pclk VDDP VSS lobrf_seldrv_stage

* ---------------------------------------------------------------- rep inverse
* Three stages, so pchb and wle fall well after the slowest real select has
* crossed 0.2 VDD even at fast and cold.
XR1P rep1 rep  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, delay stage on the replica
XR1N rep1 rep  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XR2P rep2 rep1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, delay stage
XR2N rep2 rep1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XRIP repn rep2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ four small gates, a late fall of pchb and wle is safe
XRIN repn rep2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.50 l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ half the pfet after mobility

* ---------------------------------------------------------------- pchb = pclk OR rep
* Taken from pclkn, so pchb rises with pclk itself and ahead of every select.
XHPA pchb pclkn VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.00 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 16 precharge gates and 150 um of wire, about 70 fF
XHPB pchb repn  VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.00  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ holds pchb while rep is high, no edge to drive
XHNA pchb pclkn hn   VSS  sky130_fd_pr__nfet_01v8 w=3.00  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ two in series, the fall only has to follow rep
XHNB hn   repn  VSS  VSS  sky130_fd_pr__nfet_01v8 w=3.00  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as XHNA

* ---------------------------------------------------------------- wle = clk OR rep
XWPA wle clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=6.00 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 14 latch clocks and a decoder clock, about 45 fF
XWPB wle repn VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ holds wle while rep is high, no edge to drive
XWNA wle clkb wn   VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two in series, the fall only has to follow rep
XWNB wn  repn VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XWNA

.ends lobrf_seldrv
