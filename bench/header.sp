lobrf header bench: wake ramp, clock-edge drop, discharge and leakage
* ============================================================================
* header.sp  VDDP header wake, load and sleep
* ============================================================================

* ---------------------------------------------------------------- supplies
VVDD  VDD   0 {vdd}
VCLK  VDDC  0 {vdd}
VVSS  VSS   0 0

* ---------------------------------------------------------------- sequence
* Every control comes through 1 kOhm with 100 ps edges. In lobrf hdr, dis,
* iso and pch come from the sequencer's output buffers, and clk from its pin.
* Asleep until 5 ns, discharge off, header on at 6 ns, clamps released at
* 26 ns, clock edges from 30 to 80 ns, sleep at 91 ns, discharge at 101 ns.
VHDR  hdr_s  0 pwl(0 0      6n 0       6.1n {vdd}  91n {vdd}  91.1n 0)
VDIS  dis_s  0 pwl(0 {vdd}  5n {vdd}   5.1n 0      101n 0     101.1n {vdd})
VISO  iso_s  0 pwl(0 {vdd}  26n {vdd}  26.1n 0     91n 0      91.1n {vdd})
VPCH  pch_s  0 pwl(0 {vdd}  26n {vdd}  26.1n 0     91n 0      91.1n {vdd})
VCK   clk_s  0 pulse(0 {vdd} 30n 100p 100p 4.9n 10n 6)
RHDR  hdr_s  hdr    1k
RDIS  dis_s  dis    1k
RISO  iso_s  iso_in 1k
RPCH  pch_s  pch_in 1k
RCK   clk_s  clk    1k

* ---------------------------------------------------------------- header
XDUT  hdr dis iso_in pch_in iso pch
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ VDD VDDP VSS lobrf_header
CISO  iso  VSS 20f     $ 8 output-latch gates and wire, estimate
CPCH  pch  VSS 10f     $ two clock gates and wire, estimate

* The 64 selects stand for deselected drivers, held low through 1 kOhm.
VSEL  sel_s  0 0
RSEL  sel_s  sel 1k
CSEL  sel    VSS 1p    $ 64 select lines of about 16 fF, estimate

* ---------------------------------------------------------------- periphery load
CPER  VDDP   VSS 20p   $ periphery capacitance on VDDP, estimate

* Each rising clock edge charges CBANK through the bank, about 1.6 pC from VDDP.
XPDP  clkb clk  VDDC VDDC sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ predriver on its own supply, fans out to 8 bank gates
XPDN  clkb clk  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ half the pfet
XBP0  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ eight bank inverters charge CBANK in about 0.3 ns
XBN0  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ half the pfet
XBP1  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN1  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
XBP2  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN2  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
XBP3  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN3  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
XBP4  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN4  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
XBP5  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN5  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
XBP6  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN6  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
XBP7  bank clkb VDDP VDDP sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XBP0
XBN7  bank clkb VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as XBN0
CBANK bank  VSS 850f   $ switched periphery load, about 1.6 pC per edge

.control
save v(vdd) v(vddp) v(hdr) v(dis) vvdd#branch
tran 10p 215n

* ---------------------------------------------------------------- thresholds
let vh    = v(vdd)[0] / 2
meas tran vddp_final find v(vddp) at=29n
let v95   = 0.95 * vddp_final
let ivdd  = -vvdd#branch
let drop  = v(vdd) - v(vddp)

* ---------------------------------------------------------------- wake
meas tran t_hdr   when v(hdr)=vh  rise=1
meas tran t_vddp  when v(vddp)=v95 rise=1
meas tran i_peak  max ivdd from=6n to=29n
let t_ramp_ns   = (t_vddp - t_hdr) * 1e9
let i_inrush_ma = i_peak * 1e3

* ---------------------------------------------------------------- clock edges
meas tran drop_max max drop from=29n to=86n
meas tran q_cycle  integ ivdd from=60n to=70n
let vddp_drop_mv = drop_max * 1e3
let q_edge_pc    = q_cycle * 1e12

* ---------------------------------------------------------------- sleep
* The leakage is the whole block's VDD current, buffers included, because
* the header and its driver have no supply of their own.
meas tran t_dis   when v(dis)=vh rise=1
meas tran t_empty when v(vddp)=0.1 fall=1 from=100n
meas tran i_avg   avg ivdd from=160n to=210n
let t_discharge_ns = (t_empty - t_dis) * 1e9
let i_leak_na      = i_avg * 1e9

echo "t_ramp_ns = $&t_ramp_ns"
echo "i_inrush_ma = $&i_inrush_ma"
echo "vddp_drop_mv = $&vddp_drop_mv"
echo "q_edge_pc = $&q_edge_pc"
echo "t_discharge_ns = $&t_discharge_ns"
echo "i_leak_na = $&i_leak_na"
.endc
.end
