* ============================================================================
* lobrf_decoder.spice  address latches and NAND-NOR word decoder
* ============================================================================
* The address pins swing to VDD, up to 50 mV above VDDP, so each one enters
* through an inverter gate rather than a pass gate.

* ============================================================================
* Latch core on inverted data
* ============================================================================
.subckt lobrf_decoder_latch db q qb lclkb lclkd VDDP VSS

XTN  db lclkb m    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, m only has to follow db within the low phase
XTP  db lclkd m    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, completes the pass gate for a full high
XFP  q  m     VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ drives up to four NAND3 gates and the qb inverter
XFN  q  m     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ half the pfet after mobility
XKP1 kp q     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback only restores the held level
XKP2 m  lclkb kp   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback clocked off while transparent
XKN2 m  lclkd kn   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback clocked off while transparent
XKN1 kn q     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback only restores the held level
XBP  qb q     VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ drives up to four NAND3 gates
XBN  qb q     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ half the pfet after mobility

.ends lobrf_decoder_latch

* ============================================================================
* NAND3 predecode gate
* ============================================================================
.subckt lobrf_decoder_nand3 a b c y VDDP VSS

XPA y  a VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one of three parallel pull-ups, rise is off the critical path
XPB y  b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XPA
XPC y  c VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XPA
XNA y  a n1   VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ three in series, 2.4x a minimum inverter nfet
XNB n1 b n2   VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as XNA
XNC n2 c VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as XNA

.ends lobrf_decoder_nand3

* ============================================================================
* NOR2 word gate
* ============================================================================
.subckt lobrf_decoder_nor2 a b y VDDP VSS

XPA p1 a VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ two in series, drives one evaluate gate in the select driver
XPB y  b p1   VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XPA
XNA y  a VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one pull-down alone clears the word
XNB y  b VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XNA

.ends lobrf_decoder_nor2

* ============================================================================
* Decoder
* ============================================================================
.subckt lobrf_decoder lclk en1 en2 a0 a1 a2 a3 a4
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ dec16 dec17 dec18 dec19 dec20 dec21 dec22 dec23 dec24 dec25 dec26 dec27 dec28 dec29 dec30 dec31
+ enq VDDP VSS

* ---------------------------------------------------------------- local clock
* The latches close straight from lclk but open only after the delayed copy
* has fallen too, so a new address reaches dec after pclk has turned the
* domino foot off at the falling edge.
XC1P lclkn lclk  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ one small gate load on the clock pin
XC1N lclkn lclk  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ half the pfet after mobility
XD1P late1 lclkn VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel, the pair delays the opening by about 0.3 ns at ff
XD1N late1 lclkn VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XD2P late  late1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XD2N late  late1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XD1P
XHPA lclkd lclkn VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ closing edge, one pfet alone raises lclkd
XHPB lclkd late  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XHPA
XHNA lclkd lclkn nh   VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ two in series on the opening edge, which is not critical
XHNB nh    late  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as XHNA
XC2P lclkb lclkd VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ six pass gates and six feedback gates
XC2N lclkb lclkd VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ half the pfet after mobility

* ---------------------------------------------------------------- address latches
XI0P ab0 a0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate behind the 1 kOhm pin resistance
XI0N ab0 a0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI1P ab1 a1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate behind the 1 kOhm pin resistance
XI1N ab1 a1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI2P ab2 a2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate behind the 1 kOhm pin resistance
XI2N ab2 a2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI3P ab3 a3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate behind the 1 kOhm pin resistance
XI3N ab3 a3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI4P ab4 a4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate behind the 1 kOhm pin resistance
XI4N ab4 a4 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

XL0 ab0 q0 qb0 lclkb lclkd VDDP VSS lobrf_decoder_latch
XL1 ab1 q1 qb1 lclkb lclkd VDDP VSS lobrf_decoder_latch
XL2 ab2 q2 qb2 lclkb lclkd VDDP VSS lobrf_decoder_latch
XL3 ab3 q3 qb3 lclkb lclkd VDDP VSS lobrf_decoder_latch
XL4 ab4 q4 qb4 lclkb lclkd VDDP VSS lobrf_decoder_latch

* ---------------------------------------------------------------- enable latch
XEPA  enb en1   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input gate behind the 1 kOhm pin resistance
XEPB  enb en2   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XEPA
XENA  enb en1   ne   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series, matches the address input inverter
XENB  ne  en2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XENA
XETN  enb lclkb me   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the address latches
XETP  enb lclkd me   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the address latches
XEFP  enq me    VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ drives four NAND3 gates and the read enable of eight merges
XEFN  enq me    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ half the pfet after mobility
XEKP1 kpe enq   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback only restores the held level
XEKP2 me  lclkb kpe  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback clocked off while transparent
XEKN2 me  lclkd kne  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback clocked off while transparent
XEKN1 kne enq   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, feedback only restores the held level

