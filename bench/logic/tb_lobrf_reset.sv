// ============================================================================
// tb_lobrf_reset.sv  reset test of the lobrf sequencer from unknown state
// ============================================================================

`timescale 1ns / 1ps

module tb_lobrf_reset;

  localparam realtime WAIT = 40.0;

  logic clk   = 1'b0;
  logic sleep = 1'b1;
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

  // Without an SDF file the kit's delay cells have no delay, so the wait
  // covers the discharge delay only when the chains are annotated.
  string   sdf_file = "";
  realtime wait_ns;

  initial begin
    if ($value$plusargs("sdf=%s", sdf_file))
      $sdf_annotate(sdf_file, dut);
    if (!$value$plusargs("wait_ns=%f", wait_ns))
      wait_ns = WAIT;
  end

  // Discharge timing
  realtime dis_time = -1.0;

  always @(posedge dis)
    dis_time = $realtime;

  // ---------------------------------------------------------------- count
  // An output is counted when it is neither 0 nor 1, so X and Z both count.
  integer unknown = 0;

  task automatic count(input string name, input logic level);
    if (level !== 1'b0 && level !== 1'b1) begin
      unknown++;
      $display("unknown  %-5s %b", name, level);
    end else begin
      $display("known    %-5s %b", name, level);
    end
  endtask

  // The plusargs are read first.
  initial begin
    #(0.001);
    #(wait_ns);
    count("hdr",   hdr);
    count("dis",   dis);
    count("iso",   iso);
    count("pch",   pch);
    count("ready", ready);
    if (dis_time >= 0.0)
      $display("dis rose at %0.3f ns", dis_time);

    // An SDF file that did not reach the chains leaves no summary. Only a
    // known dis can show it, and an unknown one is already counted.
    if (sdf_file != "" && (dis === 1'b0 || dis === 1'b1) && !(dis_time > 1.0)) begin
      $display("FAIL the discharge chain took no delay from %s", sdf_file);
      $finish;
    end
    $display("summary: %0d unknown outputs after %0.1f ns with sleep high and clk low",
             unknown, wait_ns);
    $finish;
  end

endmodule
