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
  logic dis_late;
  logic iso_hold;
  logic hdr_next;
  logic dis_next;
  logic clamp_next;
  logic ready_next;

  // Sleep state
  // Sleep is taken at once while clk is low, or once it has outlasted an
  // access when the clock is stopped high. Sleep_q is cleared only at a
  // falling edge to give VDDP a full cycle before the address latches open.
  lobrf_seq_delay sleep_delay (.a(sleep), .x(sleep_late));

  // The set window is a kit cell of its own, so that the flow can stop the
  // clock at its output. Through sleep_set, clk reaches the clamps and
  // ready only as data.
  logic set_open;

  sky130_fd_sc_hd__or2b_1 set_window (.A(sleep_late), .B_N(clk), .X(set_open));
  sky130_fd_sc_hd__and2_1 set_gate   (.A(sleep), .B(set_open), .X(sleep_set));

  always_ff @(negedge clk or posedge sleep_set)
    if (sleep_set) sleep_q <= 1'b1;
    else           sleep_q <= sleep;

  // Wake flop
  // Awake is cleared at once by sleep_q, so a sleep taken and left with the
  // clock stopped high still needs a rising edge after sleep_q clears.
  always_ff @(posedge clk or posedge sleep_q)
    if (sleep_q) awake <= 1'b0;
    else         awake <= 1'b1;

  // Discharge delay
  lobrf_seq_dis_delay dis_delay (.a(sleep_q), .x(dis_late));

  // Clamp hold
  // The clamps and the forced precharge release at the falling edge after
  // awake rises, to keep an evaluate from starting in mid-cycle. Sleep_q
  // sets the latch so that it already holds at the falling edge that clears
  // sleep_q.
  always_latch
    if (sleep_q)   iso_hold <= 1'b1;
    else if (~clk) iso_hold <= ~awake;

  // Output logic
  // The clamps and ready also take sleep_set itself. A sleep raised 1.5 ns
  // before an edge then reaches them without the flop's set-to-output
  // delay, which alone takes 0.9 ns at the slow corner.
  assign hdr_next   = ~sleep_q;
  assign dis_next   = sleep_q & dis_late;
  assign clamp_next = sleep_q | iso_hold | sleep_set;
  assign ready_next = awake & ~sleep_q & ~sleep_set;

  // Output buffers
  // hdr drives about 90 fF of driver gate, most of it the long-channel
  // pull-down, and the header follows at its own slew, so buf_4 is enough.
  sky130_fd_sc_hd__buf_4 hdr_buffer   (.A(hdr_next),   .X(hdr));

  // dis drives the 20 um discharge gate, about 40 fF with its wire. The
  // discharge itself takes more than 10 ns, so buf_2 is enough.
  sky130_fd_sc_hd__buf_2 dis_buffer   (.A(dis_next),   .X(dis));

  // iso and pch each drive one small hvt inverter and a short wire, about
  // 7 fF. They lie on the path from a late sleep to the clamps, and buf_2
  // is faster there than buf_1 with a smaller input.
  sky130_fd_sc_hd__buf_2 iso_buffer   (.A(clamp_next), .X(iso));
  sky130_fd_sc_hd__buf_2 pch_buffer   (.A(clamp_next), .X(pch));

  // ready drives the 20 fF pin load, six enable gates of the two decoders
  // (about 9 fF) and about 15 fF of wire. buf_4 takes it from clk to ready
  // in 0.8 ns at ss, and a larger pin load adds about 0.4 ns per 100 fF.
  sky130_fd_sc_hd__buf_4 ready_buffer (.A(ready_next), .X(ready));

endmodule
