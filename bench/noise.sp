lobrf noise bench: select-referred DC noise margin of one bit
* ============================================================================
* noise.sp  both columns of a bit and the merge, selects swept
* ============================================================================
* All 32 read selects of the bit move together, in evaluate, with 1s stored
* and both keepers active. The merge NAND output is the output.
* The selects rise at 2.5 mV/ns from the precharged state, a quasi-static
* sweep that follows the precharged bitline, which is the specification's
* case. The rate was halved from 5 mV/ns until two rates agreed within
* 1 mV: at ff, 5, 2.5, 1.25 and 0.625 mV/ns gave 0.47634, 0.47601, 0.47554
* and 0.47525 VDD, so each halving still lowers the margin by 0.6 to 0.9 mV. A DC sweep from nodesets found the cells at their trip point and the
* bitlines discharged at 1.98 V, -40 C. A bitline once discharged stays low
* with its keeper off, so that branch has no unity-gain point and is not
* swept.

.include spice/lobrf_array.spice

* ---------------------------------------------------------------- supplies
VDD   VDD   0 {vdd}
RDDP  VDD   VDDP 1     $ periphery rail with the header's on-resistance order
VSS   VSS   0 0

* ---------------------------------------------------------------- inputs
VSEL  seldrv 0 pwl(0 0 10n 0 810n {vdd})
RSEL  seldrv sel 1k
VPCH  pchb   0 {vdd}
VWR   wr     0 0

* ---------------------------------------------------------------- bit 0
XC0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ wr wr lbl0 pchb VDD VDDP VSS lobrf_column
XC1 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ wr wr lbl1 pchb VDD VDDP VSS lobrf_column
XM    lbl0 lbl1 VDDP VDDP VSS dout VDD VDDP VSS lobrf_merge
CDO   dout VSS 20f

* ---------------------------------------------------------------- stored 1s, precharged bitlines
.ic v(lbl0)={vdd} v(lbl1)={vdd}
.ic v(xc0.x0.q)={vdd}  v(xc0.x1.q)={vdd}  v(xc0.x2.q)={vdd}  v(xc0.x3.q)={vdd}
.ic v(xc0.x4.q)={vdd}  v(xc0.x5.q)={vdd}  v(xc0.x6.q)={vdd}  v(xc0.x7.q)={vdd}
.ic v(xc0.x8.q)={vdd}  v(xc0.x9.q)={vdd}  v(xc0.x10.q)={vdd} v(xc0.x11.q)={vdd}
.ic v(xc0.x12.q)={vdd} v(xc0.x13.q)={vdd} v(xc0.x14.q)={vdd} v(xc0.x15.q)={vdd}
.ic v(xc1.x0.q)={vdd}  v(xc1.x1.q)={vdd}  v(xc1.x2.q)={vdd}  v(xc1.x3.q)={vdd}
.ic v(xc1.x4.q)={vdd}  v(xc1.x5.q)={vdd}  v(xc1.x6.q)={vdd}  v(xc1.x7.q)={vdd}
.ic v(xc1.x8.q)={vdd}  v(xc1.x9.q)={vdd}  v(xc1.x10.q)={vdd} v(xc1.x11.q)={vdd}
.ic v(xc1.x12.q)={vdd} v(xc1.x13.q)={vdd} v(xc1.x14.q)={vdd} v(xc1.x15.q)={vdd}
.ic v(xc0.x0.qb)=0 v(xc0.x1.qb)=0 v(xc0.x2.qb)=0 v(xc0.x3.qb)=0
.ic v(xc0.x4.qb)=0 v(xc0.x5.qb)=0 v(xc0.x6.qb)=0 v(xc0.x7.qb)=0
.ic v(xc0.x8.qb)=0 v(xc0.x9.qb)=0 v(xc0.x10.qb)=0 v(xc0.x11.qb)=0
.ic v(xc0.x12.qb)=0 v(xc0.x13.qb)=0 v(xc0.x14.qb)=0 v(xc0.x15.qb)=0
.ic v(xc1.x0.qb)=0 v(xc1.x1.qb)=0 v(xc1.x2.qb)=0 v(xc1.x3.qb)=0
.ic v(xc1.x4.qb)=0 v(xc1.x5.qb)=0 v(xc1.x6.qb)=0 v(xc1.x7.qb)=0
.ic v(xc1.x8.qb)=0 v(xc1.x9.qb)=0 v(xc1.x10.qb)=0 v(xc1.x11.qb)=0
.ic v(xc1.x12.qb)=0 v(xc1.x13.qb)=0 v(xc1.x14.qb)=0 v(xc1.x15.qb)=0

.tran 0.5n 810n 0 0.5n

.control
save v(sel) v(xm.nd)
run
* the first 10 ns settle the released initial conditions and are dropped
let settling = time lt 10e-9
let first = mean(settling) * length(settling)
let last = length(time) - 1
let select = v(sel)[$&first,$&last]
let nand = v(xm.nd)[$&first,$&last]
setscale select
wrdata noise_up.dat nand
.endc
.end
