lobrf setup bench: address, enable and data input latches
* ============================================================================
* latches.sp  input latches with their clock path and loads
* ============================================================================
* Both decoders, the write select-driver bank and the eight write drivers
* sit as in lobrf, without the array, the read select drivers, the merges,
* the header and the sequencer. scripts/setup_search.tcl writes every pin's
* waveform and runs one transient for each step of the search.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ============================================================================
* Supplies and pins
* ============================================================================
VDD     VDD       0 {vdd}
RDDP    VDD       VDDP 1     $ periphery rail with the header's on-resistance order
VSS     VSS       0 0

VCLK    clk_src     0 pwl(0 0)
VRADDR0 raddr0_src  0 pwl(0 0)
VRADDR1 raddr1_src  0 pwl(0 0)
VRADDR2 raddr2_src  0 pwl(0 0)
VRADDR3 raddr3_src  0 pwl(0 0)
VRADDR4 raddr4_src  0 pwl(0 0)
VWADDR0 waddr0_src  0 pwl(0 0)
VWADDR1 waddr1_src  0 pwl(0 0)
VWADDR2 waddr2_src  0 pwl(0 0)
VWADDR3 waddr3_src  0 pwl(0 0)
VWADDR4 waddr4_src  0 pwl(0 0)
VWE     we_src      0 pwl(0 0)
VDIN0   din0_src    0 pwl(0 0)
VDIN1   din1_src    0 pwl(0 0)
VDIN2   din2_src    0 pwl(0 0)
VDIN3   din3_src    0 pwl(0 0)
VDIN4   din4_src    0 pwl(0 0)
VDIN5   din5_src    0 pwl(0 0)
VDIN6   din6_src    0 pwl(0 0)
VDIN7   din7_src    0 pwl(0 0)

RCLK    clk_src     clk    1k
RRADDR0 raddr0_src  raddr0 1k
RRADDR1 raddr1_src  raddr1 1k
RRADDR2 raddr2_src  raddr2 1k
RRADDR3 raddr3_src  raddr3 1k
RRADDR4 raddr4_src  raddr4 1k
RWADDR0 waddr0_src  waddr0 1k
RWADDR1 waddr1_src  waddr1 1k
RWADDR2 waddr2_src  waddr2 1k
RWADDR3 waddr3_src  waddr3 1k
RWADDR4 waddr4_src  waddr4 1k
RWE     we_src      we     1k
RDIN0   din0_src    din0   1k
RDIN1   din1_src    din1   1k
RDIN2   din2_src    din2   1k
RDIN3   din3_src    din3   1k
RDIN4   din4_src    din4   1k
RDIN5   din5_src    din5   1k
RDIN6   din6_src    din6   1k
RDIN7   din7_src    din7   1k

* ============================================================================
* Sequencer
* ============================================================================
* The sequencer is left out, because ready and pch hold still while the
* macro is awake, so the trials need no wake. Its own output buffers drive
* both from held inputs, pch straight from its buffer because the header's
* two inverters only delay a level that holds still. Its four cells on clk
* stay as its clock load, tied as when awake, and scripts/setup_search.tcl
* checks every cell on clk, ready and pch against the sequencer netlist.
VREADYIN  ready_next 0 {vdd}
VPCHIN    clamp_next 0 0
XREADYBUF ready_next VSS VSS VDD VDD ready sky130_fd_sc_hd__buf_4  $ the sequencer's ready buffer
XPCHBUF   clamp_next VSS VSS VDD VDD pch   sky130_fd_sc_hd__buf_2  $ its pch buffer
CPCQ    pch    VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CWREADY ready  VSS 15f  $ estimate, 150 um to both decoders and the pin
CREADY  ready  VSS 20f  $ pin load

