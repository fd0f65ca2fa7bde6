* ============================================================================
* seq_delay_standin.sp  waveform stand-ins for the seq_delay bench cells
* ============================================================================
* Every edge sits at a known time, so the bench's figures have known answers:
* t_sleep_delay_ns 4.0, t_dis_delay_ns 3.0, t_sleep_ready_ns 0.7,
* t_sleep_iso_ns 1.1, t_clk_ready_ns 0.6, m_dis_off_ns 1.5 and
* m_dis_off_short_ns 2.2. Each signal also has an edge of the other sense
* at another time, to catch a measure taken on the wrong edge. The parameter
* dis_back = 0 keeps dis low after the short wake, and late_rise = 0 keeps
* the sleep delay output low after 40 ns.

.param dis_back  = 1
.param late_rise = 1

.subckt lobrf_seq clk sleep hdr dis iso_q pch_q ready VDD VSS
VSQ  sleep_q    VSS pwl(0 {vdd}  14.95n {vdd}  15.05n 0  48.95n 0  49.05n {vdd}
+                       85.35n {vdd}  85.45n 0  87.25n 0  87.35n {vdd})
VSL  sleep_late VSS pwl(0 {vdd}  10.95n {vdd}  11.05n 0  52.45n 0  52.55n {vdd*late_rise}
+                       83.95n {vdd*late_rise}  84.05n 0)
VDL  dis_late   VSS pwl(0 {vdd}  15.95n {vdd}  16.05n 0  51.95n 0  52.05n {vdd}
+                       85.85n {vdd}  85.95n 0  93.95n 0  94.05n {vdd})
VRD  ready      VSS pwl(0 0  20.55n 0  20.65n {vdd}  49.15n {vdd}  49.25n 0)
VHD  hdr        VSS pwl(0 0  15.05n 0  15.15n {vdd}  49.05n {vdd}  49.15n 0)
VDS  dis        VSS pwl(0 {vdd}  25.25n {vdd}  25.35n 0  52.45n 0  52.7n {vdd}
+                       85.45n {vdd}  85.55n 0  91.15n 0  91.4n {vdd*dis_back})
RIQ  iso_q      VSS 1meg
RPQ  pch_q      VSS 1meg
.ends lobrf_seq

* header_gate crosses 0.9 VDD rising at 51.0 ns and at 89.0 ns
.subckt lobrf_header hdr dis iso_in pch_in iso pch
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10
+ rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 rsel18 rsel19 rsel20 rsel21
+ rsel22 rsel23 rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10
+ wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 wsel18 wsel19 wsel20 wsel21
+ wsel22 wsel23 wsel24 wsel25 wsel26 wsel27 wsel28 wsel29 wsel30 wsel31
+ VDD VDDP VSS
VGT  header_gate VSS pwl(0 {vdd}  15.2n {vdd}  16.2n 0  50.1n 0  51.1n {vdd}
+                        85.5n {vdd}  86.5n 0  88.1n 0  89.1n {vdd})
VIS  iso         VSS pwl(0 {vdd}  34.95n {vdd}  35.05n 0  49.55n 0  49.65n {vdd})
RPC  pch         VSS 1meg
RVP  VDDP        VSS 1meg
.ends lobrf_header

.subckt lobrf_decoder lclk en1 en2 a0 a1 a2 a3 a4
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ dec16 dec17 dec18 dec19 dec20 dec21 dec22 dec23 dec24 dec25 dec26 dec27 dec28 dec29 dec30 dec31
+ enq VDDP VSS
REN  en2 VSS 1meg
.ends lobrf_decoder
