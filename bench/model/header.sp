lobrf model bench: VDDP wake and leakage with the whole VDDP load
* ============================================================================
* header.sp  header with the whole VDDP load, wake and leakage
* ============================================================================
* The header feeds every block that sits on VDDP: the sixteen columns, both
* decoders, both select drivers, the eight merges and the eight write
* drivers. Its controls and ready are driven as the sequencer drives them,
* through 1 kOhm as in the header bench. The header, the decoders, the
* select drivers and bit 0's two columns, merge and write driver each take
* their supplies through their own 0 V source. The standby current comes
* from the read bench.
*
* The first run stays asleep from power-up for 400 ns with the clock low
* and takes the sleep current at 200-400 ns, as the macro's sleep bench
* does, so that the blocks' currents add up to the macro's figure. The
* second run times the header's turn-on.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------- supplies
VDD    VDD  0 pwl(0 0 2n {vdd})
VSS    VSS  0 0

* Block supply meters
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

* ---------------------------------------------------------------- header controls
* As the sequencer drives them: the discharge comes on after the VDD ramp,
* and at the wake the discharge goes off 1 ns before the header turns on.
VHDR   hdr_src  0 pwl(0 0)
VDIS   dis_src  0 pwl(0 0 6n 0 6.1n {vdd})
VISO   iso_src  0 pwl(0 0 2n {vdd})
VPCH   pch_src  0 pwl(0 0 2n {vdd})
RHDR   hdr_src  hdr    1k
RDIS   dis_src  dis    1k
RISO   iso_src  iso_in 1k
RPCH   pch_src  pch_in 1k

* ---------------------------------------------------------------- pins and ready
* Ready comes up with the clamps released; every other input stays low.
VRDY   rdy_src  0 pwl(0 0)
VLOW   low_src  0 0
RRDY   rdy_src  ready  1k
RCLK   low_src  clk    1k
RWE    low_src  we     1k
RRA0   low_src  raddr0 1k
RRA1   low_src  raddr1 1k
RRA2   low_src  raddr2 1k
RRA3   low_src  raddr3 1k
RRA4   low_src  raddr4 1k
RWA0   low_src  waddr0 1k
RWA1   low_src  waddr1 1k
RWA2   low_src  waddr2 1k
RWA3   low_src  waddr3 1k
RWA4   low_src  waddr4 1k
RDIN0  low_src  din0   1k
RDIN1  low_src  din1   1k
RDIN2  low_src  din2   1k
RDIN3  low_src  din3   1k
RDIN4  low_src  din4   1k
RDIN5  low_src  din5   1k
RDIN6  low_src  din6   1k
RDIN7  low_src  din7   1k
CWISO  iso    VSS 15f  $ estimate, 150 um to the 64 select clamps and the eight latches
CWPCH  pch    VSS 3f   $ estimate, 30 um to the two clock gates
CWREADY ready VSS 15f  $ estimate, 150 um to both decoders and the pin
CREADY ready  VSS 20f  $ pin load

* ---------------------------------------------------------------- header
XHDR   hdr dis iso_in pch_in iso pch
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10
+ rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21
+ rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10
+ wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 wsel18 wsel19 wsel20 wsel21
+ wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ vdd_hdr vddp_hdr VSS lobrf_header

* ---------------------------------------------------------------- decoders and select drivers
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

* ---------------------------------------------------------------- array
* Wired as lobrf_array, with bit 0's columns on their own supplies.
XC0_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl0_0 wblb0_0 lbl0_0 pchb vdd_c0 vddp_c0 VSS lobrf_column
XC0_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl0_1 wblb0_1 lbl0_1 pchb vdd_c1 vddp_c1 VSS lobrf_column
XC1_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl1_0 wblb1_0 lbl1_0 pchb VDD VDDP VSS lobrf_column
XC1_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl1_1 wblb1_1 lbl1_1 pchb VDD VDDP VSS lobrf_column
XC2_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl2_0 wblb2_0 lbl2_0 pchb VDD VDDP VSS lobrf_column
XC2_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl2_1 wblb2_1 lbl2_1 pchb VDD VDDP VSS lobrf_column
XC3_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl3_0 wblb3_0 lbl3_0 pchb VDD VDDP VSS lobrf_column
XC3_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl3_1 wblb3_1 lbl3_1 pchb VDD VDDP VSS lobrf_column
XC4_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl4_0 wblb4_0 lbl4_0 pchb VDD VDDP VSS lobrf_column
XC4_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl4_1 wblb4_1 lbl4_1 pchb VDD VDDP VSS lobrf_column
XC5_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl5_0 wblb5_0 lbl5_0 pchb VDD VDDP VSS lobrf_column
XC5_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl5_1 wblb5_1 lbl5_1 pchb VDD VDDP VSS lobrf_column
XC6_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl6_0 wblb6_0 lbl6_0 pchb VDD VDDP VSS lobrf_column
XC6_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl6_1 wblb6_1 lbl6_1 pchb VDD VDDP VSS lobrf_column
XC7_0  rsel0 rsel2 rsel4 rsel6 rsel8 rsel10 rsel12 rsel14 rsel16 rsel18 rsel20 rsel22 rsel24 rsel26 rsel28 rsel30
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl7_0 wblb7_0 lbl7_0 pchb VDD VDDP VSS lobrf_column
XC7_1  rsel1 rsel3 rsel5 rsel7 rsel9 rsel11 rsel13 rsel15 rsel17 rsel19 rsel21 rsel23 rsel25 rsel27 rsel29 rsel31
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl7_1 wblb7_1 lbl7_1 pchb VDD VDDP VSS lobrf_column

