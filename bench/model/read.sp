lobrf model bench: read path of all eight bits and cycle charge
* ============================================================================
* read.sp  read path of all eight bits, wake and cycle charge
* ============================================================================
* Bit 0 (both its columns, its merge and its write driver) sits in the whole
* periphery: sequencer, header, both decoders and both select drivers. Bits
* 1 to 7 each have their own merge, output latch, driver and pin load, fed
* by one load column, and the thirteen columns not held leave their
* precharge gates. Each measured block takes its supplies through its own
* 0 V source, so its charge is read apart from the others.
*
* The cells and the output latches start from initial conditions, so no
* cycle is spent writing them. Word 21 (row 10 of the odd column) holds 1
* in bit 0 and 0 in bits 1 to 7, word 10 (row 5 of the even column) the
* complement, and dout holds the complement of word 21 from before the
* sleep, so every bit toggles at every read, the first after the wake too.
* Inputs change 1 ns after a rising edge.
*
*   5 ns      W0; its falling edge clears sleep_q and turns the header on
*   25 ns     W1, ready low; the idle cycle is 25-35 ns
*   35-55 ns  W2-W4, read 21, 10, 21, all three timed; the read cycles are
*             taken at 35-55 ns
*   65-75 ns  W5-W6, write 21 and 10 with the data they hold and read 10
*             and 21; the write cycles are taken at 65-85 ns
*
* Each charge window holds two cycles' edges, one read of each value in
* bit 0, and the setups of the cycles after them, all of the same kind. The
* run stops at 85 ns, where the next write cycle would begin.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------- supplies
VDD    VDD  0 {vdd}
VSS    VSS  0 0

* Block supply meters
VQSEQ  VDD      vdd_seq   0
VQHDR  VDD      vdd_hdr   0
VQHDO  vddp_hdr VDDP      0
VQRDEC VDDP     vddp_rdec 0
VQRDRV VDDP     vddp_rdrv 0
VQWDEC VDDP     vddp_wdec 0
VQWDRV VDDP     vddp_wdrv 0
VQC0D  VDD      vdd_c0    0
VQC0P  VDDP     vddp_c0   0
VQC1D  VDD      vdd_c1    0
VQC1P  VDDP     vddp_c1   0
VQMD   VDD      vdd_m     0
VQMP   VDDP     vddp_m    0
VQWRD  VDDP     vddp_w    0

* ---------------------------------------------------------------- clock and sleep
VCLK   clk_src 0 pwl(0 0
+ 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0
+ 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0
+ 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0
+ 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0
+ 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0
+ 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0)
RCLK   clk_src clk 1k
VSLP   sleep_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
RSLP   sleep_src sleep 1k

* ---------------------------------------------------------------- addresses and data
* rodd is high while word 21 is presented for reading and reven while word
* 10 is, and wodd and weven likewise for writing. Each address pin takes the
* one that matches its bit of the two words. din_rest feeds the other bits.
VRODD  rodd_src  0 pwl(0 {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd}
+ 56n {vdd} 56.1n 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0)
VREVN  reven_src 0 pwl(0 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0
+ 56n 0 56.1n {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd})
VWODD  wodd_src  0 pwl(0 {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd})
VWEVN  weven_src 0 pwl(0 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0)
VWE    we_src    0 pwl(0 0 56n 0 56.1n {vdd})
VDIN   din_src   0 pwl(0 {vdd} 66n {vdd} 66.1n 0 76n 0 76.1n {vdd})
VDINR  dinr_src  0 pwl(0 0 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0)
RRA0   rodd_src  raddr0   1k
RRA1   reven_src raddr1   1k
RRA2   rodd_src  raddr2   1k
RRA3   reven_src raddr3   1k
RRA4   rodd_src  raddr4   1k
RWA0   wodd_src  waddr0   1k
RWA1   weven_src waddr1   1k
RWA2   wodd_src  waddr2   1k
RWA3   weven_src waddr3   1k
RWA4   wodd_src  waddr4   1k
RWE    we_src    we       1k
RDIN   din_src   din      1k
RDINR  dinr_src  din_rest 1k

* ---------------------------------------------------------------- sequencer and header
XSEQ   clk sleep hdr dis iso_q pch_q ready vdd_seq VSS lobrf_seq
XHDR   hdr dis iso_q pch_q iso pch
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10
+ rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21
+ rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10
+ wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 wsel18 wsel19 wsel20 wsel21
+ wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ vdd_hdr vddp_hdr VSS lobrf_header

