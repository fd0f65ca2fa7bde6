lobrf setup bench: sleep into the sequencer
* ============================================================================
* sleep.sp  sequencer with its output loads and clock pin
* ============================================================================
* The sequencer runs alone as the kit's cells, each output loaded as in the
* model's sequencer bench. scripts/setup_search.tcl writes the clk and sleep
* waveforms and runs one transient for each step of the search.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ============================================================================
* Supplies and pins
* ============================================================================
VDD    VDD  0 {vdd}
RDDP   VDD  VDDP 1     $ periphery rail with the header's on-resistance order
VSS    VSS  0 0

VCLK   clk_src   0 pwl(0 0)
VSLEEP sleep_src 0 pwl(0 0)
RCLK   clk_src   clk   1k
RSLEEP sleep_src sleep 1k

* ============================================================================
* Sequencer
* ============================================================================
XSEQ   clk sleep hdr dis iso_q pch_q ready VDD VSS lobrf_seq
CHDR   hdr    VSS 95f  $ estimate, header driver gates and 20 um of wire
CDIS   dis    VSS 45f  $ estimate, discharge gate and 20 um of wire
CISQ   iso_q  VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CPCQ   pch_q  VSS 7f   $ estimate, hvt buffer gate and 20 um of wire
CRDY   ready  VSS 44f  $ estimate, six decoder enable gates and 150 um of wire
CREADY ready  VSS 20f  $ pin load

* The other clk loads are the clock inputs of the read decoder and of both
* select driver banks.
XDCP VDDP clk VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10      $ as the read decoder's clock input pfet
XDCN VSS  clk VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86      $ as its nfet
XSCP VDDP clk VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.50 l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 m=2  $ as the banks' clock input pfets
XSCN VSS  clk VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=2  $ as their nfets

.end
