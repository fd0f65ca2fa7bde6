lobrf model bench: sequencer delay chains
* ============================================================================
* seq.sp  sequencer delay chains and discharge clear
* ============================================================================
* The sequencer runs alone as the kit's cells, each output loaded with the
* gates it drives and its wire:
*
*   0 to 3 ns    asleep from power-up, clock low; dis_late rises by 10 ns
*   3 ns         sleep falls; the falling edge at 11 ns clears sleep_q, and
*                dis_late falls with it
*   14 ns        sleep rises with the clock low, so sleep_q sets at once;
*                sleep_late and dis_late follow after their chains
*
* Sleep stays low for longer than the sleep chain at ss, so the chain has
* settled low before it is timed. The delay cells' slow inner edges move
* the chain delays by several percent at a 100 ps step, so the step is held
* to 20 ps. The sequencer's sleep and standby currents come from sleep.sp.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------- supplies
VDD    VDD  0 pwl(0 0 2n {vdd})
VSS    VSS  0 0

* ---------------------------------------------------------------- inputs
VCLK   clk_src   0 pwl(0 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0)
VSLP   sleep_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 14n 0 14.1n {vdd})
RCLK   clk_src   clk   1k
RSLP   sleep_src sleep 1k

* ---------------------------------------------------------------- sequencer
XSEQ   clk sleep hdr dis iso_q pch_q ready VDD VSS lobrf_seq
CHDR   hdr    VSS 95f  $ estimate, header driver gates and 20 um of wire
CDIS   dis    VSS 45f  $ estimate, discharge gate and 20 um of wire
CISQ   iso_q  VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CPCQ   pch_q  VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CRDY   ready  VSS 44f  $ estimate, six decoder enable gates and 150 um of wire
CREADY ready  VSS 20f  $ pin load

.control
save v(vdd) v(sleep) v(xseq.sleep_late) v(xseq.sleep_q) v(xseq.dis_late)
tran 10p 25n 0 20p
set wr_singlescale
set wr_vecnames
wrdata seq_wave.txt v(vdd) v(sleep) v(xseq.sleep_late) v(xseq.sleep_q) v(xseq.dis_late)
.endc

.end