* ---------------------------------------------------------------- read port
XRDEC  clk ready ready raddr0 raddr1 raddr2 raddr3 raddr4
+ rdec0 rdec1 rdec2 rdec3 rdec4 rdec5 rdec6 rdec7 rdec8 rdec9 rdec10 rdec11 rdec12 rdec13 rdec14 rdec15
+ rdec16 rdec17 rdec18 rdec19 rdec20 rdec21 rdec22 rdec23 rdec24 rdec25 rdec26 rdec27 rdec28 rdec29 rdec30 rdec31
+ ren vddp_rdec VSS lobrf_decoder
XRDRV  clk pch
+ rdec0 rdec1 rdec2 rdec3 rdec4 rdec5 rdec6 rdec7 rdec8 rdec9 rdec10 rdec11 rdec12 rdec13 rdec14 rdec15
+ rdec16 rdec17 rdec18 rdec19 rdec20 rdec21 rdec22 rdec23 rdec24 rdec25 rdec26 rdec27 rdec28 rdec29 rdec30 rdec31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ rrep pclk pchb rwle vddp_rdrv VSS lobrf_seldrv

* ---------------------------------------------------------------- write port
XWDEC  wle we ready waddr0 waddr1 waddr2 waddr3 waddr4
+ wdec0 wdec1 wdec2 wdec3 wdec4 wdec5 wdec6 wdec7 wdec8 wdec9 wdec10 wdec11 wdec12 wdec13 wdec14 wdec15
+ wdec16 wdec17 wdec18 wdec19 wdec20 wdec21 wdec22 wdec23 wdec24 wdec25 wdec26 wdec27 wdec28 wdec29 wdec30 wdec31
+ wen vddp_wdec VSS lobrf_decoder
XWDRV  clk pch
+ wdec0 wdec1 wdec2 wdec3 wdec4 wdec5 wdec6 wdec7 wdec8 wdec9 wdec10 wdec11 wdec12 wdec13 wdec14 wdec15
+ wdec16 wdec17 wdec18 wdec19 wdec20 wdec21 wdec22 wdec23 wdec24 wdec25 wdec26 wdec27 wdec28 wdec29 wdec30 wdec31
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wsel16 wsel17 wsel18 wsel19 wsel20 wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ wrep wpclk wpchb wle vddp_wdrv VSS lobrf_seldrv

* ---------------------------------------------------------------- bit 0
XC0    rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24
+ rsel26 rsel28 rsel30 wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18
+ wsel20 wsel22 wsel24 wsel26 wsel28 wsel30 wbl0 wblb0 lbl0 pchb vdd_c0 vddp_c0 VSS
+ lobrf_column
XC1    rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25
+ rsel27 rsel29 rsel31 wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19
+ wsel21 wsel23 wsel25 wsel27 wsel29 wsel31 wbl1 wblb1 lbl1 pchb vdd_c1 vddp_c1 VSS
+ lobrf_column
XMRG0  lbl0 lbl1 pclk ren iso dout0 vdd_m vddp_m VSS lobrf_merge
XWRD   din wle wbl0 wblb0 wbl1 wblb1 vddp_w VSS lobrf_wrdrv
CDOUT0 dout0 VSS 20f   $ pin load

* ---------------------------------------------------------------- other bits
* The load column stands for the cells of words 10 and 21 in bits 1 to 7:
* seven of its rows sit on each select pair, the last two on word 0. Its
* data are the complement of bit 0's.
XCL    rsel10 rsel10 rsel10 rsel10 rsel10 rsel10 rsel10
+ rsel21 rsel21 rsel21 rsel21 rsel21 rsel21 rsel21 rsel0 rsel0
+ wsel10 wsel10 wsel10 wsel10 wsel10 wsel10 wsel10
+ wsel21 wsel21 wsel21 wsel21 wsel21 wsel21 wsel21 wsel0 wsel0
+ wbl_r wblb_r lbl_r pchb VDD VDDP VSS lobrf_column
XMRG1  lbl_r lbl_r pclk ren iso dout1 VDD VDDP VSS lobrf_merge
XMRG2  lbl_r lbl_r pclk ren iso dout2 VDD VDDP VSS lobrf_merge
XMRG3  lbl_r lbl_r pclk ren iso dout3 VDD VDDP VSS lobrf_merge
XMRG4  lbl_r lbl_r pclk ren iso dout4 VDD VDDP VSS lobrf_merge
XMRG5  lbl_r lbl_r pclk ren iso dout5 VDD VDDP VSS lobrf_merge
XMRG6  lbl_r lbl_r pclk ren iso dout6 VDD VDDP VSS lobrf_merge
XMRG7  lbl_r lbl_r pclk ren iso dout7 VDD VDDP VSS lobrf_merge
XWR1   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
XWR2   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
XWR3   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
XWR4   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
XWR5   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
XWR6   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
XWR7   din_rest wle wbl_r wblb_r wbl_r wblb_r VDDP VSS lobrf_wrdrv
CDOUT1 dout1 VSS 20f   $ pin load
CDOUT2 dout2 VSS 20f   $ pin load
CDOUT3 dout3 VSS 20f   $ pin load
CDOUT4 dout4 VSS 20f   $ pin load
CDOUT5 dout5 VSS 20f   $ pin load
CDOUT6 dout6 VSS 20f   $ pin load
CDOUT7 dout7 VSS 20f   $ pin load
XPRL   VDDP pchb VDDP VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=13  $ precharge gates of the thirteen columns not held