* ---------------------------------------------------------------- 2-to-4 predecode with enable
XPL0 qb1 qb0 enq lo0 VDDP VSS lobrf_decoder_nand3
XPL1 qb1 q0  enq lo1 VDDP VSS lobrf_decoder_nand3
XPL2 q1  qb0 enq lo2 VDDP VSS lobrf_decoder_nand3
XPL3 q1  q0  enq lo3 VDDP VSS lobrf_decoder_nand3

* ---------------------------------------------------------------- 3-to-8 predecode
XPH0 qb4 qb3 qb2 hi0 VDDP VSS lobrf_decoder_nand3
XPH1 qb4 qb3 q2  hi1 VDDP VSS lobrf_decoder_nand3
XPH2 qb4 q3  qb2 hi2 VDDP VSS lobrf_decoder_nand3
XPH3 qb4 q3  q2  hi3 VDDP VSS lobrf_decoder_nand3
XPH4 q4  qb3 qb2 hi4 VDDP VSS lobrf_decoder_nand3
XPH5 q4  qb3 q2  hi5 VDDP VSS lobrf_decoder_nand3
XPH6 q4  q3  qb2 hi6 VDDP VSS lobrf_decoder_nand3
XPH7 q4  q3  q2  hi7 VDDP VSS lobrf_decoder_nand3

* ---------------------------------------------------------------- word gates
XW0  lo0 hi0 dec0  VDDP VSS lobrf_decoder_nor2
XW1  lo1 hi0 dec1  VDDP VSS lobrf_decoder_nor2
XW2  lo2 hi0 dec2  VDDP VSS lobrf_decoder_nor2
XW3  lo3 hi0 dec3  VDDP VSS lobrf_decoder_nor2
XW4  lo0 hi1 dec4  VDDP VSS lobrf_decoder_nor2
XW5  lo1 hi1 dec5  VDDP VSS lobrf_decoder_nor2
XW6  lo2 hi1 dec6  VDDP VSS lobrf_decoder_nor2
XW7  lo3 hi1 dec7  VDDP VSS lobrf_decoder_nor2
XW8  lo0 hi2 dec8  VDDP VSS lobrf_decoder_nor2
XW9  lo1 hi2 dec9  VDDP VSS lobrf_decoder_nor2
XW10 lo2 hi2 dec10 VDDP VSS lobrf_decoder_nor2
XW11 lo3 hi2 dec11 VDDP VSS lobrf_decoder_nor2
XW12 lo0 hi3 dec12 VDDP VSS lobrf_decoder_nor2
XW13 lo1 hi3 dec13 VDDP VSS lobrf_decoder_nor2
XW14 lo2 hi3 dec14 VDDP VSS lobrf_decoder_nor2
XW15 lo3 hi3 dec15 VDDP VSS lobrf_decoder_nor2
XW16 lo0 hi4 dec16 VDDP VSS lobrf_decoder_nor2
XW17 lo1 hi4 dec17 VDDP VSS lobrf_decoder_nor2
XW18 lo2 hi4 dec18 VDDP VSS lobrf_decoder_nor2
XW19 lo3 hi4 dec19 VDDP VSS lobrf_decoder_nor2
XW20 lo0 hi5 dec20 VDDP VSS lobrf_decoder_nor2
XW21 lo1 hi5 dec21 VDDP VSS lobrf_decoder_nor2
XW22 lo2 hi5 dec22 VDDP VSS lobrf_decoder_nor2
XW23 lo3 hi5 dec23 VDDP VSS lobrf_decoder_nor2
XW24 lo0 hi6 dec24 VDDP VSS lobrf_decoder_nor2
XW25 lo1 hi6 dec25 VDDP VSS lobrf_decoder_nor2
XW26 lo2 hi6 dec26 VDDP VSS lobrf_decoder_nor2
XW27 lo3 hi6 dec27 VDDP VSS lobrf_decoder_nor2
XW28 lo0 hi7 dec28 VDDP VSS lobrf_decoder_nor2
XW29 lo1 hi7 dec29 VDDP VSS lobrf_decoder_nor2
XW30 lo2 hi7 dec30 VDDP VSS lobrf_decoder_nor2
XW31 lo3 hi7 dec31 VDDP VSS lobrf_decoder_nor2

.ends lobrf_decoder
