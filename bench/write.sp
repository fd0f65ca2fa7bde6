lobrf write bench: one cell written through its driver and select
* ============================================================================
* write.sp  cell on its column, write driver and domino select
* ============================================================================
* Word 0 (row 0 of column 0 of bit 0) is written at every rising edge with
* data that alternate, so every write lands over the opposite value. A write
* is complete once q and qb have crossed and parted by VDD/2 in the written
* direction, because the pair then regenerates on its own. A bare cross is
* not enough, because q and qb also meet when both bitlines pull low.
* write_margin_ns is the part of the select pulse left after that point, with
* the select taken as off at 0.2 VDD. It must be at least 1.8 ns, because the
* select pulse at the 150 MHz stretch clock is 1.67 ns shorter, and the rest
* is the 100 ps designed for every race.
*
* Bits 1 to 7 of word 0 measure the write trip voltage: the highest level of
* the low write bitline at which a cell still flips within the select pulse,
* as a share of VDD. Their bitlines are held at fixed levels, so each write
* of word 0 tries seven levels at once, and the second write resets them.
* The levels step by 0.05 VDD. Over 20 mismatch samples at sf and fs the
* trip voltage must be at least 0.2 VDD: 20 samples reach about two standard
* deviations of the cell's spread (0.03 to 0.04 VDD here), the 256 cells
* need about 3.5, and the worst cell must still flip with its low bitline
* well above the driver's own low level (under 1 mV during the select pulse).

* ============================================================================
* Loads
* ============================================================================
* A whole write select line, for the replica driver.
.subckt replica_select_load sel VSS
XN VSS sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ two pass gates in each of the eight cells of a word
CW sel VSS 30f  $ estimate, 16 drawn segments at 1.82 fF and 1 fF of driver wire
.ends replica_select_load

* ============================================================================
* Supplies and inputs
* ============================================================================
VDD   VDD   0 {vdd}
RDDP  VDD   VDDP 1     $ periphery rail with the header's on-resistance order
VSS   VSS   0 0

* clk and din are written by the control block from the write table
VCLK  clk_src   0 pwl(0 0)
RCLK  clk_src   clk 1k
VDIN  din_src   0 pwl(0 0)
RDIN  din_src   din 1k
VPCH  pch_src   0 0
RPCH  pch_src   pch 1k

* decoder outputs: word 0 addressed, every other word held low
VDEC  dec_src   0 {vdd}
RDEC  dec_src   dec0 1k
VOFF  off_src   0 0
ROFF  off_src   decoff 1k

* read port idle
VRSEL rsel      0 0
VPCHB pchb      0 {vdd}

* ============================================================================
* Write select driver
* ============================================================================
XSEL clk pch dec0
+ decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff
+ decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff decoff
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ wsel16 wsel17 wsel18 wsel19 wsel20 wsel21 wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ wrep wpclk wpchb wle VDDP VSS lobrf_seldrv
CWS0  wsel0 VSS 29f    $ estimate, 15 drawn segments at 1.82 fF and 1 fF of driver wire
XWLR  wrep  VSS replica_select_load
CWLE  wle   VSS 40f    $ estimate, seven more data latches, the write decoder clock and wire

* ============================================================================
* Write driver and the two columns of bit 0
* ============================================================================
XWRD din wle wbl0 wblb0 wbl1 wblb1 VDDP VSS lobrf_wrdrv

XC0 rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel
+ wsel0 wsel2 wsel4 wsel6 wsel8 wsel10 wsel12 wsel14 wsel16 wsel18 wsel20 wsel22 wsel24 wsel26 wsel28 wsel30
+ wbl0 wblb0 lbl0 pchb VDD VDDP VSS lobrf_column
XC1 rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel
+ wsel1 wsel3 wsel5 wsel7 wsel9 wsel11 wsel13 wsel15 wsel17 wsel19 wsel21 wsel23 wsel25 wsel27 wsel29 wsel31
+ wbl1 wblb1 lbl1 pchb VDD VDDP VSS lobrf_column

