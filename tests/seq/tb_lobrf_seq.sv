// ============================================================================
// tb_lobrf_seq.sv  self-checking testbench of the lobrf sequencer
// ============================================================================

`timescale 1ns / 1ps

module tb_lobrf_seq;

  localparam realtime PERIOD    = 10.0;
  localparam realtime DELAY_MAX = 12.0;
  localparam realtime DIS_MAX   = 14.0;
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
  // Without an SDF file the kit cells have no delay. With one, both delay
  // chains take the annotated delays, and delay_min and dis_min bound the
  // sleep and discharge delays on the early side.
  string   sdf_file;
  realtime delay_min;
  realtime dis_min;

  initial begin
    if (!$value$plusargs("delay_min=%f", delay_min))
      delay_min = 0.0;
    if (!$value$plusargs("dis_min=%f", dis_min))
      dis_min = 0.0;
    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut);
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
  // Event times
  realtime hdr_off_time = -1.0e6;
  realtime clear_time   = -1.0e6;
  realtime rise_time    = -1.0e6;
  realtime fall_time    = -1.0e6;
  realtime awake_time   = -1.0e6;

  always @(posedge hdr)          hdr_on_time  = $realtime;
  always @(negedge hdr)          hdr_off_time = $realtime;
  always @(negedge dut.sleep_q)  clear_time   = $realtime;
  always @(posedge clk)          rise_time    = $realtime;
  always @(negedge clk)          fall_time    = $realtime;
  always @(posedge dut.awake)    awake_time   = $realtime;

  // The discharge turns on only after the header has been off for the
  // discharge delay, and the header only with the discharge off.
  always @(posedge dis) begin
    #0.001;
    if (hdr !== 1'b0)
      error("dis rose with the header on");
    else if ($realtime - hdr_off_time < dis_min - 0.002)
      error($sformatf("dis rose %0.2f ns after the header turned off, before the delay",
                      $realtime - hdr_off_time));
  end

  always @(posedge hdr) begin
    #0.001;
    if (dis !== 1'b0) error("hdr rose with the discharge on");
  end

  // Ready rises only from awake, at a rising edge after sleep_q cleared
  always @(posedge ready) begin
    if (clk !== 1'b1)
      error("ready rose while clk low");
    if (rise_time < clear_time)
      error("ready rose without a rising edge after sleep_q cleared");
  end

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

  // Clamps and forced precharge release only while clk is low, at the
  // falling edge after awake rose
  always @(negedge iso) begin
    if (clk !== 1'b0) error("iso fell while clk high");
    if (dut.awake !== 1'b1 || fall_time < awake_time)
      error("iso fell before the falling edge after awake rose");
  end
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

  // Time until the discharge is on
  task automatic wait_discharge(input realtime start, input realtime limit, output realtime taken);
    while (dis !== 1'b1 && $realtime - start < limit + 1.0)
      #(STEP);
    taken = $realtime - start;
  endtask

  // Wake that starts at a falling edge with sleep low and sleep_q still set:
  // sleep_q clears at that edge, awake rises at the next rising edge, the
  // clamps release at the falling edge after it, and the first operation is
  // performed at the rising edge after that.
  task automatic wake_from_falling_edge();
    clk = 1'b0;
    #(PERIOD / 2 - STEP);
    expect_level("hdr",   hdr,   1'b1);
    expect_level("dis",   dis,   1'b0);
    expect_level("iso",   iso,   1'b1);
    expect_level("ready", ready, 1'b0);
    #(STEP);
    check_edge();
    if (ready_edge !== 1'b0) error("operation performed at the first edge of the wake");
    clk = 1'b1;
    #(PERIOD / 2 - STEP);
    expect_level("ready", ready, 1'b1);
    expect_level("iso",   iso,   1'b1);
    #(STEP) clk = 1'b0;
    #(PERIOD / 2 - STEP);
    expect_level("iso", iso, 1'b0);
    expect_level("pch", pch, 1'b0);
    #(STEP);
    tick(1'b0, 1.0);
    if (ready_edge !== 1'b1) error("first operation not performed at the second edge of the wake");
  endtask

  // Asleep with the clock running, and the discharge on
  task automatic fall_asleep();
    tick(1'b1, 1.0);
    cycles(1'b1, 2);
    if (dis !== 1'b1) error("no discharge two cycles into sleep");
  endtask

  // ---------------------------------------------------------------- cases
  realtime start;
  realtime taken;
  realtime wake_length [3] = '{1.0, 2.0, 4.5};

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

    // Sleep in and out with the clock stopped high
    begin_case("sleep rising and falling with clk stopped high");
    wake_up();
    check_edge();
    clk = 1'b1;
    #1.0 sleep = 1'b1;
    start = $realtime;
    wait_asleep(start, DELAY_MAX, taken);
    if (taken > DELAY_MAX + STEP)
      error($sformatf("not asleep %0.2f ns after sleep rose", taken));
    wait_discharge(start, DELAY_MAX + DIS_MAX, taken);
    if (dis !== 1'b1)
      error("no discharge with clk stopped high");
    else
      $display("  discharge on %0.2f ns after sleep rose", taken);
    expect_level("awake", dut.awake, 1'b0);
    #(2 * PERIOD) sleep = 1'b0;
    #(2 * PERIOD);
    expect_level("hdr",   hdr,   1'b0);
    expect_level("iso",   iso,   1'b1);
    expect_level("ready", ready, 1'b0);
    wake_from_falling_edge();
    end_case();

    // Sleep in and out with the clock stopped low
    begin_case("sleep rising and falling with clk stopped low");
    wake_up();
    check_edge();
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #2.0 sleep = 1'b1;
    start = $realtime;
    wait_asleep(start, 0.0, taken);
    if (taken > 2 * STEP)
      error($sformatf("not asleep %0.2f ns after sleep rose", taken));
    wait_discharge(start, DIS_MAX, taken);
    if (dis !== 1'b1)
      error("no discharge with clk stopped low");
    else
      $display("  discharge on %0.2f ns after sleep rose", taken);
    #(2 * PERIOD) sleep = 1'b0;
    #(2 * PERIOD);
    expect_level("hdr",   hdr,   1'b0);
    expect_level("dis",   dis,   1'b1);
    expect_level("iso",   iso,   1'b1);
    expect_level("ready", ready, 1'b0);
    check_edge();
    if (ready_edge !== 1'b0) error("operation performed at the edge that ends the stop");
    clk = 1'b1;
    #(PERIOD / 2 - STEP);
    expect_level("hdr",   hdr,   1'b0);
    expect_level("ready", ready, 1'b0);
    #(STEP);
    wake_from_falling_edge();
    end_case();

    // Short wakes inside the discharge delay
    // Sleep returns while clk is low, between the falling edge that cleared
    // sleep_q and the next rising edge. Every wake is longer than the time
    // the discharge chain takes to clear (0.65 ns at ss).
    foreach (wake_length[i]) begin
      begin_case($sformatf("short wake of %0.1f ns", wake_length[i]));
      wake_up();
      fall_asleep();
      check_edge();
      clk = 1'b1;
      #1.0 sleep = 1'b0;
      #(PERIOD / 2 - 1.0) clk = 1'b0;
      #(wake_length[i]) sleep = 1'b1;
      start = $realtime;
      #(STEP);
      expect_level("hdr", hdr, 1'b0);
      if (dis_min > STEP) expect_level("dis", dis, 1'b0);
      wait_discharge(start, DIS_MAX, taken);
      if (dis !== 1'b1)
        error("no discharge after the short wake");
      else
        $display("  discharge on %0.2f ns after sleep returned", taken);
      cycles(1'b1, 2);
      if (ready_edge !== 1'b0) error("operation performed after the short wake");
      wake_up();
      end_case();
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "lobrf_seq testbench failed");
    $finish;
  end

endmodule
