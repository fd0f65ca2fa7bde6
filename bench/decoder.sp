lobrf decoder and select driver bench
* ============================================================================
* decoder.sp  read and write decode banks stepped through every word
* ============================================================================

.options klu bypass=1

* ============================================================================
* Select line loads
* ============================================================================
.subckt read_select_load sel VDD VDDP VSS
XN VSS  sel VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ read pulldowns of the eight cells of a word
XP VDDP sel VDDP VDD sky130_fd_pr__pfet_01v8     w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 m=8  $ stack node pfets of the same cells
CW sel VSS 26f  $ estimate, drawn segments of 16 columns at 1.54 fF and driver wire
.ends read_select_load

.subckt write_select_load sel VSS
XN VSS sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ two pass gates in each of the eight cells
CW sel VSS 30f  $ estimate, drawn segments of 16 columns at 1.82 fF and driver wire
.ends write_select_load

.subckt precharge_load pchb VDD VDDP VSS
XP VDDP pchb VDDP VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16  $ bitline precharge pfets of the 16 columns
CW pchb VSS 19f  $ estimate, drawn segments of 16 columns at 0.69 fF and 70 um of wire
.ends precharge_load

* ============================================================================
* Supplies and inputs
* ============================================================================
Vvdd   vdd    0 {vdd}
Rvddp  vdd    vddp 1

* Every input comes through 1 kOhm with 100 ps edges. In lobrf clk comes
* from its pin, ready from the sequencer's output buffer, and pch from the
* sequencer through the header's two inverters.
* clk rises through vdd/2 at 2 ns and every 10 ns after
Vclk   clks   0 PULSE(0 {vdd} 1.95n 100p 100p 4.9n 10n)
Rclk   clks   clk   1k
Vpch   pchs   0 0
Rpch   pchs   pch   1k

* piecewise-linear levels are written by the control block from the cycle plan
Vready readys 0 PWL(0 0)
Vwe    wes    0 PWL(0 0)
Vra0   ra0s   0 PWL(0 0)
Vra1   ra1s   0 PWL(0 0)
Vra2   ra2s   0 PWL(0 0)
Vra3   ra3s   0 PWL(0 0)
Vra4   ra4s   0 PWL(0 0)
Vwa0   wa0s   0 PWL(0 0)
Vwa1   wa1s   0 PWL(0 0)
Vwa2   wa2s   0 PWL(0 0)
Vwa3   wa3s   0 PWL(0 0)
Vwa4   wa4s   0 PWL(0 0)
Rready readys ready 1k
Rwe    wes    we    1k
Rra0   ra0s   ra0   1k
Rra1   ra1s   ra1   1k
Rra2   ra2s   ra2   1k
Rra3   ra3s   ra3   1k
Rra4   ra4s   ra4   1k
Rwa0   wa0s   wa0   1k
Rwa1   wa1s   wa1   1k
Rwa2   wa2s   wa2   1k
Rwa3   wa3s   wa3   1k
Rwa4   wa4s   wa4   1k

* ============================================================================
* Read bank
* ============================================================================
Xrdec clk ready ready ra0 ra1 ra2 ra3 ra4
+ rdec0 rdec1 rdec2 rdec3 rdec4 rdec5 rdec6 rdec7 rdec8 rdec9 rdec10 rdec11 rdec12 rdec13 rdec14 rdec15
+ rdec16 rdec17 rdec18 rdec19 rdec20 rdec21 rdec22 rdec23 rdec24 rdec25 rdec26 rdec27 rdec28 rdec29 rdec30 rdec31
+ ren vddp 0 lobrf_decoder
Xrdrv clk pch
+ rdec0 rdec1 rdec2 rdec3 rdec4 rdec5 rdec6 rdec7 rdec8 rdec9 rdec10 rdec11 rdec12 rdec13 rdec14 rdec15
+ rdec16 rdec17 rdec18 rdec19 rdec20 rdec21 rdec22 rdec23 rdec24 rdec25 rdec26 rdec27 rdec28 rdec29 rdec30 rdec31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ rrep pclk pchb rwle vddp 0 lobrf_seldrv

