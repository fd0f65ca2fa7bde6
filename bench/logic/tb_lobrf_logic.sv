// ============================================================================
// tb_lobrf_logic.sv  self-checking sleep and wake testbench of the model
// ============================================================================

`timescale 1ns / 1ps

module tb_lobrf_logic;

  localparam realtime PERIOD    = 10.0;
  localparam realtime LATE      = 1.0;
  localparam realtime SETUP     = 1.5;
  localparam realtime SETTLE    = 0.02;
  localparam realtime TIME_OUT  = 100000.0;
  localparam integer  WORDS     = 32;
  localparam integer  MIN_READS = 300;

  logic       clk   = 1'b0;
  logic       sleep = 1'b1;
  logic       we    = 1'b0;
  logic [4:0] raddr = 5'd0;
  logic [4:0] waddr = 5'd0;
  logic [7:0] din   = 8'd0;
  wire  [7:0] dout;
  wire        ready;
  real        i_vdd;

  lobrf dut (
    .clk   (clk),
    .raddr (raddr),
    .waddr (waddr),
    .din   (din),
    .we    (we),
    .sleep (sleep),
    .dout  (dout),
    .ready (ready),
    .i_vdd (i_vdd)
  );

  // ---------------------------------------------------------------- failures
  integer failures      = 0;
  integer pattern_start = 0;
  string  pattern       = "power-up with sleep high and clk low";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f ns  %s: %s", $realtime, pattern, message);
  endtask

  task automatic begin_pattern(input string name);
    pattern       = name;
    pattern_start = failures;
  endtask

  task automatic end_pattern();
    $display("pattern %4d failures  %s", failures - pattern_start, pattern);
  endtask

  // ---------------------------------------------------------------- parameters
  // The corner's access time and sleep delay come from the model's own
  // parameter file.
  real  t_access_ns      = 0.0;
  real  t_sleep_delay_ns = 0.0;
  logic parameters_read  = 1'b0;

  task automatic read_parameters();
    string  file;
    string  line;
    string  name;
    real    value;
    integer fd;

    if (!$value$plusargs("lobrf_params=%s", file)) begin
      fail("no parameter file given (+lobrf_params)");
      return;
    end
    fd = $fopen(file, "r");
    if (fd == 0) begin
      fail($sformatf("cannot open parameter file %s", file));
      return;
    end
    while ($fgets(line, fd) != 0)
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        if (name == "t_access_ns")      t_access_ns      = value;
        if (name == "t_sleep_delay_ns") t_sleep_delay_ns = value;
      end
    $fclose(fd);
    if (!(t_access_ns > 0.0) || !(t_sleep_delay_ns > 0.0))
      fail($sformatf("no t_access_ns or t_sleep_delay_ns in %s", file));
    else
      parameters_read = 1'b1;
  endtask

  // ---------------------------------------------------------------- reference sequencer
  // sleep_q and awake by the architecture's equations, and ready from them.
  // "Sleep has outlasted the sleep delay" is taken literally. The delay
  // chain agrees with it only when every low gap of sleep that ends while
  // clk is high is longer than the chain, and the stimulus keeps to that.
  logic   asleep_ref  = 1'b1;
  logic   awake_ref   = 1'b0;
  integer sleep_rises = 0;
  integer outlast_tag = -1;
  wire    ready_ref   = awake_ref & ~asleep_ref;

  always @(sleep or clk)
    if (sleep === 1'b1 && clk === 1'b0)
      asleep_ref = 1'b1;

  always @(posedge sleep)
    if (parameters_read) begin
      sleep_rises = sleep_rises + 1;
      outlast_tag <= #(t_sleep_delay_ns) sleep_rises;
    end

  always @(outlast_tag)
    if (outlast_tag == sleep_rises && sleep === 1'b1)
      asleep_ref = 1'b1;

  always @(negedge clk)
    asleep_ref = sleep;

  always @(posedge clk)
    awake_ref = ~asleep_ref;

  always @(posedge asleep_ref)
    awake_ref = 1'b0;

  // ready between edges, shortly after either side moves
  logic watching = 1'b0;

  always @(ready or ready_ref)
    if (watching) begin
      #(SETTLE);
      if (ready !== ready_ref)
        fail($sformatf("ready %b, expected %b", ready, ready_ref));
    end

  // ---------------------------------------------------------------- header and clamps
  // The model's own hdr, iso and pch against the equations. The clamp hold
  // passes not awake while clk is low, and sleep_q covers it while set.
  logic clamp_hold_ref = 1'b1;
  wire  clamp_ref      = asleep_ref | clamp_hold_ref;
  wire  hdr_ref        = ~asleep_ref;

  always @(clk or awake_ref)
    if (clk === 1'b0)
      clamp_hold_ref = ~awake_ref;

  always @(dut.hdr or hdr_ref)
    if (watching) begin
      #(SETTLE);
      if (dut.hdr !== hdr_ref)
        fail($sformatf("hdr %b, expected %b", dut.hdr, hdr_ref));
    end

  always @(dut.iso or dut.pch or clamp_ref)
    if (watching) begin
      #(SETTLE);
      if (dut.iso !== clamp_ref || dut.pch !== clamp_ref)
        fail($sformatf("iso %b and pch %b, expected %b", dut.iso, dut.pch, clamp_ref));
    end

  always @(dut.hdr or dut.dis)
    if (dut.hdr === 1'b1 && dut.dis === 1'b1)
      fail("hdr and dis both high");

  // The last fall of ready and dout at that moment
  realtime    ready_fall   = -1.0;
  logic [7:0] dout_at_fall = 8'bx;

  always @(negedge ready) begin
    ready_fall   = $realtime;
    dout_at_fall = dout;
  end

  // ---------------------------------------------------------------- reference memory
  logic [7:0] memory [WORDS];
  logic       known  [WORDS];
  logic [7:0] expected       = 8'bx;
  logic       expected_known = 1'b0;
  logic       read_fresh     = 1'b0;
  integer     read_edge      = 0;

  integer edges         = 0;
  integer performed     = 0;
  integer dropped       = 0;
  integer reads_checked = 0;
  integer holds_checked = 0;

  // A rising edge. dout is checked against the last performed read and
  // ready against the equations, then the operation presented is applied
  // to the reference exactly where the pin promised it.
  task automatic take_edge();
    edges++;

    if (expected_known) begin
      if (read_fresh) reads_checked++;
      else            holds_checked++;
      if (dout !== expected)
        fail($sformatf("dout %h before edge %0d, expected %h from the read at edge %0d",
                       dout, edges, expected, read_edge));
    end
    read_fresh = 1'b0;

    if (ready !== ready_ref)
      fail($sformatf("ready %b at edge %0d, expected %b", ready, edges, ready_ref));

    if (ready === 1'b1) begin
      performed++;
      read_fresh = 1'b1;
      read_edge  = edges;
      if (we === 1'b1 && waddr == raddr) begin
        expected_known = 1'b0;
      end else begin
        expected       = memory[raddr];
        expected_known = known[raddr];
      end
      if (we === 1'b1) begin
        memory[waddr] = din;
        known[waddr]  = 1'b1;
      end
    end else if (ready === 1'b0) begin
      dropped++;
    end else begin
      expected_known = 1'b0;
      foreach (known[w])
        known[w] = 1'b0;
    end

    clk = 1'b1;
  endtask

  // ---------------------------------------------------------------- operations
  // FILL writes every unknown word, SWEEP reads every word without writes,
  // and MIXED writes random words with new data on three edges of four.
  // Each read address holds a word other than dout, so a read performed
  // where it must be dropped shows at the next edge, and each written word
  // changes, so a write performed there shows in the next sweep.
  typedef enum {FILL, MIXED, SWEEP} mode_t;

  mode_t  mode        = FILL;
  integer operations  = 0;
  integer sweep_index = 0;

  function automatic integer first_unknown();
    for (int w = 0; w < WORDS; w++)
      if (!known[w])
        return w;
    return -1;
  endfunction

  task automatic present_next();
    integer     write_word;
    integer     read_word;
    logic [7:0] data;

    if (mode == SWEEP) begin
      we          = 1'b0;
      raddr       = sweep_index;
      sweep_index = (sweep_index + 1) % WORDS;
      return;
    end

    operations++;
    if (mode == FILL && first_unknown() < 0)
      mode = MIXED;
    write_word = (mode == FILL) ? first_unknown() : $urandom % WORDS;

    read_word = (write_word + 1) % WORDS;
    for (int tries = 0; tries < 64; tries++) begin
      read_word = $urandom % WORDS;
      if (read_word != write_word && known[read_word]
          && !(expected_known && memory[read_word] === expected))
        break;
    end
    if (read_word == write_word)
      read_word = (write_word + 1) % WORDS;

    data = $urandom;
    if (known[write_word] && data === memory[write_word])
      data = ~data;

    we    = (mode == FILL) || (operations % 4 != 0);
    waddr = write_word;
    raddr = read_word;
    din   = data;
  endtask

  // ---------------------------------------------------------------- clock
  // One cycle from a rising edge, with the next operation presented LATE
  // after it and sleep set to level at offset after it.
  task automatic tick(input logic level, input realtime offset);
    take_edge();
    #(LATE) present_next();
    if (offset < PERIOD / 2) begin
      #(offset - LATE) sleep = level;
      #(PERIOD / 2 - offset) clk = 1'b0;
      #(PERIOD / 2);
    end else begin
      #(PERIOD / 2 - LATE) clk = 1'b0;
      #(offset - PERIOD / 2) sleep = level;
      #(PERIOD - offset);
    end
  endtask

  task automatic cycles(input logic level, input integer count);
    repeat (count) tick(level, LATE);
  endtask

  // Rising edge and the high half of a cycle, ending at the falling edge
  task automatic high_half();
    take_edge();
    #(LATE) present_next();
    #(PERIOD / 2 - LATE);
  endtask

  // Run with sleep low until ready has been high at two edges in a row
  task automatic wake_up();
    integer in_row = 0;
    integer count  = 0;
    while (in_row < 2 && count < 8) begin
      tick(1'b0, LATE);
      in_row = (ready === 1'b1) ? in_row + 1 : 0;
      count++;
    end
    if (in_row < 2)
      fail("no wake within 8 cycles");
  endtask

  // Read back every word, then return to mixed operations
  task automatic sweep();
    mode        = SWEEP;
    sweep_index = 0;
    repeat (WORDS) tick(1'b0, LATE);
    mode = MIXED;
    cycles(1'b0, 2);
  endtask

  task automatic enter_sleep(input integer count);
    tick(1'b1, LATE);
    cycles(1'b1, count);
  endtask

  // ---------------------------------------------------------------- patterns
  realtime    edge_time;
  realtime    sleep_time;
  logic [7:0] edge_read;
  logic [7:0] dout_before;
  logic       edge_checkable;

  initial begin : patterns
    read_parameters();
    if (!parameters_read) begin
      $display("summary: %0d failures, 0 edges, 0 reads checked", failures);
      $finish;
    end
    foreach (known[w])
      known[w] = 1'b0;

    // Power-up asleep with clk low
    #(0.5);
    watching = 1'b1;
    if (ready !== 1'b0)
      fail($sformatf("ready %b at power-up, expected 0", ready));
    if (dut.hdr !== 1'b0 || dut.iso !== 1'b1 || dut.pch !== 1'b1)
      fail($sformatf("hdr %b, iso %b and pch %b at power-up, expected 0, 1 and 1",
                     dut.hdr, dut.iso, dut.pch));
    #(5 * PERIOD - 0.5);
    cycles(1'b1, 2);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 40);
    sweep();
    end_pattern();

    // Sleep and wake with the clock running
    begin_pattern("sleep rising and falling 1 ns after an edge");
    enter_sleep(3);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // One-cycle sleep pulse
    begin_pattern("one-cycle sleep pulse");
    tick(1'b1, LATE);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Sleep returning after the first edge of a wake
    begin_pattern("sleep rising 1 ns after the first edge of a wake");
    enter_sleep(3);
    tick(1'b0, LATE);
    tick(1'b1, LATE);
    cycles(1'b1, 2);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Sleep returning while clk is low, before the first edge of a wake
    begin_pattern("sleep rising 1.5 ns before the first edge of a wake");
    enter_sleep(3);
    take_edge();
    #(LATE) present_next();
    sleep = 1'b0;
    #(PERIOD / 2 - LATE) clk = 1'b0;
    #(PERIOD / 2 - SETUP) sleep = 1'b1;
    #(SETUP);
    cycles(1'b1, 2);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Late sleep request
    begin_pattern("sleep rising 1.5 ns before an edge");
    cycles(1'b0, 2);
    tick(1'b1, PERIOD - SETUP);
    cycles(1'b1, 3);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Late release
    begin_pattern("sleep falling 1.5 ns before an edge");
    enter_sleep(3);
    tick(1'b0, PERIOD - SETUP);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Clock stopped low
    begin_pattern("clock stopped low, sleep rising and falling in the stop");
    cycles(1'b0, 2);
    high_half();
    clk = 1'b0;
    #(2.0) sleep = 1'b1;
    #(100.0) sleep = 1'b0;
    #(20.0);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Clock stopped high, with the read at the last edge still in flight
    // when sleep rises. It must reach dout before sleep_q sets, because the
    // sleep delay outlasts the access.
    begin_pattern("clock stopped high, sleep rising and falling in the stop");
    cycles(1'b0, 2);
    dout_before = expected;
    take_edge();
    edge_time      = $realtime;
    edge_read      = expected;
    edge_checkable = read_fresh && expected_known && edge_read !== dout_before;
    ready_fall     = -1.0;
    #(LATE) present_next();
    sleep      = 1'b1;
    sleep_time = $realtime;
    #(t_sleep_delay_ns + 40.0);
    if (!edge_checkable)
      fail("the read at the last edge before the stop is not one that changes dout");
    else if (ready_fall < edge_time)
      fail("ready did not fall with clk stopped high");
    else if (ready_fall - edge_time < t_access_ns || dout_at_fall !== edge_read)
      fail($sformatf("ready fell %0.3f ns after edge %0d, before its read reached dout (dout %h, expected %h, access %0.3f ns)",
                     ready_fall - edge_time, edges, dout_at_fall, edge_read, t_access_ns));
    else
      $display("  ready fell %0.3f ns after sleep rose, %0.3f ns after the read reached dout",
               ready_fall - sleep_time, ready_fall - edge_time - t_access_ns);
    sleep = 1'b0;
    #(20.0) clk = 1'b0;
    #(PERIOD / 2);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Clock stopped high, released only once the clock runs again
    begin_pattern("clock stopped high, sleep rising in the stop and falling after it");
    cycles(1'b0, 2);
    high_half();
    sleep = 1'b1;
    #(t_sleep_delay_ns + 30.0) clk = 1'b0;
    #(PERIOD / 2);
    cycles(1'b1, 2);
    tick(1'b0, LATE);
    wake_up();
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // A pulse shorter than the sleep delay with the clock stopped high
    // leaves the macro awake.
    begin_pattern("clock stopped high, sleep pulse shorter than the sleep delay");
    cycles(1'b0, 2);
    take_edge();
    #(LATE) present_next();
    sleep = 1'b1;
    #(t_sleep_delay_ns / 2) sleep = 1'b0;
    #(t_sleep_delay_ns + 10.0) clk = 1'b0;
    #(PERIOD / 2);
    cycles(1'b0, 4);
    sweep();
    end_pattern();

    // Summary
    pattern = "summary";
    if (reads_checked < MIN_READS)
      fail($sformatf("only %0d reads checked, at least %0d expected", reads_checked, MIN_READS));
    $display("summary: %0d failures, %0d edges, %0d operations performed, %0d dropped, %0d reads checked, %0d holds checked",
             failures, edges, performed, dropped, reads_checked, holds_checked);
    $finish;
  end

  // ---------------------------------------------------------------- time-out
  initial begin
    #(TIME_OUT);
    pattern = "time-out";
    fail($sformatf("run not finished after %0.0f ns", TIME_OUT));
    $display("summary: %0d failures, %0d edges, %0d reads checked", failures, edges, reads_checked);
    $finish;
  end

endmodule
