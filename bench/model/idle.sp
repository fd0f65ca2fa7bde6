lobrf model bench: settled supply currents asleep and in standby
* ============================================================================
* idle.sp  settled block currents asleep and in standby
* ============================================================================
* Bit 0 (both its columns, its merge and its write driver) sits in the whole
* periphery with the clock stopped low. Each measured block takes its
* supplies through its own 0 V source. Gear integration keeps the meters'
* currents from ringing. The meters carry picoamperes at ss, so the current
* tolerance is set well below that.
*
* The two sleep runs hold all 1s and then all 0s in the cells and the
* output latch. Each starts from the operating point asleep with these
* initial conditions held, so the nodes that float with VDDP off start
* where their leakage holds them, and 8 us at a 100 ns step is enough for
* two windows to agree; a start from zero takes hundreds of microseconds to
* settle as far. The standby run starts asleep from the same values with
* the supply up (uic), wakes with two clock edges and stops the clock low
* with the clamps released. The nodes that the wake leaves floating in the
* decoders and drivers then take about 100 us to settle at ss, so it lasts
* until every block has settled, up to 256 us at a 1 us step.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param stored=1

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

* ---------------------------------------------------------------- pins
* Asleep with the clock stopped low; the standby run replaces both sources.
VSLP   sleep_src 0 pwl(0 {vdd})
VCLK   clk_src   0 pwl(0 0)
VLOW   low_src   0 0
RSLP   sleep_src sleep  1k
RCLK   clk_src   clk    1k
RWE    low_src   we     1k
RRA0   low_src   raddr0 1k
RRA1   low_src   raddr1 1k
RRA2   low_src   raddr2 1k
RRA3   low_src   raddr3 1k
RRA4   low_src   raddr4 1k
RWA0   low_src   waddr0 1k
RWA1   low_src   waddr1 1k
RWA2   low_src   waddr2 1k
RWA3   low_src   waddr3 1k
RWA4   low_src   waddr4 1k
RDIN0  low_src   din0   1k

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
XWRD0  din0 wle wbl0 wblb0 wbl1 wblb1 vddp_w VSS lobrf_wrdrv
CDOUT0 dout0 VSS 20f   $ pin load


* ---------------------------------------------------------------- replica loads
* As in lobrf: each replica driver sees the gates of one select line.
XRLN   VSS  rrep VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   $ as cell M1
XRLP   VDDP rrep VDDP VDD sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8   $ as cell select pfet
XWLN   VSS  wrep VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ as cell pass gate

* ---------------------------------------------------------------- wire estimates
* The values of lobrf_array and lobrf, on the nets this bench holds.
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

* ---------------------------------------------------------------- initial conditions
* Asleep, as a wake finds the macro: VDDP discharged, the header gate high.
.ic v(vddp)=0 v(xhdr.header_gate)={vdd} v(xseq.sleep_q)={vdd} v(xseq.awake)=0
.ic v(xmrg0.la)={stored * vdd} v(xmrg0.lb)={(1 - stored) * vdd}
.ic v(xc0.x0_q)={stored * vdd} v(xc0.x0_qb)={(1 - stored) * vdd} v(xc0.x1_q)={stored * vdd} v(xc0.x1_qb)={(1 - stored) * vdd}
.ic v(xc0.x2_q)={stored * vdd} v(xc0.x2_qb)={(1 - stored) * vdd} v(xc0.x3_q)={stored * vdd} v(xc0.x3_qb)={(1 - stored) * vdd}
.ic v(xc0.x4_q)={stored * vdd} v(xc0.x4_qb)={(1 - stored) * vdd} v(xc0.x5_q)={stored * vdd} v(xc0.x5_qb)={(1 - stored) * vdd}
.ic v(xc0.x6_q)={stored * vdd} v(xc0.x6_qb)={(1 - stored) * vdd} v(xc0.x7_q)={stored * vdd} v(xc0.x7_qb)={(1 - stored) * vdd}
.ic v(xc0.x8_q)={stored * vdd} v(xc0.x8_qb)={(1 - stored) * vdd} v(xc0.x9_q)={stored * vdd} v(xc0.x9_qb)={(1 - stored) * vdd}
.ic v(xc0.x10_q)={stored * vdd} v(xc0.x10_qb)={(1 - stored) * vdd} v(xc0.x11_q)={stored * vdd} v(xc0.x11_qb)={(1 - stored) * vdd}
.ic v(xc0.x12_q)={stored * vdd} v(xc0.x12_qb)={(1 - stored) * vdd} v(xc0.x13_q)={stored * vdd} v(xc0.x13_qb)={(1 - stored) * vdd}
.ic v(xc0.x14_q)={stored * vdd} v(xc0.x14_qb)={(1 - stored) * vdd} v(xc0.x15_q)={stored * vdd} v(xc0.x15_qb)={(1 - stored) * vdd}
.ic v(xc1.x0_q)={stored * vdd} v(xc1.x0_qb)={(1 - stored) * vdd} v(xc1.x1_q)={stored * vdd} v(xc1.x1_qb)={(1 - stored) * vdd}
.ic v(xc1.x2_q)={stored * vdd} v(xc1.x2_qb)={(1 - stored) * vdd} v(xc1.x3_q)={stored * vdd} v(xc1.x3_qb)={(1 - stored) * vdd}
.ic v(xc1.x4_q)={stored * vdd} v(xc1.x4_qb)={(1 - stored) * vdd} v(xc1.x5_q)={stored * vdd} v(xc1.x5_qb)={(1 - stored) * vdd}
.ic v(xc1.x6_q)={stored * vdd} v(xc1.x6_qb)={(1 - stored) * vdd} v(xc1.x7_q)={stored * vdd} v(xc1.x7_qb)={(1 - stored) * vdd}
.ic v(xc1.x8_q)={stored * vdd} v(xc1.x8_qb)={(1 - stored) * vdd} v(xc1.x9_q)={stored * vdd} v(xc1.x9_qb)={(1 - stored) * vdd}
.ic v(xc1.x10_q)={stored * vdd} v(xc1.x10_qb)={(1 - stored) * vdd} v(xc1.x11_q)={stored * vdd} v(xc1.x11_qb)={(1 - stored) * vdd}
.ic v(xc1.x12_q)={stored * vdd} v(xc1.x12_qb)={(1 - stored) * vdd} v(xc1.x13_q)={stored * vdd} v(xc1.x13_qb)={(1 - stored) * vdd}
.ic v(xc1.x14_q)={stored * vdd} v(xc1.x14_qb)={(1 - stored) * vdd} v(xc1.x15_q)={stored * vdd} v(xc1.x15_qb)={(1 - stored) * vdd}

