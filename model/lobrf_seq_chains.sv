// ============================================================================
// lobrf_seq_chains.sv  delay chains of the sequencer, as model delays
// ============================================================================

`timescale 1ns / 1ps

// ---------------------------------------------------------------- sleep delay
// x follows a after delay_ns, every edge kept (transport delay). Until the
// model has loaded its parameters x is unknown, as the chain is at power-up.
module lobrf_seq_delay (
  input  logic a,
  output logic x
);

  real  delay_ns = 0.0;
  logic armed    = 1'b0;

  initial x = 1'bx;

  always @(a or posedge armed)
    if (armed)
      x <= #(delay_ns) a;

endmodule

// ---------------------------------------------------------------- discharge delay
// x rises once a has been high for rise_ns without a break, and falls
// clear_ns after a falls. Each edge of a takes a number, and a scheduled
// change lands only if no later edge has come, so a low pulse of a longer
// than clear_ns restarts the whole rise delay, as the cleared chain does.
module lobrf_seq_dis_delay (
  input  logic a,
  output logic x
);

  real    rise_ns  = 0.0;
  real    clear_ns = 0.0;
  logic   armed    = 1'b0;
  integer edges    = 0;
  integer rise_tag = -1;
  integer fall_tag = -1;

  initial x = 1'bx;

  always @(a or posedge armed)
    if (armed) begin
      edges = edges + 1;
      if (a === 1'b1)
        rise_tag <= #(rise_ns) edges;
      else if (a === 1'b0)
        fall_tag <= #(clear_ns) edges;
      else
        x = 1'bx;
    end

  always @(rise_tag)
    if (rise_tag == edges && a === 1'b1)
      x = 1'b1;

  always @(fall_tag)
    if (fall_tag == edges && a === 1'b0)
      x = 1'b0;

endmodule