XRL0  rsel0  vdd vddp 0 read_select_load
XRL1  rsel1  vdd vddp 0 read_select_load
XRL2  rsel2  vdd vddp 0 read_select_load
XRL3  rsel3  vdd vddp 0 read_select_load
XRL4  rsel4  vdd vddp 0 read_select_load
XRL5  rsel5  vdd vddp 0 read_select_load
XRL6  rsel6  vdd vddp 0 read_select_load
XRL7  rsel7  vdd vddp 0 read_select_load
XRL8  rsel8  vdd vddp 0 read_select_load
XRL9  rsel9  vdd vddp 0 read_select_load
XRL10 rsel10 vdd vddp 0 read_select_load
XRL11 rsel11 vdd vddp 0 read_select_load
XRL12 rsel12 vdd vddp 0 read_select_load
XRL13 rsel13 vdd vddp 0 read_select_load
XRL14 rsel14 vdd vddp 0 read_select_load
XRL15 rsel15 vdd vddp 0 read_select_load
XRL16 rsel16 vdd vddp 0 read_select_load
XRL17 rsel17 vdd vddp 0 read_select_load
XRL18 rsel18 vdd vddp 0 read_select_load
XRL19 rsel19 vdd vddp 0 read_select_load
XRL20 rsel20 vdd vddp 0 read_select_load
XRL21 rsel21 vdd vddp 0 read_select_load
XRL22 rsel22 vdd vddp 0 read_select_load
XRL23 rsel23 vdd vddp 0 read_select_load
XRL24 rsel24 vdd vddp 0 read_select_load
XRL25 rsel25 vdd vddp 0 read_select_load
XRL26 rsel26 vdd vddp 0 read_select_load
XRL27 rsel27 vdd vddp 0 read_select_load
XRL28 rsel28 vdd vddp 0 read_select_load
XRL29 rsel29 vdd vddp 0 read_select_load
XRL30 rsel30 vdd vddp 0 read_select_load
XRL31 rsel31 vdd vddp 0 read_select_load
XRLR  rrep   vdd vddp 0 read_select_load
XRLP  pchb   vdd vddp 0 precharge_load
CRP pclk 0 20f $ estimate, eight merge latch enables and wire
CRE ren  0 20f $ estimate, eight merge read enables and wire

* ============================================================================
* Write bank
* ============================================================================
Xwdec wle we ready wa0 wa1 wa2 wa3 wa4
+ wdec0 wdec1 wdec2 wdec3 wdec4 wdec5 wdec6 wdec7 wdec8 wdec9 wdec10 wdec11 wdec12 wdec13 wdec14 wdec15
+ wdec16 wdec17 wdec18 wdec19 wdec20 wdec21 wdec22 wdec23 wdec24 wdec25 wdec26 wdec27 wdec28 wdec29 wdec30 wdec31
+ wenq vddp 0 lobrf_decoder
Xwdrv clk pch
+ wdec0 wdec1 wdec2 wdec3 wdec4 wdec5 wdec6 wdec7 wdec8 wdec9 wdec10 wdec11 wdec12 wdec13 wdec14 wdec15
+ wdec16 wdec17 wdec18 wdec19 wdec20 wdec21 wdec22 wdec23 wdec24 wdec25 wdec26 wdec27 wdec28 wdec29 wdec30 wdec31
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wsel16 wsel17 wsel18 wsel19 wsel20 wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ wrep wpclk wpchb wle vddp 0 lobrf_seldrv

XWL0  wsel0  0 write_select_load
XWL1  wsel1  0 write_select_load
XWL2  wsel2  0 write_select_load
XWL3  wsel3  0 write_select_load
XWL4  wsel4  0 write_select_load
XWL5  wsel5  0 write_select_load
XWL6  wsel6  0 write_select_load
XWL7  wsel7  0 write_select_load
XWL8  wsel8  0 write_select_load
XWL9  wsel9  0 write_select_load
XWL10 wsel10 0 write_select_load
XWL11 wsel11 0 write_select_load
XWL12 wsel12 0 write_select_load
XWL13 wsel13 0 write_select_load
XWL14 wsel14 0 write_select_load
XWL15 wsel15 0 write_select_load
XWL16 wsel16 0 write_select_load
XWL17 wsel17 0 write_select_load
XWL18 wsel18 0 write_select_load
XWL19 wsel19 0 write_select_load
XWL20 wsel20 0 write_select_load
XWL21 wsel21 0 write_select_load
XWL22 wsel22 0 write_select_load
XWL23 wsel23 0 write_select_load
XWL24 wsel24 0 write_select_load
XWL25 wsel25 0 write_select_load
XWL26 wsel26 0 write_select_load
XWL27 wsel27 0 write_select_load
XWL28 wsel28 0 write_select_load
XWL29 wsel29 0 write_select_load
XWL30 wsel30 0 write_select_load
XWL31 wsel31 0 write_select_load
XWLR  wrep   0 write_select_load
CWE wle 0 40f $ estimate, 14 write data latch clocks and wire

* ============================================================================
* Checks
* ============================================================================
.save v(vdd) v(vddp) v(clk)
.save v(rsel0) v(rsel1) v(rsel2) v(rsel3) v(rsel4) v(rsel5) v(rsel6) v(rsel7) v(rsel8) v(rsel9) v(rsel10) v(rsel11) v(rsel12) v(rsel13) v(rsel14) v(rsel15)
.save v(rsel16) v(rsel17) v(rsel18) v(rsel19) v(rsel20) v(rsel21) v(rsel22) v(rsel23) v(rsel24) v(rsel25) v(rsel26) v(rsel27) v(rsel28) v(rsel29) v(rsel30) v(rsel31)
.save v(wsel0) v(wsel1) v(wsel2) v(wsel3) v(wsel4) v(wsel5) v(wsel6) v(wsel7) v(wsel8) v(wsel9) v(wsel10) v(wsel11) v(wsel12) v(wsel13) v(wsel14) v(wsel15)
.save v(wsel16) v(wsel17) v(wsel18) v(wsel19) v(wsel20) v(wsel21) v(wsel22) v(wsel23) v(wsel24) v(wsel25) v(wsel26) v(wsel27) v(wsel28) v(wsel29) v(wsel30) v(wsel31)