* ============================================================================
* Trip cells
* ============================================================================
* Bits 1 to 7 of word 0, the rest of wsel0's load. The control block writes
* their bitline levels from the trip table.
XT1 rsel wsel0 tbl1 tblb1 VDDP VDD VDDP VSS lobrf_bitcell
XT2 rsel wsel0 tbl2 tblb2 VDDP VDD VDDP VSS lobrf_bitcell
XT3 rsel wsel0 tbl3 tblb3 VDDP VDD VDDP VSS lobrf_bitcell
XT4 rsel wsel0 tbl4 tblb4 VDDP VDD VDDP VSS lobrf_bitcell
XT5 rsel wsel0 tbl5 tblb5 VDDP VDD VDDP VSS lobrf_bitcell
XT6 rsel wsel0 tbl6 tblb6 VDDP VDD VDDP VSS lobrf_bitcell
XT7 rsel wsel0 tbl7 tblb7 VDDP VDD VDDP VSS lobrf_bitcell
VTBL1  tbl1  0 pwl(0 0)
VTBL2  tbl2  0 pwl(0 0)
VTBL3  tbl3  0 pwl(0 0)
VTBL4  tbl4  0 pwl(0 0)
VTBL5  tbl5  0 pwl(0 0)
VTBL6  tbl6  0 pwl(0 0)
VTBL7  tbl7  0 pwl(0 0)
VTBLB1 tblb1 0 pwl(0 0)
VTBLB2 tblb2 0 pwl(0 0)
VTBLB3 tblb3 0 pwl(0 0)
VTBLB4 tblb4 0 pwl(0 0)
VTBLB5 tblb5 0 pwl(0 0)
VTBLB6 tblb6 0 pwl(0 0)
VTBLB7 tblb7 0 pwl(0 0)

* ============================================================================
* Stored data
* ============================================================================
* The written cell starts at 1. The others alternate by row, so every write
* drives some neighbour's bitlines against its data.
.ic v(lbl0)={vdd} v(lbl1)={vdd}
.ic v(xc0.x0.q)={vdd}  v(xc0.x0.qb)=0
.ic v(xc0.x1.q)=0      v(xc0.x1.qb)={vdd}  v(xc0.x2.q)={vdd}  v(xc0.x2.qb)=0
.ic v(xc0.x3.q)=0      v(xc0.x3.qb)={vdd}  v(xc0.x4.q)={vdd}  v(xc0.x4.qb)=0
.ic v(xc0.x5.q)=0      v(xc0.x5.qb)={vdd}  v(xc0.x6.q)={vdd}  v(xc0.x6.qb)=0
.ic v(xc0.x7.q)=0      v(xc0.x7.qb)={vdd}  v(xc0.x8.q)={vdd}  v(xc0.x8.qb)=0
.ic v(xc0.x9.q)=0      v(xc0.x9.qb)={vdd}  v(xc0.x10.q)={vdd} v(xc0.x10.qb)=0
.ic v(xc0.x11.q)=0     v(xc0.x11.qb)={vdd} v(xc0.x12.q)={vdd} v(xc0.x12.qb)=0
.ic v(xc0.x13.q)=0     v(xc0.x13.qb)={vdd} v(xc0.x14.q)={vdd} v(xc0.x14.qb)=0
.ic v(xc0.x15.q)=0     v(xc0.x15.qb)={vdd}
.ic v(xc1.x0.q)={vdd}  v(xc1.x0.qb)=0      v(xc1.x1.q)=0      v(xc1.x1.qb)={vdd}
.ic v(xc1.x2.q)={vdd}  v(xc1.x2.qb)=0      v(xc1.x3.q)=0      v(xc1.x3.qb)={vdd}
.ic v(xc1.x4.q)={vdd}  v(xc1.x4.qb)=0      v(xc1.x5.q)=0      v(xc1.x5.qb)={vdd}
.ic v(xc1.x6.q)={vdd}  v(xc1.x6.qb)=0      v(xc1.x7.q)=0      v(xc1.x7.qb)={vdd}
.ic v(xc1.x8.q)={vdd}  v(xc1.x8.qb)=0      v(xc1.x9.q)=0      v(xc1.x9.qb)={vdd}
.ic v(xc1.x10.q)={vdd} v(xc1.x10.qb)=0     v(xc1.x11.q)=0     v(xc1.x11.qb)={vdd}
.ic v(xc1.x12.q)={vdd} v(xc1.x12.qb)=0     v(xc1.x13.q)=0     v(xc1.x13.qb)={vdd}
.ic v(xc1.x14.q)={vdd} v(xc1.x14.qb)=0     v(xc1.x15.q)=0     v(xc1.x15.qb)={vdd}
.ic v(xt1.q)=0 v(xt1.qb)={vdd} v(xt2.q)=0 v(xt2.qb)={vdd} v(xt3.q)=0 v(xt3.qb)={vdd}
.ic v(xt4.q)=0 v(xt4.qb)={vdd} v(xt5.q)=0 v(xt5.qb)={vdd} v(xt6.q)=0 v(xt6.qb)={vdd}
.ic v(xt7.q)=0 v(xt7.qb)={vdd}

