lobrf model bench: sequencer delay chains and leakage
* ============================================================================
* seq.sp  sequencer delay chains, discharge clear and leakage
* ============================================================================
* The sequencer runs alone as the kit's cells, each output loaded with the
* gates it drives and its wire. The first run times the chains:
*
*   0 to 12 ns   asleep from power-up, clock low; dis_late rises
*   12 ns        sleep falls; the falling edge at 20 ns clears sleep_q, and
*                dis_late falls with it
*   32 ns        sleep rises with the clock low, so sleep_q sets at once;
*                sleep_late and dis_late follow after their chains
*
* The delay cells' slow inner edges move the chain delays by several
* percent at a 100 ps step, so the step is held to 20 ps. The second run
* powers up again and stays asleep for 400 ns, and takes the sleep current
* at 200-400 ns, as the macro's sleep bench does.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------- supplies
VDD    VDD  0 pwl(0 0 2n {vdd})
VSS    VSS  0 0
VQSEQ  VDD  vdd_seq 0

* ---------------------------------------------------------------- inputs
VCLK   clk_src   0 pwl(0 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0)
VSLP   sleep_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 32n 0 32.1n {vdd})
RCLK   clk_src   clk   1k
RSLP   sleep_src sleep 1k

* ---------------------------------------------------------------- sequencer
XSEQ   clk sleep hdr dis iso_q pch_q ready vdd_seq VSS lobrf_seq
CHDR   hdr    VSS 95f  $ estimate, header driver gates and 20 um of wire
CDIS   dis    VSS 45f  $ estimate, discharge gate and 20 um of wire
CISQ   iso_q  VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CPCQ   pch_q  VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CRDY   ready  VSS 44f  $ estimate, six decoder enable gates and 150 um of wire
CREADY ready  VSS 20f  $ pin load

.control
save v(vdd) v(sleep) v(xseq.sleep_late) v(xseq.sleep_q) v(xseq.dis_late) i(vqseq)

* ---------------------------------------------------------------- chains
tran 10p 46n 0 20p
set wr_singlescale
set wr_vecnames
wrdata seq_wave.txt v(vdd) v(sleep) v(xseq.sleep_late) v(xseq.sleep_q) v(xseq.dis_late)

* ---------------------------------------------------------------- leakage
let vs = v(vdd)[length(v(vdd)) - 1]
compose asleep values 0 $&vs
compose low values 0 0
alter @vslp[pwl] = asleep
alter @vclk[pwl] = low
tran 100p 400n 0 500p
meas tran i_sleep avg i(vqseq) from=200n to=400n
let i_sleep_na = i_sleep * 1e9
echo "i_vqseq_sleep_na = $&i_sleep_na"
.endc

.end