* ---------------------------------------------------------------- replica loads
* As in lobrf: each replica driver sees the gates of one select line.
XRLN   VSS  rrep VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   $ as cell M1
XRLP   VDDP rrep VDDP VDD sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8   $ as cell select pfet
XWLN   VSS  wrep VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ as cell pass gate

* ---------------------------------------------------------------- wire estimates
* The values of lobrf_array and lobrf, on the nets this bench holds.
CRS10  rsel10 VSS 14f  $ estimate, other word's columns and driver wire
CRS21  rsel21 VSS 14f  $ estimate, other word's columns and driver wire
CWS10  wsel10 VSS 16f  $ estimate, other word's columns and driver wire
CWS21  wsel21 VSS 16f  $ estimate, other word's columns and driver wire
CPCHB  pchb   VSS 8f   $ estimate, wire from the driver bank
CRREP  rrep   VSS 26f  $ estimate, a whole select line of wire
CWREP  wrep   VSS 30f  $ estimate, a whole select line of wire
CWPCLK pclk   VSS 20f  $ estimate, 90 um to the eight output latches and 130 um along the driver bank
CWREN  ren    VSS 9f   $ estimate, 90 um to the eight output latches
CWWLE  wle    VSS 10f  $ estimate, 100 um to the eight write drivers and the write decoder
CWISO  iso    VSS 15f  $ estimate, 150 um to the 64 select clamps and the eight latches
CWPCH  pch    VSS 3f   $ estimate, 30 um to the two clock gates
CWREADY ready VSS 15f  $ estimate, 150 um to both decoders and the pin
CREADY ready  VSS 20f  $ pin load

