// ============================================================================
// lobrf_standin.sv  behavioural stand-in of the lobrf model
// ============================================================================

`timescale 1ns / 1ps

module lobrf (
  input  logic       clk,
  input  logic [4:0] raddr,
  input  logic [4:0] waddr,
  input  logic [7:0] din,
  input  logic       we,
  input  logic       sleep,
  output logic [7:0] dout,
  output logic       ready,
  output real        i_vdd
);

  // ---------------------------------------------------------------- parameters
  real t_access_ns;
  real t_hold_ns;
  real t_sleep_delay_ns;
  real t_dis_delay_ns;
  real t_dis_clear_ns;

  initial begin
    string  file;
    string  line;
    string  name;
    real    value;
    integer fd;

    if (!$value$plusargs("lobrf_params=%s", file))
      $fatal(1, "lobrf stand-in: no parameter file");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "lobrf stand-in: cannot open %s", file);
    while ($fgets(line, fd) != 0)
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        if (name == "t_access_ns")      t_access_ns      = value;
        if (name == "t_hold_ns")        t_hold_ns        = value;
        if (name == "t_sleep_delay_ns") t_sleep_delay_ns = value;
        if (name == "t_dis_delay_ns")   t_dis_delay_ns   = value;
        if (name == "t_dis_clear_ns")   t_dis_clear_ns   = value;
      end
    $fclose(fd);
    seq.sleep_delay.delay_ns = t_sleep_delay_ns;
    seq.dis_delay.rise_ns    = t_dis_delay_ns;
    seq.dis_delay.clear_ns   = t_dis_clear_ns;
    seq.sleep_delay.armed    = 1'b1;
    seq.dis_delay.armed      = 1'b1;
  end

  // ---------------------------------------------------------------- sequencer
  logic hdr;
  logic dis;
  logic iso;
  logic pch;
  logic seq_ready;

  lobrf_seq seq (
    .clk   (clk),
    .sleep (sleep),
    .hdr   (hdr),
    .dis   (dis),
    .iso   (iso),
    .pch   (pch),
    .ready (seq_ready)
  );

`ifdef LOBRF_STANDIN_READY_SLIP
  always @(posedge clk)
    ready <= seq_ready;
`else
  assign ready = seq_ready;
`endif

  // ---------------------------------------------------------------- array
  // No periphery rail, so every read performed returns the stored word.
  logic [7:0] word [32];
  logic [7:0] data;

  initial begin
    dout  = 8'bx;
    i_vdd = 0.0;
  end

  always @(posedge clk)
    if (ready === 1'b1) begin
      data = (we === 1'b1 && waddr == raddr) ? 8'bx : word[raddr];
      dout <= #(t_hold_ns)   8'bx;
      dout <= #(t_access_ns) data;
      if (we === 1'b1)
        word[waddr] = din;
    end
`ifdef LOBRF_STANDIN_WRITE_SLIP
    else if (we === 1'b1)
      word[waddr] = din;
`endif

endmodule