.control
* ============================================================================
* Write table
* ============================================================================
* One write of word 0 at each rising edge. initial is the value set by .ic
* above, and each entry must differ from the one before it.
let initial = 1
compose data values 0 1 0
let period  = 10n
let first   = 5n
let setup   = 1.5n
let hold    = 0.5n
let edge    = 100p
let count   = length(data)
let stop    = first + count*period

* Trip table: a row for each write, holding the low write bitline levels
* (share of VDD) of cells 1 to 7, and 0 where that write resets the cell to 0.
compose trip values 0.10 0.20 0.30 0.40 0.50 0.60 0.70
+ 0 0 0 0 0 0 0
+ 0.15 0.25 0.35 0.45 0.55 0.65 0.75

let valid = 1
let before = initial
let k = 0
while k lt count
  let value = data[k]
  if length(trip) ne 7*count
    let valid = 0
  end
  if value*(1 - value) ne 0
    let valid = 0
  end
  if value eq before
    let valid = 0
  end
  let before = value
  let k = k + 1
end

* ---------------------------------------------------------------- waveforms
* din holds each value from setup before its edge to hold after it, and the
* complement outside that window, as at the macro's pins.
let vs = @vdd[dc]
let clock = vector(8*count + 2)
let input = vector(8*count + 2)
let clock[1] = 0
let input[1] = vs*(1 - data[0])
let level = input[1]
let k = 0
while k lt count
  let at = first + k*period
  let i  = 8*k + 2
  let clock[i]     = at - edge/2
  let clock[i + 1] = 0
  let clock[i + 2] = at + edge/2
  let clock[i + 3] = vs
  let clock[i + 4] = at + period/2 - edge/2
  let clock[i + 5] = vs
  let clock[i + 6] = at + period/2 + edge/2
  let clock[i + 7] = 0
  let input[i]     = at - setup - edge/2
  let input[i + 1] = level
  let input[i + 2] = at - setup + edge/2
  let input[i + 3] = vs*data[k]
  let input[i + 4] = at + hold - edge/2
  let input[i + 5] = vs*data[k]
  let input[i + 6] = at + hold + edge/2
  let input[i + 7] = vs*(1 - data[k])
  let level = input[i + 7]
  let k = k + 1
end
alter @vclk[pwl] = clock
alter @vdin[pwl] = input

