lobrf noise bench: select-referred DC noise margin of one bit
* ============================================================================
* noise.sp  both columns of a bit and the merge, selects swept
* ============================================================================
* All 32 read selects of the bit move together, in evaluate, with 1s stored
* and both keepers active. The merge NAND output is the output.
* The figure is the margin of the precharged bitline, which the nodesets
* start every point on. A bitline once discharged stays low with its keeper
* off, so the other branch has no unity-gain point and is not swept.

.include spice/lobrf_array.spice

* ---------------------------------------------------------------- supplies
VDD   VDD   0 {vdd}
RDDP  VDD   VDDP 1     $ periphery rail with the header's on-resistance order
VSS   VSS   0 0

* ---------------------------------------------------------------- inputs
VSEL  seldrv 0 0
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

* ---------------------------------------------------------------- stored 1s
.nodeset v(lbl0)={vdd} v(lbl1)={vdd}
.nodeset v(xc0.x0.q)={vdd}  v(xc0.x1.q)={vdd}  v(xc0.x2.q)={vdd}  v(xc0.x3.q)={vdd}
.nodeset v(xc0.x4.q)={vdd}  v(xc0.x5.q)={vdd}  v(xc0.x6.q)={vdd}  v(xc0.x7.q)={vdd}
.nodeset v(xc0.x8.q)={vdd}  v(xc0.x9.q)={vdd}  v(xc0.x10.q)={vdd} v(xc0.x11.q)={vdd}
.nodeset v(xc0.x12.q)={vdd} v(xc0.x13.q)={vdd} v(xc0.x14.q)={vdd} v(xc0.x15.q)={vdd}
.nodeset v(xc1.x0.q)={vdd}  v(xc1.x1.q)={vdd}  v(xc1.x2.q)={vdd}  v(xc1.x3.q)={vdd}
.nodeset v(xc1.x4.q)={vdd}  v(xc1.x5.q)={vdd}  v(xc1.x6.q)={vdd}  v(xc1.x7.q)={vdd}
.nodeset v(xc1.x8.q)={vdd}  v(xc1.x9.q)={vdd}  v(xc1.x10.q)={vdd} v(xc1.x11.q)={vdd}
.nodeset v(xc1.x12.q)={vdd} v(xc1.x13.q)={vdd} v(xc1.x14.q)={vdd} v(xc1.x15.q)={vdd}

.control
op
let top = v(vdd)
let step = top / 200
set top = "$&top"
set step = "$&step"
dc vsel 0 $top $step
wrdata noise_up.dat v(xm.nd)
.endc
.end
