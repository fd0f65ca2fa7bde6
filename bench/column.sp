lobrf column bench: drawn column held in evaluate for 1 us
* ============================================================================
* column.sp  one column, precharged, then held with all words deselected
* ============================================================================
* The column is precharged, then held in evaluate for 1 us with every select
* low and 1s stored. lbl drives one NAND2 input of the merge, whose other
* input is the interleaved bitline, precharged.

* ---------------------------------------------------------------- supplies
VDD   VDD   0 {vdd}
RDDP  VDD   VDDP 1     $ periphery rail with the header's on-resistance order
VSS   VSS   0 0

* ---------------------------------------------------------------- inputs
VPCH  pch_src 0 pwl(0 0 10n 0 10.1n {vdd})
RPCH  pch_src pchb 1k
VRS   rsel_src 0 0
RRS   rsel_src rsel 1k
VWS   wsel_src 0 0
RWS   wsel_src wsel 1k
VWR   wbl_src 0 0
RWR   wbl_src wr 1k

* ---------------------------------------------------------------- column
XCOL rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel rsel
+ wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel wsel
+ wr wr lbl pchb VDD VDDP VSS lobrf_column

* ---------------------------------------------------------------- NAND input load
XMP0  nd  lbl  VDDP VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ the merge NAND's pfet on this bitline
XMP1  nd  lbl1 VDDP VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ matched to XMP0, other bitline of the bit
XMN0  nd  lbl  mn   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=1.26  $ the merge NAND's nfet on this bitline
XMN1  mn  lbl1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=1.26 ps=2.26  $ matched to XMN0
RLB1  VDDP lbl1 1k     $ the other bitline, precharged
CND   nd   VSS  5f     $ output latch input, estimate

* ---------------------------------------------------------------- stored 1s
.ic v(xcol.x0.q)={vdd} v(xcol.x1.q)={vdd} v(xcol.x2.q)={vdd} v(xcol.x3.q)={vdd}
.ic v(xcol.x4.q)={vdd} v(xcol.x5.q)={vdd} v(xcol.x6.q)={vdd} v(xcol.x7.q)={vdd}
.ic v(xcol.x8.q)={vdd} v(xcol.x9.q)={vdd} v(xcol.x10.q)={vdd} v(xcol.x11.q)={vdd}
.ic v(xcol.x12.q)={vdd} v(xcol.x13.q)={vdd} v(xcol.x14.q)={vdd} v(xcol.x15.q)={vdd}

.tran 1n 1012n
.control
save v(lbl) v(vddp) v(vdd) v(xcol.x0.q) v(xcol.x7.q) v(xcol.x15.q)
run

* every probed cell must still hold its 1, or the hold was not the one meant
let stored_min_v = vecmin(v(xcol.x0.q))
if vecmin(v(xcol.x7.q)) < stored_min_v
  let stored_min_v = vecmin(v(xcol.x7.q))
end
if vecmin(v(xcol.x15.q)) < stored_min_v
  let stored_min_v = vecmin(v(xcol.x15.q))
end
echo "stored_min_v = $&stored_min_v"

* droop below VDDP from the pchb edge on, which ignores the precharge kick
let hold = time ge 10n
let fall = (v(vddp) - v(lbl)) * hold
let droop_mv = vecmax(fall) * 1000
if stored_min_v > 0.5 * v(vdd)[0]
  echo "droop_mv = $&droop_mv"
else
  echo "column: a stored 1 was lost, so no droop is given"
end
.endc
.end