* Each trip cell's bitlines change at the middle of the clock's low phase.
* A level above 0 writes 1 with wblb low at that level, and 0 writes 0.
if length(trip) eq 7*count
  foreach cell 1 2 3 4 5 6 7
    let high = vector(4*count + 2)
    let low  = vector(4*count + 2)
    let high[1] = vs
    let low[1]  = vs
    let k = 0
    while k lt count
      let level = trip[7*k + $cell - 1]
      let at = first + k*period - period/4
      let i  = 4*k + 2
      let high[i]     = at - edge/2
      let high[i + 1] = high[i - 1]
      let high[i + 2] = at + edge/2
      let high[i + 3] = vs*(level gt 0)
      let low[i]      = at - edge/2
      let low[i + 1]  = low[i - 1]
      let low[i + 2]  = at + edge/2
      let low[i + 3]  = vs*level + vs*(level eq 0)
      let k = k + 1
    end
    alter @vtbl{$cell}[pwl] = high
    alter @vtblb{$cell}[pwl] = low
  end
end

save v(vdd) v(wsel0) v(xc0.x0.q) v(xc0.x0.qb)
save v(xc0.x1.q) v(xc0.x2.q) v(xc0.x3.q) v(xc0.x4.q) v(xc0.x5.q) v(xc0.x6.q) v(xc0.x7.q)
save v(xc0.x8.q) v(xc0.x9.q) v(xc0.x10.q) v(xc0.x11.q) v(xc0.x12.q) v(xc0.x13.q) v(xc0.x14.q) v(xc0.x15.q)
save v(xc1.x0.q) v(xc1.x1.q) v(xc1.x2.q) v(xc1.x3.q) v(xc1.x4.q) v(xc1.x5.q) v(xc1.x6.q) v(xc1.x7.q)
save v(xc1.x8.q) v(xc1.x9.q) v(xc1.x10.q) v(xc1.x11.q) v(xc1.x12.q) v(xc1.x13.q) v(xc1.x14.q) v(xc1.x15.q)
save v(xt1.q) v(xt1.qb) v(xt2.q) v(xt2.qb) v(xt3.q) v(xt3.qb) v(xt4.q) v(xt4.qb)
save v(xt5.q) v(xt5.qb) v(xt6.q) v(xt6.qb) v(xt7.q) v(xt7.qb)
* The margin reads where the select crosses 0.2 VDD between two time
* points, so the step control runs at trtol=2 in place of ngspice's 7,
* which keeps those points about 30 ps apart, and the 500 ps cap only
* bounds the stretches between edges.
option trtol=2
tran 10p $&stop 0 500p

* ============================================================================
* Checks
* ============================================================================
* Each write gives three events: the select rising through VDD/2, q and qb
* parting by VDD/2 in the written direction, and the select falling through
* 0.2 VDD. An event is the first sample past its level, interpolated to the
* sample before it. An event that never comes is put at the end of the cycle,
* so a write that never flips has a negative margin. A write has landed if
* its select rose and it flipped before the select was off, and has held if
* the cell still stores it 0.1 ns before the next edge, while the bitlines
* carry the next data.
let vs      = v(vdd)[0]
let points  = length(time)
let index   = vector(points)
let margin  = 1
let flip    = 0
let trip_flipped = 0*trip
let trip_fail    = 1

* the cell must start from its .ic value
let sample  = vecmin(index + points*(time lt (first - 0.1n)))
let stored  = (2*initial - 1)*(v(xc0.x0.q)[sample] - v(xc0.x0.qb)[sample])
let errors  = stored lt 0.8*vs

