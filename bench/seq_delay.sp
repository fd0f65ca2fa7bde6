lobrf sequencer bench: delay chains and output timing
* ============================================================================
* seq_delay.sp  sequencer delay chains and output timing
* ============================================================================

* ---------------------------------------------------------------- supplies
VVDD  VDD  0 {vdd}
VVSS  VSS  0 0

* ---------------------------------------------------------------- inputs
* Asleep from power-up with clk low. Sleep falls after the 10 ns edge, rises
* 1.5 ns before the 50 ns edge, falls after the 80 ns edge and rises again
* 2 ns after the 85 ns falling edge, a short wake inside the discharge delay.
VCK   clk_s   0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
VSLP  sleep_s 0 pwl(0 {vdd}  11n {vdd}  11.1n 0  48.45n 0  48.55n {vdd}
+                    81n {vdd}  81.1n 0  86.95n 0  87.05n {vdd})
VWE   we_s    0 0
RCK   clk_s   clk   1k
RSLP  sleep_s sleep 1k
RWE   we_s    we    1k

* ---------------------------------------------------------------- sequencer
XSEQ  clk sleep hdr dis iso_q pch_q ready VDD VSS lobrf_seq
CHDR  hdr   VSS 4f    $ estimate, 20 um of wire to the header driver
CDIS  dis   VSS 4f    $ estimate, 20 um of wire to the discharge gate
CISQ  iso_q VSS 4f    $ estimate, 20 um of wire to the iso buffer
CPCQ  pch_q VSS 4f    $ estimate, 20 um of wire to the pch buffer

* ---------------------------------------------------------------- header
XHDR  hdr dis iso_q pch_q iso pch
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ VDD VDDP VSS lobrf_header
CISO  iso   VSS 20f   $ 8 output-latch gates and wire, estimate
CPCH  pch   VSS 10f   $ two clock gates and wire, estimate
CPER  VDDP  VSS 20p   $ periphery capacitance on VDDP, estimate

* The 64 selects stand for deselected drivers, held low through 1 kOhm.
VSEL  sel_s 0 0
RSEL  sel_s sel 1k
CSEL  sel   VSS 1p    $ 64 select lines of about 16 fF, estimate

* ---------------------------------------------------------------- ready load
* Both decoders take ready at their enable gates, as in the macro.
XRDEC clk ready ready VSS VSS VSS VSS VSS
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31
+ ren VDDP VSS lobrf_decoder
XWDEC clk we ready VSS VSS VSS VSS VSS
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wd16 wd17 wd18 wd19 wd20 wd21 wd22 wd23 wd24 wd25 wd26 wd27 wd28 wd29 wd30 wd31
+ wen VDDP VSS lobrf_decoder
CRDY  ready VSS 20f   $ pin load
CWRDY ready VSS 15f   $ estimate, 150 um of wire to both decoders, as in the macro

.control
save v(vdd) v(clk) v(sleep) v(hdr) v(dis) v(iso) v(ready) v(xhdr.header_gate)
+ v(xseq.sleep_q) v(xseq.sleep_late) v(xseq.dis_late)
tran 10p 110n

* ---------------------------------------------------------------- thresholds
let vh  = v(vdd)[0] / 2
let v20 = 0.2 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]

* ---------------------------------------------------------------- delay chains
meas tran t_sleep   when v(sleep)=vh            rise=1 from=40n
meas tran t_late    when v(xseq.sleep_late)=vh  rise=1 from=40n
meas tran t_sleep_q when v(xseq.sleep_q)=vh     rise=1 from=40n
meas tran t_dis_late when v(xseq.dis_late)=vh   rise=1 from=40n
let t_sleep_delay_ns = (t_late - t_sleep) * 1e9
let t_dis_delay_ns   = (t_dis_late - t_sleep_q) * 1e9

* ---------------------------------------------------------------- late sleep
* Sleep rises 1.5 ns before the 50 ns edge, and ready and the clamps must
* settle before the enable latches close at that edge.
meas tran t_ready_fall when v(ready)=vh fall=1 from=40n
meas tran t_iso_rise   when v(iso)=vh   rise=1 from=40n
let t_sleep_ready_ns = (t_ready_fall - t_sleep) * 1e9
let t_sleep_iso_ns   = (t_iso_rise - t_sleep) * 1e9

* ---------------------------------------------------------------- ready
meas tran t_clk_wake   when v(clk)=vh   rise=1 from=19n
meas tran t_ready_rise when v(ready)=vh rise=1 from=19n
let t_clk_ready_ns = (t_ready_rise - t_clk_wake) * 1e9

* ---------------------------------------------------------------- discharge
* The discharge must wait until the header gate is within 10% of VDD, after
* a normal entry and after the short wake.
meas tran t_off      when v(xhdr.header_gate)=v90 rise=1 from=40n
meas tran t_dis_on   when v(dis)=v20              rise=1 from=40n
meas tran t_off_short    when v(xhdr.header_gate)=v90 rise=1 from=86.5n
meas tran t_dis_on_short when v(dis)=v20              rise=1 from=86.5n
let m_dis_off_ns       = (t_dis_on - t_off) * 1e9
let m_dis_off_short_ns = (t_dis_on_short - t_off_short) * 1e9

echo "t_sleep_delay_ns = $&t_sleep_delay_ns"
echo "t_dis_delay_ns = $&t_dis_delay_ns"
echo "t_sleep_ready_ns = $&t_sleep_ready_ns"
echo "t_sleep_iso_ns = $&t_sleep_iso_ns"
echo "t_clk_ready_ns = $&t_clk_ready_ns"
echo "m_dis_off_ns = $&m_dis_off_ns"
echo "m_dis_off_short_ns = $&m_dis_off_short_ns"
.endc
.end
