* clock loads of a small sequencer and of another subcircuit
.subckt lobrf_seq clk sleep ready VDD VSS
X0 clk VSS VSS VDD VDD n2 sky130_fd_sc_hd__clkinv_1
X1 n2 sleep VSS VSS VDD VDD n3 sky130_fd_sc_hd__and2_1
X2 VDD clk VDD VSS VSS VDD VDD q sky130_fd_sc_hd__dlrtn_1
X3 q
+ clk VSS VSS VDD VDD ready sky130_fd_sc_hd__or2b_1  $ clk on a continuation line
.ends lobrf_seq

.subckt lobrf_other clk y VDD VSS
X0 clk VSS VSS VDD VDD y sky130_fd_sc_hd__buf_1
.ends lobrf_other