let k = 0
while k lt count
  let sign  = 2*data[k] - 1
  let now   = first + k*period
  let later = now + period
  let event = 0
  while event lt 3
    if event eq 0
      let from  = now
      let trace = v(wsel0) - vs/2
    end
    if event eq 1
      let from  = now
      let trace = sign*(v(xc0.x0.q) - v(xc0.x0.qb)) - vs/2
    end
    if event eq 2
      let from  = rise
      let trace = 0.2*vs - v(wsel0)
    end
    let past = (time ge from)*(time lt later)*(trace ge 0)
    let i = vecmin(index + points*(1 - past))
    let at = later
    if i lt points
      let at = time[i]
      if i gt 0
        let j = i - 1
        if trace[j] lt 0
          let at = time[j] - trace[j]*(time[i] - time[j])/(trace[i] - trace[j])
        end
      end
    end
    if event eq 0
      let rise = at
    end
    if event eq 1
      let flipped = at
    end
    if event eq 2
      let off = at
    end
    let event = event + 1
  end

  let sample  = vecmin(index + points*(time lt (later - 0.1n)))
  let stored  = sign*(v(xc0.x0.q)[sample] - v(xc0.x0.qb)[sample])
  let landed  = (rise lt later) & (flipped lt off)
  let held    = stored ge 0.8*vs
  let errors  = errors + (1 - landed*held)
  let left    = off - flipped
  if left lt margin
    let margin = left
  end
  if flipped - rise gt flip
    let flip = flipped - rise
  end

  * trip cells at the select's end: flipped, or reset where the level is 0
  let sample = vecmin(index + points*(time lt off))
  foreach cell 1 2 3 4 5 6 7
    if length(trip) ne 7*count
      break
    end
    let slot = 7*k + $cell - 1
    let level  = trip[slot]
    let parted = v(xt{$cell}.q)[sample] - v(xt{$cell}.qb)[sample]
    if level gt 0
      let trip_flipped[slot] = level*(parted ge vs/2)
      if (parted lt vs/2) & (level lt trip_fail)
        let trip_fail = level
      end
    else
      let errors = errors + (parted gt -vs/2)
    end
  end
  let k = k + 1
end

* The trip voltage is the highest level below every level that failed.
let write_trip_vdd = vecmax(trip_flipped*(trip_flipped lt trip_fail))

* ---------------------------------------------------------------- neighbours
* Every other cell of both columns must still hold its .ic value at the end.
* found counts the probes that exist, because a missing one only leaves an
* error line and must not leave a figure.
let last  = points - 1
let found = 0
foreach probe vdd wsel0 xc0.x0.q xc0.x0.qb
  let found = found + (length(v($probe)) gt 0)
end
foreach probe xc0.x2.q xc0.x4.q xc0.x6.q xc0.x8.q xc0.x10.q xc0.x12.q xc0.x14.q
+ xc1.x0.q xc1.x2.q xc1.x4.q xc1.x6.q xc1.x8.q xc1.x10.q xc1.x12.q xc1.x14.q
  let found  = found + (length(v($probe)) gt 0)
  let errors = errors + (v($probe)[last] lt vs/2)
end
foreach probe xc0.x1.q xc0.x3.q xc0.x5.q xc0.x7.q xc0.x9.q xc0.x11.q xc0.x13.q xc0.x15.q
+ xc1.x1.q xc1.x3.q xc1.x5.q xc1.x7.q xc1.x9.q xc1.x11.q xc1.x13.q xc1.x15.q
  let found  = found + (length(v($probe)) gt 0)
  let errors = errors + (v($probe)[last] gt vs/2)
end

foreach probe xt1.q xt1.qb xt2.q xt2.qb xt3.q xt3.qb xt4.q xt4.qb
+ xt5.q xt5.qb xt6.q xt6.qb xt7.q xt7.qb
  let found = found + (length(v($probe)) gt 0)
end

* ---------------------------------------------------------------- figures
if (valid eq 1) & (found eq 49)
  let write_margin_ns = margin*1e9
  let write_flip_ns   = flip*1e9
  echo "write_margin_ns = $&write_margin_ns"
  echo "write_flip_ns = $&write_flip_ns"
  echo "write_errors = $&errors"
  echo "write_trip_vdd = $&write_trip_vdd"
else
  echo "write checks: $&found of 49 probes, the write table must alternate from initial, and the trip table must hold 7 levels a write"
end
.endc

.end