* ---------------------------------------------------------------- initial contents
* The run starts from these values with the supply up (uic), as the
* macro's reference does. VDDP starts discharged and the header gate high,
* as a wake finds them. Every other cell holds 0.
.ic v(vddp)=0 v(xhdr.header_gate)={vdd}
.ic v(xc0.x5_q)=0       v(xc0.x5_qb)={vdd}
.ic v(xc1.x10_q)={vdd}  v(xc1.x10_qb)=0
.ic v(xc0.x0_q)=0  v(xc0.x0_qb)={vdd}  v(xc0.x1_q)=0  v(xc0.x1_qb)={vdd}
.ic v(xc0.x2_q)=0  v(xc0.x2_qb)={vdd}  v(xc0.x3_q)=0  v(xc0.x3_qb)={vdd}
.ic v(xc0.x4_q)=0  v(xc0.x4_qb)={vdd}  v(xc0.x6_q)=0  v(xc0.x6_qb)={vdd}
.ic v(xc0.x7_q)=0  v(xc0.x7_qb)={vdd}  v(xc0.x8_q)=0  v(xc0.x8_qb)={vdd}
.ic v(xc0.x9_q)=0  v(xc0.x9_qb)={vdd}  v(xc0.x10_q)=0 v(xc0.x10_qb)={vdd}
.ic v(xc0.x11_q)=0 v(xc0.x11_qb)={vdd} v(xc0.x12_q)=0 v(xc0.x12_qb)={vdd}
.ic v(xc0.x13_q)=0 v(xc0.x13_qb)={vdd} v(xc0.x14_q)=0 v(xc0.x14_qb)={vdd}
.ic v(xc0.x15_q)=0 v(xc0.x15_qb)={vdd}
.ic v(xc1.x0_q)=0  v(xc1.x0_qb)={vdd}  v(xc1.x1_q)=0  v(xc1.x1_qb)={vdd}
.ic v(xc1.x2_q)=0  v(xc1.x2_qb)={vdd}  v(xc1.x3_q)=0  v(xc1.x3_qb)={vdd}
.ic v(xc1.x4_q)=0  v(xc1.x4_qb)={vdd}  v(xc1.x5_q)=0  v(xc1.x5_qb)={vdd}
.ic v(xc1.x6_q)=0  v(xc1.x6_qb)={vdd}  v(xc1.x7_q)=0  v(xc1.x7_qb)={vdd}
.ic v(xc1.x8_q)=0  v(xc1.x8_qb)={vdd}  v(xc1.x9_q)=0  v(xc1.x9_qb)={vdd}
.ic v(xc1.x11_q)=0 v(xc1.x11_qb)={vdd} v(xc1.x12_q)=0 v(xc1.x12_qb)={vdd}
.ic v(xc1.x13_q)=0 v(xc1.x13_qb)={vdd} v(xc1.x14_q)=0 v(xc1.x14_qb)={vdd}
.ic v(xc1.x15_q)=0 v(xc1.x15_qb)={vdd}
.ic v(xcl.x0_q)={vdd}  v(xcl.x0_qb)=0  v(xcl.x1_q)={vdd}  v(xcl.x1_qb)=0
.ic v(xcl.x2_q)={vdd}  v(xcl.x2_qb)=0  v(xcl.x3_q)={vdd}  v(xcl.x3_qb)=0
.ic v(xcl.x4_q)={vdd}  v(xcl.x4_qb)=0  v(xcl.x5_q)={vdd}  v(xcl.x5_qb)=0
.ic v(xcl.x6_q)={vdd}  v(xcl.x6_qb)=0  v(xcl.x7_q)=0      v(xcl.x7_qb)={vdd}
.ic v(xcl.x8_q)=0      v(xcl.x8_qb)={vdd}  v(xcl.x9_q)=0  v(xcl.x9_qb)={vdd}
.ic v(xcl.x10_q)=0     v(xcl.x10_qb)={vdd} v(xcl.x11_q)=0 v(xcl.x11_qb)={vdd}
.ic v(xcl.x12_q)=0     v(xcl.x12_qb)={vdd} v(xcl.x13_q)=0 v(xcl.x13_qb)={vdd}
.ic v(xcl.x14_q)=0     v(xcl.x14_qb)={vdd} v(xcl.x15_q)=0 v(xcl.x15_qb)={vdd}
.ic v(xmrg0.la)=0      v(xmrg0.lb)={vdd}
.ic v(xmrg1.la)={vdd}  v(xmrg1.lb)=0  v(xmrg2.la)={vdd}  v(xmrg2.lb)=0
.ic v(xmrg3.la)={vdd}  v(xmrg3.lb)=0  v(xmrg4.la)={vdd}  v(xmrg4.lb)=0
.ic v(xmrg5.la)={vdd}  v(xmrg5.lb)=0  v(xmrg6.la)={vdd}  v(xmrg6.lb)=0
.ic v(xmrg7.la)={vdd}  v(xmrg7.lb)=0

* The output hold is a few picoseconds from the whole macro's, so the
* truncation error is held to trtol=1 up to 2.5 ns after the last timed
* edge. At the default of 7 the hold came out up to 10 ps later than the
* reference's earliest dout change, and a wake at the default moved the
* first read by up to 2.7 ps. The write cycles after the timed reads keep
* the default, which saves about a tenth of the run.
.options trtol=1
.tran 20p 85n 0 200p uic

.control
save v(vdd) v(clk) v(pclk) v(hdr) v(rsel10) v(rsel21) v(lbl0) v(lbl1) v(lbl_r) v(vddp)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save i(vqseq) i(vqhdr) i(vqhdo) i(vqrdec) i(vqrdrv) i(vqwdec) i(vqwdrv)
save i(vqc0d) i(vqc0p) i(vqc1d) i(vqc1p) i(vqmd) i(vqmp) i(vqwrd)
stop when time = 57.5n
run
option trtol=7
resume

* ---------------------------------------------------------------- read path waveforms
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(vdd) v(clk) v(pclk) v(hdr) v(rsel10) v(rsel21) v(lbl0) v(lbl1) v(lbl_r) v(vddp)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* ---------------------------------------------------------------- cycle charge
* Each read and write window spans two cycles, so its charge is halved.
foreach meter vqseq vqhdr vqhdo vqrdec vqrdrv vqwdec vqwdrv vqc0d vqc0p vqc1d vqc1p vqmd vqmp vqwrd
  meas tran q_idle  integ i($meter) from=25n to=35n
  meas tran q_read  integ i($meter) from=35n to=55n
  meas tran q_write integ i($meter) from=65n to=85n
  let q_idle_fc  = q_idle * 1e15
  let q_read_fc  = q_read * 1e15 / 2
  let q_write_fc = q_write * 1e15 / 2
  echo "q_{$meter}_idle_fc = $&q_idle_fc"
  echo "q_{$meter}_read_fc = $&q_read_fc"
  echo "q_{$meter}_write_fc = $&q_write_fc"
end
.endc

.end
