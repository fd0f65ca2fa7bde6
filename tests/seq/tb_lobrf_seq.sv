// ============================================================================
// tb_lobrf_seq.sv  self-checking testbench of the lobrf sequencer
// ============================================================================

`timescale 1ns / 1ps

module tb_lobrf_seq;

  localparam realtime PERIOD    = 10.0;
  localparam realtime DELAY_MAX = 12.0;
  localparam realtime STEP      = 0.05;

  logic clk;
  logic sleep;
  wire  hdr;
  wire  dis;
  wire  iso;
  wire  pch;
  wire  ready;

  lobrf_seq dut (
    .clk   (clk),
    .sleep (sleep),
    .hdr   (hdr),
    .dis   (dis),
    .iso   (iso),
    .pch   (pch),
    .ready (ready)
  );

  // Delay model
  // Without an SDF file the kit delay cells have no delay. With one, the
  // chain takes the annotated delay and delay_min bounds the early side.
  string   sdf_file;
  realtime delay_min;

  initial begin
    if (!$value$plusargs("delay_min=%f", delay_min))
      delay_min = 0.0;
    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut.delay);
  end

  // Bookkeeping
  integer  errors      = 0;
  integer  passed      = 0;
  integer  failed      = 0;
  integer  case_start  = 0;
  string   case_name   = "";
  logic    settled     = 1'b0;
  logic    ready_edge;
  realtime hdr_on_time = -1.0e6;

  // Report the first few errors of a case
  task automatic error(input string message);
    errors++;
    if (errors - case_start <= 5)
      $display("  %0.2f ns  %s: %s", $realtime, case_name, message);
  endtask

  task automatic begin_case(input string name);
    case_name  = name;
    case_start = errors;
  endtask

  task automatic end_case();
    if (errors == case_start) begin
      passed++;
      $display("PASS  %s", case_name);
    end else begin
      failed++;
      $display("FAIL  %s", case_name);
    end
  endtask

  task automatic expect_level(input string name, input logic value, input logic level);
    if (value !== level)
      error($sformatf("%s is %b, expected %b", name, value, level));
  endtask

  // ---------------------------------------------------------------- monitors
  always @(posedge hdr) hdr_on_time = $realtime;

  // Header and discharge exclusive, no unknown output once settled
  always #(STEP) begin
    if (hdr === 1'b1 && dis === 1'b1)
      error("hdr and dis both high");
    if (settled && ^{hdr, dis, iso, pch, ready} === 1'bx)
      error($sformatf("unknown output hdr %b dis %b iso %b pch %b ready %b",
                      hdr, dis, iso, pch, ready));
    if (iso !== pch)
      error($sformatf("iso %b and pch %b differ", iso, pch));
  end

  // Clamps and forced precharge release only while clk is low
  always @(negedge iso) if (clk !== 1'b0) error("iso fell while clk high");
  always @(negedge pch) if (clk !== 1'b0) error("pch fell while clk high");

  // An edge is performed only if ready is high ahead of it, and then sleep
  // must be low, the periphery released, and VDDP on for a full cycle
  // before the address latches opened.
  task automatic check_edge();
    ready_edge = ready;
    if (ready === 1'b1) begin
      if (sleep !== 1'b0) error("ready high at an edge with sleep high");
      if (iso !== 1'b0 || pch !== 1'b0) error("ready high at an edge with iso or pch high");
      if (hdr !== 1'b1) error("ready high at an edge with the header off");
      if ($realtime - PERIOD / 2 - hdr_on_time < PERIOD - 0.001)
        error($sformatf("ready high at an edge %0.2f ns after header on",
                        $realtime - hdr_on_time));
    end
  endtask

  // ---------------------------------------------------------------- stimulus
  // One clock cycle from a rising edge, with sleep set to level at offset
  // ns after the edge.
  task automatic tick(input logic level, input realtime offset);
    check_edge();
    clk = 1'b1;
    if (offset < PERIOD / 2) begin
      #(offset) sleep = level;
      #(PERIOD / 2 - offset) clk = 1'b0;
      #(PERIOD / 2);
    end else begin
      #(PERIOD / 2) clk = 1'b0;
      #(offset - PERIOD / 2) sleep = level;
      #(PERIOD - offset);
    end
  endtask

  task automatic cycles(input logic level, input integer count);
    repeat (count) tick(level, 1.0);
  endtask

  // Wake and run until ready has been high at two edges
  task automatic wake_up();
    integer high_edges = 0;
    integer count      = 0;
    while (high_edges < 2 && count < 8) begin
      tick(1'b0, 1.0);
      if (ready_edge === 1'b1) high_edges++;
      count++;
    end
    if (high_edges < 2) error("no wake within 8 cycles");
  endtask

  // Edges from now until ready is first high ahead of an edge
  task automatic edges_to_ready(input integer expected);
    integer count = 0;
    tick(1'b0, 1.0);
    while (ready_edge !== 1'b1 && count < 8) begin
      tick(1'b0, 1.0);
      count++;
    end
    if (count != expected)
      error($sformatf("ready first high %0d edges after release, expected %0d", count, expected));
  endtask

  // Time until sleep_q, iso and pch are high and ready is low
  task automatic wait_asleep(input realtime start, input realtime limit, output realtime taken);
    while (!(dut.sleep_q === 1'b1 && iso === 1'b1 && pch === 1'b1 && ready === 1'b0)
           && $realtime - start < limit + 1.0)
      #(STEP);
    taken = $realtime - start;
  endtask

  // ---------------------------------------------------------------- cases
  realtime start;
  realtime taken;

  initial begin
    clk   = 1'b0;
    sleep = 1'b1;

    // Power-up from unknown states
    begin_case("power-up asleep with clk low");
    #(STEP);
    expect_level("iso",   iso,   1'b1);
    expect_level("pch",   pch,   1'b1);
    expect_level("hdr",   hdr,   1'b0);
    expect_level("ready", ready, 1'b0);
    #(PERIOD - STEP);
    tick(1'b1, 1.0);
    expect_level("dis", dis, 1'b1);
    cycles(1'b1, 2);
    settled = 1'b1;
    #(STEP);
    end_case();

    // Normal sleep and wake
    begin_case("sleep and wake");
    wake_up();
    tick(1'b1, 1.0);
    expect_level("ready", ready, 1'b0);
    expect_level("iso",   iso,   1'b1);
    expect_level("hdr",   hdr,   1'b0);
    tick(1'b1, 1.0);
    if (ready_edge !== 1'b0) error("operation performed with sleep sampled high");
    expect_level("dis", dis, 1'b1);
    cycles(1'b1, 3);
    tick(1'b0, 1.0);
    expect_level("hdr", hdr, 1'b1);
    expect_level("dis", dis, 1'b0);
    expect_level("iso", iso, 1'b1);
    tick(1'b0, 1.0);
    expect_level("iso", iso, 1'b0);
    expect_level("ready", ready, 1'b1);
    tick(1'b0, 1.0);
    if (ready_edge !== 1'b1) error("first operation not performed two edges after release");
    end_case();

    // One-cycle sleep pulse
    begin_case("one-cycle sleep pulse");
    wake_up();
    tick(1'b1, 1.0);
    tick(1'b0, 1.0);
    if (ready_edge !== 1'b0) error("operation performed during the pulse");
    edges_to_ready(1);
    end_case();

    // Sleep rising during wake
    begin_case("sleep rising during wake");
    wake_up();
    tick(1'b1, 1.0);
    cycles(1'b1, 3);
    tick(1'b0, 1.0);
    tick(1'b1, 1.0);
    expect_level("ready", ready, 1'b0);
    expect_level("iso",   iso,   1'b1);
    cycles(1'b1, 3);
    if (ready_edge !== 1'b0) error("operation performed after sleep rose during wake");
    wake_up();
    end_case();

    // Sleep falling at setup time
    begin_case("sleep falling 1.5 ns before an edge");
    wake_up();
    tick(1'b1, 1.0);
    cycles(1'b1, 3);
    tick(1'b0, PERIOD - 1.5);
    tick(1'b0, 1.0);
    expect_level("hdr", hdr, 1'b1);
    expect_level("ready", ready, 1'b0);
    check_edge();
    if (ready_edge !== 1'b0) error("ready high at the edge before VDDP had a cycle");
    tick(1'b0, 1.0);
    expect_level("ready", ready, 1'b1);
    tick(1'b0, 1.0);
    if (ready_edge !== 1'b1) error("first operation not performed");
    end_case();

    // Sleep rising at setup time
    begin_case("sleep rising 1.5 ns before an edge");
    wake_up();
    tick(1'b1, PERIOD - 1.5);
    tick(1'b1, 1.0);
    if (ready_edge !== 1'b0) error("operation performed with sleep sampled high");
    cycles(1'b1, 2);
    wake_up();
    end_case();

    // Clock stopped high
    begin_case("sleep with clk stopped high");
    wake_up();
    check_edge();
    clk = 1'b1;
    #1.0 sleep = 1'b1;
    start = $realtime;
    wait_asleep(start, DELAY_MAX, taken);
    if (taken > DELAY_MAX + STEP)
      error($sformatf("not asleep %0.2f ns after sleep rose", taken));
    else if (taken < delay_min - STEP)
      error($sformatf("asleep %0.2f ns after sleep rose, before the delay", taken));
    else
      $display("  sleep taken %0.2f ns after sleep rose", taken);
    expect_level("hdr", hdr, 1'b0);
    #(3 * PERIOD);
    clk = 1'b0;
    #(PERIOD / 2);
    cycles(1'b1, 2);
    wake_up();
    end_case();

    // Clock stopped low
    begin_case("sleep with clk stopped low");
    wake_up();
    check_edge();
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #2.0 sleep = 1'b1;
    start = $realtime;
    wait_asleep(start, 0.0, taken);
    if (taken > 2 * STEP)
      error($sformatf("not asleep %0.2f ns after sleep rose", taken));
    expect_level("hdr", hdr, 1'b0);
    #(20 * PERIOD + 3.0);
    cycles(1'b1, 2);
    wake_up();
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "lobrf_seq testbench failed");
    $finish;
  end

endmodule
