// ============================================================================
// lobrf_seq_dis_delay.sv  discharge delay chain, cleared when its input falls
// ============================================================================

module lobrf_seq_dis_delay (
  input  logic a,
  output logic x
);

  // x rises once a has been high for the whole chain, and falls within
  // three gate delays of a falling (0.3 ns at ff, 0.65 ns at ss). Every stage
  // is an AND with a cleared copy of a, so no stage holds a high level from
  // before a low pulse of a. A delay cell can hold one for up to its own
  // delay, so the delay-cell stages are gated by the last gate stage, which
  // returns only after longer than that. A low pulse shorter than the three
  // gate delays can leave x high, but the header gate then moves by less
  // than 0.2 V and the hvt header stays off.
  logic        clear;
  logic [11:0] gate;
  logic [7:0]  tap;
  logic [7:0]  stage;

  // Clear buffer, twelve AND inputs
  sky130_fd_sc_hd__buf_2           clear_buffer (.A(a),         .X(clear));

  // Gate stages
  sky130_fd_sc_hd__and2_0          gate0   (.A(a),         .B(clear), .X(gate[0]));
  sky130_fd_sc_hd__and2_0          gate1   (.A(gate[0]),   .B(clear), .X(gate[1]));
  sky130_fd_sc_hd__and2_0          gate2   (.A(gate[1]),   .B(clear), .X(gate[2]));
  sky130_fd_sc_hd__and2_0          gate3   (.A(gate[2]),   .B(clear), .X(gate[3]));
  sky130_fd_sc_hd__and2_0          gate4   (.A(gate[3]),   .B(clear), .X(gate[4]));
  sky130_fd_sc_hd__and2_0          gate5   (.A(gate[4]),   .B(clear), .X(gate[5]));
  sky130_fd_sc_hd__and2_0          gate6   (.A(gate[5]),   .B(clear), .X(gate[6]));
  sky130_fd_sc_hd__and2_0          gate7   (.A(gate[6]),   .B(clear), .X(gate[7]));
  sky130_fd_sc_hd__and2_0          gate8   (.A(gate[7]),   .B(clear), .X(gate[8]));
  sky130_fd_sc_hd__and2_0          gate9   (.A(gate[8]),   .B(clear), .X(gate[9]));
  sky130_fd_sc_hd__and2_0          gate10  (.A(gate[9]),   .B(clear), .X(gate[10]));
  sky130_fd_sc_hd__and2_0          gate11  (.A(gate[10]),  .B(clear), .X(gate[11]));

  // Delay-cell stages, each gated by the last gate stage
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay0  (.A(gate[11]),  .X(tap[0]));
  sky130_fd_sc_hd__and2_0          hold0   (.A(tap[0]),    .B(gate[11]), .X(stage[0]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay1  (.A(stage[0]),  .X(tap[1]));
  sky130_fd_sc_hd__and2_0          hold1   (.A(tap[1]),    .B(gate[11]), .X(stage[1]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay2  (.A(stage[1]),  .X(tap[2]));
  sky130_fd_sc_hd__and2_0          hold2   (.A(tap[2]),    .B(gate[11]), .X(stage[2]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay3  (.A(stage[2]),  .X(tap[3]));
  sky130_fd_sc_hd__and2_0          hold3   (.A(tap[3]),    .B(gate[11]), .X(stage[3]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay4  (.A(stage[3]),  .X(tap[4]));
  sky130_fd_sc_hd__and2_0          hold4   (.A(tap[4]),    .B(gate[11]), .X(stage[4]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay5  (.A(stage[4]),  .X(tap[5]));
  sky130_fd_sc_hd__and2_0          hold5   (.A(tap[5]),    .B(gate[11]), .X(stage[5]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay6  (.A(stage[5]),  .X(tap[6]));
  sky130_fd_sc_hd__and2_0          hold6   (.A(tap[6]),    .B(gate[11]), .X(stage[6]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay7  (.A(stage[6]),  .X(tap[7]));
  sky130_fd_sc_hd__and2_0          hold7   (.A(tap[7]),    .B(gate[11]), .X(stage[7]));

  assign x = stage[7];

endmodule
