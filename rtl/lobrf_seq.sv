// ============================================================================
// lobrf_seq.sv  sleep and wake sequencer of the lobrf macro
// ============================================================================

module lobrf_seq (
  input  logic clk,
  input  logic sleep,
  output logic hdr,
  output logic dis,
  output logic iso,
  output logic pch,
  output logic ready
);

  logic sleep_late;
  logic sleep_set;
  logic sleep_q;
  logic awake;
  logic dis_q;
  logic iso_hold;

  // Sleep state
  // Sleep is taken at once while clk is low, or once it has outlasted an
  // access when the clock is stopped high. Sleep_q is cleared only at a
  // falling edge to give VDDP a full cycle before the address latches open.
  lobrf_seq_delay delay (.a(sleep), .x(sleep_late));

  assign sleep_set = sleep & (~clk | sleep_late);

  always_ff @(negedge clk or posedge sleep_set)
    if (sleep_set) sleep_q <= 1'b1;
    else           sleep_q <= sleep;

  // Wake and discharge flops
  always_ff @(posedge clk) begin
    awake <= ~sleep_q;
    dis_q <= sleep_q;
  end

  // The clamps and the forced precharge release at the falling edge after
  // awake rises, to keep an evaluate from starting in mid-cycle.
  always_latch
    if (~clk) iso_hold <= ~awake;

  // Outputs
  assign hdr   = ~sleep_q;
  assign dis   = dis_q & sleep_q;
  assign iso   = sleep_q | iso_hold;
  assign pch   = sleep_q | iso_hold;
  assign ready = awake & ~sleep_q;

endmodule
