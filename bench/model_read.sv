// ============================================================================
// model_read.sv  read pattern and wake sweep of the lobrf model
// ============================================================================

`timescale 1ns / 1ps

module model_read;

  localparam realtime PERIOD = 10.0;
  localparam realtime LATE   = 1.0;
  localparam realtime SAMPLE = 0.1;
  localparam logic [7:0] PATTERN = 8'h5A;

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

  // ---------------------------------------------------------------- dout watch
  realtime edge_time    = 0.0;
  realtime first_change = 0.0;
  realtime last_change  = 0.0;

  always @(dout) begin
    if (first_change < edge_time)
      first_change = $realtime;
    last_change = $realtime;
  end

  // ---------------------------------------------------------------- figures
  integer  errors     = 0;
  integer  timed      = 0;
  integer  wakes      = 0;
  realtime access_max = 0.0;
  realtime hold_min   = 1.0e6;
  realtime wake_max   = 0.0;

  // One clock cycle from the edge at the current time. The operation for
  // the next edge is presented LATE after this one.
  task automatic cycle(input logic write, input logic [4:0] write_address,
                       input logic [7:0] data, input logic [4:0] read_address);
    clk       = 1'b1;
    edge_time = $realtime;
    #(LATE);
    we    = write;
    waddr = write_address;
    din   = data;
    raddr = read_address;
    #(PERIOD / 2 - LATE);
    clk = 1'b0;
    #(PERIOD / 2);
  endtask

  // A read launched at the edge just taken must show expected before the
  // next edge. Access and hold are taken where every bit toggles.
  task automatic check_read(input logic [7:0] expected, input logic [7:0] previous,
                            input real launched);
    #(PERIOD - SAMPLE);
    if (dout !== expected) begin
      errors++;
      $display("# %0.2f ns: dout %h, expected %h", $realtime, dout, expected);
    end else if ((expected ^ previous) == 8'hFF) begin
      timed++;
      access_max = (last_change - launched > access_max) ? last_change - launched : access_max;
      hold_min   = (first_change - launched < hold_min) ? first_change - launched : hold_min;
    end
    #(SAMPLE);
  endtask

  // ---------------------------------------------------------------- pattern
  // Word 0 holds PATTERN and word 31 its complement. presented is the read
  // address that the next edge takes.
  real offsets [0:8] = '{0.5, 1.5, 3.0, 4.5, 4.9, 5.1, 6.5, 7.5, 8.5};

  function automatic logic [7:0] stored(input logic [4:0] address);
    return (address == 5'd0) ? PATTERN : ~PATTERN;
  endfunction

  initial begin : pattern
    realtime    launched;
    realtime    release_time;
    logic [7:0] held;
    logic [4:0] presented;
    logic [4:0] other;

    // power-up asleep with clk low, release 1 ns after the first edge
    #(20.0);
    fork
      cycle(1'b0, 5'd0, 8'd0, 5'd21);
      #(1.0) sleep = 1'b0;
    join
    cycle(1'b1, 5'd0, PATTERN, 5'd21);

    // two writes, then reads that alternate the two words
    cycle(1'b1, 5'd31, ~PATTERN, 5'd0);
    fork
      cycle(1'b0, 5'd0, 8'd0, 5'd31);
      check_read(PATTERN, 8'hxx, $realtime);
    join
    presented = 5'd31;
    for (int k = 0; k < 3; k++) begin
      launched = $realtime;
      held     = stored(presented);
      fork
        cycle(1'b0, 5'd0, 8'd0, ~presented);
        check_read(held, ~held, launched);
      join
      presented = ~presented;
    end

    // Wake sweep: sleep rises 1 ns after an edge with the clock running,
    // lasts ten cycles, and falls at each offset from an edge across the
    // inputs' window. The first read after each wake toggles every bit.
    // Offsets stay clear of the falling edge, where the model would race.
    foreach (offsets[k]) begin
      held  = stored(presented);
      other = ~presented;
      fork
        cycle(1'b0, 5'd0, 8'd0, other);
        #(1.0) sleep = 1'b1;
      join
      repeat (9) cycle(1'b0, 5'd0, 8'd0, other);
      fork
        cycle(1'b0, 5'd0, 8'd0, other);
        begin
          #(offsets[k]);
          sleep        = 1'b0;
          release_time = $realtime;
        end
      join
      while (ready !== 1'b1)
        cycle(1'b0, 5'd0, 8'd0, other);
      launched = $realtime;
      fork
        cycle(1'b0, 5'd0, 8'd0, other);
        check_read(~held, held, launched);
      join
      // A wake whose first read is wrong counts as a microsecond.
      if (dout === ~held) begin
        wakes++;
        wake_max = (last_change - release_time > wake_max) ? last_change - release_time : wake_max;
      end else
        wake_max = 1000.0;
      presented = other;
    end

    // figures
    if (timed != 12 || wakes != 9) begin
      errors++;
      $display("# %0d timed reads of 12, %0d wakes of 9", timed, wakes);
    end
    $display("model_errors = %0d", errors);
    $display("model_access_ns = %0.4f", access_max);
    $display("model_hold_ns = %0.4f", hold_min);
    $display("model_wake_ns = %0.4f", wake_max);
    $finish;
  end

endmodule