* ---------------------------------------------------------------- bits
XMRG0 lbl0_0 lbl0_1 pclk ren iso dout0 vdd_m vddp_m VSS lobrf_merge
XMRG1 lbl1_0 lbl1_1 pclk ren iso dout1 VDD VDDP VSS lobrf_merge
XMRG2 lbl2_0 lbl2_1 pclk ren iso dout2 VDD VDDP VSS lobrf_merge
XMRG3 lbl3_0 lbl3_1 pclk ren iso dout3 VDD VDDP VSS lobrf_merge
XMRG4 lbl4_0 lbl4_1 pclk ren iso dout4 VDD VDDP VSS lobrf_merge
XMRG5 lbl5_0 lbl5_1 pclk ren iso dout5 VDD VDDP VSS lobrf_merge
XMRG6 lbl6_0 lbl6_1 pclk ren iso dout6 VDD VDDP VSS lobrf_merge
XMRG7 lbl7_0 lbl7_1 pclk ren iso dout7 VDD VDDP VSS lobrf_merge

XWRD0 din0 wle wbl0_0 wblb0_0 wbl0_1 wblb0_1 vddp_w VSS lobrf_wrdrv
XWRD1 din1 wle wbl1_0 wblb1_0 wbl1_1 wblb1_1 VDDP VSS lobrf_wrdrv
XWRD2 din2 wle wbl2_0 wblb2_0 wbl2_1 wblb2_1 VDDP VSS lobrf_wrdrv
XWRD3 din3 wle wbl3_0 wblb3_0 wbl3_1 wblb3_1 VDDP VSS lobrf_wrdrv
XWRD4 din4 wle wbl4_0 wblb4_0 wbl4_1 wblb4_1 VDDP VSS lobrf_wrdrv
XWRD5 din5 wle wbl5_0 wblb5_0 wbl5_1 wblb5_1 VDDP VSS lobrf_wrdrv
XWRD6 din6 wle wbl6_0 wblb6_0 wbl6_1 wblb6_1 VDDP VSS lobrf_wrdrv
XWRD7 din7 wle wbl7_0 wblb7_0 wbl7_1 wblb7_1 VDDP VSS lobrf_wrdrv

CDOUT0 dout0 VSS 20f   $ pin load
CDOUT1 dout1 VSS 20f   $ pin load
CDOUT2 dout2 VSS 20f   $ pin load
CDOUT3 dout3 VSS 20f   $ pin load
CDOUT4 dout4 VSS 20f   $ pin load
CDOUT5 dout5 VSS 20f   $ pin load
CDOUT6 dout6 VSS 20f   $ pin load
CDOUT7 dout7 VSS 20f   $ pin load

.tran 100p 400n 0 500p

.control
save v(vdd) v(hdr) v(vddp)
save i(vqhdr) i(vqhdo) i(vqrdec) i(vqrdrv) i(vqwdec) i(vqwdrv)
save i(vqc0d) i(vqc0p) i(vqc1d) i(vqc1p) i(vqmd) i(vqmp) i(vqwrd)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- sleep
run
foreach meter vqhdr vqhdo vqrdec vqrdrv vqwdec vqwdrv vqc0d vqc0p vqc1d vqc1p vqmd vqmp vqwrd
  meas tran i_sleep avg i($meter) from=200n to=400n
  let i_sleep_na = i_sleep * 1e9
  echo "i_{$meter}_sleep_na = $&i_sleep_na"
end

* ---------------------------------------------------------------- wake
* Powered up asleep again, the header turns on at 30 ns with the clamps
* still on, at a step held to 200 ps.
let vs = v(vdd)[length(v(vdd)) - 1]
set supply = "$&vs"
compose hdr_wake values 0 0 30n 0 30.1n $supply
compose dis_wake values 0 0 6n 0 6.1n $supply 29n $supply 29.1n 0
alter @vhdr[pwl] = hdr_wake
alter @vdis[pwl] = dis_wake
tran 20p 50n 0 200p
wrdata header_wave.txt v(vdd) v(hdr) v(vddp)
.endc

.end