* The operating points need gmin stepping, so the direct Newton attempt,
* which fails after its whole iteration limit, is skipped.
.option method=gear abstol=1e-14 noopiter
.tran 1n 8u 0 100n

.control
save v(vdd) i(vqseq) i(vqhdr) i(vqhdo) i(vqrdec) i(vqrdrv) i(vqwdec) i(vqwdrv)
save i(vqc0d) i(vqc0p) i(vqc1d) i(vqc1p) i(vqmd) i(vqmp) i(vqwrd)
set wr_singlescale
set wr_vecnames

* The standby run pauses every 20 time points and ends once the last two
* doubling windows of every block agree at a bound passed. The windows'
* means come from the integral at their bounds, as tools/settle.tcl takes
* them. The tolerance is a hair inside settle.tcl's 2%, so that settle.tcl,
* which judges the written waveform, finds every block settled where the
* run ended. A pause at a given time (stop when) is avoided, because its
* breakpoint restarts the integration and puts microampere spikes into the
* meters.
let tolerance = 0.019
let pause_points = 20
compose bounds values 2e-6 4e-6 8e-6 16e-6 32e-6 64e-6 128e-6 256e-6

* ---------------------------------------------------------------- asleep
let k = 0
foreach pattern ones zeros
  if k gt 0
    alterparam stored=0
    reset
  end
  run
  wrdata sleep_{$pattern}.txt i(vqseq) i(vqhdr) i(vqc0d) i(vqc1d) i(vqmd)
  let k = k + 1
end

* ---------------------------------------------------------------- standby
* Sleep falls at 3 ns; the falling edge at 5 ns clears sleep_q, the rising
* edge at 6 ns sets awake and the falling edge at 7 ns releases the clamps.
let vs = v(vdd)[length(v(vdd)) - 1]
set supply = "$&vs"
compose wake_sleep values 0 $supply 3n $supply 3.1n 0
compose wake_clock values 0 0 4n 0 4.1n $supply 5n $supply 5.1n 0 6n 0 6.1n $supply 7n $supply 7.1n 0
reset
alter @vslp[pwl] = wake_sleep
alter @vclk[pwl] = wake_clock
stop after $&pause_points
tran 1n 256u 0 1u uic
let c = 2
let going = 1
while going
  let now = time[length(time) - 1]
  while going * (c lt length(bounds))
    if bounds[c] gt now
      break
    end
    let lo = bounds[c - 2]
    let mid = bounds[c - 1]
    let hi = bounds[c]
    let b_seq = i(vqseq)
    let b_header = i(vqhdr) - i(vqhdo)
    let b_rdecoder = i(vqrdec)
    let b_rseldrv = i(vqrdrv)
    let b_wdecoder = i(vqwdec)
    let b_wseldrv = i(vqwdrv)
    let b_column = 0.5 * (i(vqc0d) + i(vqc0p) + i(vqc1d) + i(vqc1p))
    let b_merge = i(vqmd) + i(vqmp)
    let b_wrdrv = i(vqwrd)
    let going = 0
    foreach block seq header rdecoder rseldrv wdecoder wseldrv column merge wrdrv
      let charge = integ(b_{$block})
      meas tran q_lo find charge at=$&lo
      meas tran q_mid find charge at=$&mid
      if hi lt now
        meas tran q_hi find charge at=$&hi
      else
        let q_hi = charge[length(charge) - 1]
      end
      let early = (q_mid - q_lo) / (mid - lo)
      let late = (q_hi - q_mid) / (hi - mid)
      if abs(late - early) gt tolerance * abs(late)
        let going = 1
      end
    end
    let c = c + 1
  end
  if going * (c lt length(bounds))
    delete all
    let next = length(time) + pause_points
    stop after $&next
    resume
  else
    let going = 0
  end
end
wrdata standby.txt i(vqseq) i(vqhdr) i(vqhdo) i(vqrdec) i(vqrdrv) i(vqwdec) i(vqwdrv)
+ i(vqc0d) i(vqc0p) i(vqc1d) i(vqc1p) i(vqmd) i(vqmp) i(vqwrd)
.endc

.end