.control
op
set opplot = $curplot
setplot const
let vs     = {$opplot}.v(vdd)
let period = 10n
let first  = 2n
let setup  = 1.5n
let hold   = 0.5n
let edge   = 100p
let ncycle = 34

* ---------------------------------------------------------------- cycle plan
* Read k and write 31-k, with a cycle of ready low and one of we low before
* the last two, which show that both banks recover.
let raddr = vector(ncycle)
let raddr[32] = 30
let raddr[33] = 31
let waddr = 31 - raddr
let ready = unitvec(ncycle)
let we    = unitvec(ncycle)
let raddr[30] = 5
let waddr[30] = 10
let ready[30] = 0
let raddr[31] = 21
let waddr[31] = 26
let we[31]    = 0
let rwant = ready
let wwant = ready*we

* ---------------------------------------------------------------- input waveforms
* Each input holds its value from 1.5 ns before an edge to 0.5 ns after it.
* Between those points an address input carries the complement of the next
* address, so that setup and hold are both exercised.
let source = 0
foreach name vready vwe vra0 vra1 vra2 vra3 vra4 vwa0 vwa1 vwa2 vwa3 vwa4
  if source lt 2
    if source eq 0
      let level = ready
    else
      let level = we
    end
    let between = unitvec(ncycle)
  else
    if source lt 7
      let bit = source - 2
      let level = floor(raddr/2^bit) - 2*floor(raddr/2^(bit + 1))
    else
      let bit = source - 7
      let level = floor(waddr/2^bit) - 2*floor(waddr/2^(bit + 1))
    end
    let between = 1 - level
    let k = 0
    while k lt ncycle - 1
      let between[k] = 1 - level[k + 1]
      let k = k + 1
    end
  end
  let points = vector(8*ncycle + 2)
  let previous = between[ncycle - 1]
  if source gt 1
    let previous = 1 - level[0]
  end
  let points[0] = 0
  let points[1] = vs*previous
  let k = 0
  while k lt ncycle
    let at = first + k*period
    let i  = 8*k + 2
    let points[i]     = at - setup - edge/2
    let points[i + 1] = vs*previous
    let points[i + 2] = at - setup + edge/2
    let points[i + 3] = vs*level[k]
    let points[i + 4] = at + hold - edge/2
    let points[i + 5] = vs*level[k]
    let points[i + 6] = at + hold + edge/2
    let points[i + 7] = vs*between[k]
    let previous = between[k]
    let k = k + 1
  end
  alter @{$name}[pwl] = points
  let source = source + 1
end

* The checks only compare select levels with 0.9 and 0.2 VDDP, so the step
* control runs at trtol=28 in place of ngspice's 7, with steps of up to
* 1 ns between edges.
let stop = first + ncycle*period
option trtol=28
tran 20p $&stop 0 1n

* ---------------------------------------------------------------- select levels
let vp     = v(vddp)[0]
let vh     = v(vdd)[0]/2
let high   = 0.9*vp
let low    = 0.2*vp
let errors = 0
let offtop = 0
let trsel  = 0
let twsel  = 0
let k = 0
while k lt ncycle
  let at     = first + k*period
  let window = (time ge at)*(time lt (at + period))
  let before = at - 1n
  let word   = 0
  while word lt 32
    let top    = vecmax(v(rsel$&word)*window)
    let want   = rwant[k]*(raddr[k] eq word)
    let errors = errors + want*(top lt high) + (1 - want)*(top gt low)
    let level  = (1 - want)*top
    let offtop = offtop + (level gt offtop)*(level - offtop)
    let top    = vecmax(v(wsel$&word)*window)
    let want   = wwant[k]*(waddr[k] eq word)
    let errors = errors + want*(top lt high) + (1 - want)*(top gt low)
    let level  = (1 - want)*top
    let offtop = offtop + (level gt offtop)*(level - offtop)
    let word   = word + 1
  end

  * a select that never crosses leaves its delay at -1, already counted
  if rwant[k] gt 0
    let word = raddr[k]
    let delay = -1
    meas tran delay trig v(clk) val=$&vh rise=1 td=$&before targ v(rsel$&word) val=$&vh rise=1 td=$&at
    if delay gt trsel
      let trsel = delay
    end
  end
  if wwant[k] gt 0
    let word = waddr[k]
    let delay = -1
    meas tran delay trig v(clk) val=$&vh rise=1 td=$&before targ v(wsel$&word) val=$&vh rise=1 td=$&at
    if delay gt twsel
      let twsel = delay
    end
  end
  let k = k + 1
end

let t_rsel_ns = trsel*1e9
let t_wsel_ns = twsel*1e9
echo "errors = $&errors"
echo "t_rsel_ns = $&t_rsel_ns"
echo "t_wsel_ns = $&t_wsel_ns"
echo "v_off_peak = $&offtop"
.endc

.end