XCLKINV   clk     VSS VSS VDD VDD clk_b      sky130_fd_sc_hd__clkinv_1  $ its clock inverter, unloaded
XCLKLATCH VDD clk VDD VSS VSS VDD VDD clamp_q sky130_fd_sc_hd__dlrtn_1  $ its clamp latch, awake and out of reset
XCLKFLOP  clk VDD VDD VSS VSS VDD VDD awake   sky130_fd_sc_hd__dfrtp_1  $ its wake flop, out of reset
XCLKOR    VSS clk VSS VSS VDD VDD set_open    sky130_fd_sc_hd__or2b_1   $ its set window gate, sleep_late low

* ============================================================================
* Read port
* ============================================================================
XRDEC
+ clk ready ready raddr0 raddr1 raddr2 raddr3 raddr4 rdec0 rdec1 rdec2 rdec3 rdec4 rdec5
+ rdec6 rdec7 rdec8 rdec9 rdec10 rdec11 rdec12 rdec13 rdec14 rdec15 rdec16 rdec17 rdec18
+ rdec19 rdec20 rdec21 rdec22 rdec23 rdec24 rdec25 rdec26 rdec27 rdec28 rdec29 rdec30 rdec31
+ ren VDDP VSS lobrf_decoder
CWREN   ren    VSS 9f   $ estimate, 90 um to the eight output latches

* The read select drivers are left out, and their clock input stays on clk.
XRCP VDDP clk VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58  $ as the read bank's clock input pfet
XRCN VSS  clk VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ as its nfet

* ============================================================================
* Write port
* ============================================================================
XWDEC
+ wle we ready waddr0 waddr1 waddr2 waddr3 waddr4 wdec0 wdec1 wdec2 wdec3 wdec4 wdec5 wdec6
+ wdec7 wdec8 wdec9 wdec10 wdec11 wdec12 wdec13 wdec14 wdec15 wdec16 wdec17 wdec18 wdec19
+ wdec20 wdec21 wdec22 wdec23 wdec24 wdec25 wdec26 wdec27 wdec28 wdec29 wdec30 wdec31 wen
+ VDDP VSS lobrf_decoder
XWDRV
+ clk pch wdec0 wdec1 wdec2 wdec3 wdec4 wdec5 wdec6 wdec7 wdec8 wdec9 wdec10 wdec11 wdec12
+ wdec13 wdec14 wdec15 wdec16 wdec17 wdec18 wdec19 wdec20 wdec21 wdec22 wdec23 wdec24 wdec25
+ wdec26 wdec27 wdec28 wdec29 wdec30 wdec31 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7
+ wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 wsel18 wsel19 wsel20
+ wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31 wrep wpclk
+ wpchb wle VDDP VSS lobrf_seldrv
XWLN    VSS  wrep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ as cell pass gate
CWREP   wrep   VSS 30f  $ estimate, a whole select line of wire
CWWLE   wle    VSS 10f  $ estimate, 100 um to the eight write drivers and the write decoder

XWRD0 din0 wle wbl0_0 wblb0_0 wbl0_1 wblb0_1 VDDP VSS lobrf_wrdrv
XWRD1 din1 wle wbl1_0 wblb1_0 wbl1_1 wblb1_1 VDDP VSS lobrf_wrdrv
XWRD2 din2 wle wbl2_0 wblb2_0 wbl2_1 wblb2_1 VDDP VSS lobrf_wrdrv
XWRD3 din3 wle wbl3_0 wblb3_0 wbl3_1 wblb3_1 VDDP VSS lobrf_wrdrv
XWRD4 din4 wle wbl4_0 wblb4_0 wbl4_1 wblb4_1 VDDP VSS lobrf_wrdrv
XWRD5 din5 wle wbl5_0 wblb5_0 wbl5_1 wblb5_1 VDDP VSS lobrf_wrdrv
XWRD6 din6 wle wbl6_0 wblb6_0 wbl6_1 wblb6_1 VDDP VSS lobrf_wrdrv
XWRD7 din7 wle wbl7_0 wblb7_0 wbl7_1 wblb7_1 VDDP VSS lobrf_wrdrv

.end
