lobrf droop bench: bitline held in evaluate for 1 us
* ============================================================================
* droop.sp  both columns of a bit and the merge, all words deselected
* ============================================================================
* The bitlines are precharged, then held in evaluate for 1 us with every read
* select low and 1s stored. The droop is the worst fall of either bitline.

.include spice/lobrf_array.spice

* ---------------------------------------------------------------- supplies
VDD   VDD   0 {vdd}
RDDP  VDD   VDDP 1     $ periphery rail with the header's on-resistance order
VSS   VSS   0 0

* ---------------------------------------------------------------- inputs
VPCH  pch_src 0 pwl(0 0 10n 0 10.1n {vdd})
RPCH  pch_src pchb 1k
VSEL  sel     0 0
VWR   wr      0 0

* ---------------------------------------------------------------- bit 0
XC0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ wr wr lbl0 pchb VDD VDDP VSS lobrf_column
XC1 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ wr wr lbl1 pchb VDD VDDP VSS lobrf_column
XM    lbl0 lbl1 VDDP VDDP VSS dout VDD VDDP VSS lobrf_merge
CDO   dout VSS 20f

* ---------------------------------------------------------------- stored 1s
.ic v(xc0.x0.q)={vdd} v(xc0.x1.q)={vdd} v(xc0.x2.q)={vdd} v(xc0.x3.q)={vdd}
.ic v(xc0.x4.q)={vdd} v(xc0.x5.q)={vdd} v(xc0.x6.q)={vdd} v(xc0.x7.q)={vdd}
.ic v(xc0.x8.q)={vdd} v(xc0.x9.q)={vdd} v(xc0.x10.q)={vdd} v(xc0.x11.q)={vdd}
.ic v(xc0.x12.q)={vdd} v(xc0.x13.q)={vdd} v(xc0.x14.q)={vdd} v(xc0.x15.q)={vdd}
.ic v(xc1.x0.q)={vdd} v(xc1.x1.q)={vdd} v(xc1.x2.q)={vdd} v(xc1.x3.q)={vdd}
.ic v(xc1.x4.q)={vdd} v(xc1.x5.q)={vdd} v(xc1.x6.q)={vdd} v(xc1.x7.q)={vdd}
.ic v(xc1.x8.q)={vdd} v(xc1.x9.q)={vdd} v(xc1.x10.q)={vdd} v(xc1.x11.q)={vdd}
.ic v(xc1.x12.q)={vdd} v(xc1.x13.q)={vdd} v(xc1.x14.q)={vdd} v(xc1.x15.q)={vdd}

.tran 1n 1012n
.control
save v(lbl0) v(lbl1) v(vddp)
run
* droop below the precharge level, which ignores the coupling kick of pchb
let fall0 = vecmax(v(vddp) - v(lbl0))
let fall1 = vecmax(v(vddp) - v(lbl1))
let droop_mv = max(fall0, fall1) * 1000
echo "droop_mv = $&droop_mv"
.endc
.end
